# camadsm datasheet

camadsm is a first-order asynchronous delta-sigma modulator for the acquisition channel of a wearable biopotential chip, in SKY130 at 1.8 V. It turns a 0.8 Vpp differential input in a 1 kHz band into a pulse-width-modulated output with no clock, and a decimating demodulator in SystemVerilog turns the duty cycle into 16-bit code at 8 kS/s. The modulator draws 9.3 uW at the typical corner, its 500 nA reference included, and the demodulator about 1.7 to 2.5 mW at its 32.768 MHz clock.

```
                 ibias (500 nA)
                   |
              +----------+   vbn_gm vbp_gm vbn_cmfb vcm vbn_comp   vbp_dac vbn_dac
              | adsm_bias|----------------------------------------------------+
              +----------+                                                    |
   inp ---->+----------+ intp +----------------+ outp ---------+------------> outp ---> adsm_demod ---> code, valid
            | adsm_gm  |--+---| adsm_comparator|--------+      |
   inn ---->+----------+--|-+-|                | outn --|--+---+------------> outn
                     intn | | +----------------+        |  |
                       [adsm_cint]--vss                 v  v
                          | |                      +----------+
                          +-+----------------------| adsm_dac |<---- trim0..2
                                                   +----------+
```

## Operation

A source-degenerated transconductor (adsm_gm) turns V(inp) - V(inn) into a current that charges a MIM integrating capacitor (adsm_cint). A self-biased lvt inverter-pair comparator with switched hysteresis legs (adsm_comparator) toggles outp when V(intp) - V(intn) crosses +V_H and toggles it back at -V_H. While outp is high the DAC (adsm_dac) sinks I_DAC from intp and sources it into intn, and while outp is low it does the opposite. The loop oscillates near 100 kHz at zero input, and the input moves the duty cycle. The modulation depth is 2 duty(outp) - 1, +0.8 at a +0.4 V input.

    f_C = I_DAC / (4 C_I V_eff),  V_eff = V_H + I_DAC tau / C_I - q_kick / C_I        v_n = G_m V_IN / I_DAC        f_I = f_C (1 - v_n^2)

The comparator's delay tau adds overshoot to the hysteresis and leaves the duty cycle untouched, and the charge q_kick that its legs kick into the integrator takes some of it back. The hysteresis comes from the strength ratio k of each leg to its inverter, with the input devices in weak inversion, so V_H follows n U_T ln(k) and rises with absolute temperature.

The DAC current is trimmed in 3 bits, I_DAC = (14 + code) x 9.4 nA at tt, a step of 5.9 % of the code-3 current. The code is chosen at 27 C and 1.8 V for each die: the whole modulator runs at full-scale DC inputs of both signs, starting at code 3 and walking outward to the code whose gain depth, half the difference of the signed depths, lies closest to 0.8. The code is then held across supply and temperature. An input offset shifts both signed depths alike and is not trimmed as gain.

The depth is G_m / I_DAC at the held code, so I_DAC is made to follow G_m. G_m is set mostly by the degeneration resistor R_D, and I_DAC is V_X / R_X, where R_X is ten res_high_po segments equal to R_D's and V_X is the gate-source voltage of a long NMOS fed by a copy of the reference, forced across R_X by an lvt follower. The resistor's corner and temperature coefficient then cancel in the ratio, and the NMOS runs a little below its zero-temperature-coefficient current density, so V_X falls slightly with temperature and takes up the pair's own drift. The held code's gain depth moves by 0.0006 and 0.0019 from 27 C and 1.8 V to ss_cold and ff_hot, and by up to 0.0094 at the crossings of the README. The DAC bias mirror is not cascoded, so I_DAC rises by about 0.7 % from 1.7 to 1.9 V at ss and 0 C, and a die at a trim step's edge at 0 C and 1.9 V is estimated to drift about 0.013.

## Blocks

