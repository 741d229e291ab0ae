* ----------------------------------------------------------------------------
* values.spice : rppd lengths of the stages, generated
* ----------------------------------------------------------------------------
* Written by scripts/write_values.py for G1 = 3.5 dB; do not edit by hand.
* Lengths in metres, rppd widths of 1 um unless the name ends in _n (0.5 um).

.param lpf1_r1_l        = 4.4049e-06   $     1201.4 ohm
.param lpf1_r2_l        = 8.1822e-06   $     2171.7 ohm
.param lpf1_r3_l        = 9.3500e-06   $     2471.6 ohm
.param lpf2_r1_l        = 9.0938e-05   $    23428.4 ohm
.param lpf2_r2_l        = 1.2136e-04   $    31242.2 ohm
.param lpf2_r3_l        = 1.8456e-05   $     4810.6 ohm
.param pga1_s0_l        = 1.0345e-05   $     2727.3 ohm
.param pga1_s1_l        = 2.1693e-06   $      627.2 ohm
.param pga1_s2_l        = 2.6463e-06   $      749.7 ohm
.param pga1_s3_l        = 3.1765e-06   $      885.9 ohm
.param pga1_s4_l        = 3.7479e-06   $     1032.7 ohm
.param pga1_s5_l        = 4.3401e-06   $     1184.8 ohm
.param pga1_s6_l        = 4.9242e-06   $     1334.8 ohm
.param pga1_s7_l        = 5.4637e-06   $     1473.4 ohm
.param pga1_s8_l        = 7.7530e-05   $    19984.2 ohm
.param pga2_s0_l        = 1.3885e-05   $     3636.4 ohm
.param pga2_s1_l        = 2.9832e-06   $      836.3 ohm
.param pga2_s2_l        = 3.6193e-06   $      999.6 ohm
.param pga2_s3_l        = 4.3262e-06   $     1181.2 ohm
.param pga2_s4_l        = 5.0880e-06   $     1376.9 ohm
.param pga2_s5_l        = 5.8776e-06   $     1579.7 ohm
.param pga2_s6_l        = 6.6564e-06   $     1779.8 ohm
.param pga2_s7_l        = 7.3758e-06   $     1964.5 ohm
.param pga2_s8_l        = 7.9814e-06   $     2120.1 ohm
.param pga2_s9_l        = 8.4210e-06   $     2233.0 ohm
.param pga2_s10_l       = 8.6525e-06   $     2292.5 ohm
.param pga2_s11_l       = 7.7591e-05   $    20000.0 ohm
.param servo_rinj_l_n   = 7.0781e-05   $    36285.7 ohm
.param servo_rs_l_n     = 1.5543e-03   $   793889.7 ohm
.param servo_rw_l_n     = 2.7858e-04   $   142401.7 ohm
