* Trim ladder from a held VBG

vsup vdd 0 dc 1.8
vvbg vbg 0 dc 1.23 ac 1

* code pins at the rails through 1 kOhm, each bit decoded from the swept code
vcode code 0 dc 32
bt0 ts0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 ts1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 ts2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 ts3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 ts4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 ts5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rt0 ts0 t0 1k
rt1 ts1 t1 1k
rt2 ts2 t2 1k
rt3 ts3 t3 1k
rt4 ts4 t4 1k
rt5 ts5 t5 1k

xtrim vbg t0 t1 t2 t3 t4 t5 vtap vdd 0 0 bg_trim
