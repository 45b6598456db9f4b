# mimic-pump build and run targets

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := mp_bias mp_isrc mp_slice mp_sw mp_ramp mp_ubuf mp_lpf
CONFIG := signoff/mimic_pump.toml
CORNER ?= tt
BENCHES := function mismatch spo ripple model pm_replica pm_buffer startup hold power acquire noise pfd_tb pfd_flow

NETLISTS := $(CELLS:%=build/xschem/%.spice) build/spice/mp_pfd.spice

.PHONY: all netlist sim table test signoff clean gds layout-png flow

all: netlist

netlist: $(NETLISTS)

# leaf cells from xschem
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# PFD through the kit's stock OpenROAD flow; its SPEF adds the routed wiring to the PFD's SPICE
PFD_SPEF := build/flow/results/ihp-sg13g2/mp_pfd/base/6_final.spef

$(PFD_SPEF): rtl/mp_pfd.sv $(wildcard flow/*)
	flow/run.sh

flow:
	flow/run.sh

# PFD from its cell netlist, with the routed wiring
build/spice/mp_pfd.spice: rtl/mp_pfd.sv scripts/pfd_spice.py $(PFD_SPEF)
	@mkdir -p build/spice
	$(PYTHON) scripts/pfd_spice.py rtl/mp_pfd.sv $@

# drawn core and its LVS schematic
PYTHON_EXE ?= python3

DRAWN := mp_core mp_ubuf mp_bias mp_lpf
gds: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lvs/%.spice) build/xschem/mp_lpf_schematic.spice

# every block's script imports the core script's helpers
build/gds/%.gds: layout/%.py layout/mp_core.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py

# the filter's schematic under its own name, the lpf bench's reference
build/xschem/mp_lpf_schematic.spice: build/xschem/mp_lpf.spice
	sed 's/^\.subckt mp_lpf /.subckt mp_lpf_schematic /' $< > $@

build/lvs/mp_core.spice: build/xschem/mp_isrc.spice build/xschem/mp_slice.spice build/xschem/mp_sw.spice build/xschem/mp_ramp.spice spice/mp_core.spice
	@mkdir -p build/lvs
	cat $^ > $@

# A drawn leaf's LVS schematic leaves out the estimated wire loads, which extraction replaces.
build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p build/lvs
	grep -v ' cparasitic ' $< > $@

# The committed picture doc/mp_core_layout.png is made by this target. Remake it after a layout change.
layout-png: build/gds/mp_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/gds/mp_core.gds doc/mp_core_layout.png

# one bench at one corner while designing: make sim BENCH=spo CORNER=tt
sim: netlist gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole macro at typical without mismatch samples: every bench once, side by side, one table;
# BENCHES=power runs one bench, the longest start first
JOBS ?= $(shell nproc)
LONGEST := acquire model spo function ripple
TABLE_ORDER := $(filter $(LONGEST),$(BENCHES)) $(filter-out $(LONGEST),$(BENCHES))

table: netlist gds
	@rm -rf build/table && mkdir -p build/table && date +%s > build/table/start
	@echo "running $(words $(TABLE_ORDER)) benches at $(CORNER), $(JOBS) at a time"
	@$(MAKE) --no-print-directory -k -j $(JOBS) $(TABLE_ORDER:%=build/table/%.md); status=$$?; \
	  first=$$(ls build/table/*.md 2>/dev/null | head -1); \
	  if test -n "$$first"; then head -2 $$first > build/table.md; fi; \
	  for bench in $(BENCHES); do \
	    if test -f build/table/$$bench.md; then tail -n +3 build/table/$$bench.md >> build/table.md; fi; \
	  done; \
	  cat build/table.md; \
	  echo "whole table in $$(( $$(date +%s) - $$(cat build/table/start) )) s"; \
	  echo "a missed row is printed, not fatal: the sign-off judges every corner"; \
	  exit $$status

# one bench of the table in its own folder, since two runs may not share one
build/table/%.md:
	@signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0 -j 1 --out build/table/$* > build/table/$*.log 2>&1; \
	  elapsed=$$(( $$(date +%s) - $$(cat build/table/start) )); \
	  if test -f build/table/$*/spec/table.md; then \
	    cp build/table/$*/spec/table.md $@; \
	    verdict=done; grep -q '^row .*not measured' build/table/$*.log && verdict=FAILED; \
	    echo "$* $$verdict at $$elapsed s"; grep '^row ' build/table/$*.log | sed 's/^/  /'; \
	    test $$verdict = done; \
	  else \
	    echo "$* FAILED at $$elapsed s (build/table/$*.log):"; tail -20 build/table/$*.log; exit 1; \
	  fi

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist gds
	signoff run $(CONFIG)

# records outside CI, written under build/records
# CORE=extracted runs them on the drawn cells' extracted netlists (capacitance only)
.PHONY: lock-record drift-record crossings-record review-runs spo-split spo-point core-netlist model-records
CORE ?= schematic
CORE_NETLIST := build/signoff/mp_core/netlists/mp_core.spice
ifeq ($(CORE),extracted)
RECORD_ENV := CORE_NETLIST=$(CORE_NETLIST)
RECORD_DEPS := netlist core-netlist
else ifeq ($(CORE),schematic)
RECORD_ENV :=
RECORD_DEPS := netlist
else
$(error CORE must be schematic or extracted, not $(CORE))
endif

core-netlist: gds
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only lvs,pex -j 2 || exit 1; \
	  test -s build/signoff/$$cell/netlists/$$cell.spice || exit 1; done

lock-record: $(RECORD_DEPS)
	$(RECORD_ENV) $(PYTHON) -m mimic.lock

drift-record: $(RECORD_DEPS)
	$(RECORD_ENV) $(PYTHON) -m mimic.drift

crossings-record: $(RECORD_DEPS)
	$(RECORD_ENV) $(PYTHON) -m mimic.crossings

# SEEDS: the mismatch samples of the largest positive and negative mismatch, as P,N
review-runs: $(RECORD_DEPS)
	$(RECORD_ENV) $(PYTHON) -m mimic.review_runs $(if $(SEEDS),--seeds $(SEEDS))

spo-split: $(RECORD_DEPS)
	$(RECORD_ENV) $(PYTHON) scripts/spo_split.py $(if $(filter extracted,$(CORE)),--out build/records/spo_split_extracted)

# one nominal spo point a range at tt, for a layout change before the whole sign-off
spo-point: $(RECORD_DEPS)
	$(RECORD_ENV) $(PYTHON) scripts/spo_point.py $(if $(filter extracted,$(CORE)),--out build/records/spo_point_extracted)

# long records on the real-number model at CORNER, its parameters from block simulations of both ranges
model-records: $(RECORD_DEPS)
	$(RECORD_ENV) $(PYTHON) -m mimic.model_records --corner $(CORNER)

# PFD logic bench by itself
.PHONY: pfd-tb datasheet-plots
pfd-tb:
	$(PYTHON) -m mimic.pfd_tb build/pfd_tb

# The committed datasheet curves doc/datasheet_*.png are made by this target from the last
# sign-off run of the macro. Remake them after a run that changes the figures.
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/mimic_pump --out doc

clean:
	rm -rf build
