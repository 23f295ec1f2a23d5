* Output buffer with the reference load

* tail bias held at the op-amp's pbias for the same temperature and supply
vsup vdd 0 dc 1.8
vpb pbias 0 dc 1.2
vin inp 0 dc 0.6 ac 1
ven_n en_n 0 dc 0
xbuf inp out out pbias en_n vdd 0 0 bg_buffer
xload out 0 bench_load
