noise: output noise 0.1 to 10 Hz at mid code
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

* integrate the output density over the band
noise v(vref) vsup dec 20 0.1 10

* output density for the datasheet, from the spectrum plot
set wr_singlescale
set wr_vecnames
wrdata noise.dat noise1.onoise_spectrum

setplot noise2
let rms_v = onoise_total

* peak to peak as 6.6 times rms, an estimate from .noise
if $core_ok
  let noise_uvpp = 6.6 * rms_v * 1e6
else
  echo "noise: core check failed, the noise is not read"
  let noise_uvpp = 1e6
end
echo "noise_uvpp = $&noise_uvpp"
.endc
.end
