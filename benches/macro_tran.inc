* ----------------------------------------------------------------------------
* macro_tran.inc : whole-macro testbench front end, wake-up from power-down
* ----------------------------------------------------------------------------
* The sequencer is its gate netlist, simulated as transistors.

.include $ROOT/build/sequencer.spice
.include $ROOT/spice/sunlath.spice
.include $ROOT/benches/macro_common.inc

* 16 MHz clock with 500 ps edges
vclk  clk  0    pulse(0 {vdd} 0 500p 500p 30.75n 62.5n)

* macro and its load
xdut inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ t0 t1 t2 t3 t4 iref pd clk vdd 0 sunlath
clp  outp 0 1p
cln  outn 0 1p
