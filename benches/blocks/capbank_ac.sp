capbank AC testbench
* ------------------------------------------------------------------------------
* capbank_ac.sp : capbank capacitance, steps and switch time constant
* ------------------------------------------------------------------------------

.param vdd  = 1.2
.param code = 0
.temp 27

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib  res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib  cap_typ
.include ../../build/capbank.spice

* ---------------------------------------------------------------- code bits
.param bit0 = 'code - 2*floor(code/2)'
.param bit1 = 'floor(code/2)  - 2*floor(code/4)'
.param bit2 = 'floor(code/4)  - 2*floor(code/8)'
.param bit3 = 'floor(code/8)  - 2*floor(code/16)'
.param bit4 = 'floor(code/16) - 2*floor(code/32)'

vt0   t0   0  {vdd*bit0}
vt1   t1   0  {vdd*bit1}
vt2   t2   0  {vdd*bit2}
vt3   t3   0  {vdd*bit3}
vt4   t4   0  {vdd*bit4}
vtb0  tb0  0  {vdd*(1-bit0)}
vtb1  tb1  0  {vdd*(1-bit1)}
vtb2  tb2  0  {vdd*(1-bit2)}
vtb3  tb3  0  {vdd*(1-bit3)}
vtb4  tb4  0  {vdd*(1-bit4)}

* ---------------------------------------------------------------- supplies and ports
vsup  vdd  0  {vdd}
vgnd  vss  0  0
vsub  sub! 0  0

* bot is held at 0.6 V like a virtual ground, and its source current gives C(top,bot)
vtop  top  0  dc 0.6 ac 1
vbot  bot  0  dc 0.6

xdut top bot t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank

.control
set num_threads=1
option method=gear reltol=1e-4

* ---------------------------------------------------------------- sweep every code
let cap      = vector(32)
let yreal    = vector(32)
let yimag    = vector(32)
let omega1   = 2*pi*1e6
let omega10  = 2*pi*10e6
let index    = 0
while index < 32
  alterparam code = $&index
  reset
  ac lin 3 1e6 10e6
  let ybot = i(vbot)
  let cap[index]   = imag(ybot[0])/omega1
  let yreal[index] = real(ybot[2])
  let yimag[index] = imag(ybot[2])
  destroy
  let index = index + 1
end

* ---------------------------------------------------------------- steps in percent of 5.0 pF
let steps = (cap[1,31] - cap[0,30])/5e-12*100
let step_max = vecmax(steps)
let step_min = vecmin(steps)

* ---------------------------------------------------------------- bit time constants at 10 MHz
* The code-0 admittance is taken off each single bit, and Re/Im of the
* difference over omega is R_on times the bit's capacitance.
let tau   = vector(5)
let cbit  = vector(5)
let bit   = 0
while bit < 5
  let one = 2^bit
  let dreal = yreal[one] - yreal[0]
  let dimag = yimag[one] - yimag[0]
  let tau[bit]  = dreal/(omega10*dimag)
  let cbit[bit] = cap[one] - cap[0]
  let bit = bit + 1
end
let tau_max = vecmax(tau)

* ---------------------------------------------------------------- report
let c_code0_pf  = cap[0]*1e12
let c_code15_pf = cap[15]*1e12
let c_code16_pf = cap[16]*1e12
let c_code31_pf = cap[31]*1e12
let c_bit0_ff   = cbit[0]*1e15
let c_bit1_ff   = cbit[1]*1e15
let c_bit2_ff   = cbit[2]*1e15
let c_bit3_ff   = cbit[3]*1e15
let c_bit4_ff   = cbit[4]*1e15
let tau_bit0_ns = tau[0]*1e9
let tau_bit1_ns = tau[1]*1e9
let tau_bit2_ns = tau[2]*1e9
let tau_bit3_ns = tau[3]*1e9
let tau_bit4_ns = tau[4]*1e9
let step_max_pct = step_max
let step_min_pct = step_min
let tau_max_ns   = tau_max*1e9

echo "c_code0_pf = $&c_code0_pf"
echo "c_code15_pf = $&c_code15_pf"
echo "c_code16_pf = $&c_code16_pf"
echo "c_code31_pf = $&c_code31_pf"
echo "c_bit0_ff = $&c_bit0_ff"
echo "c_bit1_ff = $&c_bit1_ff"
echo "c_bit2_ff = $&c_bit2_ff"
echo "c_bit3_ff = $&c_bit3_ff"
echo "c_bit4_ff = $&c_bit4_ff"
echo "tau_bit0_ns = $&tau_bit0_ns"
echo "tau_bit1_ns = $&tau_bit1_ns"
echo "tau_bit2_ns = $&tau_bit2_ns"
echo "tau_bit3_ns = $&tau_bit3_ns"
echo "tau_bit4_ns = $&tau_bit4_ns"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "tau_max_ns = $&tau_max_ns"

* ---------------------------------------------------------------- sanity
* A run that lost its AC solution leaves zeros or NaN, which fail these ranges.
if c_code0_pf > 2 & c_code0_pf < 5 & c_code31_pf > 5 & c_code31_pf < 9 & tau_max_ns > 0.01 & tau_max_ns < 100 & step_min_pct > 0
  quit 0
else
  echo "error: capbank_ac measure out of range"
  quit 1
end
.endc

.end
