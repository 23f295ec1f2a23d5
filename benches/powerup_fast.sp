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

xbg vdd 0 0 t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

.save v(vdd) v(vref) v(xbg.vbg) v(xbg.xcore.a) v(xbg.xstart.sense) i(vidd)
.save @m.xbg.xstart.xmp1.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xstart.xmap.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xstart.xmsw.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xstart.xmi.msky130_fd_pr__nfet_01v8[id]

.control
tran 0.2u 4m 0 2u

* figures at the end of the run
meas tran vref_v avg v(vref) from=3.9m to=4m
meas tran idd_a avg i(vidd) from=3.5m to=4m
let idd_na = idd_a * 1e9
echo "idd_na = $&idd_na"

* start-up idle current, every path it has from vdd
let startup = abs(@m.xbg.xstart.xmp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbg.xstart.xmap.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbg.xstart.xmsw.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbg.xstart.xmi.msky130_fd_pr__nfet_01v8[id])
meas tran startup_idle_a avg startup from=3.5m to=4m
let startup_idle_na = startup_idle_a * 1e9
echo "startup_idle_na = $&startup_idle_na"

* waveforms for the settling measure
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdd vref drop sense
.endc
.end
