# camadsm

camadsm is a first-order asynchronous delta-sigma modulator for the acquisition channel of a wearable biopotential chip, in SKY130 at 1.8 V. A source-degenerated transconductor charges a MIM integrating capacitor, and a self-biased lvt inverter-pair comparator with switched hysteresis legs toggles a trimmed 1-bit current DAC that drives the capacitor back toward the opposite threshold. The loop oscillates by itself near 100 kHz at zero input, and a 0.8 Vpp differential input in a 1 kHz band moves the duty cycle of the complementary outputs outp and outn. There is no clock.

```
                 ibias (500 nA)
                   |
              +----------+   vbn_gm vbp_gm vbn_cmfb vcm vbn_comp   vbp_dac vbn_dac
              | adsm_bias|----------------------------------------------------+
              +----------+                                                    |
   inp ---->+----------+ intp +----------------+ outp ---------+------------> outp
            | adsm_gm  |--+---| adsm_comparator|--------+      |
   inn ---->+----------+--|-+-|                | outn --|--+---+------------> outn
                     intn | | +----------------+        |  |
                       [adsm_cint]--vss                 v  v
                          | |                      +----------+
                          +-+----------------------| adsm_dac |<---- trim0..2
                                                   +----------+
   pd, lp ----> adsm_bias, adsm_gm (pd alone to adsm_comparator and adsm_dac)
```

The full description, electrical characteristics by corner, the trim table, the demodulator's ports and timing, the layout and the comparison with the back-gated design are in the datasheet (doc/datasheet.md).

## Results

The figures below are from `.ci/run` on a clean clone of commit 2d3e3c4 with shared/ beside it, an empty HOME and CI=true, on 8 cores. It exited 0 in 2882 s (48 minutes) with pytest 216 passed. camadsm ended SIGNOFF OPEN, with 62 of 63 spec items met in 1773 s and the five faults caught in 962 s, and camadsm_core ended SIGNOFF PASS. The one open item is model_against_loop at ss_cold, which stands in signoff/pending. The CI run of the previous commit, d0ab6cc, took 6351 s. The start-up cases and the DAC switching cases now run as one-instance decks side by side, the model testbench runs its lp characterisation beside its normal runs, loop_dc leaves lp out on mismatch samples away from tt, where no lp row reads them, the comparator testbench takes steps of up to 50 ns between edges, and loop_sine's record is 4 cycles long at reltol 2.5e-5. The whole CI is still over the 40 minutes that the modes were to fit in. The spec check is bounded by loop_sine, 20.5 to 25.4 minutes a corner under the sign-off's load, and the faults by the half-degeneration fault against the model, which reruns the model testbench at three corners in about 12 minutes. The commits after 2d3e3c4 change documents, plots and the pending row's reason, and commit 2e3ff86 folds repeated code in the start-up, model and loop_dc scripts. `.ci/run` on a fresh clone of 2e3ff86, run the same way, exited 0 in 2606 s (43 minutes) with pytest 216 passed, the spec check in 1529 s and the faults in 943 s, the same verdicts, the same five faults caught and the same figures in every row. `.ci/run` on a fresh clone of 9f16d5b, which changes documents only, run the same way with an empty HOME, exited 0 in 3505 s (58 minutes): pytest 216 passed in 30 s, camadsm's spec check took 2145 s and its faults 1149 s, camadsm_core's checks 78 s, and the install, layout and extraction the remaining 103 s. Its verdicts, caught faults and one miss are those of 2e3ff86. The 15 extra minutes over 2e3ff86 come from no change to what simulates, and their cause was not measured.

"Core extracted" means the whole modulator with the drawn comparator and DAC simulated from their extracted netlists and the bias, transconductor and capacitor from their schematics with junction areas and estimated wire loads. Devices are silent in transient, so the loop's SNDR holds no circuit noise. The model's SNDR holds the transconductor's noise as an estimate from .noise and leaves out the DAC's. Rows marked "own" are the project's own rows, not limits of the specification.

