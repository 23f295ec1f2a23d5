enable: EN low for 1 ms at full supply, then high, then a 10 us low pulse
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

* supply through 10 Ohm, ramp from 50 us
vsup sup 0 pwl(0 0 50u 0 60u {vdd})
rsup sup vddr 10
vidd vddr vdd 0

.include benches/mid_code.sp

* EN from a driver on VDD through 1 kOhm, 1 ns edges
* Low until 1 ms, high, low again for 10 us from 3.5 ms.
venable level 0 pwl(0 0 1m 0 1.000001m 1 3.5m 1 3.500001m 0 3.51m 0 3.510001m 1)
bens ens 0 v = v(vdd) * v(level)
ren ens en 1k

xbg vdd 0 0 en t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

.save v(vdd) v(vref) v(en) v(xbg.vbg) v(xbg.xcore.a) v(xbg.xstart.sense) i(vidd)

.control
tran 0.2u 6m 0 2u

* supply current with EN low, from the settled transient
meas tran idd_off_a avg i(vidd) from=0.7m to=1m
let idd_off_na = idd_off_a * 1e9
echo "idd_off_na = $&idd_off_na"
meas tran vref_off_v max v(vref) from=0.7m to=1m

* waveforms for the settling measure
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let vbg = v(xbg.vbg)
let sense = v(xbg.xstart.sense)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdd vref drop sense vbg en
.endc
.end
