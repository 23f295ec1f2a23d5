powerup_offset: 1 ms supply ramp with a 3 mV op-amp offset against the start
.include spice/bg_opamp.sp
.include benches/loads.sp

* supply through 10 Ohm, ramp from 50 us
vsup sup 0 pwl(0 0 50u 0 1.05m {vdd})
rsup sup vdd 10

* core built from its leaves, 3 sigma of offset in series with the op-amp's A input
* The offset lowers the push that VA - VB gives below the working point.
vos ain a dc -3m
xamp ain b vbg pbias o1 on off vdd 0 0 bg_opamp
xres vbg a b c 0 bg_res
xpnp a c 0 0 bg_pnp_array
cwvbg vbg 0 60f

* rest of the macro as in bandgap
xstart vdd vbg pbias o1 ptat ptat_kill en on off 0 0 bg_startup
xtrim vbg t0 t1 t2 t3 t4 t5 vtap vdd 0 0 bg_trim
xbuf vtap vref vref pbias off vdd 0 0 bg_buffer
xpor vdd por_n ptat ptat_kill 0 0 bg_por
.include benches/enable_high.sp
cwtap vtap 0 50f
cwref vref 0 100f
xload vref 0 bench_load

.include benches/mid_code.sp

.save v(vdd) v(vref) v(vbg) v(a) v(xstart.sense)

.control
tran 0.2u 4m 0 2u

* waveforms for the settling measure
let drop = v(vbg) - v(a)
let vbg = v(vbg)
let sense = v(xstart.sense)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdd vref drop sense vbg
.endc
.end
