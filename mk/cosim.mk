# ----------------------------------------------------------------------------
# cosim.mk : sequencer gate netlist compiled by Icarus for ngspice d_cosim
# ----------------------------------------------------------------------------

CELL_VERILOG  = $(KIT)/libs.ref/sg13g2_stdcell/verilog

.PHONY: cosim

# ---------------------------------------------------------------- top level for d_cosim
# ivlng hands d_cosim's inputs to Icarus before its processes start, so pd,
# high from time 0, would make no edge and never reset the flip-flops. The top
# level passes pd on 1 ps late to make that edge. Its ports keep the order of
# the d_cosim instance in spice/sunlath_cosim.spice.
define COSIM_TOP
`timescale 1ns/1ps
module sequencer_cosim (
    input  logic clk,
    input  logic pd,
    output logic en,
    output logic servo_wide
);

    logic pd_late;

    assign #0.001 pd_late = pd;

    sequencer core (
        .clk        (clk),
        .pd         (pd_late),
        .en         (en),
        .servo_wide (servo_wide)
    );

endmodule
endef

build/sequencer_cosim.v: export COSIM_TOP := $(COSIM_TOP)
build/sequencer_cosim.v: mk/cosim.mk
	@mkdir -p build
	@printf '%s\n' "$$COSIM_TOP" > $@

# ---------------------------------------------------------------- kit cell models
# The kit's library file holds every cell; only those that the gate netlist
# calls are taken, because Icarus rejects constructs of some others.
build/sequencer_cells.v: build/sequencer_gates.v $(CELL_VERILOG)/sg13g2_stdcell.v
	@mkdir -p build
	@rm -f $@
	@for cell in $$(grep -o '^ *sg13g2_[a-z0-9_]*' $< | sort -u); do \
	  sed -n "/^module $$cell /,/^endmodule/p" $(CELL_VERILOG)/sg13g2_stdcell.v > $@.part; \
	  grep -q '^endmodule' $@.part || { echo "error: the kit holds no model of $$cell"; rm -f $@.part; exit 1; }; \
	  cat $@.part >> $@; \
	done; rm -f $@.part
	@test -s $@ || { echo "error: $< calls no kit cell"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- sequencer for ivlng
COSIM_SOURCES = build/sequencer_cosim.v build/sequencer_gates.v build/sequencer_cells.v

cosim: build/sequencer.vvp

build/sequencer.vvp: $(COSIM_SOURCES) $(CELL_VERILOG)/sg13g2_udp.v
	TMPDIR=/tmp iverilog -g2012 -s sequencer_cosim -o $@ $(COSIM_SOURCES) \
	  -l $(CELL_VERILOG)/sg13g2_udp.v
