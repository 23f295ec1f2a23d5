* Reference loads of the macro output

.subckt bench_load vref vss

* LDO error amplifier input pair, both gates on the reference as drawn in the PMIC
vldo ldo_sup vss 1.8
ildo ldo_sup ldo_tail 200n
xldo1 ldo_d1 vref ldo_tail ldo_sup sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldo2 ldo_d2 vref ldo_tail ldo_sup sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldon1 ldo_d1 ldo_d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldon2 ldo_d2 ldo_d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* brown-out comparator input gate
xbor bor_d vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rbor ldo_sup bor_d 10meg

* 5 pF decoupling, MIM
xcl1 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcl2 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends bench_load
