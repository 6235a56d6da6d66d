#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.patches as patches  # noqa: E402
import matplotlib.transforms as transforms  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
CORNERS = ["tt", "ss_cold", "ff_hot"]
STYLE = {
    "tt": {"color": "tab:green", "marker": "o"},
    "ss_cold": {"color": "tab:blue", "marker": "s"},
    "ff_hot": {"color": "tab:red", "marker": "^"},
}
LIMIT = {"color": "0.35", "linestyle": "--", "linewidth": 1}
BAND = 0.2  # share of the value axis kept for points with no value

# Minimum start voltage of the reference design in mV, at -25, 25 and 75 C
REFERENCE = {"tt": [100, 48, 78], "ss_cold": [100, 65, 130], "ff_hot": [120, 48, 75]}
REFERENCE_CORNER = {"tt": "TT", "ss_cold": "SS", "ff_hot": "FF"}
REFERENCE_TEMPS = [-25, 25, 75]
REFERENCE_TITLE = ("An integrated cold-start circuit with a Schmitt-trigger clock booster "
                   "for thermoelectric energy harvesting, Table 4")
CORNER_TEMP = {"tt": 27, "ss_cold": 0, "ff_hot": 70}
START_LIMIT_MV = 150


class PlotError(Exception):
    pass


# COLD START WAVEFORMS

