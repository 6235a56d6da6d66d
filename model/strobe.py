import re
from pathlib import Path

import numpy as np

from model import ngspice
from model.ngspice import SimulationError

DECKS = Path(__file__).parent / "decks"
INDUCTOR_H = 82e-6
LOAD_GENERATOR_V = 0.2      # generator behind the SGU's load and trip decks
LOAD_TOP_V = 0.45           # top of the load sweep and ramp, below every trip
STROBE_LEVEL_V = 0.25       # VPULSE threshold for the pulse edges
TRIP_FLOOR_V = 0.1          # STOP crossings below this VCP are start-up artefacts
VINT_DELAY_S = 20e-6        # vint_v after VPULSE falls
TRANSFER_S = 1e-6           # the transfer into CINT ends within about 200 ns of the pulse end
DROOP_LEAD_S = 5e-6         # VCP before the pulse that sets the droop's reference
EDGE_S = 20e-9              # edges of the driven pulse
PULSE_DELAY_S = 5e-6        # start of the driven pulse
SETTLE_S = 30e-6            # run past the driven pulse's end


# RUNS
def simulate(deck, folder, params, seed=None):
    return ngspice.run(DECKS / deck, folder, params, seed=seed)[1]


def column(waves, name, where):
    if name not in waves:
        raise SimulationError(f"{where}: no {name} in the waveform file")
    values = waves[name]
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{where}: {name} is not finite")
    return values


