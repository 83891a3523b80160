"""Post scripts of the benches: read the deck's wrdata records in $SIGNOFF_DIR and print figures.

Usage: python3 -m gazmit.post BENCH [options]. Exits non-zero, printing no figure, when a record is
missing or garbled or never reaches the state it measures.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, prbs
from .waveform import MeasureError, column, read_wrdata

CHIPS = 100
CARRIER_HZ = 4.0e9
TRIM_TOLERANCE = 0.005
CARRIER_CHECK = 0.01


def folder(args):
    path = Path(args.dir or os.environ.get("SIGNOFF_DIR", ""))
    if not str(path) or not path.is_dir():
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
    return path


def enable_at(table, args):
    for name in ("v(en)", "en"):
        if name in table:
            return measure.enable_time(table["time"], table[name])
    if args.enable_ns is None:
        raise MeasureError("the record has no v(en) and no --enable-ns was given")
    return args.enable_ns * 1e-9


def tail_vectors(table, count):
    """The data vectors of a record, in order, less its scale and the enable trace."""
    names = [name for name in table if name not in ("time", "v(en)", "en")]
    if len(names) < count:
        raise MeasureError(f"expected at least {count} vectors, found {len(names)}")
    return names


def readable(name, bounded, function, *arguments):
    """function(*arguments), or None in a run whose VCO never started, where the figure may not be readable."""
    try:
        return function(*arguments)
    except MeasureError as error:
        if not bounded:
            raise
        print(f"tuning: {name} not printed, because the amplitude is under its floor and {error}", file=sys.stderr)
        return None


# BENCHES

def tuning(args):
    """Both ends of the range with the start and the frequency settling.

    The 45 ns runs at VTUNE 0.2 and 1.0 V give the range, the start and the settling time of
    the frequency (within 0.5 % of the mean over the last 10 ns). A run whose amplitude ends
    under the floor gives the run length after enable as its start, a lower bound, and only the
    frequencies that can still be read in it. f_low_ghz and f_high_ghz need both ends.
    """
    run = folder(args)
    figures = {}
    frequencies = []
    starts = []
    for label, tag, vtune in (("low", "02", 0.2), ("high", "10", 1.0)):
        table = read_wrdata(run / f"tuning_{label}.txt")
        names = tail_vectors(table, 2)
        time = table["time"]
        tank = table[names[0]] - table[names[1]]
        at = enable_at(table, args)
        start, amplitude, bounded = measure.oscillator_start(time, tank, at, floor_peak=args.floor_v)
        if bounded:
            print(f"tuning: at VTUNE {vtune:.1f} V the amplitude ends at {amplitude:.3g} V, under its floor of "
                  f"{args.floor_v:.3g} V, so the VCO never reached a working amplitude inside the run; start_ns "
                  f"is the run length after enable, a lower bound", file=sys.stderr)
        frequency = readable(f"f_vtune_{label}_ghz", bounded, measure.frequency, time, tank, time[-1] - 10e-9,
                             time[-1])
        settling = readable(f"f_settle_vtune{tag}_ns", bounded, measure.frequency_settle, time, tank, at)
        starts.append(start)
        frequencies.append(frequency)
        if frequency is not None:
            figures[f"f_vtune_{label}_ghz"] = frequency / 1e9
        figures[f"amplitude_{label}_v"] = amplitude
        if settling is not None:
            figures[f"f_settle_vtune{tag}_ns"] = settling[0] * 1e9

    if None in frequencies:
        print("tuning: f_low_ghz and f_high_ghz not printed, because they need the frequency at both ends",
              file=sys.stderr)
    else:
        figures["f_low_ghz"] = min(frequencies) / 1e9
        figures["f_high_ghz"] = max(frequencies) / 1e9
    figures["start_ns"] = max(starts) * 1e9
    return figures


def bias(args):
    """Start of the first current in the record (the reference) and of every other one.

    Each current is read through two 1 ns means in a row, because the blocks' mirror gates couple
    the carrier and its second harmonic back into the branches.
    """
    table = read_wrdata(folder(args) / "bias.txt")
    names = tail_vectors(table, 1)
    time = table["time"]
    at = enable_at(table, args)
    floor = 0.75 * args.design_ua * 1e-6
    span = 1e-9
    start, final, bounded = measure.reference_start(time, table[names[0]], at, floor=floor, span=span)
    figures = {"start_ns": start * 1e9, "reference_ua": final * 1e6}
    if bounded:
        print(f"bias: the reference ends at {final * 1e6:.3g} uA, under its floor of {floor * 1e6:.3g} uA, so it "
              f"never started inside the run; start_ns and every tail start are the run length after enable, "
              f"a lower bound", file=sys.stderr)
    for index, name in enumerate(names[1:], start=1):
        if bounded:
            figures[f"tail{index}_start_ns"] = start * 1e9
            continue
        tail_start, _, _ = measure.reference_start(time, table[name], at, floor=0.0, span=span)
        figures[f"tail{index}_start_ns"] = tail_start * 1e9
    return figures


def carrier(args):
    run = folder(args)
    records = []
    for label in ("high", "low"):
        table = read_wrdata(run / f"carrier_{label}.txt")
        names = tail_vectors(table, 3)
        records.append((table["time"], table[names[0]], table[names[1]] - table[names[2]]))
    if records[0][0][-1] < args.off_window_ns[1] * 1e-9 * 0.999:
        raise MeasureError("the data-high record ends before the key-off window")
    suppression, on_off = measure.carrier_figures(*records, start=args.window_ns[0] * 1e-9,
                                                  stop=args.window_ns[1] * 1e-9,
                                                  off_start=args.off_window_ns[0] * 1e-9,
                                                  off_stop=args.off_window_ns[1] * 1e-9)
    time, _, vco = records[0]
    carrier = measure.frequency(time, vco, args.window_ns[0] * 1e-9, args.window_ns[1] * 1e-9)
    if abs(carrier / CARRIER_HZ - 1) > CARRIER_CHECK:
        raise MeasureError(f"the carrier is {carrier / 1e9:.4f} GHz in the phasor window, outside "
                           f"{CARRIER_CHECK:.0%} of {CARRIER_HZ / 1e9:.2f} GHz")
    return {"suppression_db": suppression, "on_off_db": on_off, "carrier_ghz": carrier / 1e9}


def judged_burst(time, rfout, vco, clock, data, at, bench):
    """Chips, wake-up and band window of one burst from the enable edge at.

    Returns (edges, period, latency, decided chips, wake-up, final envelope, band start, band stop).
    """
    edges, period = measure.chip_edges(time, clock, after=at)
    latency = measure.clock_to_data(time, edges, data, period)
    decided = measure.recover_chips(measure.chip_phasors(time, rfout, vco, edges[:CHIPS], period, latency),
                                    prbs.chips(CHIPS))
    starts, envelope, chip_one = measure.chip_envelope(time, rfout, edges, period, at, latency)
    try:
        wake, final, woken = measure.wake_time(starts, envelope, chip_one, at)
    except MeasureError as error:
        # An envelope that never settles within 1 dB still gives every other figure. The wake-up
        # is then the end of chip 100, printed as a lower bound that fails its row.
        if "outside" not in str(error):
            raise
        woken = chip_one
        final = float(np.mean(envelope[chip_one + 59:chip_one + CHIPS]))
        wake = float(starts[chip_one + CHIPS - 1] + period - at)
        print(f"{bench}: {error}, so wake_ns is the end of chip {CHIPS} as a lower bound", file=sys.stderr)
    band_start = starts[min(max(woken, chip_one), chip_one + 59)]  # never later than chip 60, so a late wake leaves 40 chips
    band_stop = edges[CHIPS - 1] + latency
    return edges, period, latency, decided, wake, final, band_start, band_stop


def burst(args):
    table = read_wrdata(folder(args) / "burst.txt", columns=["v(rfout)", "isup", "v(vsup)"])
    time = table["time"]
    rfout = table["v(rfout)"]
    vco = column(table, "v(xdut.tankp)", "v(tankp)") - column(table, "v(xdut.tankn)", "v(tankn)")
    at = enable_at(table, args)
    clock = column(table, "v(xdut.ck)", "v(ck)")
    edges, period, latency, decided, wake, final, band_start, band_stop = judged_burst(
        time, rfout, vco, clock, column(table, "v(xdut.d)", "v(d)"), at, "burst")
    reference = prbs.chips(CHIPS)
    power = measure.mean_between(time, table["v(vsup)"] * table["isup"], edges[58] + latency,
                                 edges[CHIPS - 1] + latency)
    carrier = measure.frequency(time, vco, band_start, band_stop)
    if abs(carrier / CARRIER_HZ - 1) > TRIM_TOLERANCE:
        raise MeasureError(f"the carrier is {carrier / 1e9:.4f} GHz over the chips, outside "
                           f"{TRIM_TOLERANCE:.1%} of {CARRIER_HZ / 1e9:.2f} GHz")
    settle, _ = measure.frequency_settle(time, vco, at, tolerance=TRIM_TOLERANCE)
    keyon = column(table, "v(xdut.keyon)", "v(keyon)")
    dp = column(table, "v(xdut.xcore.xdriver.dp)", "v(xdut.xcore.xdriver_dp)", "v(dp)")
    return {
        "chips_matched": measure.leading_matches(decided, reference),
        "chips_read": len(decided),
        "wake_ns": wake * 1e9,
        "chip1_start_ns": (edges[0] + latency - period - at) * 1e9,
        "clock_to_data_ns": latency * 1e9,
        "envelope_mv": final * 1e3,
        "band_power_dbm": measure.band_power_dbm(time, rfout, band_start, band_stop),
        "power_mw": power * 1e3,
        "carrier_ghz": carrier / 1e9,
        "f_settle_ns": settle * 1e9,
        "keyon_edge_ps": measure.rise_time(time, keyon, at) * 1e12,
        "dp_v": measure.mean_between(time, dp, band_start, band_stop),
    }


def logic(args):
    table = read_wrdata(folder(args) / "logic.txt", columns=["v(ck)", "v(d)", "v(db)"])
    time = table["time"]
    edges, period = measure.chip_edges(time, table["v(ck)"], after=enable_at(table, args))
    latency = measure.clock_to_data(time, edges, table["v(d)"], period)
    if edges.size < CHIPS:
        raise MeasureError(f"the record holds {edges.size} chip-clock edges, fewer than {CHIPS}")
    data = measure.chip_levels(time, table["v(d)"], edges[:CHIPS], period, latency)
    complement = measure.chip_levels(time, table["v(db)"], edges[:CHIPS], period, latency)
    return {
        "chips_matched": measure.leading_matches(data, prbs.chips(CHIPS)),
        "db_errors": int(np.count_nonzero(data == complement)),
        "chip_period_ns": period * 1e9,
        "clock_to_data_ns": latency * 1e9,
    }


def lockup(args):
    """Chips from the first clock edge until the register, started all-zero, runs the sequence.

    Chip k is the output in the period after clock edge k, delayed by the clock-to-data latency.
    """
    table = read_wrdata(folder(args) / "lockup.txt", columns=["v(ck)", "v(d)", "v(db)"])
    time = table["time"]
    edges, period = measure.chip_edges(time, table["v(ck)"], after=time[0])
    latency = measure.clock_to_data(time, edges, table["v(d)"], period)
    edges = edges[edges + latency + period <= time[-1]]
    data = measure.chip_levels(time, table["v(d)"], edges + period, period, latency)
    complement = measure.chip_levels(time, table["v(db)"], edges + period, period, latency)
    escape, run = measure.lockup_escape(data)
    return {
        "escape_chips": escape,
        "sequence_chips": run,
        "db_errors": int(np.count_nonzero(data == complement)),
        "clock_to_data_ns": latency * 1e9,
    }


def sleep(args):
    table = read_wrdata(folder(args) / "sleep.txt", columns=["v(en)", "isup"])
    time = table["time"]
    enable = table["v(en)"]
    level = 0.5 * (enable.max() + enable.min())
    falls = measure.crossings(time, enable, level, rising=False)
    if falls.size == 0:
        raise MeasureError("enable never falls")
    return {"idle_ua": measure.idle_current(time, table["isup"], falls[-1]) * 1e6}


def core(args):
    """On/off ratio of the drawn core alone: the RFOUT phasor at the LO with the key on (--window-ns)
    against the key off (--off-window-ns), both from one record with the LO differential as reference.
    """
    from math import log10

    least_on_v = 0.01  # an on-state carrier under this means the core never switched on
    table = read_wrdata(folder(args) / "core.txt", columns=["v(rfout)", "v(lop)", "v(lon)"])
    time, rfout = table["time"], table["v(rfout)"]
    if time[-1] < args.off_window_ns[1] * 1e-9 * 0.999:
        raise MeasureError("the record ends before the key-off window")
    lo = table["v(lop)"] - table["v(lon)"]
    on_start, on_stop = (edge * 1e-9 for edge in args.window_ns)
    on, _, omega = measure.relative_phasor(time, rfout, lo, on_start, on_stop)
    off, _, _ = measure.relative_phasor(time, rfout, lo, *(edge * 1e-9 for edge in args.off_window_ns))
    on_v = abs(measure.phasor(time, rfout, omega, on_start, on_stop))
    if on_v < least_on_v:
        raise MeasureError(f"the key-on carrier is {on_v * 1e3:.3g} mV, under {least_on_v * 1e3:g} mV")
    if abs(off) == 0:
        raise MeasureError("the key-off phasor is zero")
    return {"on_off_db": 20 * log10(abs(on) / abs(off)), "on_mv": on_v * 1e3}


def stability(args):
    from . import loop

    names = ["x_re", "x_im", "y_re", "y_im", "i_re", "i_im"]
    figures = {}
    for record, prefix in (("stability.txt", ""), ("driver_stability.txt", "driver_")):
        table = read_wrdata(folder(args) / record, columns=names)
        probe_x, probe_y, probe_i = (table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("x", "y", "i"))
        gain = loop.loop_gain(probe_x, probe_y, probe_i)
        margin, unity, dc = loop.phase_margin(table["time"], gain)  # the reader names the scale time
        figures.update({f"{prefix or 'bias_'}phase_margin_deg": margin, f"{prefix}unity_gain_mhz": unity / 1e6,
                        f"{prefix}dc_loop_gain_db": dc})
    return figures


def restart(args):
    """The burst after a sleep, judged as the burst bench judges its own, from the second EN rise.

    The first burst lasts only until EN falls, so its wake-up is read against the final envelope
    of the second, over the whole chips before the fall.
    """
    table = read_wrdata(folder(args) / "restart.txt", columns=["v(en)", "v(rfout)", "isup", "v(vsup)"])
    time = table["time"]
    rfout = table["v(rfout)"]
    vco = column(table, "v(xdut.tankp)", "v(tankp)") - column(table, "v(xdut.tankn)", "v(tankn)")
    clock = column(table, "v(xdut.ck)", "v(ck)")
    data = column(table, "v(xdut.d)", "v(d)")
    first, fall, second = measure.restart_edges(time, table["v(en)"])

    # SECOND BURST
    edges, period, latency, decided, wake, final, band_start, band_stop = judged_burst(
        time, rfout, vco, clock, data, second, "restart")
    reference = prbs.chips(CHIPS)
    carrier = measure.frequency(time, vco, band_start, band_stop)
    if abs(carrier / CARRIER_HZ - 1) > TRIM_TOLERANCE:
        raise MeasureError(f"the carrier is {carrier / 1e9:.4f} GHz over the chips, outside "
                           f"{TRIM_TOLERANCE:.1%} of {CARRIER_HZ / 1e9:.2f} GHz")

    # FIRST BURST
    first_edges, _ = measure.chip_edges(time, clock, after=first)
    first_edges = first_edges[first_edges + latency <= fall]
    if first_edges.size < 5:
        raise MeasureError(f"the first burst holds {first_edges.size} chips before enable falls")
    first_starts, first_envelope, _ = measure.chip_envelope(time, rfout, first_edges, period, first, latency)
    first_wake, _ = measure.settle_against(first_starts, first_envelope, period, first, final, fall)
    first_decided = measure.recover_chips(
        measure.chip_phasors(time, rfout, vco, first_edges, period, latency), prbs.chips(first_edges.size))
    return {
        "chips_matched": measure.leading_matches(decided, reference),
        "chips_read": len(decided),
        "wake_ns": wake * 1e9,
        "sleep_ns": (second - fall) * 1e9,
        "first_wake_ns": first_wake * 1e9,
        "first_chips_matched": measure.leading_matches(first_decided, prbs.chips(first_edges.size)),
        "first_chips_read": len(first_decided),
        "chip1_start_ns": (edges[0] + latency - period - second) * 1e9,
        "first_chip1_start_ns": (first_edges[0] + latency - period - first) * 1e9,
        "envelope_mv": final * 1e3,
        "band_power_dbm": measure.band_power_dbm(time, rfout, band_start, band_stop),
        "carrier_ghz": carrier / 1e9,
    }


BENCHES = {"tuning": tuning, "bias": bias, "stability": stability, "carrier": carrier, "burst": burst,
           "logic": logic, "lockup": lockup, "sleep": sleep, "core": core, "restart": restart}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gazmit.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--enable-ns", type=float, help="enable edge, where the record has no v(en)")
    parser.add_argument("--design-ua", type=float, default=100.0, help="bias: design reference current")
    parser.add_argument("--floor-v", type=float, default=0.6, help="tuning: least differential peak amplitude")
    parser.add_argument("--window-ns", type=float, nargs=2, default=(20.0, 22.5), help="carrier: data window")
    parser.add_argument("--off-window-ns", type=float, nargs=2, default=(27.5, 30.0),
                        help="carrier: key-off window of the data-high record")
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](args)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
