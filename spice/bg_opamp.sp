* Bandgap op-amp

.subckt bg_opamp inp inn out pbias o1 on off vdd vss vsub

* input pair and mirror
xpair inp inn tail o1 vss vsub bg_inpair

* tail, second stage, pbias diode, output mirror and compensation
xstage o1 tail out pbias on off vdd vss vsub bg_opstage

* wire load, pbias runs to the start-up and buffer
cwpb pbias vss 50f

.ends bg_opamp
