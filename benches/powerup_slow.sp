powerup_slow: 1 ms supply ramp at mid code
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

* supply through 10 Ohm, ramp from 50 us
vsup sup 0 pwl(0 0 50u 0 1.05m {vdd})
rsup sup vddr 10
vidd vddr vdd 0

.include benches/mid_code.sp

.include benches/enable_high.sp
xbg vdd 0 0 en t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

.save v(vdd) v(vref) v(xbg.vbg) v(xbg.xcore.a) v(xbg.xstart.sense)

.control
tran 0.2u 4m 0 2u

* waveforms for the settling measure
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let vbg = v(xbg.vbg)
let sense = v(xbg.xstart.sense)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdd vref drop sense vbg
.endc
.end
