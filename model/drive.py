import re
from pathlib import Path

import numpy as np

from model import ngspice
from model.ngspice import SimulationError

DECK = Path(__file__).parent / "decks" / "drive.sp"
WAVES = ("time", "v(vin)", "v(xring.r1)", "v(ck)", "v(ck2)", "v(vcp)", "v(charge)")

# RUN LENGTH
LOW_TRAVEL = 60             # ring travel in the hold_low segment, periods
HIGH_TRAVEL = 40            # ring travel in the hold_high segment, periods
LOW_POINTS = 10000          # time points that end a segment whose ring does not get there
HIGH_POINTS = 6000
MAX_STEP = 20e-6            # s

# ANALYSIS
HELD = 1e-3                 # VCP within this of a held level, V
WINDOW_PERIODS = 10         # ring periods measured at the end of each segment
TAIL = 0.5                  # part of a segment searched for them
EDGE_LOW = 0.3              # edge hysteresis, as fractions of the node's travel in the window
EDGE_HIGH = 0.7
RING_MIN_SWING = 0.2        # ring travel that counts as running, as a fraction of VIN
CK_MIN_SWING = 0.5          # CK swing of a clocked drive, as a fraction of VIN
FOLLOW = 0.05               # CK frequency of a clocked drive, as a fraction off the ring's
EDGE_S = 2e-6               # the generator's edge and CK's ride up with it end by then

# WAVEFORM PRIMITIVES
def rising_edges(time, value, low, high):
    """Times at which value rises through the middle of the band, each counted once value has been below low."""
    middle = 0.5 * (low + high)
    edges = []
    armed = False
    below = 0
    for k in range(1, len(value)):
        if value[k - 1] < middle <= value[k]:
            below = k - 1
        if value[k] < low:
            armed = True
        elif armed and value[k] >= high:
            t0, t1, v0, v1 = time[below], time[below + 1], value[below], value[below + 1]
            edges.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    return np.array(edges)


def node_edges(time, value, vin, min_swing):
    """Rising edges of a node that travels at least min_swing of VIN, with a band set by its own travel."""
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < min_swing * vin:
        return np.array([])
    return rising_edges(time, value, low + EDGE_LOW * (high - low), low + EDGE_HIGH * (high - low))


def between(time, start, stop):
    return (time >= start) & (time <= stop)


def detrended_swing(time, charge, start, stop, current):
    """Peak-to-peak of the charge less the line of the mean current."""
    inside = between(time, start, stop)
    residual = charge[inside] - current * time[inside]
    return float(np.max(residual) - np.min(residual))


# SEGMENT
def frequency(edges):
    edges = edges[-(WINDOW_PERIODS + 1):]
    return (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 3 else 0.0


def segment(waves, vin, start, stop):
    """Ring frequency, clock swings and pump current over the last whole ring periods of one held segment."""
    time = waves["time"]
    tail = between(time, start + TAIL * (stop - start), stop)
    if np.count_nonzero(tail) < 3:
        raise SimulationError(f"the segment from {start:.6g} to {stop:.6g} s holds too few points")
    ring = node_edges(time[tail], waves["v(xring.r1)"][tail], vin, RING_MIN_SWING)
    ring_hz = frequency(ring)

    # Whole ring periods where the ring runs, else the segment's tail
    if ring_hz:
        first, last = float(ring[-(WINDOW_PERIODS + 1):][0]), float(ring[-1])
    else:
        first, last = float(time[tail][0]), float(time[tail][-1])

    window = between(time, first, last)
    charge = waves["v(charge)"] * 1e-12
    current = float(np.interp(last, time, charge) - np.interp(first, time, charge)) / (last - first)
    ck, ck2 = waves["v(ck)"][window], waves["v(ck2)"][window]
    return {
        "ring_hz": ring_hz,
        "ck_hz": frequency(node_edges(time[tail], waves["v(ck)"][tail], vin, CK_MIN_SWING)),
        "ck_swing_v": float(np.ptp(ck)),
        "ck2_swing_v": float(np.ptp(ck2)),
        "vcp_v": float(np.mean(waves["v(vcp)"][window])),
        "pump_a": current,
        "ripple_c": detrended_swing(time, charge, first, last, current),
    }


# ANALYSIS
def analyse(waves, vin, hold_low, hold_high):
    """The drive figures from the deck's waveforms, split into the two segments in which VCP is held."""
    for name in WAVES:
        if name not in waves:
            raise SimulationError(f"no {name} in the drive waveforms")
    time, vcp = waves["time"], waves["v(vcp)"]
    if not all(np.all(np.isfinite(waves[name])) for name in WAVES):
        raise SimulationError("a drive waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SimulationError("drive waveform time does not increase")

    at_low = np.abs(vcp - hold_low) < HELD
    at_high = np.abs(vcp - hold_high) < HELD
    low_end = int(np.argmin(at_low)) if not at_low.all() else len(time)
    high_start = len(time) - int(np.argmin(at_high[::-1])) if not at_high.all() else 0
    if low_end < 3 or len(time) - high_start < 3 or high_start < low_end:
        raise SimulationError("the drive waveforms do not hold VCP at hold_low and then at hold_high")
    low = segment(waves, vin, float(time[0]), float(time[low_end - 1]))
    high = segment(waves, vin, float(time[high_start]), float(time[-1]))

    ck = waves["v(ck)"]
    edges = rising_edges(time, ck, 0.2 * vin, 0.8 * vin)
    edges = edges[edges > EDGE_S]

    follows = abs(high["ck_hz"] - high["ring_hz"]) <= FOLLOW * high["ring_hz"]
    clocked = high["ring_hz"] > 0 and follows and high["ck_swing_v"] >= CK_MIN_SWING * vin
    return {
        "vin": vin,
        "ring_hz": high["ring_hz"],
        "ck_swing_v": high["ck_swing_v"],
        "ck2_swing_v": high["ck2_swing_v"],
        "booster_ratio": high["ck2_swing_v"] / high["ck_swing_v"] if high["ck_swing_v"] > 0 else 0.0,
        "pump_v": (low["vcp_v"], high["vcp_v"]),
        "pump_a": (low["pump_a"], high["pump_a"]),
        "ripple_c": high["ripple_c"],
        "clocked": bool(clocked),
        "start_s": float(edges[0]) if clocked and len(edges) else None,
    }


def evaluate(path, vin, hold_low, hold_high):
    return analyse(ngspice.read_table(path), vin, hold_low, hold_high)


# MEASURE
def measure(folder, vin, hold_low=0.25, hold_high=0.55, low_travel=LOW_TRAVEL, high_travel=HIGH_TRAVEL,
            low_points=LOW_POINTS, high_points=HIGH_POINTS, max_step=MAX_STEP):
    """Ring, booster and pump figures at one generator voltage, with VCP held at hold_low and then hold_high."""
    params = {
        "vin": vin,
        "hold_low": hold_low,
        "hold_high": hold_high,
        "low_travel": low_travel,
        "high_travel": high_travel,
        "low_points": low_points,
        "high_points": high_points,
        "max_step": max_step,
    }
    figures, folder = ngspice.run(DECK, folder, params)
    folder = Path(folder)
    ngspice.need(figures, ["points"], str(folder))
    return evaluate(folder / "drive.dat", vin, hold_low, hold_high)
