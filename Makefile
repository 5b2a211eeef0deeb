PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))

.PHONY: all cells rtl model stim test check signoff clean

all: cells rtl model stim layout

cells: $(CELL_NETLISTS)

# xschem wants a writable ~/.xschem, and parallel runs need the in-memory undo
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(BUILD)/cells $< >$(BUILD)/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }

rtl: $(BUILD)/rtl/ctrl_cosim.vvp $(BUILD)/rtl/ctrl_cosim_ff.vvp

# d_cosim loads the control from these files, on the slow and the fast libraries' delays
$(BUILD)/rtl/ctrl_cosim.vvp: rtl/tickselect_ctrl.sv rtl/ctrl_cosim.sv rtl/control_timing.svh
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -Wno-timescale -I rtl -s ctrl_cosim -o $@ rtl/tickselect_ctrl.sv rtl/ctrl_cosim.sv

$(BUILD)/rtl/ctrl_cosim_ff.vvp: rtl/tickselect_ctrl.sv rtl/ctrl_cosim.sv rtl/control_timing.svh
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -Wno-timescale -I rtl -s ctrl_cosim -P ctrl_cosim.FAST_LIBRARY=1 -o $@ \
		rtl/tickselect_ctrl.sv rtl/ctrl_cosim.sv

# The benches compile the model themselves; this build only catches a broken model early
model: $(BUILD)/model/patterns.vvp

$(BUILD)/model/patterns.vvp: rtl/tickselect_ctrl.sv model/tickselect.sv model/patterns.sv rtl/control_timing.svh
	@mkdir -p $(BUILD)/model
	iverilog -g2012 -Wall -Wno-timescale -I rtl -s patterns -o $@ rtl/tickselect_ctrl.sv model/tickselect.sv model/patterns.sv

stim: $(BUILD)/stim/pattern_fast.json

$(BUILD)/stim/pattern_fast.json: benches/stimulus.py benches/control_timing.py rtl/control_timing.svh
	python3 benches/stimulus.py $(BUILD)/stim

test: all
	python3 -m pytest -q tests

.PHONY: layout layout-png

layout: $(BUILD)/layout/core.gds $(BUILD)/layout/core_schematic.spice

$(BUILD)/layout/core.gds: layout/core.tcl
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl \
		>$(BUILD)/layout/magic.log 2>&1 </dev/null
	@grep -q 'Error' $(BUILD)/layout/magic.log && { grep 'Error' $(BUILD)/layout/magic.log; exit 1; } || true

# The core's schematic for LVS is spice/core.sp without its estimated wire capacitors
$(BUILD)/layout/core_schematic.spice: spice/core.sp
	@mkdir -p $(BUILD)/layout
	grep -vi '^c' $< >$@

layout-png: doc/core.png

doc/core.png: $(BUILD)/layout/core.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py $< $@

# The edge wiring of spice/core.sp from fresh extractions of the core and its leaf cells, outside CI
.PHONY: edge-wiring

EDGE_CELLS := bitcell8t refcell replcell

edge-wiring: layout
	@mkdir -p $(BUILD)/edge-wiring
	signoff extract -j 1 signoff/core.toml $(EDGE_CELLS) core --to $(BUILD)/edge-wiring \
		--out $(BUILD)/signoff/edge-wiring
	python3 layout/edge_wiring.py spice/core.sp $(BUILD)/edge-wiring/core.spice \
		$(patsubst %,$(BUILD)/edge-wiring/%.spice,$(EDGE_CELLS))

# glibc's malloc asks for transparent huge pages: ngspice's device and matrix data of a
# whole-macro deck (about 3 GB) then take far fewer TLB misses, 13 % off a pattern run on two cores,
# with byte-identical waveforms (design failures, the two-core levers). Older glibc ignores it.
GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1
export GLIBC_TUNABLES

# Every configuration in signoff/, whole; the verdict is the last line of each run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# A whole-macro run holds about 2.9 GB, so memory bounds the runs at a time as well as cores
JOBS ?= $(shell n=$$(nproc); m=$$(awk '/MemTotal/ {print int($$2 / 3400000)}' /proc/meminfo); \
	[ "$$m" -lt "$$n" ] && n=$$m; [ "$$n" -lt 1 ] && n=1; echo $$n)

signoff: all layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log || status=1; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Shortest benches at the slow-cold and fast-hot crossings, outside CI
.PHONY: crossings

crossings: all layout
	python3 benches/crossings.py doc/crossings.rst

check: test signoff

# The typical parameters that the logic bench reads come from the march bench's block runs at tt
.PHONY: model-params

model-params: all layout
	signoff sim signoff/tickselect.toml march --corner tt --out $(BUILD)/model-params
	{ echo "# typical-corner parameters of the real-number model, written by benches/blocks.py in the block"; \
	  echo "# runs of the march bench at tt (make model-params); the logic bench reads them"; \
	  grep -v '^# model parameters' $(BUILD)/model-params/spec/march/tt/params.txt; } >model/typical.params

clean:
	rm -rf $(BUILD)

# Datasheet runs, plots and rows, outside CI. The runs take about 40 minutes with at most three
# at a time, and the plots need matplotlib for $PYTHON_EXE or python3.
.PHONY: datasheet-runs datasheet-plots datasheet-rows

datasheet-runs: all layout
	python3 doc/plots/record.py

datasheet-plots:
	$${PYTHON_EXE:-python3} doc/plots/plot.py

datasheet-rows:
	python3 doc/plots/rows.py
