# camadsm datasheet

camadsm is a first-order asynchronous delta-sigma modulator for the acquisition channel of a wearable biopotential chip, in SKY130 at 1.8 V. It turns a 0.8 Vpp differential input in a 1 kHz band into a pulse-width-modulated output with no clock, and a decimating demodulator in SystemVerilog turns the duty cycle into 16-bit code at 8 kS/s. The modulator draws 6.31 uW at the typical corner, its 500 nA reference included, 4.09 uW in its low-power mode and under 5 nA in power-down, and the demodulator about 1.7 to 2.5 mW at its 32.768 MHz clock.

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
   pd, lp ----> adsm_bias, adsm_gm (pd alone to adsm_comparator and adsm_dac)
```

## Operation

A source-degenerated transconductor (adsm_gm) turns V(inp) - V(inn) into a current that charges a MIM integrating capacitor (adsm_cint). A self-biased lvt inverter-pair comparator with switched hysteresis legs (adsm_comparator) toggles outp when V(intp) - V(intn) crosses +V_H and toggles it back at -V_H. While outp is high the DAC (adsm_dac) sinks I_DAC from intp and sources it into intn, and while outp is low it does the opposite. The loop oscillates near 100 kHz at zero input, and the input moves the duty cycle. The modulation depth is 2 duty(outp) - 1, +0.8 at a +0.4 V input.

    f_C = I_DAC / (4 C_I V_eff),  V_eff = V_H + I_DAC tau / C_I - q_kick / C_I        v_n = G_m V_IN / I_DAC        f_I = f_C (1 - v_n^2)

The comparator's delay tau adds overshoot to the hysteresis and leaves the duty cycle untouched, and the charge q_kick that its legs kick into the integrator takes some of it back. The hysteresis comes from the strength ratio k of each leg to its inverter, with the input devices in weak inversion, so V_H follows n U_T ln(k) and rises with absolute temperature.

The DAC current is trimmed in 3 bits, I_DAC = (14 + code) x 9.4 nA at tt, a step of 5.9 % of the code-3 current. The code is chosen at 27 C and 1.8 V for each die: the whole modulator runs at full-scale DC inputs of both signs, starting at code 3 and walking outward to the code whose gain depth, half the difference of the signed depths, lies closest to 0.8. The code is then held across supply and temperature. An input offset shifts both signed depths alike and is not trimmed as gain.

The depth is G_m / I_DAC at the held code, so I_DAC is made to follow G_m. G_m is set mostly by the degeneration resistor R_D, and I_DAC is V_X / R_X, where R_X is nineteen res_high_po segments of R_D's geometry and V_X is the gate-source voltage of a long NMOS fed by an eighth of the reference, forced across R_X by an lvt follower. The resistor's corner and temperature coefficient then cancel in the ratio, and the NMOS runs a little below its zero-temperature-coefficient current density, so V_X falls slightly with temperature and takes up the pair's own drift. I_X, about 150 nA, flows through an lvt PMOS diode whose cascoded copy feeds the DAC's NMOS diode, and a cascoded NMOS copy feeds the PMOS diode, whose drain is held near the units' drain voltage. I_DAC then moves by at most 0.19 % from 1.7 to 1.9 V at any corner.

The bias draws no standing current for start-up. Two aids pull vbp_gm down and vbn_dac up while a weak copy of their line charges a detector node, and once that node reaches vdd they carry only leakage. Recovery from a supply dip is slower than a cold start, because the detector nodes re-arm only in part (150.9 us after a 20 us dip to 0.9 V at ss_cold, full scale, in a review run outside CI).

## Blocks

| Cell | Contents | Drawn |
|---|---|---|
| adsm_bias | 500 nA reference diode, long-channel mirrors from a PMOS master of about 100 nA, the vcm replica of the comparator's input stage, a V_X loop that forces the V_GS of a long NMOS across R_X (nineteen segments of R_D's geometry), cascoded copies of I_X into the DAC's 16-unit diodes, two start-up aids, the power-down switches, and for lp a second PMOS master diode and a second 16-unit DAC diode, each equal to the first | no |
| adsm_gm | nfet_01v8_lvt pair with 2.6 MOhm of res_high_po between the sources, tails and loads in four-high stacks of 20 um devices, continuous CMFB, for lp each tail in two equal stacks and a second degeneration string of ten segments behind two bypasses, and in power-down a switch from intp to intn | no |
| adsm_cint | 2.1 pF floating and 2 x 2.0 pF grounded cap_mim_m3_1, 3.1 pF differential | no |
| adsm_comparator | lvt inverter pair with switched legs at ten times the inverter's strength, tail from its own output, two matched output paths, pull-ups of top, its PMOS bias and the second-stage node in power-down | yes |
| adsm_dac | 14 always-on and 1 + 2 + 4 trimmed units each way, two-device stacks of 20 um, four lvt steering switches drawn as a mirror image about their own axis, gate lines pulled to their off rails in power-down | yes |

cells/adsm.spice joins the leaves, and the testbenches include it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | differential input, 1.0 V common mode, 0.8 Vpp differential full scale |
| ibias | input | 500 nA reference current into the IP |
| trim0, trim1, trim2 | input | DAC trim code, binary, CMOS levels, static |
| pd | input | power-down, active high, CMOS levels, may change at any time: every internal current off, the reference sunk to vss inside the IP, outp low and outn high |
| lp | input | low-power mode, active high, CMOS levels, may change at any time: the currents after the reference and V_X branches halved, G_m and I_DAC halved, the same trim code |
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

Min and Max are the worst of tt, ss_cold and ff_hot, and Typ is tt. Every figure in this section is from the CI run on commit 2d3e3c4 that the README names (`.ci/run` on a clean clone, every row met except the model against the loop at ss_cold), unless its row names another run. "Core extracted" is the whole modulator with the drawn comparator and DAC from their extracted netlists and the other blocks from their schematics with junction areas and estimated wire loads. The loop's devices are silent in transient, so the loop's SNDR holds no circuit noise, and the model's SNDR holds the transconductor's noise as an estimate from .noise and leaves out the DAC's.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Modulation depth at +-0.4 V, after trim | 0.781 | 0.781 | 0.818 | | core extracted |
| Modulation depth over 10 mismatch samples at each corner | 0.775 | | 0.831 | | core extracted |
| Drift of the held code's gain depth from 27 C and 1.8 V | -0.0020 | 0 | +0.0026 | | core extracted |
| Limit-cycle frequency at zero input | 83.6 | 101.7 | 116.3 | kHz | core extracted |
| Carrier at full scale, 312.5 Hz sine, mean | | 71.1 | | kHz | model at tt, demodulator testbench |
| Supply power at zero input, reference included | 5.70 | 6.31 | 7.10 | uW | core extracted |
| SNDR, full-scale sine, 1 kHz band, transistors | 75.2 | 83.8 | | dB | core extracted, reltol 2.5e-5 |
| HD2 and HD3 of that record | | -101.1 and -83.1 | | dBc | core extracted |
| SNDR, full-scale sine, 1 kHz band, with the transconductor's noise | 72.9 | 79.2 | | dB | model |
| SNDR, the same without input noise | 73.6 | 83.9 | | dB | model |
| Peak SNDR and SNDR at -60 dB of full scale | | 75.8 and 19.9 | | dB | model, `make sweeps` at tt on commit 766ef9a |
| Depth per volt and its deviation from a line over +-0.4 V | | 1.987 and 0.022 % | | 1/V | model, `make sweeps` at tt on commit 766ef9a |
| Start-up after the supply ramp, slowest of four cases | 75.6 | 90.1 | 95.9 | us | core extracted |
| V_X and vbp_dac within 1 % after the supply ramp | | 39.1 and 66.0 | 43.2 and 70.4 | us | core extracted |
| Transconductor G_m | 293.0 | 316.0 | 345.1 | nA/V | schematic |
| Transconductor THD, 0.8 Vpp at 1 kHz | 0.0211 | 0.0261 | 0.0419 | % | schematic |
| Transconductor input noise, 1 Hz to 1 kHz | 32.3 | 35.8 | 39.1 | uVrms | schematic .noise |
| DAC noise referred to the input, steering held in one state | 55.9 | 59.4 | 62.9 | uVrms | schematic .noise |
| CMFB phase margin | 62.6 | 66.5 | 73.0 | deg | schematic |
| V_X | 0.712 | 0.739 | 0.763 | V | schematic |
| V_X loop phase margin | 69.0 | 69.2 | 69.6 | deg | schematic |
| I_DAC change from 1.7 to 1.9 V at code 3 | +0.14 | +0.19 | +0.19 | % | extracted DAC, schematic bias |
| Comparator trip points | 95.7 | 100.0 and 100.2 | 107.3 | mV | extracted |
| Comparator trip points over 20 samples at each corner | 88.3 | | 115.4 | mV | extracted |
| Comparator outp to outn skew | 0.5 | 0.7 | 0.9 | ns | extracted |
| Comparator delay, 40 mV/us ramp | 519.5 | 549.9 | 643.0 | ns | extracted |
| Comparator kick into the integrator, DAC switches on its nodes | 7.4 | 8.8 | 10.0 | mV | extracted |
| Comparator current from its own supply | 0.365 | 0.406 | 0.465 | uA | extracted |
| Comparator power, its tail line and vcm replica in adsm_bias included | 0.92 | 1.09 | 1.30 | uW | extracted |
| I_DAC at code 3 | 152.1 | 161.8 | 174.3 | nA | extracted |
| DAC trim step | 5.88 | 5.88 | 5.88 | % | extracted |
| Model against transistors, zero-input frequency | | 0.44 | 0.44 | % | model |
| Model's noiseless SNDR minus the loop's | -1.6 | +0.1 | +8.1 | dB | model and core extracted |

The DAC noise is the DAC's units and bias lines into nodes held at the integrator common mode, with the steering held in one state, referred to the input through twice G_m. At full scale the steering spends 90 % of the time in one of its states. The transconductor and the DAC together give 64.8 to 74.6 uVrms. The DAC's diodes of 16 units mirror their own noise into 21 units, twice the ratio of the former 32-unit diodes, which is why the DAC's part rose from 43.5 to 59.1 uVrms at tt.

### Power by leaf

The power testbench (benches/power.sp) gives each leaf its own supply and averages each current over ten periods of the settled loop at zero input and code 3. adsm_cint draws none.

| Leaf | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| adsm_bias, reference excluded | 953 | 878 | 1027 | nA |
| Reference into ibias | 501 | 501 | 501 | nA |
| adsm_gm with its CMFB | 1419 | 1408 | 1429 | nA |
| adsm_comparator, extracted | 476 | 407 | 584 | nA |
| adsm_dac, extracted | 161 | 152 | 173 | nA |
| Total power | 6.32 | 5.69 | 7.06 | uW |

The figures are from the CI run on commit 2d3e3c4. The demodulator, routed on sky130hd, draws 1.70 mW at the slow corner and 2.47 mW at the fast one by the flow's default activity, far above the modulator.

## Trim

| Corner | Code chosen at 27 C and 1.8 V | I_DAC at that code |
|---|---|---|
| tt | 3 | 161.8 nA |
| ss_cold | 2 | 143.2 nA |
| ff_hot | 3 | 174.3 nA |

Codes 0 to 7 give 133.2 to 199.8 nA at tt (dac testbench, same run). Because I_DAC follows R_D, the resistor corner does not move the code. The passive crossings have not been run on this bias (see the README).

## Modes

Two CMOS inputs set the mode, and either may change at any time. Each is fed through 1 kOhm with edges of a few ns in every testbench.

| pd | lp | Mode | Function |
|---|---|---|---|
| 0 | 0 | normal | the limit cycle near 100 kHz, as in Electrical characteristics |
| 0 | 1 | low power | every current after the reference and the V_X branch halved, G_m and I_DAC halved together, the same trim code, the limit cycle near 50 kHz |
| 1 | x | power-down | every internal current off, outp low and outn high |

In power-down the bias sinks the reference at ibias to vss, which takes vbn_gm and every NMOS copy of it to vss, and pulls the PMOS lines to vdd and the NMOS lines to vss. Both start-up aids are held off and their detectors reset, so that they fire again on wake-up. The comparator pulls its tail node, its PMOS bias and its second-stage node to vdd, which puts outp low and outn high with no crossover current in the state inverter. The transconductor shorts intp to intn and pulls both to vss, and the DAC pulls its gate lines to their off rails. The reference's own 500 nA still flows into ibias during power-down and is not counted in the power-down current. The reference must stay on through power-down, or wake-up counts from its return (design review R60).

In lp a second PMOS master diode equal to the first is switched in, so every line copied from vbp_gm halves (the transconductor's loads, the CMFB tails, the comparator's tail line and the vcm replica). A second 16-unit DAC diode equal to the first halves the DAC, while V_X and I_X keep their current. One of the two equal stacks of each transconductor tail is opened at its foot, and bypasses open so that a second degeneration string of ten equal segments comes in series, which halves G_m. G_m / I_DAC and so the depth at the held code stay put to first order. The integrator's common mode falls by about 0.2 V with the halved vcm replica (design review R61). After an lp edge the output is not valid data until the loop has settled (R63). The period in which lp changes and the one after it read far from the steady duty, and after lp falls that second period lasts several normal periods while the integrator's common mode dips and recovers.

Min and Max are the worst of tt, ss_cold and ff_hot, and Typ is tt, from the CI run of commit 2d3e3c4 that the README names.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Power-down current into vdd, reference excluded, normal mode | 0.98 | 0.98 | 2.22 | nA | core extracted, transient |
| Power-down current into vdd, reference excluded, lp | 0.55 | 2.88 | 4.66 | nA | core extracted, transient |
| Power-down current at an operating point with pd high | 0.13 | 0.19 | 3.15 | nA | core extracted |
| Wake-up after pd falls, zero and full scale, normal mode | 54.6 | 73.0 | 111.8 | us | core extracted |
| Wake-up after pd falls, zero and full scale, lp | 94.0 | 94.0 | 155.4 | us | core extracted |
| Depth in lp at the normal mode's code | 0.786 | 0.786 | 0.823 | | core extracted |
| Depth in lp over 10 mismatch samples at tt | 0.784 | | 0.831 | | core extracted |
| Limit-cycle frequency in lp | 43.9 | 53.2 | 60.6 | kHz | core extracted |
| Full-scale carrier in lp, slower sign | 14.4 | 20.5 | 22.0 | kHz | core extracted |
| Full-scale carrier in lp over 10 mismatch samples at tt | 15.6 | | 18.9 | kHz | core extracted |
| Lowest integrator node at full scale in lp | 0.839 | 0.851 | 0.869 | V | core extracted |
| Power in lp, reference included | 3.69 | 4.09 | 4.70 | uW | core extracted |
| Start-up in lp, slowest of three cases | 102.3 | 108.7 | 195.9 | us | core extracted |
| Transconductor input noise in lp, 1 Hz to 1 kHz | 46.2 | 51.2 | 56.0 | uVrms | schematic .noise |
| SNDR in lp, model with noise, full-scale sine | 73.2 | 77.2 | | dB | model |
| Settling of the period after lp rises and after it falls, zero input, tt (the duty at a nonzero input takes longer) | | 46.5 and 56.6 | | us | core extracted |

![Power-down and wake-up at tt](wakeup_tt.png)

![Limit-cycle frequency as lp changes at tt](mode_change_tt.png)

The lp record on the transistors was run once, outside CI, by `signoff sim crossings/camadsm_crossings.toml loop_sine_lp --corner tt --samples 0` on the tree of commit 1af24a0, whose comparator and DAC still had 0.15 um PMOS devices and whose lp halved the DAC lines by a split lvt copy of I_X, since replaced by a second DAC diode. It was not rerun on the final tree. It read 82.3 dB with HD2 at -91.9 dBc and HD3 at -83.2 dBc at code 3, against 84.7 dB for the model's noiseless lp record of the same run, 2.4 dB above the loop. The model's lp SNDR holds the transconductor's noise in lp and leaves out the DAC's, which in lp is 74.2 uVrms referred to the input at tt beside the transconductor's 51.2 uVrms (design review R64).

The demodulator's power from the switching of its own testbench's full-scale sine record (the first 32 codes after the filter's support, Icarus on the routed netlist with the kit's cell models, every pin annotated in OpenROAD) is 924 uW at the slow corner and 1334 uW at the fast one at 32.768 MHz, about half the default-activity figures. It does not change with the modulator's mode, so beside the modulator's 6.31 uW in normal mode and 4.09 uW in lp at tt it stays about 150 and 230 times larger.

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
| Decoded SNDR and its baseline | 66.7 and 65.4 dB | the same run, baseline from the model's PWM SNDR of 79.6 dB and a 71.5 kHz mean carrier |
| Unknown output bits after a mid-record reset | 0 | Icarus |
| Routing and antenna violations | 0 | stock OpenROAD flow, sky130hd |
| Worst setup and hold slack, ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate | 4.386 and 0.148 ns | the same flow |
| Cells and area, without taps and fill | 2492 and 24879 um2 | the same flow |
| Power at 32.768 MHz, the flow's default activity | 1.70 mW slow, 2.47 mW fast | the same flow |

The clock's time quantisation limits the decode. Its in-band power is 4 B f T^2 / 3 for the band B, the mean carrier f and the clock period T, so the decoded SNDR lies near 65 dB at 32.768 MHz whatever the modulator gives above it. The flow's figures are from the CI run on commit 50b3d41, which took 358 s for the flow.

The demodulator's power belongs to the digital supply and is not in the modulator's budget, but it is not small beside it. At 32.768 MHz the flow's default activity gives 1.70 mW at the slow corner and 2.47 mW at the fast one, about 260 to 380 times the modulator's 6.45 uW at tt. A channel that needs the modulator's power budget must clock the demodulator slower or share it among channels.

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
| sndr_db | 77.9 | 72.9 | 75.4 |
| sndr_noiseless_db | 84.0 | 74.7 | 77.4 |
| hd2_noiseless_dbc | -97.5 | -94.0 | -79.4 |
| hd3_noiseless_dbc | -84.2 | -74.7 | -82.0 |
| fc_error_pct | 0.25 | 0.65 | 0.49 |
| Code | 3 | 2 | 3 |
| integrator_cm_v (V) | 1.090 | 1.022 | 1.142 |
| G_m (nA/V) | 317.5 | 294.5 | 346.7 |
| a3 (1/V^2) | 3.69e-03 | -5.10e-04 | 8.39e-03 |
| a2 (1/V) | 5.3e-10 | 5.9e-10 | -2.7e-10 |
| 1 / G_out (MOhm) | 221.5 | 214.7 | 228.4 |
| C_I (pF) | 3.25 | 3.63 | 2.89 |
| I_DAC (nA) | 161.8 | 143.3 | 174.2 |
| C_sw (fF) | 45.3 | 33.8 | 51.7 |
| V_H,rise and V_H,fall (mV) | 100.2 and 100.1 | 96.1 and 96.0 | 107.3 and 107.8 |
| Kick, rising edge (mV, and mV per V/us) | 3.76 and 7.8 | 3.23 and 9.1 | 4.59 and -8.5 |
| Kick, falling edge (mV, and mV per V/us) | 5.25 and 30.0 | 5.05 and 30.1 | 5.72 and 28.0 |
| Rising edge tau and tau_out (ns), g | 1.0 and 553, 1.25 | 1.5 and 728, 1.25 | 1.0 and 451, 2 |
| Falling edge tau and tau_out (ns), g | 1.5 and 572, 1.25 | 1.6 and 623, 1.25 | 2.4 and 490, 1.25 |
| Noise, 1 Hz to 1 kHz (uVrms) | 36.9 | 40.6 | 33.0 |

The figures are from the model testbench in the CI run on commit 50b3d41. The noise row is the transconductor's alone, and the DAC's noise (59.1 uVrms at tt) is not in the model's source. The even term a2 is nil because the schematic's pair has no mismatch in these runs.

In the CI run on commit 2d3e3c4, loop_sine read the transistor loop at 83.8, 77.3 and 75.2 dB at tt, ss_cold and ff_hot (codes 3, 2 and 3, HD2 -101.1, -78.9 and -85.5 dBc, HD3 -83.1, -81.6 and -74.8 dBc, 4 cycles at reltol 2.5e-5 and a 200 ns step), and the model's noiseless record of the same corner and code 0.1 dB above the loop at tt, 8.1 dB above it at ss_cold and 1.6 dB below it at ff_hot. The model_against_loop row is therefore met at tt and ff_hot and missed at ss_cold, where the loop's second harmonic has no source in the model and both second harmonics move with the threshold at which the edges are read (doc/failures.rst). loop_sine characterises the model at its own corner and code beside the transistor sine, and prints the loop's hd2_dbc and hd3_dbc, the model's model_sndr_noiseless_db, model_hd2_dbc and model_hd3_dbc, and model_minus_loop_db, which that row holds at most 3 dB at every corner. Both records above 85 dB count as a difference of 0.

## Curves

![Depth and frequency against DC input, model at tt](depth_frequency_tt.png)

![SNDR against input amplitude, model at tt](sndr_amplitude_tt.png)

![Spectrum of the PWM output at tt](spectrum_tt.png)

![Start-up at tt](startup_tt.png)

The first two plots are from `make sweeps` on commit 766ef9a, with the model of that commit, and the spectrum and start-up plots and the wake-up and mode-change plots in Modes from the CI run on commit 2d3e3c4, all drawn by `python3 -m adsm.plots` (`make pictures`). The SNDR falls by 6 dB for every 6 dB of amplitude, so the dynamic range, to 0 dB SNDR, is about 80 dB by extrapolation.

## Layout

The drawn core is the comparator and the DAC with its trim units, drawn by layout/core.py. Each polarity's 21 unit current sources sit in one row in common centroid with a dummy at each end, and each group's middle nodes are tied across the row so that the units of a group are exactly parallel. The comparator's halves are mirror images about the cell's axis, and outp and outn run on mirrored tracks of equal length. The DAC's four steering switches form a quad drawn as a mirror image about its own axis, past the end of the trim bus, so intp and intn, and ctlp and ctln, couple alike to every other net (0.002 fF at worst in the extracted netlist, dac_symmetry).

| Cell | Area | DRC | LVS |
|---|---|---|---|
| adsm_comparator | 7579 um2 | no error in KLayout's and Magic's decks | match |
| adsm_dac | 14367 um2 | no error in KLayout's and Magic's decks | match |

![DAC](adsm_dac.png)

![Comparator](adsm_comparator.png)

The pictures are drawn by layout/picture.py from the GDS of `make layout` on commit b88ddc4, with the power-down switches of both cells. The DAC that the loop simulates is Magic's extraction with each unit group merged back into one instance and every extracted capacitor kept.

## Against the back-gated design

The technique comes from "Asynchronous delta-sigma modulator in 28 nm FDSOI technology" (V. Kledrowetz, L. Fucik, R. Prokop, J. Haze, Engineering Science and Technology, an International Journal, 2024), which lowers its comparator's thresholds with an FD-SOI back gate at 1 V. SKY130 has no back gate, so camadsm's comparator uses nfet_01v8_lvt and pfet_01v8_lvt at 1.8 V, with its current capped so that its input devices work in weak inversion.

| Figure | camadsm, tt, CI run on commit 2d3e3c4 unless marked | Back-gated design, its Tables 1, 2 and 5 |
|---|---|---|
| Supply | 1.8 V | 1 V |
| Comparator power | 1.09 uW, its tail line and vcm replica included (extracted) | 0.17 uW at 100 kHz |
| Comparator delay | 550 ns at a 40 mV/us ramp (extracted) | about 3 ns for a 100 mV overdrive into 1 pF |
| Hysteresis over corners | 95.7 to 107.3 mV (extracted) | 83.4 to 121.6 mV over process, supply and temperature |
| Hysteresis over mismatch | 88.3 to 115.4 mV, 20 samples at each corner (extracted) | 8.76 mV input offset, one sigma |
| Comparator area | 7579 um2 drawn, with its power-down switches | 528 um2 |
| Transconductor power | 2.56 uW with its CMFB (power testbench) | 3.7 uW |
| Transconductor THD | 0.026 % at 0.8 Vpp (schematic) | 0.047 % at 1 Vpp |
| Transconductor noise | 35.8 uVrms, 1 Hz to 1 kHz (schematic) | 256 uVrms, 100 Hz to 10 kHz |
| Transconductor offset | 2.1 to 2.3 mV, one sigma over 20 samples at tt (schematic, runs on a copy of commit 64fa6a9 with the same transconductor) | 5.2 mV, one sigma |
| Total power | 6.31 uW | 4.1 uW |

The lvt comparator costs about six times the back-gated comparator's power, because it must run from 1.8 V and its current is capped in weak inversion so that its hysteresis follows absolute temperature alone. Its delay is about 170 times longer, which adds about 25 mV of overshoot at 100 kHz, and the integrating capacitor was made smaller to keep the limit cycle near 100 kHz. Its hysteresis spreads less over the corners than the back-gated design's, but its input devices had to be doubled in area to hold the mismatch spread inside 80 to 120 mV at the hot corner, and it is drawn 13 times larger. The resistor-degenerated transconductor is more linear and quieter in its narrower band, but it makes G_m follow the poly corners (-7 % at ss_cold, +9 % at ff_hot), which the DAC current drawn from a copy of R_D takes up, so the trim picks code 3 at every corner, and its 2.6 MOhm of res_high_po and its long stacked current sources are large. The transconductor is not drawn, so its area is not compared.
