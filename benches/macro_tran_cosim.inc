* ----------------------------------------------------------------------------
* macro_tran_cosim.inc : whole-macro testbench front end, sequencer in d_cosim
* ----------------------------------------------------------------------------
* The sequencer runs in Icarus through d_cosim, behind the kit buffers.

.include $ROOT/spice/sunlath_cosim.spice
.include $ROOT/benches/macro_common.inc

* 16 MHz clock as a full-swing sine
* The clock reaches only the bridge into d_cosim. A pulse source forces four
* time points a period on the whole core; a sine forces none, and its
* crossings are sampled at every time point, so the deck's tmax must stay
* well under the 31 ns half period.
vclk  clk  0    sin({vdd / 2} {vdd / 2} 16meg)

* macro and its load
xdut inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ t0 t1 t2 t3 t4 iref pd clk vdd 0 sunlath_cosim
clp  outp 0 1p
cln  outn 0 1p

* simulator settings
* Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole
* circuit. The default is kept, so the core is stepped as in the benches with
* the gate-level sequencer. ivlng waits for ever on a missing library, so the
* run stops before its analysis instead.
.control
set xtrtol = 7
set silent_fileio
fopen handle $ROOT/build/sequencer.vvp
if $handle < 0
  echo "error: $ROOT/build/sequencer.vvp is missing, run make cosim"
  quit 1
end
fclose $handle
unset silent_fileio
.endc
