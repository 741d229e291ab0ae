* values_no_g1.spice : a values file whose header names no G1
.param lpf1_r1_l        = 1.4808e-05   $     3873.5 ohm
