core_loop: Tian double injection between vbg_drive and vbg
.include spice/bg_opamp.sp
.include spice/bg_core.sp
.include benches/loads.sp

vsup sup 0 {vdd}
rsup sup vdd 10

* macro opened at the core output, drive on the driver side
xcore vdd drive vbg pbias o1 on off 0 0 bg_core
vinj vbg drive dc 0 ac 1
iinj 0 drive dc 0 ac 0
xstart vdd vbg pbias o1 ptat ptat_kill en on off 0 0 bg_startup
xpor vdd por_n ptat ptat_kill 0 0 bg_por
.include benches/enable_high.sp
xtrim vbg 0 0 0 0 0 t5 vtap vdd 0 0 bg_trim
xbuf vtap vref vref pbias off vdd 0 0 bg_buffer
cwtap vtap 0 50f
cwref vref 0 100f
xload vref 0 bench_load

* code 32
et5 ts5 0 vdd 0 1
rt5 ts5 t5 1k

.control
op
let drop = v(vbg) - v(xcore.a)
let sense = v(xstart.sense)
echo "drop_v = $&drop"
echo "sense_v = $&sense"
if drop > 0.45 & sense < 0.1
  echo "core_loop: core running"
else
  echo "core_loop: core check failed, no loop data written"
  quit 1
end

* voltage injection, then current injection
ac dec 40 1 100meg
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1 100meg
let vdriver = ac1.v(drive)
let vload = ac1.v(vbg)
let idriver = i(vinj)
set wr_singlescale
set wr_vecnames
wrdata loop.dat vdriver vload idriver
.endc
.end
