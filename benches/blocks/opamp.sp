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
xamp inp inn out pbias vdd 0 0 bg_opamp
xstart vdd out pbias 0 0 bg_startup
vth th 0 dc 0
rth out th 2.5meg
