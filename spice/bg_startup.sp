* Bandgap start-up

.subckt bg_startup vdd vbg pbias vss vsub

* VBG detector
* The kill sits on a diode, so it needs one more VGS and lets go at 0.75 to 1.0 V of VBG.
* A kill straight to vss let go at 0.5 V, where an opposing op-amp offset can park the core.
xmp1 pu vbg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 det vbg pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk1 det vbg kl vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2 kl kl vss vsub sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* arm inverter, long NMOS leaks pA with det parked at 0.3 V
xmap arm det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman arm det vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense current, (VDD - VGS) across six R1 units
* The resistor matches R1, so the injected current follows the branch current
* over the resistor corners and the temperature and moves only with VDD - VGS.
xmsw sp arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs1 sp ns1 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrs2 ns1 ns2 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrs3 ns2 ns3 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrs4 ns3 ns4 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrs5 ns4 ns5 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrs6 ns5 sense vsub sky130_fd_pr__res_high_po w=0.35 l=97
xmsn sense arm vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injector, 1:33 from the sense diode, at least 2 branch currents through the output mirror
xmsd sense sense vss vsub sky130_fd_pr__nfet_01v8 w=33 l=1 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmi pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bg_startup
