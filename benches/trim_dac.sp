trim_dac: all 64 codes in one DC sweep
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

* Newton stops within reltol of each node's value, 1.2 mV at VBG by default,
* coarser than the step that this bench reads, and it then takes more iterations
.option reltol=1e-6 itl2=500

.param vsupply={vdd}
vsup sup 0 {vsupply}
rsup sup vdd 10

* code pins at the rails through 1 kOhm, each bit decoded from the swept code
vcode code 0 0
bt0 ts0 0 v = {vsupply} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 ts1 0 v = {vsupply} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 ts2 0 v = {vsupply} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 ts3 0 v = {vsupply} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 ts4 0 v = {vsupply} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 ts5 0 v = {vsupply} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rt0 ts0 t0 1k
rt1 ts1 t1 1k
rt2 ts2 t2 1k
rt3 ts3 t3 1k
rt4 ts4 t4 1k
rt5 ts5 t5 1k

.include benches/enable_high.sp
xbg vdd 0 0 en t0 t1 t2 t3 t4 t5 vref por_n bandgap
xload vref 0 bench_load

.include benches/op_settled.sp

.control
* Step the code from that point, each code solved from the one before as the part
* steps through them on the tester. Solved afresh, the extracted core can land on
* either of two points 0.35 mV apart at VBG (design note "Operating points that are not equilibria").
dc vcode 0 63 1
let vout = v(vref)

* transfer curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata trim_dac.dat vout

let drop_min_v = vecmin(v(xbg.vbg) - v(xbg.xcore.a))
let sense_max_v = vecmax(v(xbg.xstart.sense))
let follow_max_v = vecmax(abs(v(vref) - v(xbg.vtap)))
echo "drop_min_v = $&drop_min_v"
echo "sense_max_v = $&sense_max_v"
echo "follow_max_v = $&follow_max_v"

* steps and range in mV at the output
let steps = vector(63)
let index = 0
while index < 63
  let steps[index] = (vout[index + 1] - vout[index]) * 1000
  let index = index + 1
end
if drop_min_v > 0.45 & sense_max_v < 0.1 & follow_max_v < 0.02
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
