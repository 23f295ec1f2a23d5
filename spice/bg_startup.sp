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

* sense driver, L=30 stack limits the armed current to 0.1 to 0.4 uA
xmsp1 sp arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp2 sense arm sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn sense arm vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injector, 1:4 from the sense diode, output mirror gives 2 to 6 branch currents
xmsd sense sense vss vsub sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi pbias sense vss vsub sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bg_startup
