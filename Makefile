# digsieve: build targets. Run from the project root.
#
#   make          everything that is built from source: the generated cell,
#                 the drawn core, its extraction with merged fingers and the
#                 clock generator's shared object
#   make cells    cells/int1_core.spice from scripts/gen_int1_core.py
#   make wired    build/int1_core_wired.spice: that cell with the estimated
#                 wiring of its tap array, for comparing with the extraction
#   make layout   build/layout/int1_core.gds, drawn by scripts/int1_core.tcl in Magic
#   make extract  the drawn core's extraction (signoff extract), flat, with the
#                 schematic's net names: build/extracted/int1_core.spice
#   make merged   that extraction with each transistor's fingers as one
#                 instance: build/merged/int1_core.spice, which the modulator's
#                 benches simulate
#   make coupling the drawn core's summing-side coupling and summing-node
#                 wiring, from its extraction (signoff extract)
#   make picture  doc/int1_core_layout.png from the GDS
#   make cosim    Verilator shared object of the clock generator for ngspice's
#                 d_cosim (build/cosim/clkgen_cosim.so), made by ngspice's
#                 vlnggen script from rtl/clkgen.sv and rtl/clkgen_cosim.sv.
#   make top      the main job: the whole modulator as transistors at the
#                 typical corner (the top bench through signoff sim)
#   make test     what CI runs: build, the measurement tests, then `signoff run`
#                 whole on each configuration in signoff/, then print signoff/pending
#   make sim BENCH=settle CORNER=ss_cold   one bench at one corner
#   make crossings  each block's shortest bench at the corner crossings,
#                 outside CI; writes doc/crossings.md
#   make mismatch   alias on 30 and the comparator on 20 mismatch samples
#                 at tt, outside CI
#   make flow     the clock generator through the stock sky130hd flow
#   make logic    the clock generator's testbench and reset test
#   make model-records  the model's records outside CI (model/model.mk):
#                 alias band, SNDR against level, long spectrum, rejection
#                 against source resistance, the spread under both MIM
#                 models, their plots
#   make alias-1ohm  alias at tt with 1 ohm a side, no mismatch, outside CI
#   make plots    the datasheet's settling and mismatch plots
#   make datasheet-tables  the datasheet's results tables from the last signoff run

ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/clkgen_cosim.so
CLKGEN_SV := rtl/clkgen.sv rtl/clkgen_cosim.sv

.PHONY: all cells wired layout extract merged coupling picture cosim top sim test crossings mismatch flow logic plots datasheet-tables clean clean-cosim

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH     ?= top
CORNER    ?= tt

# The committed cell is the drawn core's LVS reference and carries no wiring;
# the modulator's benches simulate its extraction with merged fingers
# (build/merged/int1_core.spice). `make wired` writes the same cell with the
# estimated wiring of its tap array, the netlist that the benches ran before
# the core was drawn (the README's second-cut schematic column); no target
# of the build or of CI uses it.

all: cells layout merged cosim

# The unit array is written by a script (478 unit-capacitor lines: taps,
# DAC1 and Ci1); the committed cell must equal what the script writes.
cells: cells/int1_core.spice

cells/int1_core.spice: scripts/gen_int1_core.py
	python3 scripts/gen_int1_core.py $@

wired: build/int1_core_wired.spice

build/int1_core_wired.spice: scripts/gen_int1_core.py
	@mkdir -p build
	python3 scripts/gen_int1_core.py --wire-loads $@

LAYOUT_GDS := build/layout/int1_core.gds
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Always redrawn (about 15 s), with the amplifier that scripts/int1_core.tcl
# draws from scripts/ota_layout.tcl; a missing script fails the target.
layout:
	mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	test -f scripts/ota_layout.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/int1_core.tcl \
	    < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@if grep -q "^Error" build/layout/magic.log || ! test -f $(LAYOUT_GDS); then \
	    rm -f $(LAYOUT_GDS); grep -B2 -A2 "^Error" build/layout/magic.log; \
	    echo "make layout: the script failed, no GDS"; exit 1; fi
	@grep "^int1_core:" build/layout/magic.log

