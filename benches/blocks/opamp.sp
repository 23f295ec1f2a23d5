* Core op-amp closed around a replica of its load

* Alone the op-amp biases itself at any level, because its tail follows its own
* output current. Here it drives the Thevenin equivalent of the core and ladder
* at their working point, and efb closes the loop as the core does, VA - VB
* falling by beta for each volt that VBG rises above lvl.
vsup vdd 0 dc 1.8
vcm inn 0 dc 0.6
vlvl lvl 0 dc 1.23
efb inp fb out lvl -0.08
vd fb inn dc 0 ac 1
een en 0 vdd 0 1
xamp inp inn out pbias o1 on off vdd 0 0 bg_opamp
xstart vdd out pbias o1 ptat ptat_kill en on off 0 0 bg_startup
xpor vdd por_n ptat ptat_kill 0 0 bg_por
vth th 0 dc 0
rth out th 2.5meg
