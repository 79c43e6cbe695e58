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
STEP = 20e-12
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "measure", "coherent_fft.py")


def ramp_pulse(time, starts, width, edge=20e-12, high=1.8):
    value = np.zeros_like(time)
    for start in starts:
        value = np.maximum(value, high * np.clip((time - start) / edge, 0, 1) * np.clip((start + width - time) / edge + 1, 0, 1))
    return value


def synthetic_run(amplitude, phase, emf, offset=1 / 256, reads=16, gap=20e-12, delay=0.0, bins=None, tones=None):
    """A run whose out holds s[n] = 0.35 + A cos(2 pi n / 8 + phase) at read n, changing at mid-slot."""
    bins = bins or {1: amplitude}
    tones = tones or {offset: emf}
    t0 = 40 * PERIOD
    time = np.arange(0, t0 + reads * 32 * PERIOD + 10 * PERIOD, STEP)
    instants = t0 + 32 * PERIOD * np.arange(reads) + delay
    ia0 = ramp_pulse(time, instants[0::2], 8 * PERIOD)
    ib0 = ramp_pulse(time, instants[1::2], 8 * PERIOD)
    levels = 0.35 + sum(a * np.cos(2 * np.pi * k * np.arange(reads + 1) / 8 + phase) for k, a in bins.items())
    # out moves to the next level half a slot after each read
    index = np.searchsorted(instants + 4 * PERIOD, time, side="right")
    out = levels[np.clip(index, 0, reads)]
    emf_wave = sum(e * np.sin(2 * np.pi * FLO * (1 + f) * time + 0.4) for f, e in tones.items())
    lo = 1.8 * ((time % PERIOD) < PERIOD / 2 - gap / 2)
    lob = 1.8 * (((time + PERIOD / 2) % PERIOD) < PERIOD / 2 - gap / 2)
    wave = {"time": time, "out": out, "emf": emf_wave, "ia0": ia0, "ib0": ib0, "lo": lo, "lob": lob}
    wave["flo_hz"] = np.full_like(time, FLO)
    for k in range(4):
        wave[f"sa{k}"] = ramp_pulse(time, instants[0::2] + (8 * k + 0.7) * PERIOD, 8 * PERIOD)
        wave[f"sb{k}"] = ramp_pulse(time, instants[1::2] + (8 * k + 0.7) * PERIOD, 8 * PERIOD)
    return wave, levels


def clock_wave(time, period, edge=50e-12, high=1.8, delay=0.0):
    """A 50% square wave with linear edges, rising at delay + k period."""
    phase = (time - delay) % period
    return high * np.clip(np.minimum(phase / edge, (0.5 * period + edge - phase) / edge), 0, 1)


def whole_circuit(wave, vcm=0.355, lo_cap=30e-15, clk_cap=20e-15):
    """Add the whole circuit's vcm and the lo_in and clk8 sources, each into a plain capacitance."""
    time = wave["time"]
    wave["vcm"] = vcm + 0.002 * np.sin(2 * np.pi * FLO * time)
    for name, period, cap in (("lo", PERIOD, lo_cap), ("clk", 8 * PERIOD, clk_cap)):
        wave[f"{name}_source"] = clock_wave(time, period, delay=0.3 * PERIOD)
        wave[f"{name}_current"] = -cap * np.gradient(wave[f"{name}_source"], time)
    return wave


def write(path, wave):
    names = list(wave)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([wave[name] for name in names]), fmt="%.9e")


def test_record_takes_the_rising_edges():
    wave, levels = synthetic_run(0.01, 0.3, 0.01)
    instants = fft.read_instants(wave["time"], wave["ia0"], wave["ib0"], 0.9)
    samples = fft.record(wave["time"], wave["out"], instants)
    # at read n the output still holds level n, so a falling-edge read would be one level late
    assert np.allclose(samples, levels[8:16], atol=1e-9)
    falling = np.sort(np.concatenate([fft.crossings(wave["time"], wave["ia0"], 0.9, False),
                                      fft.crossings(wave["time"], wave["ib0"], 0.9, False)]))
    assert not np.allclose(fft.record(wave["time"], wave["out"], falling), levels[8:16], atol=1e-6)


def test_lo_frequency_from_reads():
    wave, _ = synthetic_run(0.01, 0.0, 0.01)
    instants = fft.read_instants(wave["time"], wave["ia0"], wave["ib0"], 0.9)
    assert fft.lo_frequency(instants) == pytest.approx(FLO, rel=1e-4)


