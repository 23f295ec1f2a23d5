* Mid code 32 on the TRIM pins

* The register runs from the macro's supply, so the high bit follows vdd.
* Every pin goes through 1 kOhm, the register's output resistance.
et5 ts5 0 vdd 0 1
vt0 ts0 0 0
vt1 ts1 0 0
vt2 ts2 0 0
vt3 ts3 0 0
vt4 ts4 0 0
rt0 ts0 t0 1k
rt1 ts1 t1 1k
rt2 ts2 t2 1k
rt3 ts3 t3 1k
rt4 ts4 t4 1k
rt5 ts5 t5 1k
