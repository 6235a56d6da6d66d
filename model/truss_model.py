from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

INDUCTANCE = 82e-6  # off-chip inductor of every bench
VINT_GOOD = 0.6  # a start is good at this VINT or more
SIGMAS = 3  # untrimmed detector spread taken against the start
FIRST_VOLTAGES = (0.2, 0.15, 0.1)  # generator voltages of the search, in this order
MOST_VOLTAGES = 4  # block simulations per corner, for the CI time


class ModelError(ValueError):
    pass


def finite(name, value):
    if value is None or not np.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a number")
    return float(value)


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} is {value}, not positive")
    return value


# PUMP
def pump_line(volts, amps):
    """Voc and Rout of the straight line through the pump's output current at two held voltages."""
    if len(volts) != 2 or len(amps) != 2:
        raise ModelError(f"the pump line needs two points, not {len(volts)} and {len(amps)}")
    (v1, v2), (i1, i2) = [finite("pump voltage", v) for v in volts], [finite("pump current", i) for i in amps]
    if v2 <= v1:
        raise ModelError(f"pump voltages {v1} and {v2} are not rising")
    if i1 <= i2:
        raise ModelError(f"pump current {i1:.3g} A at {v1} V does not exceed {i2:.3g} A at {v2} V")
    rout = (v2 - v1) / (i1 - i2)
    return v1 + i1 * rout, rout


def rout_ideal(stages, frequency, cp):
    """Output resistance of an ideal N-stage pump, N / (f Cp)."""
    return positive("stages", stages) / (positive("ring frequency", frequency) * positive("Cp", cp))


def rout_correction(rout, stages, frequency, cp):
    """Measured Rout over N / (f Cp); about one half for a pump that delivers on both clock phases."""
    return positive("Rout", rout) / rout_ideal(stages, frequency, cp)


def ladder_capacitance(stages, cp):
    """Capacitance that the pump's own ladder adds on VCP while it charges, N Cp.

    The flying node of stage k sits on average (k - 1/2)/N of the way from VIN to VCP, so the two branches'
    plates take 2 Cp (k - 1/2)/N more charge for each volt on VCP, N Cp over the ladder.
    """
    return positive("stages", stages) * positive("Cp", cp)


# SGU LOAD
def load_current(v, table_v, table_a):
    """SGU current from VCP below the trip; above the table it grows as its last decade did."""
    table_v, table_a = np.asarray(table_v, float), np.asarray(table_a, float)
    if len(table_v) < 2 or len(table_v) != len(table_a) or not np.all(np.isfinite(table_v)) \
            or not np.all(np.isfinite(table_a)) or np.any(np.diff(table_v) <= 0):
        raise ModelError("the SGU load table needs two or more rising, finite points")
    if v <= table_v[-1]:
        return float(np.interp(v, table_v, table_a))
    low, high = max(table_a[-2], 1e-18), max(table_a[-1], 1e-18)
    slope = np.log(high / low) / (table_v[-1] - table_v[-2])
    return float(high * np.exp(max(slope, 0.0) * (v - table_v[-1])))


# DETECTOR
def reach_target(trip, sigma, ripple):
    """VCP that the pump must reach: the trip plus 3 sigma, less half the ripple."""
    return finite("trip", trip) + SIGMAS * finite("trip sigma", sigma) - finite("ripple", ripple) / 2


def strobe_level(trip, sigma):
    """VCP at the weakest strobe: the trip less 3 sigma."""
    return finite("trip", trip) - SIGMAS * finite("trip sigma", sigma)


def spread(trips):
    """Sample standard deviation of the untrimmed trips."""
    trips = np.asarray([finite("sample trip", t) for t in trips])
    if len(trips) < 3:
        raise ModelError(f"{len(trips)} detector samples are too few for a spread")
    return float(np.std(trips, ddof=1))


# CHARGING CS
def settled_voltage(voc, rout, load):
    """VCP where the pump's current meets the SGU load, or 0 V if the load wins from the start."""
    def net(v):
        return (voc - v) / rout - load(v)
    if voc <= 0 or net(0.0) <= 0:
        return 0.0
    return brentq(net, 0.0, voc, xtol=1e-6)


def charge_time(voc, rout, capacitance, load, target):
    """Time for CS dV/dt = (Voc - V)/Rout - Iload(V) to take VCP from 0 V to the target.

    None where VCP settles below the target, so the strobe never comes.
    """
    voc, rout = finite("Voc", voc), positive("Rout", rout)
    capacitance, target = positive("VCP capacitance", capacitance), positive("target", target)
    if settled_voltage(voc, rout, load) <= target:
        return None

    def slope(t, v):
        return [((voc - v[0]) / rout - load(v[0])) / capacitance]

    def reached(t, v):
        return v[0] - target
    reached.terminal = True

    horizon = 1e4 * rout * capacitance
    result = solve_ivp(slope, (0.0, horizon), [0.0], events=reached, rtol=1e-8, atol=1e-9,
                       max_step=rout * capacitance / 20)
    if not result.success or not len(result.t_events[0]):
        raise ModelError(f"the charge of CS to {target} V did not end ({result.message})")
    return float(result.t_events[0][0])


