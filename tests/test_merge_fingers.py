import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

MERGE = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")
NFET = "sky130_fd_pr__nfet_01v8_lvt"


def test_fingers_in_both_orientations_join():
    lines = [
        ".subckt cell A B G VSS",
        f"X0 A G B VSS {NFET} ad=1 pd=4 as=3 ps=8 w=10 l=0.35",
        f"X1 B G A VSS {NFET} ad=3 pd=8 as=1 ps=4 w=10 l=0.35",
        f"X2 A G B VSS {NFET} ad=2 pd=6 as=2 ps=6 w=10 l=0.35",
        "C0 A VSS 1.5f",
        ".ends",
    ]
    text = merge_fingers.merge(lines)
    devices = [line for line in text if line.startswith("X")]
    assert len(devices) == 1
    assert devices[0].startswith(f"X0 A G B VSS {NFET}")
    assert "m=3" in devices[0] and "w=10 " in devices[0]
    assert "ad=2 " in devices[0] and "ps=6" in devices[0]
    assert "C0 A VSS 1.5f" in text and text[0] == ".subckt cell A B G VSS"


@pytest.mark.parametrize("other", [
    f"X1 A H B VSS {NFET} w=10 l=0.35",
    f"X1 A G C VSS {NFET} w=10 l=0.35",
    f"X1 A G B VB {NFET} w=10 l=0.35",
    f"X1 A G B VSS {NFET} w=5 l=0.35",
    f"X1 A G B VSS {NFET} w=10 l=0.5",
    "X1 A G B VSS sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35",
])
def test_fingers_that_differ_stay_apart(other):
    text = merge_fingers.merge([f"X0 A G B VSS {NFET} w=10 l=0.35", other])
    assert len([line for line in text if line.startswith("X")]) == 2


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([f"X0 A G B VSS {NFET} w=ten l=0.35"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([f"X0 A G B VSS {NFET} l=0.35"])


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, MERGE, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.spice").exists()
