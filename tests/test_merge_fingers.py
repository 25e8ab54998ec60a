import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parent.parent / "tools/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """* cell
.subckt cell a b g vdd vss
X0 a g b vss nfet ad=0.5 pd=3 as=0.2 ps=1 w=2 l=0.15
X1 b g a vss nfet ad=0.4 pd=2 as=0.6 ps=4 w=2 l=0.15
X2 a g b vss nfet ad=0.5 pd=3 as=0.2 ps=1 w=1 l=0.15
X3 a a vdd vdd pfet ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.35
C0 a vss 1e-15
.ends cell""".splitlines()


def test_fingers_with_swapped_ends_merge_with_their_geometry_on_each_net():
    merged = merge_fingers.merge(NETLIST)
    devices = [line for line in merged if merge_fingers.is_device(line)]
    assert len(devices) == 3
    first = devices[0].split()
    assert first[:6] == ["X0", "a", "g", "b", "vss", "nfet"]
    params = dict(word.split("=") for word in first[6:])
    # on net a: 0.5 from X0's drain and 0.6 from X1's source, so 0.55 a finger
    assert float(params["ad"]) == pytest.approx(0.55)
    assert float(params["as"]) == pytest.approx(0.3)
    assert float(params["pd"]) == pytest.approx(3.5)
    assert float(params["ps"]) == pytest.approx(1.5)
    assert params["m"] == "2" and params["mult"] == "2" and params["w"] == "2"


def test_other_widths_and_lines_are_kept_in_place():
    merged = merge_fingers.merge(NETLIST)
    assert merged[0] == "* cell" and merged[-1] == ".ends cell" and "C0 a vss 1e-15" in merged
    assert any(line.startswith("X2 a g b vss nfet") and " m=" not in line for line in merged)


def test_a_multiplied_device_is_refused():
    with pytest.raises(merge_fingers.MergeError, match="already multiplied"):
        merge_fingers.merge(["X0 a g b vss nfet w=1 l=0.15 m=2"])
