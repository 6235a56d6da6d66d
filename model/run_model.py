#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import cells, drive, ngspice, strobe, truss_model as tm  # noqa: E402

SEEDS = range(1, 13)  # fixed detector samples, untrimmed
STROBE_VIN = 0.2  # the model's strobe_ms is taken at this generator voltage
WIRE_VCP_F = 10e-15  # VCP wire load of circuits/truss.spice


def millivolts(vin):
    return f"{round(vin * 1000):d}mv"


class Corner:
    """Block figures at one corner, and the start-up model on them."""

    def __init__(self, folder, samples=True):
        self.folder = Path(folder)
        self.caps = cells.macro_capacitors(os.environ.get("SIGNOFF_NETLIST", ""), self.folder / "caps")
        self.sgu = strobe.load(self.folder / "load")
        self.trip = strobe.trip(self.folder / "trip")
        self.trips = [strobe.trip(self.folder / f"trip_seed_{seed}", seed=seed) for seed in SEEDS] if samples else []
        self.sigma = tm.spread(self.trips) if samples else 0.0
        self.natural = strobe.strobe(self.folder / "strobe", STROBE_VIN)
        self.ladder = tm.ladder_capacitance(self.caps["stages"], self.caps["cp_f"])
        self.capacitance = self.caps["cs_f"] + self.caps["vcp_wiring_f"] + self.sgu["sgu_f"] + WIRE_VCP_F + self.ladder
        self.points = {}
        self.switches = {}

    def load(self, v):
        return tm.load_current(v, self.sgu["load_v"], self.sgu["load_a"])

    def evaluate(self, vin):
        tag = millivolts(vin)
        clock = drive.measure(self.folder / f"drive_{tag}", vin, hold_low=0.25, hold_high=0.6)
        ripple = clock["ripple_c"] / self.capacitance

        def strobe_at(level):
            height = self.natural["vpulse_v"] * level / self.natural["trip_v"]
            switch = strobe.switch(self.folder / f"switch_{tag}", vin, height, self.natural["pulse_s"])
            self.switches[vin] = dict(switch, height_v=height)
            return {"current": switch["il_a"], "drop": switch["vd_v"], "ceiling": self.natural["vint_v"]}

        try:
            start = tm.start(vin, clock["pump_v"], clock["pump_a"], self.capacitance, self.load,
                             self.trip, self.sigma, ripple, strobe_at, self.caps["cint_f"],
                             clock["start_s"] if clock["start_s"] is not None else 0.0)
        except tm.ModelError:
            if clock["clocked"]:
                raise
            start = tm.unclocked_start(vin, self.trip, self.sigma, ripple, strobe_at, self.caps["cint_f"])
        self.points[vin] = (clock, ripple, start)
        return start.margin

    def figures(self):
        """Every parameter of the model at this corner, as name and value."""
        out = {
            "trip_v": self.trip,
            "trip_sigma_mv": self.sigma * 1e3,
            "trip_samples": len(self.trips),
            "strobe_level_v": tm.strobe_level(self.trip, self.sigma),
            "cp_pf": self.caps["cp_f"] * 1e12,
            "stages": self.caps["stages"],
            "cs_pf": self.caps["cs_f"] * 1e12,
            "ladder_pf": self.ladder * 1e12,
            "vcp_pf": self.capacitance * 1e12,
            "sgu_pf": self.sgu["sgu_f"] * 1e12,
            "cint_pf": self.caps["cint_f"] * 1e12,
            "sgu_load_na": self.load(0.4) * 1e9,
            "natural_trip_v": self.natural["trip_v"],
            "natural_vpulse_v": self.natural["vpulse_v"],
            "natural_pulse_us": self.natural["pulse_s"] * 1e6,
            "natural_il_ma": self.natural["il_a"] * 1e3,
            "natural_vint_v": self.natural["vint_v"],
        }
        for vin, (clock, ripple, start) in sorted(self.points.items()):
            tag = millivolts(vin)
            out[f"ring_khz_{tag}"] = clock["ring_hz"] / 1e3
            out[f"booster_ratio_{tag}"] = clock["booster_ratio"]
            out[f"ck2_swing_v_{tag}"] = clock["ck2_swing_v"]
            out[f"clocked_{tag}"] = int(bool(clock["clocked"]))
            out[f"voc_v_{tag}"] = start.voc
            out[f"rout_mohm_{tag}"] = start.rout / 1e6
            if clock["ring_hz"] > 0:
                out[f"rout_correction_{tag}"] = tm.rout_correction(start.rout, self.caps["stages"],
                                                                   clock["ring_hz"], self.caps["cp_f"])
            out[f"ripple_mv_{tag}"] = ripple * 1e3
            if clock["start_s"] is not None:
                out[f"ring_start_ms_{tag}"] = clock["start_s"] * 1e3
            out[f"settled_v_{tag}"] = start.settled_v
            out[f"reach_v_{tag}"] = start.reach_v
            out[f"vint_v_{tag}"] = start.vint_v
            out[f"margin_mv_{tag}"] = start.margin * 1e3
            weakest = self.switches.get(vin)
            if weakest:
                out[f"weakest_vpulse_v_{tag}"] = weakest["height_v"]
                out[f"weakest_il_ma_{tag}"] = weakest["il_a"] * 1e3
                out[f"weakest_vd_v_{tag}"] = weakest["vd_v"]
                out[f"weakest_switch_vint_v_{tag}"] = weakest["vint_v"]
            if start.time_s is not None:
                out[f"strobe_ms_{tag}"] = start.time_s * 1e3
        return out


