* Bandgap trim ladder
* Typed out by spice/make_bg_trim.py; edit the generator, not this file.

.subckt bg_trim vbg t0 t1 t2 t3 t4 t5 vtap vdd vss vsub

* 57 core units of 97.5 kOhm up to tap0, so code 32 gives VBG times 0.4851
xrb1 bot1 vss vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb2 bot2 bot1 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb3 bot3 bot2 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb4 bot4 bot3 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb5 bot5 bot4 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb6 bot6 bot5 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb7 bot7 bot6 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb8 bot8 bot7 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb9 bot9 bot8 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb10 bot10 bot9 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb11 bot11 bot10 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb12 bot12 bot11 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb13 bot13 bot12 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb14 bot14 bot13 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb15 bot15 bot14 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb16 bot16 bot15 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb17 bot17 bot16 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb18 bot18 bot17 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb19 bot19 bot18 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb20 bot20 bot19 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb21 bot21 bot20 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb22 bot22 bot21 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb23 bot23 bot22 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb24 bot24 bot23 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb25 bot25 bot24 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb26 bot26 bot25 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb27 bot27 bot26 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb28 bot28 bot27 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb29 bot29 bot28 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb30 bot30 bot29 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb31 bot31 bot30 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb32 bot32 bot31 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb33 bot33 bot32 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb34 bot34 bot33 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb35 bot35 bot34 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb36 bot36 bot35 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb37 bot37 bot36 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb38 bot38 bot37 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb39 bot39 bot38 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb40 bot40 bot39 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb41 bot41 bot40 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb42 bot42 bot41 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb43 bot43 bot42 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb44 bot44 bot43 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb45 bot45 bot44 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb46 bot46 bot45 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb47 bot47 bot46 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb48 bot48 bot47 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb49 bot49 bot48 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb50 bot50 bot49 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb51 bot51 bot50 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb52 bot52 bot51 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb53 bot53 bot52 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb54 bot54 bot53 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb55 bot55 bot54 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb56 bot56 bot55 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrb57 tap0 bot56 vsub sky130_fd_pr__res_high_po w=0.35 l=97

* step units of 16.2 kOhm, one sixth of a core unit, 1.60 mV a code at VBG 1.237 V
xrs1 tap1 tap0 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs2 tap2 tap1 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs3 tap3 tap2 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs4 tap4 tap3 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs5 tap5 tap4 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs6 tap6 tap5 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs7 tap7 tap6 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs8 tap8 tap7 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs9 tap9 tap8 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs10 tap10 tap9 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs11 tap11 tap10 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs12 tap12 tap11 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs13 tap13 tap12 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs14 tap14 tap13 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs15 tap15 tap14 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs16 tap16 tap15 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs17 tap17 tap16 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs18 tap18 tap17 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs19 tap19 tap18 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs20 tap20 tap19 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs21 tap21 tap20 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs22 tap22 tap21 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs23 tap23 tap22 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs24 tap24 tap23 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs25 tap25 tap24 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs26 tap26 tap25 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs27 tap27 tap26 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs28 tap28 tap27 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs29 tap29 tap28 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs30 tap30 tap29 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs31 tap31 tap30 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs32 tap32 tap31 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs33 tap33 tap32 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs34 tap34 tap33 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs35 tap35 tap34 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs36 tap36 tap35 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs37 tap37 tap36 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs38 tap38 tap37 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs39 tap39 tap38 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs40 tap40 tap39 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs41 tap41 tap40 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs42 tap42 tap41 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs43 tap43 tap42 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs44 tap44 tap43 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs45 tap45 tap44 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs46 tap46 tap45 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs47 tap47 tap46 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs48 tap48 tap47 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs49 tap49 tap48 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs50 tap50 tap49 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs51 tap51 tap50 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs52 tap52 tap51 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs53 tap53 tap52 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs54 tap54 tap53 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs55 tap55 tap54 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs56 tap56 tap55 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs57 tap57 tap56 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs58 tap58 tap57 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs59 tap59 tap58 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs60 tap60 tap59 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs61 tap61 tap60 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs62 tap62 tap61 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31
xrs63 tap63 tap62 vsub sky130_fd_pr__res_high_po w=0.35 l=15.31