| Row | Limit | tt | ss_cold | ff_hot | Over mismatch samples | Source |
|---|---|---|---|---|---|---|
| Modulation depth after trim | 0.74 to 0.86 | 0.781 | 0.818 | 0.791 | 0.782 to 0.829 (10, tt), 0.776 to 0.825 (10, ss_cold), 0.775 to 0.831 (10, ff_hot) | core extracted |
| Trim code chosen | | 3 | 2 | 3 | | core extracted |
| Drift of the held code's gain depth from 27 C (own) | -0.010 to 0.010 | 0 | -0.0020 | +0.0026 | | core extracted |
| Limit-cycle frequency after trim | 65 to 160 kHz | 101.7 | 83.6 | 116.3 | | core extracted |
| Power at zero input | at most 15 uW (tt) | 6.31 | 5.70 | 7.10 | | core extracted |
| Power at zero input (own) | at most 7.0 uW (tt) | 6.31 | | | | core extracted |
| SNDR, full-scale 312.5 Hz sine, 1 kHz band | at least 56 dB | 83.8 | 77.3 | 75.2 | | core extracted |
| HD2 and HD3 of that record | | -101.1 and -83.1 dBc | -78.9 and -81.6 dBc | -85.5 and -74.8 dBc | | core extracted |
| Pulses under 1 us in that record (own) | 0 | 0 | 0 | 0 | | core extracted |
| Model's noiseless SNDR minus the loop's (own, pending) | at most 3 dB | +0.1 | +8.1 | -1.6 | | model and core extracted |
| Start-up settling, slowest of four cases | at most 200 us | 90.1 | 95.9 | 75.6 | | core extracted |
| Transconductor input noise, 1 Hz to 1 kHz | at most 150 uVrms | 35.8 | 39.1 | 32.3 | | schematic .noise |
| DAC noise referred to the input, steering held | | 59.4 | 62.9 | 55.9 | | schematic .noise |
| Transconductor THD, 0.8 Vpp at 1 kHz | at most 0.1 % | 0.0261 | 0.0211 | 0.0419 | 0.0254 to 0.0274 (10, tt) | schematic |
| CMFB phase margin | at least 45 deg | 66.5 | 73.0 | 62.6 | | schematic |
| V_X loop phase margin (own) | at least 45 deg | 69.2 | 69.0 | 69.6 | | schematic |
| I_DAC change from 1.7 to 1.9 V (own) | -0.25 to 0.25 % | +0.19 | +0.18 | +0.14 | | extracted DAC, schematic bias |
| Comparator trip point, rising | 80 to 120 mV | 100.0 | 96.1 | 107.3 | 95.1 to 105.4 (20, tt), 91.2 to 101.5 (20, ss_cold), 102.1 to 112.6 (20, ff_hot) | extracted |
| Comparator trip point, falling | 80 to 120 mV | 100.2 | 95.7 | 107.0 | 92.6 to 108.3 (20, tt), 88.3 to 104.2 (20, ss_cold), 100.6 to 115.4 (20, ff_hot) | extracted |
| Comparator outp to outn skew | at most 5 ns | 0.7 | 0.9 | 0.5 | 0.6 to 0.9 (20, tt) | extracted |
| DAC trim step | 5 to 7 % | 5.88 | 5.88 | 5.88 | | extracted |
| DAC coupling asymmetry between its p and n nets (own) | at most 0.2 fF | 0.002 | | | | extracted |
| SNDR, model with noise, full-scale sine | at least 56 dB (60 dB stretch) | 79.2 | 78.7 | 72.9 | | model |
| Model against transistors, zero-input frequency | at most 5 % | 0.44 | 0.30 | 0.03 | | model and core extracted |
| Power-down supply current, reference excluded, normal and lp (own) | at most 20 nA | 0.98 and 2.88 | 1.88 and 0.55 | 2.22 and 4.66 | | core extracted, powerdown testbenches |
| The same from an operating point with pd high (own) | at most 20 nA | 0.19 and 0.19 | 0.13 and 0.13 | 3.15 and 3.15 | | core extracted, powerdown testbenches |
| outp low and outn high through power-down (own) | 1 | 1 | 1 | 1 | | core extracted |
| Wake-up after pd falls, normal mode (own) | at most 200 us | 73.0 | 111.8 | 54.6 | | core extracted |
| Wake-up after pd falls, lp (own) | at most 400 us | 94.0 | 155.4 | 102.7 | | core extracted |
| Depth in lp at the normal mode's code (own) | 0.74 to 0.86 | 0.786 | 0.823 | 0.796 | 0.784 to 0.831 (10, tt) | core extracted |
| Limit-cycle frequency in lp (own) | 30 to 80 kHz | 53.2 | 43.9 | 60.6 | 49.2 to 53.8 (10, tt) | core extracted |
| Full-scale carrier in lp, slower sign (own) | at least 7.8 kHz | 20.5 | 14.4 | 22.0 | 15.6 to 18.9 (10, tt) | core extracted |
| Lowest integrator node at full scale in lp (own) | at least 0.75 V | 0.851 | 0.839 | 0.869 | 0.843 to 0.869 (10, tt) | core extracted |
| Power in lp, reference included (own) | at most 4.5 uW (tt) | 4.09 | 3.69 | 4.70 | 4.00 to 4.14 (10, tt) | core extracted |
| Start-up in lp, slowest of three cases (own) | at most 400 us | 108.7 | 195.9 | 102.3 | | core extracted |
| Transconductor input noise in lp (own) | at most 150 uVrms | 51.2 | 56.0 | 46.2 | | schematic .noise |
| SNDR in lp, model with noise (own) | at least 56 dB | 77.2 | 74.1 | 73.2 | | model |
| Settling of the period after lp changes while running, zero input; the duty at a nonzero input takes longer (own) | at most 200 us (tt) | 56.6 | | | | core extracted |
| Demodulator codes that differ from the reference, and SNDR misses | 0 | 0 | | | | register-transfer logic, model at tt |
| Demodulator routing and antenna violations | 0 | 0 | | | | routed, sky130hd |
| Demodulator setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 4.386 and 0.148 | | | | routed, sky130hd |
| Demodulator power from its own sine record, slow and fast (own, printed) | | 924 and 1334 uW | | | | routed netlist in Icarus, OpenROAD, every pin annotated |

