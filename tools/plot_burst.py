#!/usr/bin/env python3
"""Plots a burst run (RFOUT, chip envelope and chip clock) for the datasheet."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from gazmit import measure  # noqa: E402
from gazmit.waveform import column, read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="burst.txt of a burst run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    table = read_wrdata(args.record)
    time = table["time"]
    rfout = table["v(rfout)"]
    enable = table["v(en)"]
    clock = column(table, "v(xdut.ck)", "v(ck)")
    at = measure.enable_time(time, enable)
    edges, period = measure.chip_edges(time, clock, after=at)
    latency = measure.clock_to_data(time, edges, column(table, "v(xdut.d)", "v(d)"), period)
    starts, envelope, chip_one = measure.chip_envelope(time, rfout, edges, period, at, latency)

    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(time * 1e9, enable, label="EN")
    axes[0].plot(time * 1e9, clock, label="chip clock")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="right")
    axes[1].plot(time * 1e9, rfout * 1e3, linewidth=0.3)
    axes[1].set_ylabel("RFOUT (mV)")
    axes[2].step((starts + period) * 1e9, 20 * np.log10(np.maximum(envelope, 1e-6) / envelope[-40:].mean()),
                 where="pre")
    axes[2].set_ylim(-12, 3)
    axes[2].axhline(-1, color="grey", linewidth=0.5)
    axes[2].axhline(1, color="grey", linewidth=0.5)
    axes[2].set_ylabel("chip RMS (dB)")
    axes[2].set_xlabel("time (ns)")
    if args.title:
        axes[0].set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
