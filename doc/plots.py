#!/usr/bin/env python3
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py COLDSTART_DAT PNG")
    coldstart_plot(sys.argv[1], sys.argv[2])
