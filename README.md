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

## Operation

A positive V(inp) - V(inn) raises V(intp) - V(intn). outp rises when V(intp) - V(intn) crosses +V_H and falls at -V_H. While outp is high the DAC sinks I_DAC from intp and sources it into intn, and while outp is low it does the opposite. The modulation depth is 2 duty(outp) - 1, which is +0.8 at a +0.4 V input and -0.8 at -0.4 V.

    f_C = I_DAC / (4 C_I V_eff),  V_eff = V_H + I_DAC tau / C_I - q_kick / C_I        v_n = G_m V_IN / I_DAC        f_I = f_C (1 - v_n^2)

| Quantity | Value at tt | Set by |
|---|---|---|
| Hysteresis V_H | 102 mV | leg-to-inverter strength ratio of the comparator, weak inversion |
| Comparator delay tau | 297 ns | comparator current, 0.41 uA |
| C_I | 3.5 pF differential | 2.5 pF floating plus 2.0 pF from each node to vss, cap_mim_m3_1 |
| I_DAC at code 3 | 159.7 nA | 17 units of 9.4 nA from a 150 nA bias leg |
| G_m | 318 nA/V | 2.6 MOhm of res_high_po between the sources of an lvt pair |
| f_C | 98.8 kHz | I_DAC / (4 C_I V_eff) |
| Integrator common mode vcm | 1.10 V | replica of the comparator's input stage |

The trim code is chosen at 27 C and 1.8 V for each process corner and each die, and then held across supply and temperature. The search runs the whole modulator at full-scale DC inputs of both signs, starts at code 3 and walks outward to the code whose gain depth (half the difference of the signed depths) lies closest to 0.8. An input offset shifts both depths alike and so is not trimmed as gain. I_DAC = (14 + code) x 9.4 nA, a step of 5.9 % of the code-3 value.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 to 70 C |
| inp, inn | input | differential input, 1.0 V common mode, 0.8 Vpp differential full scale |
| ibias | input | 500 nA reference current into the IP |
| trim0, trim1, trim2 | input | DAC trim code, binary, CMOS levels, static |
| outp, outn | output | complementary PWM, 100 fF each |

## Results

Every figure below is from `signoff run signoff/camadsm.toml` on commit 63d704c (2026-12-22), with every block on transistors as a schematic with junction areas and estimated wire loads. No layout is drawn yet, so nothing here is extracted, and the behavioural model is not built yet. Devices are silent in transient, so the SNDR holds no circuit noise.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, worst of samples at tt |
|---|---|---|---|---|---|
| Modulation depth after trim | 0.74 to 0.86 | 0.797 | 0.842 | 0.771 | 0.783 to 0.826 (10) |
| Limit-cycle frequency after trim | 65 to 160 kHz | 98.8 | 78.6 | 120.9 | |
| Trim code chosen | | 3 | 2 | 4 | |
| SNDR, full-scale 312.5 Hz sine, 1 kHz band | at least 56 dB | 78.8 | 73.0 | 71.8 | |
| Power at zero input | at most 15 uW (tt) | 5.90 | 5.27 | 6.64 | |
| Start-up settling | at most 200 us | 80.5 | 92.1 | 79.2 | |
| Transconductor input noise, 1 Hz to 1 kHz | at most 150 uVrms | 58.7 | 65.1 | 51.8 | |
| Transconductor THD, 0.8 Vpp at 1 kHz | at most 0.1 % | 0.0071 | 0.0137 | 0.0272 | 0.0082 (10) |
| Transconductor G_m | | 318 nA/V | 295 nA/V | 348 nA/V | |
| CMFB phase margin | at least 45 deg | 66.1 | 72.9 | 61.5 | |
| Comparator trip point, rising | 80 to 120 mV | 101.9 | 100.9 | 106.1 | 95.5 to 114.9 (20) |
| Comparator trip point, falling | 80 to 120 mV | 102.1 | 100.9 | 106.5 | 92.5 to 112.8 (20) |
| Comparator outp to outn skew | at most 5 ns | 0.2 | 0.3 | 0.2 | 0.3 (20) |
| DAC trim step | 5 to 7 % | 5.88 | 5.88 | 5.88 | |

The SNDR of the whole loop is limited by the simulator's tolerance, not by the circuit. The loop decks run at reltol 4e-4. Copies of the tt sine deck run outside CI read 77.7 dB at 4e-4 and 85.0 dB at 2e-4 with the 200 ns step, and the 250 Hz sine of an earlier commit read 91.9 dB at 1e-4 with a 100 ns step (doc/failures.rst). Rows still open are listed in signoff/pending, which CI prints.

