* ----------------------------------------------------------------------------
* model_open.inc : rppd, capacitor units and open-loop op-amps
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- rppd bars
* 10 mV across each bar about 0.6 V
vrw1sa rw1sa 0 0.605
vrw1sb rw1sb 0 0.595
xrw1s  rw1sa rw1sb sub! rppd w=1u l=5u m=1 b=0
vrw1la rw1la 0 0.605
vrw1lb rw1lb 0 0.595
xrw1l  rw1la rw1lb sub! rppd w=1u l=100u m=1 b=0
vrw5sa rw5sa 0 0.605
vrw5sb rw5sb 0 0.595
xrw5s  rw5sa rw5sb sub! rppd w=0.5u l=50u m=1 b=0
vrw5la rw5la 0 0.605
vrw5lb rw5lb 0 0.595
xrw5l  rw5la rw5lb sub! rppd w=0.5u l=1000u m=1 b=0

* body capacitance, both ends of a bar driven together
vrw1c  rw1c  0 dc 0.6 ac 1
xrw1c  rw1c  rw1c sub! rppd w=1u l=100u m=1 b=0
vrw5c  rw5c  0 dc 0.6 ac 1
xrw5c  rw5c  rw5c sub! rppd w=0.5u l=1000u m=1 b=0

* ---------------------------------------------------------------- capacitor units
* one instance driven on its top plate, one on its bottom plate, the other
* plate held at 0.6 V as a virtual ground holds it
vcuta cuta 0 dc 0.6 ac 1
vcuba cuba 0 dc 0.6
xcua  cuta cuba t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank
vcutb cutb 0 dc 0.6
vcubb cubb 0 dc 0.6 ac 1
xcub  cutb cubb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capbank

* PGA lead capacitor
vclta clta 0 dc 0.6 ac 1
vclba clba 0 dc 0.6
xcla  clta clba cap_cmim w=16u l=16u m=1
vcltb cltb 0 dc 0.6
vclbb clbb 0 dc 0.6 ac 1
xclb  cltb clbb cap_cmim w=16u l=16u m=1

.control
set wr_singlescale
set wr_vecnames

* rppd resistance and capacitor units
op
let r_w1_short = 0.01 / i(vrw1sb)
let r_w1_long = 0.01 / i(vrw1lb)
let r_w05_short = 0.01 / i(vrw5sb)
let r_w05_long = 0.01 / i(vrw5lb)
echo "block_r_w1_short = $&r_w1_short"
echo "block_r_w1_long = $&r_w1_long"
echo "block_r_w05_short = $&r_w05_short"
echo "block_r_w05_long = $&r_w05_long"
destroy all

ac lin 1 1meg 1meg
let unit_tb = imag(i(vcuba))
let unit_top = -imag(i(vcuta))
let unit_bot = -imag(i(vcubb))
let lead_tb = imag(i(vclba))
let lead_top = -imag(i(vclta))
let lead_bot = -imag(i(vclbb))
echo "block_unit_tb = $&unit_tb"
echo "block_unit_top = $&unit_top"
echo "block_unit_bot = $&unit_bot"
echo "block_lead_tb = $&lead_tb"
echo "block_lead_top = $&lead_top"
echo "block_lead_bot = $&lead_bot"
let body_w1 = -imag(i(vrw1c))
let body_w05 = -imag(i(vrw5c))
echo "block_body_w1 = $&body_w1"
echo "block_body_w05 = $&body_w05"
destroy all

* open-loop gain of each stage's op-amp with its load at both gains
ac dec 20 1k 1g
let a_lpf1_min = mag(v(oop_lpf1_min) - v(oon_lpf1_min))
let a_pga1_min = mag(v(oop_pga1_min) - v(oon_pga1_min))
let a_lpf2_min = mag(v(oop_lpf2_min) - v(oon_lpf2_min))
let a_pga2_min = mag(v(oop_pga2_min) - v(oon_pga2_min))
let a_lpf1_max = mag(v(oop_lpf1_max) - v(oon_lpf1_max))
let a_pga1_max = mag(v(oop_pga1_max) - v(oon_pga1_max))
let a_lpf2_max = mag(v(oop_lpf2_max) - v(oon_lpf2_max))
let a_pga2_max = mag(v(oop_pga2_max) - v(oon_pga2_max))
let a_servo = mag(v(oop_servo) - v(oon_servo))
let p_lpf1_min = 180 / pi * cph(v(oop_lpf1_min) - v(oon_lpf1_min))
let p_pga1_min = 180 / pi * cph(v(oop_pga1_min) - v(oon_pga1_min))
let p_lpf2_min = 180 / pi * cph(v(oop_lpf2_min) - v(oon_lpf2_min))
let p_pga2_min = 180 / pi * cph(v(oop_pga2_min) - v(oon_pga2_min))
let p_lpf1_max = 180 / pi * cph(v(oop_lpf1_max) - v(oon_lpf1_max))
let p_pga1_max = 180 / pi * cph(v(oop_pga1_max) - v(oon_pga1_max))
let p_lpf2_max = 180 / pi * cph(v(oop_lpf2_max) - v(oon_lpf2_max))
let p_pga2_max = 180 / pi * cph(v(oop_pga2_max) - v(oon_pga2_max))
let p_servo = 180 / pi * cph(v(oop_servo) - v(oon_servo))
wrdata model_open_loop.txt a_lpf1_min a_pga1_min a_lpf2_min a_pga2_min a_lpf1_max a_pga1_max a_lpf2_max a_pga2_max a_servo p_lpf1_min p_pga1_min p_lpf2_min p_pga2_min p_lpf1_max p_pga1_max p_lpf2_max p_pga2_max p_servo
destroy all

