* Bandgap PNP array

.subckt bg_pnp_array ea eb vss vsub

* unit emitter, 100 nA
xqa vsub vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40

* eight units in parallel give the ln 8 of the PTAT drop
xqb1 vsub vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2 vsub vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 vsub vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 vsub vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 vsub vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 vsub vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 vsub vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb8 vsub vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring of the 5 by 5 centroid, emitter on base
xqd1 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd3 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd4 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd5 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd6 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd7 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd8 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd9 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd10 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd11 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd12 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd13 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd14 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd15 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd16 vsub vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends bg_pnp_array
