* Power-on reset

.subckt bg_por vdd por_n ptat ptat_kill vss vsub

* current reference, nVT ln4 over 10.6 Mohm, about 4 nA at tt
* 10.6 Mohm rather than 12 because the limit flag's unit below also draws from nr.
* W=6 L=12 units keep the pair in weak inversion, where ln4 holds. At 72 um2 a
* device the pair and the PMOS mirror hold the current to about 2% sigma,
* because the start-up's injection is a copy of it.
xm1 nb nb vss vsub sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2a pb nb nr vsub sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2b pb nb nr vsub sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2c pb nb nr vsub sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2d pb nb nr vsub sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
xr11 r10 vss vsub sky130_fd_pr__res_high_po w=0.35 l=600

* PTAT copies for the start-up, one unit for its injection and a W=2 device for its kill
* The kill copy carries about 2.4 nA at tt against 3.8 nA, because a narrow PMOS
* does not scale with W. Both copies are cut while the reference is dead, because
* st then pulls pb to ground and each copy would pass microamps into the start-up.
* They are cut on st and not on the reset decision, which a DC operating point can
* leave asserted at full supply. The second switch on each opens on the limit flag.
xcp copy_inj pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcs inj_on st copy_inj vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl ptat limit inj_on vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck copy_kill pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcks kill_on st copy_kill vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckl ptat_kill limit kill_on vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy limit flag, high while pb asks for more than about three times the working current
* A copy of pb through four W=2 L=20 devices in series is weighed against two more
* reference units on nr, whose current grows only with the drop across the resistor.
* The flag opens both copies at the same factor, so the kill keeps its ratio, and pb
* lying low after a fast ramp can no longer drive VBG to the rail.
xlu1 limit nb nr vsub sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlu2 limit nb nr vsub sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlp1 limit pb thin1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 thin1 pb thin2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp3 thin2 pb thin3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp4 thin3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flag raised while st is above an NMOS threshold, and held up through a fast ramp
* A copy switch on st alone still conducts while st lies between the thresholds
* and pulls pb down, which passed 580 nA into the start-up on the return from a
* dip. The inverter's strong NMOS trips it just above VT.
xsip st_low st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsin st_low st vss vsub sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpu limit st_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlc vdd limit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up and dead-reference flag
* st is high while the reference is dead. It pulls pb down, which turns on every
* PMOS mirror and so holds y high, and it also clamps x and por_n low.
* xsu lifts st while live is low. It is long so that st rises no further than the
* cap to vdd takes it on a ramp, because a harder kick overdrives the PTAT copies.
xsu st live vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd st nb vss vsub sky130_fd_pr__nfet_01v8 w=1.26 l=12 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsi pb st vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc vdd st vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* live flag, one pb unit against half an nb unit
* Running, both sides carry the reference current and the pb unit holds live high.
* After a slow dip nb keeps charge while pb rides up with vdd on its gates, so only
* the nb side conducts. It holds live low, and the dead reference drives st high.
xlu live pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xld live nb vss vsub sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* supply detector, x one PMOS drop below vdd
* half-size diode on half the reference current matches the reference's VSG
xpd x x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxs x nb vss vsub sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxk x st vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator, y falls once x passes one NMOS VGS
* The load is 8 mirror units while reset is asserted and 1 after release,
* which gives 60 to 70 mV of hysteresis (nVT ln8).
xc y x vss vsub sky130_fd_pr__nfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xla y pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlb pk pb vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=12 ad=6.09 as=6.09 pd=42.58 ps=42.58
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
