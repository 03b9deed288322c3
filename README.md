# camadsm

camadsm is a first-order asynchronous delta-sigma modulator for the acquisition channel of a wearable biopotential chip, in SKY130 at 1.8 V. A source-degenerated transconductor charges a MIM integrating capacitor, and a self-biased lvt inverter-pair comparator with switched hysteresis legs toggles a trimmed 1-bit current DAC that drives the capacitor back. The loop oscillates by itself near 100 kHz at zero input, and a 0.8 Vpp differential input in a 1 kHz band moves the duty cycle of the complementary outputs outp and outn. There is no clock.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 to 70 C |
| inp, inn | input | differential input, 1.0 V common mode, 0.8 Vpp differential full scale |
| ibias | input | 500 nA reference current into the IP |
| trim0, trim1, trim2 | input | DAC trim code, binary, CMOS levels, static |
| outp, outn | output | complementary PWM, 100 fF each |

## Results

No block has been simulated in CI yet. Every row of the specification stands in signoff/pending with its reason, and CI prints that list.

## Use

The project needs ngspice, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off command of this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list.

    make          # the whole modulator at tt: depth, limit-cycle frequency and power
    make test     # pytest, then signoff run on every configuration in signoff/

`.ci/run` installs what the tests use and runs `make test`.
