# Davlo TCAM build

ifndef PDK_ROOT
$(error PDK_ROOT must point at the process kits)
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
export TMPDIR ?= /tmp

CELLS := tcam_cell tcam_mlctrl tcam_mlsa tcam_sldrv tcam_wrdrv tcam_sleep tcam_rcell tcam_rctrl
NETLISTS := $(CELLS:%=build/netlists/%.spice) build/netlists/tcam_seq.spice
STATES := build/benches/standby_state.spice
CASES := build/benches/search_case.spice build/benches/energy_case.spice build/benches/standby_case.spice
ARRAY_CASE := build/benches/array_case.spice
COSIM := build/cosim/tcam_seq.vvp

WORD := build/layout/tcam_word.gds build/netlists/tcam_word.spice build/netlists/tcam_word_schematic.spice
REPLICA := build/layout/tcam_replica.gds build/netlists/tcam_replica.spice build/extracted/tcam_replica.spice

ARRAY := build/layout/tcam_array.gds build/netlists/tcam_array.spice build/extracted/tcam_array.spice

.PHONY: all netlists word replica array test search clean crossings logic array-corners

all: netlists word replica array $(CASES) $(ARRAY_CASE) $(STATES) $(COSIM)

netlists: $(NETLISTS)

# leaf cells, one xschem run at a time
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlists $<
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

.NOTPARALLEL:

# drawn word, its schematic for LVS, and the schematic word with its extracted match-line wiring
word: $(WORD)

build/layout/tcam_word.gds: layout/tcam_word.py
	$(PYTHON_EXE) layout/tcam_word.py

build/netlists/tcam_word.spice: spice/tcam_word.spice build/netlists/tcam_cell.spice build/netlists/tcam_mlctrl.spice build/netlists/tcam_mlsa.spice
	cat build/netlists/tcam_cell.spice build/netlists/tcam_mlctrl.spice build/netlists/tcam_mlsa.spice spice/tcam_word.spice > $@

build/extracted/tcam_word.spice: build/layout/tcam_word.gds build/netlists/tcam_word.spice signoff/tcam_word.toml
	signoff extract signoff/tcam_word.toml tcam_word -j 2

build/netlists/tcam_word_schematic.spice: spice/tcam_word.spice build/extracted/tcam_word.spice scripts/word_schematic.py
	$(PYTHON) scripts/word_schematic.py spice/tcam_word.spice build/extracted/tcam_word.spice $@

# drawn replica line, its schematic for LVS, and its extraction
replica: $(REPLICA)

build/layout/tcam_replica.gds: layout/tcam_word.py
	$(PYTHON_EXE) layout/tcam_word.py --replica

build/netlists/tcam_replica.spice: spice/tcam_replica.spice build/netlists/tcam_rcell.spice build/netlists/tcam_rctrl.spice
	cat build/netlists/tcam_rcell.spice build/netlists/tcam_rctrl.spice spice/tcam_replica.spice > $@

build/extracted/tcam_replica.spice: build/layout/tcam_replica.gds build/netlists/tcam_replica.spice signoff/tcam_replica.toml
	signoff extract signoff/tcam_replica.toml tcam_replica -j 2

# drawn array, rendered into doc/, and its schematic for LVS from the leaf cells up
array: $(ARRAY)

build/layout/tcam_array.gds: layout/tcam_array.py layout/tcam_word.py layout/tcam_column.py
	$(PYTHON_EXE) layout/tcam_array.py

ARRAY_LEAVES := $(addprefix build/netlists/,tcam_cell.spice tcam_mlctrl.spice tcam_mlsa.spice tcam_rcell.spice tcam_rctrl.spice tcam_sldrv.spice tcam_wrdrv.spice)

build/extracted/tcam_array.spice: build/layout/tcam_array.gds build/netlists/tcam_array.spice signoff/tcam_array.toml
	signoff extract signoff/tcam_array.toml tcam_array -j 2

build/netlists/tcam_array.spice: $(ARRAY_LEAVES) spice/tcam_word.spice spice/tcam_replica.spice spice/tcam_array.spice
	cat $(ARRAY_LEAVES) spice/tcam_word.spice spice/tcam_replica.spice spice/tcam_array.spice > $@

# sequencer: synthesis onto the kit's cells, then a SPICE subcircuit of them
build/syn/tcam_seq.v: rtl/tcam_seq.sv syn/tcam_seq.tcl
	@mkdir -p build/syn
	yosys -q -l build/syn/yosys.log -c syn/tcam_seq.tcl

build/netlists/tcam_seq.spice: build/syn/tcam_seq.v scripts/verilog_to_spice.py
	@mkdir -p build/netlists
	$(PYTHON) scripts/verilog_to_spice.py $< $@

# sequencer RTL for d_cosim in the search and energy decks
$(COSIM): spice/tcam_seq_cosim.sv rtl/tcam_seq.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ spice/tcam_seq_cosim.sv rtl/tcam_seq.sv

# stimulus, stored table and expected results of each whole-macro bench, from its case
build/benches/%_case.spice: tests/cases/%.txt scripts/deck.py scripts/tcam_ref.py
	$(PYTHON) scripts/deck.py $< --include $@

# stimulus, initial table and expected results of the array bench
$(ARRAY_CASE): tests/cases/array.txt scripts/array_deck.py scripts/tcam_ref.py
	$(PYTHON) scripts/array_deck.py --flat $< $@

# initial state of the sequencer's flops for the standby deck
build/benches/%_state.spice: tests/cases/%.txt build/netlists/tcam_seq.spice scripts/deck.py scripts/tcam_ref.py
	$(PYTHON) scripts/deck.py $< --state $@ --seq build/netlists/tcam_seq.spice

# Python packages of the tests
build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

test: netlists $(COSIM) build/python.stamp
	$(PYTHON) -m pytest -q tests

# the main job: the whole macro searched at the typical corner, with the array on transistors
search: all
	signoff sim signoff/tcam.toml search --corner tt

# sequencer: cocotb bench and reset test, on the RTL and the gate netlist
logic: build/syn/tcam_seq.v build/python.stamp
	$(PYTHON) scripts/logic.py

clean:
	rm -rf build

# array bench at the slow and fast corners, outside CI. At ss_cold the drawn array takes more
# than 1 ns a write, so it writes at 2 ns a word; at ff_hot the array is held idle for 200 ns
# after the case and each rail's leakage read over the last 50 ns.
# Each run's log is kept in build/array-corners.
array-corners: all
	@mkdir -p build/array-corners
	signoff sim signoff/tcam_array.toml array --corner ss_cold --at write_ns=2
	cp build/signoff/tcam_array.sim.array/spec/array/ss_cold*/run.log build/array-corners/ss_cold.log
	signoff sim signoff/tcam_array.toml array --corner ff_hot --at idle=200e-9
	cp build/signoff/tcam_array.sim.array/spec/array/ff_hot*/run.log build/array-corners/ff_hot.log

# block benches at the corner crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# sequencer through the kit's stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

