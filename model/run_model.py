#!/usr/bin/env python3
"""Run the real-number model in Icarus and read its output record."""

import math
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "mixer_sequencer.sv"),
           os.path.join(ROOT, "model", "mixer_model.sv"),
           os.path.join(ROOT, "model", "tb_mixer_model.sv")]

PARAMETERS = ("gm", "ro", "ron", "c_tap", "c_h", "c_r", "c_b", "r_vcm", "l_vcm", "c_vcm")
READS_PER_RECORD = 8
BINS_PER_READ = 8
CYCLES = 560                      # LO cycles after the reset, as in the transistor benches
CYCLES_PER_RECORD = 256


class ModelError(Exception):
    pass


def compile_model(parameters, flo, directory):
    """Build the testbench for one set of block figures; returns the vvp file."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    for name in PARAMETERS:
        value = parameters[name]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value!r} is not a positive number")
    image = os.path.join(directory, "mixer_model.vvp")
    command = ["iverilog", "-g2012", "-o", image, "-s", "tb_mixer_model", f"-Ptb_mixer_model.flo={flo!r}"]
    command += [f"-Ptb_mixer_model.{name}={float(parameters[name])!r}" for name in PARAMETERS]
    result = subprocess.run(command + SOURCES, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def run_tones(image, tones, directory, tag="run", cycles=CYCLES):
    """Run one set of tones, [(bin, available volts[, phase in degrees]), ...], for `cycles` LO cycles
    after the reset; returns h and the output record."""
    samples = os.path.join(directory, f"model_{tag}.txt")
    command = ["vvp", "-n", image, f"+tones={len(tones)}", f"+samples={samples}", f"+cycles={cycles}"]
    for index, tone in enumerate(tones):
        bin_offset, amplitude = tone[:2]
        phase = tone[2] if len(tone) > 2 else 0.0
        command += [f"+bin{index}={bin_offset!r}", f"+amp{index}={amplitude!r}", f"+phase{index}={phase!r}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=directory)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError("vvp failed:\n" + result.stdout + result.stderr)
    h = None
    for line in result.stdout.splitlines():
        if line.startswith("h = "):
            h = float(line.split("=")[1])
    if h is None:
        raise ModelError("the model printed no h")
    return h, read_samples(samples)


def read_samples(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise ModelError(f"{path}: not a number in {line.strip()!r}")
    if len(rows) < READS_PER_RECORD + 1:
        raise ModelError(f"{path}: only {len(rows)} output samples")
    return np.array(rows)[-READS_PER_RECORD:, 1]


def output_bin(bin_offset):
    """Bin of the 8-sample record that a tone at LO + bin x LO/256 lands on."""
    folded = int(round(bin_offset)) % BINS_PER_READ
    return min(folded, BINS_PER_READ - folded)


def bin_amplitude(samples, k):
    n = len(samples)
    phase = np.exp(-2j * np.pi * k * np.arange(n) / n)
    scale = 1.0 if k in (0, n // 2) else 2.0
    return scale * abs(np.sum(samples * phase)) / n


def gain_db(samples, bin_offset, amplitude):
    """Gain from the available voltage of a tone to its bin at out."""
    value = bin_amplitude(samples, output_bin(bin_offset)) / amplitude
    if value <= 0:
        raise ModelError("zero output in the tone's bin")
    return 20 * math.log10(value)


def real_bin(samples, k):
    """Bin 0 or 4 of a record, which is real, with its sign."""
    n = len(samples)
    return float(np.sum(samples * np.cos(2 * np.pi * k * np.arange(n) / n))) / n


def quadrature_gains(image, bin_offset, amplitude, directory, cycles=CYCLES):
    """Gains, with their signs, of a tone at 0 and at 90 degrees to a real bin of the record (0 or 4)."""
    gains = []
    for phase in (0.0, 90.0):
        _, samples = run_tones(image, [(bin_offset, amplitude, phase)], directory,
                               f"bin{bin_offset}_{phase:g}", cycles)
        gains.append(real_bin(samples, output_bin(bin_offset)) / amplitude)
    return gains


def response_db(image, bin_offset, amplitude, directory, cycles=CYCLES):
    """Gain of one tone at any offset. A tone that lands on bin 0 or 4 of the record
    gives a real bin whose size follows its phase, so two runs in quadrature are added."""
    if output_bin(bin_offset) in (0, BINS_PER_READ // 2):
        value = math.hypot(*quadrature_gains(image, bin_offset, amplitude, directory, cycles))
        if value <= 0:
            raise ModelError("zero output in the tone's bin")
        return 20 * math.log10(value)
    _, samples = run_tones(image, [(bin_offset, amplitude)], directory, f"bin{bin_offset}", cycles)
    return gain_db(samples, bin_offset, amplitude)


def settled_response_db(image, bin_offset, amplitude, directory, tolerance_db=0.1,
                        longest=CYCLES + 4 * CYCLES_PER_RECORD):
    """Gain of one tone, read on the first run length that a run one record longer confirms
    within tolerance_db; returns the gain and that length in LO cycles."""
    cycles = CYCLES
    reading = response_db(image, bin_offset, amplitude, directory, cycles)
    while cycles + CYCLES_PER_RECORD <= longest:
        longer = response_db(image, bin_offset, amplitude, directory, cycles + CYCLES_PER_RECORD)
        if abs(longer - reading) <= tolerance_db:
            return reading, cycles
        cycles, reading = cycles + CYCLES_PER_RECORD, longer
    raise ModelError(f"bin {bin_offset} still moves by more than {tolerance_db} dB a record at {cycles} cycles")


def main(argv):
    """python3 model/run_model.py gm=8e-3 ro=25e3 ... [flo=770e6]: gain and alias rejection."""
    values = dict(item.split("=", 1) for item in argv)
    flo = float(values.pop("flo", 770e6))
    parameters = {name: float(value) for name, value in values.items()}
    with tempfile.TemporaryDirectory() as directory:
        image = compile_model(parameters, flo, directory)
        amplitude = 1e-3
        h, wanted = run_tones(image, [(1, amplitude)], directory, "wanted")
        _, aliased = run_tones(image, [(33, amplitude)], directory, "alias")
    gain = gain_db(wanted, 1, amplitude)
    print(f"h = {h:.6f}")
    print(f"gain_db = {gain:.4f}")
    print(f"rejection_db = {gain - gain_db(aliased, 33, amplitude):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
