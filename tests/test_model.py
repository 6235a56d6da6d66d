import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import cells, ngspice, truss_model as tm  # noqa: E402


def no_load(v):
    return 0.0


def flat_strobe(current, drop=0.5, ceiling=np.inf):
    return lambda level: {"current": current, "drop": drop, "ceiling": ceiling}


# PUMP LINE
def test_pump_line_from_two_points():
    voc, rout = tm.pump_line([0.25, 0.55], [30e-9, 10e-9])
    assert rout == pytest.approx(15e6)
    assert voc == pytest.approx(0.7)


def test_pump_line_refuses_a_current_that_rises_with_voltage():
    with pytest.raises(tm.ModelError):
        tm.pump_line([0.25, 0.55], [10e-9, 30e-9])


def test_rout_correction_of_a_two_phase_pump():
    assert tm.rout_ideal(4, 50e3, 1e-12) == pytest.approx(80e6)
    assert tm.rout_correction(40e6, 4, 50e3, 1e-12) == pytest.approx(0.5)


# CS INTEGRATION
def test_charge_time_matches_the_exponential_charge():
    voc, rout, cap, target = 1.2, 20e6, 25e-12, 0.6
    expected = rout * cap * math.log(voc / (voc - target))
    assert tm.charge_time(voc, rout, cap, no_load, target) == pytest.approx(expected, rel=1e-5)


def test_charge_time_with_a_constant_load_lowers_voc_by_its_drop():
    voc, rout, cap, target, load = 1.2, 20e6, 25e-12, 0.6, 10e-9
    settled = voc - load * rout
    expected = rout * cap * math.log(settled / (settled - target))
    assert tm.charge_time(voc, rout, cap, lambda v: load, target) == pytest.approx(expected, rel=1e-5)


def test_charge_time_is_none_where_vcp_settles_below_the_target():
    assert tm.charge_time(0.55, 20e6, 25e-12, no_load, 0.6) is None
    assert tm.charge_time(1.2, 20e6, 25e-12, lambda v: 40e-9, 0.6) is None


# STROBE ENERGY
def test_strobe_vint_hand_worked():
    # 82 uH at 2 mA holds 164 pJ. With CINT 150 pF, Vd 0.5 V and VIN 0.2 V:
    # 75p V^2 + 45p V = 164p, V^2 + 0.6 V - 2.18667 = 0, V = (-0.6 + sqrt(9.10667)) / 2 = 1.20886 V.
    assert tm.strobe_vint(2e-3, 0.5, 0.2, 150e-12) == pytest.approx(1.20886, abs=1e-4)


def test_strobe_vint_generator_push_and_drop_act_in_their_directions():
    base = tm.strobe_vint(2e-3, 0.5, 0.2, 150e-12)
    assert tm.strobe_vint(2e-3, 0.5, 0.3, 150e-12) > base
    assert tm.strobe_vint(2e-3, 0.7, 0.2, 150e-12) < base
    assert tm.strobe_vint(4e-3, 0.5, 0.2, 150e-12) > 1.9 * base


def test_strobe_vint_stops_at_the_clamp_ceiling():
    assert tm.strobe_vint(2e-3, 0.5, 0.2, 150e-12, ceiling=1.0) == pytest.approx(1.0)


# DETECTOR SPREAD AGAINST THE START
def test_reach_takes_the_trip_plus_three_sigma_less_half_the_ripple():
    assert tm.reach_target(0.55, 0.02, 0.01) == pytest.approx(0.605)
    assert tm.strobe_level(0.55, 0.02) == pytest.approx(0.49)


def test_spread_on_the_unfavourable_side_for_the_trip():
    # VCP settles at 0.58 V: the trip less 3 sigma (0.49 V) would be reached, the trip plus
    # 3 sigma less half the ripple (0.605 V) is not.
    start = tm.start(0.2, [0.25, 0.55], [33e-9, 3e-9], 25e-12, no_load, 0.55, 0.02, 0.01,
                     flat_strobe(5e-3), 150e-12)
    assert start.settled_v == pytest.approx(0.58)
    assert tm.charge_time(start.voc, start.rout, 25e-12, no_load, 0.49) is not None
    assert start.time_s is None
    assert not start.good
    assert start.margin == pytest.approx(0.58 - 0.605)


def test_spread_on_the_unfavourable_side_for_vint():
    # The inductor current follows the strobe level: 1.1 mA at 0.49 V gives VINT under 0.6 V (0.6 V needs 1.24 mA), while a
    # strobe at the trip plus 3 sigma (0.61 V, 1.37 mA) would give more.
    levels = []

    def strobe_at(level):
        levels.append(level)
        return {"current": 1.1e-3 * level / 0.49, "drop": 0.6, "ceiling": np.inf}

    start = tm.start(0.2, [0.25, 0.55], [60e-9, 30e-9], 25e-12, no_load, 0.55, 0.02, 0.0,
                     strobe_at, 150e-12)
    assert levels == [pytest.approx(0.49)]
    assert tm.strobe_vint(1.1e-3 * 0.61 / 0.49, 0.6, 0.2, 150e-12) > 0.6
    assert start.vint_v < 0.6
    assert start.time_s is not None
    assert not start.good


