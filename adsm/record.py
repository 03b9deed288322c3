"""Input, timing and run names that the transistor loop and the model share for their records."""

COMMON_MODE = 1.0
FULL_SCALE = 0.4
SETTLE = 100e-6
DC_STOP = 500e-6
ZERO_STOP = 300e-6
SINE_HZ = 312.5
ZERO_RUN = "corner_zero"

# lp halves the carrier, so its runs settle longer and run longer to hold whole periods at full scale
LP_SETTLE = 200e-6
LP_DC_STOP = 700e-6
LP_ZERO_STOP = 400e-6
