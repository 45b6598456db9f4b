"""Matching checks of the mp_ubuf layout script on drawn copies"""

import importlib.util
from pathlib import Path

import klayout.db  # noqa: F401  the layout script needs it; a missing module fails the test
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "mp_ubuf.py"


@pytest.fixture(scope="module")
def ubuf():
    spec = importlib.util.spec_from_file_location("mp_ubuf_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_drawn_orders_pass(ubuf, tmp_path, capsys):
    ubuf.main(tmp_path / "mp_ubuf.gds")
    printed = capsys.readouterr().out
    assert "input pair: D1 A8 B16 A16 B16 A8 D1" in printed
    assert "load mirror: D1 A3 B6 A3 D1" in printed
    assert (tmp_path / "mp_ubuf.gds").stat().st_size > 0


def test_swapped_pair_units_fail(ubuf, tmp_path, monkeypatch):
    monkeypatch.setattr(ubuf, "PAIR_ORDER", "BABAABBA")
    with pytest.raises(SystemExit, match="input pair: not common-centroid"):
        ubuf.main(tmp_path / "mp_ubuf.gds")
    assert not (tmp_path / "mp_ubuf.gds").exists()


def test_swapped_mirror_units_fail(ubuf, tmp_path, monkeypatch):
    monkeypatch.setattr(ubuf, "MIRROR_ORDER", "BABA")
    with pytest.raises(SystemExit, match="load mirror: not common-centroid"):
        ubuf.main(tmp_path / "mp_ubuf.gds")


def test_miswired_pair_gate_fails(ubuf, tmp_path, monkeypatch):
    # Wire the first A unit's gate to INM while the order still reads ABBAABBA.
    row = ubuf.upper_row

    def miswired():
        specs = row()
        specs[1] = specs[1][:4] + ("INM",) + specs[1][5:]
        return specs

    monkeypatch.setattr(ubuf, "upper_row", miswired)
    with pytest.raises(SystemExit, match="input pair"):
        ubuf.main(tmp_path / "mp_ubuf.gds")
