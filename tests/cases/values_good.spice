* values_good.spice : a values file as scripts/write_values.py writes it
* Written by scripts/write_values.py for G1 = 3.5 dB; do not edit by hand.
.param lpf1_r1_l        = 1.4808e-05   $     3873.5 ohm
.param servo_rinj_l_n   = 2.0159e-04   $   103088.3 ohm