def coldstart_plot(source, target):
    waves = measure.read_waveforms(source)
    time_ms = waves["time"] * 1e3
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)

    axes[0].plot(time_ms, waves["v(xtruss.vcp)"], label="VCP")
    axes[0].plot(time_ms, waves["v(xtruss.vpulse)"], label="VPULSE")
    axes[0].plot(time_ms, waves["v(vint)"], label="VINT")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[0].grid(True, alpha=0.3)

    axes[1].plot(time_ms, waves["v(xtruss.ck)"], linewidth=0.5, label="CK")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ms)")
    axes[1].legend(loc="upper right")
    axes[1].grid(True, alpha=0.3)

    figure.suptitle("Cold start from a 200 mV step, tt, drawn core extracted (coldstart bench)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


# SWEEP TABLE

def read_sweep(path):
    """The sweep's figures as {(bench, figure): {corner: [(vdd, value or None, reason)]}} and its date and commit."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing; `make sweep` writes it")
    with open(path, newline="") as handle:
        first = handle.readline()
        table = list(csv.DictReader(handle))
    match = re.search(r"on (\d{4}-\d{2}-\d{2}) from commit (\w+)", first)
    if not first.startswith("#") or not match:
        raise PlotError(f"{path}: the first line does not give the sweep's date and commit")

    series = {}
    for row in table:
        try:
            vdd = float(row["vdd_v"])
            value = float(row["value"]) if row["value"] else None
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: unreadable row {row}") from None
        if value is None and not row.get("reason"):
            raise PlotError(f"{path}: a point without a value gives no reason: {row}")
        points = series.setdefault((row["bench"], row["figure"]), {}).setdefault(row["corner"], [])
        points.append((vdd, value, row.get("reason", "")))
    return series, match.group(1), match.group(2)


def sweep_caption(figure, date, commit):
    figure.text(0.01, 0.01, f"Extracted core, make sweep of {date} (commit {commit}), doc/sweep.csv",
                fontsize=7, color="0.3", ha="left", va="bottom")


def draw_series(axes, series, key):
    if key not in series:
        raise PlotError(f"the sweep has no {key[0]} figure {key[1]}")
    missing_mark = transforms.blended_transform_factory(axes.transData, axes.transAxes)
    for place, corner in enumerate(CORNERS):
        points = sorted(series[key].get(corner, []))
        if not points:
            raise PlotError(f"the sweep has no {key[1]} at {corner}")
        volts = [vdd * 1e3 for vdd, _, _ in points]
        values = [math.nan if value is None else value for _, value, _ in points]
        axes.plot(volts, values, label=corner, linewidth=1.2, markersize=5, **STYLE[corner])

        # Missing points leave a gap in the line and an open mark in the band below
        absent = [vdd * 1e3 for vdd, value, _ in points if value is None]
        if absent:
            axes.plot(absent, [BAND * (place + 1) / 4] * len(absent), transform=missing_mark, linestyle="none",
                      markerfacecolor="none", markeredgecolor=STYLE[corner]["color"],
                      marker=STYLE[corner]["marker"], markersize=6, clip_on=False)


def missing_band(axes, series, key):
    """Widen the value axis downwards into a shaded band that holds the marks of points with no value."""
    if not any(value is None for points in series[key].values() for _, value, _ in points):
        return
    low, high = axes.get_ylim()
    ticks = [tick for tick in axes.get_yticks() if low <= tick <= high]
    if axes.get_yscale() == "log":
        span = math.log10(high) - math.log10(low)
        axes.set_ylim(10 ** (math.log10(low) - span * BAND / (1 - BAND)), high)
    else:
        axes.set_ylim(low - (high - low) * BAND / (1 - BAND), high)
    axes.set_yticks(ticks)
    axes.add_patch(patches.Rectangle((0, 0), 1, BAND, transform=axes.transAxes, color="0.93", zorder=0))
    axes.text(0.98, BAND / 2, "no value", transform=axes.transAxes, ha="right", va="center", fontsize=8,
              color="0.4")


def missing_note(series, key):
    groups = {}
    for corner in CORNERS:
        for vdd, value, reason in sorted(series[key].get(corner, [])):
            if value is None:
                groups.setdefault((reason, corner), []).append(f"{vdd * 1e3:.0f}")
    if not groups:
        return ""
    parts = [f"{reason} at {corner}, {' and '.join(volts)} mV" for (reason, corner), volts in groups.items()]
    return "Open marks: " + "; ".join(parts)


def strobe_plot(source, target):
    series, date, commit = read_sweep(source)
    figure, (time_axes, vint_axes) = plt.subplots(1, 2, figsize=SIZE)

    draw_series(time_axes, series, ("coldstart", "strobe_ms"))
    time_axes.axhline(5, **LIMIT)
    time_axes.text(0.98, 5, "5 ms max", transform=transforms.blended_transform_factory(
        time_axes.transAxes, time_axes.transData), ha="right", va="bottom", fontsize=8, color="0.3")
    time_axes.set_yscale("log")
    time_axes.set_ylabel("time to strobe (ms)")
    time_axes.set_title("Strobe time", fontsize=10)
    missing_band(time_axes, series, ("coldstart", "strobe_ms"))

    draw_series(vint_axes, series, ("coldstart", "vint_v"))
    vint_axes.axhline(0.6, **LIMIT)
    vint_axes.text(0.98, 0.6, "0.6 V min", transform=transforms.blended_transform_factory(
        vint_axes.transAxes, vint_axes.transData), ha="right", va="bottom", fontsize=8, color="0.3")
    vint_axes.set_ylim(0, 1.6)
    vint_axes.set_ylabel("VINT after the strobe (V)")
    vint_axes.set_title("VINT after one strobe", fontsize=10)
    missing_band(vint_axes, series, ("coldstart", "vint_v"))
    vint_axes.legend(loc="lower right", bbox_to_anchor=(1, BAND), fontsize=8)

    for axes in (time_axes, vint_axes):
        axes.set_xlabel("generator voltage (mV)")
        axes.grid(True, alpha=0.3)

    note = missing_note(series, ("coldstart", "strobe_ms"))
    if note:
        figure.text(0.01, 0.055, note, fontsize=7, color="0.3", ha="left", va="bottom")
    sweep_caption(figure, date, commit)
    figure.tight_layout(rect=(0, 0.09 if note else 0.05, 1, 1))
    figure.savefig(target, dpi=DPI)


def booster_plot(source, target):
    series, date, commit = read_sweep(source)
    figure, axes = plt.subplots(figsize=SIZE)

    draw_series(axes, series, ("booster", "ratio"))
    axes.axhline(1.6, **LIMIT)
    axes.text(0.98, 1.6, "1.6 min", transform=transforms.blended_transform_factory(
        axes.transAxes, axes.transData), ha="right", va="bottom", fontsize=8, color="0.3")
    axes.set_ylim(1.0, 2.0)
    axes.set_xlabel("generator voltage (mV)")
    axes.set_ylabel("booster swing / input clock swing")
    axes.set_title("Clock booster ratio, loaded by the pump", fontsize=10)
    missing_band(axes, series, ("booster", "ratio"))
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", bbox_to_anchor=(1, BAND), fontsize=8)

    note = missing_note(series, ("booster", "ratio"))
    if note:
        figure.text(0.01, 0.055, note, fontsize=7, color="0.3", ha="left", va="bottom")
    sweep_caption(figure, date, commit)
    figure.tight_layout(rect=(0, 0.09 if note else 0.05, 1, 1))
    figure.savefig(target, dpi=DPI)


# MINIMUM START VOLTAGE

def read_model(path):
    """Minimum start voltage of the start-up model per corner, as {corner: (vmin_mv or None, source)}."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing. It holds the start-up model's minimum start voltage per "
                        "corner (columns corner,vmin_mv,strobe_ms,source), and the plot is not drawn without it")
    with open(path, newline="") as handle:
        table = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    columns = {"corner", "vmin_mv", "strobe_ms", "source"}
    if not table or not columns <= set(table[0]):
        raise PlotError(f"{path}: expected the columns {','.join(sorted(columns))} and a row per corner")

    model = {}
    for row in table:
        corner = row["corner"]
        if corner in model:
            raise PlotError(f"{path}: {corner} is given twice")
        try:
            vmin = float(row["vmin_mv"]) if row["vmin_mv"].strip() else None
        except ValueError:
            raise PlotError(f"{path}: vmin_mv {row['vmin_mv']!r} at {corner} is not a number") from None
        if vmin is None and not row["source"].strip():
            raise PlotError(f"{path}: {corner} gives no minimum start voltage and no source saying why")
        model[corner] = (vmin, row["source"].strip())
    absent = [corner for corner in CORNERS if corner not in model]
    if absent:
        raise PlotError(f"{path}: no row for {', '.join(absent)}")
    return model


