import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import truss_layout  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def parse(*body):
    return truss_layout.parse_subcircuit([".subckt cell A B VIN VSS", *body, ".ends"], "cell")


def test_mosfet_line_gives_its_device():
    (device,) = parse(f"xny3 X4 G3 VSS VBD {NFET} w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=13 ; sized at ss_cold")
    assert device.name == "xny3" and device.kind == "n"
    assert device.nets == ("X4", "G3", "VSS", "VBD")
    assert (device.width, device.length, device.copies) == (10.0, 0.35, 13)
    assert truss_layout.fingers_of(device) == (10.0, 13)
    assert truss_layout.well_of(device) == ("pocket", "VBD")


def test_mim_line_and_wide_pfet():
    mim, pfet = parse(f"xcb5 G5 X5 {MIM} w=60 l=60", f"xhdx VRING DX VIN VIN {PFET} w=40 l=0.35 ad=1 as=1 pd=1 ps=1")
    assert mim.kind == "mim" and mim.nets == ("G5", "X5") and (mim.width, mim.length, mim.copies) == (60.0, 60.0, 1)
    assert truss_layout.fingers_of(pfet) == (10.0, 4)
    assert truss_layout.well_of(pfet) == ("n", "VIN")


def test_sections_clusters_and_continuations():
    devices = parse(
        "* DRIVER",
        "* Bootstrapped stages.",
        "* stage 1",
        f"xa X1 G1 VSS VSS {NFET}",
        "+ w=1 l=0.15",
        f"xb X1 G1 VIN VIN {PFET} w=1 l=0.35",
        "* stage 2",
        f"xc X2 X1 VSS VSS {NFET} w=1 l=0.15",
        "* DIS THRESHOLD",
        f"xd DX DIS VSS VSS {NFET} w=1 l=0.15",
    )
    assert [d.section for d in devices] == ["DRIVER", "DRIVER", "DRIVER", "DIS THRESHOLD"]
    assert devices[0].cluster == devices[1].cluster != devices[2].cluster != devices[3].cluster
    assert devices[0].width == 1.0


@pytest.mark.parametrize("line", [
    f"xa X1 G1 VSS VSS {NFET} w=ten l=0.15",
    f"xa X1 G1 VSS VSS {NFET} l=0.15",
    f"xa X1 G1 VSS VSS {NFET} w=1",
    f"xa X1 G1 VSS VSS {NFET} w=1 l=0.15 m=2.5",
    f"xa X1 G1 VSS VSS {NFET} w=1 l=0.15 nf=2",
    f"xa X1 G1 VSS VSS {NFET} w=1 w=2 l=0.15",
    f"xa X1 G1 VSS {NFET} w=1 l=0.15",
    f"xa X1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    f"xa G1 X1 {MIM} w=5",
    "c1 X1 VSS 10f",
    "m1 X1 G1 VSS VSS nmos w=1u l=0.15u",
    "xa X1 G1 VSS VSS",
])
def test_garbled_or_unknown_line_fails(line):
    with pytest.raises(truss_layout.NetlistError):
        parse(line)


def test_missing_subcircuit_or_end_fails():
    with pytest.raises(truss_layout.NetlistError):
        truss_layout.parse_subcircuit([".subckt other A", ".ends"], "cell")
    with pytest.raises(truss_layout.NetlistError):
        truss_layout.parse_subcircuit([".subckt cell A", f"xa A A A A {NFET} w=1 l=0.15"], "cell")


@pytest.mark.parametrize("cell", ["truss_ro", "truss_booster", "truss_pump"])
def test_every_instance_of_the_drawn_schematics_is_read(cell):
    path = os.path.join(ROOT, "circuits", f"{cell}.spice")
    with open(path) as schematic:
        written = sum(1 for line in schematic if line.strip().lower().startswith("x"))
    assert len(truss_layout.read_subcircuit(path, cell)) == written