# The core's extraction (signoff extract: flat, with the schematic's net
# names), shared by the two targets below. Always rerun, since `layout` is.
EXTRACTED := build/extracted/int1_core.spice

extract: layout
	signoff extract signoff/int1_core.toml int1_core

# The extraction with each MOSFET's parallel fingers as one instance
# (m = fingers), so that the modulator's benches step 134 devices of the
# core, not 573.
MERGED := build/merged/int1_core.spice

merged: extract
	mkdir -p build/merged
	python3 scripts/merge_fingers.py $(EXTRACTED) $(MERGED)

coupling: extract
	python3 scripts/coupling.py $(EXTRACTED)

picture: layout
	python3 scripts/layout_picture.py $(LAYOUT_GDS) doc/int1_core_layout.png

top: all
	signoff sim signoff/digsieve.toml top --corner tt

sim: all
	signoff sim signoff/digsieve.toml $(BENCH) --corner $(CORNER)

# signoff's verdict decides: SIGNOFF FAIL or ERROR exits non-zero and fails
# this target; the pending list is printed either way. The configurations run
# side by side: the drawn core's fills the cores that the modulator's long
# whole-circuit runs leave idle.
test: all
	@echo "== measurement tests"
	python3 tests/run.py
	@mkdir -p build && python3 scripts/gen_int1_core.py build/int1_core.check.spice && \
	    cmp -s build/int1_core.check.spice cells/int1_core.spice || \
	    { echo "cells/int1_core.spice differs from what scripts/gen_int1_core.py writes"; exit 1; }
	@mkdir -p build/ci; status=0; \
	for c in $(CONFIGS); do \
	    name=$$(basename $$c .toml); \
	    echo "== signoff run $$c started, log in build/ci/$$name.log"; \
	    { signoff run $$c > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status; } & \
	done; \
	wait; \
	for c in $(CONFIGS); do \
	    name=$$(basename $$c .toml); \
	    echo "== signoff run $$c"; cat build/ci/$$name.log; \
	    code=$$(cat build/ci/$$name.status 2>/dev/null || echo 1); \
	    [ "$$code" = 0 ] || status=$$code; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Corner crossings, outside CI: each block's shortest bench once at each
# crossing corner, four runs at a time; the table goes to doc/crossings.md.
CROSS_CONFIG  := build/crossings.toml
CROSS_OUT     := build/signoff/crossings
CROSS_BENCHES := switch nonov comparator ota loop settle kick
CROSS_CORNERS := x_ss_cold_typrc,x_ff_hot_lowv,x_ss_cold_lowrc,x_ff_hot_highrc
CROSS_CMD      = signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $(CROSS_CORNERS) -j 4 --out $(CROSS_OUT)

crossings: all
	@mkdir -p build
	@printf '%s\n' \
	    'include = "signoff/digsieve.toml"' \
	    '[[corner]]' 'name = "x_ss_cold_typrc"' 'process = "ss"' 'vdd = 1.62' 'temp = -40' \
	    'params = {vcm = 0.45, vrefp = 0.85, vrefn = 0.05, ibias = 8e-6}' \
	    '[[corner]]' 'name = "x_ff_hot_lowv"' 'process = "ff"' 'vdd = 1.62' 'temp = 125' \
	    'res = "low"' 'cap = "low"' \
	    'params = {vcm = 0.45, vrefp = 0.85, vrefn = 0.05, ibias = 12e-6}' \
	    '[[corner]]' 'name = "x_ss_cold_lowrc"' 'process = "ss"' 'vdd = 1.62' 'temp = -40' \
	    'res = "low"' 'cap = "low"' \
	    'params = {vcm = 0.45, vrefp = 0.85, vrefn = 0.05, ibias = 8e-6}' \
	    '[[corner]]' 'name = "x_ff_hot_highrc"' 'process = "ff"' 'vdd = 1.98' 'temp = 125' \
	    'res = "high"' 'cap = "high"' \
	    'params = {vcm = 0.45, vrefp = 0.85, vrefn = 0.05, ibias = 12e-6}' \
	    > $(CROSS_CONFIG)
	$(CROSS_CMD) | tee build/crossings.log
	python3 scripts/crossings_table.py '$(CROSS_CMD)' $(CROSS_OUT) > doc/crossings.md

