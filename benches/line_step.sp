line_step: supply stepped from 1.6 V to 1.95 V for 50 us and back, 10 us edges, mid code
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

* supply through 10 Ohm, 1.6 V at every corner, then the step from 1 ms
vsup sup 0 pwl(0 0 50u 0 60u 1.6 1m 1.6 1.01m 1.95 1.06m 1.95 1.07m 1.6)
rsup sup vddr 10
vidd vddr vdd 0

.include benches/mid_code.sp

.include benches/enable_high.sp
xbg vdd 0 0 en t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

.save v(vdd) v(vref) v(xbg.vbg) v(xbg.xcore.a) v(xbg.xstart.sense) v(xbg.pbias) v(xbg.o1)

.control
tran 0.2u 1.5m 0 0.5u

* waveforms for the settling measure
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
let vbg = v(xbg.vbg)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdd vref drop sense vbg
.endc
.end