The model against the loop's sine is the one row that misses, at ss_cold alone. At reltol 1e-4 the record held isolated edges up to about 100 ns early, which set a floor near -88 dBc a bin and read 77.4 dB at tt. At reltol 2.5e-5 they are gone, the loop reads 83.8 dB at tt against the model's 83.9 dB, and the row is met at tt and ff_hot. At ss_cold the loop reads 77.3 dB with HD2 at -78.9 dBc, and the model 85.4 dB with HD2 at -91.4 dBc. Both second harmonics move with the threshold at which the edges are read (doc/failures.rst, Second harmonic at ss_cold read at one threshold), and with the comparator and DAC as schematics the loop and the model agree at ss_cold within 0.1 dB (75.6 and 75.7 dB), so the gap comes with the drawn core's extraction. With only the DAC extracted the loop's HD2 reads -79.7 dBc against the model's -106.7 dBc, and with only the comparator extracted the two agree within 0.2 dB, so the extracted DAC carries the second harmonic that the model lacks. The row stands in signoff/pending with three recorded attempts.

The drawn core passes DRC and LVS with its power-down switches (comparator 7579 um2, DAC 14367 um2). The six planted faults are the comparator leg on the wrong phase, the degeneration at half length against the loop and against the model, the CIC integrator out of reset, the trim gate on the wrong bit (caught by LVS), and the comparator's second-stage pull-up with its gate on vdd, which LVS cannot see and the power-down current from the operating point catches. In the CI run of 2d3e3c4 every one was caught: the comparator leg by trip points of 44.0 to 49.3 mV, the half degeneration by a depth of 1.5 (no code in range) against the loop and by a model SNDR of 20.9 to 21.4 dB against the model, the CIC reset by 772176 unknown output bits, the pd pull-up by 160.2 to 353.7 nA from the operating point, and the trim gate by LVS in camadsm_core.

Power-down holds every leaf under 5 nA at ff_hot, because every pfet_01v8 is now 0.35 um long or more. At l=0.15 the kit's model leaks about 27 nA per um with the gate off at ff and 70 C, and the first cut drew 165 nA in power-down (doc/failures.rst). The trim search and loop_dc run at reltol 4e-4 with a 200 ns step, and loop_sine's record, 4 cycles of 312.5 Hz, at reltol 2.5e-5 with the same step. The lowest integrator node in normal mode, which loop_dc prints beside the lp row's figure and no row holds, read 0.208 V on one mismatch sample at ss_cold, at 100.04 us, the first instant of the window over which it is taken, and that die's depth read 0.777.

The crossings of the specification's ranges that no locked corner covers were run once by `make crossings` on a clean clone of commit 01c9c55, outside CI, on 8 cores, before the modes were built, and they were not rerun on the modes. Every row held at each of them, and the held code's drift stayed within 0.0036 at every searched die. One mismatch sample at ss with low resistors and capacitors drifted -0.0187 (below).