def test_bin_amplitude_known_answer():
    samples = 0.2 + 0.004 * np.cos(2 * np.pi * np.arange(8) / 8 + 1.1) + 0.001 * np.cos(2 * np.pi * 2 * np.arange(8) / 8)
    assert fft.bin_amplitude(samples, 1) == pytest.approx(0.004, rel=1e-9)
    assert fft.bin_amplitude(samples, 2) == pytest.approx(0.001, rel=1e-9)
    assert fft.bin_amplitude(samples, 0) == pytest.approx(0.2, rel=1e-9)


def test_gain_known_answer(tmp_path):
    # 8 mV at out against an 8 mV open-circuit source (4 mV available) is +6.02 dB
    wave, _ = synthetic_run(0.008, 0.7, 0.008)
    write(tmp_path / "run.txt", wave)
    gain, flo = fft.run_gain(str(tmp_path / "run.txt"), 1 / 256)
    assert gain == pytest.approx(20 * math.log10(2), abs=0.01)
    assert flo == pytest.approx(FLO, rel=1e-4)


def test_source_fit_uses_the_tone_frequency():
    time = np.arange(0, 200e-9, STEP)
    wave = 0.01 * np.sin(2 * np.pi * FLO * (1 + 1 / 256) * time) + 0.05 * np.sin(2 * np.pi * FLO * (1 + 1 / 8) * time)
    assert fft.tone_amplitude(time, wave, FLO * (1 + 1 / 256), 20e-9, 190e-9) == pytest.approx(0.01, rel=0.02)


@pytest.mark.parametrize("small, other", [(0.008, 0.004), (0.004, 0.008)])
def test_drops_are_small_less_tested(tmp_path, small, other):
    # the whole circuit's gain differs from the core's, and the drops take the core's alone
    wave, _ = synthetic_run(0.5 * small, 0.0, 0.008)
    write(tmp_path / "tones_small.txt", whole_circuit(wave))
    wave, _ = synthetic_run(small, 0.0, 0.008)
    write(tmp_path / "tones_core_small.txt", wave)
    wave, _ = synthetic_run(other, 0.0, 0.008)
    write(tmp_path / "tones_large.txt", wave)
    write(tmp_path / "tones_blocked.txt", wave)
    figures = fft.tones(str(tmp_path))
    expected = 20 * math.log10(small / other)
    assert figures["gain_db"] == pytest.approx(figures["gain_core_db"] - 20 * math.log10(2), abs=0.01)
    assert figures["drop_large_db"] == pytest.approx(expected, abs=0.01)
    assert figures["drop_blocked_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("wanted, aliased", [(0.008, 0.0004), (0.0004, 0.008)])
def test_rejection_is_wanted_less_alias(tmp_path, wanted, aliased):
    wave, _ = synthetic_run(wanted, 0.0, 0.02)
    write(tmp_path / "alias_wanted.txt", wave)
    wave, _ = synthetic_run(aliased, 0.0, 0.02, offset=1 / 8 + 1 / 256)
    write(tmp_path / "alias_tone.txt", wave)
    assert fft.alias(str(tmp_path))["rejection_db"] == pytest.approx(20 * math.log10(wanted / aliased), abs=0.01)


@pytest.mark.parametrize("wanted, aliased", [(0.05, 0.0015), (0.0015, 0.05)])
def test_bank_rejection_needs_no_source_column(tmp_path, wanted, aliased):
    wave, _ = synthetic_run(wanted, 0.0, 0.0)
    del wave["emf"]
    write(tmp_path / "bank_wanted.txt", wave)
    wave, _ = synthetic_run(aliased, 0.5, 0.0, offset=1 / 8 + 1 / 256)
    del wave["emf"]
    write(tmp_path / "bank_alias.txt", wave)
    figures = fft.bank(str(tmp_path))
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(wanted / aliased), abs=0.01)
    assert figures["wanted_mv"] == pytest.approx(wanted * 1e3, rel=1e-3)


def square(time, high_from, high_to):
    phase = time % PERIOD
    return 1.8 * ((phase >= high_from) & (phase < high_to))


@pytest.mark.parametrize("first, second", [(20e-12, 40e-12), (40e-12, 20e-12)])
def test_lo_gap_takes_the_smaller_gap(first, second):
    time = np.arange(0, 20 * PERIOD, 1e-12)
    lo = square(time, 0.0, PERIOD / 2)
    lob = square(time, PERIOD / 2 + first, PERIOD - second)
    assert fft.lo_gap(time, lo, lob, 0.8) == pytest.approx(min(first, second), abs=2e-12)