| Cell | Contents | Drawn |
|---|---|---|
| adsm_bias | 500 nA reference diode, long-channel mirrors, a PMOS master of four copies, the vcm replica of the comparator's input stage, and a V_X loop that forces the V_GS of a long NMOS across R_X, ten segments equal to R_D's, whose current of about 300 nA biases the DAC's 32-unit diodes | no |
| adsm_gm | nfet_01v8_lvt pair with 2.6 MOhm of res_high_po between the sources, tails and loads in four-high stacks of 20 um devices, continuous CMFB | no |
| adsm_cint | 2.1 pF floating and 2 x 2.0 pF grounded cap_mim_m3_1, 3.1 pF differential | no |
| adsm_comparator | lvt inverter pair with switched legs at ten times the inverter's strength, tail from its own output, two matched output paths | yes |
| adsm_dac | 14 always-on and 1 + 2 + 4 trimmed units each way, two-device stacks of 20 um, four lvt steering switches | yes |

cells/adsm.spice joins the leaves, and the testbenches include it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | differential input, 1.0 V common mode, 0.8 Vpp differential full scale |
| ibias | input | 500 nA reference current into the IP |
| trim0, trim1, trim2 | input | DAC trim code, binary, CMOS levels, static |
| outp, outn | output | complementary PWM, for 100 fF each |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.7 | 1.8 | 1.9 | V |
| Temperature | 0 | 27 | 70 | C |
| Input common mode | | 1.0 | | V |
| Differential input | -0.4 | | 0.4 | V |
| Reference current into ibias | | 500 | | nA |
| Load on outp and outn | | 100 | | fF |

The corners are tt (1.8 V, 27 C), ss_cold (ss devices, 1.7 V, 0 C, high resistors and capacitors) and ff_hot (ff devices, 1.9 V, 70 C, low resistors and capacitors).

## Electrical characteristics

Min and Max are the worst of tt, ss_cold and ff_hot, and Typ is tt. Every figure is from the CI run on commit 68bbe10 (`.ci/run` on a clean clone, every locked row met), unless its row names another run. "Core extracted" is the whole modulator with the drawn comparator and DAC from their extracted netlists and the other blocks from their schematics with junction areas and estimated wire loads. The loop's devices are silent in transient, so the loop's SNDR holds no circuit noise, and the model's SNDR holds the transconductor's noise as an estimate from .noise.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Modulation depth at +-0.4 V, after trim | 0.795 | 0.808 | 0.822 | | core extracted |
| Modulation depth over 10 mismatch samples at each corner | 0.770 | | 0.826 | | core extracted |
| Drift of the held code's gain depth from 27 C and 1.8 V | 0 | 0 | +0.0019 | | core extracted |
| Limit-cycle frequency at zero input | 87.0 | 99.7 | 113.4 | kHz | core extracted |
| Carrier at full scale, 312.5 Hz sine, mean | | 67.8 | | kHz | model at tt, demodulator testbench |
| Supply power at zero input, reference included | 8.55 | 9.33 | 10.59 | uW | core extracted |
| SNDR, full-scale sine, 1 kHz band, transistors | 72.9 | 82.0 | | dB | core extracted, reltol 1e-4 |
| HD2 and HD3 of that record | | -82.3 and -97.5 | | dBc | core extracted |
| SNDR, full-scale sine, 1 kHz band, with input noise | 73.8 | 78.3 | | dB | model |
| SNDR, the same without input noise | 76.1 | 85.1 | | dB | model |
| Peak SNDR and SNDR at -60 dB of full scale | | 75.8 and 19.9 | | dB | model, `make sweeps` at tt on commit 766ef9a |
| Depth per volt and its deviation from a line over +-0.4 V | | 1.987 and 0.022 % | | 1/V | model, `make sweeps` at tt on commit 766ef9a |
| Start-up after the supply ramp, slowest of four cases | 71.9 | 83.7 | 100.6 | us | core extracted |
| Transconductor G_m | 294.5 | 317.4 | 346.3 | nA/V | schematic |
| Transconductor THD, 0.8 Vpp at 1 kHz | 0.0057 | 0.0144 | 0.0337 | % | schematic |
| Transconductor input noise, 1 Hz to 1 kHz | 33.0 | 36.9 | 40.6 | uVrms | schematic .noise |
| DAC noise referred to the input, steering held in one state | 40.9 | 43.5 | 46.1 | uVrms | schematic .noise |
| CMFB phase margin | 62.1 | 68.5 | 77.7 | deg | schematic |
| V_X | | 0.740 | | V | schematic |
| V_X loop phase margin | 78.7 | 78.7 | 80.8 | deg | schematic |
| Comparator trip points | 95.7 | 100.0 | 107.4 | mV | extracted |
| Comparator trip points over 20 samples at each corner | 90.6 | | 116.6 | mV | extracted |
| Comparator outp to outn skew | 0.2 | 0.6 | 1.2 | ns | extracted |
| Comparator delay, 40 mV/us ramp | 487.4 | 530.5 | 615.2 | ns | extracted |
| Comparator kick into the integrator, DAC switches on its nodes | 7.5 | 8.8 | 10.0 | mV | extracted |
| Comparator current from its own supply | 0.365 | 0.406 | 0.528 | uA | extracted |
| Comparator power, its tail line and vcm replica in adsm_bias included | 0.92 | 1.09 | 1.42 | uW | extracted |
| I_DAC at code 3 | 147.9 | 156.9 | 168.4 | nA | extracted |
| DAC trim step | 5.88 | 5.88 | 5.88 | % | extracted |
| Model against transistors, zero-input frequency | | 0.76 | 0.76 | % | model |
| Model's noiseless SNDR minus the loop's | | +3.1 | +4.2 | dB | model and core extracted, open |

