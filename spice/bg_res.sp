* Bandgap core resistors
* Typed out by spice/make_bg_res.py; edit the generator, not this file.

.subckt bg_res top ra rb rc vsub

* R2a, 68 units of 97.5 kOhm with the head, 68/6 puts the zero-slope point at 27 C
xr2a_1 top na1 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_2 na1 na2 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_3 na2 na3 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_4 na3 na4 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_5 na4 na5 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_6 na5 na6 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_7 na6 na7 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_8 na7 na8 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_9 na8 na9 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_10 na9 na10 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_11 na10 na11 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_12 na11 na12 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_13 na12 na13 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_14 na13 na14 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_15 na14 na15 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_16 na15 na16 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_17 na16 na17 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_18 na17 na18 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_19 na18 na19 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_20 na19 na20 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_21 na20 na21 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_22 na21 na22 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_23 na22 na23 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_24 na23 na24 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_25 na24 na25 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_26 na25 na26 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_27 na26 na27 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_28 na27 na28 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_29 na28 na29 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_30 na29 na30 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_31 na30 na31 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_32 na31 na32 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_33 na32 na33 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_34 na33 na34 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_35 na34 na35 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_36 na35 na36 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_37 na36 na37 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_38 na37 na38 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_39 na38 na39 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_40 na39 na40 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_41 na40 na41 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_42 na41 na42 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_43 na42 na43 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_44 na43 na44 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_45 na44 na45 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_46 na45 na46 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_47 na46 na47 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_48 na47 na48 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_49 na48 na49 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_50 na49 na50 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_51 na50 na51 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_52 na51 na52 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_53 na52 na53 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_54 na53 na54 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_55 na54 na55 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_56 na55 na56 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_57 na56 na57 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_58 na57 na58 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_59 na58 na59 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_60 na59 na60 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_61 na60 na61 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_62 na61 na62 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_63 na62 na63 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_64 na63 na64 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_65 na64 na65 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_66 na65 na66 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_67 na66 na67 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2a_68 na67 ra vsub sky130_fd_pr__res_high_po w=0.35 l=97

* R2b, same 68 units
xr2b_1 top nb1 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_2 nb1 nb2 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_3 nb2 nb3 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_4 nb3 nb4 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_5 nb4 nb5 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_6 nb5 nb6 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_7 nb6 nb7 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_8 nb7 nb8 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_9 nb8 nb9 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_10 nb9 nb10 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_11 nb10 nb11 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_12 nb11 nb12 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_13 nb12 nb13 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_14 nb13 nb14 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_15 nb14 nb15 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_16 nb15 nb16 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_17 nb16 nb17 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_18 nb17 nb18 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_19 nb18 nb19 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_20 nb19 nb20 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_21 nb20 nb21 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_22 nb21 nb22 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_23 nb22 nb23 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_24 nb23 nb24 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_25 nb24 nb25 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_26 nb25 nb26 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_27 nb26 nb27 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_28 nb27 nb28 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_29 nb28 nb29 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_30 nb29 nb30 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_31 nb30 nb31 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_32 nb31 nb32 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_33 nb32 nb33 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_34 nb33 nb34 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_35 nb34 nb35 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_36 nb35 nb36 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_37 nb36 nb37 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_38 nb37 nb38 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_39 nb38 nb39 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_40 nb39 nb40 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_41 nb40 nb41 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_42 nb41 nb42 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_43 nb42 nb43 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_44 nb43 nb44 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_45 nb44 nb45 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_46 nb45 nb46 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_47 nb46 nb47 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_48 nb47 nb48 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_49 nb48 nb49 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_50 nb49 nb50 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_51 nb50 nb51 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_52 nb51 nb52 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_53 nb52 nb53 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_54 nb53 nb54 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_55 nb54 nb55 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_56 nb55 nb56 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_57 nb56 nb57 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_58 nb57 nb58 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_59 nb58 nb59 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_60 nb59 nb60 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_61 nb60 nb61 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_62 nb61 nb62 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_63 nb62 nb63 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_64 nb63 nb64 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_65 nb64 nb65 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_66 nb65 nb66 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_67 nb66 nb67 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr2b_68 nb67 rb vsub sky130_fd_pr__res_high_po w=0.35 l=97

* R1, 6 units of 585 kOhm in all, VT ln 8 of 54 mV gives 93 nA a branch at tt
xr1_1 rb nc1 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr1_2 nc1 nc2 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr1_3 nc2 nc3 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr1_4 nc3 nc4 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr1_5 nc4 nc5 vsub sky130_fd_pr__res_high_po w=0.35 l=97
xr1_6 nc5 rc vsub sky130_fd_pr__res_high_po w=0.35 l=97

.ends bg_res
