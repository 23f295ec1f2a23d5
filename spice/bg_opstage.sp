* Op-amp bias and output stage

.subckt bg_opstage o1 tail out pbias on off vdd vss vsub

* tail, 2 units of the pbias diode, about 36 nA at tt
xmt1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmt2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* second stage, 3.75 times the mirror's width at its length, a quarter of the output current
xm6_1 pbias o1 vss vsub sky130_fd_pr__nfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6_2 pbias o1 vss vsub sky130_fd_pr__nfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6_3 pbias o1 vss vsub sky130_fd_pr__nfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6_4 pbias o1 vss vsub sky130_fd_pr__nfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* pbias diode, 4 units of W=18 L=1 at 1 nA/um, gm/ID 21 at tt
* Short and wide because a long pfet_01v8 never reaches gm/ID 20, even deep in weak inversion.
xmd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmd3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmd4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* output mirror, 16 units, 285 nA at tt for two core branches and the ladder
xmo1 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo2 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo3 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo4 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo5 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo6 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo7 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo8 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo9 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo10 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo11 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo12 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo13 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo14 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo15 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmo16 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* dominant pole at o1, about 5 pF to ground
* Grounded, so that pbias follows VDD in ripple and in a ramp. A capacitor
* from VBG back to o1 would be positive feedback, because o1 to VBG does not
* invert. 5 pF rather than 8 pF lets o1 charge in time on a starved 1 ms ramp.
xcc1 o1 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc2 o1 vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* power-down switches, off while on is high
* pbias is pulled to VDD and o1 to ground. The o1 pull-down is a stack of two
* L=1 devices to keep its leakage well under 0.3 pA at ff_hot, because o1 sees
* only about 10 pS of its own and any DC current drawn from it is amplified by
* the tail's dependence on pbias into a negative conductance. One L=0.5 device
* leaking 1.7 pA turned the loop gain's sign below 1 Hz at ff_hot.
xmpu pbias on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd o1 off pd vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe pd off vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bg_opstage
