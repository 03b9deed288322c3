* adsm_cint
.subckt adsm_cint intp intn vss

* floating half, 2.1 pF, two plates crossed so each node sees one top and one bottom
* 3.1 pF differential in all, sized for 100 kHz with the drawn comparator's 0.55 us delay
xcf1 intp intn sky130_fd_pr__cap_mim_m3_1 w=22.79 l=22.79
xcf2 intn intp sky130_fd_pr__cap_mim_m3_1 w=22.79 l=22.79

* grounded halves, 2.0 pF a node, the dominant common-mode pole
xcgp intp vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcgn intn vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* estimated wiring
cwp intp vss 20f
cwn intn vss 20f

.ends
