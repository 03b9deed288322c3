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
```

The full description, electrical characteristics by corner, the trim table, the demodulator's ports and timing, the layout and the comparison with the back-gated design are in the datasheet (doc/datasheet.md).

## Results

Every figure below is from the CI run of `.ci/run` on a clean clone of commit 68bbe10 (2026-12-23), which ended in 2132 s on 8 cores with SIGNOFF PASS for camadsm_core and SIGNOFF OPEN for camadsm. The one open item is the project's own row model_against_loop, which is listed in signoff/pending with its best figures. Every locked row was met, and the four planted faults of camadsm and the one of camadsm_core were caught. `.ci/run` on a clean clone of commit 3c6d3aa with shared/ beside it, as CI runs it, ended the same way with the same figures in 2071 s, and its comparison with the locked limits passed. Its changes after 68bbe10 are documents, comments and the removal of an unused fit. The commits after 3c6d3aa change documents only. "Core extracted" means the whole modulator with the drawn comparator and DAC simulated from their extracted netlists and the bias, transconductor and capacitor from their schematics with junction areas and estimated wire loads. Devices are silent in transient, so the loop's SNDR holds no circuit noise. The model's SNDR holds the transconductor's noise as an estimate from .noise. Rows marked "own" are the project's own rows, not limits of the specification.

| Row | Limit | tt | ss_cold | ff_hot | Over mismatch samples | Source |
|---|---|---|---|---|---|---|
| Modulation depth after trim | 0.74 to 0.86 | 0.808 | 0.795 | 0.822 | 0.770 to 0.826 (10, tt), 0.780 to 0.826 (10, ss_cold), 0.780 to 0.826 (10, ff_hot) | core extracted |
| Trim code chosen | | 3 | 3 | 3 | | core extracted |
| Drift of the held code's gain depth from 27 C (own) | -0.010 to 0.010 | 0 | +0.0006 | +0.0019 | | core extracted |
| Limit-cycle frequency after trim | 65 to 160 kHz | 99.7 | 87.0 | 113.4 | | core extracted |
| Power at zero input | at most 15 uW (tt) | 9.33 | 8.55 | 10.59 | | core extracted |
| SNDR, full-scale 312.5 Hz sine, 1 kHz band | at least 56 dB | 82.0 | 77.7 | 72.9 | | core extracted |
| HD2 and HD3 of that record | | -82.3 and -97.5 dBc | -85.3 and -78.6 dBc | -75.8 and -76.0 dBc | | core extracted |
| Pulses under 1 us in that record (own) | 0 | 0 | 0 | 0 | | core extracted |
| Start-up settling, slowest of four cases | at most 200 us | 83.7 | 100.6 | 71.9 | | core extracted |
| Transconductor input noise, 1 Hz to 1 kHz | at most 150 uVrms | 36.9 | 40.6 | 33.0 | | schematic .noise |
| DAC noise referred to the input, steering held | | 43.5 | 46.1 | 40.9 | | schematic .noise |
| Transconductor and DAC noise together | | 57.1 | 61.4 | 52.6 | | schematic .noise |
| Transconductor THD, 0.8 Vpp at 1 kHz | at most 0.1 % | 0.0144 | 0.0057 | 0.0337 | 0.0139 to 0.0150 (10, tt) | schematic |
| CMFB phase margin | at least 45 deg | 68.5 | 77.7 | 62.1 | | schematic |
| V_X loop phase margin (own) | at least 45 deg | 78.7 | 80.8 | 79.2 | | schematic |
| Comparator trip point, rising | 80 to 120 mV | 100.0 | 95.8 | 107.2 | 94.9 to 109.3 (20, tt), 90.6 to 104.9 (20, ss_cold), 101.9 to 116.6 (20, ff_hot) | extracted |
| Comparator trip point, falling | 80 to 120 mV | 99.8 | 95.7 | 107.4 | 95.8 to 107.0 (20, tt), 91.5 to 102.9 (20, ss_cold), 103.2 to 114.5 (20, ff_hot) | extracted |
| Comparator outp to outn skew | at most 5 ns | 0.6 | 1.2 | 0.2 | 0.4 to 0.8 (20, tt) | extracted |
| Comparator skew, drawn core alone | at most 5 ns | 0.6 | 1.2 | 0.2 | | extracted |
| Comparator power, its tail line and vcm replica included | | 1.09 | 0.92 | 1.42 | | extracted |
| DAC trim step | 5 to 7 % | 5.88 | 5.88 | 5.88 | | extracted |
| SNDR, model with noise, full-scale sine | at least 56 dB (60 dB stretch) | 78.3 | 73.8 | 75.3 | | model |
| Model's noiseless SNDR minus the loop's (own, open) | at most 3 dB | +3.1 | -1.5 | +4.2 | | model and core extracted |
| Model against transistors, zero-input frequency | at most 5 % | 0.76 | 0.02 | 0.73 | | model and core extracted |
| Demodulator codes that differ from the reference, and SNDR misses | 0 | 0 | | | | register-transfer logic, model at tt |
| Demodulator unknown output bits after reset | 0 | 0 | | | | register-transfer logic |
| Demodulator routing and antenna violations | 0 | 0 | | | | routed, sky130hd |
| Demodulator setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 4.386 and 0.148 | | | | routed, sky130hd |

The drawn core passes DRC and LVS (comparator 6926 um2, DAC 13083 um2), and the five planted faults (comparator leg on the wrong phase, degeneration at half length against the loop and against the model, trim gate on the wrong bit, CIC integrator out of reset) are each caught.

The DAC current is V_X / R_X, with R_X ten res_high_po segments equal to R_D's, so the trim code found at 27 C holds the gain depth within 0.002 of its search value at the locked outer corners. At the crossings the drift reaches 0.0094 (see below), and a review estimates about 0.013 for a die at a step's edge at 0 C and 1.9 V, which is open (doc/design_review.rst, R43 and R44). The power rose from 7.0 to 9.3 uW at tt with the V_X branch and its reference copy. The DAC noise row is the DAC's units and bias lines with its steering held in one state, referred to the input through twice G_m. At full scale the steering spends 90 % of the time in one of its states.

The trim search and loop_dc run at reltol 4e-4 with a 200 ns step. loop_sine runs its sine record at reltol 1e-4 with a 200 ns step, the coarsest setting of a recorded sweep that leaves no pulse under 1 us at any corner and reads within 1 dB of the same record at a 20 ns step (doc/failures.rst). The sine record took 28 to 35 s of CPU time per simulated millisecond. At CI's former 4e-4 the records held 46, 2 and 20 numerical pulses and their SNDR (73.1, 66.8 and 68.4 dB on commit 72ebe23) was set by the simulator's floor at every corner. At 1e-4 the loop's own second harmonic limits tt and ff_hot, and its third harmonic limits ss_cold. The model's noiseless record runs inside loop_sine. It carries the DAC's switched charge, which closed a gap of 11 dB at ss_cold, but it lacks the loop's second harmonic and reads 3.1 and 4.2 dB above the loop at tt and ff_hot, so model_against_loop stays open after three recorded attempts.

The crossings of the specification's ranges that no locked corner covers were run once by `make crossings` on commit 68bbe10, outside CI, in 417 s on 8 cores. Every row held at each of them.

| Testbench | ss_cold at 1.9 V | ff_hot at 1.7 V | ss, 0 C, 1.7 V, low R and C | ff, 70 C, 1.9 V, high R and C |
|---|---|---|---|---|
| loop_dc | code 3, depth 0.787, drift -0.0079, 88.1 kHz | code 3, depth 0.829, drift +0.0088, 112.3 kHz | code 3, depth 0.784, drift +0.0015, 132.7 kHz | code 4, depth 0.787, drift +0.0017, 75.9 kHz |
| loop_dc, 10 mismatch samples | | | depth 0.771 to 0.821, codes 2 and 3 | depth 0.777 to 0.821, codes 3 and 4 |
| comparator, trip points and skew | 96.0 and 95.9 mV, 0.7 ns | 107.1 and 107.3 mV, 0.3 ns | 96.3 and 96.3 mV, 1.2 ns | 106.7 and 107.1 mV, 0.2 ns |
| gm_thd | 0.0057 %, 294.6 nA/V | 0.0338 %, 346.3 nA/V | 0.0267 %, 386.5 nA/V | 0.0093 %, 264.0 nA/V |
| gm_noise, and with the DAC's noise | 40.7 and 61.7 uVrms | 32.9 and 52.3 uVrms | 30.8 and 52.2 uVrms | 43.5 and 62.4 uVrms |
| cmfb | 76.8 deg | 62.2 deg | 74.8 deg | 66.5 deg |
| dac, trim step | 5.88 % | 5.88 % | 5.88 % | 5.88 % |

The same target runs two dies at tt that are searched at 27 C and held at 0 C and 70 C. The kit's high resistors and capacitors (R_X moves with R_D, so the search stays at code 3 with a gain depth of 0.813) read depths of 0.808 and 0.819 with drifts of -0.0047 and +0.0059. A die at a trim step's edge, made by a patch to a copy of the tree whose degeneration segments are 2.1 % shorter than R_X's (crossings/step_edge.patch), searches to gain depths of 0.825 at code 3 and 0.779 at code 4 and takes code 4. It then reads 0.764 at 0 C and 0.784 at 70 C, with drifts of -0.0094 and +0.0053.

The passive crossings no longer use the trim's end codes. The drift stays inside 0.010 everywhere, but it follows the supply as well as the temperature. At the supply crossings it reaches -0.0079 and +0.0088, and on the step-edge die at 0 C it reaches -0.0094, so little of the 0.010 budget is left at tt, 0 C and at ff, 1.7 V.

![Spectrum of the PWM output at tt](doc/spectrum_tt.png)

## Use

The project needs ngspice, OpenVAF, Icarus Verilog, Magic, Netgen, KLayout with its Python module, Yosys, OpenROAD with the stock flow under $FLOW_HOME, the SKY130 PDK under $PDK_ROOT, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command of this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

    make          # the whole modulator at tt: depth, limit-cycle frequency and power
    make test     # pytest, the drawn core's GDS and extraction, then signoff run on every configuration in signoff/

`.ci/run` installs what the tests use and runs `make test`. Outside CI, `make crossings` runs the crossings of the specification's ranges that no locked corner covers, `make sweeps` the model's sweeps at tt, and `make pictures` the datasheet's plots.

The design's failures and their fixes are in doc/failures.rst, and the design review's findings with the testbench or test that covers each are in doc/design_review.rst.
