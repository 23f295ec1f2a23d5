res_ratio: R2a, R2b and R1 of the array at the core's bias
vtop top 0 1.2
vra ra 0 0.62
vrc rc 0 0.566
xres top ra rb rc 0 bg_res

.control
op

* resistances from the branch currents
let r2a = (v(top) - v(ra)) / i(vra)
let r2b = (v(top) - v(rb)) / i(vrc)
let r1 = (v(rb) - v(rc)) / i(vrc)
let r1_kohm = r1 / 1000
let r2a_r1 = r2a / r1
let r2b_r1 = r2b / r1
let r2b_r2a = r2b / r2a
echo "r1_kohm = $&r1_kohm"
echo "r2a_r1 = $&r2a_r1"
echo "r2b_r1 = $&r2b_r1"
echo "r2b_r2a = $&r2b_r2a"

* worst deviation from the 68/6 of the unit counts
let error_a = abs(r2a_r1 * 6 / 68 - 1) * 100
let error_b = abs(r2b_r1 * 6 / 68 - 1) * 100
let r2_r1_error_pct = error_a
if error_b > error_a
  let r2_r1_error_pct = error_b
end
echo "r2_r1_error_pct = $&r2_r1_error_pct"
.endc
.end
