* ----------------------------------------------------------------------------
* macro_awake.ctl : awake operating point for the tuning search
* ----------------------------------------------------------------------------
* The search needs the macro awake with the servo narrow, so pd is held low
* and the reference on, and the sequencer's outputs are steered by nodesets.
* A counter's operating point is arbitrary, so the state is checked here.
* The including deck restores vpds and irefs to 0 before its transient.

.control
let vsup = @vdd[dc]
let awake = -vsup
alter vpds dc = $&awake
alter irefs dc = 10u
op
let wide_level = v(xdut.servo_wide)
let en_level = v(xdut.en)
destroy
if wide_level > 0.1 * vsup
  echo "error: the sequencer sat in wide mode at the search's operating point"
  quit 1
end
if en_level < 0.9 * vsup
  echo "error: the sequencer held en low at the search's operating point"
  quit 1
end
.endc
