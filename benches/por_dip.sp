por_dip: power-on reset released after slow dips from 1.8 V to 0.3 V
.include spice/bg_por.sp

* trim_top's reset pin, a buf_2 input stage and 10 fF of wire
* The kit's sky130_fd_sc_hd__buf_2 takes A on a W=0.64 hvt PMOS and a W=0.42 NMOS.
.subckt por_pin in vdd vss
xlp mid in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xln mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire in vss 10f
.ends por_pin

* dip with 1 ms edges and 0.2 ms at 0.3 V, from 1 ms
vfast sup1 0 pwl(0 0 10u 0 20u 1.8 1m 1.8 2m 0.3 2.2m 0.3 3.2m 1.8)
rfast sup1 vdd1 10
xfast vdd1 por1 ptat1 kill1 0 0 bg_por
xpin1 por1 vdd1 0 por_pin

* dip with 10 ms edges and 1 ms at 0.3 V, from 1 ms
vslow sup10 0 pwl(0 0 10u 0 20u 1.8 1m 1.8 11m 0.3 12m 0.3 22m 1.8)
rslow sup10 vdd10 10
xslow vdd10 por10 ptat10 kill10 0 0 bg_por
xpin10 por10 vdd10 0 por_pin

* output against half the supply, 50 mV up so that a dead supply reads as reset
bc1 c1 0 v = v(por1) - 0.5 * v(vdd1) - 0.05
bc10 c10 0 v = v(por10) - 0.5 * v(vdd10) - 0.05

.save v(vdd1) v(vdd10) v(por1) v(por10) v(c1) v(c10)

.control
tran 1u 23m 0 5u

* trip on each falling edge
meas tran trip1_at when v(c1)=0 fall=1 td=1m
meas tran dip1_trip_v find v(vdd1) at=trip1_at
meas tran trip10_at when v(c10)=0 fall=1 td=1m
meas tran dip10_trip_v find v(vdd10) at=trip10_at
echo "dip1_trip_v = $&dip1_trip_v"
echo "dip10_trip_v = $&dip10_trip_v"

* lowest supply at which POR_N reads high from the bottom of the dip onward
* Supply stays rising from the bottom on, so this is the first release, and a
* reset that reads high at 0.3 V gives 0.3 V.
let high1 = (time ge 2m) * (v(c1) gt 0)
let high10 = (time ge 11m) * (v(c10) gt 0)
let seen1 = vecmax(high1)
let seen10 = vecmax(high10)
if seen1 < 0.5
  echo "por_dip: POR_N never released after the 1 ms dip"
  quit 1
end
if seen10 < 0.5
  echo "por_dip: POR_N never released after the 10 ms dip"
  quit 1
end
let masked1 = v(vdd1) + 10 * (1 - high1)
let masked10 = v(vdd10) + 10 * (1 - high10)
let dip1_release_v = vecmin(masked1)
let dip10_release_v = vecmin(masked10)
echo "dip1_release_v = $&dip1_release_v"
echo "dip10_release_v = $&dip10_release_v"
.endc
.end
