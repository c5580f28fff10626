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

# Datasheet plots from the noise and wake benches of the last sign-off run
PLOT_RUN ?= build/signoff/gaspar/spec
PLOT_LABEL ?= extracted core, from $(PLOT_RUN)

plots:
	$(PYTHON) -m gaspar.plots $(PLOT_RUN) doc --label "$(PLOT_LABEL)"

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

# LONG RECORDS OF THE MODEL
# Outside CI. Each runs its steps with signoff sim on bench/model/records.toml,
# one core a corner, and writes doc/NAME.md and doc/NAME.png from
# what they left, with the result of every step, failures too.
# RECORD_FLAGS=--schematic simulates the schematics of the drawn core, and the record says so.
RECORDS := bench/model/records.toml
RECORD_FLAGS ?=
RECORD_STEP = ($(SIGNOFF) sim $(RECORDS) $(1) $(RECORD_FLAGS) --out build/records/$(2) > build/records/$(2).txt 2>&1; \
  echo "\`signoff sim $(RECORDS) $(1) $(RECORD_FLAGS)\`: exit $$?, log build/records/$(2).txt" > build/records/$(2).status)
REPORT_FLAGS = $(if $(findstring --schematic,$(RECORD_FLAGS)),--schematic)

.PHONY: charge-sweep enc-cin trim-yield

# $(1) bench, $(2) make target, $(3) corners, RECORD_JOBS of them at a time
RECORD_JOBS ?= 2
define CORNER_RECORD
@mkdir -p build/records && rm -rf build/records/$(1).*
@for corner in $(3); do echo $$corner; done | xargs -P $(RECORD_JOBS) -I {} \
  sh -c '$(call RECORD_STEP,$(1) --corner {} -j 1 --samples 0,$(1).{})'
$(PYTHON) -m gaspar.records report $(2) --command "make $(2)$(if $(RECORD_FLAGS), RECORD_FLAGS=$(RECORD_FLAGS))" $(REPORT_FLAGS) \
  $(foreach corner,$(3),--run build/records/$(1).$(corner)/spec/$(1)/$(corner) \
  --status build/records/$(1).$(corner).status)
endef

charge-sweep: netlist layout
	$(call CORNER_RECORD,charge_sweep,charge-sweep,tt ss_cold ff_hot)

enc-cin: netlist layout
	$(call CORNER_RECORD,enc_cin,enc-cin,tt ff_hot)

trim-yield: netlist layout
	@mkdir -p build/records && rm -rf build/records/trim_samples* build/records/reset_samples* build/records/trim_yield*
	@$(call RECORD_STEP,trim --corner tt --samples 30 -j 2,trim_samples)
	@$(call RECORD_STEP,reset --corner tt --samples 30 -j 2,reset_samples)
	@$(call RECORD_STEP,trim_yield --corner tt -j 1 --samples 0,trim_yield)
	$(PYTHON) -m gaspar.records report trim-yield --command "make trim-yield" \
	  --run build/records/trim_yield/spec/trim_yield/tt $(foreach step,trim_samples reset_samples trim_yield, \
	  --status build/records/$(step).status)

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
