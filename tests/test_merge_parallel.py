"""scripts/merge_parallel.py on a written netlist (tests/cases/merge_parallel_in.spice)."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_parallel", ROOT / "scripts" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(field.split("=", 1) for field in fields[6:])


def test_fingers_merge_with_area_kept():
    text, (count_in, count_out, dropped) = merge_parallel.merge((ROOT / "tests/cases/merge_parallel_in.spice").read_text())
    assert (count_in, count_out, dropped) == (7, 3, 1)
    pair, wide, other = devices(text)
    assert pair[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    p = params(pair)
    assert (p["m"], p["mult"], p["w"], p["l"]) == ("3", "3", "1", "2")
    # the swapped finger's drain area belongs to node a, so a carries 0.2 on every finger
    assert float(p["ad"]) == 0.2 and float(p["as"]) == 0.1
    assert float(p["pd"]) == 2 and float(p["ps"]) == 1
    q = params(wide)
    assert (q["m"], q["w"]) == ("2", "2")
    # a device in another subcircuit with the same local nets stays its own
    assert params(other)["m"] == "1"
    assert "C0 a vss 1.5f" in text


def test_unparsed_field_fails():
    bad = ".subckt x a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=2 stray\n.ends x\n"
    try:
        merge_parallel.merge(bad)
    except ValueError as error:
        assert "stray" in str(error)
    else:
        raise AssertionError("an unparsed field passed")
