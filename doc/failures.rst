Design failures
===============

Each entry gives what went wrong, its cause and the fix. Entries are in the order they were met.

Transconductor
--------------

CMFB sense device reversed
   In the first draft the standard-threshold PMOS diode of the CMFB sat at 0.78 V, below the sense pair's common source near 0.88 V. The sense device ran reversed, the common-mode loads carried 7 nA, and the bench's output fixture had to supply 228 nA a side. The diode and the common-mode loads were moved to pfet_01v8_lvt at a 2:1 ratio, and the sense tails were raised to 200 nA.

Fixed loads short of current
   Loads of w=7 carried 264 nA in place of about 437 nA, because the stack had only 0.42 V across it against 1.25 V on the bias diode, and that size fell in a model bin with a negative pclm at ff. The loads were widened to w=11 (about 405 nA), and the CMFB supplies the rest.

Output conductance of the input pair
   At l=2 the pair's output conductance (124 nS) limited the output resistance and the distortion. The pair was lengthened to l=4, which took the THD at tt from 0.0116 % to 0.0073 % and the differential output resistance from 66 to 72 MOhm. The degeneration segments went from l=262 to l=258 to bring G_m back to 320 nA/V.

Depth over mismatch at the outer corners
   The trim is chosen at 27 C and 1.8 V and then held, so at ss_cold and ff_hot half a trim step, the drift from 27 C (+0.018 and -0.025) and three sigma of the transconductor's input offset (4.6 mV at tt, from the tail and load current sources, whose mismatch reaches the output undegenerated) added to 0.069 to 0.078 against the 0.06 that the depth window allows. Three attempts were run with loop_dc over 10 samples at each corner. First, the tails and fixed loads became four-high stacks at twice the width, four times the area at the same ratio, which took the offset to a sigma of 2.1 mV (ss_cold 0.790 to 0.845, ff_hot 0.754 to 0.778), but vbp_gm then slewed the larger load gates so slowly that start-up took 219 us at ss_cold. Second, a master of single wider devices fell in other model bins than the devices it replaced, vcm rose from 1.097 to 1.214 V, and the loop lost its limit cycle at ss_cold. Third, the master is four copies of the first one's devices at 500 nA, and the DAC's PMOS diode sits on a res_high_po of the transconductor's width, so that I_DAC falls with temperature as G_m does (+2.7 % and -2.9 % at 0 and 70 C, against +1.7 % and -3.0 % for G_m). The drift from 27 C fell to -0.005 and -0.003, and the depth read 0.767 to 0.812 at ss_cold and 0.780 to 0.795 at ff_hot over 10 samples (schematic comparator, signoff sim loop_dc --samples 10 in a copy of commit 64fa6a9 with these cells). Power at tt rose from 5.9 to 6.5 uW. The resistor under the DAC diode then failed at the passive crossings, because it raises I_DAC with the resistor corner while G_m falls (0.930 at code 7 with low R and C, 0.720 at code 0 with high R and C). A fourth attempt keeps the stacked tails and loads and the faster master and takes the resistor out. loop_dc reads 0.839 at ss_cold (code 2), 0.767 at ff_hot (code 4), 0.839 and 0.753 at the two passive crossings (codes 7 and 0), and the first attempt's samples with the same transconductor read 0.790 to 0.845 and 0.754 to 0.778. The CI run named in the README holds the samples of this design.

Comparator
----------

Comparator dead at ff_hot
   The first vcm replica was a PMOS diode from vdd and not a copy of the comparator's input stage. vcm came out at 1.64 V at ff_hot, the comparator's input PMOS devices were off, and the transconductor's load stacks were in triode with 4.4 dB of common-mode loop gain left. A second replica of stacked PMOS devices tracked vdd - Vsg and spread from 0.93 to 1.42 V, which made the falling trip point 125 mV at ff_hot. The replica is now the comparator's input inverter with its current-source top and its output-gated tail stack, run at twice the tail's current density. vcm lies between 1.08 and 1.11 V at every corner.

Trip points spread by mismatch
   With inverter and leg devices at l=0.5 the trip points spread from 83.6 to 118 mV over 20 mismatch samples at tt. The devices were lengthened to l=1 and the legs cut from 13 to 10 times the inverter devices to keep 100 mV at tt.

Integrator swept by the bench's ramp
   The first comparator testbench put -16 V across the integrator, because the ramp's current at t=0 entered the operating point through the 1 GOhm common-mode resistors. The ramp now starts at zero current.

Trip points near 120 mV on a hot die
   Over 20 samples at ff_hot the trip points reached 118.8 mV, because the weak-inversion hysteresis rises with absolute temperature (106 mV nominal there) and the inverters' offset adds a sigma of 6.4 mV. Lengthening only the inverter devices to l=2 moved their strength against the l=1 legs differently at ss and ff and spread the nominal trip points from 91.0 mV at ss_cold to 107.8 mV at ff_hot. Every inverter and leg device was then doubled in width at l=1, which keeps the leg-to-inverter ratio at 10 and cuts the sigma by about 1.4. Over 20 samples the extracted comparator reads 101.2 to 114.4 mV at ff_hot and 90.0 to 103.4 mV at ss_cold in the CI run on commit 72ebe23.

