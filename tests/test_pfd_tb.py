"""Log parsing of the PFD's Icarus bench"""

import pytest

from mimic import pfd_tb
from mimic.bench import BenchError

RESET_LOG = """unknown_flops_at_start = 2
checks = 18
unknown_outputs = 0
end of reset test
benches/pfd_tb/pfd_tb.sv:233: $finish called at 37251 (1ps)
"""

SEQUENCE_LOG = """unknown_flops_at_start = 2
mismatch at 6007 ps on DN: netlist 1 (2 rises, 1 falls), model 0 (1 rises, 1 falls)
mismatch at 6007 ps on DNB: netlist 0 (1 rises, 2 falls), model 1 (1 rises, 1 falls)
checks = 255
failures = 2
end of sequence test
"""


# logs with their counts
def test_reset_log_counts():
    values = pfd_tb.parse(RESET_LOG, "reset")
    assert values["unknown_outputs"] == 0
    assert values["checks"] == 18


def test_sequence_log_counts():
    assert pfd_tb.parse(SEQUENCE_LOG, "sequence")["failures"] == 2


# logs that must fail
@pytest.mark.parametrize("log, test, line", [
    (RESET_LOG, "reset", "unknown_outputs = 0"),
    (RESET_LOG, "reset", "checks = 18"),
    (SEQUENCE_LOG, "sequence", "failures = 2"),
])
def test_missing_count_fails(log, test, line):
    with pytest.raises(BenchError, match="no '"):
        pfd_tb.parse(log.replace(line + "\n", ""), test)


@pytest.mark.parametrize("log, test", [(RESET_LOG, "reset"), (SEQUENCE_LOG, "sequence")])
def test_missing_end_marker_fails(log, test):
    with pytest.raises(BenchError, match="did not reach its end"):
        pfd_tb.parse(log.replace(f"end of {test} test\n", ""), test)


def test_other_test_marker_fails():
    with pytest.raises(BenchError, match="did not reach its end"):
        pfd_tb.parse(SEQUENCE_LOG.replace("end of sequence test", "end of reset test"), "sequence")


def test_unread_count_fails():
    with pytest.raises(BenchError, match="cannot read"):
        pfd_tb.parse(SEQUENCE_LOG.replace("failures = 2", "failures = x"), "sequence")


def test_repeated_count_fails():
    with pytest.raises(BenchError, match="twice"):
        pfd_tb.parse(SEQUENCE_LOG + "failures = 0\n", "sequence")


def test_no_reads_fails():
    with pytest.raises(BenchError, match="read no outputs"):
        pfd_tb.parse(SEQUENCE_LOG.replace("checks = 255", "checks = 0"), "sequence")


def test_known_flops_before_reset_fail():
    with pytest.raises(BenchError, match="not tested"):
        pfd_tb.parse(RESET_LOG.replace("unknown_flops_at_start = 2", "unknown_flops_at_start = 0"), "reset")


# a tool that fails
def test_failing_tool_raises(tmp_path):
    with pytest.raises(BenchError, match="failed"):
        pfd_tb.run_tool(["false"], tmp_path / "false.log")
