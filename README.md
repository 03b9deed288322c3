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

Every figure below is from the CI run of `.ci/run` on a clean clone of commit 50b3d41 (2026-12-23) with shared/ beside it, as CI runs it, which ended in 1897 s (31.6 minutes) on 8 cores with SIGNOFF PASS for camadsm and for camadsm_core. Every locked row and every row of the project's own was met, nothing stood on the pending list, the comparison with the locked limits passed, and the four planted faults of camadsm and the one of camadsm_core were caught. The commits after 50b3d41 change documents, the datasheet's plots and the DAC symmetry measurement's line reader (tested by pytest and run once by hand, 0.0020 fF), and `.ci/run` on a fresh clone of commit f766988, which holds them, with shared/ copied beside it, an empty HOME and CI=true, ended the same way in 1883 s with SIGNOFF PASS for both configurations. "Core extracted" means the whole modulator with the drawn comparator and DAC simulated from their extracted netlists and the bias, transconductor and capacitor from their schematics with junction areas and estimated wire loads. Devices are silent in transient, so the loop's SNDR holds no circuit noise. The model's SNDR holds the transconductor's noise as an estimate from .noise, and leaves out the DAC's. Rows marked "own" are the project's own rows, not limits of the specification.

| Row | Limit | tt | ss_cold | ff_hot | Over mismatch samples | Source |
|---|---|---|---|---|---|---|
| Modulation depth after trim | 0.74 to 0.86 | 0.784 | 0.822 | 0.794 | 0.771 to 0.816 (10, tt), 0.773 to 0.835 (10, ss_cold), 0.778 to 0.823 (10, ff_hot) | core extracted |
| Trim code chosen | | 3 | 2 | 3 | | core extracted |
| Drift of the held code's gain depth from 27 C (own) | -0.010 to 0.010 | 0 | -0.0019 | +0.0021 | | core extracted |
| Limit-cycle frequency after trim | 65 to 160 kHz | 102.8 | 84.2 | 117.2 | | core extracted |
| Power at zero input | at most 15 uW (tt) | 6.45 | 5.83 | 7.20 | | core extracted |
| Power at zero input (own) | at most 7.0 uW (tt) | 6.45 | | | | core extracted |
| Bias current, reference excluded (own) | at most 1200 nA (tt) | 953 | 878 | 1027 | | core extracted, power testbench |
| Sum of the leaves' power (own) | at most 15 uW | 6.47 | 5.83 | 7.43 | | core extracted, power testbench |
| SNDR, full-scale 312.5 Hz sine, 1 kHz band | at least 56 dB | 88.9 | 73.6 | 75.4 | | core extracted |
| HD2 and HD3 of that record | | -98.8 and -91.8 dBc | -77.2 and -76.7 dBc | -82.3 and -76.4 dBc | | core extracted |
| Pulses under 1 us in that record (own) | 0 | 0 | 0 | 0 | | core extracted |
| Start-up settling, slowest of four cases | at most 200 us | 65.1 | 99.5 | 72.3 | | core extracted |
| Transconductor input noise, 1 Hz to 1 kHz | at most 150 uVrms | 36.9 | 40.6 | 33.0 | | schematic .noise |
| DAC noise referred to the input, steering held | | 59.1 | 62.6 | 55.7 | | schematic .noise |
| Transconductor and DAC noise together | | 69.7 | 74.6 | 64.8 | | schematic .noise |
| Transconductor THD, 0.8 Vpp at 1 kHz | at most 0.1 % | 0.0144 | 0.0057 | 0.0337 | 0.0139 to 0.0154 (10, tt) | schematic |
| CMFB phase margin | at least 45 deg | 68.5 | 77.6 | 61.9 | | schematic |
| V_X loop phase margin (own) | at least 45 deg | 69.1 | 69.0 | 69.6 | | schematic |
| I_DAC change from 1.7 to 1.9 V (own) | -0.25 to 0.25 % | +0.19 | +0.18 | +0.14 | | extracted DAC, schematic bias |
| Comparator trip point, rising | 80 to 120 mV | 100.2 | 95.9 | 107.5 | 95.2 to 105.6 (20, tt), 90.8 to 101.4 (20, ss_cold), 102.4 to 113.0 (20, ff_hot) | extracted |
| Comparator trip point, falling | 80 to 120 mV | 100.2 | 95.7 | 107.6 | 94.4 to 104.5 (20, tt), 90.4 to 100.7 (20, ss_cold), 102.2 to 112.3 (20, ff_hot) | extracted |
| Comparator outp to outn skew | at most 5 ns | 0.5 | 1.2 | 0.2 | 0.4 to 0.8 (20, tt) | extracted |
| Comparator power, its tail line and vcm replica included | | 1.09 | 0.92 | 1.42 | | extracted |
| DAC trim step | 5 to 7 % | 5.88 | 5.88 | 5.88 | | extracted |
| DAC coupling asymmetry between its p and n nets (own) | at most 0.2 fF | 0.002 | | | | extracted |
| SNDR, model with noise, full-scale sine | at least 56 dB (60 dB stretch) | 77.9 | 72.9 | 75.4 | | model |
| Model's noiseless SNDR minus the loop's (own) | at most 3 dB | -4.9 | +1.1 | +2.1 | | model and core extracted |
| Model against transistors, zero-input frequency | at most 5 % | 0.25 | 0.65 | 0.49 | | model and core extracted |
| Demodulator codes that differ from the reference, and SNDR misses | 0 | 0 | | | | register-transfer logic, model at tt |
| Demodulator unknown output bits after reset | 0 | 0 | | | | register-transfer logic |
| Demodulator routing and antenna violations | 0 | 0 | | | | routed, sky130hd |
| Demodulator setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 4.386 and 0.148 | | | | routed, sky130hd |