* 61 core units from tap63 to VBG, ladder total 12.5 MOhm, 99 nA at tt
xrt1 top1 tap63 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt2 top2 top1 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt3 top3 top2 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt4 top4 top3 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt5 top5 top4 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt6 top6 top5 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt7 top7 top6 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt8 top8 top7 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt9 top9 top8 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt10 top10 top9 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt11 top11 top10 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt12 top12 top11 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt13 top13 top12 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt14 top14 top13 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt15 top15 top14 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt16 top16 top15 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt17 top17 top16 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt18 top18 top17 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt19 top19 top18 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt20 top20 top19 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt21 top21 top20 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt22 top22 top21 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt23 top23 top22 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt24 top24 top23 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt25 top25 top24 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt26 top26 top25 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt27 top27 top26 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt28 top28 top27 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt29 top29 top28 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt30 top30 top29 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt31 top31 top30 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt32 top32 top31 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt33 top33 top32 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt34 top34 top33 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt35 top35 top34 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt36 top36 top35 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt37 top37 top36 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt38 top38 top37 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt39 top39 top38 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt40 top40 top39 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt41 top41 top40 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt42 top42 top41 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt43 top43 top42 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt44 top44 top43 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt45 top45 top44 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt46 top46 top45 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt47 top47 top46 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt48 top48 top47 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt49 top49 top48 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt50 top50 top49 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt51 top51 top50 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt52 top52 top51 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt53 top53 top52 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt54 top54 top53 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt55 top55 top54 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt56 top56 top55 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt57 top57 top56 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt58 top58 top57 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt59 top59 top58 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt60 top60 top59 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xrt61 vbg top60 vsub sky130_fd_pr__res_high_po w=0.35 l=97