# STROBE ENERGY
def strobe_vint(current, drop, vin, cint, ceiling=np.inf, inductance=INDUCTANCE):
    """VINT from L I^2/2 = CINT V^2/2 + (Vd - VIN) CINT V, the generator pushing during the transfer.

    Once SW reaches the three-diode limiter, the limiter takes the rest of the energy, so VINT goes no
    higher than the ceiling: what the limiter leaves after the strongest strobe.
    """
    current, drop, vin = finite("inductor current", current), finite("MP1 drop", drop), finite("VIN", vin)
    cint, inductance = positive("CINT", cint), positive("inductance", inductance)
    if not ceiling > 0:
        raise ModelError(f"VINT ceiling is {ceiling!r}")
    b = (drop - vin) * cint
    return float(min((-b + np.sqrt(b * b + cint * inductance * current ** 2)) / cint, ceiling))


# ONE GENERATOR VOLTAGE
@dataclass
class Start:
    vin: float
    voc: float
    rout: float
    settled_v: float
    reach_v: float
    start_s: float  # from the generator step to the ring's first CK edge
    time_s: float | None  # to the strobe at the trip plus 3 sigma less half the ripple
    nominal_s: float | None  # to the strobe at the nominal trip, for the agreement with transistors
    vint_v: float  # after the weakest strobe, at the trip less 3 sigma

    @property
    def margin(self):
        """Volts by which the start is good: the smaller of the reach and VINT margins."""
        return min(self.settled_v - self.reach_v, self.vint_v - VINT_GOOD)

    @property
    def good(self):
        return self.time_s is not None and self.vint_v >= VINT_GOOD


def start(vin, pump_v, pump_a, capacitance, load, trip, sigma, ripple, strobe_at, cint, start_s=0.0):
    """The start from one generator voltage, with the detector spread against it on both sides.

    strobe_at(level) gives the switch's inductor current and MP1's drop for a strobe fired at that VCP,
    and the VINT ceiling that the SW limiter sets.
    The times count from the generator step, so the ring's start time comes first.
    """
    voc, rout = pump_line(pump_v, pump_a)
    reach = reach_target(trip, sigma, ripple)
    weakest = strobe_at(strobe_level(trip, sigma))
    start_s = finite("ring start", start_s)
    charge, nominal = charge_time(voc, rout, capacitance, load, reach), charge_time(voc, rout, capacitance, load, trip)
    return Start(
        vin=vin, voc=voc, rout=rout,
        settled_v=settled_voltage(voc, rout, load),
        reach_v=reach,
        start_s=start_s,
        time_s=None if charge is None else start_s + charge,
        nominal_s=None if nominal is None else start_s + nominal,
        vint_v=strobe_vint(weakest["current"], weakest["drop"], vin, cint, weakest["ceiling"]),
    )


def unclocked_start(vin, trip, sigma, ripple, strobe_at, cint):
    """A start with no clock, where leakage alone sets the pump's current: VCP goes no higher than VIN."""
    weakest = strobe_at(strobe_level(trip, sigma))
    return Start(vin=vin, voc=float("nan"), rout=float("nan"), settled_v=vin,
                 reach_v=reach_target(trip, sigma, ripple), start_s=float("nan"), time_s=None, nominal_s=None,
                 vint_v=strobe_vint(weakest["current"], weakest["drop"], vin, cint, weakest["ceiling"]))


# SEARCH
def find_vmin(margin_at, first=FIRST_VOLTAGES, most=MOST_VOLTAGES):
    """Lowest generator voltage with a good start, from at most `most` calls of margin_at(vin).

    A start is good where the margin is zero or more. The answer lies between the lowest voltage at
    and above which every start is good and the voltage tried just below it, with the margin taken as
    a straight line between the two. The last call goes to the middle of that pair, below the lowest
    voltage if all start, or 0.1 V above the highest if none does. Returns the voltage (None if none
    tried starts), whether it is only an upper bound (the lowest voltage tried starts), and every
    margin by voltage.
    """
    margins = {}
    for vin in first[:most]:
        margins[vin] = finite(f"margin at {vin} V", margin_at(vin))
    if len(margins) < most:
        lowest, failing = lowest_good(margins)
        if lowest is None:
            extra = round(max(margins) + 0.1, 4)
        elif failing is None:
            extra = round(min(margins) * 0.75, 4)
        else:
            extra = round((failing + lowest) / 2, 4)
        margins[extra] = finite(f"margin at {extra} V", margin_at(extra))

    lowest, failing = lowest_good(margins)
    if lowest is None:
        return None, False, margins
    if failing is None:
        return lowest, True, margins
    m0, m1 = margins[failing], margins[lowest]
    return failing + (lowest - failing) * (0 - m0) / (m1 - m0), False, margins


def lowest_good(margins):
    """The lowest voltage at and above which every start is good, and the voltage tried just below it."""
    voltages = sorted(margins)
    lowest = None
    for vin in reversed(voltages):
        if margins[vin] < 0:
            break
        lowest = vin
    if lowest is None:
        return None, None
    below = [v for v in voltages if v < lowest]
    return lowest, below[-1] if below else None
