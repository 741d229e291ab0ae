* values_bad_line.spice : a values file with a parameter line cut short
* Written by scripts/write_values.py for G1 = 3.5 dB; do not edit by hand.
.param lpf1_r1_l
