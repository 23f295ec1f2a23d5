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
* devices set the release near 0.86 V at tt. kl carries only about 12 um2 of gate,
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

* sense diode and injector, 1:14, 2.1 to 2.8 branch currents through the 4:1 output mirror
* W=2 L=4 units carry a quarter of the earlier gate area, so the 4 nA copy arms the
* sense node in tens of microseconds and the kill empties it in a few.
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
* The replica and the kill hand it over with the injection, so o1 stops short of
* its working point. A stronger lift winds the loop up while a 1 ms ramp is still
* below 1.5 V, and five units took VREF to 0.678 V at ss_cold.
xml1 lp sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlp lp lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo1 lift lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo2 lift lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo3 lift lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift cut once the kill holds VBG
* kd falls to kl once the kill stack carries its whole copy, and the pull-up then
* takes lp to VDD. Without it the sense unit's leakage passed 3 pA into o1, and
* a lift that ran until the replica took the copy left VREF 1% high at ff_hot.
xmlk lp kd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lift passed into o1 by an NMOS
* A PMOS drain on o1 read 1.7 pA of junction current from its well at ff_hot, so
* the lift reaches o1 through the source of an NMOS. Its gate rises two VGS while
* the lift runs and otherwise sits near or below o1, so its channel passes fA.
xmlg gate_lift lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld1 gate_lift gate_lift gate_mid vsub sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld2 gate_mid gate_mid vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlt lift gate_lift o1 vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bg_startup
