opamp_gmid: gm/ID of every op-amp device in the running macro
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include spice/bandgap.sp
.include benches/loads.sp

vsup sup 0 {vdd}
rsup sup vdd 10

.include benches/mid_code.sp

xbg vdd 0 0 t0 t1 t2 t3 t4 t5 vref bandgap
xload vref 0 bench_load

* node voltages for the core check, then the device figures
.save all
.save @m.xbg.xcore.xamp.xpair.xm1a.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xpair.xm1a.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xpair.xm1b.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xpair.xm1b.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xpair.xm2a.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xpair.xm2a.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xpair.xm2b.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xpair.xm2b.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xpair.xm3a.msky130_fd_pr__nfet_01v8[gm] @m.xbg.xcore.xamp.xpair.xm3a.msky130_fd_pr__nfet_01v8[id]
.save @m.xbg.xcore.xamp.xpair.xm3b.msky130_fd_pr__nfet_01v8[gm] @m.xbg.xcore.xamp.xpair.xm3b.msky130_fd_pr__nfet_01v8[id]
.save @m.xbg.xcore.xamp.xpair.xm4a.msky130_fd_pr__nfet_01v8[gm] @m.xbg.xcore.xamp.xpair.xm4a.msky130_fd_pr__nfet_01v8[id]
.save @m.xbg.xcore.xamp.xpair.xm4b.msky130_fd_pr__nfet_01v8[gm] @m.xbg.xcore.xamp.xpair.xm4b.msky130_fd_pr__nfet_01v8[id]
.save @m.xbg.xcore.xamp.xmt1.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmt1.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmt2.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmt2.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xm6_1.msky130_fd_pr__nfet_01v8[gm] @m.xbg.xcore.xamp.xm6_1.msky130_fd_pr__nfet_01v8[id]
.save @m.xbg.xcore.xamp.xm6_2.msky130_fd_pr__nfet_01v8[gm] @m.xbg.xcore.xamp.xm6_2.msky130_fd_pr__nfet_01v8[id]
.save @m.xbg.xcore.xamp.xm6_3.msky130_fd_pr__nfet_01v8[gm] @m.xbg.xcore.xamp.xm6_3.msky130_fd_pr__nfet_01v8[id]
.save @m.xbg.xcore.xamp.xm6_4.msky130_fd_pr__nfet_01v8[gm] @m.xbg.xcore.xamp.xm6_4.msky130_fd_pr__nfet_01v8[id]
.save @m.xbg.xcore.xamp.xmd1.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmd1.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmd2.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmd2.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmd3.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmd3.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmd4.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmd4.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo1.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo1.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo2.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo2.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo3.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo3.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo4.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo4.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo5.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo5.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo6.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo6.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo7.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo7.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo8.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo8.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo9.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo9.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo10.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo10.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo11.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo11.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo12.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo12.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo13.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo13.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo14.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo14.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo15.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo15.msky130_fd_pr__pfet_01v8[id]
.save @m.xbg.xcore.xamp.xmo16.msky130_fd_pr__pfet_01v8[gm] @m.xbg.xcore.xamp.xmo16.msky130_fd_pr__pfet_01v8[id]

.control
op
let drop = v(xbg.vbg) - v(xbg.xcore.a)
let sense = v(xbg.xstart.sense)
echo "drop_v = $&drop"
echo "sense_v = $&sense"

* lowest gm/ID over the op-amp's devices
let gmid_min = 100
let gmid = @m.xbg.xcore.xamp.xpair.xm1a.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xpair.xm1a.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xpair.xm1b.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xpair.xm1b.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xpair.xm2a.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xpair.xm2a.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xpair.xm2b.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xpair.xm2b.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xpair.xm3a.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xpair.xm3a.msky130_fd_pr__nfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xpair.xm3b.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xpair.xm3b.msky130_fd_pr__nfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xpair.xm4a.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xpair.xm4a.msky130_fd_pr__nfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xpair.xm4b.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xpair.xm4b.msky130_fd_pr__nfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmt1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmt1.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmt2.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmt2.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xm6_1.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xm6_1.msky130_fd_pr__nfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xm6_2.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xm6_2.msky130_fd_pr__nfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xm6_3.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xm6_3.msky130_fd_pr__nfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xm6_4.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xm6_4.msky130_fd_pr__nfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmd1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmd1.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmd2.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmd2.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmd3.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmd3.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmd4.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmd4.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo1.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo2.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo2.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo3.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo3.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo4.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo4.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo5.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo5.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo6.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo6.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo7.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo7.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo8.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo8.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo9.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo9.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo10.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo10.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo11.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo11.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo12.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo12.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo13.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo13.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo14.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo14.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo15.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo15.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
let gmid = @m.xbg.xcore.xamp.xmo16.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xbg.xcore.xamp.xmo16.msky130_fd_pr__pfet_01v8[id])
if gmid < gmid_min
  let gmid_min = gmid
end
if drop > 0.45 & sense < 0.1
  let gmid_min_v = gmid_min
else
  echo "opamp_gmid: core check failed, the devices are not read"
  let gmid_min_v = 0
end
echo "gmid_min = $&gmid_min_v"
.endc
.end
