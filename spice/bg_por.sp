* Power-on reset

.subckt bg_por vdd por_n vss vsub

* current reference, nVT ln4 over 12 Mohm, about 4 nA at tt
* W=2 L=4 units keep the pair in weak inversion, where ln4 holds
xm1 nb nb vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a pb nb nr vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b pb nb nr vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c pb nb nr vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d pb nb nr vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 nr r1 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr2 r1 r2 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr3 r2 r3 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr4 r3 r4 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr5 r4 r5 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr6 r5 r6 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr7 r6 r7 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr8 r7 r8 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr9 r8 r9 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr10 r9 r10 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr11 r10 r11 vsub sky130_fd_pr__res_high_po w=0.35 l=1000
xr12 r11 vss vsub sky130_fd_pr__res_high_po w=0.35 l=1000

* start-up and dead-reference flag
* st is high while the reference is dead. It pulls pb down, which turns on every
* PMOS mirror and so holds y high, and it also clamps x and por_n low.
* Only off-state leakage holds st high in DC, so the cap to vdd keeps it high on fast ramps.
xsu st vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd st nb vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi pb st vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc vdd st vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply detector, x one PMOS drop below vdd
* half-size diode on half the reference current matches the reference's VSG
xpd x x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs x nb vss vsub sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxk x st vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator, y falls once x passes one NMOS VGS
* The load is 8 mirror units while reset is asserted and 1 after release,
* which gives 60 to 70 mV of hysteresis (nVT ln8).
xc y x vss vsub sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla y pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb pk pb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
xsw y z pk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp hold, y rides on vdd so that a fast ramp reads as reset
xcy vdd y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverter pair, L=1 on the first to limit crossbar current while y slews
xi1p z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n z y vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p w z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n w z vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output NOR of w and st
* Long PMOS and wide NMOS keep por_n low below 0.3 V at ff_hot, where
* PMOS leakage otherwise lifted it above half the supply.
xi3p po w vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3q por_n st po vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3n por_n w vss vsub sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xi3m por_n st vss vsub sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

.ends bg_por
