import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import coherent_fft as fft  # noqa: E402

FLO = 770e6
PERIOD = 1 / FLO
UNIT = FLO / 512
STEP = 50e-12
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "measure", "coherent_fft.py")

# Small-signal gains of the synthetic mixer, out against the available voltage, by bin
GAINS = {1: 2.0, 3: 1.6, 5: 1.1, 7: 0.3}

# Read instants of the deck's runs: the small run settles for 8 reads, the large ones for 16
SMALL_READS = 25
LARGE_READS = 33


def available(dbm):
    return math.sqrt(100 * 10 ** ((dbm - 30) / 10))


def ramp_pulse(time, starts, width, edge=20e-12, high=1.8):
    value = np.zeros_like(time)
    for start in starts:
        value = np.maximum(value, high * np.clip((time - start) / edge, 0, 1) * np.clip((start + width - time) / edge + 1, 0, 1))
    return value


def write_record(path, tones, outputs, reads=LARGE_READS, flo_hz=FLO):
    """A record as the deck writes it.

    emf holds each of `tones` (offset from the LO in units of LO/512, to its
    available voltage), and at each read out holds the sum of `outputs`
    (frequency in Hz, to amplitude and phase) at that instant, so a product
    near 2 LO folds into the record as it would behind the sampler.
    """
    t0 = 40 * PERIOD
    time = np.arange(0, t0 + reads * 32 * PERIOD + 10 * PERIOD, STEP)
    instants = t0 + 32 * PERIOD * np.arange(reads)
    levels = 0.35 + sum(a * np.cos(2 * np.pi * f * instants + phase) for f, (a, phase) in outputs.items())
    index = np.searchsorted(instants + 4 * PERIOD, time, side="right")
    wave = {
        "time": time,
        "out": levels[np.clip(index, 0, reads - 1)],
        "emf": sum(2 * volts * np.sin(2 * np.pi * (FLO + k * UNIT) * time + 0.4) for k, volts in tones.items()),
        "ia0": ramp_pulse(time, instants[0::2], 8 * PERIOD),
        "ib0": ramp_pulse(time, instants[1::2], 8 * PERIOD),
        "flo_hz": np.full_like(time, flo_hz),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(wave) + "\n")
        np.savetxt(handle, np.column_stack(list(wave.values())), fmt="%.9e")


def write_small(directory, dbm=-50):
    volts = available(dbm)
    write_record(os.path.join(directory, "linearity_small.txt"), {k: volts for k in GAINS},
                 {FLO + k * UNIT: (gain * volts, 0.3 * k) for k, gain in GAINS.items()}, reads=SMALL_READS)


def two_tone_outputs(volts, im3_dbc, im2_volts, low=3, high=5, upper_dbc=None):
    """Fundamentals, both third-order products and every second-order product of tones on `low`, `high`."""
    fa, fb = FLO + low * UNIT, FLO + high * UNIT
    upper_dbc = im3_dbc if upper_dbc is None else upper_dbc
    gain = lambda k: GAINS.get(k, 1.0)  # noqa: E731
    return {
        fa: (gain(low) * volts, 0.1),
        fb: (gain(high) * volts, 0.7),
        2 * fa - fb: (gain(2 * low - high) * volts * 10 ** (-im3_dbc / 20), 1.3),
        2 * fb - fa: (gain(2 * high - low) * volts * 10 ** (-upper_dbc / 20), 2.1),
        fb - fa: (im2_volts, 0.5),
        fa + fb: (im2_volts, 1.9),
        2 * fa: (0.5 * im2_volts, 2.6),
        2 * fb: (0.5 * im2_volts, 0.2),
    }


def write_level(directory, name, dbm, im3_dbc, im2_volts, **placement):
    volts = available(dbm)
    low, high = placement.get("low", 3), placement.get("high", 5)
    write_record(os.path.join(directory, name), {low: volts, high: volts},
                 two_tone_outputs(volts, im3_dbc, im2_volts, **placement))


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


# Known answers

