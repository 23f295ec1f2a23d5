line: supply swept 1.6 to 1.95 V at mid code
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

* 500 Newton iterations a point, because the settled point's tolerance of 1e-6
* (benches/op_settled.sp) holds for the sweep too
.option itl2=500

vsup sup 0 {vdd}
rsup sup vdd 10

.include benches/mid_code.sp

.include benches/enable_high.sp
xbg vdd 0 0 en t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

.include benches/op_settled.sp

.control
* Sweep from the settled point, because the sweep's own first point, solved
* afresh, fell back to a transient operating point at ff_hot with high resistors.
dc vsup 1.6 1.95 0.01

* check the core over the whole sweep
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
let drop_min_v = vecmin(drop)
let sense_max_v = vecmax(sense)
echo "drop_min_v = $&drop_min_v"
echo "sense_max_v = $&sense_max_v"

* a buffer that does not follow its tap marks a point that is not an equilibrium
let follow_max_v = vecmax(abs(v(vref) - v(xbg.vtap)))
echo "follow_max_v = $&follow_max_v"

* widest output change, the supply steps by 10 mV
let line = (vecmax(v(vref)) - vecmin(v(vref))) * 1000
if drop_min_v > 0.45 & sense_max_v < 0.1 & follow_max_v < 0.02
  let line_mv = line
else
  echo "line: core check failed somewhere in the sweep"
  let line_mv = 1000
end
echo "line_mv = $&line_mv"
.endc
.end
