"""PWM measurements, trim search and whole-loop testbenches of the camadsm modulator."""
