"""PFD layout figures from the stock flow run"""

import json
import re
from pathlib import Path

from .bench import BenchError, fail, figure, progress

FLOW = Path("build/flow")
RESULTS = Path("results/ihp-sg13g2/mp_pfd/base")
LOGS = Path("logs/ihp-sg13g2/mp_pfd/base")
CORNERS = ("slow", "fast")
SOURCES = ("rtl/mp_pfd.sv", "flow")

# flow report keys that count violations
ROUTE_KEYS = {
    "drc_errors": "detailedroute__route__drc_errors",
    "antenna_nets": "detailedroute__antenna__violating__nets",
    "antenna_pins": "detailedroute__antenna__violating__pins",
}
FINISH_KEYS = {
    "slew": "finish__timing__drv__max_slew",
    "cap": "finish__timing__drv__max_cap",
    "fanout": "finish__timing__drv__max_fanout",
}
SUMMARY_NAMES = ["netlist_differences"] + [
    f"{name}_{corner}_{unit}" for corner in CORNERS
    for name, unit in (("setup_slack", "ns"), ("hold_slack", "ns"), ("ref_to_up", "ps"),
                       ("fb_to_dn", "ps"), ("ref_fb_mismatch", "ps"))]
LINE = re.compile(r"^([a-z_]+) = (\S+)$")


def read_summary(path):
    """Figures of run.sh, one 'name = number' a line."""
    if not path.is_file():
        raise BenchError(f"{path} not found: run make flow first")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            raise BenchError(f"{path}:{number}: line not understood: '{line}'")
        name, text = match.groups()
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is '{text}', not a number") from None
    missing = [name for name in SUMMARY_NAMES if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return values


def read_report(path, keys):
    """Integer counts of a flow metrics file, by our own names."""
    if not path.is_file():
        raise BenchError(f"{path} not found: the flow did not finish")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None
    counts = {}
    for name, key in keys.items():
        if key not in metrics:
            raise BenchError(f"{path} lacks the key {key}")
        value = metrics[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise BenchError(f"{path}: {key} is {value!r}, not a count")
        counts[name] = value
    return counts


def check_fresh(summary, flow, sources):
    """A summary older than the routed database or its sources is from another run."""
    files = [path for source in sources for path in [Path(source), *Path(source).rglob("*")]]
    database = flow / RESULTS / "6_final.odb"
    if not database.is_file():
        raise BenchError(f"{database} not found: the flow did not finish")
    if summary.stat().st_mtime < database.stat().st_mtime:
        raise BenchError(f"{summary} is older than {database}: rerun make flow")
    for path in files:
        if summary.stat().st_mtime < path.stat().st_mtime:
            raise BenchError(f"{path} changed after the flow ran: rerun make flow")


def judge(summary, route, finish):
    """Violations, and the worst slacks over both corners."""
    # Antenna pins are the same violations again, counted by pin.
    drv = sum(finish.values())
    violations = (route["drc_errors"] + route["antenna_nets"] + drv
                  + int(summary["netlist_differences"]))
    setup = min(summary[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    hold = min(summary[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    return violations, setup, hold


def main(flow=FLOW, sources=SOURCES):
    try:
        summary_path = flow / "summary.txt"
        summary = read_summary(summary_path)
        check_fresh(summary_path, flow, sources)
        route = read_report(flow / LOGS / "5_2_route.json", ROUTE_KEYS)
        finish = read_report(flow / LOGS / "6_report.json", FINISH_KEYS)
        violations, setup, hold = judge(summary, route, finish)
    except (BenchError, OSError) as error:
        fail(str(error))

    progress(f"detailed route: {route['drc_errors']} DRC errors, {route['antenna_nets']} antenna nets "
             f"({route['antenna_pins']} pins); slew, cap and fanout: {finish['slew']}, {finish['cap']}, "
             f"{finish['fanout']}; netlist differences: {summary['netlist_differences']:.0f}")
    for corner in CORNERS:
        progress(f"{corner}: setup {summary[f'setup_slack_{corner}_ns']:.4f} ns, "
                 f"hold {summary[f'hold_slack_{corner}_ns']:.4f} ns, REF to UP minus FB to DN "
                 f"{summary[f'ref_fb_mismatch_{corner}_ps']:+.2f} ps "
                 f"({summary[f'ref_to_up_{corner}_ps']:.2f} - {summary[f'fb_to_dn_{corner}_ps']:.2f})")
    figure("violations", violations)
    figure("setup_slack_ns", setup)
    figure("hold_slack_ns", hold)


if __name__ == "__main__":
    main()
