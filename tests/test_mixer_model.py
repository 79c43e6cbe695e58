"""Known answers of the real-number model against the design values of the architecture."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import run_model  # noqa: E402

FLO = 770e6
IDEAL = dict(gm=8e-3, ro=1e15, ron=1e-3, c_tap=1e-21, c_h=14e-12, c_r=2e-12, c_b=8e-12,
             r_vcm=1e-3, c_vcm=1e-6)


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
