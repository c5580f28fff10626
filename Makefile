# Gaspar channel
PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff
CELLS := gaspar_amp gaspar_reset gaspar_shaper gaspar_buffer gaspar_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_FLAGS := --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := pulse noise loop openloop reset sleep

.PHONY: all benches netlist schematics test pytest signoff plots crossings clean

all: benches

# MAIN BENCHES AT TYPICAL
benches: netlist layout
	@for bench in $(MAIN_BENCHES); do \
	  $(SIGNOFF) sim signoff/gaspar.toml $$bench --corner tt || exit 1; \
	done

# NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) $(XSCHEM_FLAGS) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; rm -f $@; exit 1; }

# The schematics are typed out by these scripts; run after editing one.
schematics:
	$(PYTHON) xschem/draw_amp_reset.py
	$(PYTHON) xschem/draw_shaper_buffer.py
	$(PYTHON) xschem/draw_bias.py

# TESTS AND SIGN-OFF
test: netlist pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# Datasheet plot from the noise bench of the last sign-off run at tt
plots:
	$(PYTHON) -m gaspar.plots build/signoff/gaspar/spec/noise/tt doc/pulse_noise_tt.png \
	  --label "schematic, tt, from build/signoff/gaspar (signoff run signoff/gaspar.toml)"

# CONFIGURATION LOGIC
.PHONY: logic

logic:
	$(PYTHON) bench/logic/run.py

# Stock OpenROAD flow on sky130hd, outputs in build/flow
.PHONY: flow

flow:
	flow/run.sh

# CROSSINGS OUTSIDE CI
# Every transistor bench but trim and model at each corner of bench/crossings.toml, one bench and
# one corner a call, CROSSING_JOBS at a time, longest first. The figures collect in
# build/crossings/results.txt and the table in build/crossings/table.md.
entries = $(shell awk '/^\[\[$(1)\]\]/ {entry = 1} entry && /^name/ {gsub(/"/, "", $$3); print $$3; entry = 0}' $(2))
CROSSING_BENCHES = $(filter wake powerup,$(call entries,bench,signoff/gaspar.toml)) \
  $(filter-out wake powerup trim model logic flow,$(call entries,bench,signoff/gaspar.toml))
CROSSING_CORNERS = $(call entries,corner,bench/crossings.toml)
CROSSING_JOBS ?= 2

crossings: netlist layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo $$bench $$corner; done; done | xargs -P $(CROSSING_JOBS) -L 1 sh -c \
	  '$(SIGNOFF) sim bench/crossings.toml $$0 --corner $$1 -j 1 --samples 0 --out build/crossings/$$0.$$1 \
	  > build/crossings/$$0.$$1.txt 2>&1; echo "exit $$? of $$0 at $$1" | tee -a build/crossings/$$0.$$1.txt'
	@cat build/crossings/*.txt > build/crossings/results.txt
	$(PYTHON) doc/crossings.py build/crossings/results.txt > build/crossings/table.md
	@cat build/crossings/table.md

# DRAWN CORE
# The picture is committed, so it is remade by hand after a layout change.
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout doc/gaspar_amp.png doc/gaspar_reset.png

layout:
	@mkdir -p build/layout && rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gaspar_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -5 build/layout/magic.log; exit 1; }
	@for cell in gaspar_amp gaspar_reset; do test -s build/layout/$$cell.gds \
	  || { echo "magic wrote no $$cell, see build/layout/magic.log"; exit 1; }; done

doc/gaspar_amp.png doc/gaspar_reset.png: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/$(@F:.png=.gds) -rd png=$@

# signoff/core.toml reads the drawn cells.
signoff: layout

clean:
	rm -rf build
