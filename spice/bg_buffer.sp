* Unity-gain output buffer

.subckt bg_buffer inp inn out pbias off vdd vss vsub

* tail, 3 of the W=18 L=1 pbias units, about 53 nA at tt, gm/ID 21
xmt1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmt2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmt3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* input pair, 0.6 nA/um puts it deep in weak inversion (gm/ID 24)
* W=48 L=1 gives 0.85 mV of VT sigma per device, short L keeps VSG low
* The n-well is tied to tail, not vdd, because body effect would add about
* 40 mV of VSG and cut the tail's 0.2 V of VSD at ss_cold to 0.16 V.
* Draw the pair in its own well.
xm1 mirror inp tail tail sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2 out inn tail tail sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* mirror load, W=2 L=20 at gm/ID 21, 0.53 mV of VT sigma per device
* Its VGS of 0.55 V sits near the 0.6 V output, so both halves see almost the same VDS.
xm3 mirror mirror vss vsub sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 out mirror vss vsub sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pull-down while off is high
* L=1 keeps its leakage at ff_hot far below the pA that would move VREF.
xmpd out off vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bg_buffer
