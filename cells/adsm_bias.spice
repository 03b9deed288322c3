* adsm_bias
.subckt adsm_bias vdd vss ibias vbn_gm vbp_gm vbn_cmfb vcm vbn_comp vbp_dac vbn_dac pd lp

* power-down inverter
* every pfet_01v8 here is 0.35 um long or more, because the kit's model leaks about 27 nA per um
* at l=0.15 with its gate off at ff and 70 C, which alone would break the power-down budget
xipdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xipdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference diode, also the geometry of every copy that must not carry a width ratio
xmr1 ibias ibias nr1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 nr1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
rwire_ref ibias vbn_gm 100

* pmos master, 125 nA
* one copy of the line devices, so the loads and lines see the density they always had
* the start-up aid, not standing current, slews the stacked loads' gates
xmp1 vbp_gm vbn_gm np1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 np1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 vbp_gm vbp_gm pp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 pp1 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lp switches in a second diode equal to the first, so every line copied from vbp_gm halves
* nmos switch, because vbp_gm sits near 0.6 V
xlpm vbp_gm lp diode_half vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3b diode_half vbp_gm pq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4b pq1 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* v_x reference copy, an eighth of the reference, 62.5 nA
* four-high stack of 1 um devices, a quarter of the reference's width at twice its length
* a width ratio here moves v_x only by the logarithm of the current, which the trim takes up
xmx1 nref vbn_gm nx1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx1b nx1 vbn_gm nx2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx2 nx2 vbn_gm nx3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx2b nx3 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pmos mirror 1:1 at 16 nA/um, in deep weak inversion so that the copy keeps its current
* with 0.3 V across it at ss, 0 C and 1.7 V
xmx3 nref nref px1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4 px1 nref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx5 vx_drive nref px2 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx6 px2 nref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* v_x loop
* the sense device keeps the density of the 500 nA design (w=2 l=20), as a stack of four 1 um
* devices at 62.5 nA, so v_x and its slight fall with temperature, which cancels the pair's own
* drift of g_m, stay as they were
xmx7 vx_drive vx ns1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx7b ns1 vx ns2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx7c ns2 vx ns3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx7d ns3 vx vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt follower, so its gate stays below the reference copy's drain at 1.7 V
xmx8 vx_sink vx_drive vx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole of the loop, a gate capacitor of about 0.5 pF
xmx9 vss vx_drive vss vss sky130_fd_pr__nfet_01v8 w=5 l=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* r_x, nineteen segments of the degeneration's width and length, so it tracks r_d
* gives about 150 nA at tt, where the trim lands on code 3 (code 4 with twenty)
xrx1 vx rx1 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx2 rx1 rx2 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx3 rx2 rx3 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx4 rx3 rx4 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx5 rx4 rx5 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx6 rx5 rx6 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx7 rx6 rx7 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx8 rx7 rx8 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx9 rx8 rx9 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx10 rx9 rx10 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx11 rx10 rx11 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx12 rx11 rx12 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx13 rx12 rx13 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx14 rx13 rx14 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx15 rx14 rx15 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx16 rx15 rx16 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx17 rx16 rx17 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx18 rx17 rx18 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrx19 rx18 vss vss sky130_fd_pr__res_high_po w=0.35 l=258

* i_x turns into the dac bias through lvt pmos, because a pmos diode of the dac's own devices
* sits 1.1 V below vdd at ss_cold and leaves the follower no headroom
xmx10 vx_sink vx_sink pl1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
xmx11 pl1 vx_sink vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
xmx12 pl3 vx_sink pl2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
xmx13 pl2 vx_sink vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
* cascode on vbp_gm, a standard pmos v_sg below vdd, so the copy's drain sits one lvt v_sg
* higher, near the diode's own drain, and follows vdd with it
xmx14 vbn_dac vbp_gm pl3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* dac lines, each diode is 16 dac units in one instance with m and mult, at the units' density
xmd10 ndiode vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xmd11 vbn_dac vbn_dac ndiode vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
* lp switches in a second diode equal to the first, so the dac lines halve while i_x and v_x stay;
* two 16-unit diodes match far better than a split of the small lvt copy
xlpd vbn_dac lp diode_lp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd10b ndiode_lp vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xmd11b diode_lp vbn_dac ndiode_lp vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
* nmos copy of the sink diode feeds the source diode
xmd8 nmirror vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xmd9 ncascode vbn_dac nmirror vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
* cascode on vbn_cmfb, so the copy's drain no longer follows vbp_dac and vdd
xmd12 vbp_dac vbn_cmfb ncascode vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd6 pdiode vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xmd7 pdrain vbp_dac pdiode vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
* the diode's drain held about 1.1 V above vss, where the units' drains sit on the integrator,
* so the diode and the units lose the same current as vdd rises
xmd13 vbp_dac vbn_cmfb pdrain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up aid of vbp_gm
* ready_gm starts low, so the aid sinks a few uA from vbp_gm until a weak copy of the master
* has charged ready_gm, then it sits at vdd with no current in the copy or the inverter
xms1 ready_gm vbp_gm ps1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 ps1 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 150 fF, so ready_gm trips near the master's final current
xms3 vss ready_gm vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4 aid_gm ready_gm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms5 aid_gm ready_gm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.5 um wide, clear of the w=0.42 l=20 bin whose pclm is negative at ss
xms6 vbp_gm aid_gm aid_gm_off vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms11 aid_gm_off pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up aid of the dac lines
* ready_dac starts low and the aid drives vbn_dac up, which pulls vbp_dac down through the
* nmos copy, until a weak copy of the source diode has charged ready_dac to vdd
xms7 ready_dac vbp_dac ps2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms8 ps2 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 300 fF to vss, four times xms9's gate, so ready_dac starts low instead of riding up
* with the supply through that gate
xms10 vss ready_dac vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms9 vbn_dac ready_dac aid_dac_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms12 aid_dac_off pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down
* the reference is sunk here, which also takes vbn_gm and every nmos copy of it to vss
xpdr ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdg vbp_gm pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdc vbn_cmfb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdk vbn_comp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdv vcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn nref pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdd vx_drive pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpds vx_sink pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* both aids are held off and their detectors reset, so each fires again on wake-up
xpda ready_gm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdb ready_dac pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
