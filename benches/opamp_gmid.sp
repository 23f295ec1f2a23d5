opamp_gmid: gm/ID of every op-amp device in the running macro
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

* drawn input pair alone, biased at the running op-amp's tail current and inputs
* Its devices are extracted, so gm comes from swept sources, never from device names.
vfix fsup 0 {vdd}
ifix fsup ftail dc 40n
vcm fcm 0 0.62
vid fid 0 0
ep finp fcm fid 0 0.5
en finn fcm fid 0 -0.5
eo1 fhold 0 xfix.da 0 1
vo1 fhold fo1 0
vfss fss 0 0
xfix finp finn ftail fo1 fss 0 bg_inpair

* op-amp stage replica, held at the running macro's o1, pbias, tail and VBG
* Each group's gm/ID comes from a 1 mV step of its gate line, read from the current
* of the held node it drives, so no device inside the block is read by name.
vstage_sup ssup 0 {vdd}
vstage_en sen 0 {vdd}
vstage_en_n sen_n 0 0
vstage_ss sss 0 0
eso1 so1_h 0 xbg.o1 0 1
vso1 so1_h so1 0
espb spb_h 0 xbg.pbias 0 1
vspb spb_h spb 0
estail stail_h 0 xbg.xcore.xamp.tail 0 1
vstail stail_h stail 0
esout sout_h 0 xbg.vbg 0 1
vsout sout_h sout 0
xstage so1 stail sout spb sen sen_n ssup sss 0 bg_opstage

.include benches/op_settled.sp

.control
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
let level = v(xbg.xcore.a)
echo "drop_v = $&drop"
echo "sense_v = $&sense"
set core_ok = 0
if drop > 0.45 & sense < 0.1 & const.op_follow < 0.02
  set core_ok = 1
end
set level_v = "$&level"

* currents of the stage replica at the running point
let tail = abs(i(vstail))
let out = abs(i(vsout))
let m6 = abs(i(vstage_ss))
set tail_a = "$&tail"
set out_a = "$&out"
set m6_a = "$&m6"

* gm/ID of the stage's groups from 1 mV steps of o1 and pbias
alter vso1 dc = -1m
op
let m6_up = abs(i(vstage_ss))
set m6_up = "$&m6_up"
alter vso1 dc = 0
alter vspb dc = 1m
op
let tail_up = abs(i(vstail))
let out_up = abs(i(vsout))
let diode_up = i(vspb)
set tail_up = "$&tail_up"
set out_up = "$&out_up"
set diode_up = "$&diode_up"
alter vspb dc = -1m
op
let gmid_tail = (abs(i(vstail)) - $tail_up) / (-2m * $tail_a)
let gmid_out = (abs(i(vsout)) - $out_up) / (-2m * $out_a)
let gmid_diode = abs(i(vspb) - $diode_up) / (2m * $m6_a)
let gmid_m6 = ($m6_up - $m6_a) / (1m * $m6_a)
alter vspb dc = 0
echo "opamp_gmid: tail $&gmid_tail, output $&gmid_out, diode $&gmid_diode, M6 $&gmid_m6"
let gmid_min = gmid_tail
if gmid_out < gmid_min
  let gmid_min = gmid_out
end
if gmid_diode < gmid_min
  let gmid_min = gmid_diode
end
if gmid_m6 < gmid_min
  let gmid_min = gmid_m6
end
echo "opamp_gmid: lowest of the tail, diode, output mirror and M6 is $&gmid_min"

* copy the running tail current and input level to the drawn pair
let tail_na = $tail_a * 1e9
echo "tail_na = $&tail_na"
alter ifix dc = $tail_a
alter vcm dc = $level_v
set own_min = "$&gmid_min"

* pair gm from a differential sweep, at the balance point
dc vid -2m 2m 0.1m
let gm = abs(deriv(i(vo1)))
meas dc gm_pair find gm when i(vo1)=0
let gmid_pair = gm_pair / ($tail_a / 2)
echo "gmid_pair = $&gmid_pair"

* mirror gm from a 4% tail sweep, at the running current
set pair = "$&gmid_pair"
let low = $tail_a * 0.98
let high = $tail_a * 1.02
let step = $tail_a * 0.002
dc ifix $&low $&high $&step
let slope = deriv(v(xfix.da))
let gmid_mirror = 1 / ($tail_a * slope[10])
echo "gmid_mirror = $&gmid_mirror"
let gmid_min = $own_min
if $pair < gmid_min
  let gmid_min = $pair
end
if gmid_mirror < gmid_min
  let gmid_min = gmid_mirror
end

if $core_ok
  let gmid_min_v = gmid_min
else
  echo "opamp_gmid: core check failed, the devices are not read"
  let gmid_min_v = 0
end
echo "gmid_min = $&gmid_min_v"
.endc
.end
