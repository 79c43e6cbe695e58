"""Known answers of the real-number model against the design values of the architecture."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import run_model  # noqa: E402

FLO = 770e6
IDEAL = dict(gm=8e-3, ro=1e15, ron=1e-3, c_tap=1e-21, c_h=14e-12, c_r=2e-12, c_b=8e-12,
             r_vcm=1e-3, l_vcm=1e-15, c_vcm=1e-6)
# Block figures of model_blocks at tt, with the vcm network fitted
TT = dict(gm=7.5258e-3, ro=26.415e3, ron=341.43, c_tap=113.89e-15, c_h=15.221e-12, c_r=2.2126e-12,
          c_b=8.8406e-12, r_vcm=31.145, l_vcm=19.532e-9, c_vcm=33.464e-12)


def gains(parameters, bins, tmp_path):
    image = run_model.compile_model(parameters, FLO, str(tmp_path))
    result = {}
    for bin_offset in bins:
        h, samples = run_model.run_tones(image, [(bin_offset, 1e-3)], str(tmp_path), f"bin{bin_offset}")
        result[bin_offset] = run_model.gain_db(samples, bin_offset, 1e-3)
    return h, result


def test_ideal_switches_give_the_design_table(tmp_path):
    # Wanted LO/256, alias fs/8 + LO/256 (31.3 dB below), blocker fs/8 + LO/128 (34.7 dB below)
    h, gain = gains(IDEAL, (1, 33, 34), tmp_path)
    assert h == pytest.approx(1.0, abs=1e-6)
    assert gain[1] - gain[33] == pytest.approx(31.3, abs=0.1)
    assert gain[1] - gain[34] == pytest.approx(34.7, abs=0.1)
    # G = 8 gm T / (pi Cr) x 0.3715, the wanted tone's response of -8.6 dB against DC
    formula = 20 * math.log10(8 * 8e-3 / FLO / (math.pi * 2e-12) * 10 ** (-8.6 / 20))
    assert gain[1] == pytest.approx(formula, abs=0.1)


def test_leakage_of_one_percent(tmp_path):
    # h = 0.99 costs about 1.7 dB of gain and leaves 30.7 dB of rejection
    h, gain = gains(dict(IDEAL, c_tap=0.01 * 16e-12), (1, 33), tmp_path)
    _, ideal = gains(IDEAL, (1,), tmp_path)
    assert h == pytest.approx(0.99, abs=1e-6)
    assert ideal[1] - gain[1] == pytest.approx(1.7, abs=0.2)
    assert gain[1] - gain[33] == pytest.approx(30.7, abs=0.15)


def test_output_resistance_leaks_a_quarter_period(tmp_path):
    # T / (4 ro) of 160 fF gives the same h as 160 fF of C_tap
    ro = 1 / FLO / (4 * 160e-15)
    h_ro, by_ro = gains(dict(IDEAL, ro=ro), (1,), tmp_path)
    h_tap, by_tap = gains(dict(IDEAL, c_tap=160e-15), (1,), tmp_path)
    assert h_ro == pytest.approx(h_tap, abs=1e-6)
    assert by_ro[1] == pytest.approx(by_tap[1], abs=0.1)


def test_twice_the_gm_is_six_db(tmp_path):
    _, once = gains(IDEAL, (1,), tmp_path)
    _, twice = gains(dict(IDEAL, gm=16e-3), (1,), tmp_path)
    assert twice[1] - once[1] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_slow_dump_loses_gain(tmp_path):
    # Ron Cr of a whole slot leaves part of each dump behind
    _, fast = gains(IDEAL, (1,), tmp_path)
    _, slow = gains(dict(IDEAL, ron=8 / FLO / 2e-12), (1,), tmp_path)
    assert slow[1] < fast[1] - 0.5


def test_missing_parameter_fails(tmp_path):
    parameters = dict(IDEAL)
    del parameters["c_h"]
    with pytest.raises(run_model.ModelError, match="c_h"):
        run_model.compile_model(parameters, FLO, str(tmp_path))


@pytest.mark.parametrize("value", [0.0, -2e-12, float("nan"), "2p"])
def test_bad_parameter_fails(tmp_path, value):
    with pytest.raises(run_model.ModelError, match="c_r"):
        run_model.compile_model(dict(IDEAL, c_r=value), FLO, str(tmp_path))


def test_short_record_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("# time out\n1e-9 0.1\n2e-9 0.2\n")
    with pytest.raises(run_model.ModelError, match="output samples"):
        run_model.read_samples(str(path))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("# time out\n" + "".join(f"{k}e-9 0.{k}\n" for k in range(12)) + "1e-8 nope\n")
    with pytest.raises(run_model.ModelError, match="not a number"):
        run_model.read_samples(str(path))


@pytest.mark.parametrize("bin_offset, expected", [(1, 1), (2, 2), (33, 1), (34, 2), (7, 1), (4, 4), (8, 0)])
def test_output_bin(bin_offset, expected):
    assert run_model.output_bin(bin_offset) == expected


def test_tone_at_the_lo_reads_the_dc_response(tmp_path):
    # A tone on bin 0 of the record is read in quadrature; the wanted tone is 8.6 dB below DC
    image = run_model.compile_model(IDEAL, FLO, str(tmp_path))
    dc = run_model.response_db(image, 0, 1e-3, str(tmp_path))
    wanted = run_model.response_db(image, 1, 1e-3, str(tmp_path))
    assert dc - wanted == pytest.approx(8.6, abs=0.15)


# vcm network


def vcm_response(tmp_path, frequency, r, l, c):
    """Complex amplitude of v_vcm for a unit cosine of parked current, from the model's own step."""
    image = str(tmp_path / "vcm.vvp")
    compile_command = ["iverilog", "-g2012", "-o", image, "-s", "tb_vcm_network",
                       f"-Ptb_vcm_network.frequency={frequency!r}", f"-Ptb_vcm_network.r_vcm={r!r}",
                       f"-Ptb_vcm_network.l_vcm={l!r}", f"-Ptb_vcm_network.c_vcm={c!r}",
                       "-Ptb_vcm_network.stop=1.6e-07",
                       os.path.join(os.path.dirname(HERE), "model", "mixer_model.sv"),
                       os.path.join(HERE, "cases", "model", "tb_vcm_network.sv")]
    subprocess.run(compile_command, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True)
    rows = np.array([[float(field) for field in line.split()] for line in result.stdout.splitlines()
                     if line and line[0].isdigit()])
    time, value = rows[rows[:, 0] > 80e-9].T
    basis = np.column_stack([np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time)])
    (in_phase, quadrature), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(in_phase, -quadrature)


