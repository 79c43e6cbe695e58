#!/usr/bin/env python3
"""Long records: the filter response and the blocker sweeps, model beside transistors."""

import argparse
import cmath
import concurrent.futures
import math
import os
import subprocess
import sys
import tempfile
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import coherent_fft  # noqa: E402
import model_bench  # noqa: E402
import spice_deck  # noqa: E402
import run_model  # noqa: E402

WANTED_BIN = 1
WANTED_DBM = -45
FILTER_BINS = range(0, 97)                                 # DC to 3 fs / 8 on the LO / 256 grid
FILTER_TRANSISTOR_BINS = (1, 2, 3, 8, 23, 33, 34, 41, 66)
DEEP_DB = -45                                              # model points this far below the wanted tone want a check
PAIRS = ((0.0, 180.0), (90.0, 270.0))                     # a tone on bin 0 or 4 of the record, in phase and in quadrature
BLOCKER_BIN = 34                                           # fs / 8 + LO / 128
BLOCKER_LEVELS = (-40, -30, -20, -15, -10, -5)
BLOCKER_OFFSETS = (10, 18, 34, 66, 130)                    # all land on bin 2, clear of the wanted tone
BLOCKER_OFFSET_DBM = -30


def available(dbm):
    return math.sqrt(100 * 10 ** ((dbm - 30) / 10))