def vmin_plot(source, target):
    model = read_model(source)
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.2
    shades = ["0.75", "0.6", "0.45"]

    for place, corner in enumerate(CORNERS):
        vmin, _ = model[corner]
        if vmin is None:
            axes.text(place - 1.5 * width, 5, "no start", rotation=90, ha="center", va="bottom", fontsize=8)
        else:
            axes.bar(place - 1.5 * width, vmin, width, color="tab:orange", label="model")
            axes.text(place - 1.5 * width, vmin, f"{vmin:.0f}", ha="center", va="bottom", fontsize=7)
        for step, (temp, value) in enumerate(zip(REFERENCE_TEMPS, REFERENCE[corner])):
            axes.bar(place + (step - 0.5) * width, value, width, color=shades[step],
                     label=f"reference {temp} C" if place == 0 else None)
            axes.text(place + (step - 0.5) * width, value, f"{value}", ha="center", va="bottom", fontsize=7)

    axes.axhline(START_LIMIT_MV, **LIMIT)
    axes.text(2.55, START_LIMIT_MV, "150 mV max", ha="right", va="bottom", fontsize=8, color="0.3")
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels([f"{corner} ({CORNER_TEMP[corner]} C)\nref. {REFERENCE_CORNER[corner]}"
                          for corner in CORNERS], fontsize=8)
    axes.set_xlim(-0.6, 2.6)
    highest = max([vmin for vmin, _ in model.values() if vmin is not None], default=0)
    axes.set_ylim(0, max(180, highest * 1.15))
    axes.set_ylabel("minimum start voltage (mV)")
    axes.set_title("Minimum start voltage per corner", fontsize=10)
    handles, labels = axes.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.legend(unique.values(), unique.keys(), loc="upper left", fontsize=7, ncol=2)

    with open(source) as handle:
        first = handle.readline().strip()
    stamp = first.lstrip("# ").replace("generated by ", "", 1) if first.startswith("#") else "no stamp line"
    figure.text(0.01, 0.055, "Model: " + stamp, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.text(0.01, 0.01, "Reference: " + REFERENCE_TITLE, fontsize=6.5, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    figure.savefig(target, dpi=DPI)


PLOTS = {
    "coldstart": coldstart_plot,
    "strobe": strobe_plot,
    "booster": booster_plot,
    "vmin": vmin_plot,
}

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("source", help="coldstart.dat, doc/sweep.csv or doc/model.csv")
    parser.add_argument("target", help="PNG to write")
    arguments = parser.parse_args()
    try:
        PLOTS[arguments.plot](arguments.source, arguments.target)
    except PlotError as error:
        sys.exit(f"plots: {os.path.basename(arguments.target)} not drawn: {error}")
