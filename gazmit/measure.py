"""Figures of the benches, computed from their records."""
import numpy as np

from .waveform import MeasureError, cubic, uniform

LOAD_OHM = 50.0


# EDGES AND FREQUENCY

def crossings(time, values, level, rising=True):
    """Times at which values cross level, by linear interpolation."""
    values = np.asarray(values) - level
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def enable_time(time, enable):
    """The first rising crossing of the enable record through its mid level."""
    level = 0.5 * (np.max(enable) + np.min(enable))
    if np.max(enable) - np.min(enable) < 0.2:
        raise MeasureError("enable never switches")
    edges = crossings(time, enable, level)
    if edges.size == 0:
        raise MeasureError("enable never rises")
    return float(edges[0])


def frequency(time, signal, start, stop, min_cycles=8):
    """Mean frequency from rising zero crossings between start and stop."""
    keep = (time >= start) & (time <= stop)
    edges = crossings(time[keep], signal[keep], 0.0)
    if edges.size < min_cycles + 1:
        raise MeasureError(f"only {edges.size} zero crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ENVELOPES AND START TIME

def windowed_rms(time, signal, width, start=None):
    """RMS over consecutive windows of the given width; returns window ends and values."""
    start = time[0] if start is None else start
    ends = np.arange(start + width, time[-1] + 1e-15, width)
    values = []
    for end in ends:
        keep = (time >= end - width) & (time <= end)
        if np.count_nonzero(keep) < 4:
            raise MeasureError("record too coarse for the envelope window")
        segment_time = time[keep]
        segment = signal[keep]
        values.append(np.sqrt(np.trapezoid(segment ** 2, segment_time) / (segment_time[-1] - segment_time[0])))
    return ends, np.array(values)


def settle_time(ends, envelope, band_db=None, band_ratio=None, tail=10e-9, drift_db=None, drift_ratio=None,
                floor=None):
    """Last entry into the band around the mean of the last `tail` seconds.

    Fails when that mean is under the floor, when it still moves between the two halves of the
    tail by more than the drift limit, or when the last window is outside the band.
    """
    final_window = ends >= ends[-1] - tail
    if np.count_nonzero(final_window) < 4:
        raise MeasureError("record shorter than the settling window")
    final = float(np.mean(envelope[final_window]))
    if floor is not None and final < floor:
        raise MeasureError(f"final value {final:.4g} is under the floor {floor:.4g}")
    half = ends[-1] - tail / 2
    first_half = np.mean(envelope[final_window & (ends < half)])
    second_half = np.mean(envelope[final_window & (ends >= half)])
    if final <= 0 or first_half <= 0 or second_half <= 0:
        raise MeasureError("final value is not positive")
    if drift_db is not None and abs(20 * np.log10(second_half / first_half)) > drift_db:
        raise MeasureError(f"still moving: {20 * np.log10(second_half / first_half):+.3f} dB over the last "
                           f"{tail * 1e9:.0f} ns")
    if drift_ratio is not None and abs(second_half / first_half - 1) > drift_ratio:
        raise MeasureError(f"still moving: {100 * (second_half / first_half - 1):+.2f} % over the last "
                           f"{tail * 1e9:.0f} ns")
    with np.errstate(divide="ignore"):
        if band_db is not None:
            outside = np.abs(20 * np.log10(np.maximum(envelope, 1e-30) / final)) > band_db
        else:
            outside = np.abs(envelope / final - 1) > band_ratio
    if outside[-1]:
        raise MeasureError("the last window lies outside the band")
    last_out = np.nonzero(outside)[0]
    return float(ends[last_out[-1]]) if last_out.size else float(ends[0]), final


def checked_record(time, signal, enable_at):
    """The record as float arrays, or a MeasureError where it is garbled or enable lies outside it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape or time.size < 16:
        raise MeasureError("the record is garbled: time and signal differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the record is garbled: values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the record is garbled: time does not rise")
    if not time[0] <= enable_at < time[-1]:
        raise MeasureError("enable lies outside the record")
    return time, signal


def oscillator_start(time, differential, enable_at, window=1e-9, floor_peak=0.6, tail=10e-9):
    """VCO start: last entry into 1 dB of the amplitude of the last 10 ns (DR11); returns (start, final, bounded).

    An amplitude whose mean over the last 10 ns stays under the floor has not reached a working
    swing inside the run, so the start is the run length after enable, a lower bound, with
    bounded set. A growing, steady or dying amplitude is treated alike.
    """
    time, differential = checked_record(time, differential, enable_at)
    if time[-1] - enable_at < tail:
        raise MeasureError("the record ends inside the settling window after enable")

    ends, rms = windowed_rms(time, differential, window)
    amplitude = rms * np.sqrt(2)
    final_window = ends >= ends[-1] - tail
    if np.count_nonzero(final_window) < 4:
        raise MeasureError("record shorter than the settling window")
    final = float(np.mean(amplitude[final_window]))
    if final < floor_peak:
        return float(time[-1] - enable_at), final, True
    settled, final = settle_time(ends, amplitude, band_db=1.0, drift_db=0.1, floor=floor_peak, tail=tail)
    return settled - enable_at, final, False


def moving_mean(time, values, at, span):
    """Mean of a sampled record over the span centred on each of the times at, by its running integral."""
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (values[1:] + values[:-1]))])
    return (np.interp(at + span / 2, time, cumulative) - np.interp(at - span / 2, time, cumulative)) / span


def reference_start(time, current, enable_at, floor, window=0.1e-9, span=0.0, tail=10e-9):
    """Bias start: last entry into 1 % of the mean of the last 10 ns (DR11); returns (start, final, bounded).

    With a span, each point is the mean over the span centred on it, taken twice (a triangular
    window of twice the span), for currents that carry the carrier's ripple. The bias bench does
    not trim the carrier, so its ripple is not a whole number of cycles in one span, and a single
    mean leaves up to a few percent of it. A current whose final mean stays under the floor never
    started inside the run, so the start is the run length after enable, a lower bound, with
    bounded set.
    """
    if time[-1] - time[0] < tail + 2 * span:
        raise MeasureError("record shorter than the settling window")
    ends = np.arange(time[0] + window + span, time[-1] - span + window * 1e-6, window)
    if span > 0:
        fine = np.arange(time[0] + span / 2, time[-1] - span / 2 + window * 1e-6, window / 10)
        sampled = moving_mean(fine, moving_mean(time, current, fine, span), ends, span)
    else:
        sampled = np.interp(ends, time, current)
    final = float(np.mean(sampled[ends >= ends[-1] - tail]))
    if final < floor:
        return float(time[-1] - enable_at), final, True
    settled, final = settle_time(ends, sampled, band_ratio=0.01, drift_ratio=0.01, floor=floor, tail=tail)
    return settled - enable_at, final, False


# CARRIER PHASORS

def phasor(time, signal, omega, start, stop, step=1e-12):
    """Complex amplitude at omega over [start, stop], on a fine even grid."""
    keep = (time > start) & (time < stop)
    if np.count_nonzero(keep) < 14:
        raise MeasureError("phasor window holds too few points")
    # The record is interpolated by cubics onto an even grid from start to stop. Summing the
    # solver's own points weights the crests or the zero crossings wherever its steps fall, which
    # differs between two runs and reads as carrier leak, and a window cut at the nearest samples
    # keeps a fraction of a cycle.
    t = np.linspace(start, stop, max(int(round((stop - start) / step)), 64) + 1)
    integrand = cubic(time, signal, t) * np.exp(-1j * omega * t)
    return 2 * np.trapezoid(integrand, t) / (stop - start)


def relative_phasor(time, signal, reference, start, stop):
    """Phasor of signal relative to the reference oscillator's own phasor, over whole reference cycles."""
    keep = (time >= start) & (time <= stop)
    edges = crossings(time[keep], reference[keep], 0.0)
    if edges.size < 9:
        raise MeasureError("the reference oscillator has too few cycles in the window")
    omega = 2 * np.pi * (edges.size - 1) / (edges[-1] - edges[0])
    reference_phasor = phasor(time, reference, omega, edges[0], edges[-1])
    if abs(reference_phasor) == 0:
        raise MeasureError("the reference oscillator is flat")
    # The envelope is the RMS of the reference's fundamental. A mean of the squared samples leans
    # toward wherever the solver took short steps, and read one VCO 0.15 dB apart in two runs.
    envelope = abs(reference_phasor) / np.sqrt(2)
    return phasor(time, signal, omega, edges[0], edges[-1]) / reference_phasor, envelope, omega


def carrier_figures(high, low, start, stop, off_start, off_stop, off=None, max_drift_db=0.05):
    """Suppression and on/off ratio from records of (time, rfout, vco differential).

    The data-high and data-low records share one window. The key-off phasor is taken in its own
    window, from the off record where one is given, else from the tail of the data-high record.
    """
    phasors = {}
    envelopes = {}
    for name, (time, rfout, vco) in (("high", high), ("low", low)):
        phasors[name], envelopes[name], _ = relative_phasor(time, rfout, vco, start, stop)
    time, rfout, vco = high if off is None else off
    phasors["off"], _, _ = relative_phasor(time, rfout, vco, off_start, off_stop)
    drift = 20 * np.log10(envelopes["high"] / envelopes["low"])
    if abs(drift) > max_drift_db:
        raise MeasureError(f"the VCO envelope differs by {drift:+.3f} dB between the data runs")
    difference = abs(phasors["high"] - phasors["low"])
    total = abs(phasors["high"] + phasors["low"])
    if difference == 0 or abs(phasors["off"]) == 0:
        raise MeasureError("a carrier phasor is zero")
    suppression = 20 * np.log10(difference / max(total, 1e-30))
    on_off = 20 * np.log10(abs(phasors["high"]) / abs(phasors["off"]))
    return suppression, on_off


# BURST: CHIPS, ENVELOPE, BAND POWER

def chip_edges(time, clock, after):
    """Rising edges of the chip clock after the given time, with the median period."""
    level = 0.5 * (np.max(clock) + np.min(clock))
    if np.max(clock) - np.min(clock) < 0.2:
        raise MeasureError("the chip clock never switches")
    edges = crossings(time, clock, level)
    edges = edges[edges > after]
    if edges.size < 3:
        raise MeasureError("the chip clock has fewer than three rising edges")
    return edges, float(np.median(np.diff(edges)))


def clock_to_data(time, clock_edges, data, period):
    """Median delay from a chip-clock edge to the data transition it launches."""
    level = 0.5 * (np.max(data) + np.min(data))
    if np.max(data) - np.min(data) < 0.2:
        raise MeasureError("the chip data never switches")
    transitions = np.sort(np.concatenate([crossings(time, data, level), crossings(time, data, level, rising=False)]))
    delays = []
    for edge in clock_edges:
        later = transitions[(transitions > edge) & (transitions < edge + period)]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 5:
        raise MeasureError("the chip data follows fewer than five chip-clock edges")
    return float(np.median(delays))


def chip_phasors(time, rfout, vco, edges, period, latency=0.0):
    """Correlation of RFOUT with the VCO (I) and its quadrature (Q) in the middle half of each chip.

    Chip k spans the chip-clock period that ends at edge k, delayed by the clock-to-data latency.
    """
    step = np.median(np.diff(time))
    grid, rf = uniform(time, rfout, step)
    _, carrier = uniform(time, vco, step)
    omega = 2 * np.pi / np.median(np.diff(crossings(grid, carrier, 0.0)))
    quadrature = np.gradient(carrier, grid) / omega
    values = []
    for end in edges:
        keep = (grid >= end + latency - 0.75 * period) & (grid <= end + latency - 0.25 * period)
        if np.count_nonzero(keep) < 4:
            raise MeasureError("chip window holds too few points")
        values.append(np.sum(rf[keep] * carrier[keep]) + 1j * np.sum(rf[keep] * quadrature[keep]))
    return np.array(values)


def chip_levels(time, data, edges, period, latency=0.0):
    """Logic level of the data in the middle of each chip, chip k ending at edge k plus the latency."""
    level = 0.5 * (np.max(data) + np.min(data))
    if np.max(data) - np.min(data) < 0.2:
        raise MeasureError("the chip data never switches")
    middle = np.asarray(edges) + latency - 0.5 * period
    return (np.interp(middle, time, data) > level).astype(int)


def recover_chips(values, reference):
    """Chip decisions after one carrier-phase alignment per burst against the known sequence."""
    reference = np.asarray(reference)
    count = min(len(values), len(reference))
    signs = 2.0 * reference[:count] - 1.0
    rotation = np.sum(values[:count] * signs)
    if abs(rotation) == 0:
        raise MeasureError("no carrier in the chip windows")
    aligned = np.real(values[:count] * np.exp(-1j * np.angle(rotation)))
    return (aligned > 0).astype(int)


def leading_matches(decided, reference):
    matches = 0
    for got, want in zip(decided, reference):
        if got != want:
            break
        matches += 1
    return matches


def chip_envelope(time, rfout, edges, period, enable_at, latency=0.0):
    """RMS of RFOUT over whole chip periods, extended back to enable; returns (starts, rms, index of chip 1)."""
    edges = np.asarray(edges) + latency
    first = edges[0]
    earlier = int(np.floor((first - period - enable_at) / period))
    starts = np.concatenate([first - period * np.arange(earlier + 1, 1, -1), edges - period])
    values = []
    for start in starts:
        keep = (time >= start) & (time <= start + period)
        if np.count_nonzero(keep) < 4:
            raise MeasureError("chip period holds too few points")
        values.append(np.sqrt(np.trapezoid(rfout[keep] ** 2, time[keep]) / (time[keep][-1] - time[keep][0])))
    return starts, np.array(values), earlier


def wake_time(starts, envelope, chip_one, enable_at, final_chips=(60, 100), band_db=1.0):
    """Time from enable to the first chip after which every chip stays within 1 dB of final, and its index."""
    first, last = final_chips
    if chip_one + last > len(envelope):
        raise MeasureError(f"the burst holds fewer than {last} chips")
    final = np.mean(envelope[chip_one + first - 1:chip_one + last])
    if final <= 0:
        raise MeasureError("no output in the final chips")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.maximum(envelope[:chip_one + last], 1e-30) / final)
    outside = np.nonzero(np.abs(level) > band_db)[0]
    index = outside[-1] + 1 if outside.size else 0
    if index >= chip_one + last:
        raise MeasureError(f"chip {last} lies outside {band_db} dB of final")
    return float(starts[index] - enable_at), float(final), int(index)


