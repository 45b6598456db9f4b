#!/usr/bin/env bash
# mp_pfd through the stock ORFS flow
set -uo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
work=$PWD/build/flow
results=$work/results/ihp-sg13g2/mp_pfd/base
logs=$work/logs/ihp-sg13g2/mp_pfd/base
figures=$work/figures.tmp

fail() {
  echo "run.sh: error: $1" >&2
  exit 1
}

# start from an empty run folder
rm -rf "$work"
mkdir -p "$work/netlist" "$work/sta"
started=$(date +%s)

# OpenROAD's read_verilog rejects SystemVerilog (STA-0171), so yosys writes plain Verilog first.
echo "run.sh: converting rtl/mp_pfd.sv"
yosys -q -l "$work/netlist/yosys.log" -p "read_liberty -lib $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
  read_slang rtl/mp_pfd.sv; hierarchy -check -top mp_pfd; \
  write_verilog -noattr -noexpr $work/netlist/mp_pfd.v" >/dev/null \
  || fail "yosys failed (build/flow/netlist/yosys.log)"

# A given netlist leaves the flow without 1_1_yosys_canonicalize.rtlil, so every make call
# reruns all steps. Give every target in this one call.
echo "run.sh: make finish, log in build/flow/make.log"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/build/flow" finish \
  > "$work/make.log" 2>&1 || { tail -20 "$work/make.log"; fail "make failed (build/flow/make.log)"; }
echo "flow_seconds = $(( $(date +%s) - started ))" > "$figures"

# time each corner
for corner in slow fast; do
  echo "run.sh: OpenSTA at $corner"
  STA_CORNER=$corner STA_RESULTS=$results STA_WORK=$work/sta \
    openroad -exit -no_init -threads 1 flow/corner_sta.tcl > "$work/sta/$corner.log" 2>&1 \
    || fail "OpenSTA at $corner failed (build/flow/sta/$corner.log)"
  grep -E '^[a-z_]+ = ' "$work/sta/$corner.log" >> "$figures" \
    || fail "OpenSTA at $corner gave no figures (build/flow/sta/$corner.log)"
done

# read the flow's route and DRV counts
python3 - "$logs" >> "$figures" <<'PYTHON' || fail "a flow report is missing a figure"
import json
import sys

route = json.load(open(f"{sys.argv[1]}/5_2_route.json"))
report = json.load(open(f"{sys.argv[1]}/6_report.json"))
for name, source, key in [
    ("drc_errors", route, "detailedroute__route__drc_errors"),
    ("antenna_nets", route, "detailedroute__antenna__violating__nets"),
    ("antenna_pins", route, "detailedroute__antenna__violating__pins"),
    ("slew_violations", report, "finish__timing__drv__max_slew"),
    ("cap_violations", report, "finish__timing__drv__max_cap"),
    ("fanout_violations", report, "finish__timing__drv__max_fanout"),
    ("flow_setup_slack_ns", report, "finish__timing__setup__ws"),
    ("flow_hold_slack_ns", report, "finish__timing__hold__ws"),
]:
    print(f"{name} = {source[key]}")
PYTHON

# compare the source with the routed database
echo "run.sh: comparing build/flow/netlist/mp_pfd.v with 6_final.odb"
openroad -python -exit flow/compare_netlists.py "$work/netlist/mp_pfd.v" "$results/6_final.odb" \
  > "$work/compare.log" 2>&1
compared=$?
grep -E '^(port|cell|pin|net) ' "$work/compare.log"
grep -E '^netlist_differences = ' "$work/compare.log" >> "$figures" \
  || fail "the comparison gave no count (build/flow/compare.log)"

# write the summary
echo "script_seconds = $(( $(date +%s) - started ))" >> "$figures"
mv "$figures" "$work/summary.txt"
cat "$work/summary.txt"
if [ "$compared" -ne 0 ]; then
  fail "the routed netlist differs from the source"
fi