* select inverters, narrow to keep leakage and gate load low
xmp0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn0 tb0 t0 vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1 tb1 t1 vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 tb2 t2 vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 tb3 t3 vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 tb4 t4 vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp5 tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5 tb5 t5 vss vsub sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tree level 1, bit t0, L=0.5 for low leakage at ff_hot, six in series are 190 kOhm at ss_cold, harmless because vtap drives only a gate
xm1_0 sel1_0 tb0 tap0 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_1 sel1_0 t0 tap1 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_2 sel1_1 tb0 tap2 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_3 sel1_1 t0 tap3 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_4 sel1_2 tb0 tap4 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_5 sel1_2 t0 tap5 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_6 sel1_3 tb0 tap6 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_7 sel1_3 t0 tap7 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_8 sel1_4 tb0 tap8 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_9 sel1_4 t0 tap9 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_10 sel1_5 tb0 tap10 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_11 sel1_5 t0 tap11 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_12 sel1_6 tb0 tap12 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_13 sel1_6 t0 tap13 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_14 sel1_7 tb0 tap14 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_15 sel1_7 t0 tap15 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_16 sel1_8 tb0 tap16 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_17 sel1_8 t0 tap17 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_18 sel1_9 tb0 tap18 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_19 sel1_9 t0 tap19 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_20 sel1_10 tb0 tap20 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_21 sel1_10 t0 tap21 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_22 sel1_11 tb0 tap22 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_23 sel1_11 t0 tap23 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_24 sel1_12 tb0 tap24 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_25 sel1_12 t0 tap25 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_26 sel1_13 tb0 tap26 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_27 sel1_13 t0 tap27 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_28 sel1_14 tb0 tap28 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_29 sel1_14 t0 tap29 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_30 sel1_15 tb0 tap30 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_31 sel1_15 t0 tap31 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_32 sel1_16 tb0 tap32 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_33 sel1_16 t0 tap33 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_34 sel1_17 tb0 tap34 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_35 sel1_17 t0 tap35 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_36 sel1_18 tb0 tap36 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_37 sel1_18 t0 tap37 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_38 sel1_19 tb0 tap38 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_39 sel1_19 t0 tap39 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_40 sel1_20 tb0 tap40 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_41 sel1_20 t0 tap41 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_42 sel1_21 tb0 tap42 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_43 sel1_21 t0 tap43 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_44 sel1_22 tb0 tap44 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_45 sel1_22 t0 tap45 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_46 sel1_23 tb0 tap46 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_47 sel1_23 t0 tap47 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_48 sel1_24 tb0 tap48 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_49 sel1_24 t0 tap49 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_50 sel1_25 tb0 tap50 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_51 sel1_25 t0 tap51 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_52 sel1_26 tb0 tap52 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_53 sel1_26 t0 tap53 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_54 sel1_27 tb0 tap54 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_55 sel1_27 t0 tap55 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_56 sel1_28 tb0 tap56 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_57 sel1_28 t0 tap57 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_58 sel1_29 tb0 tap58 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_59 sel1_29 t0 tap59 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_60 sel1_30 tb0 tap60 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_61 sel1_30 t0 tap61 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_62 sel1_31 tb0 tap62 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1_63 sel1_31 t0 tap63 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tree level 2, bit t1
xm2_0 sel2_0 tb1 sel1_0 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_1 sel2_0 t1 sel1_1 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_2 sel2_1 tb1 sel1_2 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_3 sel2_1 t1 sel1_3 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_4 sel2_2 tb1 sel1_4 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_5 sel2_2 t1 sel1_5 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_6 sel2_3 tb1 sel1_6 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_7 sel2_3 t1 sel1_7 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_8 sel2_4 tb1 sel1_8 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_9 sel2_4 t1 sel1_9 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_10 sel2_5 tb1 sel1_10 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_11 sel2_5 t1 sel1_11 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_12 sel2_6 tb1 sel1_12 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_13 sel2_6 t1 sel1_13 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_14 sel2_7 tb1 sel1_14 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_15 sel2_7 t1 sel1_15 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_16 sel2_8 tb1 sel1_16 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_17 sel2_8 t1 sel1_17 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_18 sel2_9 tb1 sel1_18 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_19 sel2_9 t1 sel1_19 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_20 sel2_10 tb1 sel1_20 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_21 sel2_10 t1 sel1_21 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_22 sel2_11 tb1 sel1_22 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_23 sel2_11 t1 sel1_23 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_24 sel2_12 tb1 sel1_24 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_25 sel2_12 t1 sel1_25 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_26 sel2_13 tb1 sel1_26 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_27 sel2_13 t1 sel1_27 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_28 sel2_14 tb1 sel1_28 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_29 sel2_14 t1 sel1_29 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_30 sel2_15 tb1 sel1_30 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2_31 sel2_15 t1 sel1_31 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tree level 3, bit t2
xm3_0 sel3_0 tb2 sel2_0 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_1 sel3_0 t2 sel2_1 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_2 sel3_1 tb2 sel2_2 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_3 sel3_1 t2 sel2_3 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_4 sel3_2 tb2 sel2_4 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_5 sel3_2 t2 sel2_5 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_6 sel3_3 tb2 sel2_6 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_7 sel3_3 t2 sel2_7 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_8 sel3_4 tb2 sel2_8 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_9 sel3_4 t2 sel2_9 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_10 sel3_5 tb2 sel2_10 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_11 sel3_5 t2 sel2_11 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_12 sel3_6 tb2 sel2_12 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_13 sel3_6 t2 sel2_13 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_14 sel3_7 tb2 sel2_14 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3_15 sel3_7 t2 sel2_15 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tree level 4, bit t3
xm4_0 sel4_0 tb3 sel3_0 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4_1 sel4_0 t3 sel3_1 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4_2 sel4_1 tb3 sel3_2 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4_3 sel4_1 t3 sel3_3 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4_4 sel4_2 tb3 sel3_4 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4_5 sel4_2 t3 sel3_5 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4_6 sel4_3 tb3 sel3_6 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4_7 sel4_3 t3 sel3_7 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tree level 5, bit t4
xm5_0 sel5_0 tb4 sel4_0 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm5_1 sel5_0 t4 sel4_1 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm5_2 sel5_1 tb4 sel4_2 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm5_3 sel5_1 t4 sel4_3 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tree level 6, bit t5
xm6_0 vtap tb5 sel5_0 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm6_1 vtap t5 sel5_1 vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bg_trim
