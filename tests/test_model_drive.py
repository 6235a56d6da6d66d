import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import drive, ngspice  # noqa: E402
from model.ngspice import SimulationError  # noqa: E402

VIN = 0.2
HOLD_LOW = 0.25
HOLD_HIGH = 0.55
RING_HZ = 50e3
SWITCH_S = 1e-3
END_S = 2e-3


def write_table(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*waves.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def square(time, hertz, high, low=0.0):
    return np.where(np.mod(time * hertz, 1.0) < 0.5, high, low)


def drive_waves(ring_hz=RING_HZ, ck_high=VIN, ck2_high=2 * VIN, currents=(20e-9, 15e-9), deliveries=2, points=40000):
    """A held segment at hold_low, then one at hold_high, with charge delivered in steps on each half period."""
    time = np.linspace(0.0, END_S, points)
    ring = square(time, ring_hz, VIN) if ring_hz else np.full_like(time, 0.5 * VIN)
    ck = square(time, ring_hz, ck_high) if ring_hz else np.zeros_like(time)
    ck2 = square(time, ring_hz, ck2_high) if ring_hz else np.zeros_like(time)
    vcp = np.where(time < SWITCH_S, HOLD_LOW, HOLD_HIGH)

    # Charge in equal steps, each at the start of a delivery, so its mean is the held current
    current = np.where(time < SWITCH_S, currents[0], currents[1])
    rate = deliveries * ring_hz
    if rate:
        steps = np.floor(time * rate)
        charge = np.cumsum(np.concatenate(([0.0], np.diff(steps) * current[1:] / rate)))
    else:
        charge = np.concatenate(([0.0], np.cumsum(current[:-1] * np.diff(time))))
    return {
        "time": time,
        "v(vin)": np.full_like(time, VIN),
        "v(xring.r1)": ring,
        "v(ck)": ck,
        "v(ck2)": ck2,
        "v(vcp)": vcp,
        "v(charge)": charge * 1e12,
    }


def evaluate(tmp_path, waves):
    path = tmp_path / "drive.dat"
    write_table(path, waves)
    return drive.evaluate(path, VIN, HOLD_LOW, HOLD_HIGH)


# RING AND CLOCKS
def test_ring_frequency_and_swings(tmp_path):
    result = evaluate(tmp_path, drive_waves())
    assert result["ring_hz"] == pytest.approx(RING_HZ, rel=1e-3)
    assert result["ck_swing_v"] == pytest.approx(VIN)
    assert result["ck2_swing_v"] == pytest.approx(2 * VIN)
    assert result["booster_ratio"] == pytest.approx(2.0)
    assert result["clocked"] is True


def test_weak_clock_is_not_clocked(tmp_path):
    result = evaluate(tmp_path, drive_waves(ck_high=0.4 * VIN, ck2_high=0.8 * VIN))
    assert result["ring_hz"] == pytest.approx(RING_HZ, rel=1e-3)
    assert result["ck_swing_v"] == pytest.approx(0.4 * VIN)
    assert result["clocked"] is False


def test_clock_that_does_not_follow_the_ring(tmp_path):
    waves = drive_waves()
    waves["v(ck)"] = square(waves["time"], RING_HZ / 3, VIN)
    assert evaluate(tmp_path, waves)["clocked"] is False


# PUMP CURRENT AND RIPPLE
def test_pump_current_and_ripple_charge(tmp_path):
    currents = (20e-9, 15e-9)
    result = evaluate(tmp_path, drive_waves(currents=currents))
    assert result["pump_v"] == pytest.approx((HOLD_LOW, HOLD_HIGH))
    assert result["pump_a"][0] == pytest.approx(currents[0], rel=1e-3)
    assert result["pump_a"][1] == pytest.approx(currents[1], rel=1e-3)

    # One delivery is half a period's charge, not a whole period's
    assert result["ripple_c"] == pytest.approx(currents[1] / (2 * RING_HZ), rel=0.02)


def test_current_into_the_pump_is_negative(tmp_path):
    result = evaluate(tmp_path, drive_waves(currents=(-3e-9, -4e-9)))
    assert result["pump_a"][0] == pytest.approx(-3e-9, rel=1e-3)
    assert result["pump_a"][1] == pytest.approx(-4e-9, rel=1e-3)
    assert result["ripple_c"] == pytest.approx(4e-9 / (2 * RING_HZ), rel=0.02)


# NO START
def test_ring_at_rest_returns_no_start(tmp_path):
    result = evaluate(tmp_path, drive_waves(ring_hz=0.0, currents=(-1e-12, -2e-12)))
    assert result["clocked"] is False
    assert result["ring_hz"] == 0.0
    assert result["ck_swing_v"] == 0.0
    assert result["booster_ratio"] == 0.0
    assert result["pump_a"][0] == pytest.approx(-1e-12, rel=1e-3)
    assert result["pump_a"][1] == pytest.approx(-2e-12, rel=1e-3)


# BROKEN OUTPUT
def test_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        drive.evaluate(tmp_path / "drive.dat", VIN, HOLD_LOW, HOLD_HIGH)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "drive.dat"
    write_table(path, drive_waves(points=100))
    lines = path.read_text().splitlines()
    lines[50] = lines[50][:20] + " x1.2e-3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        drive.evaluate(path, VIN, HOLD_LOW, HOLD_HIGH)


def test_missing_column_raises(tmp_path):
    waves = drive_waves(points=100)
    del waves["v(charge)"]
    with pytest.raises(SimulationError):
        evaluate(tmp_path, waves)


def test_no_held_step_raises(tmp_path):
    waves = drive_waves(points=100)
    waves["v(vcp)"] = np.full_like(waves["time"], HOLD_LOW)
    with pytest.raises(SimulationError):
        evaluate(tmp_path, waves)


# PAUSES
def test_pause_after_a_stop_condition_is_accepted():
    log = ("8 : condition met: stop  when v(rings) > 60\ndoAnalyses: pause requested\n"
           "9 : condition met: stop  after 10000\ndoAnalyses: Too many iterations without convergence\npoints = 100\n")
    ngspice.check_log(log)


def test_convergence_failure_elsewhere_is_kept():
    log = "Initial Transient Solution\ndoAnalyses: Too many iterations without convergence\n"
    with pytest.raises(SimulationError):
        ngspice.check_log(log)


# RING START
def test_start_is_the_first_ck_edge_after_the_generator_edge(tmp_path):
    waves = drive_waves()
    assert evaluate(tmp_path, waves)["start_s"] == pytest.approx(1 / RING_HZ, abs=1e-7)
    waves["v(ck)"] = np.where(waves["time"] < 300e-6, 0.0, waves["v(ck)"])
    assert evaluate(tmp_path, waves)["start_s"] == pytest.approx(300e-6, abs=1e-7)


def test_no_start_without_a_clock(tmp_path):
    assert evaluate(tmp_path, drive_waves(ring_hz=0))["start_s"] is None
