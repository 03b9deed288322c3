* adsm_dac, a small extracted case
.subckt adsm_dac vdd vss ctlp ctln intp intn trim0 trim1 trim2 vbp_dac vbn_dac
X0 intp ctlp sink_common vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
C0 ctlp ctln 1.0f
C1 ctlp intp 1.2e-15
C2 ctln intn 1.2e-15
C3 ctlp trim0_bar 0.15e-15x
C4 ctln trim0_bar 2.30e-15
C5 intp trim2 0.99e-15
C6 intn trim2 0.18e-15
C7 intn sink_common 2.34e-15
C8 sink_common intp
+ 0.29e-15
C9 ctlp vss 0.3f
C10 vss ctlp 0.2f
C11 ctln vss 0.5f
C12 ctlp trim1 0.04f
C13 sink_common vss 10f
.ends
