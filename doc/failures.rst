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

Comparator
----------

Comparator dead at ff_hot
   The first vcm replica was a PMOS diode from vdd and not a copy of the comparator's input stage. vcm came out at 1.64 V at ff_hot, the comparator's input PMOS devices were off, and the transconductor's load stacks were in triode with 4.4 dB of common-mode loop gain left. A second replica of stacked PMOS devices tracked vdd - Vsg and spread from 0.93 to 1.42 V, which made the falling trip point 125 mV at ff_hot. The replica is now the comparator's input inverter with its current-source top and its output-gated tail stack, run at twice the tail's current density. vcm lies between 1.08 and 1.11 V at every corner.

Trip points spread by mismatch
   With inverter and leg devices at l=0.5 the trip points spread from 83.6 to 118 mV over 20 mismatch samples at tt. The devices were lengthened to l=1 and the legs cut from 13 to 10 times the inverter devices to keep 100 mV at tt.

Integrator swept by the bench's ramp
   The first comparator testbench put -16 V across the integrator, because the ramp's current at t=0 entered the operating point through the 1 GOhm common-mode resistors. The ramp now starts at zero current.

DAC and bias
------------

Operating point lost at ss
   Every testbench lost its operating point at ss_cold. nfet_01v8 devices of w=0.42 l=20 in the DAC lines of adsm_bias fall in a model bin with a negative pclm (-0.0043) at ss, which plain ngspice reports as fatal and the sign-off run turns into NaN. The DAC sink units and the NMOS diodes are 0.5 um wide, which is clear of that bin.

I_DAC following process
   A 0.58 um mirror from the 4 um reference moved I_DAC by -12.8 % at ss and +13.2 % at ff. The mirror from vbn_gm is a five-device stack of 0.97 um devices, which halves the spread to about 7 %.

Vectors lost between operating points
   In the dac testbench every op made a new plot, so vectors set before it were out of reach and an indexed let failed without an error. Each result is now copied into the constants plot.

Whole loop
----------

Loop transient too slow for the sine record
   The first whole-loop runs took 40 s of CPU time per simulated millisecond at reltol 1e-4, so the 32 ms sine record would have taken over 20 minutes. The time per step grows with the number of devices, and 84 of the 207 were static DAC unit devices. Each group of equal DAC units is now one instance with m and mult (mult scales the kit's mismatch draw as for separate units), which leaves 128 MOSFETs in the modulator, and the loop decks use a 200 ns step.

SNDR set by the simulator's tolerance
   At reltol 1e-3 the sine testbench read 68.3 dB at tt, and the same deck read 91.9 dB at reltol 1e-4 with a 100 ns step. ngspice accepts a step when each node is within reltol of its own value, and the integrator nodes sit near 1.1 V, so 1e-3 allows about 1 mV of error on a 200 mV triangle. The loop decks now run at reltol 4e-4, at which the sine read 77.7 dB at tt (85.0 dB at 2e-4), for no more CPU time than 1e-3 with the 200 ns step. The reading is then held by the simulator's tolerance, not by the circuit, and lies below the circuit's own figure. The sine is 8 cycles at 312.5 Hz (25.6 ms) in place of 250 Hz (32 ms), which keeps the second and third harmonics in band and brought loop_sine at ff_hot from 11 to 8 minutes.

Limit cycle below 95 kHz at tt
   The first whole loop ran at 87.6 kHz at tt. The comparator's delay is about 300 ns, twice what the plan assumed, and at 40 mV/us it adds 12 mV of overshoot to the 102 mV hysteresis. The floating integrating capacitor was cut from 3.0 to 2.5 pF (3.5 pF differential), which keeps the grounded halves and so the common-mode pole, and the loop now runs at 98.9 kHz at tt.

Slow start-up of the DAC bias
   The limit cycle took 194 us to settle after a 1 us supply ramp at tt, against the 200 us row. The DAC bias legs carried 37.5 nA into about 14 pF of DAC unit gates, and vbp_dac took 150 us to come down. The legs now carry 150 nA into diodes of sixteen units, which keeps the units' current density, and the loop settles in 80 us.

Start-up tested at zero input only
   The startup testbench ramped the supply with zero input, where the limit cycle settled in 92.1 us at ss_cold. With a full-scale input and code 3 it settles in 158.9 us at ss_cold (signoff sim startup --corner ss_cold on commit 7c0461f), because the carrier is slower there and the DAC bias must still come up. The testbench now ramps the supply at zero and at full-scale input, both fast and slow, and reports the slowest of the four.

Measurements
------------

Repeated time points
   The first whole-loop runs failed with "time does not increase". ngspice writes a repeated time point at a breakpoint, and wrdata's default nine digits also merge points closer than about 1e-13 s. The loop decks now set numdgt to 15, and the waveform reader keeps the later of two samples at one time point. Time that runs backward still fails.

Short pulses at the start of each loop run
   Every loop run now counts output pulses shorter than 1 us. A loop_dc run at ss_cold on commit 7c0461f showed 12 of them, all within the first 25 us. The transient starts from the DC operating point, where the comparator's latch sits balanced with outp near 0.63 V. At reltol 4e-4 the latch resolves with two or three pulses of about 20 ns, and at reltol 1e-4 with one clean edge (copies of the search_3_plus deck with a 20 ns step), so these pulses are the simulator's and come before the 100 us over which every figure is taken. The count that loop_dc and loop_sine print as short_pulses starts at 100 us, and each run's line also gives the number before it. The 19 ns pulse that the review saw at ss_cold, code 2, +0.1 V and 491.4 us did not recur in a copy of the corner_plus deck at that input (500 us at reltol 4e-4, no pulse under 1 us).
