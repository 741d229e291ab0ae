* values_garbled.spice : a values file with a length that is no number
* Written by scripts/write_values.py for G1 = 3.5 dB; do not edit by hand.
.param lpf1_r1_l        = 1.48O8e-05   $     3873.5 ohm
