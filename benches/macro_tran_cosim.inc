* ----------------------------------------------------------------------------
* macro_tran_cosim.inc : whole-macro testbench front end, sequencer in d_cosim
* ----------------------------------------------------------------------------

.include $ROOT/spice/sunlath_cosim.spice
.include $ROOT/benches/macro_common.inc

* macro and its load
xdut inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ t0 t1 t2 t3 t4 iref pd clk_d vdd 0 sunlath_cosim
clp  outp 0 1p
cln  outn 0 1p

* simulator settings
* Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole
* circuit. The default is kept, so the core is stepped as in the benches with
* no code model. ivlng waits for ever on a missing library, so the run stops
* before its analysis instead. macro_bench.py links the sequencer into the run
* folder.
.control
set xtrtol = 7
set silent_fileio
fopen handle sequencer.vvp
if $handle < 0
  echo "error: sequencer.vvp is missing from the run folder"
  quit 1
end
fclose $handle
unset silent_fileio
.endc
