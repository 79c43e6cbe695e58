PYTHON ?= python3
# The layout scripts need the klayout module, which the machine's $(PYTHON_EXE) has
PYTHON_EXE ?= python3

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQUENCER_PORTS = clk8 rst_n int_a0 int_a1 int_a2 int_a3 int_b0 int_b1 int_b2 int_b3 dump_a dump_b rst_a rst_b

.PHONY: all deps sequencer sequencer-bench flow layout floorplan layout-picture test tones model
.PHONY: records records-filter records-blocker datasheet signoff clean

all: sequencer layout floorplan

# Sequencer netlist
sequencer: build/mixer_sequencer.spice

build/sky130_fd_sc_hd__tt_025C_1v80.lib: $(LIBERTY)
	mkdir -p build
	ln -sf $(LIBERTY) $@

build/mixer_sequencer.v: rtl/mixer_sequencer.sv scripts/synth_sequencer.ys build/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l build/synth_sequencer.log -s scripts/synth_sequencer.ys

build/mixer_sequencer.spice: build/mixer_sequencer.v scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py build/mixer_sequencer.v --ports "$(SEQUENCER_PORTS)" -o $@

# Block layouts, one script each
LAYOUTS = $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/mixer_*.py))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/sky130.py
	$(PYTHON_EXE) layout/$*.py $@

# Routes between the drawn blocks, as wire loads, and the floorplan's picture (generated, committed)
floorplan: spice/mixer_wires.spice

spice/mixer_wires.spice: scripts/floorplan.py $(LAYOUTS)
	$(PYTHON_EXE) scripts/floorplan.py --wires $@ --png doc/floorplan.png

layout-picture: build/gds/mixer_bank.gds
	$(PYTHON_EXE) layout/render_png.py build/gds/mixer_bank.gds doc/mixer_bank_layout.png

# Icarus testbench and reset test
sequencer-bench:
	sh benches/sequencer.sh

# Sequencer placed and routed by the OpenROAD flow, with its slack and route figures
flow: sequencer
	sh flow/run.sh build/flow

# Python packages of the read-out and its tests
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check 'numpy>=1.24' 'pytest>=7'

# Tests of the project's own measurement and netlist code, and of the drawn blocks' implant cover
test: deps sequencer
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m pytest -q tests

# Main job: the tone bench at the typical corner, on the drawn bank
tones: deps sequencer layout
	signoff sim signoff/mixer.toml tones --corner tt

# Model bench at the typical corner
model: deps sequencer layout
	signoff sim signoff/mixer.toml model --corner tt

# Long records into records/, at the typical corner, four transistor runs at once
records: records-filter records-blocker

records-filter: deps sequencer layout
	signoff sim records/mixer_records.toml filter_record --corner tt --out build/records/filter

records-blocker: deps sequencer layout
	signoff sim records/mixer_records.toml blocker_record --corner tt --out build/records/blocker

# Datasheet table and plots from a finished sign-off run (make signoff, or .ci/run) and records/;
# RUN names that run in the table, such as RUN="the CI run of commit abc1234"
SIGNOFF_ROOT ?= build/signoff
SIGNOFF_VALUES ?= $(SIGNOFF_ROOT)/mixer/spec/values.csv
datasheet:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check 'matplotlib>=3.7'
	$(PYTHON) scripts/datasheet.py --values $(SIGNOFF_VALUES) $(foreach block,bank gm lo_driver vcm,--block $(block)=$(SIGNOFF_ROOT)/$(block)/spec/values.csv) --run "$(RUN)"

signoff: sequencer layout floorplan
	for config in bank gm lo_driver vcm mixer; do signoff run signoff/$$config.toml || exit 1; done

clean:
	rm -rf build
