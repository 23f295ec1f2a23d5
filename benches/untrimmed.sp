untrimmed: output at mid code, operating point
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

vsup sup 0 {vdd}
rsup sup vdd 10

.include benches/mid_code.sp

.include benches/enable_high.sp
xbg vdd 0 0 en t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

.include benches/op_settled.sp

.control
* read the output only from a running core
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
echo "drop_v = $&drop"
echo "sense_v = $&sense"
if drop > 0.45 & sense < 0.1 & const.op_follow < 0.02
  let vref_v = v(vref)
else
  echo "untrimmed: core check failed, the output is not read"
  let vref_v = 0
end
echo "vref_v = $&vref_v"
.endc
.end
