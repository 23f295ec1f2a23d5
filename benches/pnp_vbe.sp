pnp_vbe: VBE of the unit and dVBE of the 8:1 PNP array at 100 nA a side

* equal currents into the unit and the eight

xdut ea eb 0 0 bg_pnp_array

ia 0 ea dc 100n
ib 0 eb dc 100n

* thermal voltage at the simulated temperature
bvt vt 0 v = 8.617333e-5 * (temper + 273.15)

.control
op
let vbe = v(ea)
let dvbe = 1000 * (v(ea) - v(eb))
let ideal = 1000 * v(vt) * ln(8)
let ratio = dvbe / ideal
echo "vbe_unit_v = $&vbe"
echo "dvbe_mv = $&dvbe"
echo "dvbe_ideal_mv = $&ideal"
echo "dvbe_ratio = $&ratio"
.endc
.end
