# mimic-pump build and run targets

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := mp_bias mp_isrc mp_sw mp_ramp mp_ubuf mp_lpf
CONFIG := signoff/mimic_pump.toml
CORNER ?= tt
BENCHES := function mismatch spo ripple pm_replica pm_buffer startup power acquire noise

NETLISTS := $(CELLS:%=build/xschem/%.spice) build/spice/mp_pfd.spice

.PHONY: all netlist sim table test signoff clean

all: netlist

netlist: $(NETLISTS)

# leaf cells from xschem
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# PFD from its cell netlist
build/spice/mp_pfd.spice: rtl/mp_pfd.sv scripts/pfd_spice.py
	@mkdir -p build/spice
	$(PYTHON) scripts/pfd_spice.py rtl/mp_pfd.sv $@

# one bench at one corner while designing: make sim BENCH=spo CORNER=tt
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole macro at typical: every bench once, one table
table: netlist
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  echo "running $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) > build/table_$$bench.log 2>&1; \
	  test -f build/signoff/mimic_pump.sim.$$bench/spec/table.md || { tail -20 build/table_$$bench.log; exit 1; }; \
	done
	@head -2 build/signoff/mimic_pump.sim.function/spec/table.md > build/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/mimic_pump.sim.$$bench/spec/table.md >> build/table.md; done
	@cat build/table.md
	@echo "a missed row is printed, not fatal: the sign-off judges every corner"

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
