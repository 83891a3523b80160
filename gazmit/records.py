"""Records too long for CI, from the spectrum model and the block figures of one model bench run.

Usage: python3 -m gazmit.records RUN_FOLDER [--record NAME] [--out doc].
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import measure, model, prbs
from .waveform import MeasureError, read_wrdata

RATES_BPS = (20e3, 1e6, 10e6)
BITS = {20e3: 16, 1e6: 256, 10e6: 2048}  # records of 0.8, 0.256 and 0.205 ms
DATA_SEED = 7
RESOLUTION_HZ = 1e6
OVERSAMPLE = 1


def blocks_from_json(folder):
    path = Path(folder) / "model_blocks.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
        response = np.array([complex(*pair) for pair in record["network"]])
        blocks = model.Blocks(record["carrier_hz"], record["vco_v"], complex(*record["gain_high"]),
                              complex(*record["gain_low"]), np.array(record["network_hz"]), response)
        return blocks, record
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: garbled ({error})") from None


def first_chip_delay(folder):
    """Time from enable to the start of chip 1 in the run's whole-transmitter record."""
    table = read_wrdata(Path(folder) / "model_transmitter.txt", columns=["v(en)", "v(xdut.ck)", "v(xdut.d)"])
    time = table["time"]
    at = measure.enable_time(time, table["v(en)"])
    edges, period = measure.chip_edges(time, table["v(xdut.ck)"], after=at)
    latency = measure.clock_to_data(time, edges, table["v(xdut.d)"], period)
    return float(edges[0] + latency - period - at)


# RECORDS

def ook_symbols(bits, chips_per_bit, delay_chips):
    """EN and KEY follow the data: each run of ones is a burst from the seed, silent for the wake-up delay."""
    symbols = np.zeros(len(bits) * chips_per_bit)
    index = 0
    while index < len(bits):
        if not bits[index]:
            index += 1
            continue
        length = 1
        while index + length < len(bits) and bits[index + length]:
            length += 1
        start = index * chips_per_bit + delay_chips
        stop = (index + length) * chips_per_bit
        if stop > start:
            burst = np.resize(prbs.chips(min(stop - start, prbs.PERIOD)), stop - start)
            symbols[start:stop] = model.bpsk(burst)
        index += length
    return symbols


def summary(blocks, symbols, oversample=OVERSAMPLE):
    """Band power, -10 dB bandwidth and peak of the 1 MHz power spectral density, with the spectrum."""
    frequency, volts, record_time = model.output_spectrum(blocks, symbols, oversample=oversample)
    step = frequency[1] - frequency[0]
    density = 2 * np.abs(volts) ** 2 / (record_time * model.LOAD_OHM)  # W/Hz
    width = max(int(round(RESOLUTION_HZ / step)), 1)
    count = density.size // width
    per_mhz = density[:count * width].reshape(count, width).sum(axis=1) * step
    centres = frequency[:count * width].reshape(count, width).mean(axis=1)
    return {
        "band_power_dbm": model.band_power_dbm(frequency, volts, record_time),
        "bandwidth_ghz": model.spectrum.bandwidth_10db(centres, per_mhz) / 1e9,
        "peak_dbm_per_mhz": 10 * np.log10(per_mhz.max() / 1e-3),
    }, centres, per_mhz


def records(blocks, delay):
    """The records by name: words, symbols and grid oversampling."""
    chips_per_bit = {rate: int(round(blocks.chip_rate / rate)) for rate in RATES_BPS}
    delay_chips = int(np.ceil(delay * blocks.chip_rate))
    found = {"spectrum-period": ("full period, 32,767 chips, sent continuously", model.bpsk(prbs.chips(prbs.PERIOD)), 1)}
    data = np.random.default_rng(DATA_SEED)
    for rate in RATES_BPS:
        bits = data.integers(0, 2, BITS[rate])
        speed = f"{rate / 1e6:g} Mbps" if rate >= 1e6 else f"{rate / 1e3:g} kbps"
        found[f"ook-{speed.replace(' ', '').lower()}"] = (f"OOK at {speed}, {BITS[rate]} random bits",
                                                          ook_symbols(bits, chips_per_bit[rate], delay_chips),
                                                          OVERSAMPLE)
    return found


# OUTPUT

def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=100, sharex=True, sharey=True)
    for axis, (words, centres, per_mhz) in zip(axes.flat, curves):
        axis.plot(centres / 1e9, 10 * np.log10(per_mhz / 1e-3), linewidth=0.5)
        axis.axvspan(3.5, 4.5, color="0.9", zorder=0)
        axis.set_title(words, fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0, 0].set_xlim(2, 6)
    axes[0, 0].set_ylim(-80, -25)
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")
    for axis in axes[:, 0]:
        axis.set_ylabel("power in 1 MHz (dBm)")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gazmit.records")
    parser.add_argument("run", help="the model bench's run folder at one corner")
    parser.add_argument("--record", help="print this record alone (spectrum-period, ook-20kbps, ook-1mbps, ook-10mbps)")
    parser.add_argument("--out", help="write spectra.rst and spectra.png of every record into this folder")
    parser.add_argument("--name", default="", help="words naming the run, printed under the table")
    args = parser.parse_args(argv)
    try:
        blocks, _ = blocks_from_json(args.run)
        delay = first_chip_delay(args.run)
        chosen = records(blocks, delay)
        if args.record:
            if args.record not in chosen:
                raise MeasureError(f"no record {args.record} (there are {', '.join(chosen)})")
            chosen = {args.record: chosen[args.record]}
        lines = []
        curves = []
        for words, symbols, oversample in chosen.values():
            figures, centres, per_mhz = summary(blocks, symbols, oversample)
            lines.append(f"   {words:<48} {figures['band_power_dbm']:>10.2f} {figures['bandwidth_ghz']:>10.3f} "
                         f"{figures['peak_dbm_per_mhz']:>10.2f}")
            curves.append((words, centres, per_mhz))
            print(f"{words}: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    if args.out:
        write(Path(args.out), blocks, delay, lines, curves, args.name or args.run)
    return 0


def write(out, blocks, delay, lines, curves, name):
    rule = "   " + " ".join(["=" * 48, "=" * 10, "=" * 10, "=" * 10])
    table = [rule, f"   {'Record':<48} {'Band dBm':>10} {'-10 dB GHz':>10} {'dBm in MHz':>10}", rule] + lines + [rule]
    text = [
        "Long spectra from the model",
        "===========================",
        "",
        f"Generated by ``python3 -m gazmit.records`` (``make spectra``) from the block runs of {name}.",
        f"Carrier {blocks.carrier_hz / 1e9:.4f} GHz, chip amplitude {abs(blocks.chip_v) * 1e3:.1f} mV at RFOUT. "
        "In the OOK records EN and KEY follow the data, so each run of ones is one burst from the seed, and the "
        "bits come from a fixed-seed random draw. "
        f"Each burst's chips count from {delay * 1e9:.2f} ns after EN, the start of the last chip period of chip 1, "
        "so the model leaves out the 1 to 2 ns by which chip 1 is longer than the others. The columns are the "
        "mean band power from 3.5 to 4.5 GHz, the -10 dB bandwidth of the power in 1 MHz, and the peak power in "
        "1 MHz.",
        "",
    ] + table + ["", ".. image:: spectra.png", ""]
    (out / "spectra.rst").write_text("\n".join(text))
    plot(curves, out / "spectra.png")


if __name__ == "__main__":
    sys.exit(main())