# Mismatch, outside CI: alias at tt on 30 fixed-seed samples and the
# comparator's offset on 20, four runs at a time.
MISMATCH_CONFIG := build/mismatch.toml

mismatch: all
	@mkdir -p build
	@printf '%s\n' \
	    'include = "signoff/digsieve.toml"' \
	    '[[spec]]' 'name = "comparator_offset_sigma"' \
	    'about = "Comparator input offset over fixed-seed mismatch samples"' \
	    'figure = "cmp_offset.offset_mv"' 'statistic = "sigma"' 'max = 5' 'unit = "mV"' \
	    'samples = 20' 'corners = ["tt"]' 'reason = "a make target outside CI"' \
	    > $(MISMATCH_CONFIG)
	signoff sim $(MISMATCH_CONFIG) alias --corner tt --samples 30 -j 4 --out build/signoff/mismatch_alias | tee build/mismatch_alias.log
	signoff sim $(MISMATCH_CONFIG) cmp_offset --corner tt --samples 20 -j 4 --out build/signoff/mismatch_cmp | tee build/mismatch_cmp.log
	python3 scripts/mismatch_summary.py build/signoff/mismatch_alias build/signoff/mismatch_cmp

# The clock generator through the stock sky130hd flow, about 2 min of CPU,
# in build/flow; its bench in Icarus and Verilator and its reset test, in
# build/tb. signoff runs the same commands as the benches flow, clkgen_tb and
# clkgen_reset.
flow:
	bash flow/run_flow.sh

logic:
	python3 tb/run_logic.py bench
	python3 tb/run_logic.py reset

# The datasheet's settling and mismatch plots, from a settle run at tt of
# the last `signoff run` and the alias samples of `make mismatch`. Installs
# its own plotting package.
SETTLE_RUN   ?= build/signoff/digsieve/spec/settle/tt
MISMATCH_RUN ?= build/signoff/mismatch_alias

plots:
	python3 -m pip install --quiet matplotlib
	@mkdir -p doc/plots
	python3 scripts/datasheet_plots.py $(SETTLE_RUN) "tt, extracted core (settle)" \
	    $(MISMATCH_RUN) "tt, extracted core (alias)"

# The datasheet's results tables, from the last `signoff run` of both
# configurations; RUN names that run in each table.
RUN ?= the last signoff run

datasheet-tables:
	@python3 scripts/datasheet_tables.py --extracted alias,settle,top,fullscale "$(RUN)" \
	    signoff/digsieve.toml build/signoff/digsieve/spec/values.csv \
	    signoff/int1_core.toml build/signoff/int1_core/spec/values.csv

include model/model.mk

clean: clean-cosim
	rm -rf build/signoff build/int1_core.check.spice

cosim: $(COSIM_SO)

# vlnggen names its output after the first *.v argument; with *.sv sources it
# writes "_obj_dir" and ".so" into the current folder, so the object is
# renamed here. -Wall makes any Verilator lint warning fail the build.
# Verilator's own compiler flags are used (-Os, -fpic): never -march=native.
# vlnggen exits 0 even when Verilator fails: the missing .so fails the rule.
$(COSIM_SO): $(CLKGEN_SV)
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall --top-module clkgen_cosim \
	    $(addprefix $(ROOT)/,$(CLKGEN_SV)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; \
	    echo "make cosim: vlnggen made no shared object"; exit 1; }
	mv $(COSIM_DIR)/.so $@

clean-cosim:
	rm -rf $(COSIM_DIR)
