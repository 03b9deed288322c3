* adsm_bias
.subckt adsm_bias vdd vss ibias vbn_gm vbp_gm vbn_cmfb vcm vbn_comp vbp_dac vbn_dac

* reference diode, also the geometry of every copy that must not carry a width ratio
xmr1 ibias ibias nr1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 nr1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
rwire_ref ibias vbn_gm 100

* pmos master, about 500 nA
* four times the first master's current, so vbp_gm charges the stacked loads' gates within the start-up row
* four copies of the first master's devices, because a wider bin moves the followers' currents and vcm
xmp1 vbp_gm vbn_gm np1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xmp2 np1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xmp3 vbp_gm vbp_gm pp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmp4 pp1 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* cmfb tail line
xmc1 vbn_cmfb vbp_gm pc1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 pc1 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc3 vbn_cmfb vbn_cmfb nc1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4 nc1 vbn_cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator tail line
xmk1 vbn_comp vbp_gm pk1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk2 pk1 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk3 vbn_comp vbn_comp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm replica of the comparator input stage, input tied to output
xmv1 top_replica vbp_gm pv1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv2 pv1 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv3 vcm vcm top_replica vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv4 vcm vcm bottom_replica vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail stack at twice the comparator's current density, which sets vcm near 1.1 V
xmv5 bottom_replica vcm nv1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmv6 nv1 vcm nv2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmv7 nv2 vcm nv3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmv8 nv3 vcm nv4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmv9 nv4 vcm nv5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmv10 nv5 vcm nv6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmv11 nv6 vcm nv7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmv12 nv7 vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* v_x reference copy
* the reference diode's own geometry, so the sense current spreads with no width ratio
xmx1 nref vbn_gm nx1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2 nx1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos mirror 1:1 as four master copies, 500 nA into the sense device
xmx3 nref nref px1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmx4 px1 nref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmx5 vx_drive nref px2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmx6 px2 nref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* v_x loop
* the sense device runs a little below its zero-temperature-coefficient density, so v_x falls
* slightly with temperature and cancels the pair's own drift of g_m
xmx7 vx_drive vx vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt follower, so its gate stays below the reference copy's drain at 1.7 V
xmx8 vx_sink vx_drive vx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the loop, a gate capacitor of about 1 pF
xmx9 vss vx_drive vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* r_x, ten segments of the degeneration's width and length, equal to r_d
* gives about 300 nA at tt, where the trim lands on code 3
xrx1 vx rx1 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx2 rx1 rx2 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx3 rx2 rx3 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx4 rx3 rx4 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx5 rx4 rx5 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx6 rx5 rx6 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx7 rx6 rx7 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx8 rx7 rx8 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx9 rx8 rx9 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx10 rx9 vss vss sky130_fd_pr__res_high_po w=0.35 l=258
* i_x turns into the dac bias through lvt pmos, because a pmos diode of the dac's own devices
* sits 1.1 V below vdd at ss_cold and leaves the follower no headroom
xmx10 vx_sink vx_sink pl1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xmx11 pl1 vx_sink vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xmx12 vbn_dac vx_sink pl2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xmx13 pl2 vx_sink vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

* dac lines, each diode is 32 dac units in one instance with m and mult
* 300 nA into 32-unit diodes slews the dac gates in time: with 150 nA into 16 units a full-scale
* start at ss_cold and code 2 settled in 202 us, and with 300 nA in 120 us
xmd10 ndiode vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xmd11 vbn_dac vbn_dac ndiode vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
* nmos copy of the sink diode feeds the source diode
xmd8 nmirror vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xmd9 vbp_dac vbn_dac nmirror vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xmd6 pdiode vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xmd7 vbp_dac vbp_dac pdiode vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32

.ends
