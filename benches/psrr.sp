psrr: supply rejection at 1 kHz and its worst from 10 Hz to 1 MHz, mid code
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
.include benches/mid_code.sp

.include benches/enable_high.sp
xbg vdd 0 0 en t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

.include benches/op_settled.sp

.control
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
echo "drop_v = $&drop"
echo "sense_v = $&sense"
set core_ok = 0
if drop > 0.45 & sense < 0.1 & const.op_follow < 0.02
  set core_ok = 1
end

ac dec 20 10 1meg
meas ac gain_1k find vdb(vref) at=1k
meas ac gain_worst max vdb(vref) from=10 to=1meg

* supply gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdb(vref)

if $core_ok
  let psrr_1k_db = -gain_1k
  let psrr_worst_db = -gain_worst
else
  echo "psrr: core check failed, the rejection is not read"
  let psrr_1k_db = -100
  let psrr_worst_db = -100
end
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_worst_db = $&psrr_worst_db"
.endc
.end
