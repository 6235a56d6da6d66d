import csv
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402
import sweep  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"

COLDSTART_ROWS = [
    "strobe_time,tt vdd=0.2,0.95,ms,schematic",
    "strobe_time,tt vdd=0.15,2.5,ms,schematic",
    "strobe_periods,tt vdd=0.2,52.0,periods,schematic",
    "strobe_periods,tt vdd=0.15,60.0,periods,schematic",
    "vint_after_strobe,tt vdd=0.2,1.05,V,schematic",
    "vint_after_strobe,tt vdd=0.15,0.9,V,schematic",
    "coldstart_current,tt vdd=0.2,0.88,uA,schematic",
    "coldstart_current,tt vdd=0.15,0.5,uA,schematic",
]


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def make_run(root, bench, corner, rows, posts=None, status=0, drawn="spice"):
    folder = os.path.join(root, f"{bench}_{corner}")
    for cell in sweep.DRAWN:
        write(os.path.join(folder, "netlists", f"{cell}.{drawn}"), "")
    if rows is not None:
        write(os.path.join(folder, "spec", "values.csv"), HEADER + "".join(row + "\n" for row in rows))
    for vdd, text in (posts or {}).items():
        write(os.path.join(folder, "spec", bench, f"{corner}_vdd_{vdd}", "post.log"), text)
    write(folder + ".status", f"{status}\n")
    return folder


def figures(rows):
    return {(row[2], row[3]): (row[4], row[6]) for row in rows}


# READING VALUES.CSV

@pytest.mark.parametrize("order", [1, -1])
def test_rows_in_either_order(tmp_path, order):
    path = tmp_path / "values.csv"
    write(str(path), HEADER + "".join(row + "\n" for row in COLDSTART_ROWS[::order]))
    points = sweep.read_values(str(path))
    assert points[("tt", 0.2)]["strobe_time"] == (0.95, "ms")
    assert points[("tt", 0.15)]["vint_after_strobe"] == (0.9, "V")
    assert points[("tt", 0.15)]["strobe_periods"] == (60.0, "periods")
    assert len(points) == 2


def test_samples_are_left_out(tmp_path):
    path = tmp_path / "values.csv"
    write(str(path), HEADER + "booster_ratio,tt vdd=0.15,1.78,,schematic\n"
          "booster_ratio_mismatch,tt vdd=0.15 sample 1,1.45,,schematic\n")
    assert sweep.read_values(str(path)) == {("tt", 0.15): {"booster_ratio": (1.78, "")}}


