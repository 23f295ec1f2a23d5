* Kuijk bandgap core

.subckt bg_core vdd vbg_drive vbg pbias o1 on off vss vsub

* op-amp forces A and B equal
xamp a b vbg_drive pbias o1 on off vdd vss vsub bg_opamp

* R2a, R2b and R1 from the top node
xres vbg a b c vsub bg_res

* unit PNP on A, eight on the bottom of R1
xpnp a c vss vsub bg_pnp_array

* wire load of VBG to the ladder and the op-amp output, A and B are drawn
cwvbg vbg vss 60f

.ends bg_core
