core_push: open-loop core, VA - VB across the start-up release window
vtop top 0 1.2
xres top a b c 0 bg_res
xpnp a c 0 0 bg_pnp_array

.control
dc vtop 0.7 1.0 0.01

* the push the op-amp sees while the start-up lets go
let push = (v(a) - v(b)) * 1000
let push_min_mv = vecmin(push)
echo "push_min_mv = $&push_min_mv"
.endc
.end
