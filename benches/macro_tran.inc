* ----------------------------------------------------------------------------
* macro_tran.inc : whole-macro testbench front end, wake-up from power-down
* ----------------------------------------------------------------------------
* The sequencer is its gate netlist, simulated as transistors.

.include $ROOT/build/sequencer.spice
.include $ROOT/spice/sunlath.spice
.include $ROOT/benches/macro_common.inc

* macro and its load
xdut inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ t0 t1 t2 t3 t4 iref pd clk vdd 0 sunlath
clp  outp 0 1p
cln  outn 0 1p
