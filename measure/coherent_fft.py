#!/usr/bin/env python3
"""Coherent read-out of the mixer output: sample `out` at the read instants, take DFT bins."""

import argparse
import math
import os
import sys

import numpy as np

READS_PER_RECORD = 8
LO_CYCLES_PER_READ = 32
IF_BIN = 1
BLOCKER_BIN = 2
FLO_TOLERANCE = 1e-3

# Two tones 3 and 5 units of LO/512 above the LO, in a record of 16 reads (see benches/linearity.sp)
LINEARITY_READS = 16
LINEARITY_SETTLING = 8
LINEARITY_SETTLING_LARGE = 16
LINEARITY_TONES = (3, 5)
LINEARITY_BINS = (1, 3, 5, 7)


class ReadoutError(Exception):
    pass


# Waveform files

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise ReadoutError(f"{path}: no such file (did the transient run?)")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ReadoutError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != len(header):
                raise ReadoutError(f"{path}:{number}: {len(values)} columns, header has {len(header)}")
            rows.append(values)
    if not header or header[0] != "time":
        raise ReadoutError(f"{path}: first column must be time (wr_vecnames, wr_singlescale)")
    if len(rows) < 2:
        raise ReadoutError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ReadoutError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(wave, name, path="waveform"):
    for key in (name, f"v({name})", name.lower()):
        if key in wave:
            return wave[key]
    raise ReadoutError(f"{path}: no column {name!r} (have {', '.join(wave)})")


# Edges and samples

def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_instants(time, slot0, slot4, level, reads=READS_PER_RECORD, settling=0):
    """Read times: the rising edges of the slot-0 and slot-4 integrate lines, in order.

    The record is the last `reads` of them, and at least `settling` reads
    must come ahead of the one that opens it.
    """
    edges = np.sort(np.concatenate([crossings(time, slot0, level), crossings(time, slot4, level)]))
    if len(edges) < reads + 1 + settling:
        raise ReadoutError(f"only {len(edges)} read instants, need {reads + 1 + settling} "
                           f"for {reads} reads after {settling} of settling")
    return edges


def lo_frequency(instants, reads=READS_PER_RECORD):
    spacing = np.diff(instants[-reads - 1:])
    if np.ptp(spacing) > 0.01 * np.mean(spacing):
        raise ReadoutError("read instants are not evenly spaced; rotation is broken")
    return LO_CYCLES_PER_READ / np.mean(spacing)


def deck_frequency(wave, path):
    """The LO frequency that the deck ran at, from its flo_hz column."""
    values = column(wave, "flo_hz", path)
    if not np.all(np.isfinite(values)) or np.ptp(values) > 0 or values[0] <= 0:
        raise ReadoutError(f"{path}: flo_hz is not one positive value")
    return float(values[0])


def checked_lo_frequency(wave, instants, path, reads=READS_PER_RECORD):
    """LO frequency from the read spacing, which must match the deck's flo.

    A record read at the wrong rate (every 16 LO cycles, say) still gives
    evenly spaced reads and a plausible gain, so the spacing alone proves
    nothing.
    """
    measured = lo_frequency(instants, reads)
    deck = deck_frequency(wave, path)
    if abs(measured / deck - 1) > FLO_TOLERANCE:
        raise ReadoutError(f"{path}: reads give an LO of {measured / 1e6:.3f} MHz, "
                           f"the deck ran at {deck / 1e6:.3f} MHz")
    return measured


def record(time, out, instants, reads=READS_PER_RECORD):
    """The last full record of output samples, one per read instant."""
    return np.interp(instants[-reads:], time, out)


