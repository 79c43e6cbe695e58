#!/usr/bin/env python3
"""Long records: the filter response and the blocker sweeps, model beside transistors."""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import coherent_fft  # noqa: E402
import model_bench  # noqa: E402
import spice_deck  # noqa: E402
import run_model  # noqa: E402

WANTED_BIN = 1
WANTED_DBM = -45
FILTER_BINS = range(0, 97)                      # DC to 3 fs / 8 on the LO / 256 grid
FILTER_TRANSISTOR_BINS = (1, 2, 3, 33, 34, 66)  # none lands on bin 0 or 4 of the record
BLOCKER_BIN = 34                                # fs / 8 + LO / 128
BLOCKER_LEVELS = (-40, -30, -20, -15, -10, -5)
BLOCKER_OFFSETS = (10, 18, 34, 66, 130)         # all land on bin 2, clear of the wanted tone
BLOCKER_OFFSET_DBM = -30


def available(dbm):
    return math.sqrt(100 * 10 ** ((dbm - 30) / 10))


def transistor_gain(job):
    """One transient; returns the gain of the first tone in dB, or the error as text."""
    name, flo, tones, header, netlist, directory = job
    folder = os.path.join(directory, name)
    os.makedirs(folder, exist_ok=True)
    try:
        spice_deck.ngspice(folder, "run.sp",
                            spice_deck.deck(f"Record run {name}", header, netlist,
                                             model_bench.transistor_body(ROOT, flo, tones)),
                            "run.log")
        bin_offset = tones[0][0]
        gain, _ = coherent_fft.run_gain(os.path.join(folder, "model_transistors.txt"), bin_offset / 256,
                                        k=run_model.output_bin(bin_offset))
        return gain
    except (spice_deck.BenchError, coherent_fft.ReadoutError, OSError) as error:
        return f"FAILED: {error}"


def run_all(jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(zip((job[0] for job in jobs), pool.map(transistor_gain, jobs)))


def cell(value, width=10):
    return f"{value:{width}.2f}" if isinstance(value, float) else f"{'-':>{width}}"


def filter_record(context, workers):
    flo, header, netlist, directory, parameters = context
    with tempfile.TemporaryDirectory(dir=directory) as scratch:
        image = run_model.compile_model(parameters, flo, scratch)
        model = {k: run_model.response_db(image, k, available(WANTED_DBM), scratch) for k in FILTER_BINS}
    jobs = [(f"bin{k}", flo, [(k, WANTED_DBM)], header, netlist, directory) for k in FILTER_TRANSISTOR_BINS]
    transistors = run_all(jobs, workers)

    lines = ["offset_bins  offset_mhz  model_db  model_rel_db  transistors_db  transistors_rel_db"]
    wanted_model = model[WANTED_BIN]
    wanted_transistors = transistors.get(f"bin{WANTED_BIN}")
    for k in FILTER_BINS:
        measured = transistors.get(f"bin{k}")
        relative = (measured - wanted_transistors
                    if isinstance(measured, float) and isinstance(wanted_transistors, float) else None)
        lines.append(f"{k:11d} {k * flo / 256 / 1e6:11.3f} {model[k]:9.2f} {model[k] - wanted_model:13.2f} "
                     f"{cell(measured, 15)} {cell(relative, 19)}")
    failures = [f"transistor run {name}: {value}" for name, value in transistors.items() if isinstance(value, str)]
    return lines, failures


def blocker_record(context, workers):
    flo, header, netlist, directory, parameters = context
    with tempfile.TemporaryDirectory(dir=directory) as scratch:
        image = run_model.compile_model(parameters, flo, scratch)
        model = {k: run_model.response_db(image, k, available(WANTED_DBM), scratch)
                 for k in {WANTED_BIN, *BLOCKER_OFFSETS}}
    cases = [("reference", None, None)]
    cases += [(f"level{level}", BLOCKER_BIN, level) for level in BLOCKER_LEVELS]
    cases += [(f"offset{k}", k, BLOCKER_OFFSET_DBM) for k in BLOCKER_OFFSETS if k != BLOCKER_BIN]
    jobs = [(name, flo, [(WANTED_BIN, WANTED_DBM)] + ([(k, level)] if k else []), header, netlist, directory)
            for name, k, level in cases]
    transistors = run_all(jobs, workers)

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


def source_state():
    """The commit that the record was made on, and whether the tree differed from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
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
    parser.add_argument("--jobs", type=int, default=4, help="transistor runs at once, one core each")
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
    except (spice_deck.BenchError, run_model.ModelError, OSError) as error:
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
