shallow_dip: full supply to 1.2 V for 50 us and back, register and power-on reset in the loop
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

* supply through 10 Ohm, the corner's supply, 10 us edges
vsup sup 0 pwl(0 0 50u 0 60u {vdd} 1m {vdd} 1.01m 1.2 1.06m 1.2 1.07m {vdd})
rsup sup vddr 10
vidd vddr vdd 0

.include benches/trim_reg_loop.sp

* After the run, the pins take the loaded code from sources, and VREF settles
* to that code's DC value, so that a load that never took shows as a jump.
vsel sel 0 pwl(0 1 2m 1 2.001m 0)

.include benches/enable_high.sp
xbg vdd 0 0 en t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

.save v(vdd) v(vref) v(xbg.vbg) v(xbg.xcore.a) v(xbg.xstart.sense) v(code) v(loaded) v(por_n) v(xbg.pbias) v(xbg.o1)

.control
tran 1u 2.5m 0 1u
meas tran code_vref_v avg v(vref) from=2.4m to=2.5m

* waveforms for the settling measure, which reads them up to 2 ms
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let vbg = v(xbg.vbg)
let sense = v(xbg.xstart.sense)
let code_loaded = v(loaded)
let code_vref = 0 * time + code_vref_v
set wr_singlescale
set wr_vecnames
wrdata settle.dat vdd vref drop sense vbg code code_loaded code_vref
.endc
.end
