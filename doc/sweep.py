#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import sys

HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["bench", "corner", "vdd_v", "figure", "value", "unit", "reason"]

# Figures of the sheet and their units, with the row of signoff/truss.toml that carries each
FIGURES = {
    "coldstart": {
        "strobe_ms": ("ms", "strobe_time"),
        "strobe_periods": ("periods", "strobe_periods"),
        "vint_v": ("V", "vint_after_strobe"),
        "iin_ua": ("uA", "coldstart_current"),
    },
    "booster": {"ratio": ("", "booster_ratio"), "ck2_over_vin": ("", None)},
}

# The drawn blocks, whose extracted netlists the run must have simulated
DRAWN = ["truss_ro", "truss_booster", "truss_pump"]

WHERE = re.compile(r"^(\S+) vdd=([0-9.]+)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class SweepError(Exception):
    pass


def read_values(path):
    """Rows of one run's values.csv as {(corner, vdd): {row: (value or None, unit)}}."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise SweepError(f"{path}: header is not {','.join(HEADER)}")

    points = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(HEADER):
            raise SweepError(f"{path}:{number}: {len(line)} fields, {len(HEADER)} expected")
        row, where, value, unit, _ = line
        if " sample " in where:
            continue
        match = WHERE.match(where)
        if not match:
            raise SweepError(f"{path}:{number}: where {where!r} is not 'CORNER vdd=V'")
        try:
            reading = float(value) if value.strip() else None
        except ValueError:
            raise SweepError(f"{path}:{number}: value {value!r} is not a number") from None
        key = (match.group(1), float(match.group(2)))
        points.setdefault(key, {})[row] = (reading, unit)
    return points


def read_post(path):
    """Figures and the last message of one measurement's post.log, or None when the run left none."""
    if not os.path.isfile(path):
        return None
    figures, message = {}, ""
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                    continue
                except ValueError:
                    pass
            if line:
                message = line
    return figures, message


def missing_reason(bench, post):
    if post is None:
        return "no measurement"
    figures, message = post
    if bench == "coldstart" and figures.get("strobe_count") == 0:
        return "no strobe"
    if bench == "booster" and re.search(r"\b0 CK periods\b", message):
        return "no clock"
    return f"no value ({message})" if message else "no value"


def read_status(path):
    try:
        with open(path) as handle:
            return int(handle.read().strip())
    except (OSError, ValueError):
        return None


def check_extracted(folder):
    # values.csv names a run "schematic" whenever any cell is, and the SGU and switch always are, so
    # the drawn blocks are checked by the netlists that signoff copied into the run.
    netlists = os.path.join(folder, "netlists")
    for cell in DRAWN:
        if not os.path.isfile(os.path.join(netlists, f"{cell}.spice")):
            raise SweepError(f"{folder}: {cell} was not simulated from its extracted netlist")


def collect_run(folder, bench, corner, volts):
    """Sheet rows of one signoff run (one bench at one corner over VOLTS)."""
    values_path = os.path.join(folder, "spec", "values.csv")
    status = read_status(folder + ".status")
    if not os.path.isfile(values_path) and status not in (None, 0):
        reason = f"run gave no figures (signoff sim exited {status})"
        return [[bench, corner, vdd, figure, "", unit, reason]
                for vdd in volts for figure, (unit, _) in FIGURES[bench].items()]

    # signoff leaves a row out of values.csv at every voltage once one run of the row gives no value,
    # so each point is read from its own post.log and checked against values.csv where it has the row.
    points = read_values(values_path)
    check_extracted(folder)
    rows = []
    for vdd in volts:
        found = points.get((corner, float(vdd)), {})
        post_path = os.path.join(folder, "spec", bench, f"{corner}_vdd_{vdd}", "post.log")
        post = read_post(post_path)
        for figure, (unit, row) in FIGURES[bench].items():
            value = None if post is None else post[0].get(figure)
            listed, _ = found.get(row, (None, ""))
            if value is None:
                value = listed
            elif listed is not None and not math.isclose(value, listed, rel_tol=1e-4, abs_tol=1e-9):
                raise SweepError(f"{post_path}: {figure} = {value:g}, but values.csv has {row} = {listed:g}")
            if value is None:
                rows.append([bench, corner, vdd, figure, "", unit, missing_reason(bench, post)])
            else:
                rows.append([bench, corner, vdd, figure, f"{value:.6g}", unit, ""])
    return rows


def read_stamp(path):
    try:
        with open(path) as handle:
            date, commit, tree = handle.read().split()
    except (OSError, ValueError):
        raise SweepError(f"{path}: expected the date, commit and tree state that `make sweep` writes") from None
    return date, commit, tree


def collect(sweep, target, corners, benches):
    date, commit, tree = read_stamp(os.path.join(sweep, "stamp"))
    rows = []
    for bench, volts in benches:
        for corner in corners:
            rows += collect_run(os.path.join(sweep, f"{bench}_{corner}"), bench, corner, volts)

    source = f"commit {commit}" if tree == "clean" else f"commit {commit} with uncommitted design changes"
    with open(target, "w", newline="") as handle:
        handle.write(f"# Generated by `make sweep` (doc/sweep.py) on {date} from {source}, "
                     "on the extracted core as signoff/truss.toml simulates it\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return rows


def bench_volts(text):
    bench, _, volts = text.partition("=")
    if bench not in FIGURES or not volts:
        raise argparse.ArgumentTypeError(f"expected BENCH=V,V,... with BENCH one of {', '.join(FIGURES)}")
    return bench, volts.split(",")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Collect the sheet's figures from the runs of `make sweep`")
    parser.add_argument("sweep", help="folder of the sweep runs (build/sweep)")
    parser.add_argument("target", help="CSV to write (doc/sweep.csv)")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("benches", nargs="+", type=bench_volts, metavar="BENCH=V,V,...")
    arguments = parser.parse_args()
    try:
        collect(arguments.sweep, arguments.target, arguments.corners, arguments.benches)
    except SweepError as error:
        sys.exit(f"sweep: {error}")
