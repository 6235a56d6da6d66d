import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import ngspice, strobe  # noqa: E402
from model.ngspice import SimulationError  # noqa: E402

RISE_S, FALL_S, EDGE_S = 10e-6, 50e-6, 20e-9
PLATEAU_V, PEAK_A, EMPTY_S = 1.0, 4e-3, 200e-9


def write_table(path, waves):
    with open(path, "w") as handle:
        handle.write(" ".join(waves) + "\n")
        for row in zip(*waves.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def strobe_waves():
    """A pulse 40 us wide at 0.25 V with a 1 V plateau, a current ramping to 4 mA at its end and
    emptying in 200 ns, SW 0.4 V above VINT for the first half of the transfer and 0.8 V for the second."""
    time = np.unique(np.concatenate([np.linspace(0, 100e-6, 20001), np.linspace(FALL_S - 1e-6, FALL_S + 1e-6, 4001)]))
    vpulse = np.interp(time, [0, RISE_S - EDGE_S / 2, RISE_S + EDGE_S / 2, FALL_S - EDGE_S / 2, FALL_S + EDGE_S / 2, 1],
                       [0, 0, PLATEAU_V, PLATEAU_V, 0, 0])
    ramp = np.clip((time - RISE_S) / (FALL_S - RISE_S), 0, None)
    empty = np.clip(1 - (time - FALL_S) / EMPTY_S, 0, None)
    current = np.where(time <= FALL_S, PEAK_A * np.clip(ramp, 0, 1), PEAK_A * empty)
    current = np.where(time > FALL_S + EMPTY_S, -1e-6, current)
    vint = np.where(time < FALL_S, 0.1, 1.1)
    drop = np.where(time < FALL_S, 0.05, np.where(time < FALL_S + EMPTY_S / 2, 0.4, 0.8))
    sw = np.where((time > FALL_S + EMPTY_S), vint, vint + drop)
    vcp = np.where(time < RISE_S, 0.55, 0.55 - 0.01 * np.clip((time - RISE_S) / (FALL_S - RISE_S), 0, 1))
    return {"time": time, "v(vcp)": vcp, "v(vpulse)": vpulse, "v(sw)": sw, "v(vint)": vint, "i(vil)": current}


# PULSE
def test_pulse_width_and_plateau():
    waves = strobe_waves()
    rise, fall = strobe.first_pulse(waves["time"], waves["v(vpulse)"])
    assert fall - rise == pytest.approx(FALL_S - RISE_S, rel=1e-3)
    assert rise == pytest.approx(RISE_S - EDGE_S / 2 + EDGE_S / 4, abs=1e-9)
    assert strobe.plateau(waves["time"], waves["v(vpulse)"], rise, fall) == pytest.approx(PLATEAU_V, rel=1e-6)


def test_pulse_high_at_start_or_missing():
    time = np.linspace(0, 1, 11)
    with pytest.raises(SimulationError):
        strobe.first_pulse(time, np.ones_like(time))
    with pytest.raises(SimulationError):
        strobe.first_pulse(time, np.zeros_like(time))
    with pytest.raises(SimulationError):
        strobe.first_pulse(time, np.where(time > 0.5, 1.0, 0.0))


def test_pulse_top_gives_width_at_level():
    top = strobe.pulse_top(1.0, 40e-6)
    rise = 0.25 * EDGE_S
    fall = EDGE_S + top + 0.75 * EDGE_S
    assert fall - rise == pytest.approx(40e-6, rel=1e-9)
    with pytest.raises(SimulationError):
        strobe.pulse_top(0.2, 40e-6)


# CURRENT AND DROP
def test_current_at_pulse_end():
    waves = strobe_waves()
    rise, fall = strobe.first_pulse(waves["time"], waves["v(vpulse)"])
    assert strobe.end_current(waves["time"], waves["i(vil)"], rise, fall) == pytest.approx(PEAK_A, rel=1e-3)


def test_drop_weighted_by_current():
    waves = strobe_waves()
    rise, fall = strobe.first_pulse(waves["time"], waves["v(vpulse)"])
    drop = strobe.rectifier_drop(waves["time"], waves["v(sw)"], waves["v(vint)"], waves["i(vil)"], fall)
    assert drop == pytest.approx(0.5, abs=5e-3)


def test_drop_with_current_flat_through_the_pulse():
    waves = strobe_waves()
    flat = np.where((waves["time"] > RISE_S) & (waves["time"] <= FALL_S), PEAK_A, waves["i(vil)"])
    rise, fall = strobe.first_pulse(waves["time"], waves["v(vpulse)"])
    assert strobe.rectifier_drop(waves["time"], waves["v(sw)"], waves["v(vint)"], flat, fall) == pytest.approx(0.5, abs=5e-3)


def test_strobe_figures_from_file(tmp_path):
    write_table(tmp_path / "strobe.dat", strobe_waves())
    figures = strobe.strobe_figures(tmp_path / "strobe.dat")
    assert figures["pulse_s"] == pytest.approx(40e-6, rel=1e-3)
    assert figures["vpulse_v"] == pytest.approx(PLATEAU_V, rel=1e-6)
    assert figures["trip_v"] == pytest.approx(0.55, abs=1e-6)
    assert figures["droop_v"] == pytest.approx(0.01, rel=1e-3)
    assert figures["il_a"] == pytest.approx(PEAK_A, rel=1e-3)
    assert figures["vd_v"] == pytest.approx(0.5, abs=5e-3)
    assert figures["vint_v"] == pytest.approx(1.1)
    assert figures["vint0_v"] == pytest.approx(0.1)


# TRIP
def test_trip_at_known_vcp():
    time = np.linspace(0, 1e-3, 10001)
    vcp = 0.6 * time / 1e-3
    stop = np.where(vcp >= 0.54, vcp, 0.0)
    stop = np.where(vcp < 0.05, vcp, stop)
    assert strobe.trip_level(time, vcp, stop) == pytest.approx(0.54, abs=1e-3)


def test_trip_falling_stop_is_not_a_trip():
    time = np.linspace(0, 1e-3, 10001)
    vcp = 0.6 * time / 1e-3
    stop = np.where((vcp > 0.2) & (vcp < 0.54), vcp, 0.0)
    assert strobe.trip_level(time, vcp, stop) == pytest.approx(0.2, abs=1e-3)
    with pytest.raises(SimulationError):
        strobe.trip_level(time, vcp, np.zeros_like(vcp))


def test_trip_figure_from_file(tmp_path):
    time = np.linspace(0, 1e-3, 1001)
    vcp = 0.6 * time / 1e-3
    write_table(tmp_path / "trip.dat", {"time": time, "v(vcp)": vcp, "v(stop)": np.where(vcp >= 0.5, vcp, 0.0)})
    assert strobe.trip_figure(tmp_path / "trip.dat") == pytest.approx(0.5, abs=1e-3)


# FILES AND LOGS
def test_missing_or_garbled_file(tmp_path):
    with pytest.raises(SimulationError):
        strobe.strobe_figures(tmp_path / "strobe.dat")
    (tmp_path / "trip.dat").write_text("time v(vcp) v(stop)\n0 0 0\n1e-6 0.1 nan?\n")
    with pytest.raises(SimulationError):
        strobe.trip_figure(tmp_path / "trip.dat")
    write_table(tmp_path / "switch.dat", {"time": [0, 1, 2], "v(vpulse)": [0, 0, 0]})
    with pytest.raises(SimulationError):
        strobe.switch_figures(tmp_path / "switch.dat")


def test_stop_condition_pause_passes():
    log = (" Reference value :  9.1e-04 : condition met: stop  when v(flag) > 0\n"
           "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
    ngspice.check_log(log)


def test_failed_run_or_transient_op_raises():
    with pytest.raises(SimulationError):
        ngspice.check_log("doAnalyses: Too many iterations without convergence\ntran simulation(s) aborted\n")
    with pytest.raises(SimulationError):
        ngspice.check_log("Warning: source stepping failed\nNote: Transient op started\n")


# LOAD
def load_points(levels, draws, stops=None):
    figures = {}
    for index, (level, draw) in enumerate(zip(levels, draws), start=1):
        figures |= {f"load_v_{index}": level, f"load_a_{index}": draw, f"load_early_a_{index}": draw,
                    f"load_stop_v_{index}": 0.0 if stops is None else stops[index - 1], f"load_vpulse_v_{index}": 0.0}
    return figures


def test_load_capacitance_and_draw(tmp_path):
    levels = np.linspace(0.05, 0.45, 9)
    time = np.linspace(0, 300e-6, 3001)
    vcp = 0.45 * time / 300e-6
    # 4 pF and a 50 pA draw
    current = 4e-12 * 0.45 / 300e-6 + 50e-12
    write_table(tmp_path / "ramp.dat", {"time": time, "v(vcp)": vcp, "i(vcp)": np.full_like(time, -current),
                                        "v(stop)": 0 * time, "v(vpulse)": 0 * time, "v(xsgu.delay)": vcp,
                                        "v(xsgu.boot)": vcp - 0.01})
    figures = strobe.load_figures(load_points(levels, np.full(9, 50e-12)), tmp_path / "ramp.dat")
    assert figures["sgu_f"] == pytest.approx(4e-12, rel=1e-3)
    assert figures["load_a"][-1] == pytest.approx(50e-12)
    assert figures["load_v"][0] == 0 and figures["load_v"][-1] == pytest.approx(0.45)
    assert figures["boot_lag_v"] == pytest.approx(0.01)
    with pytest.raises(SimulationError):
        stops = np.where(levels > 0.3, levels, 0.0)
        strobe.load_figures(load_points(levels, np.full(9, 50e-12), stops), tmp_path / "ramp.dat")
    unsettled = load_points(levels, np.full(9, 50e-12)) | {"load_early_a_3": 80e-12}
    with pytest.raises(SimulationError):
        strobe.load_figures(unsettled, tmp_path / "ramp.dat")
    with pytest.raises(SimulationError):
        strobe.load_figures({}, tmp_path / "ramp.dat")