The supply crossings were run once outside CI with `signoff sim signoff/camadsm.toml BENCH --corner C --at vdd=V --samples 0` on the same commit, ss_cold at 1.9 V and ff_hot at 1.7 V. Every row held there.

| Testbench | ss_cold at 1.9 V | ff_hot at 1.7 V |
|---|---|---|
| loop_dc | code 2, depth 0.838, 79.1 kHz | code 4, depth 0.774, 120.9 kHz |
| comparator, trip points | 101.1 and 101.3 mV | 106.1 and 106.3 mV |
| gm_thd | 0.0138 % | 0.0273 % |
| gm_noise | 65.2 uVrms | 51.7 uVrms |
| cmfb | 72.1 deg | 61.7 deg |
| startup | 91.7 us | 79.5 us |

The crossings of passives against transistors were run the same way from a scratch configuration that adds two corners to the locked ones: ss devices at 1.7 V and 0 C with low resistors and capacitors, and ff devices at 1.9 V and 70 C with high resistors and capacitors. Every row held, but the trim range is used up there, so these crossings leave no code for mismatch on top.

| Testbench | ss, 0 C, 1.7 V, low R and C | ff, 70 C, 1.9 V, high R and C |
|---|---|---|
| loop_dc | code 7, depth 0.840, 123.9 kHz | code 0, depth 0.756, 77.0 kHz |
| gm_thd | 0.0237 %, 387 nA/V | 0.0016 %, 265 nA/V |
| comparator, trip points | 101.1 and 101.1 mV | 105.9 and 106.3 mV |
| cmfb | 69.1 deg | 66.4 deg |

![Spectrum of the PWM output at tt](doc/spectrum_tt.png)

![Start-up at tt](doc/startup_tt.png)

Both plots are generated by `python3 -m adsm.plots build/signoff/camadsm doc` from the same run.

## Behavioural model

model/adsm.va is the loop in Verilog-A for OpenVAF, continuous in time, with every state on a node. v is the differential integrator voltage, s the comparator's regenerative state, y its output stage and d the DAC's steering.

    C_I dv/dt = G_m (x - a3 x^3) - I_DAC d - (q_kick / 2) dd/dt,    x = V(inp) - V(inn) + v_noise
    tau ds/dt = tanh(g s + w) - s,    w = w_f (v - (V_H,rise - V_H,fall) / 2) / ((V_H,rise + V_H,fall) / 2)
    tau_out dy/dt = tanh(s / 0.05) - y,    d = tanh(y / 0.05),    outp = vdd (1 + d) / 2

w_f = g m - atanh(m) with m = sqrt(1 - 1/g) is the drive at which the low branch of s folds, so the trip points lie exactly at +V_H,rise and -V_H,fall. The regenerative stage gives the part of the comparator's delay that falls with overdrive, and the output stage adds tau_out ln 2. A start term in w holds the state off its metastable point for the first 20 ns, and the model's decks start with uic.

The model testbench (`python3 -m adsm.model`) takes every parameter from block simulations at its own corner, searches the trim as loop_dc does, and runs the transistor loop at zero input at the chosen code.

| Parameter | Printed as | Block simulation |
|---|---|---|
| G_m, a3 | gm_na_per_v, a3 | DC sweep of adsm_gm from -0.4 to +0.4 V with its outputs held at vcm, cubic fit |
| C_I | c_eff_pf | adsm_cint with the transconductor, the comparator and the DAC switches on its nodes, slopes of a 40 nA differential ramp |
| I_DAC | idac_na | the DAC testbench at the chosen code, integrator nodes at the loop's common mode |
| V_H,rise, V_H,fall | vh_rise_mv, vh_fall_mv | comparator fixture, 8 nA ramp, common mode held at the loop's integrator_cm_v |
| q_kick | kick_mv (q_kick = C_I kick) | comparator fixture, mean over every edge of the delay runs |
| g, tau, tau_out | regeneration_gain, regeneration_tau_ns, output_tau_ns | comparator fixture, ramps of 32, 80, 160 and 288 nA, fitted to the delays |
| v_noise | noise_flicker_v2, noise_white_v2_per_hz | .noise of the gm_noise fixture, fitted to A / f + B, played as a PWL with a 1 us step |

