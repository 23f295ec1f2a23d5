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
* fades while the pbias diode current stays put. The 1.6 leaves the sense node
* within 25 mV of ground at the working point even for an injection ratio of 3.
xmr sense o1 vss vsub sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38

* VBG kill, two VGS up, on its own PTAT copy
* The long top device and the narrow diode set the release at 0.74 to 0.96 V of VBG.
* The stack's current is mirrored six times onto the sense node, so the kill holds
* the node at ground once VBG is up, whatever the injection copy carries while the
* reference recovers from a dip. A kill drawn from the sense node itself could not
* pull it below the diode's VGS.
xmk1 kd vbg kl vsub sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2 kl kl vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk3 sense kl vss vsub sky130_fd_pr__nfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* sense diode and injector, 1:14, 2.3 to 2.6 branch currents through the 4:1 output mirror
* W=4 L=8 units hold the mirror to about 2% sigma.
xmsd sense sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi3 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi4 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi5 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi6 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi7 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi8 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi9 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi10 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi11 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi12 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi13 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi14 pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bg_startup