The DAC noise is the DAC's units and bias lines into nodes held at the integrator common mode, with the steering held in one state, referred to the input through twice G_m. At full scale the steering spends 90 % of the time in one of its states. The transconductor and the DAC together give 52.6 to 61.4 uVrms.

## Trim

| Corner | Code chosen at 27 C and 1.8 V | I_DAC at that code |
|---|---|---|
| tt | 3 | 156.9 nA |
| ss_cold | 3 | 147.9 nA |
| ff_hot | 3 | 168.4 nA |

Codes 0 to 7 give 129.3 to 193.9 nA at tt (dac testbench, same run). Because I_DAC follows R_D, the resistor corner no longer moves the code, and the passive crossings choose codes 3 and 4 (see the README for every crossing and the run that made it).

## Demodulator

adsm_demod samples outp on a 32.768 MHz clock through a two-stage synchroniser, takes it as +1 or -1, and decimates it by 4096 in a third-order CIC filter with 38-bit integrators at the clock rate and combs at 8 kS/s. The code is bits 37 to 21 of the comb output, saturated to -32768 and +32767 at depths of -1 and +1, because a constant +1 gives +2^36, one more than 37 bits hold. The filter droops by 0.7 dB at 1 kHz and has its nulls at multiples of 8 kHz.

| Port | Direction | Function |
|---|---|---|
| clk | input | 32.768 MHz |
| rst_n | input | asynchronous reset, active low, released through two flip-flops |
| pwm | input | outp of the modulator, asynchronous to clk |
| code[15:0] | output | signed depth, two's complement, saturated |
| valid | output | one clk cycle high for each new code, 8 kS/s |

Each value added to the first integrator is pwm as sampled two clk edges earlier. A code appears four clk cycles after its decimation sample, with valid high for that cycle. The first three codes after reset hold the filter's start-up and are not valid data.

| Figure | Value | Source |
|---|---|---|
| Codes that differ from the reference decimator (sine, held high, held low) | 0 | register-transfer logic in Icarus, model's outp at tt |
| Decoded SNDR and its baseline | 67.5 and 65.6 dB | the same run, baseline from the model's PWM SNDR of 79.9 dB and a 67.8 kHz mean carrier |
| Unknown output bits after a mid-record reset | 0 | Icarus |
| Routing and antenna violations | 0 | stock OpenROAD flow, sky130hd |
| Worst setup and hold slack, ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate | 4.386 and 0.148 ns | the same flow |
| Cells and area, without taps and fill | 2492 and 24879 um2 | the same flow |
| Power at 32.768 MHz, the flow's default activity | 1.70 mW slow, 2.47 mW fast | the same flow |

The clock's time quantisation limits the decode. Its in-band power is 4 B f T^2 / 3 for the band B, the mean carrier f and the clock period T, so the decoded SNDR lies near 65 dB at 32.768 MHz whatever the modulator gives above it. The flow's figures are from the CI run on commit 68bbe10, which took 538 s for the flow.

The demodulator's power belongs to the digital supply and is not in the modulator's budget, but it is not small beside it. At 32.768 MHz the flow's default activity gives 1.70 mW at the slow corner and 2.47 mW at the fast one, about 180 to 270 times the modulator's 9.3 uW at tt. A channel that needs the modulator's power budget must clock the demodulator slower or share it among channels.