@pytest.mark.parametrize("im2_volts", [0.0, 2e-3])
def test_products_are_read_apart_from_the_second_order(tmp_path, im2_volts):
    # -20 and -26 dBm a tone, 34 and 46 dBc: a slope of 3 and an intercept of -3 dBm
    write_small(tmp_path)
    write_level(tmp_path, "linearity_high.txt", -20, 34, im2_volts)
    write_level(tmp_path, "linearity_low.txt", -26, 46, im2_volts)
    figures = fft.linearity(str(tmp_path))
    assert figures["pin_high_dbm"] == pytest.approx(-20, abs=0.01)
    assert figures["pin_low_dbm"] == pytest.approx(-26, abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(34, abs=0.01)
    assert figures["im3_low_dbc"] == pytest.approx(46, abs=0.01)
    assert figures["im3_upper_high_dbc"] == pytest.approx(34, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.005)
    assert figures["iip3_dbm"] == pytest.approx(-3, abs=0.01)
    assert figures["im2_high_uv"] == pytest.approx(im2_volts * 1e6, abs=0.01)


@pytest.mark.parametrize("phase", [0.0, math.pi])
def test_old_placement_reads_the_difference_product_with_the_third_order(tmp_path, phase):
    # Tones on bins 2 and 3 of the 8-read record (4 and 6 units of LO/512): fb - fa and 2 fa - fb
    # both fall on bin 1, so the bin reads their sum, here 1.9 dB high or 2.5 dB low
    volts = available(-20)
    im3 = volts * 10 ** (-34 / 20)
    outputs = two_tone_outputs(volts, 34, 0.0, low=4, high=6)
    fa, fb = FLO + 4 * UNIT, FLO + 6 * UNIT
    outputs[2 * fa - fb] = (im3, 0.0)
    outputs[fb - fa] = (0.25 * im3, phase)
    write_record(tmp_path / "old.txt", {4: volts, 6: volts}, outputs, reads=17)
    samples = fft.read_run(str(tmp_path / "old.txt"))[3]
    error = 20 * math.log10(fft.bin_amplitude(samples, 1) / im3)
    assert abs(error) > 1.5

    outputs = two_tone_outputs(volts, 34, 0.0)
    outputs[2 * (FLO + 3 * UNIT) - (FLO + 5 * UNIT)] = (im3, 0.0)
    outputs[2 * UNIT] = (0.25 * im3, phase)
    write_record(tmp_path / "new.txt", {3: volts, 5: volts}, outputs)
    samples = fft.read_run(str(tmp_path / "new.txt"), 16, 16)[3]
    assert fft.bin_amplitude(samples, 1) == pytest.approx(im3, rel=1e-6)


@pytest.mark.parametrize("slope", [2.5, 3.0, 3.4])
def test_known_slope(tmp_path, slope):
    write_small(tmp_path)
    write_level(tmp_path, "linearity_high.txt", -20, 34, 1e-3)
    write_level(tmp_path, "linearity_low.txt", -26, 34 + (slope - 1) * 6, 1e-3)
    figures = fft.linearity(str(tmp_path))
    assert figures["im3_slope"] == pytest.approx(slope, abs=0.005)
    assert figures["iip3_dbm"] == pytest.approx(-20 + 34 / 2, abs=0.01)


def test_upper_product_is_referred_by_its_own_gain(tmp_path):
    write_small(tmp_path)
    write_level(tmp_path, "linearity_high.txt", -20, 34, 1e-3, upper_dbc=30)
    write_level(tmp_path, "linearity_low.txt", -26, 46, 1e-3, upper_dbc=42)
    figures = fft.linearity(str(tmp_path))
    assert figures["im3_upper_high_dbc"] == pytest.approx(30, abs=0.01)
    assert figures["im3_upper_low_dbc"] == pytest.approx(42, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-3, abs=0.01)


def test_sixteen_reads_at_the_deck_rate(tmp_path):
    volts = available(-50)
    write_record(tmp_path / "run.txt", {1: volts}, {FLO + UNIT: (0.5 * volts, 0.0)}, reads=SMALL_READS)
    gain, flo = fft.run_gain(str(tmp_path / "run.txt"), 1 / 512, k=1, reads=16)
    assert gain == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert flo == pytest.approx(FLO, rel=1e-4)


def test_script_prints_the_figures(tmp_path):
    write_small(tmp_path)
    write_level(tmp_path, "linearity_high.txt", -20, 34, 1e-3)
    write_level(tmp_path, "linearity_low.txt", -26, 46, 1e-3)
    result = run_script("linearity", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["im3_slope"]) == pytest.approx(3, abs=0.005)
    assert float(figures["iip3_dbm"]) == pytest.approx(-3, abs=0.01)


# Inputs that must fail

def test_missing_record_fails(tmp_path):
    write_small(tmp_path)
    write_level(tmp_path, "linearity_high.txt", -20, 34, 1e-3)
    result = run_script("linearity", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "linearity_low.txt: no such file" in result.stderr


def test_garbled_record_fails(tmp_path):
    write_small(tmp_path)
    write_level(tmp_path, "linearity_high.txt", -20, 34, 1e-3)
    write_level(tmp_path, "linearity_low.txt", -26, 46, 1e-3)
    lines = open(tmp_path / "linearity_low.txt").read().splitlines()
    fields = lines[500].split()
    lines[500] = " ".join([fields[0], "garbled"] + fields[2:])
    (tmp_path / "linearity_low.txt").write_text("\n".join(lines) + "\n")
    result = run_script("linearity", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_record_without_the_deck_rate_fails(tmp_path):
    write_small(tmp_path)
    write_level(tmp_path, "linearity_high.txt", -20, 34, 1e-3)
    write_level(tmp_path, "linearity_low.txt", -26, 46, 1e-3)
    lines = open(tmp_path / "linearity_high.txt").read().splitlines()
    (tmp_path / "linearity_high.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(fft.ReadoutError, match="no column 'flo_hz'"):
        fft.linearity(str(tmp_path))


@pytest.mark.parametrize("reads", [17, 25, 32])
def test_large_record_too_short_fails(tmp_path, reads):
    # 17 reads is what the 8-read stop time gives, 25 the small run's: each has the 16 reads of a
    # record, but it would open on the settling
    write_small(tmp_path)
    volts = available(-20)
    write_record(tmp_path / "linearity_high.txt", {3: volts, 5: volts}, two_tone_outputs(volts, 34, 1e-3), reads=reads)
    write_level(tmp_path, "linearity_low.txt", -26, 46, 1e-3)
    with pytest.raises(fft.ReadoutError, match=f"linearity_high.txt: only {reads} read instants, need 33"):
        fft.linearity(str(tmp_path))


@pytest.mark.parametrize("reads", [16, 24])
def test_small_record_too_short_fails(tmp_path, reads):
    volts = available(-50)
    write_record(tmp_path / "linearity_small.txt", {k: volts for k in GAINS},
                 {FLO + k * UNIT: (gain * volts, 0.0) for k, gain in GAINS.items()}, reads=reads)
    write_level(tmp_path, "linearity_high.txt", -20, 34, 1e-3)
    write_level(tmp_path, "linearity_low.txt", -26, 46, 1e-3)
    with pytest.raises(fft.ReadoutError, match=f"linearity_small.txt: only {reads} read instants, need 25"):
        fft.linearity(str(tmp_path))


def test_record_at_another_rate_fails(tmp_path):
    write_small(tmp_path)
    volts = available(-20)
    write_record(tmp_path / "linearity_high.txt", {3: volts, 5: volts}, two_tone_outputs(volts, 34, 1e-3),
                 flo_hz=FLO * 1.0015)
    write_level(tmp_path, "linearity_low.txt", -26, 46, 1e-3)
    with pytest.raises(fft.ReadoutError, match="the deck ran at"):
        fft.linearity(str(tmp_path))


def test_tones_of_the_old_deck_fail(tmp_path):
    write_small(tmp_path)
    write_level(tmp_path, "linearity_high.txt", -20, 34, 1e-3, low=4, high=6)
    write_level(tmp_path, "linearity_low.txt", -26, 46, 1e-3)
    with pytest.raises(fft.ReadoutError, match="the source holds more than the tones"):
        fft.linearity(str(tmp_path))


def test_unequal_tones_fail(tmp_path):
    write_small(tmp_path)
    write_level(tmp_path, "linearity_high.txt", -20, 34, 1e-3)
    volts = available(-26)
    write_record(tmp_path / "linearity_low.txt", {3: volts, 5: 1.05 * volts}, two_tone_outputs(volts, 46, 1e-3))
    with pytest.raises(fft.ReadoutError, match="the two tones differ by"):
        fft.linearity(str(tmp_path))


@pytest.mark.parametrize("first, second", [(-20, -26), (-26, -20), (-20, -21)])
def test_levels_must_be_high_then_low(tmp_path, first, second):
    write_small(tmp_path)
    write_level(tmp_path, "linearity_high.txt", first, 34, 1e-3)
    write_level(tmp_path, "linearity_low.txt", second, 46, 1e-3)
    if first - second >= 3:
        assert fft.linearity(str(tmp_path))["pin_high_dbm"] == pytest.approx(first, abs=0.01)
    else:
        with pytest.raises(fft.ReadoutError, match="too little for a slope"):
            fft.linearity(str(tmp_path))
