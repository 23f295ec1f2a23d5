supply_dip: 1.8 V to 0.3 V for 50 us and back, mid code
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

* supply through 10 Ohm, 1.8 V at every corner, 10 us edges
vsup sup 0 pwl(0 0 50u 0 60u 1.8 1m 1.8 1.01m 0.3 1.06m 0.3 1.07m 1.8)
rsup sup vddr 10
vidd vddr vdd 0

.include benches/mid_code.sp

xbg vdd 0 0 t0 t1 t2 t3 t4 t5 vref bandgap
xload vref 0 bench_load

.save v(vdd) v(vref) v(xbg.vbg) v(xbg.xcore.a) v(xbg.xstart.sense)

.control
tran 0.2u 4m 0 2u

* waveforms for the settling measure
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdd vref drop sense
.endc
.end
