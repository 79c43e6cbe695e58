"""Noise figure estimate: known answers, the gain it is referred to, missing and garbled figures."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure"))

import noise_bench  # noqa: E402
import spice_deck  # noqa: E402

K = 1.380649e-23
FLO = 770e6


def by_hand(factor, gain_db, c_r, c_b, t_sim):
    b = c_b / (4 * c_r + c_b)
    ktc = K * t_sim * ((1 - b) / c_b + (1 - b) ** 2 / (4 * c_r)) / (1 + b * b - 2 * b * math.cos(math.pi / 4))
    ktc /= FLO / 64
    source = 10 ** (gain_db / 10) * K * 290 * 50 * math.pi ** 2 / 4
    return 10 * math.log10(factor + ktc / source)


def test_known_answer():
    # Cr = 2 pF and Cb = 8 pF give b = 1/2: kT/C at out 1.9e-15 V^2/Hz at 290 K
    nf, share = noise_bench.noise_figure(16.0, 11.2, 2e-12, 8e-12, 290.0, FLO)
    assert nf == pytest.approx(by_hand(16.0, 11.2, 2e-12, 8e-12, 290.0), abs=1e-9)
    ktc = K * 290 * (0.5 / 8e-12 + 0.25 / 8e-12) / (1.25 - math.sqrt(0.5)) / (FLO / 64)
    assert ktc == pytest.approx(1.8921e-15, rel=1e-3)
    source = 10 ** 1.12 * K * 290 * 50 * math.pi ** 2 / 4
    assert share == pytest.approx(10 * math.log10(ktc / source), abs=1e-9)


def test_share_follows_the_measured_gain():
    # Two dB less gain refers the same kT/C to two dB less source noise
    _, share_formula = noise_bench.noise_figure(16.0, 13.2, 2e-12, 8e-12, 300.0, FLO)
    nf_measured, share_measured = noise_bench.noise_figure(16.0, 11.2, 2e-12, 8e-12, 300.0, FLO)
    assert share_measured - share_formula == pytest.approx(2.0, abs=1e-9)
    nf_formula, _ = noise_bench.noise_figure(16.0, 13.2, 2e-12, 8e-12, 300.0, FLO)
    assert nf_measured > nf_formula + 0.3


def test_larger_capacitors_sample_less_noise():
    _, small = noise_bench.noise_figure(16.0, 11.2, 2e-12, 8e-12, 300.0, FLO)
    _, large = noise_bench.noise_figure(16.0, 11.2, 2.2e-12, 8.8e-12, 300.0, FLO)
    assert large == pytest.approx(small - 10 * math.log10(1.1), abs=1e-9)


def test_block_run_capacitors_set_b():
    # Cb against four Cr, not the nominal 1/2
    nf = noise_bench.noise_figure(16.0, 11.2, 2.21e-12, 8.84e-12, 300.0, FLO)[0]
    assert nf == pytest.approx(by_hand(16.0, 11.2, 2.21e-12, 8.84e-12, 300.0), abs=1e-9)


@pytest.mark.parametrize("bad", [
    dict(factor=0.9), dict(factor=float("nan")), dict(gain_db=float("inf")), dict(c_r=0.0),
    dict(c_b=-8e-12), dict(t_sim=0.0),
])
def test_bad_inputs_fail(bad):
    values = dict(factor=16.0, gain_db=11.2, c_r=2e-12, c_b=8e-12, t_sim=300.0)
    values.update(bad)
    with pytest.raises(spice_deck.BenchError):
        noise_bench.noise_figure(values["factor"], values["gain_db"], values["c_r"], values["c_b"],
                                 values["t_sim"], FLO)


def test_missing_figure_fails():
    with pytest.raises(spice_deck.BenchError, match="printed no factor_gm"):
        noise_bench.figure(spice_deck.parse_figures("gm_ms = 7.5\nt_sim = 300\n"), "factor_gm", "noise.sp")


def test_garbled_figure_fails():
    with pytest.raises(spice_deck.BenchError, match="not a number"):
        spice_deck.parse_figures("factor_gm = 1.6e1x\n")


def test_nan_figure_fails():
    with pytest.raises(spice_deck.BenchError, match="not finite"):
        noise_bench.figure({"factor_gm": float("nan")}, "factor_gm", "noise.sp")


def test_command_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert noise_bench.main([]) == 1
    assert "is not set" in capsys.readouterr().err