Legs too far from a tap
   The first drawn comparator failed Magic's LU.2 and LU.3 rules 72 times, because the 40 um and 20 um legs were single diffusions with parts over 15 um from the only tap row. The legs are folded into 10 um fingers about shared drains.

Extracted comparator slower than its schematic
   The first drawn comparator took 681 ns from trip to edge at tt against 369 ns for its schematic, because the drawn junctions were about twice the schematic's estimates and the wiring put 36 fF on left, 22 fF on right and 10 to 13 fF on each of state, second and mirror. A gate-to-contact spacing of 0.1 um on the l=1 devices and shared drains brought it to 553 ns, and the limit cycle at tt fell to 89.9 kHz (loop_dc at tt on commit 36b218d). The floating integrating capacitor was cut from 2.5 to 2.1 pF, which brings it back to 99.5 kHz.

Skew read from one time step
   The comparator of the drawn core read 2.5 ns of skew at tt and 8.6 ns at ss_cold in its own testbench, against 0.5 and 1.2 ns in the modulator's. At ngspice's default trtol the output edges, a few ns long, fell inside one step of about 10 ns, and the crossing of v(half) was interpolated across it. Both comparator testbenches now set trtol=1, at which the same deck reads 0.5 to 0.6 ns for a tail current of 80 to 125 nA.

DAC and bias
------------

Operating point lost at ss
   Every testbench lost its operating point at ss_cold. nfet_01v8 devices of w=0.42 l=20 in the DAC lines of adsm_bias fall in a model bin with a negative pclm (-0.0043) at ss, which plain ngspice reports as fatal and the sign-off run turns into NaN. The DAC sink units and the NMOS diodes are 0.5 um wide, which is clear of that bin.

I_DAC following process
   A 0.58 um mirror from the 4 um reference moved I_DAC by -12.8 % at ss and +13.2 % at ff. The mirror from vbn_gm is a five-device stack of 0.97 um devices, which halves the spread to about 7 %.

Depth drift of the held code
   I_DAC mirrored the ideal reference while G_m follows 1/R_D and its temperature coefficient, so the held code's depth drifted by +0.019 at ss_cold and -0.026 at ff_hot from 27 C. I_DAC now comes from V_X / R_X, with R_X ten res_high_po segments equal to R_D's and V_X the V_GS of a long NMOS fed by a copy of the reference. The first sizing put the follower's drain on a PMOS diode of the DAC's own devices, which sits 1.1 V below vdd at ss_cold (vbp_dac 0.59 V against V_X near 0.8 V). An lvt PMOS diode of w=2 l=20 in its place still left the follower 20 mV of drain-source voltage at ss_cold. The diode and its copy are now lvt devices of w=5 l=4 at low density, and the sense device is 2 um wide, which lowers V_X to 0.77 V at ss_cold and leaves 0.32 V across the follower. The current goes through the lvt copy into the DAC's NMOS diode, and an NMOS copy of that diode feeds the PMOS diode.

Drift that follows the supply
   With I_DAC from V_X across R_X the held code's drift reads +0.0006 and +0.0019 at ss_cold and ff_hot, but the crossings of ``make crossings`` on commit 68bbe10 read -0.0079 at ss_cold with 1.9 V and +0.0088 at ff_hot with 1.7 V, about -0.04 per volt. The review of the built bias traced most of it to the lvt PMOS mirror that copies I_X into the DAC's diodes, which has no cascode: its diode sees 0.61 V and its output about 1.36 V at 2.0 V, and the copy's ratio read 1.0275 at ss, 0 C and 2.0 V (the reviewer's swept copy of the vx_loop deck). V_X itself moves 0.13 % from 1.7 to 1.9 V. By a hand sum, a die at a step's edge at tt, 0 C and 1.9 V would drift about -0.013 against the 0.010 budget. The lvt copy is now cascoded from vbp_gm, the NMOS copy from vbn_cmfb, and the PMOS diode's drain is held near the units' drain voltage, which brings I_DAC's change from 1.7 to 1.9 V at code 3 to 0.19, 0.18 and 0.14 % at tt, ss_cold and ff_hot (dac testbench, idac_supply_pct, extracted DAC and schematic bias, CI run on commit 50b3d41). Without the held diode drain it read 0.234 % at tt and 0.247 % at ss_cold, set by the units' own output conductance.