# ANALYSIS
def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise SimulationError(f"time {when:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(when, time, value))


def mean_between(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationError(f"window {start:.6g} to {stop:.6g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def first_pulse(time, vpulse, level=STROBE_LEVEL_V):
    """Rise and fall of the first VPULSE pulse through level."""
    if vpulse[0] >= level:
        raise SimulationError("VPULSE is high at the start of the run")
    rises = crossings(time, vpulse, level, rising=True)
    if not len(rises):
        raise SimulationError("no VPULSE pulse")
    falls = crossings(time, vpulse, level, rising=False)
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise SimulationError("VPULSE does not fall within the run")
    return float(rises[0]), float(falls[0])


def plateau(time, vpulse, rise, fall):
    """Mean of VPULSE over the middle half of the pulse."""
    width = fall - rise
    return mean_between(time, vpulse, rise + width / 4, fall - width / 4)


def trip_level(time, vcp, stop, floor=TRIP_FLOOR_V):
    """VCP where STOP first rises through VCP/2, ignoring VCP under floor."""
    for when in crossings(time, stop - vcp / 2, 0.0, rising=True):
        if when > time[0] and value_at(time, vcp, when) >= floor:
            return value_at(time, vcp, when)
    raise SimulationError("STOP never rises through VCP/2")


def end_current(time, current, rise, fall):
    """Inductor current at the pulse end: its peak from the rise to the end of the transfer, which comes
    as MN0 turns off on the falling edge."""
    window = (time >= rise) & (time <= fall + TRANSFER_S)
    if not np.any(window):
        raise SimulationError("no time points in the pulse")
    return float(current[window].max())


def rectifier_drop(time, sw, vint, current, fall):
    """Mean of V(SW) - V(VINT) weighted by the inductor current while the inductor empties into CINT,
    from the current's peak at the pulse end until it has fallen to zero.

    The switch can hold the current flat near its peak for the whole pulse, so the transfer starts at the
    last point within 0.1% of the peak and not the first."""
    near = np.nonzero((time >= fall - TRANSFER_S) & (time <= fall + TRANSFER_S))[0]
    if not len(near):
        raise SimulationError("no time points at the pulse end")
    peak = current[near].max()
    if peak <= 0:
        raise SimulationError("no inductor current at the pulse end")
    level = peak * (1 - 1e-3)
    first = near[np.argmax(current[near] >= level)]
    below = np.nonzero(current[first:] < level)[0]
    if not len(below):
        raise SimulationError("the inductor current does not fall after the pulse")
    start = first + below[0] - 1
    empty = np.nonzero(current[start:] <= 0)[0]
    if not len(empty):
        raise SimulationError("the inductor does not empty within the run")
    span = slice(start, start + empty[0] + 1)
    t, i, drop = time[span], np.clip(current[span], 0, None), (sw - vint)[span]
    charge = np.trapezoid(i, t)
    if charge <= 0:
        raise SimulationError("no charge into CINT")
    return float(np.trapezoid(i * drop, t) / charge)


def droop(time, vcp, rise, fall):
    before = (time >= rise - DROOP_LEAD_S) & (time <= rise)
    during = (time >= rise) & (time <= fall)
    level = max(vcp[before].max() if np.any(before) else -np.inf, value_at(time, vcp, rise))
    lowest = min(vcp[during].min() if np.any(during) else np.inf, value_at(time, vcp, fall))
    return level - lowest


def transfer(time, vpulse, sw, vint, current, rise, fall):
    """Figures of the switch and the inductor common to the natural and the driven pulse."""
    return {
        "il_a": end_current(time, current, rise, fall),
        "vd_v": rectifier_drop(time, sw, vint, current, fall),
        "vint_v": value_at(time, vint, fall + VINT_DELAY_S),
        "vint0_v": value_at(time, vint, rise),
        "sw_peak_v": float(sw[(time >= fall - TRANSFER_S) & (time <= fall + TRANSFER_S)].max()),
    }


# BLOCK RUNS
def load(folder, vin=LOAD_GENERATOR_V):
    """The SGU's static draw from VCP below the trip, and its equivalent capacitance on VCP."""
    static = simulate("sgu_load.sp", Path(folder) / "sgu_load", {"vin": vin})
    charge = simulate("sgu_charge.sp", Path(folder) / "sgu_charge", {"vin": vin})
    figures = ngspice.parse_figures((static / "run.log").read_text(errors="replace"))
    return load_figures(figures, charge / "ramp.dat")


def load_figures(figures, ramp_path):
    count = sum(1 for name in figures if re.fullmatch(r"load_a_\d+", name))
    if count < 2:
        raise SimulationError("the load run printed fewer than two points")
    vcp, draw = [0.0], [0.0]
    for index in range(1, count + 1):
        level, current, early, stop, pulse = ngspice.need(
            figures, [f"load_v_{index}", f"load_a_{index}", f"load_early_a_{index}", f"load_stop_v_{index}",
                      f"load_vpulse_v_{index}"], "load")
        if stop >= level / 2 or pulse >= STROBE_LEVEL_V:
            raise SimulationError(f"the SGU fired at VCP {level:.3g} V in the load run")
        if abs(current - early) > 0.02 * abs(current) + 1e-13:
            raise SimulationError(f"the draw at VCP {level:.3g} V has not settled ({early:.3g} to {current:.3g} A)")
        vcp.append(level)
        draw.append(current)
    vcp, draw = np.array(vcp), np.array(draw)
    if not np.all(np.diff(vcp) > 0) or abs(vcp[-1] - LOAD_TOP_V) > 1e-9:
        raise SimulationError("the load points do not rise to the top of the load range")

    ramp = ngspice.read_table(ramp_path)
    time = column(ramp, "time", "load ramp")
    ramp_vcp = column(ramp, "v(vcp)", "load ramp")
    if abs(ramp_vcp[-1] - LOAD_TOP_V) > 1e-6 or ramp_vcp[0] != 0:
        raise SimulationError("the load ramp does not run from 0 to the top of the load range")
    if np.any(column(ramp, "v(vpulse)", "load ramp") >= STROBE_LEVEL_V):
        raise SimulationError("the SGU fired on the load ramp")
    # The static draw is taken out, because the start-up model adds it on its own.
    current = -column(ramp, "i(vcp)", "load ramp") - np.interp(ramp_vcp, vcp, draw)
    return {
        "load_v": vcp,
        "load_a": draw,
        "sgu_f": float(np.trapezoid(current, time) / LOAD_TOP_V),
        "delay_lag_v": float(ramp_vcp[-1] - column(ramp, "v(xsgu.delay)", "load ramp")[-1]),
        "boot_lag_v": float(ramp_vcp[-1] - column(ramp, "v(xsgu.boot)", "load ramp")[-1]),
    }


def trip(folder, seed=None, vin=LOAD_GENERATOR_V):
    """The detector trip on the detector bench's slow ramp, with the kit's mismatch from seed if given."""
    name = "sgu_trip" if seed is None else f"sgu_trip_{int(seed)}"
    return trip_figure(simulate("sgu_trip.sp", Path(folder) / name, {"vin": vin}, seed=seed) / "trip.dat")


def trip_figure(path):
    waves = ngspice.read_table(path)
    time = column(waves, "time", "trip")
    return trip_level(time, column(waves, "v(vcp)", "trip"), column(waves, "v(stop)", "trip"))


def strobe(folder, vin):
    """The natural strobe at the nominal trip, with CS on VCP and the generator at vin."""
    return strobe_figures(simulate("sgu_strobe.sp", Path(folder) / f"sgu_strobe_{vin:g}", {"vin": vin}) / "strobe.dat")


def strobe_figures(path):
    waves = ngspice.read_table(path)
    time, vcp = column(waves, "time", "strobe"), column(waves, "v(vcp)", "strobe")
    vpulse = column(waves, "v(vpulse)", "strobe")
    rise, fall = first_pulse(time, vpulse)
    figures = {
        "trip_v": value_at(time, vcp, rise),
        "vpulse_v": plateau(time, vpulse, rise, fall),
        "pulse_s": fall - rise,
        "droop_v": droop(time, vcp, rise, fall),
    }
    figures.update(transfer(time, vpulse, column(waves, "v(sw)", "strobe"), column(waves, "v(vint)", "strobe"),
                            column(waves, "i(vil)", "strobe"), rise, fall))
    return figures


def pulse_top(pulse_v, pulse_s, edge=EDGE_S, level=STROBE_LEVEL_V):
    """Time at the top of a trapezoid pulse whose width at level is pulse_s."""
    if pulse_v <= level:
        raise SimulationError(f"a {pulse_v:.3g} V pulse never reaches {level} V")
    top = pulse_s - 2 * edge * (1 - level / pulse_v)
    if top <= 0:
        raise SimulationError(f"a {pulse_s:.3g} s pulse is shorter than its edges")
    return top


def switch(folder, vin, vpulse_v, pulse_s):
    """The switch and inductor driven by a pulse of the given height and width at level."""
    top = pulse_top(vpulse_v, pulse_s)
    params = {"vin": vin, "pulse_v": vpulse_v, "top_s": top, "stop_s": PULSE_DELAY_S + top + 2 * EDGE_S + SETTLE_S}
    return switch_figures(simulate("switch_pulse.sp", Path(folder) / f"switch_{vin:g}_{vpulse_v:.4g}", params) / "switch.dat")


def switch_figures(path):
    waves = ngspice.read_table(path)
    time, vpulse = column(waves, "time", "switch"), column(waves, "v(vpulse)", "switch")
    rise, fall = first_pulse(time, vpulse)
    return transfer(time, vpulse, column(waves, "v(sw)", "switch"), column(waves, "v(vint)", "switch"),
                    column(waves, "i(vil)", "switch"), rise, fall)
