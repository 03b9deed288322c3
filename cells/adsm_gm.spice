* adsm_gm
.subckt adsm_gm vdd vss inp inn intp intn vbn_gm vbp_gm vbn_cmfb vcm pd lp

* mode inverters
* every pfet_01v8 here is 0.35 um long or more, because the kit's model leaks about 27 nA per um
* at l=0.15 with its gate off at ff and 70 C, which alone would break the power-down budget
xipdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xipdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xilpp lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xilpn lp_b lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair
xm1 intn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 intp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration, length set for 320 na/v at tt
* in lp a second string of ten equal segments, split about the first, comes in series and
* halves g_m with the tails, so the trim code still holds against the halved dac
xrd1 sp_main rd1 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrd5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrd6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrd7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrd8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrd9 rd8 rd9 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrd10 rd9 sn_main vss sky130_fd_pr__res_high_po w=0.35 l=258
xrl1 sp rl1 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrl2 rl1 rl2 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrl3 rl2 rl3 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrl4 rl3 rl4 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrl5 rl4 sp_main vss sky130_fd_pr__res_high_po w=0.35 l=258
xrl6 sn_main rl6 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrl7 rl6 rl7 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrl8 rl7 rl8 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrl9 rl8 rl9 vss sky130_fd_pr__res_high_po w=0.35 l=258
xrl10 rl9 sn vss sky130_fd_pr__res_high_po w=0.35 l=258
* bypasses, under 1 kohm against 1.2 mohm a half
xbyp sp lp_b sp_main vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyn sn lp_b sn_main vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails, 500 na each
* four-high stacks of 8 um keep the 4/40 ratio at four times the area, because their mismatch
* reaches the output undegenerated and sets most of the input offset
* each tail is two equal stacks of 4 um and lp opens the second at its foot
xmt1 sp vbn_gm tp1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tp1 vbn_gm tp2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 tp2 vbn_gm tp3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 tp3 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1b sp vbn_gm tq1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2b tq1 vbn_gm tq2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5b tq2 vbn_gm tq3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6b tq3 vbn_gm tq4 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpp tq4 lp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3 sn vbn_gm tn1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 tn1 vbn_gm tn2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7 tn2 vbn_gm tn3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8 tn3 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3b sn vbn_gm tm1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4b tm1 vbn_gm tm2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7b tm2 vbn_gm tm3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8b tm3 vbn_gm tm4 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpn tm4 lp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed loads, about 400 na, stacked as the tails for the same reason
xml1 intn vbp_gm fp1 vdd sky130_fd_pr__pfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xml2 fp1 vbp_gm fp2 vdd sky130_fd_pr__pfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xml5 fp2 vbp_gm fp3 vdd sky130_fd_pr__pfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xml6 fp3 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xml3 intp vbp_gm fn1 vdd sky130_fd_pr__pfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xml4 fn1 vbp_gm fn2 vdd sky130_fd_pr__pfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xml7 fn2 vbp_gm fn3 vdd sky130_fd_pr__pfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xml8 fn3 vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58

* common-mode loads, about 100 na
* the cmfb devices are lvt so that the diode sits high enough for the sense drains at 1.7 v
xmc1 intn cmfb lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 lp2 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3 intp cmfb ln2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4 ln2 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cmfb sense pairs, 200 na tails
xms1 vdd intp sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 cmfb vcm sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 vdd intn sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 cmfb vcm sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk1 sa vbn_cmfb ka vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk2 ka vbn_cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk3 sb vbn_cmfb kb vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk4 kb vbn_cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cmfb diode, twice a common-mode load to keep its pole above the loop crossover
xmd1 cmfb cmfb dp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 dp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* the lines go to their rails in the bias, and the cmfb diode's gate is pulled up here
* intp and intn are shorted, so wake-up starts inside the hysteresis window
xpdc cmfb pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdsn intp pd intn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdsp intp pd_b intn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* both are also pulled to vss, which turns the comparator's nmos inputs off while its top is
* pulled up; at 0.8 V they would carry current from left to its tail
xpdlp intp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdln intn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring
cwsp sp vss 5f
cwsn sn vss 5f
cwcm cmfb vss 5f

.ends