Bias at half the IP's current
   At tt, zero input and code 3 the bias drew 2577 nA beside the 500 nA reference, because the PMOS master ran 500 nA for start-up speed, the V_X reference copy and sense device 500 nA each, and three 300 nA DAC lines fed a DAC of 157 nA. The master is now one copy (about 100 nA), the V_X branch runs an eighth of the reference at the sense device's old density, and the DAC lines carry about 150 nA into diodes of 16 units. Start-up aids that draw no current once their detector node reaches vdd slew vbp_gm and the DAC lines. The power testbench reads 953 nA for the bias and 6.47 uW in all at tt (extracted comparator and DAC, schematic bias and transconductor, CI run on commit 50b3d41). With R_X of twenty segments the search picked code 4 at tt (depth 0.779), so R_X is nineteen segments of R_D's geometry and the search picks code 3 (depth 0.784, loop_dc at tt). At ss_cold the search now picks code 2 (depth 0.822, drift -0.0017). The DAC's diodes of 16 units mirror their own noise into 21 units at twice the ratio they had with 32, so the DAC's noise referred to the input rose from 43.5 to 59.1 uVrms at tt (gm_noise, dac_noise_uvrms), beside the transconductor's unchanged 36.9 uVrms.

Start-up aid stopped the simulation at ss
   The first start-up aid of vbp_gm pulled down through an nfet_01v8 of w=0.42 l=20, the bin whose pclm is negative at ss (see Operating point lost at ss). Both startup and loop_dc stopped at ss_cold with "Timestep too small" (signoff sim at ss_cold on the bias branch before commit 506e98e). The device is now 0.5 um wide, and both testbenches run at ss_cold.

Start-up aid of the DAC lines that never fired
   The aid that pulls vbn_dac up until ready_dac reaches vdd had no capacitance from ready_dac to vss, only xms9's gate and a drain junction to vdd, so ready_dac rose with the supply ramp and the aid stayed off. vbp_dac then sat at vdd for about 55 us and the full-scale start at code 2 settled in 179.1 us at tt, close to the 200 us row (startup testbench at tt on commit 4655c82, core extracted, and the review of the bias, R55). A 300 fF gate capacitor from ready_dac to vss (xms10) holds the node low through the ramp. The startup testbench now prints vbp_dac_settle_us beside vx_settle_us, and the slowest case settles in 65.1, 99.5 and 72.3 us at tt, ss_cold and ff_hot (core extracted, CI run on commit 50b3d41).

Drift of one mismatch sample at the passive crossing
   In ``make crossings`` on commit 01c9c55, one of the ten mismatch samples at ss, 0 C, 1.7 V with low resistors and capacitors (its ninth) searched to code 2 with a gain depth of 0.8236 at 27 C and 1.8 V and read 0.808 at the corner, a held-code drift of -0.0187, against -0.0006 to -0.0034 for the other nine samples and within 0.0036 for every nominal die. Its depth stayed inside 0.74 to 0.86. The cause is open. The sample was not rerun at reltol 1e-4 or with its code forced, and the drift rows hold only the nominal dies of ss_cold and ff_hot.

Vectors lost between operating points
   In the dac testbench every op made a new plot, so vectors set before it were out of reach and an indexed let failed without an error. Each result is now copied into the constants plot.

