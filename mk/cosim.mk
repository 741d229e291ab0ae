# ----------------------------------------------------------------------------
# cosim.mk : sequencer compiled by Icarus for ngspice d_cosim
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

# ---------------------------------------------------------------- kit clock gate
# The kit's library file holds every cell; the clock gate alone is taken so
# that Icarus does not report the constructs of the others.
build/sg13g2_lgcp_1.v: $(CELL_VERILOG)/sg13g2_stdcell.v
	@mkdir -p build
	sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $< > $@
	@grep -q '^endmodule' $@ || { echo "error: $< holds no sg13g2_lgcp_1"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- sequencer for ivlng
COSIM_SOURCES = build/sequencer_cosim.v rtl/sequencer.sv build/sg13g2_lgcp_1.v

cosim: build/sequencer.vvp

build/sequencer.vvp: $(COSIM_SOURCES) $(CELL_VERILOG)/sg13g2_udp.v
	TMPDIR=/tmp iverilog -g2012 -s sequencer_cosim -o $@ $(COSIM_SOURCES) \
	  -l $(CELL_VERILOG)/sg13g2_udp.v