def model(folder):
    corner = Corner(folder)
    vmin, bound, margins = tm.find_vmin(corner.evaluate)
    figures = corner.figures()
    if vmin is not None:
        figures["vmin_mv"] = vmin * 1e3
        figures["vmin_is_bound"] = int(bound)
    else:
        figures["vmin_above_mv"] = max(margins) * 1e3
    strobe_point = corner.points.get(STROBE_VIN)
    if strobe_point and strobe_point[2].time_s is not None:
        figures["strobe_ms"] = strobe_point[2].time_s * 1e3
    if strobe_point and strobe_point[2].nominal_s is not None:
        figures["strobe_nominal_ms"] = strobe_point[2].nominal_s * 1e3
    return figures


def agreement(folder):
    if abs(float(os.environ.get("SIGNOFF_VDD", "nan")) - STROBE_VIN) > 1e-9:
        raise tm.ModelError(f"the agreement is taken at {STROBE_VIN} V, not {os.environ.get('SIGNOFF_VDD')}")
    corner = Corner(folder, samples=False)
    corner.evaluate(STROBE_VIN)
    start = corner.points[STROBE_VIN][2]
    ngspice.run_bench(ROOT / "benches" / "coldstart.sp", Path(folder) / "coldstart", {}, ROOT)
    transistors = measure.coldstart(measure.read_waveforms(Path(folder) / "coldstart" / "coldstart.dat"))
    figures = {"model_nominal_ms": start.nominal_s * 1e3 if start.nominal_s is not None else None,
               "coldstart_ms": transistors.get("strobe_ms"),
               "model_trip_v": corner.trip, "coldstart_trip_v": transistors.get("vcp_strobe_v")}
    if figures["model_nominal_ms"] is not None and figures["coldstart_ms"] is not None:
        figures["strobe_error_pct"] = abs(figures["model_nominal_ms"] / figures["coldstart_ms"] - 1) * 100
    return {name: value for name, value in figures.items() if value is not None}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "agreement"):
        print("usage: run_model.py {model,agreement}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = model(folder) if argv[1] == "model" else agreement(folder)
    except (ngspice.SimulationError, tm.ModelError, cells.CellError, measure.MeasureError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    (folder / f"{argv[1]}.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        if value is not None and value == value:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
