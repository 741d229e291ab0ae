* ----------------------------------------------------------------------------
* model_tone.inc : third harmonic of each op-amp at three tone levels
* ----------------------------------------------------------------------------
* The third harmonic at the lowest level lies near 1 uV, so the tolerances
* are far tighter than in the chain testbenches.

.option reltol=1e-5 vntol=1e-9 abstol=1e-12

.param tone_amp = 0.01
.param tone_hz  = 500k

vtonep tonep ref dc 0 sin(0 {tone_amp/2} {tone_hz})
vtonen tonen ref dc 0 sin(0 {-tone_amp/2} {tone_hz})

.control
set wr_singlescale
set wr_vecnames

* output near 0.1 V peak
alterparam tone_amp = 0.01
reset
tran 5n 6u 0 5n
let d_lpf1 = v(cop_lpf1) - v(con_lpf1)
let d_pga1 = v(cop_pga1) - v(con_pga1)
let d_lpf2 = v(cop_lpf2) - v(con_lpf2)
let d_pga2 = v(cop_pga2) - v(con_pga2)
let d_servo = v(cop_servo) - v(con_servo)
wrdata model_tone_0.txt d_lpf1 d_pga1 d_lpf2 d_pga2 d_servo
destroy all

* output near 0.14 V peak
alterparam tone_amp = 0.01414
reset
tran 5n 6u 0 5n
let d_lpf1 = v(cop_lpf1) - v(con_lpf1)
let d_pga1 = v(cop_pga1) - v(con_pga1)
let d_lpf2 = v(cop_lpf2) - v(con_lpf2)
let d_pga2 = v(cop_pga2) - v(con_pga2)
let d_servo = v(cop_servo) - v(con_servo)
wrdata model_tone_1.txt d_lpf1 d_pga1 d_lpf2 d_pga2 d_servo
destroy all

* output near 0.2 V peak
alterparam tone_amp = 0.02
reset
tran 5n 6u 0 5n
let d_lpf1 = v(cop_lpf1) - v(con_lpf1)
let d_pga1 = v(cop_pga1) - v(con_pga1)
let d_lpf2 = v(cop_lpf2) - v(con_lpf2)
let d_pga2 = v(cop_pga2) - v(con_pga2)
let d_servo = v(cop_servo) - v(con_servo)
wrdata model_tone_2.txt d_lpf1 d_pga1 d_lpf2 d_pga2 d_servo
destroy all
.endc
