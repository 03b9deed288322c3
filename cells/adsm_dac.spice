* adsm_dac
.subckt adsm_dac vdd vss ctlp ctln intp intn trim0 trim1 trim2 vbp_dac vbn_dac pd

* power-down, the unit gates pulled to their off rails at the rows
* every pfet_01v8 here is 0.35 um long or more, because the kit's model leaks about 27 nA per um
* at l=0.15 with its gate off at ff and 70 C, which alone would break the power-down budget
xipdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xipdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdp vbp_dac pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn vbn_dac pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* source units, 14 always on, then groups of 1, 2 and 4
* the source units are wide so they run near weak inversion and keep all but about 4 % of
* their current with 0.1 V across them (1.6 V on a 1.7 V supply)
* each group of equal units is one instance with m and mult, so mult scales its mismatch draw as
* for separate units, and the loop transient runs 1.6 times faster than with 84 unit devices
xsourcea_on source_stack_on vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14 mult=14
xsourceb_on source_common vbp_dac source_stack_on vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14 mult=14
xsourcea_group0 source_stack_group0 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsourceb_group0 source_group0 vbp_dac source_stack_group0 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsourcea_group1 source_stack_group1 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xsourceb_group1 source_group1 vbp_dac source_stack_group1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xsourcea_group2 source_stack_group2 vbp_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xsourceb_group2 source_group2 vbp_dac source_stack_group2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* sink units, same order
* the sink units are 0.5 um wide because the nfet_01v8 bin at w=0.42, l=20 has a negative pclm
* at ss and stops the simulation
xsinka_on sink_stack_on vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xsinkb_on sink_common vbn_dac sink_stack_on vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14
xsinka_group0 sink_stack_group0 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkb_group0 sink_group0 vbn_dac sink_stack_group0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinka_group1 sink_stack_group1 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xsinkb_group1 sink_group1 vbn_dac sink_stack_group1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xsinka_group2 sink_stack_group2 vbn_dac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xsinkb_group2 sink_group2 vbn_dac sink_stack_group2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4

* trim switches, an off group is opened at its drain and draws nothing
xtrimp0 source_group0 trim0_bar source_common vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimp1 source_group1 trim1_bar source_common vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimp2 source_group2 trim2_bar source_common vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimn0 sink_group0 trim0 sink_common vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimn1 sink_group1 trim1 sink_common vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimn2 sink_group2 trim2 sink_common vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim inverters
xinvp0 trim0_bar trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn0 trim0_bar trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp1 trim1_bar trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn1 trim1_bar trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp2 trim2_bar trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn2 trim2_bar trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering, outp high sinks from intp and sources into intn
* lvt pmos, on with intn down to 0.75 V
xsteerpn intn ctln source_common vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteerpp intp ctlp source_common vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteernp intp ctlp sink_common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteernn intn ctln sink_common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