The drawn core passes DRC and LVS (comparator 6926 um2, DAC 13558 um2), and the five planted faults (comparator leg on the wrong phase, degeneration at half length against the loop and against the model, trim gate on the wrong bit, CIC integrator out of reset) are each caught.

The bias draws 953 nA at tt beside the 500 nA reference, against 2577 nA before. Its PMOS master is one copy, the V_X branch runs an eighth of the reference, R_X is nineteen segments of R_D's geometry so that about 150 nA flows into DAC diodes of 16 units, and two start-up aids that carry only leakage once the bias is up take the place of standing current. The copies that carry I_X into the DAC lines are cascoded, and I_DAC moves by at most 0.19 % from 1.7 to 1.9 V. The smaller DAC diodes raise the DAC's noise referred to the input from 43.5 to 59.1 uVrms at tt. The model's SNDR does not hold it, and with it added by hand the model's SNDR falls by 3 to 5 dB, still above 56 dB at every corner (design review R57).

The DAC's steering switches are drawn as a mirror image about their own axis, off the trim bus, so intp and intn, and ctlp and ctln, couple alike to every other net (worst difference 0.002 fF, against 2.1 fF before). The loop's HD2 at tt fell from -82.3 to -98.8 dBc, and the model's noiseless record now reads within its row at every corner. At ss_cold and ff_hot a second harmonic of -77.2 and -82.3 dBc remains, most likely from the comparator, whose second stage is one-sided and whose halves' extracted capacitances differ. The comparator is not redrawn and the model takes no per-edge net charge from it.

The trim search and loop_dc run at reltol 4e-4 with a 200 ns step. loop_sine runs its sine record at reltol 1e-4 with a 200 ns step, the coarsest setting of a recorded sweep that leaves no pulse under 1 us at any corner and reads within 1 dB of the same record at a 20 ns step (doc/failures.rst). The sine record took 26 to 37 s of CPU time per simulated millisecond.

The crossings of the specification's ranges that no locked corner covers were run once by `make crossings` on a clean clone of commit 01c9c55, outside CI, on 8 cores. Every row held at each of them, and the held code's drift stayed within 0.0036 at every searched die. One mismatch sample at ss with low resistors and capacitors drifted -0.0187 (below).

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
