#!/usr/bin/env python3
import os
import sys

import numpy as np

STEP_S = 10e-6              # generator step of coldstart, disabled and booster
RISE_S = 1e-6               # generator edge
STROBE_LEVEL_V = 0.25       # VPULSE threshold for a strobe
VINT_DELAY_S = 20e-6        # vint_v after VPULSE falls
VINT_HOLD_S = 100e-6        # vint_hold_v after VPULSE falls
TRIP_FLOOR_V = 0.1          # detector crossings below this VCP are start-up artefacts
DIS_LEVEL_V = 0.6           # DIS level that stops the ring
DIS_SETTLE_S = 100e-6       # VINT drop window after DIS crosses DIS_LEVEL_V
DIS_WINDOW_S = 500e-6       # DIS charge window from the pulse end
TRANSFER_S = 1e-6           # the inductor's transfer into CINT ends within about 200 ns of the pulse end
DIS_DRIVER_OHM = 1e6        # VINT-domain driver of DIS in coldstart and ramp
DRIVER_PERIODS = 10         # CK periods, from the first, over which the driver's swing and edges are read
EDGE_LEVELS = (0.1, 0.9)    # edge thresholds, as shares of VIN


class MeasureError(Exception):
    pass


# WAVEFORM FILE

def read_waveforms(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names on the first line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    names = [name.lower() for name in header]
    waves = {name: table[:, column] for column, name in enumerate(names)}
    if np.any(np.diff(waves[names[0]]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    waves["time"] = waves[names[0]]
    return waves


def wave(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no vector {name} in the waveform file")
    return waves[key]


# PRIMITIVES

def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, value, low, high):
    """Times of low-to-high transitions with hysteresis: a rise counts once value has been below low."""
    low = np.broadcast_to(low, value.shape)
    high = np.broadcast_to(high, value.shape)
    edges = []
    armed = value[0] < low[0]
    for k in range(1, len(value)):
        if armed and value[k] >= high[k]:
            edges.append(time[k])
            armed = False
        elif value[k] < low[k]:
            armed = True
    return np.array(edges)


def clock_edges(time, clock, vin, step):
    """Rising edges of a clock in the VIN domain once the generator is up.

    The hysteresis band follows VIN, so it is empty before the step and the solver's noise around 0 V
    would count as edges there."""
    up = time >= step + RISE_S
    return rising_edges(time[up], (clock - vin / 2)[up], -0.2 * vin[up], 0.2 * vin[up])


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(when, time, value))


def mean_between(time, value, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def pulses(time, vpulse, level=STROBE_LEVEL_V):
    """Rise and fall times of every VPULSE pulse through level."""
    rises = crossings(time, vpulse, level, rising=True)
    falls = crossings(time, vpulse, level, rising=False)
    if vpulse[0] >= level:
        raise MeasureError("VPULSE is high at the start of the run")
    return [(rise, falls[falls > rise][0] if np.any(falls > rise) else None) for rise in rises]


def plateau_swing(time, value, start, stop, points=4000, tail=10):
    """High plateau less low plateau: the (100 - tail)th less the tail-th percentile over time, so that
    edge spikes shorter than tail percent of the window and slow edges do not count."""
    grid = np.linspace(start, stop, points)
    sampled = np.interp(grid, time, value)
    return float(np.percentile(sampled, 100 - tail) - np.percentile(sampled, tail))


def clock_swings(time, clock, vin, window):
    """Swing of a clock over VIN in each period of window, spikes shorter than a twentieth of the
    period left out."""
    return [plateau_swing(time, clock, start, stop, points=400, tail=5) / mean_between(time, vin, start, stop)
            for start, stop in zip(window[:-1], window[1:])]


def edge_shares(time, clock, vin, window):
    """Each 10-to-90 % edge of a clock, rising and falling, whose middle falls in window, as a share of
    the period that holds it. An edge that does not reach its far level before the clock turns back,
    or that lasts longer than its period, counts as a whole period."""
    low, high = EDGE_LEVELS
    shares = []
    for sign in (1, -1):
        level = sign * (clock - vin / 2)
        turns = rising_edges(time, level, -0.2 * vin, 0.2 * vin)
        backs = rising_edges(time, -level, -0.2 * vin, 0.2 * vin)
        near = crossings(time, sign * (clock - (low if sign > 0 else high) * vin), 0.0, rising=True)
        far = crossings(time, sign * (clock - (high if sign > 0 else low) * vin), 0.0, rising=True)
        for middle in turns[(turns >= window[0]) & (turns <= window[-1])]:
            period = np.diff(window)[min(np.searchsorted(window, middle, side="right") - 1, len(window) - 2)]
            begun = near[near <= middle]
            ended = far[far >= begun[-1]] if len(begun) else far[:0]
            back = backs[backs > middle]
            if not len(begun) or not len(ended) or (len(back) and ended[0] > back[0]):
                shares.append(1.0)
                continue
            shares.append(min(1.0, float(ended[0] - begun[-1]) / period))
    return shares


def driver(waves, vin_name, clock_names, step=STEP_S, periods=DRIVER_PERIODS):
    """The clock driver's lowest swing over VIN and its slowest edge as a share of the period, over
    the first periods of CK after the generator step."""
    time = waves["time"]
    vin = wave(waves, vin_name)
    clocks = [wave(waves, name) for name in clock_names]
    edges = clock_edges(time, clocks[0], vin, step)
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} CK periods, {periods + 1} edges needed for the driver")
    window = edges[:periods + 1]
    # A clock with no edge in the window reads as one whole period, not as a crash.
    return {
        "ck_swing": min(min(clock_swings(time, clock, vin, window)) for clock in clocks),
        "ck_edge": max(max(edge_shares(time, clock, vin, window), default=1.0) for clock in clocks),
    }


# BENCHES

def coldstart(waves, step=STEP_S):
    time = waves["time"]
    vin, ck = wave(waves, "v(vin)"), wave(waves, "v(xtruss.ck)")
    vpulse, vcp = wave(waves, "v(xtruss.vpulse)"), wave(waves, "v(xtruss.vcp)")
    sw, vint, dis = wave(waves, "v(sw)"), wave(waves, "v(vint)"), wave(waves, "v(dis)")
    igen = -wave(waves, "i(vgen)")

    figures = {"vmax_v": float(max(vcp.max(), sw.max(), vint.max()))}
    found = pulses(time, vpulse)
    figures["strobe_count"] = len(found)
    if not found:
        return figures
    rise, fall = found[0]
    figures["strobe_ms"] = (rise - step) * 1e3
    figures["vcp_strobe_v"] = value_at(time, vcp, rise)
    edges = clock_edges(time, ck, vin, step)
    figures["strobe_periods"] = int(np.sum(edges < rise))
    figures["iin_ua"] = mean_between(time, igen, step, rise) * 1e6
    if fall is None:
        return figures
    figures["pulse_us"] = (fall - rise) * 1e6
    during = (time >= rise) & (time <= fall)
    before = (time >= rise - 5e-6) & (time <= rise)
    level = max(vcp[before].max(), value_at(time, vcp, rise))
    figures["droop_mv"] = (level - min(vcp[during].min(), value_at(time, vcp, fall))) * 1e3
    figures["vint_v"] = value_at(time, vint, fall + VINT_DELAY_S)
    figures["vint_hold_v"] = value_at(time, vint, fall + VINT_HOLD_S)
    figures.update(dis_load(time, vint, dis, fall))
    return figures


def dis_load(time, vint, dis, fall):
    """Charge that DIS takes from VINT through its driver over DIS_WINDOW_S from the pulse end, and the
    VINT drop over DIS_SETTLE_S from when DIS crosses DIS_LEVEL_V (not before the inductor's transfer ends)."""
    stop = fall + DIS_WINDOW_S
    if stop > time[-1]:
        return {}
    current = (vint - dis) / DIS_DRIVER_OHM
    figures = {"dis_charge_pc": mean_between(time, current, fall, stop) * DIS_WINDOW_S * 1e12}
    crossing = crossings(time, dis, DIS_LEVEL_V, rising=True)
    crossing = crossing[crossing > fall]
    if len(crossing) and crossing[0] + DIS_SETTLE_S <= time[-1]:
        start = max(crossing[0], fall + TRANSFER_S)
        figures["dis_vint_drop_mv"] = (value_at(time, vint, start) - value_at(time, vint, start + DIS_SETTLE_S)) * 1e3
    return figures


def strobe(waves):
    time = waves["time"]
    vpulse, vint, inductor = wave(waves, "v(xtruss.vpulse)"), wave(waves, "v(vint)"), wave(waves, "i(lind)")
    found = pulses(time, vpulse)
    if not found or found[0][1] is None:
        return {}
    rise, fall = found[0]
    during = (time >= rise) & (time <= fall)
    return {"vint_v": value_at(time, vint, fall + VINT_DELAY_S), "il_ma": float(inductor[during].max()) * 1e3}


def ramp(waves):
    # The generator ramps from the start of the run, whose first saved point follows t = 0 under uic.
    return {key: value for key, value in coldstart(waves, step=float(waves["time"][0])).items() if key == "vint_v"}


def trip(time, vcp, stop):
    """VCP where STOP first rises through VCP/2, ignoring VCP under TRIP_FLOOR_V, where both start near 0 V."""
    trips = crossings(time, stop - vcp / 2, 0.0, rising=True)
    trips = [when for when in trips if when > time[0] and value_at(time, vcp, when) >= TRIP_FLOOR_V]
    return value_at(time, vcp, trips[0]) if trips else None


def detector(waves):
    time = waves["time"]
    figures = {}
    for name, suffix in (("trip_v", ""), ("trip_fast1_v", "fast1"), ("trip_fast2_v", "fast2")):
        found = trip(time, wave(waves, f"v(vcp{suffix})"), wave(waves, f"v(stop{suffix})"))
        if found is not None:
            figures[name] = found
    return figures


def booster(waves, first=10, count=10, step=STEP_S):
    time = waves["time"]
    vin = wave(waves, "v(vin)")
    clocks = {name: wave(waves, f"v(xtruss.{name})") for name in ("ck", "ckb", "ck2", "ckb2")}
    edges = clock_edges(time, clocks["ck"], vin, step)
    if len(edges) < first + count + 1:
        raise MeasureError(f"{len(edges)} CK periods, {first + count + 1} edges needed")
    window = edges[first:first + count + 1]
    swing = {name: plateau_swing(time, value, window[0], window[-1]) for name, value in clocks.items()}
    vin_mean = mean_between(time, vin, window[0], window[-1])
    figures = {
        "ratio": min(swing["ck2"] / swing["ck"], swing["ckb2"] / swing["ckb"]),
        "ck2_over_vin": min(swing["ck2"], swing["ckb2"]) / vin_mean,
    }
    figures.update(driver(waves, "v(vin)", ("v(xtruss.ck)", "v(xtruss.ckb)"), step))
    return figures


def ring(waves):
    return driver(waves, "v(vin)", ("v(xtruss.ck)", "v(xtruss.ckb)"))


def disabled(waves, start=1.0e-3, stop=1.5e-3, step=STEP_S, switching=1.6e-3):
    time = waves["time"]
    vin, ck, vpulse = wave(waves, "v(vin)"), wave(waves, "v(xtruss.ck)"), wave(waves, "v(xtruss.vpulse)")
    igen, ivint = -wave(waves, "i(vgen)"), -wave(waves, "i(vvint)")
    edges = clock_edges(time, ck, vin, step)
    figures = {
        "iin_ua": mean_between(time, igen, start, stop) * 1e6,
        "vint_ua": mean_between(time, ivint, start, stop) * 1e6,
        "pulse_count": len(pulses(time, vpulse)),
        "ck_edges": len(edges),
    }
    running = time >= switching
    if not np.any(running):
        raise MeasureError("the run ends before the main converter switches")
    figures["vpulse_peak_mv"] = float(vpulse[running].max()) * 1e3
    return figures


BENCHES = {
    "coldstart": coldstart,
    "strobe": strobe,
    "ramp": ramp,
    "detector": detector,
    "booster": booster,
    "ring": ring,
    "disabled": disabled,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[bench](read_waveforms(os.path.join(folder, f"{bench}.dat")))
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
