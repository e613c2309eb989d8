"""Tests of the logic testbench and its summary reader"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_tb", ROOT / "benches" / "logic" / "logic_tb.py")
logic_tb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_tb)

CYCLES = 3000


def run_rtl(tmp_path, capsys, rtl):
    status = logic_tb.main(["--views", "rtl", "--rtl", str(rtl), "--cycles", str(CYCLES), "--out", str(tmp_path)])
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = int(value)
    return status, figures


def test_summary_known_answer():
    counts = logic_tb.parse_summary((CASES / "logic_tb_unreset.txt").read_text(), least_cycles=2000)
    assert counts == {"view": "rtl", "cycles": 2197, "checks": 17590, "failures": 58, "unknown_outputs": 1}


def test_summary_missing_fails():
    with pytest.raises(logic_tb.BenchError, match="no summary"):
        logic_tb.parse_summary((CASES / "logic_tb_truncated.txt").read_text())


def test_summary_garbled_fails():
    with pytest.raises(logic_tb.BenchError, match="garbled"):
        logic_tb.parse_summary((CASES / "logic_tb_garbled.txt").read_text())


def test_summary_twice_fails():
    text = (CASES / "logic_tb_unreset.txt").read_text()
    with pytest.raises(logic_tb.BenchError, match="2 summary lines"):
        logic_tb.parse_summary(text + text)


def test_summary_short_run_fails():
    with pytest.raises(logic_tb.BenchError, match="stopped at cycle 2197"):
        logic_tb.parse_summary((CASES / "logic_tb_unreset.txt").read_text(), least_cycles=40000)


def test_design_passes(tmp_path, capsys):
    status, figures = run_rtl(tmp_path, capsys, ROOT / "rtl" / "strix_logic.sv")
    assert status == 0
    assert figures == {"failures": 0, "unknown_outputs": 0}


# each variant breaks one rule of the logic; the unknown count is exact
@pytest.mark.parametrize("case, unknown", [
    ("logic_rising_retime", 0),
    ("logic_one_stage", 0),
    ("logic_three_stage", 0),
    ("logic_async_release", 0),
    ("logic_sync_assert", 1),
    ("logic_bs_unreset", 1),
    ("logic_sync_unreset", 1),
    ("logic_no_reset", 2),
])
def test_variant_is_caught(tmp_path, capsys, case, unknown):
    status, figures = run_rtl(tmp_path, capsys, CASES / f"{case}.sv")
    assert status == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == unknown


def test_missing_netlist_fails(tmp_path, capsys):
    status = logic_tb.main(["--views", "gate", "--gate", str(tmp_path / "absent.v"), "--out", str(tmp_path)])
    output = capsys.readouterr().out
    assert status == 1
    assert "absent.v is missing" in output
    assert "failures =" not in output


def test_missing_simulator_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = logic_tb.main(["--views", "rtl", "--out", str(tmp_path)])
    output = capsys.readouterr().out
    assert status == 1
    assert "iverilog is not on PATH" in output
    assert "failures =" not in output
