* Start-up replica for its idle current

* A second bg_startup on its own supply, with VBG, pbias, o1 and both PTAT lines
* held at the running macro's, so that its supply and held-line currents are
* the start-up's own without reading any device inside the drawn block.
erep_sup rep_sup_h 0 vdd 0 1
vrep_sup rep_sup_h rep_sup 0
erep_vbg rep_vbg 0 xbg.vbg 0 1
erep_o1 rep_o1 0 xbg.o1 0 1
erep_pbias rep_pbias_h 0 xbg.pbias 0 1
vrep_pbias rep_pbias_h rep_pbias 0
erep_ptat rep_ptat_h 0 xbg.ptat 0 1
vrep_ptat rep_ptat_h rep_ptat 0
erep_kill rep_kill_h 0 xbg.ptat_kill 0 1
vrep_kill rep_kill_h rep_kill 0
xrep rep_sup rep_vbg rep_pbias rep_o1 rep_ptat rep_kill rep_sup rep_on rep_off 0 0 bg_startup
