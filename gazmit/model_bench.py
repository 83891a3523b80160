"""Model bench: block runs at the corner, the spectrum model, then a 40-chip run of the whole transmitter.

Usage: python3 -m gazmit.model_bench, as a sign-off command bench, with $SIGNOFF_DIR, $SIGNOFF_HEADER
and $SIGNOFF_NETLIST set. Exits non-zero when a simulation or a record fails.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, prbs
from .waveform import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CARRIER_HZ = 4.0e9
TRIM_TOLERANCE = 0.005
PHASOR_WINDOW = (21e-9, 25e-9)   # the last 4 ns of the held-data runs, 20 ns after enable
DRIFT_DB = 0.1                   # VCO envelope between the two held-data runs
CHIPS = 40
AFTER_ENABLE = 20e-9             # past the latest wake-up at every corner and crossing
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*error\b|aborted|timestep too small", re.IGNORECASE)


# SIMULATION

def environment():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    for name, path in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not str(path) or not path.exists():
            raise MeasureError(f"{name} is not set or does not exist")
    return folder, header, netlist


def run_deck(name, folder, header, netlist, params=None):
    """Runs benches/model/NAME.sp behind the corner's header and netlist; returns its printed figures."""
    template = (DECKS / f"{name}.sp").read_text().splitlines()
    lines = [template[0], f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    deck = folder / f"model_{name}.sp"
    deck.write_text("\n".join(lines + template[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"model_{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {name} (exit {result.returncode}): "
                           f"{failed[0].strip() if failed else 'see model_' + name + '.log'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# BLOCK FIGURES

def held_data(folder, window=PHASOR_WINDOW):
    """Carrier, VCO amplitude and the core's gains (RFOUT phasor over the VCO's) with the data held."""
    gains = {}
    envelopes = {}
    for label in ("high", "low"):
        table = read_wrdata(folder / f"model_{label}.txt", columns=["v(rfout)", "v(tankp)", "v(tankn)"])
        if table["time"][-1] < window[1] * 0.999:
            raise MeasureError(f"the data-{label} record ends before the phasor window")
        vco = table["v(tankp)"] - table["v(tankn)"]
        gains[label], envelopes[label], omega = measure.relative_phasor(table["time"], table["v(rfout)"], vco,
                                                                        *window)
        if label == "high":
            carrier = omega / (2 * np.pi)
    drift = 20 * np.log10(envelopes["high"] / envelopes["low"])
    if abs(drift) > DRIFT_DB:
        raise MeasureError(f"the VCO envelope differs by {drift:+.3f} dB between the held-data runs")
    if abs(carrier / CARRIER_HZ - 1) > TRIM_TOLERANCE:
        raise MeasureError(f"the VCO runs at {carrier / 1e9:.4f} GHz, outside {TRIM_TOLERANCE:.1%} of 4.00 GHz")
    return carrier, envelopes["high"] * np.sqrt(2), gains["high"], gains["low"]


def tank_common_mode(folder, window=PHASOR_WINDOW):
    table = read_wrdata(folder / "model_high.txt", columns=["v(tankp)", "v(tankn)"])
    common = (table["v(tankp)"] + table["v(tankn)"]) / 2
    return measure.mean_between(table["time"], common, *window)


def network(folder):
    table = read_wrdata(folder / "model_network.txt", columns=["h_re", "h_im"])
    return table["time"], table["h_re"] + 1j * table["h_im"]


def blocks_from_records(folder):
    carrier, vco_v, gain_high, gain_low = held_data(folder)
    frequency, response = network(folder)
    return model.Blocks(carrier, vco_v, gain_high, gain_low, frequency, response)


# TRANSISTORS

def transistor_window(folder, chips=CHIPS, after=AFTER_ENABLE):
    """Band power of RFOUT over the first 40 whole chips that start 20 ns or more after enable.

    Returns the band power, the index of the window's first chip (0 for chip 1) and the window.
    Fails when the record holds too few chips, when any chip up to the window's end differs from
    the reference, or when the carrier is off 4.00 GHz.
    """
    table = read_wrdata(folder / "model_transmitter.txt",
                        columns=["v(en)", "v(rfout)", "v(xdut.tankp)", "v(xdut.tankn)", "v(xdut.ck)", "v(xdut.d)"])
    time, rfout = table["time"], table["v(rfout)"]
    vco = table["v(xdut.tankp)"] - table["v(xdut.tankn)"]
    at = measure.enable_time(time, table["v(en)"])
    edges, period = measure.chip_edges(time, table["v(xdut.ck)"], after=at)
    latency = measure.clock_to_data(time, edges, table["v(xdut.d)"], period)
    starts = edges + latency - period
    later = np.nonzero(starts >= at + after)[0]
    if later.size == 0 or later[0] + chips > edges.size:
        raise MeasureError(f"the record holds fewer than {chips} chips from {after * 1e9:.0f} ns after enable")
    first = int(later[0])
    stop = edges[first + chips - 1] + latency
    if stop > time[-1]:
        raise MeasureError("the chip window runs past the end of the record")
    reference = prbs.chips(first + chips)
    values = measure.chip_phasors(time, rfout, vco, edges[:first + chips], period, latency)
    matched = measure.leading_matches(measure.recover_chips(values, reference), reference)
    if matched < first + chips:
        raise MeasureError(f"chip {matched + 1} differs from the reference, so the model's sequence is not the "
                           "transmitter's")
    carrier = measure.frequency(time, vco, starts[first], stop)
    if abs(carrier / CARRIER_HZ - 1) > TRIM_TOLERANCE:
        raise MeasureError(f"the carrier is {carrier / 1e9:.4f} GHz over the chips, outside {TRIM_TOLERANCE:.1%}")
    power = measure.band_power_dbm(time, rfout, starts[first], stop)
    return power, first, (float(starts[first]), float(stop)), carrier, at


# BENCH

def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bench():
    folder, header, netlist = environment()
    trim = run_deck("vco", folder, header, netlist)
    if "vtune_v" not in trim:
        raise MeasureError("the VTUNE search printed no vtune_v")
    vtune = trim["vtune_v"]
    for name in ("vtune_v", "trim_trials"):
        show(name, trim[name])
    network_dc = run_deck("network", folder, header, netlist, {"tank_cm": tank_common_mode(folder)})
    for name in ("mixer_dc_v", "rfout_dc_v"):
        if name not in network_dc:
            raise MeasureError(f"the network deck printed no {name}")
        show(name, network_dc[name])
    blocks = blocks_from_records(folder)
    show("carrier_ghz", blocks.carrier_hz / 1e9)
    show("vco_amplitude_v", blocks.vco_v)
    show("core_gain_high_db", 20 * np.log10(abs(blocks.gain_high)))
    show("core_gain_low_db", 20 * np.log10(abs(blocks.gain_low)))
    show("chip_amplitude_mv", abs(blocks.chip_v) * 1e3)
    show("leak_db", 20 * np.log10(abs(blocks.leak_v) / abs(blocks.chip_v)))
    show("network_tilt_db", 20 * np.log10(abs(model.shaping(blocks, model.BAND_HZ[1]) /
                                              model.shaping(blocks, model.BAND_HZ[0]))))

    # The model's band power is printed before the whole transmitter runs, so that a circuit
    # that never sends its chips still shows what the model makes of its blocks.
    seed_power, seed_bandwidth = model.predict(blocks, prbs.chips(100))
    # The full period is taken on its own lines, the spectrum of the sequence sent for ever, so
    # that its bandwidth is that of the power spectral density and not of one window's ripple.
    period_power, period_bandwidth = model.predict(blocks, prbs.chips(prbs.PERIOD), oversample=1)
    show("model_chips100_band_power_dbm", seed_power)
    show("model_chips100_bandwidth_ghz", seed_bandwidth)
    show("model_period_band_power_dbm", period_power)
    show("bandwidth_ghz", period_bandwidth)
    record = {"vtune_v": vtune, "carrier_hz": blocks.carrier_hz, "vco_v": blocks.vco_v,
              "gain_high": [blocks.gain_high.real, blocks.gain_high.imag],
              "gain_low": [blocks.gain_low.real, blocks.gain_low.imag],
              "network_hz": blocks.network_hz.tolist(),
              "network": [[value.real, value.imag] for value in blocks.network]}
    (folder / "model_blocks.json").write_text(json.dumps(record, indent=1))

    run_deck("transmitter", folder, header, netlist, {"vtune": vtune})
    measured, first, window, carrier, enable_at = transistor_window(folder)
    predicted, window_bandwidth = model.predict(blocks, prbs.chips(first + CHIPS)[first:])
    record.update({"first_chip": first, "window_s": window, "enable_s": enable_at})
    (folder / "model_blocks.json").write_text(json.dumps(record, indent=1))
    show("window_first_chip", first + 1)
    show("window_start_ns", (window[0] - enable_at) * 1e9)
    show("transistor_carrier_ghz", carrier / 1e9)
    show("model_band_power_dbm", predicted)
    show("model_window_bandwidth_ghz", window_bandwidth)
    show("transistor_band_power_dbm", measured)
    show("band_error_db", abs(predicted - measured))


def main():
    try:
        bench()
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
