inpair_dc: input pair and mirror at the op-amp's 40 nA tail, offset and gm/ID
.include spice/bg_inpair.sp

* tail from the supply, both inputs at the core's 0.62 V
vsup vdd 0 {vdd}
itail vdd tail 40n
vcm cm 0 0.62
vid id 0 0
ep inp cm id 0 0.5
en inn cm id 0 -0.5
vss vss 0 0
vsub vsub 0 0

* o1 held at the da voltage, the source current is the imbalance
eo1 hold 0 xdut.da 0 1
vo1 hold o1 0

xdut inp inn tail o1 vss vsub bg_inpair

.control
dc vid -3m 3m 0.05m

* input offset that balances the halves
meas dc vos find v(id) when i(vo1)=0
let vos_mv = vos * 1000
echo "vos_mv = $&vos_mv"

* gm of one side over its current at the balance point
let gm = abs(deriv(i(vo1)))
meas dc gm_bal find gm when i(vo1)=0
meas dc itot find i(vss) when i(vo1)=0
let gmid = gm_bal / (abs(itot) / 2)
let id_na = abs(itot) / 2 * 1e9
echo "id_na = $&id_na"
echo "gmid = $&gmid"
.endc
.end
