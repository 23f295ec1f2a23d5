* Trimmed bandgap reference macro

.subckt bandgap vdd vss vsub en t0 t1 t2 t3 t4 t5 vref por_n

* core, drive and resistor top joined here
xcore vdd vbg vbg pbias o1 on off vss vsub bg_core

* start-up on the shared pbias line, fed by the power-on reset's PTAT copy
xstart vdd vbg pbias o1 ptat ptat_kill en on off vss vsub bg_startup

* ladder and 64:1 tap tree
xtrim vbg t0 t1 t2 t3 t4 t5 vtap vdd vss vsub bg_trim

* unity-gain buffer, output and inverting input joined here
xbuf vtap vref vref pbias off vdd vss vsub bg_buffer

* power-on reset for the trim register, from VDD alone
xpor vdd por_n ptat ptat_kill vss vsub bg_por

* wire loads of the tap and output nets
cwtap vtap vss 50f
cwref vref vss 100f

.ends bandgap
