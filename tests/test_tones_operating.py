"""Operating figures of the whole-circuit tones record: the DC level of out and the load of lo_in and clk8."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import coherent_fft as fft  # noqa: E402
from test_coherent_fft import FLO, PERIOD, clock_wave, run_script, synthetic_run, whole_circuit, write  # noqa: E402


def driven_through(resistance, capacitance, period, edge, step=1e-12, cycles=12, high=1.8):
    """A square-wave source into a capacitor through a resistor, integrated exactly step by step."""
    time = np.arange(0, cycles * period, step)
    source = clock_wave(time, period, edge=edge, high=high, delay=0.25 * period)
    node = np.zeros_like(source)
    decay = np.exp(-step / (resistance * capacitance))
    for k in range(1, len(time)):
        average = 0.5 * (source[k] + source[k - 1])
        node[k] = average + (node[k - 1] - average) * decay
    return time, source, -(source - node) / resistance


@pytest.mark.parametrize("edge", [5e-12, 50e-12, 200e-12])
def test_capacitance_through_50_ohm_at_any_edge(edge):
    time, source, current = driven_through(50, 40e-15, PERIOD, edge)
    assert fft.switched_capacitance(time, source, current, 0, time[-1]) == pytest.approx(40e-15, rel=0.01)


def test_energy_per_cycle_reads_low_with_slow_edges():
    # the reason the read-out counts charge: with 50 ps edges on 2 ps of RC the source gets its energy back
    time, source, current = driven_through(50, 40e-15, PERIOD, 50e-12)
    cycles = time[-1] / PERIOD
    energy = -fft.time_mean(time, source * current, 0, time[-1]) * time[-1] / cycles
    assert energy / 1.8 ** 2 < 0.2 * 40e-15


def test_miller_charge_counts():
    # 10 fF to an output that swings the other way takes 2 x 10 fF of charge on every edge
    time = np.arange(0, 10 * PERIOD, 2e-12)
    source = clock_wave(time, PERIOD, delay=0.25 * PERIOD)
    output = 1.8 - source
    current = -(20e-15 * np.gradient(source, time) + 10e-15 * np.gradient(source - output, time))
    assert fft.switched_capacitance(time, source, current, 0, time[-1]) == pytest.approx(40e-15, rel=0.01)


def test_counts_only_cycles_inside_the_record():
    # a load that doubles halfway: the record over the second half reads the larger one
    time = np.arange(0, 20 * PERIOD, 2e-12)
    source = clock_wave(time, PERIOD, delay=0.25 * PERIOD)
    load = np.where(time < 10 * PERIOD, 20e-15, 40e-15)
    current = -load * np.gradient(source, time)
    assert fft.switched_capacitance(time, source, current, 10 * PERIOD, time[-1]) == pytest.approx(40e-15, rel=0.01)
    assert fft.switched_capacitance(time, source, current, 0, 10 * PERIOD) == pytest.approx(20e-15, rel=0.01)


def test_source_that_takes_charge_back_fails():
    time, source, current = driven_through(50, 40e-15, PERIOD, 50e-12)
    with pytest.raises(fft.ReadoutError, match="charges no capacitance"):
        fft.switched_capacitance(time, source, -current, 0, time[-1])


def test_source_that_does_not_switch_fails():
    time = np.arange(0, 10 * PERIOD, 2e-12)
    with pytest.raises(fft.ReadoutError, match="does not switch"):
        fft.switched_capacitance(time, np.full_like(time, 1.8), np.zeros_like(time), 0, time[-1])


def test_record_shorter_than_a_cycle_fails():
    time, source, current = driven_through(50, 40e-15, PERIOD, 50e-12)
    with pytest.raises(fft.ReadoutError, match="no whole source cycle"):
        fft.switched_capacitance(time, source, current, 3 * PERIOD, 3.8 * PERIOD)


def test_time_mean_known_answer():
    time = np.arange(0, 40e-9, 7e-12)
    value = 0.35 + 0.05 * np.sin(2 * np.pi * 1e9 * time)
    assert fft.time_mean(time, value, 3.3e-9, 23.3e-9) == pytest.approx(0.35, abs=1e-6)
    assert fft.time_mean(time, np.where(time < 10e-9, 0.3, 0.4), 5e-9, 15e-9) == pytest.approx(0.35, abs=1e-3)


def test_time_mean_outside_the_waveform_fails():
    time = np.arange(0, 40e-9, 7e-12)
    with pytest.raises(fft.ReadoutError, match="outside"):
        fft.time_mean(time, np.zeros_like(time), 30e-9, 50e-9)


@pytest.mark.parametrize("vcm, offset_mv", [(0.355, -5.0), (0.342, 8.0)])
def test_offset_of_out_from_vcm(tmp_path, vcm, offset_mv):
    # out holds 0.35 V plus a tone that the record's eight reads take over exactly one period
    wave, _ = synthetic_run(0.008, 0.4, 0.008)
    whole_circuit(wave, vcm=vcm)
    instants = fft.read_instants(wave["time"], wave["ia0"], wave["ib0"], 0.9)
    samples = fft.record(wave["time"], wave["out"], instants)
    figures = fft.operating_figures(wave, instants, samples, "tones_small.txt")
    assert figures["out_dc_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["vcm_v"] == pytest.approx(vcm, abs=1e-5)
    assert figures["out_offset_mv"] == pytest.approx(offset_mv, abs=0.01)


def test_tones_prints_the_operating_figures(tmp_path):
    wave, _ = synthetic_run(0.008, 0.0, 0.008)
    for name in ("tones_core_small.txt", "tones_large.txt", "tones_blocked.txt"):
        write(tmp_path / name, wave)
    write(tmp_path / "tones_small.txt", whole_circuit(wave, vcm=0.355, lo_cap=30e-15, clk_cap=20e-15))
    result = run_script("tones", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["out_offset_mv"] == pytest.approx(-5.0, abs=0.01)
    assert figures["lo_in_cap_ff"] == pytest.approx(30.0, rel=0.01)
    assert figures["clk8_cap_ff"] == pytest.approx(20.0, rel=0.01)


@pytest.mark.parametrize("missing", ["vcm", "lo_current", "clk_source"])
def test_record_without_an_operating_column_fails(tmp_path, missing):
    wave, _ = synthetic_run(0.008, 0.0, 0.008)
    for name in ("tones_core_small.txt", "tones_large.txt", "tones_blocked.txt"):
        write(tmp_path / name, wave)
    whole_circuit(wave)
    del wave[missing]
    write(tmp_path / "tones_small.txt", wave)
    result = run_script("tones", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert f"no column '{missing}'" in result.stderr


def test_record_with_a_garbled_current_fails(tmp_path):
    wave, _ = synthetic_run(0.008, 0.0, 0.008)
    for name in ("tones_core_small.txt", "tones_large.txt", "tones_blocked.txt"):
        write(tmp_path / name, wave)
    write(tmp_path / "tones_small.txt", whole_circuit(wave))
    lines = (tmp_path / "tones_small.txt").read_text().splitlines()
    fields = lines[100].split()
    fields[-2] = "nan?"
    lines[100] = " ".join(fields)
    (tmp_path / "tones_small.txt").write_text("\n".join(lines) + "\n")
    result = run_script("tones", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "not a number" in result.stderr
