# PlesioWake build, benches and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pw_bias pw_det pw_ota pw_comp pw_buf
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists schematics test signoff check demo plots clean layout layout-drc extract crossings records

all: netlists build/plesiowake_probed.spice layout

netlists: $(NETLISTS)

# xschem wants a .xschem folder in HOME, and runs that start together need undo kept in memory.
build/%.spice: cells/%.sch
	@mkdir -p build/xhome/.xschem
	HOME=$(abspath build/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath build) -N $*.spice $(abspath $<)
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

build/plesiowake_probed.spice: cells/plesiowake.spice build/pw_bias.spice plesiowake/probe.py
	$(PYTHON) -m plesiowake.probe $< build/pw_bias.spice $@

# LAYOUT
# The bias core is drawn by layout/pw_bias.tcl from its schematic's netlist, in build/layout.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/pw_bias.gds

build/layout/pw_bias.gds: layout/pw_bias.tcl build/pw_bias.spice
	@mkdir -p build/layout
	cd build/layout && rm -f pw_bias.mag pw_bias.gds && \
	  NETLIST=$(abspath build/pw_bias.spice) $(MAGIC) $(abspath layout/pw_bias.tcl) > magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@; see build/layout/magic.log"; exit 1; }

layout-drc: build/layout/pw_bias.gds
	cd build/layout && $(MAGIC) $(abspath layout/drc.tcl) 2>&1 | sed -n '/^Magic DRC errors/,$$p'

extract: build/layout/pw_bias.gds
	signoff extract signoff/pw_bias.toml pw_bias

doc/pw_bias_layout.png: build/layout/pw_bias.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@ 700

# Schematics typed out by their scripts must match what is committed.
schematics:
	@mkdir -p build/typed
	@for cell in $(CELLS); do \
	  $(PYTHON) cells/$$cell.py build/typed/$$cell.sch || exit 1; \
	  cmp -s build/typed/$$cell.sch cells/$$cell.sch || { echo "cells/$$cell.sch differs from what cells/$$cell.py types"; exit 1; }; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: schematics all test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# PLOTS
# Every datasheet plot has its own target, which runs the one bench it needs. signoff sim empties its
# output folder first, so a bench run at each sign-off corner is given its own --out folder per corner.
PLOT_CORNERS := tt ss_cold ss_hot ff_hot
PLOTS := doc/chain_tt.png doc/startup_tt.png doc/amplifier_gain.png doc/noise_ss_hot.png doc/trips.png \
  doc/model_tt.png doc/pw_bias_layout.png
corner_runs = for corner in $(PLOT_CORNERS); do \
  signoff sim signoff/plesiowake.toml $(1) --corner $$corner --out build/signoff/plesiowake.sim.$(1).$$corner || exit 1; \
  done

demo: doc/chain_tt.png

plots: $(PLOTS)

# One signoff sim at a time, even under -j.
.NOTPARALLEL: plots

doc/chain_tt.png: all
	signoff sim signoff/plesiowake.toml chain --corner tt
	$(PYTHON) -m plesiowake.plots demo $@

doc/startup_tt.png: all
	signoff sim signoff/plesiowake.toml startup --corner tt
	$(PYTHON) -m plesiowake.plots startup $@

doc/amplifier_gain.png: all
	$(call corner_runs,ota_loop)
	$(PYTHON) -m plesiowake.plots amplifier_gain $@

doc/noise_ss_hot.png: all
	signoff sim signoff/plesiowake.toml noise --corner ss_hot
	$(PYTHON) -m plesiowake.plots noise $@

doc/model_tt.png: all
	signoff sim signoff/plesiowake.toml model --corner tt
	$(PYTHON) -m plesiowake.plots model $@

doc/trips.png: all
	$(call corner_runs,th_sweep)
	$(PYTHON) -m plesiowake.plots trips $@

# CROSSINGS
# Each block's shortest bench, and the short decision bench, once at every corner of
# benches/crossings.toml with no mismatch. Outside CI; doc/crossings.rst keeps the results.
CROSSING_CORNERS := tt ss_cold ss_hot ff_hot ff_low_hot ss_high_cold sf_typ fs_typ \
  ss_passive_low_cold ss_passive_low_hot ff_passive_high_cold ff_passive_high_hot \
  sf_low_cold sf_low_hot sf_high_cold sf_high_hot fs_low_cold fs_low_hot fs_high_cold fs_high_hot
CROSSING_BENCHES := bias_supply noise ota_loop th_sweep buffer_loop test_step startup decision

crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "== $$bench $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.txt 2>&1; \
	  grep "^$$bench $$corner" build/crossings/$$bench.$$corner.txt || echo "no figures, see build/crossings/$$bench.$$corner.txt"; \
	done; done

# RECORDS
# Long records of the behavioural model with the transistor block runs behind them, outside CI.
# Results go to build/records and are kept in doc/records.rst; the plots in doc/ named there are
# drawn here. Each corner's bench run has its own --out folder, so `make -j4 records` is safe. A failed
# bench run stops make (use -k to go on); the five model records all run even when one of them fails,
# and the target then fails at the end.
RECORD_CORNERS := tt ss_cold ss_hot ff_hot
TRANSFER_CORNERS := tt        # about 5.5 CPU-minutes a corner
RECORD_RUNS := build/records
RECORD_PLOTS := doc/sensitivity.png doc/false_wakes.png doc/detector_transfer.png doc/baseline_settling.png
RECORD_INPUTS := $(RECORD_CORNERS:%=$(RECORD_RUNS)/model/%/model_parameters.json) \
  $(RECORD_CORNERS:%=$(RECORD_RUNS)/trips/%.json) $(TRANSFER_CORNERS:%=$(RECORD_RUNS)/transfer/%.json) \
  $(RECORD_RUNS)/overload/tt.json

records: $(RECORD_INPUTS)
	@status=0; for record in sensitivity false_wakes settling recovery transfer_model; do \
	  echo "== $$record"; \
	  $(PYTHON) -m plesiowake.records $$record $(RECORD_RUNS) > $(RECORD_RUNS)/$$record.txt 2>&1 \
	    || { echo "$$record failed, see $(RECORD_RUNS)/$$record.txt"; status=1; }; \
	done; \
	$(PYTHON) -m plesiowake.record_plots $(RECORD_RUNS) doc --commit $$(git rev-parse --short HEAD) || status=1; \
	exit $$status

$(RECORD_RUNS)/model/%/model_parameters.json: | all
	@mkdir -p $(@D)
	signoff sim signoff/plesiowake.toml model --corner $* --out build/signoff/records.model.$* > $(RECORD_RUNS)/model.$*.txt 2>&1
	cp build/signoff/records.model.$*/spec/model/$*/model_parameters.json $@

define record_bench
$(RECORD_RUNS)/$(1)/%.json: | all
	@mkdir -p $$(@D)
	signoff sim benches/records.toml $(1) --corner $$* --out build/signoff/records.$(1).$$* > $(RECORD_RUNS)/$(1).$$*.txt 2>&1
	cp build/signoff/records.$(1).$$*/spec/$(1)/$$*/command.log $(RECORD_RUNS)/$(1)/$$*.log
	cp build/signoff/records.$(1).$$*/spec/$(1)/$$*/$(1).json $$@
endef
$(foreach bench,trips transfer overload,$(eval $(call record_bench,$(bench))))

clean:
	rm -rf build spec
