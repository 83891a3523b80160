#!/usr/bin/env python3
"""Plots the 40-chip spectrum of the transistors against the model's, from one model bench run folder."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from gazmit import model, prbs, records  # noqa: E402
from gazmit.waveform import read_wrdata  # noqa: E402

STEP = 5e-12


def density_dbm_per_mhz(volts, record_time):
    return 10 * np.log10(2 * np.abs(volts) ** 2 / (record_time * model.LOAD_OHM) * 1e6 / 1e-3)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder at one corner")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    blocks, record = records.blocks_from_json(args.run)
    first = record["first_chip"]
    start, stop = record["window_s"]
    frequency, volts, record_time = model.output_spectrum(blocks, model.bpsk(prbs.chips(first + 40)[first:]))

    table = read_wrdata(Path(args.run) / "model_transmitter.txt", columns=["v(rfout)"])
    grid = np.arange(start, stop, STEP)
    samples = np.interp(grid, table["time"], table["v(rfout)"])
    measured = np.fft.rfft(samples) * STEP
    bins = np.fft.rfftfreq(grid.size, STEP)
    keep = (bins >= model.SPAN_HZ[0]) & (bins <= model.SPAN_HZ[1])

    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    axis.plot(frequency / 1e9, density_dbm_per_mhz(volts, record_time), linewidth=0.8, label="model")
    axis.plot(bins[keep] / 1e9, density_dbm_per_mhz(measured[keep], grid.size * STEP), "o", markersize=3,
              label="transistors, FFT bins")
    axis.axvspan(3.5, 4.5, color="0.9", zorder=0)
    axis.set_xlim(2, 6)
    axis.set_ylim(-75, -20)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("power spectral density (dBm/MHz)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
