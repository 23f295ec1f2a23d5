op_reset: operating points from a forced reset state at 1.6, 1.8 and 1.95 V, mid code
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

* Start every solve from the power-on reset's dead-reference state. A reset
* that holds itself, or one taken from this flag, would keep the core dead here.
.nodeset v(xbg.xpor.st)=1.6

.control
option reltol=1e-6
setplot const
let supplies = vector(3)
let supplies[0] = 1.6
let supplies[1] = 1.8
let supplies[2] = 1.95
let drop_min_v = 10
let sense_max_v = -10
let vref_min_v = 10
let vref_max_v = -10

let k = 0
while k < 3
  setplot const
  let supply = supplies[k]
  alter vsup dc = supply
  echo "op_reset: solving at $&supply V"

  * solve again where the buffer does not follow its tap, four tries at most
  * Earlier points are dropped first, so that a solve that returns nothing
  * cannot be read from the point before it.
  setplot const
  let op_tries = 0
  let op_follow = 1
  while op_follow > 0.02 & op_tries < 4
    destroy all
    op
    let const.op_follow = abs(v(vref) - v(xbg.vtap))
    let const.op_tries = const.op_tries + 1
  end

  * check the core, a point off its equilibrium reads as a dead core
  let drop = v(xbg.vbg) - v(xbg.xcore.a)
  let sense = v(xbg.xstart.sense)
  let out = v(vref)
  let flag = v(xbg.xpor.st)
  echo "op_reset: $&supply V, tries $&const.op_tries, start flag $&flag V, drop $&drop V, sense $&sense V, vref $&out V"
  if const.op_follow > 0.02
    echo "op_reset: no equilibrium at $&supply V"
    let drop = 0
    let sense = 1.8
    let out = 0
  end
  if drop < const.drop_min_v
    let const.drop_min_v = drop
  end
  if sense > const.sense_max_v
    let const.sense_max_v = sense
  end
  if out < const.vref_min_v
    let const.vref_min_v = out
  end
  if out > const.vref_max_v
    let const.vref_max_v = out
  end
  let const.k = const.k + 1
end

setplot const
echo "drop_min_v = $&drop_min_v"
echo "sense_max_v = $&sense_max_v"
echo "vref_min_v = $&vref_min_v"
echo "vref_max_v = $&vref_max_v"
.endc
.end
