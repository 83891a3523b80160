"""Post scripts of the benches: read the deck's wrdata records in $SIGNOFF_DIR and print figures.

Usage: python3 -m gazmit.post BENCH [options]. Exits non-zero, printing no figure, when a record is
missing or garbled or never reaches the state it measures.
"""
import argparse
import os
import sys
from pathlib import Path

from . import measure, prbs
from .waveform import MeasureError, column, read_wrdata

CHIPS = 100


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


# BENCHES

def tuning(args):
    run = folder(args)
    figures = {}
    frequencies = []
    starts = []
    for label in ("low", "high"):
        table = read_wrdata(run / f"tuning_{label}.txt")
        names = tail_vectors(table, 2)
        time = table["time"]
        tank = table[names[0]] - table[names[1]]
        frequencies.append(measure.frequency(time, tank, time[-1] - 10e-9, time[-1]))
        start, amplitude = measure.oscillator_start(time, tank, enable_at(table, args), floor_peak=args.floor_v)
        starts.append(start)
        figures[f"f_vtune_{label}_ghz"] = frequencies[-1] / 1e9
        figures[f"amplitude_{label}_v"] = amplitude
    figures["f_low_ghz"] = min(frequencies) / 1e9
    figures["f_high_ghz"] = max(frequencies) / 1e9
    figures["start_ns"] = max(starts) * 1e9
    return figures


def bias(args):
    """Start of the first current in the record (the reference) and of every other one.

    Each current is read as its mean over 1 ns, four cycles of the carrier, because the blocks'
    mirror gates couple the carrier back into the branches.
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
    return {"suppression_db": suppression, "on_off_db": on_off}


def burst(args):
    table = read_wrdata(folder(args) / "burst.txt", columns=["v(rfout)", "isup", "v(vsup)"])
    time = table["time"]
    rfout = table["v(rfout)"]
    vco = column(table, "v(xdut.tankp)", "v(tankp)") - column(table, "v(xdut.tankn)", "v(tankn)")
    at = enable_at(table, args)
    edges, period = measure.chip_edges(time, column(table, "v(xdut.ck)", "v(ck)"), after=at)
    latency = measure.clock_to_data(time, edges, column(table, "v(xdut.d)", "v(d)"), period)
    reference = prbs.chips(CHIPS)
    values = measure.chip_phasors(time, rfout, vco, edges[:CHIPS], period, latency)
    decided = measure.recover_chips(values, reference)
    starts, envelope, chip_one = measure.chip_envelope(time, rfout, edges, period, at, latency)
    wake, final, woken = measure.wake_time(starts, envelope, chip_one, at)
    band_start = starts[max(woken, chip_one)]
    band_stop = edges[CHIPS - 1] + latency
    power = measure.mean_between(time, table["v(vsup)"] * table["isup"], edges[58] + latency,
                                 edges[CHIPS - 1] + latency)
    return {
        "chips_matched": measure.leading_matches(decided, reference),
        "chips_read": len(decided),
        "wake_ns": wake * 1e9,
        "chip1_start_ns": (edges[0] + latency - period - at) * 1e9,
        "clock_to_data_ns": latency * 1e9,
        "envelope_mv": final * 1e3,
        "band_power_dbm": measure.band_power_dbm(time, rfout, band_start, band_stop),
        "power_mw": power * 1e3,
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


def stability(args):
    from . import loop

    names = ["x_re", "x_im", "y_re", "y_im", "i_re", "i_im"]
    table = read_wrdata(folder(args) / "stability.txt", columns=names)
    probe_x, probe_y, probe_i = (table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("x", "y", "i"))
    gain = loop.loop_gain(probe_x, probe_y, probe_i)
    margin, unity, dc = loop.phase_margin(table["time"], gain)  # the reader names the scale time
    return {"bias_phase_margin_deg": margin, "unity_gain_mhz": unity / 1e6, "dc_loop_gain_db": dc}


BENCHES = {"tuning": tuning, "bias": bias, "stability": stability, "carrier": carrier, "burst": burst,
           "sleep": sleep}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gazmit.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--enable-ns", type=float, help="enable edge, where the record has no v(en)")
    parser.add_argument("--design-ua", type=float, default=100.0, help="bias: design reference current")
    parser.add_argument("--floor-v", type=float, default=0.6, help="tuning: least differential peak amplitude")
    parser.add_argument("--window-ns", type=float, nargs=2, default=(25.0, 32.0), help="carrier: data window")
    parser.add_argument("--off-window-ns", type=float, nargs=2, default=(37.0, 44.0),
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
