* ----------------------------------------------------------------------------
* macro_tran_cosim.inc : whole-macro testbench front end, sequencer in d_cosim
* ----------------------------------------------------------------------------
* The sequencer runs in Verilator through d_cosim, behind kit buffers.

.include $ROOT/spice/sunlath_cosim.spice
.include $ROOT/benches/macro_common.inc

* macro
xdut inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ t0 t1 t2 t3 t4 iref pd clk vdd 0 sunlath_cosim