def band_power_dbm(time, rfout, start, stop, low=3.5e9, high=4.5e9, load=LOAD_OHM):
    """Power of RFOUT into the load between low and high, from a rectangular-window FFT."""
    if stop - start < 10e-9:
        raise MeasureError("band power window shorter than 10 ns")
    step = np.median(np.diff(time[(time >= start) & (time <= stop)]))
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, time, rfout)
    spectrum = np.fft.rfft(samples)
    frequencies = np.fft.rfftfreq(grid.size, step)
    power = 2 * np.abs(spectrum) ** 2 / grid.size ** 2 / load
    power[0] /= 2
    in_band = power[(frequencies >= low) & (frequencies <= high)].sum()
    if in_band <= 0:
        raise MeasureError("no power in the band")
    return 10 * np.log10(in_band / 1e-3)


def mean_between(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# KEY EDGE

def rise_time(time, signal, after, low=0.1, high=0.9):
    """10 to 90 % time of the first rising edge after the given time, between the record's own rails."""
    keep = time >= after
    values = signal[keep]
    bottom, top = float(np.min(values)), float(np.max(values))
    if top - bottom < 0.2:
        raise MeasureError("the signal never switches after the given time")
    start = crossings(time[keep], values, bottom + low * (top - bottom))
    if start.size == 0:
        raise MeasureError("no rising edge after the given time")
    stop = crossings(time[keep], values, bottom + high * (top - bottom))
    stop = stop[stop > start[0]]
    if stop.size == 0:
        raise MeasureError("the rising edge never reaches its upper level")
    return float(stop[0] - start[0])


# SLEEP

def idle_current(time, current, disable_at, tolerance=0.05, floor=0.1e-6):
    """Mean supply current over the last 1 us, checked against the mean over 1 to 2 us after EN falls (DR10).

    The two means may differ by 5 % or by 0.1 uA, whichever is larger: a few nanoamperes of
    solver residue must not read as a recharge, which is microamperes.
    """
    if time[-1] - disable_at < 3.9e-6:
        raise MeasureError("the record ends less than 3.9 us after enable falls")
    early = mean_between(time, current, disable_at + 1e-6, disable_at + 2e-6)
    late = mean_between(time, current, time[-1] - 1e-6, time[-1])
    if late <= 0:
        raise MeasureError(f"the idle current is not positive ({late:.3g} A)")
    if abs(early - late) > max(tolerance * abs(late), floor):
        raise MeasureError(f"idle current still moving: {early * 1e6:.3f} uA over 1 to 2 us, {late * 1e6:.3f} uA "
                           "over the last 1 us")
    return late


# FREQUENCY SETTLING

def frequency_settle(time, signal, enable_at, tolerance=0.005, tail=10e-9):
    """Time after enable_at from which every cycle stays within tolerance of the final frequency.

    The cycle-by-cycle frequency comes from the rising zero crossings of a differential
    oscillator record; each cycle runs from one rising crossing to the next. The final
    frequency is the mean over the cycles that lie in the last `tail` seconds (whole cycles
    over their span). Returns (settling time after enable_at, final frequency). Fails when the
    record is garbled, when it holds too few cycles, when the last cycle lies outside the
    tolerance, or when the two halves of the tail differ by more than the tolerance.
    """
    time, signal = checked_record(time, signal, enable_at)
    if tolerance <= 0 or tail <= 0:
        raise MeasureError("tolerance and tail must be positive")
    if time[-1] - enable_at < tail:
        raise MeasureError(f"the record ends less than {tail * 1e9:.1f} ns after enable")
    edges = crossings(time, signal, 0.0)
    edges = edges[edges >= enable_at]
    if edges.size < 2:
        raise MeasureError(f"too few cycles: {max(edges.size - 1, 0)} after enable")
    periods = np.diff(edges)
    ends = edges[1:]
    in_tail = np.nonzero(edges >= time[-1] - tail)[0]
    if in_tail.size < 9:
        raise MeasureError(f"too few cycles: {max(in_tail.size - 1, 0)} in the last {tail * 1e9:.1f} ns")
    first = in_tail[0]
    final = (edges.size - 1 - first) / (edges[-1] - edges[first])
    middle = first + (edges.size - 1 - first) // 2
    early = (middle - first) / (edges[middle] - edges[first])
    late = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    if abs(late / early - 1) > tolerance:
        raise MeasureError(f"frequency still moving: {100 * (late / early - 1):+.2f} % over the last "
                           f"{tail * 1e9:.1f} ns")
    outside = np.abs(1 / (periods * final) - 1) > tolerance
    if outside[-1]:
        raise MeasureError("the last cycle lies outside the tolerance of the final frequency")
    last_out = np.nonzero(outside)[0]
    settled = ends[last_out[-1]] if last_out.size else edges[0]
    return float(settled - enable_at), float(final)


# LOCK-UP ESCAPE

def lockup_escape(chips, taps=(14, 15), least_run=45):
    """First chip of the run that holds the LFSR recurrence through the end of the stream; returns (index, run).

    The run starts at the first chip whose 15-chip window is not all zero and after which every chip
    is the XOR of the chips 14 and 15 before it, so the register is on the sequence from that chip.
    Zeros ahead of a run belong to it wherever the sequence itself holds them there. Fails on a
    stream that is not 0 and 1, one that never leaves all zeros, or a run shorter than least_run.
    """
    chips = np.asarray(chips)
    span = max(taps)
    if chips.ndim != 1 or chips.size <= span or not np.all(np.isin(chips, (0, 1))):
        raise MeasureError(f"expected a stream of more than {span} chips of 0 and 1")
    chips = chips.astype(int)
    if not chips.any():
        raise MeasureError("the output never leaves all zeros")

    expected = chips[span - taps[0]:chips.size - taps[0]] ^ chips[:chips.size - span]
    misses = np.nonzero(chips[span:] != expected)[0] + span
    start = int(misses[-1]) - span + 1 if misses.size else 0
    ones = np.nonzero(chips[start:])[0]
    if ones.size == 0:
        raise MeasureError(f"the output stays all zero from chip {start}")
    escape = max(start, start + int(ones[0]) - span + 1)

    run = chips.size - escape
    if run < least_run:
        raise MeasureError(f"only {run} chips follow the escape at chip {escape}, fewer than {least_run}")
    return escape, run


# RESTART

def restart_edges(time, enable):
    """First rise, fall and second rise of an enable record that starts low and is high, low, then high again."""
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    if time.ndim != 1 or enable.shape != time.shape or time.size < 16:
        raise MeasureError("the enable record is garbled: time and enable differ in length or are too short")
    if np.max(enable) - np.min(enable) < 0.2:
        raise MeasureError("enable never switches")
    level = 0.5 * (np.max(enable) + np.min(enable))
    rises = crossings(time, enable, level)
    falls = crossings(time, enable, level, rising=False)
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"enable must rise, fall and rise again, and it rises {rises.size} and falls "
                           f"{falls.size} times")
    return float(rises[0]), float(falls[0]), float(rises[1])


def settle_against(starts, envelope, period, enable_at, final, stop, band_db=1.0, least_chips=4):
    """Time from enable to the first chip after which every whole chip before stop stays within band_db of final.

    For a burst cut short by enable falling, whose own last chips cannot give the final level.
    Fails when fewer than least_chips whole chips before stop lie in the band.
    """
    if final <= 0:
        raise MeasureError("the final envelope is not positive")
    starts = np.asarray(starts, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    count = int(np.count_nonzero(starts + period <= stop))
    if count < least_chips:
        raise MeasureError(f"only {count} whole chips before the burst ends")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.maximum(envelope[:count], 1e-30) / final)
    outside = np.nonzero(np.abs(level) > band_db)[0]
    index = int(outside[-1]) + 1 if outside.size else 0
    if count - index < least_chips:
        raise MeasureError(f"fewer than {least_chips} chips lie within {band_db} dB of final before the burst ends")
    return float(starts[index] - enable_at), index