* input noise at 500 kHz
noise v(oop_lpf1_max, oon_lpf1_max) vsig_lpf1_max lin 1 500k 500k
setplot noise1
let vn = inoise_spectrum
echo "block_vn_lpf1 = $&vn"
destroy all
noise v(oop_pga1_max, oon_pga1_max) vsig_pga1_max lin 1 500k 500k
setplot noise1
let vn = inoise_spectrum
echo "block_vn_pga1 = $&vn"
destroy all
noise v(oop_lpf2_max, oon_lpf2_max) vsig_lpf2_max lin 1 500k 500k
setplot noise1
let vn = inoise_spectrum
echo "block_vn_lpf2 = $&vn"
destroy all
noise v(oop_pga2_max, oon_pga2_max) vsig_pga2_max lin 1 500k 500k
setplot noise1
let vn = inoise_spectrum
echo "block_vn_pga2 = $&vn"
destroy all
noise v(oop_servo, oon_servo) vsig_servo lin 1 500k 500k
setplot noise1
let vn = inoise_spectrum
echo "block_vn_servo = $&vn"
destroy all

* input capacitance, inputs driven 0.5 V each in antiphase
alter @vsig_lpf1_min[acmag] = 0.5
alter @vsgn_lpf1_min[acmag] = 0.5
alter @vsgn_lpf1_min[acphase] = 180
alter @vsig_pga1_min[acmag] = 0.5
alter @vsgn_pga1_min[acmag] = 0.5
alter @vsgn_pga1_min[acphase] = 180
alter @vsig_lpf2_min[acmag] = 0.5
alter @vsgn_lpf2_min[acmag] = 0.5
alter @vsgn_lpf2_min[acphase] = 180
alter @vsig_pga2_min[acmag] = 0.5
alter @vsgn_pga2_min[acmag] = 0.5
alter @vsgn_pga2_min[acphase] = 180
alter @vsig_lpf1_max[acmag] = 0.5
alter @vsgn_lpf1_max[acmag] = 0.5
alter @vsgn_lpf1_max[acphase] = 180
alter @vsig_pga1_max[acmag] = 0.5
alter @vsgn_pga1_max[acmag] = 0.5
alter @vsgn_pga1_max[acphase] = 180
alter @vsig_lpf2_max[acmag] = 0.5
alter @vsgn_lpf2_max[acmag] = 0.5
alter @vsgn_lpf2_max[acphase] = 180
alter @vsig_pga2_max[acmag] = 0.5
alter @vsgn_pga2_max[acmag] = 0.5
alter @vsgn_pga2_max[acphase] = 180
alter @vsig_servo[acmag] = 0.5
alter @vsgn_servo[acmag] = 0.5
alter @vsgn_servo[acphase] = 180
ac lin 1 1meg 1meg
let cin_lpf1_min = -imag(i(vsig_lpf1_min))
echo "block_cin_lpf1_min = $&cin_lpf1_min"
let cin_pga1_min = -imag(i(vsig_pga1_min))
echo "block_cin_pga1_min = $&cin_pga1_min"
let cin_lpf2_min = -imag(i(vsig_lpf2_min))
echo "block_cin_lpf2_min = $&cin_lpf2_min"
let cin_pga2_min = -imag(i(vsig_pga2_min))
echo "block_cin_pga2_min = $&cin_pga2_min"
let cin_lpf1_max = -imag(i(vsig_lpf1_max))
echo "block_cin_lpf1_max = $&cin_lpf1_max"
let cin_pga1_max = -imag(i(vsig_pga1_max))
echo "block_cin_pga1_max = $&cin_pga1_max"
let cin_lpf2_max = -imag(i(vsig_lpf2_max))
echo "block_cin_lpf2_max = $&cin_lpf2_max"
let cin_pga2_max = -imag(i(vsig_pga2_max))
echo "block_cin_pga2_max = $&cin_pga2_max"
let cin_servo = -imag(i(vsig_servo))
echo "block_cin_servo = $&cin_servo"
destroy all

.endc