# SEARCH
def test_vmin_search_on_a_monotonic_condition():
    calls = []

    def margin(vin):
        calls.append(vin)
        return vin - 0.1234

    vmin, bound, margins = tm.find_vmin(margin)
    assert len(calls) <= tm.MOST_VOLTAGES
    assert calls[:3] == [0.2, 0.15, 0.1]
    assert vmin == pytest.approx(0.1234, abs=1e-9)
    assert not bound


def test_vmin_search_reports_a_bound_when_every_voltage_starts():
    vmin, bound, margins = tm.find_vmin(lambda vin: vin - 0.01)
    assert bound and vmin == pytest.approx(0.075)


def test_vmin_search_above_every_voltage_tried():
    vmin, bound, margins = tm.find_vmin(lambda vin: vin - 0.25)
    assert vmin == pytest.approx(0.25)
    assert max(margins) == pytest.approx(0.3)
    vmin, bound, margins = tm.find_vmin(lambda vin: vin - 0.5)
    assert vmin is None


def test_vmin_search_takes_the_voltage_above_which_all_start():
    table = {0.2: 0.05, 0.15: -0.02, 0.1: 0.01, 0.175: 0.02}
    vmin, bound, margins = tm.find_vmin(lambda vin: table[vin])
    assert vmin == pytest.approx(0.15 + 0.025 * 0.02 / 0.04)


# MISSING OR GARBLED FIGURES
def test_a_missing_block_figure_fails():
    with pytest.raises(tm.ModelError):
        tm.pump_line([0.25, 0.55], [float("nan"), 1e-9])
    with pytest.raises(tm.ModelError):
        tm.strobe_vint(None, 0.5, 0.2, 150e-12)
    with pytest.raises(tm.ModelError):
        tm.spread([0.5, 0.51])
    with pytest.raises(ngspice.SimulationError):
        ngspice.need({"ring_hz": 5e4}, ["ring_hz", "ck2_swing_v"], "drive")


def test_a_garbled_load_table_fails():
    with pytest.raises(tm.ModelError):
        tm.load_current(0.3, [0.0, 0.2, 0.1], [1e-12, 2e-12, 3e-12])
    with pytest.raises(tm.ModelError):
        tm.load_current(0.3, [0.0, 0.2], [1e-12])


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "drive.dat"
    path.write_text("time v(ck)\n0 0.1\n1e-6 0.2 0.3\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path)
    path.write_text("time v(ck)\n0 0.1\n1e-6 x\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "absent.dat")


def test_ngspice_figures_and_errors():
    assert ngspice.parse_figures("ring_hz = 5.1e4\nnoise\nvint_v = 1.05\n") == {"ring_hz": 5.1e4, "vint_v": 1.05}
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_figures("trip_v = 0.5\ntrip_v = 0.6\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("doAnalyses: TRAN:  Timestep too small\n")


def test_load_current_grows_above_the_table():
    table_v, table_a = [0.0, 0.2, 0.4], [0.0, 1e-12, 1e-11]
    assert tm.load_current(0.3, table_v, table_a) == pytest.approx(5.5e-12)
    assert tm.load_current(0.6, table_v, table_a) == pytest.approx(1e-10)


def test_ladder_capacitance_is_n_cp():
    assert tm.ladder_capacitance(4, 1e-12) == pytest.approx(4e-12)


def test_ring_start_comes_before_the_charge():
    early = tm.start(0.2, [0.25, 0.55], [60e-9, 30e-9], 25e-12, no_load, 0.55, 0.0, 0.0, flat_strobe(5e-3), 150e-12)
    late = tm.start(0.2, [0.25, 0.55], [60e-9, 30e-9], 25e-12, no_load, 0.55, 0.0, 0.0, flat_strobe(5e-3), 150e-12,
                    start_s=50e-6)
    assert late.time_s - early.time_s == pytest.approx(50e-6)
    assert late.nominal_s - early.nominal_s == pytest.approx(50e-6)


# CELL CAPACITANCES

PUMP_AND_SWITCH = """
.subckt truss_pump VIN VSS CK2 CKB2 VCP
xc1x X1 CK2 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc1y Y1 CKB2 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xc2x X2 CKB2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=4
xc2y Y2 CK2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
xc2z Y2 CK2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
xcs VCP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12
.ends
.subckt truss_switch SW VINT VPULSE VSS DIS
xcint VINT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=80
.ends
"""


def test_cell_capacitors_count_stages_by_flying_node(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PUMP_AND_SWITCH)
    monkeypatch.setattr(cells, "plate", lambda folder, width, length: 2e-15 * width * length)
    found = cells.macro_capacitors(netlist, tmp_path)
    assert found["stages"] == 2
    assert found["cp_f"] == pytest.approx(2e-15 * (2 * 2025 + 2 * 4 * 484) / 4)
    assert found["cs_f"] == pytest.approx(2e-15 * 900 * 12)
    assert found["cint_f"] == pytest.approx(2e-15 * 900 * 80)


def test_cell_capacitors_refuse_an_odd_count_of_flying_nodes(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PUMP_AND_SWITCH.replace("xc1y Y1 CKB2", "xc1y Y1 VSS"))
    monkeypatch.setattr(cells, "plate", lambda folder, width, length: 2e-15 * width * length)
    with pytest.raises(cells.CellError):
        cells.macro_capacitors(netlist, tmp_path)
