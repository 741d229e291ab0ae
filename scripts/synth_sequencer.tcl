# ----------------------------------------------------------------------------
# synth_sequencer.tcl : sequencer onto sg13g2_stdcell, SPICE netlist out
# ----------------------------------------------------------------------------

set kit       $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty   $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_deck $kit/spice/sg13g2_stdcell.spice
set output    build/sequencer.spice
set gates     build/sequencer_gates.v

# ---------------------------------------------------------------- synthesis
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/sequencer.sv
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys tee -o build/sequencer_cells.txt stat -liberty $liberty

# ---------------------------------------------------------------- verilog out
# the mapped netlist, for d_cosim with the kit's cell models
yosys write_verilog -noattr -noexpr $gates

# ---------------------------------------------------------------- kit pin order
# Liberty lists cell pins in its own order. Swap each blackbox for a stub in the order of the
# kit's SPICE subckt, without VDD and VSS, which every kit cell has as its last two pins.
set stubs ""
set deck [open $cell_deck r]
while {[gets $deck line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pins [lrange $pins 0 end-2]
        append stubs "(* blackbox *) module $cell ([join $pins {, }]);\n"
        foreach pin $pins { append stubs "  inout $pin;\n" }
        append stubs "endmodule\n"
    }
}
close $deck

set stub_channel [file tempfile stub_file sequencer_cells.v]
puts $stub_channel $stubs
close $stub_channel
yosys read_verilog -lib -overwrite $stub_file
file delete $stub_file

# ---------------------------------------------------------------- spice out
set raw_file $output.raw
yosys setattr -mod -unset top sequencer
yosys write_spice -neg VSS -pos VDD $raw_file

# supplies on the subckt line and on every cell call
set raw [open $raw_file r]
set netlist [open $output w]
while {[gets $raw line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+sequencer\s+(.*)$} $line -> ports]} {
        set line ".subckt sequencer $ports VDD VSS"
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set line ".ends sequencer"
    } elseif {[regexp {^X\S+\s} $line]} {
        set words [split [string trim $line]]
        set line "[join [lrange $words 0 end-1]] VDD VSS [lindex $words end]"
    } elseif {[regexp {^V} $line]} {
        error "write_spice left a jumper source: $line"
    }
    puts $netlist $line
}
close $raw
close $netlist
file delete $raw_file
