import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

MEASURE = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")


def write_table(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*waves.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def square(time, period, start, high, low=0.0, duty=0.5):
    phase = np.mod(time - start, period) / period
    return np.where((time >= start) & (phase < duty), high, low)


def pulse(time, rise, fall, high):
    return np.where((time >= rise) & (time < fall), high, 0.0)


# COLD START WAVEFORMS

def dis_follows(time, vint, farads, ohms=1e6):
    """DIS charged from VINT through its driver resistance into the DIS input capacitance."""
    dis = np.empty_like(vint)
    dis[0] = vint[0]
    for k in range(1, len(time)):
        dis[k] = dis[k - 1] + (vint[k - 1] - dis[k - 1]) * (time[k] - time[k - 1]) / (ohms * farads)
    return dis


def coldstart_waves(step=10e-6, strobe=1.01e-3, width=5e-6, droop=0.020, iin=3e-6, vint=1.0, hold=0.9,
                    dis_farads=5e-12):
    time = np.arange(0, 2e-3, 0.1e-6)
    vin = np.where(time >= step, 0.2, 0.0)
    ck = square(time, 100e-6, step + 5e-6, 0.2) * (time < strobe)
    vcp = np.clip((time - step) / (strobe - step) * 0.55, 0, 0.55)
    vcp = np.where((time >= strobe + 0.2e-6) & (time < strobe + width), 0.55 - droop, vcp)
    vpulse = 0.55 * np.clip((time - strobe) / 0.2e-6, 0, 1) * (time < strobe + width)
    fall = strobe + width
    vint_wave = np.where(time < fall, 0.2, np.where(time < fall + 50e-6, vint, hold))
    return {
        "time": time,
        "v(vin)": vin,
        "v(xtruss.ck)": ck,
        "v(xtruss.vcp)": vcp,
        "v(xtruss.vpulse)": vpulse,
        "v(sw)": 0.2 + 1.2 * pulse(time, fall, fall + 1e-6, 1.0),
        "v(vint)": vint_wave,
        "v(dis)": dis_follows(time, vint_wave, dis_farads),
        "i(vgen)": np.where(time >= step, -iin, 0.0),
    }


def test_coldstart_known_answer():
    figures = measure.coldstart(coldstart_waves())
    assert figures["strobe_ms"] == pytest.approx(1.0, abs=1e-4)
    assert figures["strobe_periods"] == 10
    assert figures["strobe_count"] == 1
    assert figures["pulse_us"] == pytest.approx(5.0, abs=0.2)
    assert figures["droop_mv"] == pytest.approx(20.0, abs=0.5)
    assert figures["vint_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["vint_hold_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["iin_ua"] == pytest.approx(3.0, rel=0.01)
    assert figures["vmax_v"] == pytest.approx(1.4, abs=1e-6)


def test_vcp_at_the_strobe_is_read_at_the_rise():
    figures = measure.coldstart(coldstart_waves(droop=0.1))
    assert figures["vcp_strobe_v"] == pytest.approx(0.55, abs=2e-3)


def test_dis_charge_known_answer():
    figures = measure.coldstart(coldstart_waves(vint=1.0, hold=0.9, dis_farads=5e-12))
    assert figures["dis_charge_pc"] == pytest.approx(5e-12 * (0.9 - 0.2) * 1e12, rel=0.03)
    assert figures["dis_vint_drop_mv"] == pytest.approx(100.0, abs=1.0)


@pytest.mark.parametrize("farads", [2e-12, 10e-12])
def test_dis_charge_scales_with_the_input_capacitance(farads):
    figures = measure.coldstart(coldstart_waves(dis_farads=farads))
    assert figures["dis_charge_pc"] == pytest.approx(farads * 0.7 * 1e12, rel=0.03)


def test_dis_that_never_rises_takes_no_charge():
    waves = coldstart_waves()
    waves["v(dis)"] = waves["v(vint)"].copy()
    figures = measure.coldstart(waves)
    assert figures["dis_charge_pc"] == pytest.approx(0.0, abs=1e-3)
    waves["v(dis)"] = 0.2 * np.ones_like(waves["time"])
    figures = measure.coldstart(waves)
    assert "dis_vint_drop_mv" not in figures and "vint_v" in figures


def test_dis_charge_needs_the_whole_window():
    waves = coldstart_waves()
    short = {name: value[waves["time"] < 1.3e-3] for name, value in waves.items()}
    figures = measure.coldstart(short)
    assert "dis_charge_pc" not in figures and "vint_hold_v" in figures


def test_ramp_run_that_starts_after_zero():
    waves = coldstart_waves(step=0.0, vint=0.95, hold=0.9)
    waves = {name: value[1:] for name, value in waves.items()}
    assert waves["time"][0] > 0
    assert measure.ramp(waves) == {"vint_v": pytest.approx(0.95)}


def test_coldstart_current_sign_and_scale():
    low = measure.coldstart(coldstart_waves(iin=2e-6))["iin_ua"]
    high = measure.coldstart(coldstart_waves(iin=4e-6))["iin_ua"]
    assert low == pytest.approx(2.0, rel=0.01)
    assert high == pytest.approx(4.0, rel=0.01)


def test_coldstart_counts_a_second_strobe():
    waves = coldstart_waves()
    waves["v(xtruss.vpulse)"] = waves["v(xtruss.vpulse)"] + pulse(waves["time"], 1.5e-3, 1.505e-3, 0.5)
    assert measure.coldstart(waves)["strobe_count"] == 2


def test_coldstart_without_strobe_gives_no_time():
    waves = coldstart_waves()
    waves["v(xtruss.vpulse)"] = np.zeros_like(waves["time"])
    figures = measure.coldstart(waves)
    assert figures["strobe_count"] == 0
    assert "strobe_ms" not in figures and "vint_v" not in figures


def test_strobe_level_is_fixed_not_relative():
    waves = coldstart_waves()
    waves["v(xtruss.vpulse)"] = 0.03 * np.ones_like(waves["time"]) * (waves["time"] > 20e-6)
    assert measure.coldstart(waves)["strobe_count"] == 0


def test_edge_count_is_not_doubled_by_slow_edges():
    time = np.arange(0, 1e-3, 0.05e-6)
    clock = 0.1 - 0.1 * np.cos(2 * np.pi * 20e3 * time)
    edges = measure.rising_edges(time, clock - 0.1, -0.04, 0.04)
    assert len(edges) == 20


# BOOSTER

def booster_waves(ratio_ck2, ratio_ckb2):
    time = np.arange(0, 2e-3, 0.2e-6)
    vin = 0.15 * np.ones_like(time)
    ck = square(time, 50e-6, 10e-6, 0.15)
    ckb = 0.15 - ck
    return {
        "time": time,
        "v(vin)": vin,
        "v(xtruss.ck)": ck,
        "v(xtruss.ckb)": ckb,
        "v(xtruss.ck2)": ck * ratio_ck2,
        "v(xtruss.ckb2)": ckb * ratio_ckb2,
    }


@pytest.mark.parametrize("first, second", [(1.75, 1.46), (1.46, 1.75)])
def test_booster_ratio_takes_the_weaker_branch(first, second):
    figures = measure.booster(booster_waves(first, second))
    assert figures["ratio"] == pytest.approx(1.46, rel=1e-3)
    assert figures["ck2_over_vin"] == pytest.approx(1.46, rel=1e-3)


def test_booster_ignores_edge_spikes():
    waves = booster_waves(1.7, 1.7)
    time = waves["time"]
    spikes = np.zeros_like(time)
    for edge in np.arange(10e-6, 2e-3, 25e-6):
        spikes -= 0.05 * ((time >= edge) & (time < edge + 1e-6))
    waves["v(xtruss.ck2)"] = waves["v(xtruss.ck2)"] + spikes
    assert measure.booster(waves)["ratio"] == pytest.approx(1.7, rel=1e-3)


def test_booster_skips_solver_noise_before_the_step():
    # Before the generator step VIN is 0 V, so the hysteresis band is empty and noise of 1e-18 V on CK
    # crosses it. Those crossings must not count as periods, or the window lands on the first periods,
    # where the flying capacitors are still charging (ratio 1.4 here against 1.7 once settled).
    time = np.arange(0, 2e-3, 0.2e-6)
    up = time >= 11e-6
    vin = np.where(up, 0.15, 0.0)
    ck = np.where(up, square(time, 50e-6, 20e-6, 0.15), 1e-18 * np.cos(np.pi * np.arange(time.size)))
    ckb = np.where(up, 0.15 - ck, 0.0)
    ratio = np.where(time < 20e-6 + 10 * 50e-6, 1.4, 1.7)
    waves = {
        "time": time,
        "v(vin)": vin,
        "v(xtruss.ck)": ck,
        "v(xtruss.ckb)": ckb,
        "v(xtruss.ck2)": ck * ratio,
        "v(xtruss.ckb2)": ckb * ratio,
    }
    assert measure.booster(waves)["ratio"] == pytest.approx(1.7, rel=1e-3)


def test_booster_needs_twenty_periods():
    waves = booster_waves(1.7, 1.7)
    short = {name: value[waves["time"] < 0.5e-3] for name, value in waves.items()}
    with pytest.raises(measure.MeasureError):
        measure.booster(short)


# CLOCK DRIVER

def trapezoid(time, period, start, high, rise, fall, top=None):
    """A clock from 0 V with linear edges of rise and fall (0 to 100 %), high for half the period; top
    caps the rise, so that an edge that stalls below the rail can be drawn."""
    phase = np.mod(time - start, period)
    half = period / 2
    wave = np.where(phase < rise, phase / rise, np.where(phase < half, 1.0,
                    np.where(phase < half + fall, 1.0 - (phase - half) / fall, 0.0)))
    wave = high * np.where(time >= start, wave, 0.0)
    return np.minimum(wave, top) if top is not None else wave


def driver_waves(ck_rise=10e-6, ck_fall=10e-6, ckb_rise=10e-6, ckb_fall=10e-6, ck_top=None, ckb_top=None):
    time = np.arange(0, 3e-3, 0.1e-6)
    vin = np.where(time >= 11e-6, 0.15, 0.0)
    return {
        "time": time,
        "v(vin)": vin,
        "v(xtruss.ck)": trapezoid(time, 100e-6, 20e-6, 0.15, ck_rise, ck_fall, ck_top),
        "v(xtruss.ckb)": trapezoid(time, 100e-6, 70e-6, 0.15, ckb_rise, ckb_fall, ckb_top),
    }


def test_driver_edge_known_answer():
    # 10 us from rail to rail is 8 us from 10 to 90 %, 0.08 of the 100 us period
    figures = measure.ring(driver_waves())
    assert figures["ck_edge"] == pytest.approx(0.08, abs=2e-3)
    assert figures["ck_swing"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("slow", ["ck_rise", "ck_fall", "ckb_rise", "ckb_fall"])
def test_driver_takes_the_slowest_edge(slow):
    figures = measure.ring(driver_waves(**{slow: 25e-6}))
    assert figures["ck_edge"] == pytest.approx(0.20, abs=2e-3)


@pytest.mark.parametrize("low, full", [("ck_top", "ckb_top"), ("ckb_top", "ck_top")])
def test_driver_swing_takes_the_weaker_clock(low, full):
    figures = measure.ring(driver_waves(**{low: 0.12, full: 0.15}))
    assert figures["ck_swing"] == pytest.approx(0.8, abs=0.01)


def test_driver_edge_that_stalls_counts_as_a_whole_period():
    figures = measure.ring(driver_waves(ck_top=0.13))
    assert figures["ck_edge"] == 1.0
    assert figures["ck_swing"] == pytest.approx(0.13 / 0.15, abs=0.01)


def test_driver_edge_longer_than_its_period_counts_as_one():
    # CKB hangs at half of VIN for three periods before its first full rise
    waves = driver_waves()
    time = waves["time"]
    hang = (time >= 40e-6) & (time < 375e-6)
    waves["v(xtruss.ckb)"] = np.where(hang, 0.075, waves["v(xtruss.ckb)"])
    waves["v(xtruss.ckb)"] = np.where((time >= 30e-6) & (time < 40e-6), 0.0, waves["v(xtruss.ckb)"])
    assert measure.ring(waves)["ck_edge"] == 1.0


def test_driver_reads_the_first_periods():
    # The edges slow down after the tenth period, which must not count
    waves = driver_waves()
    late = driver_waves(ck_rise=40e-6)
    after = waves["time"] >= 20e-6 + 10 * 100e-6 + 50e-6
    waves["v(xtruss.ck)"] = np.where(after, late["v(xtruss.ck)"], waves["v(xtruss.ck)"])
    assert measure.ring(waves)["ck_edge"] == pytest.approx(0.08, abs=2e-3)


def test_driver_needs_eleven_edges():
    waves = driver_waves()
    short = {name: value[waves["time"] < 0.9e-3] for name, value in waves.items()}
    with pytest.raises(measure.MeasureError):
        measure.ring(short)


def test_driver_clock_that_never_switches_reads_one_period():
    waves = driver_waves()
    waves["v(xtruss.ckb)"] = np.zeros_like(waves["time"])
    figures = measure.ring(waves)
    assert figures["ck_edge"] == 1.0
    assert figures["ck_swing"] == pytest.approx(0.0, abs=1e-6)


def test_driver_needs_both_clocks():
    waves = driver_waves()
    del waves["v(xtruss.ckb)"]
    with pytest.raises(measure.MeasureError):
        measure.ring(waves)


def test_booster_prints_the_driver_figures():
    figures = measure.booster(booster_waves(1.7, 1.7))
    assert figures["ck_swing"] == pytest.approx(1.0, abs=0.01)
    assert figures["ck_edge"] < 0.01


# DETECTOR AND DISABLED

def test_strobe_current_and_vint():
    time = np.arange(0, 1e-3, 0.1e-6)
    rise, fall = 0.5e-3, 0.505e-3
    ramp = np.clip((time - rise) / 2e-6, 0, 1) * 2e-3 * (time < fall)
    waves = {
        "time": time,
        "v(xtruss.vpulse)": pulse(time, rise, fall, 0.6),
        "v(vint)": np.where(time > fall + 1e-6, 0.9, 0.2),
        "i(lind)": ramp,
    }
    figures = measure.strobe(waves)
    assert figures["il_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["vint_v"] == pytest.approx(0.9)


def detector_waves(slow=0.55, fast1=0.62, fast2=0.68):
    time = np.arange(0, 1e-3, 0.1e-6)
    waves = {"time": time}
    for suffix, level, span in (("", slow, 1e-3), ("fast1", fast1, 0.1e-3), ("fast2", fast2, 0.05e-3)):
        vcp = np.clip(time / span, 0, 1)
        waves[f"v(vcp{suffix})"] = vcp
        waves[f"v(stop{suffix})"] = np.where(vcp >= level, vcp, 0.0)
    return waves


def test_detector_trip():
    figures = measure.detector(detector_waves())
    assert figures["trip_v"] == pytest.approx(0.55, abs=2e-4)
    assert figures["trip_fast1_v"] == pytest.approx(0.62, abs=2e-3)
    assert figures["trip_fast2_v"] == pytest.approx(0.68, abs=3e-3)


def test_detector_ignores_the_start_and_a_falling_stop():
    waves = detector_waves()
    time = waves["time"]
    waves["v(stop)"] = np.where((time > 1e-6) & (time < 2e-6), 0.004, waves["v(stop)"])
    waves["v(stopfast1)"] = np.where(waves["v(vcpfast1)"] >= 0.62, 0.0, waves["v(vcpfast1)"])
    figures = measure.detector(waves)
    assert figures["trip_v"] == pytest.approx(0.55, abs=2e-4)
    assert "trip_fast1_v" not in figures


def test_detector_needs_every_ramp():
    waves = detector_waves()
    del waves["v(stopfast2)"]
    with pytest.raises(measure.MeasureError):
        measure.detector(waves)


def test_disabled_currents_and_counts():
    time = np.arange(0, 2e-3, 0.5e-6)
    vin = np.where(time >= 10e-6, 0.4, 0.0)
    waves = {
        "time": time,
        "v(vin)": vin,
        "v(xtruss.ck)": square(time, 100e-6, 20e-6, 0.4) * (time < 0.52e-3),
        "v(xtruss.vpulse)": pulse(time, 0.6e-3, 0.61e-3, 0.6) + pulse(time, 1.7e-3, 1.701e-3, 0.08),
        "i(vgen)": -0.5e-6 * np.ones_like(time),
        "i(vvint)": -2e-6 * np.ones_like(time),
    }
    figures = measure.disabled(waves)
    assert figures["iin_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["vint_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["ck_edges"] == 5
    assert figures["pulse_count"] == 1
    assert figures["vpulse_peak_mv"] == pytest.approx(80.0, abs=1e-6)


def test_disabled_needs_the_switching_window():
    time = np.arange(0, 1.55e-3, 0.5e-6)
    waves = {
        "time": time,
        "v(vin)": 0.4 * np.ones_like(time),
        "v(xtruss.ck)": np.zeros_like(time),
        "v(xtruss.vpulse)": np.zeros_like(time),
        "i(vgen)": np.zeros_like(time),
        "i(vvint)": np.zeros_like(time),
    }
    with pytest.raises(measure.MeasureError):
        measure.disabled(waves)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(str(tmp_path / "none.dat"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "coldstart.dat"
    path.write_text("time v(vin)\n0 0.1\n1e-6 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(str(path))


def test_short_line_fails(tmp_path):
    path = tmp_path / "coldstart.dat"
    path.write_text("time v(vin) v(sw)\n0 0.1 0\n1e-6 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(str(path))


@pytest.mark.parametrize("name", ["v(vint)", "v(dis)"])
def test_missing_vector_fails(name):
    waves = coldstart_waves()
    del waves[name]
    with pytest.raises(measure.MeasureError):
        measure.coldstart(waves)


def test_command_prints_figures_and_fails_without_data(tmp_path):
    write_table(tmp_path / "coldstart.dat", coldstart_waves())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, MEASURE, "coldstart"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert "strobe_ms = 1.0000" in done.stdout
    empty = tmp_path / "empty"
    empty.mkdir()
    environment["SIGNOFF_DIR"] = str(empty)
    done = subprocess.run([sys.executable, MEASURE, "coldstart"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
