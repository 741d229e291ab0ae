# ----------------------------------------------------------------------------
# Makefile : Sunlath build, benches and tests
# ----------------------------------------------------------------------------

PDK          := ihp-sg13g2
PDK_ROOT     ?= /opt/pdk
KIT           = $(PDK_ROOT)/$(PDK)
VENV          = .venv
SYSTEM_PYTHON := $(shell command -v python3)
PYTHON        = $(VENV)/bin/python
XSCHEMRC      = $(KIT)/libs.tech/xschem/xschemrc
XSCHEM_HOME   = build/xschem-home

LEAVES        = opamp capbank tapsel bias
NETLISTS      = $(LEAVES:%=build/%.spice)

# the benches' post-processing runs as python3, so the environment leads PATH
export PDK PDK_ROOT
export PATH := $(abspath $(VENV))/bin:$(PATH)

.DELETE_ON_ERROR:

BENCHES       = gain response noise iip3 wakeup pd function stability servo_range model
BLOCKS        = $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all venv netlist sequencer model allocate sfdr test pytest clean $(BENCHES:%=typical-%) $(BLOCKS:%=block-%) crossings startup \
        layout pex magic-drc layout-png signoff-opamp $(BENCHES:%=sim-%) curves results-table

# every testbench at the typical corner; make -j runs them side by side
all: model $(BENCHES:%=typical-%)

$(BENCHES:%=typical-%): venv netlist sequencer cosim layout pex model
	signoff sim signoff/sunlath.toml $(@:typical-%=%) --corner tt

# one testbench at another corner, outside CI: make sim-stability CORNER=ff_hot
CORNER ?= tt
$(BENCHES:%=sim-%): venv netlist sequencer cosim layout pex model
	signoff sim signoff/sunlath.toml $(@:sim-%=%) --corner $(CORNER)

# ---------------------------------------------------------------- python
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- leaf netlists
netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME holds no .xschem folder
build/%.spice: xschem/%.sch
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ holds no subckt $*"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- sequencer
sequencer: build/sequencer.spice build/sequencer_gates.v

build/sequencer.spice build/sequencer_gates.v &: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl

include mk/cosim.mk

# ---------------------------------------------------------------- chain model
# the op-amp of the chain model, for the model testbench and make sfdr
model: build/model/sunlath_opamp.osdi

build/model/sunlath_opamp.osdi: model/sunlath_opamp.va
	@mkdir -p build/model
	openvaf $< -o $@

# ---------------------------------------------------------------- block benches
# make block-NAME runs benches/blocks/NAME.sp at the corner its deck names,
# outside sign-off; the log goes to build/blocks/NAME/NAME.log
$(BLOCKS:%=block-%): block-%: netlist sequencer
	@mkdir -p build/blocks/$*
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/blocks/$*/
	cd build/blocks/$* && ngspice -b $(abspath benches/blocks/$*.sp) > $*.log 2>&1 \
	  || { tail -n 20 $*.log; exit 1; }
	grep -E '^[a-z_0-9]+ = ' build/blocks/$*/$*.log

# each block's shortest testbench at the crossed corners, outside CI
crossings: venv netlist sequencer
	$(PYTHON) scripts/crossings.py -j 4

# op-amp start-up from the dead state, a supply ramp and power-down release, every corner with mismatch
startup: venv netlist
	$(PYTHON) scripts/opamp_startup.py --run-dir build/startup -j 3

# ---------------------------------------------------------------- gain allocation
# op-amp fit, equation (11) over G1 with the noise limit, values for the chosen G1
allocate: venv build/opamp.spice
	$(PYTHON) scripts/allocate.py --run-dir build/allocate --write

# SFDR against G1 at the design's total op-amp current, on the chain model at
# typical, outside CI; doc/sfdr.png and doc/sfdr.rst are generated here
sfdr: venv netlist pex model
	$(PYTHON) scripts/sfdr.py --run-dir build/sfdr

# ---------------------------------------------------------------- op-amp layout
MAGICRC       = $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC         = magic -dnull -noconsole -rcfile $(MAGICRC)

layout: build/layout/opamp.gds

build/layout/opamp.gds: layout/opamp.tcl layout/finish.py $(VENV)/installed
	@rm -rf build/layout/cells && mkdir -p build/layout/cells
	cd build/layout/cells && $(MAGIC) $(abspath layout/opamp.tcl) > ../opamp.log 2>&1 \
	  || { tail -n 20 ../opamp.log; exit 1; }
	@! grep -E '^Error|no column' build/layout/opamp.log
	mv build/layout/cells/opamp.gds $@
	$(PYTHON) layout/finish.py $@

# The drawn op-amp as extracted, for every testbench of signoff/sunlath.toml:
# Magic's devices and wiring capacitors in the schematic's ports (layout/pex.py)
pex: build/layout/opamp_pex.spice

build/layout/opamp_pex.spice: build/layout/opamp.gds layout/pex.tcl layout/pex.py
	@rm -rf build/layout/pex && mkdir -p build/layout/pex
	cp $< build/layout/pex/opamp.gds
	cd build/layout/pex && $(MAGIC) $(abspath layout/pex.tcl) > pex.log 2>&1 \
	  || { tail -n 20 pex.log; exit 1; }
	$(PYTHON) layout/pex.py build/layout/pex/opamp_magic.spice build/layout/pex/opamp_flat.ext $@

# Magic's own rules on the drawn cell; any error fails
magic-drc: build/layout/opamp.gds
	cd build/layout/cells && $(MAGIC) $(abspath layout/magic_drc.tcl) > ../magic_drc.log 2>&1 \
	  || { tail -n 20 ../magic_drc.log; exit 1; }
	@grep -E '^drc_errors = ' build/layout/magic_drc.log
	@grep -q '^drc_errors = 0$$' build/layout/magic_drc.log

# the drawn op-amp's own configuration: DRC, LVS, extraction, its row and fault
signoff-opamp: netlist layout
	signoff run signoff/opamp.toml -j 1

# doc/opamp_layout.png is generated: make layout-png
layout-png: build/layout/opamp.gds
	$(PYTHON) layout/finish.py $< --png doc/opamp_layout.png --width 640

# ---------------------------------------------------------------- datasheet
# doc/curve_*.png are generated: make curves runs their testbenches at tt
curves: venv netlist sequencer cosim layout pex
	$(PYTHON) scripts/curves.py

# doc/results.rst from a signoff run: make results-table COMMIT=abc1234 [RUN=build/signoff/sunlath]
# COMMIT is the commit that the run was made at, which HEAD need not be.
RUN    ?= build/signoff/sunlath
results-table: venv
	@test -n "$(COMMIT)" || { echo "error: give COMMIT, the commit of the run in $(RUN)"; exit 1; }
	$(PYTHON) scripts/results_table.py $(RUN)/spec/values.csv --report $(RUN)/report.json \
	  --command "signoff run signoff/sunlath.toml" --commit $(COMMIT)

# ---------------------------------------------------------------- tests
pytest: venv model
	$(PYTHON) -m pytest -q tests

# both configurations run, and either failing fails the target
# The chain's runs go three at a time. Eight at a time on an eight-core machine
# raised each run's CPU time by about a quarter through the shared cache, and
# .ci/run holds that CPU time to a budget set for a two-core machine.
test: venv netlist sequencer cosim model pytest layout pex magic-drc
	status=0; \
	signoff run signoff/opamp.toml -j 1 || status=1; \
	signoff run signoff/sunlath.toml -j 3 || status=1; \
	exit $$status

clean:
	rm -rf build