The noise is an estimate from the small-signal density, because the devices are silent in transient. The seed is SIGNOFF_SEED, or 1 where signoff sets none. sndr_db is taken over 16 cycles of a full-scale 312.5 Hz sine, and sndr_noiseless_db is the same run with the noise source off. fc_error_pct compares the reciprocal of the median period at zero input, so that one stray pulse in the 300 us transistor run does not move it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db | 75.9 | 78.4 | 69.6 |
| sndr_noiseless_db | 77.2 | 90.3 | 69.6 |
| fc_error_pct | 0.02 | 0.22 | 0.06 |
| Code | 3 | 3 | 5 |
| G_m (nA/V) | 317.5 | 294.5 | 346.7 |
| a3 (1/V^2) | 3.69e-03 | -5.24e-04 | 8.44e-03 |
| C_I (pF) | 3.651 | 4.084 | 3.242 |
| I_DAC (nA) | 155.7 | 152.1 | 174.7 |
| V_H,rise and V_H,fall (mV) | 99.5 and 99.3 | 95.6 and 95.3 | 106.4 and 107.0 |
| Kick (mV) | 5.47 | 4.70 | 6.40 |
| tau and tau_out (ns), g | 2.5 and 510, 1.25 | 2.4 and 645, 1.25 | 2.6 and 406, 1.25 |
| Noise, 1 Hz to 1 kHz (uVrms) | 36.9 | 40.6 | 33.1 |
| CPU time of the testbench (s) | 218 | 242 | 249 |

The figures are from `signoff sim signoff/camadsm.toml model --corner C --samples 0 -j 3` on the working tree of commit 36b218d. The SNDR without noise is held by the cubic term at tt and ff_hot (a3 of 3.7e-3 and 8.4e-3 per V^2 put the third harmonic at -77 and -69 dB), and at tt the DC curve gives 0.014 % THD for a 0.8 Vpp sine, against the 0.0071 % that gm_thd read at 1 kHz in the run above. The difference is not explained yet.

## Blocks

| Cell | Contents | Current at tt |
|---|---|---|
| adsm_bias | 500 nA reference diode, long-channel mirrors, the vcm replica and the DAC bias legs | 1.25 uA with the reference |
| adsm_gm | lvt pair with R_D between the sources, 40 um tail and load stacks, continuous CMFB | 1.46 uA |
| adsm_cint | 2.5 pF floating and 2 x 2.0 pF grounded cap_mim_m3_1 | |
| adsm_comparator | lvt inverter pair with switched legs, tail from its own output, two matched output paths | 0.41 uA |
| adsm_dac | 14 always-on and 1 + 2 + 4 trimmed units each way, two-device stacks of 20 um, four lvt steering switches | 0.16 uA |

cells/adsm.spice joins the leaves and is included by the testbenches. Each group of equal DAC units is one instance with m and mult, which keeps the whole-loop transient at 14 to 21 s of CPU time per simulated millisecond (128 MOSFETs). loop_sine took 406 to 573 s per corner in the run above.

## Against the back-gated design

The technique comes from "Asynchronous delta-sigma modulator in 28 nm FDSOI technology" (V. Kledrowetz, L. Fucik, R. Prokop, J. Haze, Engineering Science and Technology, an International Journal, 2024), which lowers the comparator's thresholds with a back gate at 1 V. SKY130 has no back gate, so the comparator uses nfet_01v8_lvt and pfet_01v8_lvt at 1.8 V.

| Figure | camadsm, tt, schematic | Back-gated design, its Tables 1, 2 and 5 |
|---|---|---|
| Supply | 1.8 V | 1 V |
| Comparator power | 0.73 uW static | 0.17 uW at 100 kHz |
| Comparator delay | 297 ns | about 3 ns (1 pF load, 100 mV overdrive) |
| Hysteresis | 102 mV | 99 mV |
| Transconductor power | 2.6 uW | 3.7 uW |
| Transconductor THD | 0.0071 % at 0.8 Vpp | 0.047 % at 1 Vpp |
| Total power | 5.9 uW | 4.1 uW |

The lvt comparator costs about four times the back-gated comparator's power, because it must run from 1.8 V and its current is capped in weak inversion to hold the hysteresis over the corners. Its delay is a hundred times longer, which adds 12 mV of overshoot at 100 kHz and was absorbed by a smaller integrating capacitor. The resistor-degenerated transconductor makes G_m follow the poly corners (-7 % at ss_cold, +9 % at ff_hot), which the trim takes up with codes 2 to 4, and its 2.6 MOhm of res_high_po takes ten segments of 258 um.

## Use

The project needs ngspice, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command of this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

    make          # the whole modulator at tt: depth, limit-cycle frequency and power
    make test     # pytest, then signoff run on every configuration in signoff/

`.ci/run` installs what the tests use and runs `make test`. A whole `signoff run` takes about 11 minutes on 8 cores.

The design's failures and their fixes are in doc/failures.rst, and the design review's findings with the testbench or test that covers each are in doc/design_review.rst.
