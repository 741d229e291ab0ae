tapsel DC and AC testbench
* ------------------------------------------------------------------------------
* tapsel_dc.sp : tapsel path resistance and output capacitance
* ------------------------------------------------------------------------------

.param vdd  = 1.2
.param code = 0
.temp 27

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib  res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib  cap_typ
.include ../../build/tapsel.spice

* ---------------------------------------------------------------- code bits
.param bit0 = 'code - 2*floor(code/2)'
.param bit1 = 'floor(code/2) - 2*floor(code/4)'
.param bit2 = 'floor(code/4) - 2*floor(code/8)'
.param bit3 = 'floor(code/8) - 2*floor(code/16)'

vs0   s0   0  {vdd*bit0}
vs1   s1   0  {vdd*bit1}
vs2   s2   0  {vdd*bit2}
vs3   s3   0  {vdd*bit3}
vsb0  sb0  0  {vdd*(1-bit0)}
vsb1  sb1  0  {vdd*(1-bit1)}
vsb2  sb2  0  {vdd*(1-bit2)}
vsb3  sb3  0  {vdd*(1-bit3)}

* ---------------------------------------------------------------- supplies
vsup  vdd  0  {vdd}
vgnd  vss  0  0
vsub  sub! 0  0

* ---------------------------------------------------------------- taps
* Every tap has its own 0.6 V source behind 1 kH, a short at DC and an open
* at 1 MHz, so the AC run lumps the whole selected path onto the output and
* the DC run shows which tap carries the output current.
la0   a0   ta0  1k
la1   a1   ta1  1k
la2   a2   ta2  1k
la3   a3   ta3  1k
la4   a4   ta4  1k
la5   a5   ta5  1k
la6   a6   ta6  1k
la7   a7   ta7  1k
la8   a8   ta8  1k
la9   a9   ta9  1k
la10  a10  ta10 1k
la11  a11  ta11 1k
la12  a12  ta12 1k
la13  a13  ta13 1k
la14  a14  ta14 1k
la15  a15  ta15 1k
va0   ta0  0    0.6
va1   ta1  0    0.6
va2   ta2  0    0.6
va3   ta3  0    0.6
va4   ta4  0    0.6
va5   ta5  0    0.6
va6   ta6  0    0.6
va7   ta7  0    0.6
va8   ta8  0    0.6
va9   ta9  0    0.6
va10  ta10 0    0.6
va11  ta11 0    0.6
va12  ta12 0    0.6
va13  ta13 0    0.6
va14  ta14 0    0.6
va15  ta15 0    0.6
lb0   b0   tb0  1k
lb1   b1   tb1  1k
lb2   b2   tb2  1k
lb3   b3   tb3  1k
lb4   b4   tb4  1k
lb5   b5   tb5  1k
lb6   b6   tb6  1k
lb7   b7   tb7  1k
lb8   b8   tb8  1k
lb9   b9   tb9  1k
lb10  b10  tb10 1k
lb11  b11  tb11 1k
lb12  b12  tb12 1k
lb13  b13  tb13 1k
lb14  b14  tb14 1k
lb15  b15  tb15 1k
vb0   tb0  0    0.6
vb1   tb1  0    0.6
vb2   tb2  0    0.6
vb3   tb3  0    0.6
vb4   tb4  0    0.6
vb5   tb5  0    0.6
vb6   tb6  0    0.6
vb7   tb7  0    0.6
vb8   tb8  0    0.6
vb9   tb9  0    0.6
vb10  tb10 0    0.6
vb11  tb11 0    0.6
vb12  tb12 0    0.6
vb13  tb13 0    0.6
vb14  tb14 0    0.6
vb15  tb15 0    0.6

* ---------------------------------------------------------------- outputs
* 1 mV above the taps gives the path current, the AC drive the capacitance
voutp outp 0  dc 0.601 ac 1
voutn outn 0  dc 0.601 ac 1

xdut a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+ outp outn s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdd vss tapsel

.control
set num_threads=1
option method=gear reltol=1e-4

let codes  = vector(4)*5
let rpos   = vector(4)
let rneg   = vector(4)
let cpos   = vector(4)
let cneg   = vector(4)
let hitpos = vector(4)
let hitneg = vector(4)
let omega  = 2*pi*1e6
let index  = 0

* ---------------------------------------------------------------- codes 0, 5, 10, 15
while index < 4
  let code = codes[index]
  alterparam code = $&code
  reset
  op
  let rpos[index] = 1e-3/(-i(voutp))
  let rneg[index] = 1e-3/(-i(voutn))
  let hitpos[index] = i(va$&code)/(-i(voutp))
  let hitneg[index] = i(vb$&code)/(-i(voutn))
  destroy
  ac lin 1 1e6 1e6
  let cpos[index] = -imag(i(voutp))/omega
  let cneg[index] = -imag(i(voutn))/omega
  destroy
  let index = index + 1
end

* ---------------------------------------------------------------- report
let index = 0
while index < 4
  let code  = codes[index]
  let r_p   = rpos[index]*1e-3
  let r_n   = rneg[index]*1e-3
  let c_p   = cpos[index]*1e12
  let c_n   = cneg[index]*1e12
  echo "code $&code, outp then outn"
  echo "r_path_kohm = $&r_p"
  echo "r_path_kohm = $&r_n"
  echo "c_out_pf = $&c_p"
  echo "c_out_pf = $&c_n"
  let index = index + 1
end

* ---------------------------------------------------------------- sanity
* Lost solutions leave zeros or NaN, and a wrong tap leaves its own source
* without the output current, which fail these ranges.
let hit_least = vecmin(hitpos)
let hit_least_n = vecmin(hitneg)
let r_least = vecmin(rpos)*1e-3
let r_least_n = vecmin(rneg)*1e-3
let r_most = vecmax(rpos)*1e-3
let r_most_n = vecmax(rneg)*1e-3
let c_least = vecmin(cpos)*1e12
let c_least_n = vecmin(cneg)*1e12
let c_most = vecmax(cpos)*1e12
let c_most_n = vecmax(cneg)*1e12
if hit_least > 0.99 & hit_least_n > 0.99 & r_least > 0.05 & r_least_n > 0.05 & r_most < 100 & r_most_n < 100 & c_least > 0.01 & c_least_n > 0.01 & c_most < 5 & c_most_n < 5
  quit 0
else
  echo "error: tapsel_dc measure out of range"
  quit 1
end
.endc

.end
