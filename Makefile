# pavpierce build and checks

CELLS := pierce_core cap_bank bias_dac lo_buffer
LAYOUTS := pierce_core cap_bank bias_dac osc_core
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := osc dac core_op core_noise bank bias buffer layout_rules seq_sim seq_flow system model
CORNER ?= tt
CONFIG := signoff/pavpierce.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON := build/venv/bin/python
# the system Python, since a user-level Python may need a home folder
BASE_PYTHON ?= /usr/bin/python3
export PDK := ihp-sg13g2

.PHONY: all netlists layouts cosim venv test pytest signoff datasheet clean osc-half-step crossings amplitude-sweep $(BENCHES)
# xschem runs that start together can cut a netlist short
.NOTPARALLEL:

all: netlists layouts cosim

# netlist each leaf from its schematic
netlists: $(CELLS:%=build/spice/%.spice)

build/spice/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $* $@

# draw each cell from its Magic script
layouts: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl scripts/layout.sh scripts/extblock.py
	scripts/layout.sh $*

# compile the sequencer for the system bench's d_cosim
# The wrapper goes first and lends its timescale to pavpierce_seq, since d_cosim counts Icarus time in its units.
cosim: build/cosim/pavpierce_seq.vvp

build/cosim/pavpierce_seq.vvp: benches/seq_cosim.sv rtl/pavpierce_seq.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s seq_cosim -o $@ benches/seq_cosim.sv rtl/pavpierce_seq.sv

# build the Python environment of the benches and tests
venv: build/venv/.done

build/venv/.done: requirements.txt
	$(BASE_PYTHON) -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# run one bench at one corner, as make osc CORNER=ss_hot
$(BENCHES): netlists layouts cosim venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# rerun the oscillator at half the step, to check its integration error
osc-half-step: netlists layouts venv
	OSC_STEP_PS=2 signoff sim $(CONFIG) osc --corner tt --samples 0

# run the model bench at tt with transistor transients at further DAC codes, for the datasheet's amplitude plot
amplitude-sweep: netlists layouts cosim venv
	MODEL_SWEEP_CODES="7 10 12 15" signoff sim $(CONFIG) model --corner tt --samples 0

# run each block's shortest bench at the corner crossings outside CI, and record them in doc/crossings.rst
crossings: netlists layouts venv
	$(PYTHON) scripts/crossings.py

pytest: netlists layouts venv
	$(PYTHON) -m pytest -v tests

# sign off every configuration, and fail if any of them fails
signoff: netlists layouts cosim venv
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# write the datasheet's tables and plots from the last signoff run
datasheet: venv
	$(PYTHON) scripts/plots.py
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build

# osc_core is drawn from its leaves' views
build/gds/osc_core.gds: build/gds/pierce_core.gds build/gds/cap_bank.gds build/gds/bias_dac.gds