@pytest.mark.parametrize("text", [
    "",
    "row;where;value;unit;netlist\n",
    HEADER + "strobe_time,tt vdd=0.2,0.95,ms\n",
    HEADER + "strobe_time,tt,0.95,ms,schematic\n",
    HEADER + "strobe_time,tt vdd=0.2,fast,ms,schematic\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    write(str(path), text)
    with pytest.raises(sweep.SweepError):
        sweep.read_values(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_values(str(tmp_path / "values.csv"))


# COLLECTING A RUN

TT_POST = {
    "0.15": "strobe_count = 1\nstrobe_ms = 2.5\nstrobe_periods = 60\nvint_v = 0.9\niin_ua = 0.5\n",
    "0.2": "strobe_count = 1\nstrobe_ms = 0.95\nstrobe_periods = 52\nvint_v = 1.05\niin_ua = 0.88\n",
}


def test_figures_agree_with_values(tmp_path):
    folder = make_run(str(tmp_path), "coldstart", "tt", COLDSTART_ROWS, TT_POST)
    found = figures(sweep.collect_run(folder, "coldstart", "tt", ["0.15", "0.2"]))
    assert found[("0.15", "strobe_ms")] == ("2.5", "")
    assert found[("0.2", "strobe_periods")] == ("52", "")
    assert found[("0.2", "iin_ua")] == ("0.88", "")


def test_figures_disagreeing_with_values_fail(tmp_path):
    posts = dict(TT_POST, **{"0.2": TT_POST["0.2"].replace("vint_v = 1.05", "vint_v = 1.25")})
    folder = make_run(str(tmp_path), "coldstart", "tt", COLDSTART_ROWS, posts)
    with pytest.raises(sweep.SweepError):
        sweep.collect_run(folder, "coldstart", "tt", ["0.15", "0.2"])


def test_missing_strobe_kept_empty(tmp_path):
    # signoff drops a row from values.csv at every voltage once one run of it gives no value
    posts = {"0.15": "vmax_v = 0.152223\nstrobe_count = 0\n", "0.2": TT_POST["0.2"]}
    rows = ["strobe_count,tt vdd=0.15,0.0,pulses,schematic", "strobe_count,tt vdd=0.2,1.0,pulses,schematic"]
    folder = make_run(str(tmp_path), "coldstart", "tt", rows, posts, status=1)
    found = figures(sweep.collect_run(folder, "coldstart", "tt", ["0.15", "0.2"]))
    assert found[("0.15", "strobe_ms")] == ("", "no strobe")
    assert found[("0.15", "vint_v")] == ("", "no strobe")
    assert found[("0.2", "strobe_ms")] == ("0.95", "")
    assert found[("0.2", "vint_v")] == ("1.05", "")


def test_missing_clock_kept_empty(tmp_path):
    posts = {
        "0.1": "Traceback (most recent call last):\nmeasure booster: 0 CK periods, 21 edges needed\n",
        "0.2": "ratio = 1.78017\nck2_over_vin = 1.6974\n",
    }
    folder = make_run(str(tmp_path), "booster", "ff_hot", [], posts, status=1)
    found = figures(sweep.collect_run(folder, "booster", "ff_hot", ["0.1", "0.2"]))
    assert found[("0.1", "ratio")] == ("", "no clock")
    assert found[("0.1", "ck2_over_vin")] == ("", "no clock")
    assert found[("0.2", "ratio")] == ("1.78017", "")
    assert found[("0.2", "ck2_over_vin")] == ("1.6974", "")


def test_run_without_figures_is_recorded(tmp_path):
    folder = make_run(str(tmp_path), "booster", "tt", None, status=2)
    rows = sweep.collect_run(folder, "booster", "tt", ["0.1", "0.2"])
    assert len(rows) == 4
    assert all(row[4] == "" and "no figures" in row[6] for row in rows)


def test_schematic_run_fails(tmp_path):
    rows = ["booster_ratio,tt vdd=0.15,1.78,,schematic"]
    folder = make_run(str(tmp_path), "booster", "tt", rows, drawn="schematic.spice")
    with pytest.raises(sweep.SweepError):
        sweep.collect_run(folder, "booster", "tt", ["0.15"])


def test_missing_file_of_a_clean_run_fails(tmp_path):
    folder = make_run(str(tmp_path), "booster", "tt", None, status=0)
    with pytest.raises(sweep.SweepError):
        sweep.collect_run(folder, "booster", "tt", ["0.1"])


def test_sheet_names_its_source(tmp_path):
    root = str(tmp_path)
    write(os.path.join(root, "stamp"), "2026-01-02\nabc1234\nclean\n")
    make_run(root, "booster", "tt", ["booster_ratio,tt vdd=0.15,1.78,,schematic"],
             {"0.15": "ratio = 1.78\nck2_over_vin = 1.70\n"})
    target = os.path.join(root, "sweep.csv")
    sweep.collect(root, target, ["tt"], [("booster", ["0.15"])])
    with open(target) as handle:
        first = handle.readline()
        table = list(csv.DictReader(handle))
    assert first.startswith("# Generated by `make sweep` (doc/sweep.py) on 2026-01-02 from commit abc1234")
    assert [row["value"] for row in table] == ["1.78", "1.7"]


# READING THE SHEET AND THE MODEL FOR THE PLOTS
SHEET = ("# Generated by `make sweep` (doc/sweep.py) on 2026-01-02 from commit abc1234, on the extracted core\n"
         "bench,corner,vdd_v,figure,value,unit,reason\n")


def test_sheet_keeps_missing_points_empty(tmp_path):
    path = tmp_path / "sweep.csv"
    write(str(path), SHEET + "booster,ff_hot,0.1,ratio,,,no clock\nbooster,ff_hot,0.2,ratio,1.84,,\n")
    series, date, commit = plots.read_sweep(str(path))
    assert (date, commit) == ("2026-01-02", "abc1234")
    assert series[("booster", "ratio")]["ff_hot"] == [(0.1, None, "no clock"), (0.2, 1.84, "")]


@pytest.mark.parametrize("text", [
    SHEET + "booster,ff_hot,0.1,ratio,,,\n",
    SHEET.replace(" on 2026-01-02 from commit abc1234", "") + "booster,tt,0.2,ratio,1.8,,\n",
    SHEET + "booster,tt,low,ratio,1.8,,\n",
])
def test_garbled_sheet_fails(tmp_path, text):
    path = tmp_path / "sweep.csv"
    write(str(path), text)
    with pytest.raises(plots.PlotError):
        plots.read_sweep(str(path))


def test_model_read(tmp_path):
    path = tmp_path / "model.csv"
    write(str(path), "corner,vmin_mv,strobe_ms,source\ntt,120,1.5,start-up model\n"
          "ss_cold,,,start-up model (no start up to 400 mV)\nff_hot,110,0.3,start-up model\n")
    model = plots.read_model(str(path))
    assert model["tt"] == (120.0, "start-up model")
    assert model["ss_cold"][0] is None


@pytest.mark.parametrize("text", [
    None,
    "corner,vmin_mv,strobe_ms,source\ntt,120,1.5,model\nss_cold,130,2,model\n",
    "corner,vmin_mv,strobe_ms,source\ntt,120,1.5,model\nss_cold,,,\nff_hot,110,0.3,model\n",
    "corner,vmin_mv,strobe_ms,source\ntt,low,1.5,model\nss_cold,130,2,model\nff_hot,110,0.3,model\n",
    "corner,vmin\ntt,120\nss_cold,130\nff_hot,110\n",
])
def test_missing_or_garbled_model_fails(tmp_path, text):
    path = tmp_path / "model.csv"
    if text is not None:
        write(str(path), text)
    with pytest.raises(plots.PlotError):
        plots.read_model(str(path))