## Behavioural model

model/adsm.va is the loop in Verilog-A for OpenVAF, continuous in time, with every state on a node. v is the differential integrator voltage, s the comparator's regenerative state, y its output stage and d the DAC's steering.

    C_I dv/dt = I_os + G_m (x + a2 x^2 - a3 x^3) - G_out v - I_DAC d - (q_kick / 2) dd/dt - (C_sw / 2) v |dd/dt|,    x = V(inp) - V(inn) + v_noise
    tau ds/dt = tanh(g s + w) - s,    w = w_f (v - (V_H,rise - V_H,fall) / 2) / ((V_H,rise + V_H,fall) / 2)
    tau_out dy/dt = tanh(s / 0.05) - y,    d = tanh(y / 0.05),    outp = vdd (1 + d) / 2

w_f = g m - atanh(m) with m = sqrt(1 - 1/g) is the drive at which the low branch of s folds, so the trip points lie exactly at +V_H,rise and -V_H,fall. The regenerative stage gives the part of the comparator's delay that falls with overdrive, and the output stage adds tau_out ln 2. A start term in w holds the state off its metastable point for the first 20 ns, and the model's decks start with uic.

Each edge has its own g, tau and tau_out. While outp is low the rising edge's g and tau are in force, and while it is high the falling edge's. tau_out follows the sign of s, so it changes with the edge that is under way. The kick is a line in the slope ahead of each edge, with the rising edge's slope (I + I_DAC) / C_I and the falling edge's (I_DAC - I) / C_I, where I is the transconductor's current. q_kick is the mean of the two edges' lines, because a charge that depended on the edge would not return on the next edge and would pump a current into the integrator that the transistor loop does not show (doc/failures.rst, kick taken edge by edge).

The DAC's source and sink common nodes follow the integrator side they feed and cross to the other side at every toggle, which moves C_sw v of charge toward the new side. That charge does not return when the two edges leave from unequal levels, so it acts as a leak at the toggle rate that shrinks toward full scale and gives an expansive third harmonic (doc/failures.rst, charge carried across by the DAC's common nodes). The model takes |dd/dt| as dd/dt times the sign of s, which has already turned when d moves.

The model testbench (`python3 -m adsm.model`) takes every parameter from block simulations at its own corner, searches the trim as loop_dc does, and runs the transistor loop at zero input at the chosen code. The transconductor and the comparator are then simulated with the integrator nodes at that run's integrator_cm_v.

| Parameter | Printed as | Block simulation |
|---|---|---|
| I_os, G_m, a2, a3 | gm_offset_mv, gm_na_per_v, a2, a3 | DC sweep of adsm_gm from -0.4 to +0.4 V with its outputs held at integrator_cm_v, fit of offset, linear, square and cube terms |
| G_out | rout_diff_mohm (1 / G_out) | the same fixture at zero input, held output difference swept from -150 to +150 mV, slope of the differential current |
| C_I | c_eff_pf | adsm_cint with the transconductor, the comparator and the DAC switches on its nodes, slopes of a 40 nA differential ramp |
| I_DAC | idac_na | the DAC testbench at the chosen code, integrator nodes at the loop's common mode |
| C_sw | dac_switched_ff | the DAC at the chosen code with its integrator nodes held at ±100 mV, steering toggled at the transistor loop's zero-input frequency against held high and held low, extra conductance over twice the frequency |
| V_H,rise, V_H,fall | vh_rise_mv, vh_fall_mv | comparator fixture, 8 nA ramp, common mode held at integrator_cm_v |
| q_kick lines | kick_rise_intercept_mv, kick_rise_mv_per_v_per_us and the fall pair (charge = C_I kick) | comparator fixture, line through the four ramps' kicks of each edge after C_sw times the difference at the edge is taken off |
| g, tau, tau_out of each edge | regeneration_gain_rise, regeneration_tau_rise_ns, output_tau_rise_ns and the fall set | comparator fixture, ramps of 32, 80, 160 and 288 nA, each edge fitted to its own delays |
| v_noise | noise_flicker_v2, noise_white_v2_per_hz | .noise of the gm_noise fixture, fitted to A / f + B, played as a PWL with a 1 us step |

