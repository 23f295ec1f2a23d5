* Bandgap start-up

.subckt bg_startup vdd vbg pbias o1 ptat ptat_kill en on off vss vsub

* power-down lines for the macro, off high and on low while EN is low
xenp off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn off en vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonp on off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonn on off vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable gates on both PTAT lines
* With EN low no copy current reaches the start-up, so it stays disarmed and does
* not sink from pbias while the op-amp stage holds pbias at VDD.
xmen ptat on sense vsub sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkc ptat_kill on kd vsub sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M6 replica, 1.6 times a fourteenth of the second stage
* It takes the PTAT copy from the sense diode as M6 comes up, so the injection
* and the o1 lift fade while the pbias diode current stays put.
xmr sense o1 vss vsub sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38

* VBG kill, two VGS up, on its own PTAT copy
* Narrow W=0.42 diodes against wide W=2.52 outputs. The narrow diode gains on the
* outputs when hot and fast, which keeps the release within 0.21 V over the corners,
* and the kill still sinks 4.8 to 7.2 times the injection copy. The four L=16 top
* devices set the release near 0.86 V at tt. kl carries only about 15 um2 of gate,
* so the kill takes the sense node down within 3 us of VBG passing the release.
xmk1a kd vbg km1 vsub sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk1b km1 vbg km2 vsub sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk1c km2 vbg km3 vsub sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk1d km3 vbg kl vsub sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2a kl kl vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2b kl kl vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk3_1 sense kl vss vsub sky130_fd_pr__nfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmk3_2 sense kl vss vsub sky130_fd_pr__nfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmk3_3 sense kl vss vsub sky130_fd_pr__nfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmk3_4 sense kl vss vsub sky130_fd_pr__nfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* sense diode and injector, 1:14, 2.2 to 2.6 branch currents through the 4:1 output mirror
* W=2 L=4 units carry a quarter of the earlier gate area, so the 4 nA copy arms the
* sense node in about 20 us and the kill empties it in a few.
xmsd sense sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi3 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi4 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi5 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi6 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi7 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi8 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi9 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi10 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi11 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi12 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi13 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi14 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* o1 lift, one sense unit into a 1:3 PMOS mirror, about 12 nA while armed
* The replica hands it over with the injection, so o1 stops short of its working
* point. A larger lift left VREF up to 2.7% above its final value. L=8 keeps the
* outputs' leakage into o1 far below 0.3 pA at ff_hot.
xml1 lp sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp lp lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo1 o1 lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo2 o1 lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo3 o1 lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bg_startup
