# ----------------------------------------------------------------------------
# pex.tcl : the drawn op-amp extracted for the chain's testbenches
# ----------------------------------------------------------------------------
# Magic reads the finished GDS (what sign-off judges), flattens it, and writes
# every wiring capacitor (cthresh 0). Parallel fingers with the same nets and
# size merge into one device with M, as the schematic's ng does: a finger a
# device made the chain's transients six times as long (design notes, 4.6).
gds readonly true
gds flatten true
gds read opamp.gds
load opamp
select top cell
flatten opamp_flat
load opamp_flat
extract style ngspice()
extract do local
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -o opamp_magic.spice
quit -noprompt