The comparator fixture loads the integrator nodes with adsm_cint and with the DAC, whose switches sit on intp and intn and whose current sources have their gates at the rails (vbp_dac at vdd, vbn_dac at vss). The switches' coupling and channel charge are then part of the kick, while the DAC current does not swamp the ramp. vcm and vbn_comp come from adsm_bias. regeneration_gain, regeneration_tau_ns and output_tau_ns are still printed, from one fit over both edges.

The noise is an estimate from the small-signal density, because the devices are silent in transient. The seed is SIGNOFF_SEED, or 1 where signoff sets none. sndr_db is taken over 16 cycles of a full-scale 312.5 Hz sine, and sndr_noiseless_db is the same run with the noise source off. hd2_noiseless_dbc and hd3_noiseless_dbc are the power in the three-bin lobes at 2f and 3f of the noiseless record against the signal's lobe, from the same exact spectrum of the edge times. fc_error_pct compares the reciprocal of the median period at zero input, so that one stray pulse in the 300 us transistor run does not move it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db | 78.3 | 73.8 | 75.3 |
| sndr_noiseless_db | 85.1 | 76.1 | 77.0 |
| hd2_noiseless_dbc | -98.5 | -95.7 | -79.4 |
| hd3_noiseless_dbc | -85.3 | -76.2 | -81.0 |
| fc_error_pct | 0.76 | 0.02 | 0.73 |
| Code | 3 | 3 | 3 |
| integrator_cm_v (V) | 1.090 | 1.022 | 1.143 |
| G_m (nA/V) | 317.5 | 294.5 | 346.7 |
| a3 (1/V^2) | 3.69e-03 | -5.10e-04 | 8.39e-03 |
| a2 (1/V) | -1.2e-09 | -8.5e-10 | -3.1e-10 |
| 1 / G_out (MOhm) | 221.6 | 214.7 | 228.5 |
| C_I (pF) | 3.25 | 3.64 | 2.89 |
| I_DAC (nA) | 156.9 | 147.9 | 168.3 |
| C_sw (fF) | 41.9 | 29.4 | 48.0 |
| V_H,rise and V_H,fall (mV) | 100.0 and 100.0 | 96.0 and 95.9 | 107.2 and 107.7 |
| Kick, rising edge (mV, and mV per V/us) | 3.97 and 8.4 | 3.44 and 9.9 | 4.84 and -7.7 |
| Kick, falling edge (mV, and mV per V/us) | 5.41 and 29.7 | 5.22 and 30.0 | 5.92 and 27.8 |
| Rising edge tau and tau_out (ns), g | 1.2 and 538, 1.25 | 1.7 and 716, 1.25 | 1.6 and 437, 2 |
| Falling edge tau and tau_out (ns), g | 1.7 and 559, 1.25 | 1.9 and 609, 1.25 | 2.7 and 476, 1.25 |
| Noise, 1 Hz to 1 kHz (uVrms) | 36.9 | 40.6 | 33.0 |

The figures are from the model testbench in the CI run on commit 68bbe10. The even term a2 is nil because the schematic's pair has no mismatch in these runs.

In the same CI run loop_sine read the transistor loop at 82.0, 77.7 and 72.9 dB at tt, ss_cold and ff_hot (code 3 at each, HD2 -82.3, -85.3 and -75.8 dBc, HD3 -97.5, -78.6 and -76.0 dBc, reltol 1e-4 and a 200 ns step), and the model's noiseless record of the same corner and code 3.1 dB above the loop at tt, 1.5 dB below it at ss_cold and 4.2 dB above it at ff_hot. The DAC's switched charge closed an 11 dB gap at ss_cold, where the loop's third harmonic is expansive. The model still has no source for the loop's second harmonic, which sets the loop's SNDR at tt and ff_hot, so the model_against_loop row is open at those corners after three recorded attempts (doc/failures.rst). loop_sine characterises the model at its own corner and code beside the transistor sine, and prints the loop's hd2_dbc and hd3_dbc, the model's model_sndr_noiseless_db, model_hd2_dbc and model_hd3_dbc, and model_minus_loop_db, which that row holds at most 3 dB at every corner. Both records above 85 dB count as a difference of 0.

## Curves

