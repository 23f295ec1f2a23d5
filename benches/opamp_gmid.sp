opamp_gmid: gm/ID of every op-amp device in the running macro
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

vsup sup 0 {vdd}
rsup sup vdd 10

.include benches/mid_code.sp

xbg vdd 0 0 t0 t1 t2 t3 t4 t5 vref por_n bandgap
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

.include benches/op_settled.sp

.control
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
echo "drop_v = $&drop"
echo "sense_v = $&sense"

* lowest gm/ID over the op-amp's own schematic devices
let each = vector(26)
let each[0] = @m.xbg.xcore.xamp.xmt1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmt1.msky130_fd_pr__pfet_01v8[id])
let each[1] = @m.xbg.xcore.xamp.xmt2.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmt2.msky130_fd_pr__pfet_01v8[id])
let each[2] = @m.xbg.xcore.xamp.xmd1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmd1.msky130_fd_pr__pfet_01v8[id])
let each[3] = @m.xbg.xcore.xamp.xmd2.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmd2.msky130_fd_pr__pfet_01v8[id])
let each[4] = @m.xbg.xcore.xamp.xmd3.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmd3.msky130_fd_pr__pfet_01v8[id])
let each[5] = @m.xbg.xcore.xamp.xmd4.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmd4.msky130_fd_pr__pfet_01v8[id])
let each[6] = @m.xbg.xcore.xamp.xmo1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo1.msky130_fd_pr__pfet_01v8[id])
let each[7] = @m.xbg.xcore.xamp.xmo2.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo2.msky130_fd_pr__pfet_01v8[id])
let each[8] = @m.xbg.xcore.xamp.xmo3.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo3.msky130_fd_pr__pfet_01v8[id])
let each[9] = @m.xbg.xcore.xamp.xmo4.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo4.msky130_fd_pr__pfet_01v8[id])
let each[10] = @m.xbg.xcore.xamp.xmo5.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo5.msky130_fd_pr__pfet_01v8[id])
let each[11] = @m.xbg.xcore.xamp.xmo6.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo6.msky130_fd_pr__pfet_01v8[id])
let each[12] = @m.xbg.xcore.xamp.xmo7.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo7.msky130_fd_pr__pfet_01v8[id])
let each[13] = @m.xbg.xcore.xamp.xmo8.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo8.msky130_fd_pr__pfet_01v8[id])
let each[14] = @m.xbg.xcore.xamp.xmo9.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo9.msky130_fd_pr__pfet_01v8[id])
let each[15] = @m.xbg.xcore.xamp.xmo10.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo10.msky130_fd_pr__pfet_01v8[id])
let each[16] = @m.xbg.xcore.xamp.xmo11.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo11.msky130_fd_pr__pfet_01v8[id])
let each[17] = @m.xbg.xcore.xamp.xmo12.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo12.msky130_fd_pr__pfet_01v8[id])
let each[18] = @m.xbg.xcore.xamp.xmo13.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo13.msky130_fd_pr__pfet_01v8[id])
let each[19] = @m.xbg.xcore.xamp.xmo14.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo14.msky130_fd_pr__pfet_01v8[id])
let each[20] = @m.xbg.xcore.xamp.xmo15.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo15.msky130_fd_pr__pfet_01v8[id])
let each[21] = @m.xbg.xcore.xamp.xmo16.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo16.msky130_fd_pr__pfet_01v8[id])
let each[22] = @m.xbg.xcore.xamp.xm6_1.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xm6_1.msky130_fd_pr__nfet_01v8[id])
let each[23] = @m.xbg.xcore.xamp.xm6_2.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xm6_2.msky130_fd_pr__nfet_01v8[id])
let each[24] = @m.xbg.xcore.xamp.xm6_3.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xm6_3.msky130_fd_pr__nfet_01v8[id])
let each[25] = @m.xbg.xcore.xamp.xm6_4.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xm6_4.msky130_fd_pr__nfet_01v8[id])
let gmid_min = vecmin(each)
echo "opamp_gmid: lowest of the tail, diode, output mirror and M6 is $&gmid_min"

* copy the running tail current and input level to the drawn pair
let tail = abs(@m.xbg.xcore.xamp.xmt1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbg.xcore.xamp.xmt2.msky130_fd_pr__pfet_01v8[id])
let level = v(xbg.xcore.a)
let tail_na = tail * 1e9
echo "tail_na = $&tail_na"
alter ifix dc = tail
alter vcm dc = level
set tail_a = "$&tail"
set own_min = "$&gmid_min"
set core_ok = 0
if drop > 0.45 & sense < 0.1 & const.op_follow < 0.02
  set core_ok = 1
end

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
