por_trip: trip, release and current of the power-on reset
.include spice/bg_por.sp

* one standard-cell input and 10 fF of wire on each output
* The start-up's two PTAT lines are left open, so their copies carry no current.
.subckt por_load in vdd vss
xlp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire in vss 10f
.ends por_load

* slow triangle, 0 to vdd over 2 ms, held 1 ms, back to 0 over 2 ms
vtri tri 0 pwl(0 0 2m {vdd} 3m {vdd} 5m 0)
vitri tri vdds 0
xslow vdds pors pors_ptat pors_kill 0 0 bg_por
xls pors vdds 0 por_load

* 10 us ramp from 10 us
vfast vddf 0 pwl(0 0 10u 0 20u {vdd})
xfast vddf porf porf_ptat porf_kill 0 0 bg_por
xlf porf vddf 0 por_load

* 1 ms ramp
vramp vddr 0 pwl(0 0 1m {vdd})
xramp vddr porr porr_ptat porr_kill 0 0 bg_por
xlr porr vddr 0 por_load

* dip from 1.8 V to 0.3 V for 50 us with 10 us edges, at 2 ms
vdip vddd 0 pwl(0 0 10u 0 20u 1.8 2m 1.8 2.01m 0.3 2.06m 0.3 2.07m 1.8)
xdip vddd pord pord_ptat pord_kill 0 0 bg_por
xld pord vddd 0 por_load

* output against half the supply, 50 mV up so that a dead supply reads as reset
bcs cs 0 v = v(pors) - 0.5 * v(vdds) - 0.05
bcf cf 0 v = v(porf) - 0.5 * v(vddf) - 0.05
bcr cr 0 v = v(porr) - 0.5 * v(vddr) - 0.05
bcd cd 0 v = v(pord) - 0.5 * v(vddd) - 0.05

.control
tran 0.1u 5m 0 1u

* trip and release on the triangle, rising half then falling half
meas tran por_release_v find v(vdds) when v(cs)=0 rise=1
meas tran por_trip_v find v(vdds) when v(cs)=0 fall=1 td=3m
let por_hyst_mv = (por_release_v - por_trip_v) * 1000
echo "por_hyst_mv = $&por_hyst_mv"

* reference start-up on the triangle, and its flag cleared at the top
meas tran ref_start_v find v(vdds) when v(xslow.nb)=0.25 rise=1
meas tran st_top avg v(xslow.st) from=2.7m to=3m
let ref_flag_mv = st_top * 1000
echo "ref_flag_mv = $&ref_flag_mv"

* current at the corner's supply, settled
meas tran idd_a avg i(vitri) from=2.7m to=3m
let por_idd_na = idd_a * 1e9
echo "por_idd_na = $&por_idd_na"

* 10 us ramp, release after the supply has passed the flop's working voltage
meas tran fast_release_v find v(vddf) when v(cf)=0 rise=1
meas tran fast_release_at when v(cf)=0 rise=1
let fast_release_us = (fast_release_at - 10u) * 1e6
echo "fast_release_us = $&fast_release_us"

* 1 ms ramp
meas tran ramp_release_v find v(vddr) when v(cr)=0 rise=1

* dip, release once the supply is back above 1.0 V (2.0647 ms)
meas tran dip_release_at when v(cd)=0 rise=1 td=2.0647m
meas tran dip_release_v find v(vddd) at=$&dip_release_at
let dip_release_us = (dip_release_at - 2.06m) * 1e6
echo "dip_release_us = $&dip_release_us"

* dip, lowest supply on the way back up from which reset holds until release
* A last reset edge before 2.06 ms means reset held from the 0.3 V floor.
let dip_window_end = dip_release_at - 10n
meas tran dip_reset_at when v(cd)=0 fall=last from=2m to=$&dip_window_end
meas tran dip_reset_vdd find v(vddd) at=$&dip_reset_at
if dip_reset_at < 2.06m
  let dip_hold_v = 0.3
else
  let dip_hold_v = dip_reset_vdd
end
echo "dip_hold_v = $&dip_hold_v"

.endc
.end
