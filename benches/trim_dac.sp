trim_dac: all 64 codes as operating points
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

.param vsupply={vdd}
vsup sup 0 {vsupply}
rsup sup vdd 10

* code pins at the rails through 1 kOhm, set from the control loop
vt0 ts0 0 0
vt1 ts1 0 0
vt2 ts2 0 0
vt3 ts3 0 0
vt4 ts4 0 0
vt5 ts5 0 0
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
let supply = v(sup)
set vhigh = "$&supply"
setplot const
let vout = vector(64)
let drop_min_v = 10
let sense_max_v = -10

* step through the codes
let code = 0
while code < 64
  let rest = code
  let b0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b3 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b4 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b5 = rest - 2 * floor(rest / 2)
  alter vt0 dc = b0 * $vhigh
  alter vt1 dc = b1 * $vhigh
  alter vt2 dc = b2 * $vhigh
  alter vt3 dc = b3 * $vhigh
  alter vt4 dc = b4 * $vhigh
  alter vt5 dc = b5 * $vhigh
  op
  let const.vout[code] = v(vref)
  let drop = v(xbg.vbg) - v(xbg.xcore.a)
  let sense = v(xbg.xstart.sense)
  if drop < const.drop_min_v
    let const.drop_min_v = drop
  end
  if sense > const.sense_max_v
    let const.sense_max_v = sense
  end
  let code = code + 1
end
setplot const

* steps and range in mV at the output
let steps = vector(63)
let index = 0
while index < 63
  let steps[index] = (vout[index + 1] - vout[index]) * 1000
  let index = index + 1
end
echo "drop_min_v = $&drop_min_v"
echo "sense_max_v = $&sense_max_v"
if drop_min_v > 0.45 & sense_max_v < 0.1
  let step_min_mv = vecmin(steps)
  let step_max_mv = vecmax(steps)
  let range_down_mv = (vout[32] - vout[0]) * 1000
  let range_up_mv = (vout[63] - vout[32]) * 1000
else
  echo "trim_dac: core check failed at some code"
  let step_min_mv = 0
  let step_max_mv = 1000
  let range_down_mv = 0
  let range_up_mv = 0
end
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "range_down_mv = $&range_down_mv"
echo "range_up_mv = $&range_up_mv"
let mid_v = vout[32]
echo "mid_v = $&mid_v"
.endc
.end
