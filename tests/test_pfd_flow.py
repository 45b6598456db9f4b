"""Tests of the pfd_flow bench on made-up flow results"""

import json
import os

import pytest

from mimic import pfd_flow

SUMMARY = {
    "flow_seconds": 44,
    "setup_slack_slow_ns": 0.6111, "hold_slack_slow_ns": 0.6862,
    "ref_to_up_slow_ps": 808.93, "fb_to_dn_slow_ps": 811.31, "ref_fb_mismatch_slow_ps": -2.38,
    "setup_slack_fast_ns": 1.1316, "hold_slack_fast_ns": 0.2758,
    "ref_to_up_fast_ps": 336.91, "fb_to_dn_fast_ps": 337.62, "ref_fb_mismatch_fast_ps": -0.71,
    "netlist_differences": 1,
}
ROUTE = {
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 1,
    "detailedroute__antenna__violating__pins": 3,
}
FINISH = {
    "finish__timing__drv__max_slew": 1,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 2,
    "finish__timing__setup__ws": 0.6176,
}


def make_flow(root, summary=SUMMARY, route=ROUTE, finish=FINISH, extra=""):
    """A flow folder with its sources a minute older than its results."""
    source = root / "mp_pfd.sv"
    source.write_text("module mp_pfd;\nendmodule\n")
    flow = root / "flow"
    for folder in (pfd_flow.RESULTS, pfd_flow.LOGS):
        (flow / folder).mkdir(parents=True)
    (flow / pfd_flow.RESULTS / "6_final.odb").write_bytes(b"")
    (flow / pfd_flow.LOGS / "5_2_route.json").write_text(json.dumps(route))
    (flow / pfd_flow.LOGS / "6_report.json").write_text(json.dumps(finish))
    lines = [f"{name} = {value}" for name, value in summary.items()]
    (flow / "summary.txt").write_text("\n".join(lines) + "\n" + extra)
    past = os.stat(flow / "summary.txt").st_mtime - 60
    os.utime(source, (past, past))
    os.utime(flow / pfd_flow.RESULTS / "6_final.odb", (past, past))
    return flow, (str(source),)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line and not line.startswith("#"))}


# figures from known reports
def test_known_figures(tmp_path, capsys):
    flow, sources = make_flow(tmp_path)
    pfd_flow.main(flow, sources)
    output = capsys.readouterr().out
    # 2 DRC + 1 antenna net + 3 slew, cap and fanout + 1 netlist difference
    assert figures(output) == {"violations": 7, "setup_slack_ns": 0.6111, "hold_slack_ns": 0.2758}
    assert "slow: setup 0.6111 ns, hold 0.6862 ns, REF to UP minus FB to DN -2.38 ps" in output
    assert "fast:" in output and "-0.71 ps" in output


def test_negative_slack_prints_negative(tmp_path, capsys):
    flow, sources = make_flow(tmp_path, dict(SUMMARY, setup_slack_fast_ns=-0.125, hold_slack_slow_ns=-0.031))
    pfd_flow.main(flow, sources)
    found = figures(capsys.readouterr().out)
    assert found["setup_slack_ns"] == -0.125
    assert found["hold_slack_ns"] == -0.031


# failures
def test_missing_report_key_fails(tmp_path, capsys):
    finish = {key: value for key, value in FINISH.items() if key != "finish__timing__drv__max_cap"}
    flow, sources = make_flow(tmp_path, finish=finish)
    with pytest.raises(SystemExit) as exit_info:
        pfd_flow.main(flow, sources)
    assert exit_info.value.code != 0
    assert "finish__timing__drv__max_cap" in capsys.readouterr().err


def test_missing_summary_figure_fails(tmp_path, capsys):
    summary = {name: value for name, value in SUMMARY.items() if name != "hold_slack_fast_ns"}
    flow, sources = make_flow(tmp_path, summary)
    with pytest.raises(SystemExit):
        pfd_flow.main(flow, sources)
    assert "hold_slack_fast_ns" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["setup_slack_slow_ns = n/a", "Error: corner_sta.tcl, 16"])
def test_unparsed_line_fails(tmp_path, capsys, line):
    flow, sources = make_flow(tmp_path, extra=line + "\n")
    with pytest.raises(SystemExit):
        pfd_flow.main(flow, sources)
    assert "summary.txt:13" in capsys.readouterr().err


def test_missing_flow_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        pfd_flow.main(tmp_path / "flow", ())
    assert "make flow" in capsys.readouterr().err


def test_source_newer_than_flow_fails(tmp_path, capsys):
    flow, sources = make_flow(tmp_path)
    later = os.stat(flow / "summary.txt").st_mtime + 60
    os.utime(sources[0], (later, later))
    with pytest.raises(SystemExit):
        pfd_flow.main(flow, sources)
    assert "changed after the flow ran" in capsys.readouterr().err


def test_summary_older_than_layout_fails(tmp_path, capsys):
    flow, sources = make_flow(tmp_path)
    os.utime(flow / "summary.txt", (0, 0))
    with pytest.raises(SystemExit):
        pfd_flow.main(flow, sources)
    assert "older than" in capsys.readouterr().err
