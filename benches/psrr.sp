psrr: supply rejection at 1 kHz, mid code
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10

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

xbg vdd 0 0 t0 t1 t2 t3 t4 t5 vref bandgap
xload vref 0 bench_load

.control
op
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
echo "drop_v = $&drop"
echo "sense_v = $&sense"
set core_ok = 0
if drop > 0.45 & sense < 0.1
  set core_ok = 1
end

ac dec 20 10 100k
meas ac gain_1k find vdb(vref) at=1k
if $core_ok
  let psrr_1k_db = -gain_1k
else
  echo "psrr: core check failed, the rejection is not read"
  let psrr_1k_db = -100
end
echo "psrr_1k_db = $&psrr_1k_db"
.endc
.end
