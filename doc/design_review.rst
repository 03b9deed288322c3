Design review
=============

The plan of the modulator was reviewed against the specification before any circuit was designed, by reading and hand calculation with the PDK's model parameters. A second reading added R15. After the first whole loop ran, the changes it forced (a smaller integrating capacitor, a true vcm replica, DAC unit groups as single instances, faster DAC bias legs, the loop decks' tolerance and sine length, and concurrent trim runs) were reviewed in the same way by a reviewer who had no part in them, with short simulations, which added R16 to R18. The landed first cut and the plan's later parts (drawn core, demodulator, remaining testbenches) were reviewed next, one by short simulations of its own and one by reading, hand calculation and short scripts, which added R19 to R26. The changes that those findings forced (stacked transconductor current sources, a faster PMOS master, a resistor under the DAC's PMOS diode, a larger comparator, a smaller floating capacitor, the drawn cells and their testbenches) were reviewed by a reviewer who had no part in them, with simulations at the locked corners and at the passive crossings, which added R27 to R32. The built design, with every row met, was then reviewed by one reviewer who had no part in it, who read the cells, testbenches, layout script and CI records and reran the loop's full-scale sine at reltol 1e-4 with a 20 ns step and at 5e-5 with 10 ns, which added R33 to R37. The plan's sections that answer them and the modes were read by one more reviewer, by hand calculation against the landed cells, which added R38 to R42; R38, R41 and R42 concern the modes and are not built yet. The built V_X bias and the loop testbench changes were then reviewed by one reviewer who had no part in them, by reading, hand calculation and two short runs of its own at ss_cold (the vx_loop testbench, and a copy of its deck swept over supply and temperature with one ramped start-up), which added R43 to R49. The same built design was reviewed once more by one reviewer who had no part in it, who measured each leaf on its own supply, ran loop_sine with the comparator and DAC as schematics, listed the extracted DAC's capacitances net by net and ran the README's first command on a fresh clone, which added R50 to R54. The bias redesign that answers R50 and R51 was then reviewed by one reviewer who had no part in it, with short runs of its own (operating points of the start-up aids, ramped starts with a late reference and a supply dip, the dac testbench at the supply crossings and over 10 mismatch samples, gm_noise at ss_cold) and by reading the cells and testbenches, which added R55 to R58. Those marked open are not fixed yet. Each finding below names the failing case, its severity, the change made and the testbench, row or test that covers it. Rows are those of signoff/camadsm.limits.toml, testbenches are those of signoff/camadsm.toml and tests are pytest cases under tests/. A row that is still pending is marked so, with its state in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A strong-inversion inverter's hysteresis follows VDD - Vtn - |Vtp| and spreads by a factor of about 2 from ss_cold to ff_hot, against the 1.5 that 80 to 120 mV allows.
     - high
     - The comparator's current is capped from vbn_comp, so its input devices work in weak inversion and the hysteresis goes as n U_T ln(k).
     - comparator_hysteresis_rise, comparator_hysteresis_fall and their mismatch rows (20 samples)
   * - R2
     - A standard-threshold PMOS has too little gate drive at a 1.1 V input common mode on 1.7 V, so the comparator stops switching.
     - high
     - Input devices on nfet_01v8_lvt and pfet_01v8_lvt. vcm comes from a replica of the comparator's input stage.
     - comparator testbench at every corner, vcm_v printed by loop_dc
   * - R3
     - The DAC steered into the falling node is positive feedback, and the transconductor's sign was open.
     - high
     - A fixed sign table: inp raises V(intp) - V(intn), outp rises at +V_H, and outp high sinks I_DAC from intp and sources it into intn.
     - loop_dc prints depth_plus (+0.8) and depth_minus (-0.8), the dac testbench prints sign_ok
   * - R4
     - The pair's body effect adds to R_D, so G_m falls about 15 % below 1/R_D and the trim search runs out of codes at ss.
     - high
     - R_D is sized from the simulated G_m so that code 3 is chosen at tt.
     - gm_thd prints gm_na_per_v, loop_dc prints the code at each corner
   * - R5
     - With only a floating integrating capacitor the common-mode loop has no dominant pole and about 2 degrees of phase margin.
     - high
     - adsm_cint has 2.0 pF from each node to vss beside the 3.0 pF floating capacitor.
     - cmfb_stability at every corner
   * - R6
     - The flicker noise of 20 um tails and loads reaches the 150 uVrms limit at ss_cold.
     - high
     - Tails and loads are series stacks of at least 40 um of channel.
     - gm_noise at every corner, with each device's contribution printed
   * - R7
     - A model with a fixed 4.0 pF integrator misses the MIM corners by 11 % in limit-cycle frequency.
     - high
     - The model is to take the effective integrator capacitance from a block simulation at the same corner.
     - model_agreement, with c_eff_pf printed at every corner
   * - R8
     - A reset after alterparam can draw a new mismatch sample, and at ff the lowest codes overload with no edges.
     - medium
     - Every trim code and sign is its own run of the same die (same seed and netlist), each run prints a mismatch-shifted device parameter, and loop_dc fails when it changes. The search walks outward from code 3 and counts a run with no limit cycle as a depth above 1.
     - loop_dc under modulation_depth_mismatch, tests test_overloaded_codes_count_as_too_deep and test_bounded_by_the_code_range
   * - R9
     - The hysteresis legs kick charge into the integrator at every toggle, which raises the limit-cycle frequency by about 4.5 % and is invisible with stiff input sources.
     - medium
     - The comparator testbench drives its inputs through adsm_cint with a current ramp and prints the kick.
     - comparator testbench, kick_mv
   * - R10
     - With 4 signal cycles and a Hann window, the signal bin sits in the DC lobe and a small duty offset reads as distortion.
     - medium
     - The SNDR measurement removes the record mean, takes the signal's main lobe as signal and starts the noise after the DC lobe. loop_sine records 8 cycles.
     - test test_duty_offset_does_not_count
   * - R11
     - Nothing ran DRC, LVS or the extracted comparator.
     - medium
     - A configuration of kind analog for the drawn core (signoff/camadsm_core.toml), and layout keys for both drawn cells in signoff/camadsm.toml.
     - DRC, LVS and comparator_skew of signoff/camadsm_core.toml, and the fault trim_gate_wiring
   * - R12
     - The noise budget undercounted R_D and left out the thermal noise of the tails and loads.
     - low
     - Budget corrected.
     - gm_noise
   * - R13
     - A 9.4 nA DAC unit in strong inversion needs a channel beyond the longest model bin.
     - low
     - Each unit is a series stack.
     - dac testbench, loop_dc
   * - R14
     - White model noise sized to the band power has the wrong shape where flicker noise dominates.
     - low
     - The model's noise is to be a seeded PWL source following the gm_noise density.
     - model sndr_db (the comparison with a white-noise run is not recorded yet)
   * - R15
     - With 12 mV of input offset on 320 nA/V, a search on +0.4 V alone picks code 4, which gives 0.734 at -0.4 V.
     - high
     - The code is chosen from half the difference of the signed depths at both signs, and loop_dc reports as depth the sign farther from 0.8.
     - test test_offset_is_not_trimmed_as_gain, test_worst_depth_in_both_orders, modulation_depth_mismatch
   * - R16
     - Each DAC unit group is one instance with m and mult, so the schematic has one middle node per group, while a common-centroid row of unit stacks has one per unit. netgen merges parallel devices but not series ones, and a four-unit example that the review ran in netgen gave "Netlists do not match" (8 devices against 2) until the middle nodes were tied.
     - medium
     - Each group's middle nodes are tied across the row by one met2 track a group, so the units of a group are exactly parallel. Both dummy units at the row ends have gate, source and drain on the gate net and are dropped by netgen.
     - LVS of adsm_dac in signoff/camadsm_core.toml (32 devices match) and the fault trim_gate_wiring
   * - R17
     - Once the DAC is drawn, the loop testbenches simulate the extracted netlist with 84 separate unit devices, and at the measured 1.6 times slowdown loop_sine would take 650 to 920 s per corner against the 10 minutes it is held to.
     - medium
     - The testbenches simulate Magic's extraction with each group's units merged back into one instance with m and mult and every extracted capacitor kept (``make layout``). The first extracted loop_dc at tt read 41.7 s of CPU time per simulated millisecond, against 29.7 s for the schematic just before it. The machine was loaded by other jobs, and repeated runs read 36.2 to 42.0 s extracted and 29.7 to 42.8 s schematic, so no slowdown can be told apart from that spread. loop_sine at tt on the extracted DAC took 577 s of CPU time for its sine run (22.4 s per simulated millisecond) and read 75.5 dB.
     - the extracted key of adsm_dac in signoff/camadsm.toml
   * - R18
     - The CMFB holds the integrator common mode up to 64 mV away from vcm (loop_dc at ff_hot on commit 47c8d3b), and the comparator's delay moves with its input common mode (271 ns at vcm, 334 ns at +150 mV, comparator testbench at ff_hot with vcm shifted, run by the review), so a delay taken at vcm puts about 1 % into the model's f_C.
     - low
     - loop_dc prints integrator_cm_v beside vcm_v, and the model is to take the comparator's delay at that common mode.
     - loop_dc, model_agreement (the model testbench holds the comparator at integrator_cm_v)
   * - R19
     - At ss_cold the search picked code 2 (gain depth 0.824 at 27 C), the held code read 0.842 at 0 C and 1.7 V, and the transconductor's input offset (sigma 4.6 mV, worst +11.2 mV over 20 samples) took a die to 0.866. Half a trim step, the drift from 27 C and three sigma of offset needed 0.069 to 0.078 against 0.06.
     - high
     - Tails and fixed loads of the transconductor in four-high stacks at twice the width (offset sigma 2.1 to 2.3 mV). The res_high_po under the DAC's PMOS diode that first made I_DAC follow G_m over temperature was taken out again under R27, so the held code's drift from 27 C returned to +0.019 and -0.026 until R33 set I_DAC from V_X across a copy of R_D. Attempts in doc/failures.rst.
     - modulation_depth_mismatch_ss_cold and modulation_depth_mismatch_ff_hot (10 samples each)
   * - R20
     - The trip points spread 92.5 to 114.9 mV over 20 samples at tt, and the hysteresis rises to 106 mV at ff_hot, so a hot die read 118.8 mV against 120 mV.
     - medium
     - Every inverter and leg device doubled in width at l=1, which keeps the ratio of 10 and cuts the sigma by about 1.4.
     - comparator_hysteresis_rise_mismatch_cold and _hot, comparator_hysteresis_fall_mismatch_cold and _hot (20 samples each)
   * - R21
     - Start-up was run at zero input only, and a full-scale input at ss_cold and code 3 settles in 158.8 us.
     - low
     - The startup testbench ramps the supply at zero and at full-scale input, both fast and slow, and reports the slowest.
     - startup
   * - R22
     - A decoded SNDR held 3 dB below the model's PWM SNDR fails on every run, because the clock's time quantisation alone limits the decode to about 65.8 dB at tt.
     - high
     - The baseline combines the model's PWM SNDR with the in-band quantisation power 4 B f T^2 / 3 for the record's mean carrier frequency, and the SNDR is taken on codes before any reset.
     - demodulator_function (pending until the testbench runs on the model's record)
   * - R23
     - Once the comparator is drawn, its planted fault on the schematic alone leaves the extracted comparator unchanged, so the fault is no longer caught.
     - high
     - The fault patches the schematic and layout/core.py alike, and its build step redraws the GDS.
     - the comparator_leg_phase fault under signoff's faults check (build ``make layout``)
   * - R24
     - A constant +1 into the third-order CIC by 4096 gives +2^36, one more than 37 bits hold, so a loop held in overload decodes as -32768.
     - medium
     - 38-bit path, code saturated at +32767, and records with pwm held high and held low in the testbench.
     - demodulator_function, and the tests of the reference decimator
   * - R25
     - The extracted DAC's 84 unit devices would slow the loop about 1.6 times, past 10 minutes a corner for loop_sine.
     - medium
     - The simulated DAC is Magic's extraction with each group's units merged back into one instance with m and mult and every capacitor kept (layout/merge_units.py, run by ``make layout``).
     - the extracted key of adsm_dac; CPU times in the README
   * - R26
     - One output pulse of about 19 ns at ss_cold, code 2, +0.1 V and reltol 4e-4 was counted by the frequency measurement as a period, and no run told a real chatter from a numerical one.
     - medium
     - Every loop run counts pulses under 1 us (short_pulses, from 100 us on, and the count before). The pulses seen come from the 200 ns step or from the latch's metastable operating point at t=0, and none recurred with a 20 ns step (doc/failures.rst).
     - loop_dc and loop_sine print short_pulses; tests of pwm.short_pulses
   * - R27
     - The resistor under the DAC's PMOS diode raised I_DAC with the resistor corner (+6.3 % high, -6.4 % low at tt) while G_m falls with it. At the passive crossings the depth read 0.930 at code 7 (ss devices, 0 C, 1.7 V, low R and C) and 0.720 at code 0 (ff devices, 70 C, 1.9 V, high R and C).
     - high
     - The resistor was taken out and the diode is sixteen units again. The offset fix stays. loop_dc then reads 0.839 at code 7 and 0.753 at code 0 at the passive crossings, and 0.839 (code 2) and 0.767 (code 4) at ss_cold and ff_hot (signoff sim loop_dc at the four corners on the work tree before the commit that removed it).
     - ``make crossings``; modulation_depth_mismatch_ss_cold and _ff_hot
   * - R28
     - The trim search stopped when two neighbouring codes both overloaded, since their gain depths tie at 1.5, and reported code 3 at depth 1.5 although codes 6 and 7 held a limit cycle.
     - medium
     - The walk goes on past codes that both overload.
     - test test_walks_past_codes_that_overload
   * - R29
     - At ss_cold a die may pick code 2, and a full-scale start at code 2 settled in 214.0 us with the resistor in the DAC bias, over the 200 us row, while the startup testbench runs code 3.
     - medium
     - Without the resistor ss_cold picks code 2, and a copy of the startup deck with its full-scale cases at code 2 settled in 201.8 us. The DAC bias legs now carry 300 nA into 32-unit diodes, which slews the DAC gates twice as fast, and the same copy settles in 119.7 us. The startup testbench runs its full-scale cases at code 2 as well as code 3.
     - startup
   * - R30
     - A numerical pulse pair of 138 and 25 ns from the 200 ns step at ff with high passives added a whole period to the mean, and fc_khz read 87.22 kHz against 82.09 kHz without it.
     - medium
     - loop_dc takes fc_khz from the median period and prints the mean beside it (fc_mean_khz), and short_pulses counts such pulses.
     - loop_dc, tests of pwm.median_frequency
   * - R31
     - gm_noise listed only the first four devices of each four-high tail and load stack, so the listed parts fell 17.7 uVrms short of the total at ss_cold. The total was right.
     - low
     - All sixteen stack devices are listed.
     - gm_noise
   * - R32
     - doc/failures.rst gave trip-point ranges over 20 samples from a copy of an earlier commit, not from the design that landed.
     - low
     - The figures are restated from the CI run named in the README.
     - the four comparator mismatch rows at ss_cold and ff_hot
   * - R33
     - The held code's depth drifted from its gain depth at 27 C by -0.026 at ff_hot and +0.019 at ss_cold, because I_DAC mirrored the bench's reference while G_m follows 1/R_D and its temperature coefficient. With half a step and three sigma of offset a die near a step edge read about 0.738 at 70 C.
     - high
     - I_DAC is V_X / R_X. R_X is ten res_high_po segments equal to R_D's, and V_X is the V_GS of a long NMOS fed by a copy of the reference at a little below its zero-temperature-coefficient density, forced across R_X by an lvt follower. The drift reads +0.0006 at ss_cold and +0.0019 at ff_hot, and code 3 is chosen at every locked corner (signoff sim loop_dc at the three corners on commit f193875).
     - depth_drift_ss_cold and depth_drift_ff_hot, vx_phase_margin, startup, and the step-edge die and passive crossings of ``make crossings``
   * - R34
     - The model's noiseless SNDR read 77.1, 88.8 and 69.5 dB against the loop's 81.7, 75.6 and 72.6 dB, with its third harmonic from the held-output cubic alone and no second harmonic, so the model was 5 dB optimistic at ss_cold with noise.
     - high
     - The model takes separate rise and fall delays and kicks with their slope terms, the transconductor's transfer (offset, square and cube) at the loop's own integrator common mode, its output conductance there, and the charge that the DAC's common nodes carry across at each toggle, all from block simulations at the corner. loop_sine runs the model's noiseless record beside its own and prints the difference and both records' HD2 and HD3. The switched charge closed the gap at ss_cold, and the loop's second harmonic, which sets its SNDR at tt and ff_hot, has no source in the model yet.
     - model_against_loop (pending at tt and ff_hot, where the model reads 3.1 and 4.2 dB above the loop in the CI run on commit 68bbe10, with its state in signoff/pending), tests of sndr.harmonics_dbc
   * - R35
     - CI's loop runs at reltol 4e-4 and a 200 ns step counted 46, 2 and 20 numerical pulses under 1 us in the full-scale sine, among which a real chatter would hide, and read 4 to 9 dB low.
     - medium
     - loop_sine's sine record runs at the setting chosen from a recorded sweep of step and tolerance (doc/failures.rst), and its count on that record is a row.
     - loop_sine_short_pulses
   * - R36
     - The comparator testbenches fed vcm and the tail line from ideal sources, and every comparator fixture tied the DAC's integrator side to ideal sources, so kick_mv and q_kick left out the DAC's coupling into the integrator.
     - medium
     - Both comparator testbenches and the model's fixture take vcm and vbn_comp from adsm_bias and put the DAC on the integrator nodes, with its unit sources held off because I_DAC would swamp the ramp. kick_mv at tt rose from 7.95 to 8.78 mV (signoff sim comparator at tt on commit 3079285 against its parent).
     - comparator, the comparator of camadsm_core, model_agreement
   * - R37
     - The documents said the loop's third harmonic set CI's SNDR at ss_cold and ff_hot, where the numerical floor set it. The startup testbench's reference was on before the supply ramped. gm_noise left out the DAC's noise. Two sizing comments no longer held, and the datasheet gave the comparator's power without its bias line and the demodulator's power apart from the modulator's.
     - low
     - Each corrected: the reference ramps with each supply of the startup testbench, gm_noise prints dac_noise_uvrms and noise_with_dac_uvrms, the comments of adsm_bias and of the comparator's second stage are mended, and the datasheet states both powers.
     - startup, gm_noise, comparator (power_uw)
   * - R39
     - A row holding the model within 3 dB of the loop both ways cannot hold at tt, where two terms of opposite sign leave the loop about 5 dB above the model.
     - high
     - The row is one-sided: the model's noiseless SNDR at most 3 dB above the loop's, both above 85 dB counting as agreement.
     - model_against_loop
   * - R40
     - A tight tolerance on every loop run would take the loop testbenches to about an hour on 8 cores.
     - medium
     - Only loop_sine's sine record runs at the tight setting. The trim search and loop_dc keep reltol 4e-4 and 200 ns and print their count, and the model's noiseless record runs inside loop_sine, not as a second transistor sine.
     - loop_sine, CI time in the README
   * - R43
     - The held code's drift follows the supply as well as the temperature, by about -0.04 per volt at ss and -0.035 per volt at ff in the crossings of ``make crossings``. Added to the step-edge die's -0.0094 at tt and 0 C, a die at a step's edge at tt, 0 C and 1.9 V would drift about -0.013 against the 0.010 of depth_drift. This is a hand sum of the recorded crossings, not a run, and the depth there would still lie about 0.007 inside 0.74 at three sigma of offset.
     - high
     - The mirrors that carry I_X into the DAC lines are cascoded (R51). I_DAC moves 0.14 to 0.19 % from 1.7 to 1.9 V, so the supply's share of the drift is about 0.0015 by hand.
     - idac_supply at every corner; ``make crossings`` runs the step-edge die at 0 C and 70 C at 1.7 and 1.9 V (on commit 01c9c55 its drift stayed within 0.0035, see the README)
   * - R44
     - The lvt PMOS mirror that turns I_X into the DAC bias (xmx10 to xmx13 in adsm_bias) is not cascoded. Its diode sees 0.61 V and its output vdd - vbn_dac, 1.36 V at 2.0 V, and the copy's current ratio was 1.0275 at ss, 0 C and 2.0 V (the reviewer's swept copy of the vx_loop deck), so I_DAC rises about 0.7 % from 1.7 to 1.9 V. That is most of R43's supply term, while V_X itself moves 0.13 %. The NMOS copy xmd8 and xmd9 into vbp_dac adds to it.
     - medium
     - The lvt copy is cascoded from vbp_gm, the NMOS copy into vbp_dac from vbn_cmfb, and the PMOS diode's drain is held near the units' drain voltage. The follower keeps 0.33 V at ss_cold.
     - idac_supply (idac_supply_pct at most 0.25 % at every corner), vx_loop
   * - R45
     - At ss, 0 C and 1.7 V the reference copy's PMOS mirror has 0.31 V across it, and V_X falls 4.6 mV from 1.7 to 1.6 V against 0.7 mV from 1.8 to 1.7 V, so the knee lies less than 0.1 V below the minimum supply. Nothing fails inside the specified range.
     - low
     - The reference copy's PMOS mirror is 4 um wide at 16 nA/um, in deep weak inversion, so it keeps its current with 0.3 V across it.
     - the reviewer's supply sweep of V_X
   * - R46
     - At tt and 0 C the step-edge die (code 4) drifts -0.0094 and the high-resistor die (code 3) -0.0047, which the resistor ratio alone does not explain, and loop_dc's 4e-4 tolerance has not been ruled out.
     - medium
     - ``python3 -m adsm.loop dc --code N --reltol 1e-4`` holds a code. The benches loop_dc_code3 and loop_dc_code4 of the crossings configuration run the step-edge die at tt and 0 C with each code at reltol 1e-4.
     - ``make crossings``
   * - R47
     - The README said the trim holds the depth within 0.002 of its search value "at the outer corners" and the datasheet that the drift stays under 0.01 across the whole range, which the crossings and R43 contradict.
     - low
     - Both sentences now name the locked corners and the crossings' own figures.
     - README and datasheet
   * - R48
     - The startup testbench drives the trim pins from a constant supply from t = 0, while the IP's own supply ramps from 10 us, and it has no probe on V_X.
     - low
     - Each instance's trim pins are fed through 1 kOhm from its own ramped supply, and the testbench prints vx_settle_us and vbp_dac_settle_us.
     - startup
   * - R49
     - The comparator testbenches hold the DAC's unit sources off, so the steering switches' inner nodes do not sit where they sit in the loop, and the channel charge in kick_mv is approximate.
     - low
     - Open. A comparison with the sources on at reduced current is not run.
     - comparator, the comparator of camadsm_core

   * - R50
     - The bias drew 2577 nA beside the 500 nA reference at tt, zero input and code 3, half of the IP's 9.35 uW. Its DAC lines carried 300 nA each into 32-unit diodes for a DAC of 157 nA, the V_X reference copy and sense device 500 nA each, and the PMOS master 500 nA for start-up speed. With these the low-power mode cannot reach 4.5 uW.
     - high
     - The master is one copy (about 100 nA), the V_X branch runs an eighth of the reference at the sense device's density, R_X is nineteen segments of R_D's geometry so that about 150 nA flows into DAC diodes of 16 units, and two start-up aids that draw no current once their detector nodes reach vdd slew vbp_gm and the DAC lines. The bias reads 953 nA and the IP 6.47 uW at tt (power testbench, core extracted, CI run on commit 50b3d41). I_X still goes through an lvt PMOS diode, because a diode of the DAC's own PMOS devices leaves the follower no headroom at ss_cold.
     - power testbench at every corner; bias_current, power_tt and power_leaves; startup
   * - R51
     - The held code's drift follows the supply (R43, R44), up to 0.0094 at the supply crossings of a nominal die.
     - medium
     - R44's cascodes. idac_supply_pct reads 0.14 to 0.19 % at the locked corners (extracted DAC and schematic bias, CI run on commit 50b3d41).
     - idac_supply at every corner; ``make crossings``
   * - R52
     - The README's first command failed on a fresh clone, because the loop target did not build the layout.
     - medium
     - The loop target depends on the layout target, and .ci/run runs ``make`` and then ``make test``.
     - .ci/run
   * - R53
     - The loop's second harmonic (-82.3 and -75.8 dBc at tt and ff_hot, extracted) came from the drawn DAC, whose p and n nets coupled unequally to the trim lines and the sink node (ctln 2.30 fF to trim0_bar against 0.15 fF on ctlp).
     - medium
     - The steering quad is drawn as a mirror image about its own axis, off the trim bus. The worst coupling difference between the mirror pairs is 0.002 fF, and loop_sine reads HD2 -98.8 dBc at tt (core extracted, CI run on commit 50b3d41). At ff_hot and ss_cold -82.3 and -77.2 dBc remain, which the comparator's own p and n asymmetry (its one-sided second stage and the left node's 12.8 fF to vss against 3.0 fF) is the likely source of. It is not redrawn, and the model's per-edge net charge with the DAC's sources on (R49) is not built. model_against_loop is met at every corner (-4.9, +1.1 and +2.1 dB).
     - dac_symmetry with dac_coupling_asymmetry_ff; loop_sine's hd2_dbc at every corner; model_against_loop
   * - R54
     - adsm/loop.py and adsm/model.py imported each other, and model.py held the characterisation and the model testbench together. The reference decimator and the two demodulator testbenches had names alike.
     - low
     - The record's constants are in adsm/record.py, the loop runs in adsm/loop_runs.py, the characterisation in adsm/characterisation.py. The reference decimator is adsm/decimator.py, the testbenches adsm/demod_bench.py and adsm/demod_reset_bench.py.
     - tests/test_imports.py (no import circle, each module imports alone)
   * - R55
     - The DAC lines' start-up aid never fired on a supply ramp. ready_dac had capacitance only to vdd and rose with the supply (1.797 V at the end of a 1 us ramp at tt), so vbp_dac stayed at vdd until about 55 us and the full-scale code-2 start at tt settled in 179.1 us against the 200 us row. With 300 fF from ready_dac to vss in a copy of the bias the same case settled in 62.8 us.
     - high
     - xms10, a 300 fF gate capacitor from ready_dac to vss, four times xms9's gate. The startup testbench prints vbp_dac_settle_us.
     - startup at every corner
   * - R56
     - After a supply dip to 0.9 V for 20 us at ss_cold, full scale and code 3, ready_gm re-arms only part way and ready_dac not at all, so the loop gives no limit cycle for 127 us and settles 150.9 us after the dip, slower than a cold start.
     - low
     - None. Recovery from a supply dip is not specified. The datasheet states the figure.
     - the reviewer's dip run only, not a testbench
   * - R57
     - The model's noise source holds the transconductor's density alone, while the DAC's, referred to the input, is now the larger part (62.6 against 40.6 uVrms at ss_cold). Added by hand, the model's SNDR falls by about 3 to 5 dB, to about 70.8 dB at worst, still above 56 dB.
     - low
     - Open. The model's noise fixture is to take the DAC's density beside the transconductor's. The datasheet states that the model's SNDR leaves the DAC's noise out.
     - gm_noise prints noise_with_dac_uvrms; the model testbench
   * - R58
     - The datasheet described the old bias (ten R_X segments, 32-unit diodes, 300 nA lines, no cascode) and its figures.
     - low
     - The datasheet's bias description and figures follow the new bias and the final CI run.
     - documents