![Depth and frequency against DC input, model at tt](depth_frequency_tt.png)

![SNDR against input amplitude, model at tt](sndr_amplitude_tt.png)

![Spectrum of the PWM output at tt](spectrum_tt.png)

![Start-up at tt](startup_tt.png)

The first two plots are from `make sweeps` on commit 766ef9a, with the model of that commit, and the other two from the CI run on commit 68bbe10, all drawn by `python3 -m adsm.plots` (`make pictures`). The SNDR falls by 6 dB for every 6 dB of amplitude, so the dynamic range, to 0 dB SNDR, is about 80 dB by extrapolation.

## Layout

The drawn core is the comparator and the DAC with its trim units, drawn by layout/core.py. Each polarity's 21 unit current sources sit in one row in common centroid with a dummy at each end, and each group's middle nodes are tied across the row so that the units of a group are exactly parallel. The comparator's halves are mirror images about the cell's axis, and outp and outn run on mirrored tracks of equal length.

| Cell | Area | DRC | LVS |
|---|---|---|---|
| adsm_comparator | 6926 um2 | no error in KLayout's and Magic's decks | match |
| adsm_dac | 13083 um2 | no error in KLayout's and Magic's decks | match |

![DAC](adsm_dac.png)

![Comparator](adsm_comparator.png)

The pictures are drawn by layout/picture.py from the GDS of `make layout`. The DAC that the loop simulates is Magic's extraction with each unit group merged back into one instance and every extracted capacitor kept.

## Against the back-gated design

The technique comes from "Asynchronous delta-sigma modulator in 28 nm FDSOI technology" (V. Kledrowetz, L. Fucik, R. Prokop, J. Haze, Engineering Science and Technology, an International Journal, 2024), which lowers its comparator's thresholds with an FD-SOI back gate at 1 V. SKY130 has no back gate, so camadsm's comparator uses nfet_01v8_lvt and pfet_01v8_lvt at 1.8 V, with its current capped so that its input devices work in weak inversion.

| Figure | camadsm, tt | Back-gated design, its Tables 1, 2 and 5 |
|---|---|---|
| Supply | 1.8 V | 1 V |
| Comparator power | 1.09 uW, its tail line and vcm replica included (extracted) | 0.17 uW at 100 kHz |
| Comparator delay | 531 ns at a 40 mV/us ramp (extracted) | about 3 ns for a 100 mV overdrive into 1 pF |
| Hysteresis over corners | 95.7 to 107.4 mV (extracted) | 83.4 to 121.6 mV over process, supply and temperature |
| Hysteresis over mismatch | 90.6 to 116.6 mV, 20 samples at each corner (extracted) | 8.76 mV input offset, one sigma |
| Comparator area | 6926 um2 drawn | 528 um2 |
| Transconductor power | not run on its own; 9.3 uW for the whole modulator | 3.7 uW |
| Transconductor THD | 0.014 % at 0.8 Vpp (schematic) | 0.047 % at 1 Vpp |
| Transconductor noise | 36.9 uVrms, 1 Hz to 1 kHz (schematic) | 256 uVrms, 100 Hz to 10 kHz |
| Transconductor offset | 2.1 to 2.3 mV, one sigma over 20 samples at tt (schematic, runs on a copy of commit 64fa6a9 with the same transconductor) | 5.2 mV, one sigma |
| Total power | 9.3 uW | 4.1 uW |

The lvt comparator costs about six times the back-gated comparator's power, because it must run from 1.8 V and its current is capped in weak inversion so that its hysteresis follows absolute temperature alone. Its delay is about 170 times longer, which adds about 25 mV of overshoot at 100 kHz, and the integrating capacitor was made smaller to keep the limit cycle near 100 kHz. Its hysteresis spreads less over the corners than the back-gated design's, but its input devices had to be doubled in area to hold the mismatch spread inside 80 to 120 mV at the hot corner, and it is drawn 13 times larger. The resistor-degenerated transconductor is more linear and quieter in its narrower band, but it makes G_m follow the poly corners (-7 % at ss_cold, +9 % at ff_hot), which the DAC current drawn from a copy of R_D takes up, so the trim picks code 3 at every corner, and its 2.6 MOhm of res_high_po and its long stacked current sources are large. The transconductor is not drawn, so its area is not compared.
