# ----------------------------------------------------------------------------
# cosim.mk : sequencer library for ngspice d_cosim
# ----------------------------------------------------------------------------

CELL_VERILOG  = $(KIT)/libs.ref/sg13g2_stdcell/verilog
COSIM_DIR     = build/sequencer_cosim
COSIM_PORTS   = clk pd en servo_wide

.PHONY: cosim

# ---------------------------------------------------------------- sequencer in Verilator
cosim: build/sequencer.so

# vlnggen names its library after the first .v file it is given and exits 0
# when Verilator fails, so the library is checked for and renamed. d_cosim
# takes its port order from the Verilated header, which is checked against
# the order that spice/sunlath_cosim.spice connects.
build/sequencer.so: rtl/sequencer.sv $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v
	@rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && TMPDIR=/tmp ngspice -b vlnggen -- --top-module sequencer \
	  --timescale 1ns/1ps -Wno-SPECIFYIGN $(abspath $<) \
	  -v $(CELL_VERILOG)/sg13g2_stdcell.v -v $(CELL_VERILOG)/sg13g2_udp.v > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/sg13g2_stdcell.so || \
	  { cat $(COSIM_DIR)/vlnggen.log; echo "error: vlnggen built no library"; exit 1; }
	@ports="$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),0,0)$$/\1/p' \
	  $(COSIM_DIR)/sg13g2_stdcell_obj_dir/inputs.h $(COSIM_DIR)/sg13g2_stdcell_obj_dir/outputs.h)"; \
	  test "$$(echo $$ports)" = "$(COSIM_PORTS)" || \
	  { echo "error: d_cosim port order is '$$(echo $$ports)', not '$(COSIM_PORTS)'"; exit 1; }
	mv $(COSIM_DIR)/sg13g2_stdcell.so $@
