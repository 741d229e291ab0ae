# ----------------------------------------------------------------------------
# magic_drc.tcl : Magic's own DRC over the drawn op-amp
# ----------------------------------------------------------------------------
load opamp
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
set errors 0
foreach {why boxes} [drc listall why] {
    puts "rule: $why ([llength $boxes])"
    incr errors [llength $boxes]
}
puts "drc_errors = $errors"
quit -noprompt
