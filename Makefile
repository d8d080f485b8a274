# =============================================================================
# Makefile  build, run and test rules of the SAR converter
# =============================================================================

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VLNGGEN   := $(dir $(shell which ngspice))../share/ngspice/scripts/vlnggen
BUILD     := build
CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
RTL       := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
COSIM     := $(BUILD)/cosim/sar_ctrl.so
VENV      := $(BUILD)/venv
CORNER    ?= tt
SAMPLES   ?= 1-20
WORKERS   ?= 2

.PHONY: all netlists cosim layout extracted convert test signoff clean offset_full_search tracking_ramp crossings linearity overrange startup

all: netlists cosim extracted

# -----------------------------------------------------------------------------
# Schematic netlists
# -----------------------------------------------------------------------------
# xschem exits 1 with no netlist where HOME has no .xschem folder, so one is made.
netlists: $(NETLISTS)

# Every netlist depends on every schematic, since a parent expands its subcells.
$(BUILD)/xschem/%.spice: $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(BUILD)/xschem) $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# -----------------------------------------------------------------------------
# Controller library for d_cosim
# -----------------------------------------------------------------------------
# vlnggen names its output after a .v file; with .sv sources it writes .so.
cosim: $(COSIM)

$(COSIM): $(RTL) rtl/sar_ctrl.vlt
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b $(VLNGGEN) -- --x-initial unique \
	    ../../rtl/sar_ctrl.vlt $(addprefix ../../,$(RTL)) \
	    --top-module sar_ctrl_cosim > vlnggen.log 2>&1
	@test -s $(BUILD)/cosim/.so || { tail -20 $(BUILD)/cosim/vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@

# -----------------------------------------------------------------------------
# Comparator layout
# -----------------------------------------------------------------------------
# Magic draws the core headless; only the GDS is kept, under build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/comparator.gds

$(BUILD)/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p $(BUILD)/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl \
	    > $(BUILD)/layout/magic.log 2>&1 \
	    || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@grep -q "^comparator bounding box" $(BUILD)/layout/magic.log \
	    || { grep -i -m5 "error" $(BUILD)/layout/magic.log; exit 1; }

# -----------------------------------------------------------------------------
# Extracted comparator with merged fingers
# -----------------------------------------------------------------------------
# Once the cell names its own extracted netlist, signoff extract copies that
# one, so Magic's netlist is taken through a copy of the configuration
# without the key. The merged netlist is what the benches simulate.
EXTRACTED := $(BUILD)/extracted

extracted: $(EXTRACTED)/comparator_merged.spice

$(EXTRACTED)/magic/comparator.spice: $(BUILD)/layout/comparator.gds $(NETLISTS) signoff/comparator.toml
	@mkdir -p $(EXTRACTED)/magic && rm -f $@
	sed '/^extracted *=/d' signoff/comparator.toml > $(EXTRACTED)/magic/comparator.toml
	signoff extract $(EXTRACTED)/magic/comparator.toml comparator --to $(EXTRACTED)/magic
	@test -s $@ || { echo "signoff extract wrote no netlist for comparator"; exit 1; }

$(EXTRACTED)/comparator_merged.spice: $(EXTRACTED)/magic/comparator.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

# -----------------------------------------------------------------------------
# Main job and tests
# -----------------------------------------------------------------------------
convert: all
	signoff sim signoff/adc.toml convert --corner $(CORNER)

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest numpy

test: $(VENV)/bin/pytest
	$(VENV)/bin/pytest tests

signoff: all
	signoff run signoff/adc.toml
	signoff run signoff/comparator.toml

# -----------------------------------------------------------------------------
# Comparator runs outside sign-off
# -----------------------------------------------------------------------------
# A full search of each offset sample's flip, one conversion a step (about
# nine CPU minutes a sample at tt, three CPU hours for 20 samples), and a
# ramp through the sampling instant.
# Results go to build/offset_full_search and build/tracking_ramp.
offset_full_search: all
	python3 scripts/comparator_runs.py full_search --corner $(CORNER) --samples $(SAMPLES) \
	    --workers $(WORKERS)

tracking_ramp: all
	python3 scripts/comparator_runs.py tracking_ramp --corner $(CORNER)

# Each block's shortest benches at the crossings of the specification's
# ranges, outside CI. Results go to build/crossings.
CROSSINGS := slow_cold_low,fast_hot_low,slow_passives_low,fast_passives_high
CROSSINGS := $(CROSSINGS),slow_cold_passives_low,slow_hot_passives_low
CROSSINGS := $(CROSSINGS),fast_cold_passives_high,fast_hot_passives_high

crossings: all
	signoff sim bench/crossings.toml noise latch decision convert \
	    --corner $(CROSSINGS) -j 4 --out $(BUILD)/crossings

# The convert bench and its over-range record (+1.3 V and -1.3 V between the
# six inputs) at tt and ss_cold, outside CI. Results go to build/overrange.
overrange: all
	signoff sim bench/overrange.toml convert overrange --corner tt,ss_cold -j 2 \
	    --out $(BUILD)/overrange

# The converter from a supply ramp of 10 ns with no operating point, rst_n
# released 27.5 ns after the 2nd, 10th, 18th, 26th, 34th, 42nd and 50th
# rising clock edge, at tt and ss_cold, and after the 50th at the crossings,
# outside CI. Results go to build/startup and build/startup_crossings.
STARTUP_RELEASE := 100n,600n,1100n,1600n,2100n,2600n,3100n

startup: all
	signoff sim bench/startup.toml startup --corner tt,ss_cold --at release=$(STARTUP_RELEASE) \
	    -j 4 --out $(BUILD)/startup
	signoff sim bench/startup.toml startup --corner $(CROSSINGS) --at release=3100n \
	    -j 4 --out $(BUILD)/startup_crossings

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------
# DNL and INL over every code and a long spectrum of the real-number model,
# with the kit's MIM mismatch of two fixed-seed draws at tt, outside CI. The
# records and figures go to build/linearity, the plots of the first draw to
# doc/model_spectrum.png and doc/model_linearity.png.
LINEARITY := $(BUILD)/linearity
PLOT_VENV := $(BUILD)/plot-venv

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet numpy matplotlib

linearity: all $(PLOT_VENV)/bin/python
	@mkdir -p $(LINEARITY)
	set -o pipefail; signoff sim bench/linearity.toml linearity --corner tt --samples 2 -j 1 \
	    --out $(LINEARITY)/runs | tee $(LINEARITY)/signoff.txt
	$(PLOT_VENV)/bin/python doc/model_figures.py $(LINEARITY)

# -----------------------------------------------------------------------------
# Controller
# -----------------------------------------------------------------------------
# The Icarus benches around the real-number model write into build/logic, and
# the stock flow routes the controller into build/flow.
.PHONY: logic flow

logic:
	bash bench/logic.sh

flow:
	bash flow/run.sh

clean:
	rm -rf $(BUILD)
