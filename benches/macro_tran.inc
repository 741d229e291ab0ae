* ----------------------------------------------------------------------------
* macro_tran.inc : whole-macro testbench front end, sequencer as transistors
* ----------------------------------------------------------------------------

.include $ROOT/build/sequencer.spice
.include $ROOT/spice/sunlath.spice
.include $ROOT/benches/macro_common.inc

* 16 MHz clock, 2 ns edges through the source resistance
vclk  clks 0    pulse(0 {vdd} 0 2n 2n 29.25n 62.5n)
rclk  clks clk  1k
cclk  clk  0    20f

* macro and its load
xdut inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ t0 t1 t2 t3 t4 iref pd clk vdd 0 sunlath
clp  outp 0 1p
cln  outn 0 1p