def test_lo_overlap_is_negative():
    time = np.arange(0, 20 * PERIOD, 1e-12)
    lo = square(time, 0.0, PERIOD / 2 + 15e-12)
    lob = square(time, PERIOD / 2, PERIOD - 30e-12)
    assert fft.lo_gap(time, lo, lob, 0.8) == pytest.approx(-15e-12, abs=2e-12)


@pytest.mark.parametrize("early, late", [(0.6, 0.8), (0.8, 0.6)])
def test_sint_edge_span_in_both_orders(early, late):
    time = np.arange(0, 40 * PERIOD, 1e-12)
    lo = square(time, 0.0, PERIOD / 2)
    first = 1.8 * (time > (10 + early) * PERIOD)
    second = 1.8 * (time > (20 + late) * PERIOD)
    span = fft.sint_edge_span(time, lo, [first, second], 0.9)
    assert span == pytest.approx((min(early, late), max(early, late)), abs=0.01)


def test_tones_prints_the_lo_rate(tmp_path):
    wave, _ = synthetic_run(0.008, 0.0, 0.008)
    for name in ("tones_core_small.txt", "tones_large.txt", "tones_blocked.txt"):
        write(tmp_path / name, wave)
    write(tmp_path / "tones_small.txt", whole_circuit(wave))
    result = run_script("tones", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["flo_mhz"]) == pytest.approx(FLO / 1e6, rel=1e-4)


def test_record_read_at_half_the_rate_fails(tmp_path):
    # reads every 64 LO cycles look like a 385 MHz LO with an evenly spaced record
    wave, _ = synthetic_run(0.008, 0.0, 0.008, reads=24)
    wave["ib0"] = np.zeros_like(wave["time"])
    write(tmp_path / "alias_wanted.txt", wave)
    write(tmp_path / "alias_tone.txt", wave)
    result = run_script("alias", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "the deck ran at 770.000 MHz" in result.stderr


@pytest.mark.parametrize("deck_flo", [470e6, 770e6 * 1.0015, 770e6 * 0.9985])
def test_record_at_another_rate_than_the_deck_fails(tmp_path, deck_flo):
    wave, _ = synthetic_run(0.008, 0.0, 0.008)
    wave["flo_hz"] = np.full_like(wave["time"], deck_flo)
    write(tmp_path / "run.txt", wave)
    with pytest.raises(fft.ReadoutError, match="the deck ran at"):
        fft.run_gain(str(tmp_path / "run.txt"), 1 / 256)


@pytest.mark.parametrize("deck_flo", [770e6 * 1.0005, 770e6 * 0.9995])
def test_record_within_the_tolerance_passes(tmp_path, deck_flo):
    wave, _ = synthetic_run(0.008, 0.0, 0.008)
    wave["flo_hz"] = np.full_like(wave["time"], deck_flo)
    write(tmp_path / "run.txt", wave)
    assert fft.run_gain(str(tmp_path / "run.txt"), 1 / 256)[1] == pytest.approx(FLO, rel=1e-4)


def test_record_without_the_deck_rate_fails(tmp_path):
    wave, _ = synthetic_run(0.008, 0.0, 0.008)
    del wave["flo_hz"]
    write(tmp_path / "run.txt", wave)
    with pytest.raises(fft.ReadoutError, match="no column 'flo_hz'"):
        fft.run_gain(str(tmp_path / "run.txt"), 1 / 256)


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_missing_input_fails(tmp_path):
    result = run_script("tones", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_input_fails(tmp_path):
    wave, _ = synthetic_run(0.008, 0.0, 0.008)
    write(tmp_path / "alias_wanted.txt", wave)
    with open(tmp_path / "alias_tone.txt", "w") as handle:
        handle.write("time out emf ia0 ib0\n0 0.35 0 0 0\n1e-12 0.35 nonsense 0 0\n")
    result = run_script("alias", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_short_record_fails(tmp_path):
    wave, _ = synthetic_run(0.008, 0.0, 0.008, reads=6)
    write(tmp_path / "alias_wanted.txt", wave)
    write(tmp_path / "alias_tone.txt", wave)
    result = run_script("alias", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "read instants" in result.stderr


def test_missing_column_fails(tmp_path):
    wave, _ = synthetic_run(0.008, 0.0, 0.008)
    del wave["emf"]
    write(tmp_path / "alias_wanted.txt", wave)
    write(tmp_path / "alias_tone.txt", wave)
    result = run_script("alias", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "no column" in result.stderr