def resized(cell, sizes, folder):
    """A copy of a drawn block's schematic with the named instances given new parameters."""
    with open(os.path.join(ROOT, "circuits", f"{cell}.spice")) as schematic:
        text = schematic.read()
    for name, changes in sizes.items():
        pattern = re.compile(rf"^({name} .*)$", re.MULTILINE | re.IGNORECASE)
        line = pattern.search(text).group(1).split(";")[0].rstrip()
        for key, value in changes.items():
            if re.search(rf"\b{key}=", line):
                line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
            else:
                line += f" {key}={value}"
        text = pattern.sub(line, text, count=1)
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return str(path)


def test_booster_sizes_follow_its_schematic(tmp_path):
    path = resized("truss_booster", {
        "xcf1": {"m": 77}, "xcf2": {"m": 77},
        "xn6": {"m": 333}, "xn7": {"m": 333},
        "xn1": {"w": 10, "l": 0.5, "m": 13}, "xn4": {"w": 10, "l": 0.5, "m": 13},
        "xp1": {"w": 20, "l": 0.35, "m": 3}, "xp4": {"w": 20, "l": 0.35, "m": 3},
    }, tmp_path)
    side, plates, precharge, cells = truss_layout.booster_sizes(path)
    assert (side, plates) == (30.0, 77)
    assert truss_layout.fingers_of(precharge) == (10.0, 333)
    assert cells["xn1"] == (130.0, 0.5, 13) and cells["xp1"] == (60.0, 0.35, 6)  # pfet fingers of at most 10 um


def test_pump_sizes_follow_its_schematic(tmp_path):
    plates = {f"xc{stage}{side}": {"w": 22, "l": 22, "m": 3} for stage in range(1, 5) for side in "xy"}
    nfets = {f"xn{stage}{side}": {"w": 10, "l": 0.5, "m": 5} for stage in range(1, 5) for side in "xy"}
    pfets = {f"xp{stage}{side}": {"w": 4, "l": 0.5, "m": 3} for stage in range(1, 5) for side in "xy"}
    path = resized("truss_pump", {**plates, **nfets, **pfets, "xcs": {"w": 30, "l": 30, "m": 11}}, tmp_path)
    stages, cp_side, cp_plates, cs_side, cs_plates, nfet, pfet = truss_layout.pump_sizes(path)
    assert (stages, cp_side, cp_plates, cs_side, cs_plates) == (4, 22.0, 3, 30.0, 11)
    assert nfet == (50.0, 0.5) and pfet == (12.0, 0.5)


def test_mismatched_branches_fail(tmp_path):
    path = resized("truss_booster", {"xcf1": {"m": 60}, "xcf2": {"m": 59}}, tmp_path)
    with pytest.raises(truss_layout.NetlistError):
        truss_layout.booster_sizes(path)


@pytest.mark.parametrize("nfet_fingers, pfet_fingers", [(10, 2), (40, 8), (160, 32)])
def test_every_schmitt_diffusion_has_a_tap_within_15_um(nfet_fingers, pfet_fingers):
    # Latch-up rules LU.2 and LU.3
    side, plates, precharge, cells = truss_layout.booster_sizes(os.path.join(ROOT, "circuits", "truss_booster.spice"))
    for names, fingers in ((("xn0", "xn1"), nfet_fingers), (("xp0", "xp1"), pfet_fingers)):
        for name in names:
            width, length, count = cells[name]
            cells[name] = (width / count * fingers, length, fingers)
    layout = truss_layout.db.Layout()
    layout.dbu = 0.001
    drawing = truss_layout.Drawing(layout, "half")
    truss_layout.schmitt_half(drawing, 0.0, cells)

    def region(first, second):
        found = [truss_layout.db.Region(drawing.cell.begin_shapes_rec(layout.layer(*layer))) for layer in (first, second)]
        return found[0] & found[1]

    for implant, tap_implant in ((truss_layout.NSDM, truss_layout.PSDM), (truss_layout.PSDM, truss_layout.NSDM)):
        devices, taps = region(truss_layout.DIFF, implant), region(truss_layout.TAP, tap_implant)
        assert not devices.is_empty() and not taps.is_empty()
        assert (devices - taps.sized(14900)).is_empty()
