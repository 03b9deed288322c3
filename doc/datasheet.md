# camadsm datasheet

camadsm is a first-order asynchronous delta-sigma modulator for the acquisition channel of a wearable biopotential chip, in SKY130 at 1.8 V. It turns a 0.8 Vpp differential input in a 1 kHz band into a pulse-width-modulated output with no clock, and a decimating demodulator in SystemVerilog turns the duty cycle into 16-bit code at 8 kS/s. The analog core draws about 6.5 uW at the typical corner.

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

@ELECTRICAL@

## Trim

| Corner | Code chosen at 27 C and 1.8 V | I_DAC at that code |
|---|---|---|
@TRIM@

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

@DEMOD@

## Curves

@CURVES@

## Layout

The drawn core is the comparator and the DAC with its trim units, drawn by layout/core.py. Each polarity's 21 unit current sources sit in one row in common centroid with a dummy at each end, and each group's middle nodes are tied across the row so that the units of a group are exactly parallel. The comparator's halves are mirror images about the cell's axis, and outp and outn run on mirrored tracks of equal length.

@LAYOUT@

## Against the back-gated design

The technique comes from "Asynchronous delta-sigma modulator in 28 nm FDSOI technology" (V. Kledrowetz, L. Fucik, R. Prokop, J. Haze, Engineering Science and Technology, an International Journal, 2024), which lowers its comparator's thresholds with an FD-SOI back gate at 1 V. SKY130 has no back gate, so camadsm's comparator uses nfet_01v8_lvt and pfet_01v8_lvt at 1.8 V, with its current capped so that its input devices work in weak inversion.

@COMPARISON@
