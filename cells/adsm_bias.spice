* adsm_bias
.subckt adsm_bias vdd vss ibias vbn_gm vbp_gm vbn_cmfb vcm vbn_comp vbp_dac vbn_dac

* reference diode, the transconductor tail stack itself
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

* dac lines, each diode is 32 dac units in one instance with m and mult
* the mirror from vbn_gm is kept near 1 um wide, because narrower bins move twice as far
* against the 4 um reference between ss and ff, and eight w=0.97 stacks set 300 nA at tt
* 300 nA into 32-unit diodes slews the dac gates in time: with 150 nA into 16 units a full-scale
* start at ss_cold and code 2 settled in 202 us, and with 300 nA in 120 us
xmd1 vbp_dac vbn_gm nd1 vss sky130_fd_pr__nfet_01v8 w=0.97 l=20 ad=0.28 as=0.28 pd=2.52 ps=2.52 m=8 mult=8
xmd2 nd1 vbn_gm nd2 vss sky130_fd_pr__nfet_01v8 w=0.97 l=20 ad=0.28 as=0.28 pd=2.52 ps=2.52 m=8 mult=8
xmd3 nd2 vbn_gm nd3 vss sky130_fd_pr__nfet_01v8 w=0.97 l=20 ad=0.28 as=0.28 pd=2.52 ps=2.52 m=8 mult=8
xmd4 nd3 vbn_gm nd4 vss sky130_fd_pr__nfet_01v8 w=0.97 l=20 ad=0.28 as=0.28 pd=2.52 ps=2.52 m=8 mult=8
xmd5 nd4 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=20 ad=0.28 as=0.28 pd=2.52 ps=2.52 m=8 mult=8
* no resistor under the pmos diode, because one there raises i_dac with the resistor corner
* while g_m falls, and the passive crossings then run out of trim codes
xmd6 pdiode vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xmd7 vbp_dac vbp_dac pdiode vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xmd8 pmirror vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xmd9 vbn_dac vbp_dac pmirror vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xmd10 ndiode vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xmd11 vbn_dac vbn_dac ndiode vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32

.ends