Slivers, taps and junctions of the drawn DAC
   The first drawn DAC had 126 met1 width errors from 0.34 um stubs on the 0.5 um contacts of the NMOS units, which are now as wide as their contacts. Each 42 um unit stack was one diffusion with its middle more than 15 um from a tap (Magic's LU.2 and LU.3), so each stack is two diffusions joined in met1 with tap strips before, between and after them. With 0.35 um from contact to gate the units extracted twice the schematic's drain and source areas, and the units now use the minimum spacing. The ctln and intp tracks ran side by side with 1.8 fF between them, and the static trim tracks now run between them (0.1 fF).

Layout fault stopped the build
   signoff extract exits non-zero and writes no netlist when a layout does not match its schematic, so the planted trim-gate fault stopped ``make layout`` before LVS could report it. The layout target allows the extraction to fail and merges only a netlist that was written, and the LVS check reports the mismatch.

   The fourth attempt was in the layout, not in the model. With the DAC's steering drawn as a mirror image (next entry) and the redesigned bias, the CI run on commit 50b3d41 reads the loop at 88.9, 73.6 and 75.4 dB with HD2 at -98.8, -77.2 and -82.3 dBc at tt, ss_cold and ff_hot, and model_minus_loop_db at -4.9, +1.1 and +2.1 dB, so model_against_loop is met at every corner. The second harmonic left at ss_cold and ff_hot still has no source in the model. The per-edge net charge of the comparator with the DAC's sources on was not measured.

Drawn DAC not a mirror image of itself
   The first drawn DAC ran ctlp, ctln, intp and intn on the shared met2 bus among the trim and common tracks, and its four steering switches sat at unlike places in the trim rows, so each steering net had neighbours that its partner did not. The extraction on commit f2f2a1f coupled ctln to trim0_bar by 2.30 fF against 0.15 fF for ctlp, intn to sink_common by 2.34 fF against 0.29 fF for intp, and intp to trim2 by 0.99 fF against 0.18 fF for intn. A charge that keeps its sign in both states of the loop breaks the mirror between them and gives a second harmonic, and loop_sine read HD2 at -82.3 dBc at tt with the drawn core against -91.8 dBc with the comparator and DAC as schematics (design review, R53). The steering switches are now a quad past the ends of the trim tracks, drawn as a mirror image about its own axis. Each steering net is one met1 drop from the p row to the n row, and only source_common and sink_common, carried past both sides, cross the drops. The worst difference between a coupling and its mirror partner's fell from 2.14 to 0.002 fF (dac_coupling_asymmetry_ff), and loop_sine at tt reads HD2 at -99.7 dBc, HD3 at -91.3 dBc and 89.6 dB (signoff sim loop_sine --corner tt on commit 8d1545b).

Whole loop
----------

Loop transient too slow for the sine record
   The first whole-loop runs took 40 s of CPU time per simulated millisecond at reltol 1e-4, so the 32 ms sine record would have taken over 20 minutes. The time per step grows with the number of devices, and 84 of the 207 were static DAC unit devices. Each group of equal DAC units is now one instance with m and mult (mult scales the kit's mismatch draw as for separate units), which leaves 128 MOSFETs in the modulator, and the loop decks use a 200 ns step.

SNDR set by the simulator's tolerance
   At reltol 1e-3 the sine testbench read 68.3 dB at tt, and the same deck read 91.9 dB at reltol 1e-4 with a 100 ns step. ngspice accepts a step when each node is within reltol of its own value, and the integrator nodes sit near 1.1 V, so 1e-3 allows about 1 mV of error on a 200 mV triangle. The loop decks now run at reltol 4e-4, at which the sine read 77.7 dB at tt (85.0 dB at 2e-4), for no more CPU time than 1e-3 with the 200 ns step. At tt the reading is then held by the simulator's tolerance. That holds at tt only: copies of loop_sine at reltol 1e-4 with a 100 ns step on commit 64fa6a9 read 94.1 dB at tt but 73.8 dB at ss_cold and 73.9 dB at ff_hot, against 78.8, 73.0 and 71.8 dB at 4e-4. At ss_cold and ff_hot the third harmonic, -73.9 and -74.2 dBc in those runs, sets the figure, and it is the circuit's own. That no longer held for the design of commit 72ebe23, whose CI figures at 4e-4 (73.1, 66.8 and 68.4 dB) were set at every corner by the simulator's floor, the SNR without harmonic lobes reading 73.6, 68.2 and 72.1 dB. At reltol 1e-4 the second harmonic limits tt and ff_hot and the third ss_cold. The sine is 8 cycles at 312.5 Hz (25.6 ms) in place of 250 Hz (32 ms), which keeps the second and third harmonics in band and brought loop_sine at ff_hot from 11 to 8 minutes.

Limit cycle below 95 kHz at tt
   The first whole loop ran at 87.6 kHz at tt. The comparator's delay is about 300 ns, twice what the plan assumed, and at 40 mV/us it adds 12 mV of overshoot to the 102 mV hysteresis. The floating integrating capacitor was cut from 3.0 to 2.5 pF (3.5 pF differential), which keeps the grounded halves and so the common-mode pole, and the loop now runs at 98.9 kHz at tt.

Slow start-up of the DAC bias
   The limit cycle took 194 us to settle after a 1 us supply ramp at tt, against the 200 us row. The DAC bias legs carried 37.5 nA into about 14 pF of DAC unit gates, and vbp_dac took 150 us to come down. The legs now carry 150 nA into diodes of sixteen units, which keeps the units' current density, and the loop settles in 80 us.

Start-up tested at zero input only
   The startup testbench ramped the supply with zero input, where the limit cycle settled in 92.1 us at ss_cold. With a full-scale input and code 3 it settles in 158.9 us at ss_cold (signoff sim startup --corner ss_cold on commit 7c0461f), because the carrier is slower there and the DAC bias must still come up. The testbench now ramps the supply at zero and at full-scale input, both fast and slow, and reports the slowest of the four.

Full-scale start at code 2 over the row
   Once the resistor under the DAC diode was taken out, ss_cold picked code 2 at 27 C, and a copy of the startup deck with its full-scale cases at code 2 settled in 201.8 us at ss_cold against the 200 us row (code 3 settled in 170.5 us). A PMOS master at twice the current read 205.2 us, so vbp_gm was not the limit. The DAC bias legs at 300 nA into 32-unit diodes, the same current density, read 119.7 us, because the DAC gates slew twice as fast and I_DAC, to which the full-scale period is four to five times as sensitive as to the depth, settles sooner. The bias legs now carry 300 nA, and the startup testbench runs its full-scale cases at codes 2 and 3.

Numerical pulses in the full-scale sine record
   In the CI run on commit 72ebe23, loop_sine at reltol 4e-4 with a 200 ns step counted 46, 2 and 20 output pulses under 1 us after 100 us at tt, ss_cold and ff_hot (that count also took in the trim search's runs), and read 73.1, 66.8 and 68.4 dB. The full-scale low time is 2.3 to 3.2 us. The pulses are the simulator's, but a real chatter of the comparator would be lost among them. The sine record alone was then swept over step and tolerance at the codes that CI had chosen (3, 2 and 4), with the extracted comparator and DAC, through ``signoff sim`` of a command testbench that was not kept, on commit 656f5b8 with the deck's reltol made a field. Pulses count from 100 us, and CPU time is that of the ngspice run itself, three runs at a time.

   ======  ======  =======  ======  ========  =========
   Step    reltol  Corner   Pulses  SNDR, dB  CPU, s/ms
   ======  ======  =======  ======  ========  =========
   200 ns  1e-4    tt       0       80.7      26.9
   200 ns  1e-4    ss_cold  0       76.1      21.8
   200 ns  1e-4    ff_hot   0       72.8      33.8
   100 ns  2e-4    tt       0       79.8      24.7
   100 ns  2e-4    ss_cold  0       67.6      22.1
   100 ns  2e-4    ff_hot   0       72.1      28.8
   100 ns  1e-4    tt       0       82.2      32.2
   100 ns  1e-4    ss_cold  0       75.1      27.2
   100 ns  1e-4    ff_hot   0       72.0      36.7
   50 ns   1e-4    tt       0       81.0      37.0
   50 ns   1e-4    ss_cold  0       74.6      32.1
   50 ns   1e-4    ff_hot   0       72.2      41.3
   20 ns   1e-4    tt       0       81.7      64.3
   20 ns   1e-4    ss_cold  0       75.6      59.4
   20 ns   1e-4    ff_hot   0       72.6      66.7
   ======  ======  =======  ======  ========  =========

   The tolerance, not the step, sets both the pulses and the reading. At 2e-4 no pulse is left (the shortest pulses after 100 us are the full-scale low times of 2.3 to 3.2 us), but the record reads 1.9 dB below the 20 ns record at tt and 8.0 dB below at ss_cold. At 1e-4 every step from 200 to 20 ns leaves no pulse and reads within 1 dB of the 20 ns record at every corner (at tt 80.7 against 81.7 dB, also above 80 dB). The 200 ns and 1e-4 runs were made six at a time and the others three to six at a time, so their CPU times are loaded ones. The sine record now runs at reltol 1e-4 with a 200 ns step, the coarsest setting that meets both conditions, at about half the CPU time of 20 ns. The trim search keeps 4e-4 and 200 ns. loop_sine prints the setting (sine_step_ns, sine_reltol), its short_pulses counts the sine record alone and is held at 0 at every corner by the row loop_sine_short_pulses, and the search's own count is printed as search_short_pulses.

Single edges moved at reltol 1e-4
   On the tree with the power-down and low-power modes, loop_sine read 77.4 dB at tt against the model's noiseless 83.9 dB, with HD2 at -93.1 dBc and HD3 at -85.1 dBc, so a floor of about -88 dBc a bin set the figure (CI run on commit b88ddc4, the same in a ``signoff sim loop_sine`` on commit d0ab6cc). A sine and its first three harmonics fitted to the depth of each period left a residual of 4.5e-4 rms, against 6.0e-5 for the model's record. The residual came in isolated periods, each with one edge up to about 100 ns early and nearly all with the depth below the fit. Copies of the record's deck cut to its first 4.7 ms, still at a 200 ns step, left 4.9e-4 rms with five such periods at reltol 1e-4, at other times than the full deck, and 4.8e-5 rms with none at reltol 2.5e-5, for about a fifth more run time. The edges are the simulator's. The record now runs at reltol 2.5e-5 and over 4 cycles at 312.5 Hz (12.8 ms) in place of 8, so that loop_sine fits in the sign-off's time. The second and third harmonics stay in the band. At ss_cold the same change moved the loop from 76.0 to 77.3 dB, with HD2 at -78.9 dBc and HD3 at -81.6 dBc and a residual of 2.9e-5 rms, so there the harmonics are the circuit's own (``signoff sim loop_sine --corner ss_cold`` on the tree of this change).

Second harmonic at ss_cold read at one threshold
   With the record at reltol 2.5e-5, the model still reads 8.1 dB above the loop at ss_cold. Its noiseless record holds HD2 at -91.4 dBc against -78.9 dBc in the loop. Both are read from the crossings of vdd/2, and both move with that threshold. Reading the same records at 0.6, 0.8, 0.85, 0.9 and 1.1 V gave the loop's HD2 as -83.1, -79.6, -78.9, -78.3 and -76.2 dBc and the model's as -56.3, -70.0, -91.5, -71.7 and -56.7 dBc, while HD3 moved by less than 3 dB in either. The loop's edges take 3.1 ns rising and 1.2 ns falling (10 to 90 %), and the model's 74 and 85 ns. The second harmonic at this level is a signal-dependent shift of well under 1 ns in the edges, and the model's is small only where its output crossing is symmetric. The same loop_sine with the comparator and DAC as schematics (``signoff sim loop_sine --corner ss_cold --schematic`` on the tree of commit 8b8f5d4) read the loop at 75.6 dB with HD2 at -84.5 dBc and HD3 at -75.4 dBc, and the model of those schematics at 75.7 dB, 0.1 dB above it. The gap therefore comes with the drawn core's extraction, which moves the loop's HD2 up by 5.6 dB and its HD3 down by 6.2 dB, while the model follows the third harmonic and not the second. With only the DAC extracted the loop read HD2 at -79.7 dBc against -106.7 dBc in the model, 4.4 dB apart in SNDR, and with only the comparator extracted HD2 at -92.0 dBc and 0.2 dB apart (the same command on copies of the configuration with the other cell's layout keys removed, outside the tree). The extracted DAC therefore carries the second harmonic that the model lacks. Which of its parasitics does is not found, and the row stays on the pending list. The threshold readings were taken by a script outside the tree from the records of ``signoff sim loop_sine --corner ss_cold`` on the tree of this change.

Measurements
------------

Repeated time points
   The first whole-loop runs failed with "time does not increase". ngspice writes a repeated time point at a breakpoint, and wrdata's default nine digits also merge points closer than about 1e-13 s. The loop decks now set numdgt to 15, and the waveform reader keeps the later of two samples at one time point. Time that runs backward still fails.

Short pulses at the start of each loop run
   Every loop run now counts output pulses shorter than 1 us. A loop_dc run at ss_cold on commit 7c0461f showed 12 of them, all within the first 25 us. The transient starts from the DC operating point, where the comparator's latch sits balanced with outp near 0.63 V. At reltol 4e-4 the latch resolves with two or three pulses of about 20 ns, and at reltol 1e-4 with one clean edge (copies of the search_3_plus deck with a 20 ns step), so these pulses are the simulator's and come before the 100 us over which every figure is taken. The count that loop_dc and loop_sine print as short_pulses starts at 100 us, and each run's line also gives the number before it. The 19 ns pulse that the review saw at ss_cold, code 2, +0.1 V and 491.4 us did not recur in a copy of the corner_plus deck at that input (500 us at reltol 4e-4, no pulse under 1 us).

Short pulse in a full-scale run at tt
   After the floating capacitor was cut, loop_dc at tt (+0.4 V, code 3) showed one low pulse of 127 ns at 161.3 us, between a 26.8 us high and a 1.4 us high, where the low time is 2.7 us. The same deck with a 20 ns step showed none at reltol 4e-4 or 1e-4 (200 us), so the pulse comes from the 200 ns step, which is about a twentieth of the low time at full scale.

Behavioural model
-----------------

Delay of the regenerative stage alone
   The first model comparator was one regenerative stage, a state through a tanh with positive feedback. Its delay falls as the cube root of the input slope, while the transistor comparator's delay falls only from 584 to 445 ns as the slope goes from 8.4 to 79 mV/us (model testbench at tt). The best fit of the single stage missed the measured delays by up to 46 %. A first-order output stage now follows the regenerative one, so the part of the delay that does not fall with overdrive is its tau_out ln 2, and the fit misses by at most 10 %, which is the spread between the rising and falling edges.

Stray pulse in the transistor zero-input run
   At ss_cold the model's limit cycle read 6.2 % below the transistor's, against the 5 % row. The transistor run (code 3, 0 C, 1.7 V) had one stray pair of pulses of 165 and 93 ns at 283 us, which split a 12.45 us period in two, and the mean frequency over the edge count then read 85.6 kHz in place of 80.4 kHz. Both frequencies are now the reciprocal of the median whole period, which one stray pulse does not move, and the testbench also prints the mean frequency and the number of short pulses of the transistor run. The pulse itself is in the transistor loop and is not explained yet.


Kick taken edge by edge
   The comparator fixture reads a larger kick on the falling edge than on the rising one (5.3 to 6.4 mV rising and 6.6 to 9.6 mV falling over the four ramps at tt), and both grow with the slope. The first model moved the measured charge of each edge at that edge. The difference between the two then stayed on the integrator every period, which acts as a current proportional to the carrier frequency and so to 1 - v_n^2. The model's noiseless record read 39.2 dB with HD2 at -46.9 dBc and HD3 at -53.4 dBc at tt (signoff sim model --corner tt on the working tree before commit 7667b56, which holds the fix), where the transistor loop shows about -82 and -91 dBc. A capacitive kick returns on the next edge the charge it took, so the model now moves the mean of the two edges' fitted kicks at every toggle. Each edge's delay keeps its own fit.

Third harmonic at ss_cold not in the model
   With the transconductor fitted at the loop's integrator common mode, its output conductance and the delays of each edge, the model's noiseless HD3 at ss_cold is -86.7 dBc, against -76.2 dBc in the transistor loop at reltol 1e-4 and a 20 ns step. The cubic is small there (a3 = -5.1e-4), the transconductor's differential output resistance at integrator_cm is 215 MOhm in place of the 72 MOhm that the transconductor had before its stacked loads, and a sweep of the held integrator nodes in a copy of the DAC fixture at ss_cold gave the DAC's differential output resistance as 4.5 GOhm with outp high and 5.2 GOhm with it low. The same transconductor sweep with the held difference at -100 and +100 mV gave the same G_m to 0.01 % and a3 within 4 %, so the swing of the integrator does not bend the transconductor either. None of these is large enough to account for the loop's third harmonic, so its source is still open and the model stays optimistic at ss_cold. loop_sine at ss_cold, still at reltol 4e-4 and a 200 ns step, read the loop at 66.8 dB with HD2 at -73.2 dBc and HD3 at -79.2 dBc, the model at 86.6 dB, and model_minus_loop_db at 19.9 dB (signoff sim loop_sine --corner ss_cold on commit d56ca1f). These diagnostic sweeps were copies of the model testbench's decks at ss_cold and are not part of any testbench.

Charge carried across by the DAC's common nodes
   On the V_X bias at ss_cold and code 3, the transistor loop's full-scale sine reads 76.7 dB with HD2 at -83.9 dBc and HD3 at -77.6 dBc, against 88.4 dB, -103.4 dBc and -88.5 dBc for the model of the same code (a copy of benches/loop.sp at reltol 1e-4 and a 20 ns step on commit 5c73ec2, no pulse under 1 us after 100 us, 1315 s of CPU time). The loop's static transfer at 0, ±0.1, ±0.2, ±0.3 and ±0.4 V (500 us each, same setting) holds the third harmonic, so the term is static. Its odd part rises by 3.9e-4 of the gain from 0.1 to 0.4 V against 7.8e-5 in the model, and it sits 5e-4 below the model at small inputs and meets it at full scale, as a loss that scales with the toggle rate and so with 1 - v_n^2 would. integrator_cm_v stays between 1.0296 and 1.0298 V over the inputs, so the common mode does not move the blocks.

   The DAC's source and sink common nodes follow the integrator side they feed, and at every toggle they move across to the other side, which takes their charge times the integrator difference of that moment with them. Both edges leave from unequal levels once the input tilts the slopes, so the charge does not return and acts as a leak at the toggle rate. A copy of the DAC at ss_cold with its integrator nodes held at ±100 mV and its steering toggled at 80 kHz took 4.9 nS from the held difference, about 31 fF of charge per toggle and volt, of which the DAC's static output resistance of 4.5 GOhm accounts for 0.2 nS. The model then read 76.0 dB with HD3 at -76.1 dBc with the fixture's kicks left as they were, which double-counts that charge, and 76.2 dB with HD2 at -96.8 dBc and HD3 at -76.3 dBc with it taken out of the kicks, so the model reads 0.5 dB below the loop at ss_cold (the model's record from adsm.model.noiseless_record on the working tree of the fix, at ss_cold and code 3). The model testbench now measures this charge at the transistor loop's zero-input frequency (dac_switched_ff, 29.4 fF at ss_cold and 41.9 fF at tt), takes it out of the comparator fixture's kicks, and carries it on its own term.

   The same leak is expansive where the transconductor's cubic is compressive, so it takes back the cubic at tt and ff_hot, and there the model now reads above the loop. The same copies of the loop deck read 82.0 dB at tt (code 3, HD2 -82.6 dBc, HD3 -90.6 dBc) and 73.0 dB at ff_hot (code 4, HD2 -75.2 dBc, HD3 -76.9 dBc), against 85.2 dB and 77.8 dB for the model's noiseless record at those codes, so model_against_loop reads 3.2 and 4.9 dB there. The search on this tree picks code 3 at ff_hot, so the ff_hot pair was not run at the code that loop_sine would use. The model testbench itself passes its rows at every corner on commit 7e55f36 (signoff sim model at tt, ss_cold and ff_hot, codes 3, 3 and 3): sndr_db 78.3, 73.8 and 75.3 dB, sndr_noiseless_db 85.1, 76.1 and 77.0 dB, fc_error_pct 0.76, 0.02 and 0.73, and dac_switched_ff 41.9, 29.4 and 48.0 fF. The model's HD3 at ff_hot, -81.6 dBc, is below the loop's, and at ss_cold the model's static curvature is 5.4e-4 against the loop's 3.9e-4, so the measured charge may be about 40 % larger than the one the loop sees, which was not pursued further.

   The model's remaining optimism is the loop's second harmonic, which has no source in the model. The loop's static transfer at ss_cold holds an offset of -1.85e-4 in depth at zero input that shrinks with the toggle rate, a charge of about 0.27 fC a period, where the model holds +7.5e-5. The DAC driven by the extracted comparator from a triangle at 86 kHz, with its integrator nodes held, moved -0.06 fC a period beyond its static currents weighted by the measured duty, so the DAC's edges are not that source either.

Modes
-----

lp switch of the PMOS master that never turned on
   The first lp switch in the master was a pfet_01v8 in series with one half of the master's NMOS copy, gate on lp. vbp_gm sits near 0.6 V, so with its body at vdd the switch had no gate drive, the second half carried 15 nA in place of 51 nA and the master ran at 66 nA in normal mode (operating point of adsm_bias alone at tt). The switch is now an nfet_01v8 driven from lp_b, and then a second diode, as below.

Master current moved by splitting its copy
   Halves of w=0.5 for the master's copy carried 102.2 nA in place of 100.3 nA, and four-high halves of w=1 96.8 nA, which moved the transconductor's common-mode offset from -6 to +30 mV (cmfb testbench at tt, schematic). The copy now stays as it was, and lp switches in a second PMOS diode equal to the master's, so normal mode keeps its exact geometry and every line copied from vbp_gm halves in lp. The transconductor's tails are still split into two four-high stacks of 4 um, which carry 479 nA against 508 nA for the 8 um stacks, and the common-mode offset reads 20.6 mV at tt, which no row holds.

Second stage fed through its own pair in power-down
   With only second pulled up, left and right fell to about 0.29 V in power-down, the second stage's PMOS pair turned on, and the pull-up fed 27 uA into the mirror through it (powerdown testbench at tt, 23.2 uA averaged). top is now pulled to vdd as well, which holds left and right high and the pair off, and intp and intn are pulled to vss so that the comparator's NMOS inputs do not conduct from left into its tail.

Leakage of 0.15 um PMOS devices
   At ff_hot the power-down current read 164.7 nA in the transient and 157.1 nA at the operating point. The kit's pfet_01v8 model leaks about 27 nA per um at l=0.15 with its gate off at ff and 70 C, against 26 fA per um at l=0.35 (one device at 1.9 V, operating point). The mode inverters in every leaf and the comparator's output path carried it. Every pfet_01v8 is now 0.35 um long or more, and the power-down current at ff_hot fell to 4.7 nA (powerdown testbench, schematic). The comparator's output path carried the same leakage in normal mode before.

A power-down testbench of 20 minutes a corner
   With four instances on one 1.3 ms deck at reltol 1e-4, the powerdown testbench took 13 to 20 minutes a corner. It is now two testbenches, normal mode on 550 us and lp on 1.3 ms, each of two instances at reltol 4e-4, which ran in 83 and 173 s at ff_hot. The startup testbench's lp cases are a testbench of their own for the same reason.

A sign-off of 106 minutes
   CI on commit d0ab6cc passed in 6351 s. A sign-off run of the same tree here took 3387 s for its spec check alone, with the faults after it. By their run folders, the startup testbench took 13.5 to 19.1 minutes a corner with its four instances on one deck at reltol 1e-4, loop_sine 27 to 30 minutes a corner for its 25.6 ms record, the model testbench 10.6 to 15.4 minutes a corner, of which the DAC switching deck of six copies took 3.5 minutes and the lp characterisation ran after the normal one, the comparator testbench about a minute a run for 63 runs at a 10 ns step, and loop_dc ran lp on all 30 mismatch samples although the lp rows read only the 10 at tt. The half-degeneration fault against the model reran the model testbench at three corners for about 30 minutes after the spec check. Each start-up case and each DAC switching case now runs as its own deck, side by side, with the same figures (settle_us 95.909 against 95.895 us at ss_cold, dac_switched_ff 42.9225 against 42.9257 fF at tt). The model's lp characterisation runs beside its normal runs, loop_dc leaves lp out on mismatch samples away from tt, the comparator testbench takes steps of up to 50 ns between edges, which moved its trip points by at most 0.36 mV and its delay by at most 6.5 ns and left its skew and kick as they were, and loop_sine's record is 4 cycles long. The CI run on commit 2d3e3c4 passed in 2882 s, with 1773 s for the spec check and 962 s for the faults, and the one on commit 2e3ff86 in 2606 s, with 1529 s and 943 s. Both are over the 40 minutes that the modes were to fit in.

lp trim held by two small devices
   The first lp halved the DAC lines by opening one of two halves of the lvt copy of I_X. The review of the modes (R59) measured the depth's change from normal mode to lp over 20 samples at tt with a sigma of 1.34 %, nearly all from the match of those two 20 um2 devices. lp now switches in a second NMOS DAC diode of 16 units equal to the first.
