* ----------------------------------------------------------------------------
* model_common.inc : supplies, codes and bias of the model block runs
* ----------------------------------------------------------------------------
* The including deck sets tune_code and places each stage's op-amp fixtures
* (benches/model.py). A bias block feeds ib1..ib5 to one op-amp per stage, so
* the fixtures with the loads of maximum gain and those of minimum gain have
* a block each.

.include $ROOT/spice/values.spice
.global sub!

* ---------------------------------------------------------------- supplies and codes
vdd   vdd  0  {vdd}
vsub  sub! 0  0
ven   en   0  {vdd}
vref  ref  0  0.6

.param bit0 = 'tune_code - 2*floor(tune_code/2)'
.param bit1 = 'floor(tune_code/2)  - 2*floor(tune_code/4)'
.param bit2 = 'floor(tune_code/4)  - 2*floor(tune_code/8)'
.param bit3 = 'floor(tune_code/8)  - 2*floor(tune_code/16)'
.param bit4 = 'floor(tune_code/16) - 2*floor(tune_code/32)'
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

* ---------------------------------------------------------------- bias
* each block senses a 0.6 V input common mode through 250 ohm per side
iref_max  vdd iref_max 10u
rcsp_max  ref csp_max  250
rcsn_max  ref csn_max  250
xbias_max iref_max en csp_max csn_max vcm_max ib1_max ib2_max ib3_max ib4_max ib5_max
+ en_max enb_max vdd 0 bias
iref_min  vdd iref_min 10u
rcsp_min  ref csp_min  250
rcsn_min  ref csn_min  250
xbias_min iref_min en csp_min csn_min vcm_min ib1_min ib2_min ib3_min ib4_min ib5_min
+ en_min enb_min vdd 0 bias
