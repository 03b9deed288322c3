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

Every figure below is from the CI run of `.ci/run` on a clean clone of commit 72ebe23 (2026-12-22), which ended SIGNOFF PASS for both configurations with nothing pending, in 1813 s on 8 cores. `.ci/run` on a clean clone of commit 1859a9a, which changes only documents and one shared SNDR helper, ended the same way in 1517 s. "Core extracted" means the whole modulator with the drawn comparator and DAC simulated from their extracted netlists and the bias, transconductor and capacitor from their schematics with junction areas and estimated wire loads. Devices are silent in transient, so the loop's SNDR holds no circuit noise; the model's SNDR holds the transconductor's noise as an estimate from .noise.

| Row | Limit | tt | ss_cold | ff_hot | Over mismatch samples | Source |
|---|---|---|---|---|---|---|
| Modulation depth after trim | 0.74 to 0.86 | 0.794 | 0.839 | 0.767 | 0.781 to 0.807 (10, tt), 0.786 to 0.849 (10, ss_cold), 0.758 to 0.774 (10, ff_hot) | core extracted |
| Trim code chosen | | 3 | 2 | 4 | | core extracted |
| Limit-cycle frequency after trim | 65 to 160 kHz | 101.5 | 82.8 | 120.4 | | core extracted |
| Power at zero input | at most 15 uW (tt) | 7.03 | 6.34 | 8.08 | | core extracted |
| SNDR, full-scale 312.5 Hz sine, 1 kHz band | at least 56 dB | 73.1 | 66.8 | 68.4 | | core extracted |
| Start-up settling, slowest of four cases | at most 200 us | 119.1 | 115.0 | 116.1 | | core extracted |
| Transconductor input noise, 1 Hz to 1 kHz | at most 150 uVrms | 36.9 | 40.6 | 33.0 | | schematic .noise |
| Transconductor THD, 0.8 Vpp at 1 kHz | at most 0.1 % | 0.0144 | 0.0057 | 0.0337 | 0.0140 to 0.0150 (10, tt) | schematic |
| CMFB phase margin | at least 45 deg | 68.5 | 77.7 | 62.0 | | schematic |
| Comparator trip point, rising | 80 to 120 mV | 99.6 | 95.7 | 106.7 | 95.6 to 107.3 (20, tt), 91.6 to 103.4 (20, ss_cold), 102.8 to 114.4 (20, ff_hot) | extracted |
| Comparator trip point, falling | 80 to 120 mV | 99.5 | 95.3 | 106.9 | 94.0 to 104.6 (20, tt), 90.0 to 100.5 (20, ss_cold), 101.2 to 111.9 (20, ff_hot) | extracted |
| Comparator outp to outn skew | at most 5 ns | 0.5 | 1.2 | 0.2 | 0.4 to 1.0 (20, tt) | extracted |
| Comparator skew, drawn core alone | at most 5 ns | 0.6 | 1.1 | 0.2 | | extracted |
| DAC trim step | 5 to 7 % | 5.88 | 5.88 | 5.88 | | extracted |
| SNDR, model with noise, full-scale sine | at least 56 dB (60 dB stretch) | 75.8 | 78.3 | 69.5 | | model |
| Model against transistors, zero-input frequency | at most 5 % | 0.003 | 0.28 | 0.21 | | model and core extracted |
| Demodulator codes that differ from the reference, and SNDR misses | 0 | 0 | | | | register-transfer logic, model at tt |
| Demodulator unknown output bits after reset | 0 | 0 | | | | register-transfer logic |
| Demodulator routing and antenna violations | 0 | 0 | | | | routed, sky130hd |
| Demodulator setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 4.386 and 0.148 | | | | routed, sky130hd |

The drawn core passes DRC and LVS (comparator 6926 um2, DAC 13083 um2), and the four planted faults (comparator leg on the wrong phase, degeneration at half length against the loop and against the model, trim gate on the wrong bit, CIC integrator out of reset) are each caught. The loop testbenches ran at 15.6 to 31.7 s of CPU time per simulated millisecond, and loop_sine's sine run took 400 to 480 s a corner.

The whole-loop decks run at reltol 4e-4 with a 200 ns step, which bounds their SNDR. At tt the tolerance holds the figure, and at ss_cold and ff_hot the loop's own third harmonic sets it (doc/failures.rst). The step also gives short numerical pulses where the full-scale low time is about 2.7 us: loop_sine counted 46, 2 and 20 pulses under 1 us after 100 us at tt, ss_cold and ff_hot, and copies of loop_dc decks with a 20 ns step showed none. The loop's SNDR figures are therefore lower bounds of the circuit's.

The crossings of the specification's ranges that no locked corner covers were run once by `make crossings` on commit 7d2652e (the cells of 72ebe23), outside CI, in 6.5 minutes on 8 cores. Every row held at each of them.

| Testbench | ss_cold at 1.9 V | ff_hot at 1.7 V | ss, 0 C, 1.7 V, low R and C | ff, 70 C, 1.9 V, high R and C |
|---|---|---|---|---|
| loop_dc | code 2, depth 0.835, 84.1 kHz | code 4, depth 0.770, 119.6 kHz | code 7, depth 0.839, 124.7 kHz | code 0, depth 0.753, 78.9 kHz |
| loop_dc, 10 mismatch samples | | | depth 0.834 to 0.855 | depth 0.741 to 0.759 |
| comparator, trip points and skew | 95.6 and 95.5 mV, 0.8 ns | 106.7 and 106.7 mV, 0.4 ns | 96.1 and 95.7 mV, 1.2 ns | 106.4 and 106.6 mV, 0.2 ns |
| gm_thd | 0.0057 %, 294.6 nA/V | 0.0338 %, 346.3 nA/V | 0.0267 %, 386.5 nA/V | 0.0093 %, 264.0 nA/V |
| gm_noise | 40.7 uVrms | 32.9 uVrms | 30.8 uVrms | 43.5 uVrms |
| cmfb | 76.8 deg | 62.2 deg | 74.8 deg | 66.5 deg |
| dac, trim step | 5.88 % | 5.88 % | 5.88 % | 5.88 % |

At the passive crossings the trim uses its end codes, 7 and 0, and the worst sample at ff with high passives reads 0.741 against the 0.74 limit, so those crossings leave almost nothing for mismatch.

![Spectrum of the PWM output at tt](doc/spectrum_tt.png)

## Use

The project needs ngspice, OpenVAF, Icarus Verilog, Magic, Netgen, KLayout with its Python module, Yosys, OpenROAD with the stock flow under $FLOW_HOME, the SKY130 PDK under $PDK_ROOT, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command of this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

    make          # the whole modulator at tt: depth, limit-cycle frequency and power
    make test     # pytest, the drawn core's GDS and extraction, then signoff run on every configuration in signoff/

`.ci/run` installs what the tests use and runs `make test`. Outside CI, `make crossings` runs the crossings of the specification's ranges that no locked corner covers, `make sweeps` the model's sweeps at tt, and `make pictures` the datasheet's plots.

The design's failures and their fixes are in doc/failures.rst, and the design review's findings with the testbench or test that covers each are in doc/design_review.rst.