| Testbench | ss_cold at 1.9 V | ff_hot at 1.7 V | ss, 0 C, 1.7 V, low R and C | ff, 70 C, 1.9 V, high R and C |
|---|---|---|---|---|
| loop_dc | code 2, depth 0.821, drift -0.0027, 85.1 kHz | code 3, depth 0.795, drift +0.0031, 116.8 kHz | code 2, depth 0.809, drift -0.0014, 130.0 kHz | code 3, depth 0.807, drift +0.0025, 74.2 kHz |
| loop_dc, 10 mismatch samples | | | depth 0.773 to 0.824, codes 2 and 3, drift -0.0187 to -0.0006 | depth 0.776 to 0.827, codes 3 and 4, drift +0.0008 to +0.0040 |
| comparator, trip points and skew | 96.1 and 95.8 mV, 0.7 ns | 107.3 and 107.3 mV, 0.3 ns | 96.4 and 96.4 mV, 1.2 ns | 106.9 and 107.2 mV, 0.2 ns |
| gm_thd | 0.0057 %, 294.6 nA/V | 0.0338 %, 346.3 nA/V | 0.0267 %, 386.5 nA/V | 0.0093 %, 264.0 nA/V |
| gm_noise, and with the DAC's noise | 40.7 and 74.7 uVrms | 32.9 and 64.7 uVrms | 30.8 and 65.1 uVrms | 43.5 and 74.9 uVrms |
| cmfb | 76.7 deg | 62.2 deg | 74.7 deg | 66.5 deg |
| dac, trim step and I_DAC from 1.7 to 1.9 V | 5.88 %, +0.18 % | 5.88 %, +0.14 % | 5.88 % | 5.88 % |

The same target runs dies at tt that are searched at 27 C and 1.8 V and held. The kit's high resistors and capacitors (code 3) drift -0.0024 at 0 C and +0.0027 at 70 C. The die at a trim step's edge is made by a patch to a copy of the tree whose degeneration segments are 4.7 % shorter than R_X's (crossings/step_edge.patch). It searches to code 3, whose gain depth at 0 C is 0.818 against 0.772 for code 4, so it sits near the middle between them.

| Step-edge die, code 3 | 1.7 V | 1.8 V | 1.9 V |
|---|---|---|---|
| 0 C | depth 0.819, drift -0.0018 | depth 0.818, drift -0.0024 | depth 0.818, drift -0.0029 |
| 70 C | depth 0.824, drift +0.0035 | depth 0.823, drift +0.0029 | depth 0.823, drift +0.0027 |

With the code forced and every run at reltol 1e-4, the step-edge die at tt and 0 C drifts -0.0026 at code 3 and -0.0024 at code 4 (`python3 -m adsm.loop dc --code N --reltol 1e-4`, benches loop_dc_code3 and loop_dc_code4), so loop_dc's tolerance of 4e-4 does not set the drift. Across 1.7 to 1.9 V the drift now moves by at most 0.0011, against 0.04 per volt before the cascodes. loop_dc at 4e-4 counted 2 to 4 short pulses in some of these runs (ss_cold at 1.9 V, the step-edge die at 0 C, ff with high R and C), which it reports and which no row holds there.

One of the ten mismatch samples at ss, 0 C, 1.7 V with low resistors and capacitors searched to a gain depth of 0.824 at code 2 and read 0.808 at the corner, a drift of -0.0187, while the other nine drifted -0.0006 to -0.0034. Its depth stayed inside 0.74 to 0.86. That is more than the 0.010 that the drift rows hold at the locked corners, where no row covers mismatch samples. Its cause has not been found (doc/failures.rst). The row power_tt printed as missed at ff with high R and C (7.07 uW) only because `signoff sim` prints every row at the corner it runs. That row judges tt alone.

![Spectrum of the PWM output at tt](doc/spectrum_tt.png)

## Use

The project needs ngspice, OpenVAF, Icarus Verilog, Magic, Netgen, KLayout with its Python module, Yosys, OpenROAD with the stock flow under $FLOW_HOME, the SKY130 PDK under $PDK_ROOT, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command of this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

    make          # the whole modulator at tt: depth, limit-cycle frequency and power
    make test     # pytest, the drawn core's GDS and extraction, then signoff run on every configuration in signoff/

`.ci/run` installs what the tests use and runs `make` and then `make test`. Outside CI, `make crossings` runs the crossings of the specification's ranges that no locked corner covers, `make sweeps` the model's sweeps at tt, and `make pictures` the datasheet's plots.

The design's failures and their fixes are in doc/failures.rst, and the design review's findings with the testbench or test that covers each are in doc/design_review.rst.