def bin_amplitude(samples, k):
    """Peak amplitude of DFT bin k of a real record."""
    n = len(samples)
    phase = np.exp(-2j * np.pi * k * np.arange(n) / n)
    scale = 1.0 if k in (0, n // 2) else 2.0
    return scale * abs(np.sum(samples * phase)) / n


def tone_amplitude(time, value, frequency, start, stop):
    """Least-squares amplitude of a sine of known frequency over [start, stop]."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16:
        raise ReadoutError("too few points to fit the source tone")
    t = time[keep]
    basis = np.column_stack([np.sin(2 * np.pi * frequency * t), np.cos(2 * np.pi * frequency * t), np.ones_like(t)])
    solution, *_ = np.linalg.lstsq(basis, value[keep], rcond=None)
    return math.hypot(solution[0], solution[1])


def db(ratio):
    if ratio <= 0:
        raise ReadoutError("zero amplitude, no gain in dB")
    return 20 * math.log10(ratio)


# Gain of one run

def read_run(path, reads=READS_PER_RECORD, settling=0):
    """One run's waveforms, its read instants, its LO frequency and its record of out."""
    wave = read_wrdata(path)
    time = wave["time"]
    level = 0.5 * np.max(column(wave, "ia0", path))
    try:
        instants = read_instants(time, column(wave, "ia0", path), column(wave, "ib0", path), level,
                                 reads, settling)
    except ReadoutError as error:
        raise ReadoutError(f"{path}: {error}")
    flo = checked_lo_frequency(wave, instants, path, reads)
    return wave, instants, flo, record(time, column(wave, "out", path), instants, reads)


def source_amplitude(path, wave, instants, frequency, reads=READS_PER_RECORD):
    """Available voltage of the source tone at `frequency`, over the record."""
    start, stop = instants[-reads - 1], instants[-1]
    return 0.5 * tone_amplitude(wave["time"], column(wave, "emf", path), frequency, start, stop)


def source_tones(path, wave, instants, frequencies, reads):
    """Available voltages of the source tones at `frequencies`, fitted together over the record.

    The source must hold those tones and nothing else, so a deck whose tones
    have moved away from where the read-out looks fails here. Place them from
    the deck's flo: the read spacing agrees with it only to 0.1%, which can
    turn a tone by half a cycle over a 16-read record.
    """
    start, stop = instants[-reads - 1], instants[-1]
    time = wave["time"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16 * len(frequencies):
        raise ReadoutError(f"{path}: too few points to fit the source tones")
    t, emf = time[keep], column(wave, "emf", path)[keep]
    basis = [np.ones_like(t)]
    for frequency in frequencies:
        basis += [np.sin(2 * np.pi * frequency * t), np.cos(2 * np.pi * frequency * t)]
    basis = np.column_stack(basis)
    solution, *_ = np.linalg.lstsq(basis, emf, rcond=None)
    residual = emf - basis @ solution
    if np.std(residual) > 0.01 * np.std(emf):
        raise ReadoutError(f"{path}: the source holds more than the tones at "
                           f"{', '.join(f'{f / 1e6:.4f}' for f in frequencies)} MHz")
    return [0.5 * math.hypot(solution[1 + 2 * i], solution[2 + 2 * i]) for i in range(len(frequencies))]


def run_gain(path, tone_offset, k=IF_BIN, reads=READS_PER_RECORD):
    """Gain (dB) from the available voltage of one tone to bin k of out.

    The emf node holds the open-circuit voltage of every tone; across the
    matched 50 ohm termination the available voltage is half of it. Tones on
    the LO/256 grid are orthogonal over the record, so a fit at one frequency
    ignores the others.
    """
    wave, instants, flo, samples = read_run(path, reads)
    available = source_amplitude(path, wave, instants, flo * (1 + tone_offset), reads)
    return db(bin_amplitude(samples, k) / available), flo


# Timing figures

def lo_gap(time, lo, lob, level):
    """Smallest non-overlap gap (s) at `level`; negative when lo and lob overlap."""
    lo_fall, lo_rise = crossings(time, lo, level, False), crossings(time, lo, level, True)
    lob_fall, lob_rise = crossings(time, lob, level, False), crossings(time, lob, level, True)
    gaps = []
    for fall, rises in ((lo_fall, lob_rise), (lob_fall, lo_rise)):
        for edge in fall:
            later = rises[rises > edge - 0.25 * _period(lo_rise)]
            if len(later):
                gaps.append(later[0] - edge)
    if not gaps:
        raise ReadoutError("no lo/lob transitions found")
    return min(gaps)


def _period(rises):
    if len(rises) < 2:
        raise ReadoutError("fewer than two lo edges")
    return float(np.median(np.diff(rises)))


def sint_edge_span(time, lo, lines, level):
    """Earliest and latest S_int gate edge, as a fraction of the LO cycle after lo rises."""
    lo_rise = crossings(time, lo, level, True)
    period = _period(lo_rise)
    positions = []
    for line in lines:
        for edge in np.concatenate([crossings(time, line, level, True), crossings(time, line, level, False)]):
            before = lo_rise[lo_rise <= edge]
            if len(before):
                positions.append((edge - before[-1]) / period)
    if not positions:
        raise ReadoutError("no S_int gate edges found")
    return min(positions), max(positions)


# Operating point of the whole circuit

def time_mean(time, value, start, stop):
    """Mean of a waveform over [start, stop], weighted by time."""
    if not time[0] <= start < stop <= time[-1]:
        raise ReadoutError("averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([np.interp([start], time, value), value[inside], np.interp([stop], time, value)])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def switched_capacitance(time, source, current, start, stop):
    """Capacitance that a square-wave source charges, from the charge it sends on each rising half-cycle.

    `current` is the source's branch current as ngspice gives it, positive into
    its + terminal. Each cycle is split in the middle of its high and of its
    low phase, where the input has settled, so every edge's charge (Miller
    kickback included) lands in one half. The energy per cycle would not do:
    with edges far slower than the source's RC, the charge returns on the
    falling edge at about the voltage it went in at, and only the loss is left.
    """
    low, high = float(np.min(source)), float(np.max(source))
    swing = high - low
    if swing <= 0:
        raise ReadoutError("the source does not switch")
    middle = 0.5 * (low + high)
    rises, falls = crossings(time, source, middle, True), crossings(time, source, middle, False)
    charge = np.concatenate([[0.0], np.cumsum(-0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    pumped = []
    for rise in rises:
        before, after = falls[falls < rise], falls[falls > rise]
        later = rises[rises > rise]
        if not len(before) or not len(after) or not len(later):
            continue
        edges = np.array([0.5 * (before[-1] + rise), 0.5 * (rise + after[0]), 0.5 * (after[0] + later[0])])
        if edges[0] < start or edges[2] > stop:
            continue
        up, down = np.diff(np.interp(edges, time, charge))
        pumped.append(up - down)
    if not pumped:
        raise ReadoutError("no whole source cycle inside the record")
    capacitance = float(np.mean(pumped)) / (2 * swing)
    if capacitance <= 0:
        raise ReadoutError(f"the source charges no capacitance ({capacitance:.3g} F)")
    return capacitance


def operating_figures(wave, instants, samples, path):
    """DC level of out against vcm, and the load of lo_in and clk8, over the record."""
    start, stop = instants[-READS_PER_RECORD - 1], instants[-1]
    time = wave["time"]
    out_dc = float(np.mean(samples))
    vcm = time_mean(time, column(wave, "vcm", path), start, stop)
    lo_cap = switched_capacitance(time, column(wave, "lo_source", path), column(wave, "lo_current", path),
                                  start, stop)
    clk_cap = switched_capacitance(time, column(wave, "clk_source", path), column(wave, "clk_current", path),
                                   start, stop)
    return {"out_dc_v": out_dc, "vcm_v": vcm, "out_offset_mv": (out_dc - vcm) * 1e3,
            "lo_in_cap_ff": lo_cap * 1e15, "clk8_cap_ff": clk_cap * 1e15}


# Benches

def tones(directory):
    """Gain of the whole circuit; drops of the analog core against its own small-signal gain."""
    path = os.path.join(directory, "tones_small.txt")
    small, flo = run_gain(path, 1 / 256)
    core, _ = run_gain(os.path.join(directory, "tones_core_small.txt"), 1 / 256)
    large, _ = run_gain(os.path.join(directory, "tones_large.txt"), 1 / 256)
    blocked, _ = run_gain(os.path.join(directory, "tones_blocked.txt"), 1 / 256)
    figures = {
        "gain_db": small,
        "gain_core_db": core,
        "drop_large_db": core - large,
        "drop_blocked_db": core - blocked,
        "flo_mhz": flo / 1e6,
    }
    wave, instants, _, samples = read_run(path)
    figures.update(operating_figures(wave, instants, samples, path))
    time, lo, lob = wave["time"], column(wave, "lo"), column(wave, "lob")
    vdd = np.max(lo)
    figures["lo_gap_ps"] = lo_gap(time, lo, lob, 0.8) * 1e12
    lines = [column(wave, name) for name in ("sa0", "sa1", "sa2", "sa3", "sb0", "sb1", "sb2", "sb3")]
    early, late = sint_edge_span(time, lo, lines, 0.5 * vdd)
    figures["sint_edge_early"] = early
    figures["sint_edge_late"] = late
    return figures


def alias(directory):
    wanted, flo = run_gain(os.path.join(directory, "alias_wanted.txt"), 1 / 256)
    aliased, _ = run_gain(os.path.join(directory, "alias_tone.txt"), 1 / 8 + 1 / 256)
    return {"gain_wanted_db": wanted, "gain_alias_db": aliased, "rejection_db": wanted - aliased,
            "flo_mhz": flo / 1e6}


def dbm(available):
    """Available power (dBm) of a tone of peak available voltage `available` into 50 ohm."""
    return 10 * math.log10(available ** 2 / 100) + 30


def linearity_level(path, gains):
    """Tone level and products of one two-tone run, referred to the input by the small-signal gains."""
    wave, instants, _, samples = read_run(path, LINEARITY_READS, LINEARITY_SETTLING_LARGE)
    flo = deck_frequency(wave, path)
    tones = [flo * (1 + k / (32 * LINEARITY_READS)) for k in LINEARITY_TONES]
    levels = [dbm(available) for available in source_tones(path, wave, instants, tones, LINEARITY_READS)]
    if abs(levels[0] - levels[1]) > 0.1:
        raise ReadoutError(f"{path}: the two tones differ by {levels[0] - levels[1]:.2f} dB")
    referred = {k: db(bin_amplitude(samples, k)) - gains[k] for k in gains}
    low, high = LINEARITY_TONES
    lower, upper = 2 * low - high, 2 * high - low
    return {
        "pin_dbm": float(np.mean(levels)),
        "lower_db": referred[lower],
        "lower_dbc": (2 * referred[low] + referred[high]) / 3 - referred[lower],
        "upper_dbc": (referred[low] + 2 * referred[high]) / 3 - referred[upper],
        "im2_uv": bin_amplitude(samples, high - low) * 1e6,
    }


def linearity(directory):
    """IIP3 from the product 2 fa - fb at the high level, and its slope between the two levels.

    The small run's four tones give the gain of each bin, so that the products
    and the fundamentals are referred to the input. We extrapolate from the
    high level, because the slow settling of the transconductor's bias moves
    its product far less (0.3% against 12% over the later records of a long
    run at tt), and because wherever the slope exceeds 3 it gives the lower
    intercept of the two.
    """
    path = os.path.join(directory, "linearity_small.txt")
    wave, instants, _, samples = read_run(path, LINEARITY_READS, LINEARITY_SETTLING)
    flo = deck_frequency(wave, path)
    bins = sorted(LINEARITY_BINS)
    tones = [flo * (1 + k / (32 * LINEARITY_READS)) for k in bins]
    available = source_tones(path, wave, instants, tones, LINEARITY_READS)
    gains = {k: db(bin_amplitude(samples, k) / volts) for k, volts in zip(bins, available)}

    strong = linearity_level(os.path.join(directory, "linearity_high.txt"), gains)
    weak = linearity_level(os.path.join(directory, "linearity_low.txt"), gains)
    step = strong["pin_dbm"] - weak["pin_dbm"]
    if step < 3:
        raise ReadoutError(f"the high level is only {step:.2f} dB above the low one, too little for a slope")
    return {
        "iip3_dbm": strong["pin_dbm"] + strong["lower_dbc"] / 2,
        "im3_slope": (strong["lower_db"] - weak["lower_db"]) / step,
        "pin_high_dbm": strong["pin_dbm"],
        "pin_low_dbm": weak["pin_dbm"],
        "im3_high_dbc": strong["lower_dbc"],
        "im3_low_dbc": weak["lower_dbc"],
        "im3_upper_high_dbc": strong["upper_dbc"],
        "im3_upper_low_dbc": weak["upper_dbc"],
        "im2_high_uv": strong["im2_uv"],
        "im2_low_uv": weak["im2_uv"],
    }


def bank(directory):
    """The bank alone, driven by the same tone current in both runs, so the bins compare directly."""
    wanted = bin_amplitude(read_run(os.path.join(directory, "bank_wanted.txt"))[3], IF_BIN)
    aliased = bin_amplitude(read_run(os.path.join(directory, "bank_alias.txt"))[3], IF_BIN)
    return {"wanted_mv": wanted * 1e3, "rejection_db": db(wanted / aliased)}


BENCHES = {"tones": tones, "alias": alias, "linearity": linearity, "bank": bank}


def print_figures(source, figures):
    """Print `name = value` for signoff; a value that is not finite fails the whole bench."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{source}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](args.dir)
    except ReadoutError as error:
        print(f"coherent_fft: {args.bench}: {error}", file=sys.stderr)
        return 1
    return print_figures(f"coherent_fft: {args.bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
