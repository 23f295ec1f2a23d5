powerup_fast: 10 us supply ramp at mid code
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

* supply through 10 Ohm, ramp from 50 us
vsup sup 0 pwl(0 0 50u 0 60u {vdd})
rsup sup vddr 10
vidd vddr vdd 0

.include benches/mid_code.sp

.include benches/enable_high.sp
xbg vdd 0 0 en t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

.include benches/startup_replica.sp

.save v(vdd) v(vref) v(xbg.vbg) v(xbg.xcore.a) v(xbg.xstart.sense) i(vidd)
.save i(vrep_sup) i(vrep_pbias) i(vrep_ptat) i(vrep_kill)

.control
tran 0.2u 4m 0 2u

* figures at the end of the run
meas tran vref_v avg v(vref) from=3.9m to=4m
meas tran idd_a avg i(vidd) from=3.5m to=4m
let idd_na = idd_a * 1e9
echo "idd_na = $&idd_na"

* start-up idle current, from its replica
let startup = abs(i(vrep_sup)) + abs(i(vrep_pbias)) + abs(i(vrep_ptat)) + abs(i(vrep_kill))
meas tran startup_idle_a avg startup from=3.5m to=4m
let startup_idle_na = startup_idle_a * 1e9
echo "startup_idle_na = $&startup_idle_na"

* waveforms for the settling measure
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
let vbg = v(xbg.vbg)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdd vref drop sense vbg
.endc
.end