The reviewer also checked and found sound: no second operating point of the V_X loop at power-up (a 1 us ramp of supply and reference at ss and 0 C reached the operating point's V_X of 0.7665 V by 30 us), the loop-gain method of vx_loop.sp (a node-impedance ratio with the loop opened at the follower's gate, about 2 % off near crossover from the coupling into that node), the follower's 0.33 V of headroom at ss_cold and 80.8 degrees of margin, the trim's removal of any fixed R_X to R_D ratio error, the DAC noise figure as a bound (the held state weights the DAC's noise by 1, against 0.8 at full scale), and depth_drift's code and tests.

The reviewer of the bias redesign also checked and found sound: the aids' standing current at ff_hot and 1.9 V (0.13 pA in xms6, both detector nodes at vdd, whose only junction pulls them toward vdd), no operating point with every line off, the gm aid firing on a ramp (vbp_gm from 1.741 V to 0.578 V by 14 us at tt), a reference that arrives 100 us after the supply (settling 141.6 us after it at ss_cold), the cascodes' headroom (the least is xmd13 at ff_hot and 1.9 V, 0.167 V against a saturation voltage of 0.066 V), I_DAC at the supply crossings (+0.18 % at ss_cold and +0.14 % at ff_hot from 1.7 to 1.9 V), the vx_loop margin at the four supply ends (68.7 to 69.7 degrees), I_DAC over 10 mismatch samples at tt (sigma 1.74 %, about 0.9 of a trim step at three sigma, inside the trim's range), and the power testbench's sums and failure path.

Review of the power-down and low-power modes
--------------------------------------------

The change that adds pd and lp (the architecture's section Modes, and R38 to R42 above) was reviewed by one reviewer who had no part in it. The reviewer read the diff of the cells, testbenches, scripts and rows against the commit before the modes, checked the pd and lp paths of every leaf by hand, and made short runs of its own with the comparator and DAC as schematics. Those runs were scratch copies of decks and are not kept in the tree. They were an operating point and a 200 us transient of the five leaves in pd, each leaf on its own supply, at ff_hot and ss_cold, once with lp low and the reference present and once with lp high and the reference absent. A normal and an lp instance ran side by side at full-scale DC input and code 3 for 700 us from a 1 us supply ramp, at ss_cold and ff_hot. A block deck measured G_m and I_DAC on one die in both modes at the three corners and over 20 mismatch samples at tt. The cmfb, gm_thd, comparator, dac and gm_noise testbenches were run with lp high (cmfb at ss_cold and ff_hot, gm_thd and dac at both, the comparator at ff_hot, gm_noise at tt), and gm_noise as committed was run at tt. A wake-up with the reference switched off for the power-down and returning 5 us and 60 us after pd falls was run at tt and ss_cold. The mode_change deck was run with a full-scale input at tt and ss_cold, and pd pulses of 0.5 us and 5 us were applied to a running loop at tt. The powerdown, powerdown_lp, startup, loop_dc, loop_sine and model testbenches were not run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R59
     - The trim code searched in normal mode holds in lp only as well as the two halves of the I_X copy match. lp opens xmx12b and xmx13b, so the DAC lines in lp are the share of one small lvt half (w=5, l=4, 20 um2 a device) in the pair. On one die, the depth's change from normal mode to lp (G_m ratio over I_DAC ratio) is +0.50 to +0.56 % at the three corners and has a sigma of 1.34 % over 20 samples at tt (-2.96 to +2.53 %). Nearly all of that sigma is I_DAC's ratio (a sigma of 0.0067 about a mean near 0.50), while G_m's ratio varies by 0.0002. The search may leave the normal depth up to half a step (about 0.024) from its target of 0.8, and from there the lp depth leaves 0.74 to 0.86 at about 2.9 sigma on the high side. lp_depth_mismatch's 10 samples reach about 1.5 sigma and will rarely show it.
     - medium
     - Halve the DAC lines in lp by switching in a second NMOS DAC diode equal to xmd10 and xmd11, as the PMOS master already does, so that the ratio comes from two diodes of 16 units at w=0.5, l=20 rather than from the lvt copy halves. Otherwise make each copy half several times larger, which narrows the ratio's sigma by the square root of the area.
     - A block testbench that prints the ratio of G_m / I_DAC in lp to that in normal mode on one die, with a row of the project's own over 30 samples at tt. lp_depth_mismatch.
   * - R60
     - In power-down the IP sinks the reference's 500 nA, which is 0.9 uW at 1.8 V, 25 times the 36 nW budget for the IP. The saving only reaches the product if the system switches the reference off with pd, and wake-up is then tested only with the reference present throughout. With the reference off during pd and back 60 us after pd falls, the loop settled 144.0 us after pd fell at tt and 160.9 us at ss_cold (57.7 and 89.5 us when it returns after 5 us). Until the reference returned, the charge that the gm aid left on vbp_gm held it between 0.5 and 0.7 V, and the outputs already toggled. Neither run failed. By extrapolation, a reference that returns more than about 100 us after pd falls would exceed the 200 us budget counted from pd's fall.
     - medium
     - The datasheet states whether the reference may be switched off with pd and counts wake-up from the later of pd's fall and the reference's return. Alternatively, the specification's owner budgets the reference's current in power-down.
     - powerdown and powerdown_lp with a third instance whose reference turns off with pd and returns with or after its fall, every corner.
   * - R61
     - In lp the vcm replica runs at half current, and the integrator's common mode falls with it. At full-scale DC input, at ss_cold and 1.7 V it moves from 1.063 to 0.908 V and at ff_hot from 1.167 to 0.945 V, with vcm going from 1.082 to 0.953 V and from 1.093 to 0.913 V. In the same runs intn falls to 0.851 V at ss_cold, which leaves 0.10 V above the 0.75 V that the DAC's lvt PMOS steering switch needs according to its cell comment, against 0.25 V in normal mode. At ff_hot the input device on intn keeps 0.14 V from drain to source (intn 0.887 V, sp 0.746 V), against 0.39 V in normal mode. No row fails. The lp depth stays within 0.005 of normal mode's, and gm_thd with lp high reads 0.030 % and 0.043 % at ss_cold and ff_hot.
     - low
     - The common mode is kept, and its margin is judged by a row. loop_dc prints lp_integrator_low_v, the lowest of intp and intn after settling in its two full-scale runs in lp, and the row lp_integrator_low holds it at 0.75 V or more at every corner (0.851 V at tt in ``signoff sim loop_dc`` on the tree of that change).
     - lp_integrator_low, every corner.
   * - R62
     - The block testbenches (cmfb, comparator, gm_thd, dac) run with lp low only, so no row watches the CMFB's margin, the hysteresis, the transconductor's distortion or I_DAC's supply drift in lp. Of the headrooms the reviewer measured, lp squeezes xmd13's the most. At ff_hot in lp it keeps 0.048 V from source to drain (pdrain 1.046 V, vbp_dac 0.998 V), against 0.167 V in normal mode, because vbn_cmfb falls and vbp_dac rises at half current. Copies of the testbenches with lp high still pass. The CMFB has 78.9 and 66.9 degrees of phase margin at ss_cold and ff_hot. The hysteresis is 102.8 mV rising and 103.6 mV falling at ff_hot. gm_thd is under 0.05 %. I_DAC changes by 0.100 % and 0.087 % from 1.7 to 1.9 V at ss_cold and ff_hot with the nodes held at 0.95 V.
     - low
     - Add an lp case to each block testbench, with the nodes held at the lp common mode where the testbench holds them.
     - cmfb_stability, comparator hysteresis, gm_thd and dac_supply rows on the lp figures, every corner.
   * - R63
     - mode_change judges only the period, and only at zero input. At full-scale input an lp edge corrupts more than one carrier period, and the demodulator reads them as data. At ss_cold the period in which lp rises has a depth of 0.583 (steady 0.770 in normal mode and 0.774 in lp), and the period in which lp falls lasts 99.7 us (steady 25.3 us) at a depth of 0.838. At tt the two periods around the rise read 0.729 and 0.688 and the period of the fall 0.769, against a steady 0.781 in normal mode and 0.786 in lp. The period settles in 28.5 and 69.1 us at ss_cold and in 42.2 and 54.6 us at tt.
     - low
     - The datasheet states that the output after an lp edge is not valid data until the loop has settled, or the demodulator discards it. mode_change adds a full-scale instance and prints the settling of each period's depth.
     - mode_change at zero and full-scale input.
   * - R64
     - As in R57, the model's noise holds the transconductor's density alone, and in lp the DAC's part grows further. At tt gm_noise reads 51.2 uVrms for the transconductor and 74.2 uVrms for the DAC referred to the input in lp, against 35.8 and 59.4 uVrms in normal mode. Together they make 90.1 uVrms. That still bounds the SNR of a full-scale sine near 70 dB, above the 56 dB of the lp SNDR row, so the row is not at risk on this account.
     - low
     - As R57, the model's noise fixture takes the DAC's density in lp as well, and the lp_noise row judges noise_with_dac_uvrms in lp.
     - gm_noise in lp, the model testbench's lp record.
   * - R65
     - lp_limit_cycle_frequency gives the full-scale carrier as its reason but judges the carrier at zero input. No row judges the lp carrier at full scale, against which the architecture sets the lp window's 7.8 kHz. At code 3 the full-scale carrier in lp measured 20.4 kHz at ss_cold and 24.9 kHz at ff_hot (39.5 and 48.7 kHz in normal mode).
     - low
     - loop_dc prints lp_full_scale_fc_khz, the slower carrier of its two full-scale runs in lp, and the rows lp_full_scale_carrier and lp_full_scale_carrier_mismatch hold it at 7.8 kHz or more at every corner and over the 10 samples at tt (20.5 kHz at tt in ``signoff sim loop_dc`` on the tree of that change). lp_limit_cycle_frequency's reason now names the zero-input carrier.
     - lp_full_scale_carrier and lp_full_scale_carrier_mismatch.

The reviewer also checked and found sound the following. The power-down current of the leaves at ff_hot and 1.9 V is 3.15 nA (the comparator 2.57 nA, the bias 0.44 nA, the transconductor and the DAC 0.07 nA each). It is 2.97 nA with lp high and the reference absent and 0.13 nA at ss_cold. The operating point and the transient average over 150 to 200 us agree. In power-down outp is low and outn is at vdd, and every node the reviewer printed sits at a defined level. The nodes reached only through off devices settle at top2 1.857 V, mirror 0.29 V, aid_gm_off 1.43 V, aid_dac_off 0.70 V and diode_half 0.97 V at ff_hot. In normal mode and in lp at ff_hot, the new pull-downs do not hold the start-up detectors down, and ready_gm and ready_dac both sit within 0.2 mV of vdd. On a nominal die the code holds in lp. The depth moves from 0.7695 to 0.7737 at ss_cold, from 0.7915 to 0.7964 at ff_hot and from 0.781 to 0.786 at tt, and the G_m and I_DAC ratios are 0.5023 and 0.4997 at tt. In lp at ss_cold and 1.7 V there is enough headroom in the CMFB sense tails (sa 0.38 V), across the I_X copy (0.585 V) and its cascode (0.51 V), and in the DAC's NMOS copy (ncascode 0.22 V). gm_noise's lp_noise_uvrms (51.23 uVrms at tt) equals the noise of a copy of the testbench held in lp throughout, so the alter and the second noise analysis do measure lp. A running loop recovered from pd pulses of 0.5 and 5 us in 48.8 and 52.6 us at tt. The powerdown script's failure paths (a loop not running before pd, a pd pin that does not rise and fall once, an operating point with pd low, no steady limit cycle after wake-up) end in an error rather than a figure.

R59 is fixed: lp no longer splits the lvt copy of I_X, and switches in a second NMOS DAC diode of 16 units equal to the first, so the ratio in lp comes from two diodes of 16 units. The block testbench with 30 samples that the finding asks for is not built, so the fix is judged only by lp_depth_mismatch over 10 samples at tt, which reaches about 1.5 sigma. R60 is answered in the datasheet, which states that the reference must stay on through power-down or that wake-up counts from its return; the third power-down instance with a gated reference is not built. R61 and R65 are answered by rows on loop_dc's full-scale runs in lp. R62 to R64 are open and stated in the datasheet where they bear on use (the output after an lp edge, not valid until the loop has settled, and the model's lp noise without the DAC's part).
