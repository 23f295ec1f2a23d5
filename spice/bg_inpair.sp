* Op-amp input pair and mirror

.subckt bg_inpair inp inn tail o1 vss vsub

* PMOS pair, two halves a side for the ABBA centroid
* L=1 keeps |VT| low: VSG 0.71 V at 20 nA at ss_cold leaves the tail 0.2 V
* 2 x 55 um2 a side for 1 mV offset sigma with the mirror, well on tail to drop body effect
xm1a da inp tail tail sky130_fd_pr__pfet_01v8 w=55 l=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xm1b da inp tail tail sky130_fd_pr__pfet_01v8 w=55 l=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xm2a o1 inn tail tail sky130_fd_pr__pfet_01v8 w=55 l=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xm2b o1 inn tail tail sky130_fd_pr__pfet_01v8 w=55 l=1 ad=15.95 as=15.95 pd=110.58 ps=110.58

* NMOS mirror, 2 x 30 um2 a side, gm/ID 25 at 20 nA
xm3a da da vss vsub sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xm3b da da vss vsub sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xm4a o1 da vss vsub sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xm4b o1 da vss vsub sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58

.ends bg_inpair
