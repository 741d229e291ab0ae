# ----------------------------------------------------------------------------
# magic_drc.tcl : Magic's own DRC over the drawn op-amp
# ----------------------------------------------------------------------------
load opamp
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "rule: $why ([llength $boxes])"
    incr errors [llength $boxes]
}
puts "drc_count = [drc list count total]"
puts "drc_errors = $errors"
quit -noprompt