def on_real_bin(bin_offset):
    """A tone that lands on bin 0 or 4 of the record, whose size there follows its phase."""
    return run_model.output_bin(bin_offset) in (0, run_model.BINS_PER_READ // 2)


# Transistor runs


def transient(job):
    """One transient of the analog core; returns its waveform file, or the error as text."""
    name, flo, tones, phase, cycles, header, netlist, directory = job
    folder = os.path.join(directory, name)
    os.makedirs(folder, exist_ok=True)
    try:
        spice_deck.ngspice(folder, "run.sp",
                           spice_deck.deck(f"Record run {name}", header, netlist,
                                           model_bench.transistor_body(ROOT, flo, tones, phase, cycles)),
                           "run.log")
    except (spice_deck.BenchError, OSError) as error:
        return f"FAILED: {error}"
    return os.path.join(folder, "model_transistors.txt")


def run_all(jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(zip((job[0] for job in jobs), pool.map(transient, jobs)))


def tone_gain(path, bin_offset):
    """Gain of the first tone to the bin of the record that it lands on."""
    gain, _ = coherent_fft.run_gain(path, bin_offset / 256, k=run_model.output_bin(bin_offset))
    return gain


def opposite_pair(path, opposite, bin_offset):
    """Half the difference and half the sum of the records of a run and of the run with its tone
    turned by 180 degrees, read at the same instants, and the tone's available voltage."""
    wave, instants, flo, samples = coherent_fft.read_run(path)
    _, opposite_instants, _, opposite_samples = coherent_fft.read_run(opposite)
    last = slice(-run_model.READS_PER_RECORD, None)
    if len(instants) != len(opposite_instants) or \
            np.max(np.abs(instants[last] - opposite_instants[last])) > 1e-12:
        raise coherent_fft.ReadoutError(f"{path} is not read at the instants of {opposite}")
    tone = coherent_fft.source_amplitude(path, wave, instants, flo * (1 + bin_offset / 256))
    return 0.5 * (samples - opposite_samples), 0.5 * (samples + opposite_samples), tone


def quadrature_gains(pairs, bin_offset):
    """Gains, with their signs, of a tone to a real bin of the record, from a pair of runs in phase
    and a pair in quadrature, each pair a run and its opposite.

    Out's own level (about 0.35 V, still settling with the filter) sits in bin 0
    with the tone. The transient's error moves that level by about a millivolt
    from one run to the next, but by much less between runs of the same activity,
    so each phase is read as half the difference of a run and its opposite.
    """
    gains = []
    for path, opposite in pairs:
        difference, _, tone = opposite_pair(path, opposite, bin_offset)
        gains.append(run_model.real_bin(difference, run_model.output_bin(bin_offset)) / tone)
    return gains


def db(value):
    if not value > 0:
        raise coherent_fft.ReadoutError("zero output in the tone's bin")
    return 20 * math.log10(value)


def read_point(waves, bin_offset):
    """The transistor gain at one bin in dB with the gains of its phases, or the error as text."""
    try:
        if on_real_bin(bin_offset):
            names = [[f"bin{bin_offset}_{phase:g}" for phase in pair] for pair in PAIRS]
            for name in sum(names, []):
                if waves[name].startswith("FAILED"):
                    return waves[name], []
            gains = quadrature_gains([[waves[name] for name in pair] for pair in names], bin_offset)
            return db(math.hypot(*gains)), gains
        path = waves[f"bin{bin_offset}"]
        if path.startswith("FAILED"):
            return path, []
        return tone_gain(path, bin_offset), []
    except (coherent_fft.ReadoutError, OSError) as error:
        return f"FAILED: {error}", []


def cell(value, width=10):
    return f"{value:{width}.2f}" if isinstance(value, float) else f"{'-':>{width}}"


# Filter record


def filter_lines(flo, model, cycles, transistors):
    """The table: model and transistor gains by bin (a failed or absent transistor point is not a float),
    with each bin's run length and a 1 on every deep model point that no transistor point checks."""
    lines = ["offset_bins  offset_mhz  run_cycles  model_db  model_rel_db  transistors_db  transistors_rel_db  unchecked"]
    wanted_model = model[WANTED_BIN]
    wanted_transistors = transistors.get(WANTED_BIN)
    for k in sorted(model):
        measured = transistors.get(k)
        checked = isinstance(measured, float)
        relative = measured - wanted_transistors if checked and isinstance(wanted_transistors, float) else None
        unchecked = int(model[k] - wanted_model < DEEP_DB and not checked)
        lines.append(f"{k:11d} {k * flo / 256 / 1e6:11.3f} {cycles[k]:11d} {model[k]:9.2f} "
                     f"{model[k] - wanted_model:13.2f} {cell(measured, 15)} {cell(relative, 18)} {unchecked:10d}")
    return lines


def filter_record(context, workers):
    flo, header, netlist, directory, parameters = context
    amplitude = available(WANTED_DBM)
    with tempfile.TemporaryDirectory(dir=directory) as scratch:
        image = run_model.compile_model(parameters, flo, scratch)
        settled = {k: run_model.settled_response_db(image, k, amplitude, scratch) for k in FILTER_BINS}
        model = {k: value for k, (value, _) in settled.items()}
        cycles = {k: length for k, (_, length) in settled.items()}
        model_phases = {k: run_model.quadrature_gains(image, k, amplitude, scratch, cycles[k])
                        for k in FILTER_TRANSISTOR_BINS if on_real_bin(k)}
        _, samples = run_model.run_tones(image, [(WANTED_BIN, amplitude)], scratch, "wanted", cycles[WANTED_BIN])
        model_wanted = complex_bin(samples, run_model.output_bin(WANTED_BIN)) / amplitude

    jobs = [(f"bin{WANTED_BIN}_180", flo, [(WANTED_BIN, WANTED_DBM)], 180.0, cycles[WANTED_BIN])]
    for k in FILTER_TRANSISTOR_BINS:
        if on_real_bin(k):
            jobs += [(f"bin{k}_{phase:g}", flo, [(k, WANTED_DBM)], phase, cycles[k]) for phase in sum(PAIRS, ())]
        else:
            jobs.append((f"bin{k}", flo, [(k, WANTED_DBM)], 0.0, cycles[k]))
    waves = run_all([job + (header, netlist, directory) for job in jobs], workers)

    readings = {k: read_point(waves, k) for k in FILTER_TRANSISTOR_BINS}
    transistors = {k: value for k, (value, _) in readings.items()}
    notes = [
        "run_cycles: LO cycles that the run lasts after the reset. Each bin is read after 560 cycles, or a record",
        "(256 cycles) longer at a time until a run one record longer moves the model's reading by at most",
        "0.1 dB, and its transistor point runs as long. The filter's start-up decays by about 0.6 a read,",
        "and bins on bin 0 of the record (multiples of 8) read it with the tone, so they and some deep bins",
        "need 816 cycles. A tone on bin 0 or 4 of the record gives a real bin whose size follows its phase,",
        "so it is run in phase and in quadrature (0 and 90 degrees) and the two are added in quadrature.",
        "On transistors each phase is half the difference of a run and its opposite (180 and 270 degrees),",
        "which removes out's own level (about 0.35 V) and most of the transient's error in it.",
        f"unchecked: 1 where the model is more than {-DEEP_DB} dB below the wanted tone and no transistor point",
        "checks it, so that only the model gives that point.",
    ]
    turn = wanted_turn(waves[f"bin{WANTED_BIN}"], model_wanted)
    for k in model_phases:
        notes += phase_notes(k, model_phases[k], readings[k][1], turn)
    if isinstance(transistors.get(WANTED_BIN), float):
        notes += floor_notes(waves, transistors[WANTED_BIN] + db(amplitude), list(model_phases))
    failures = [f"transistor point at bin {k}: {value}" for k, value in transistors.items() if isinstance(value, str)]
    return [f"# {note}" for note in notes] + filter_lines(flo, model, cycles, transistors), failures


def complex_bin(samples, k):
    n = len(samples)
    return 2 * complex(np.sum(samples * np.exp(-2j * np.pi * k * np.arange(n) / n))) / n


def complex_gain(gains):
    """A real bin's gain as a complex number, from the tone at 0 and 90 degrees."""
    return complex(gains[0], -gains[1])


def wanted_turn(path, model_wanted):
    """Angle in degrees of the transistors' wanted tone against the model's, or None."""
    try:
        wave, instants, flo, samples = coherent_fft.read_run(path)
        tone = coherent_fft.source_amplitude(path, wave, instants, flo * (1 + WANTED_BIN / 256))
        return math.degrees(cmath.phase(complex_bin(samples, run_model.output_bin(WANTED_BIN)) / tone / model_wanted))
    except (coherent_fft.ReadoutError, OSError, ZeroDivisionError):
        return None


def phase_notes(k, model_gains, transistor_gains, turn):
    model = complex_gain(model_gains)
    text = f"Bin {k} as a complex gain from its two phases: model {db(abs(model)):.2f} dB at " \
           f"{math.degrees(cmath.phase(model)):.0f} degrees"
    if not transistor_gains or turn is None:
        return [text + ", and no transistor point to compare."]
    transistors = complex_gain(transistor_gains)
    return [text + f", transistors {db(abs(transistors)):.2f} dB at {math.degrees(cmath.phase(transistors)):.0f} "
            f"degrees. The transistors turn every tone against the model (the wanted tone by {turn:.0f} degrees),",
            "because the model takes gm without its phase and samples on an ideal LO edge, and this bin is "
            f"turned by {math.degrees(cmath.phase(transistors / model)):.0f} degrees,",
            "so one phase alone would not compare."]


def floor_notes(waves, wanted_dbv, real_bins):
    """How deep the transient's own error lets a transistor point be read, against the wanted tone.

    A run and its opposite add up to out's own level alone, so whatever their half
    sum holds in bins 1 to 3 is error, as is the difference between the levels that
    the two pairs of a real bin leave in bin 0.
    """
    notes = []
    try:
        _, level, _ = opposite_pair(waves[f"bin{WANTED_BIN}"], waves[f"bin{WANTED_BIN}_180"], WANTED_BIN)
        worst = max(coherent_fft.bin_amplitude(level, k) for k in (1, 2, 3))
        notes.append(f"The wanted tone and its opposite add up to {db(worst) - wanted_dbv:.1f} dB against the "
                     "wanted tone in bins 1 to 3, about as deep as a transistor point can be read there.")
        for k in real_bins:
            levels = [opposite_pair(waves[f"bin{k}_{first:g}"], waves[f"bin{k}_{second:g}"], k)[1]
                      for first, second in PAIRS]
            apart = coherent_fft.bin_amplitude(levels[0] - levels[1], run_model.output_bin(k))
            notes.append(f"The two pairs of bin {k} leave out's level {db(apart) - wanted_dbv:.1f} dB apart "
                         "against the wanted tone, about as deep as that point can be read.")
    except (coherent_fft.ReadoutError, OSError, KeyError) as error:
        notes.append(f"The transient's error could not be read: {error}")
    return notes


def blocker_record(context, workers):
    flo, header, netlist, directory, parameters = context
    with tempfile.TemporaryDirectory(dir=directory) as scratch:
        image = run_model.compile_model(parameters, flo, scratch)
        model = {k: run_model.settled_response_db(image, k, available(WANTED_DBM), scratch)[0]
                 for k in {WANTED_BIN, *BLOCKER_OFFSETS}}
    cases = [("reference", None, None)]
    cases += [(f"level{level}", BLOCKER_BIN, level) for level in BLOCKER_LEVELS]
    cases += [(f"offset{k}", k, BLOCKER_OFFSET_DBM) for k in BLOCKER_OFFSETS if k != BLOCKER_BIN]
    jobs = [(name, flo, [(WANTED_BIN, WANTED_DBM)] + ([(k, level)] if k else []), 0.0, run_model.CYCLES,
             header, netlist, directory) for name, k, level in cases]
    transistors = {}
    for name, path in run_all(jobs, workers).items():
        try:
            transistors[name] = path if path.startswith("FAILED") else tone_gain(path, WANTED_BIN)
        except (coherent_fft.ReadoutError, OSError) as error:
            transistors[name] = f"FAILED: {error}"

    reference = transistors["reference"]
    lines = ["blocker_bins  blocker_mhz  blocker_dbm  model_blocker_rel_db  transistors_gain_db  drop_db"]
    for name, k, level in cases[1:]:
        gain = transistors[name]
        drop = reference - gain if isinstance(gain, float) and isinstance(reference, float) else None
        lines.append(f"{k:12d} {k * flo / 256 / 1e6:12.3f} {level:12d} {model[k] - model[WANTED_BIN]:21.2f} "
                     f"{cell(gain, 20)} {cell(drop, 8)}")
    lines.append(f"# small-signal gain without a blocker: {cell(reference, 0).strip()} dB")
    failures = [f"transistor run {name}: {value}" for name, value in transistors.items() if isinstance(value, str)]
    return lines, failures


def source_state(root=ROOT):
    """The commit that the record was made on, and whether the tree differed from it.

    The records' own tables are left out, because make records writes the filter
    record before it starts the blocker record.
    """
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)records/*.txt"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git)"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


RECORDS = {"filter": filter_record, "blocker": blocker_record}
TITLES = {
    "filter": "Filter response: a -45 dBm tone at LO + bin x LO/256, gain to its bin at out",
    "blocker": "Blocker sweep: a -45 dBm wanted tone at LO + LO/256 with one blocker, drop of its gain",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--out", required=True, help="table to write, such as records/filter_response.txt")
    parser.add_argument("--flo", type=float, default=770e6)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("RECORD_JOBS", "4")),
                        help="transistor runs at once, one core each (default RECORD_JOBS or 4)")
    parser.add_argument("--command", default="", help="the command line to write into the record")
    args = parser.parse_args(argv)
    try:
        directory, header, netlist = spice_deck.signoff_environment()
    except spice_deck.BenchError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    start = time.time()
    source = source_state()
    failures = []
    lines = []
    figures = {}
    try:
        parameters, figures = model_bench.block_figures(directory, header, netlist, args.flo)
        lines, failures = RECORDS[args.record]((args.flo, header, netlist, directory, parameters), args.jobs)
    except (spice_deck.BenchError, run_model.ModelError, coherent_fft.ReadoutError, OSError) as error:
        failures.append(f"record stopped: {error}")

    text = [f"# {TITLES[args.record]}",
            f"# Made by: {args.command or 'python3 records/make_records.py ' + ' '.join(sys.argv[1:])}, on {source}",
            f"# Corner {corner}, LO {args.flo / 1e6:g} MHz. Model from the block runs at this corner (extracted bank,",
            "# schematic transconductor and vcm); transistors are the analog core with the extracted bank.",
            "# Model block figures: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()),
            f"# Run time {time.time() - start:.0f} s. Failures: {len(failures)}"]
    text += [f"# {failure}" for failure in failures]
    text += lines
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"record_failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