@pytest.mark.parametrize("r, l, c", [(31.0, 19.5e-9, 33.5e-12), (100.0, 2e-9, 30e-12)])
@pytest.mark.parametrize("frequency", [25e6, 100e6, 400e6, 800e6])
def test_vcm_step_gives_the_network_impedance(tmp_path, frequency, r, l, c):
    # (R + sL) || C by hand, for a network that rings and one that does not
    s = 2j * math.pi * frequency
    expected = 1 / (s * c + 1 / (r + s * l))
    assert vcm_response(tmp_path, frequency, r, l, c) == pytest.approx(expected, rel=2e-3)


def test_tt_network_fills_the_magnitude_notch(tmp_path):
    # The fitted network against the resistor of the same size at IF that the model used to take
    image = run_model.compile_model(TT, FLO, str(tmp_path))
    network = run_model.response_db(image, 41, 1e-3, str(tmp_path), 816)
    (tmp_path / "r").mkdir()
    resistor = run_model.compile_model(dict(TT, r_vcm=30.0, l_vcm=1e-15, c_vcm=31e-12), FLO, str(tmp_path / "r"))
    assert network > run_model.response_db(resistor, 41, 1e-3, str(tmp_path / "r"), 816) + 3


# Settled reads


def test_bin_on_the_record_dc_waits_a_record(tmp_path):
    # A tone at fs/32 reads the filter's start-up on bin 0 of the record, so 560 cycles are not enough
    image = run_model.compile_model(TT, FLO, str(tmp_path))
    _, wanted_cycles = run_model.settled_response_db(image, 1, 1e-3, str(tmp_path))
    gain, cycles = run_model.settled_response_db(image, 8, 1e-3, str(tmp_path))
    assert wanted_cycles == run_model.CYCLES
    assert cycles == run_model.CYCLES + run_model.CYCLES_PER_RECORD
    assert gain == pytest.approx(run_model.response_db(image, 8, 1e-3, str(tmp_path), 4 * 560), abs=0.1)


def test_reading_that_keeps_moving_fails(tmp_path):
    # With ideal parts fs/32 is a null of the four-tap FIR, so each record longer reads it deeper
    image = run_model.compile_model(IDEAL, FLO, str(tmp_path))
    with pytest.raises(run_model.ModelError, match="still moves"):
        run_model.settled_response_db(image, 8, 1e-3, str(tmp_path), longest=run_model.CYCLES + 512)


def test_run_shorter_than_a_record_fails(tmp_path):
    image = run_model.compile_model(IDEAL, FLO, str(tmp_path))
    with pytest.raises(run_model.ModelError, match="no whole record"):
        run_model.run_tones(image, [(1, 1e-3)], str(tmp_path), cycles=100)
