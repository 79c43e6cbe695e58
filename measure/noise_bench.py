#!/usr/bin/env python3
"""Noise bench: a noise figure estimate from .noise and the sampled kT/C, against the measured gain."""

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import coherent_fft  # noqa: E402
import model_bench  # noqa: E402
from spice_deck import BenchError, deck, ngspice, parse_figures, run_bench_deck, signoff_environment  # noqa: E402

BOLTZMANN = 1.380649e-23
T_REF = 290.0
R_SOURCE = 50.0
READS_PER_LO = 1 / 32
IF_ANGLE = math.pi / 4


def figure(figures, name, source):
    value = figures.get(name)
    if value is None:
        raise BenchError(f"{source} printed no {name}")
    if not math.isfinite(value):
        raise BenchError(f"{source}: {name} is not finite")
    return value


def source_noise_at_out(gain_db):
    """Spot density (V^2/Hz) at out of the 50 ohm source at 290 K, at the wanted IF.

    The available voltage of the source's noise is kTR per hertz. Both sidebands of the LO and of each
    odd harmonic of the 50% window fold onto the IF, the n-th at 1/n of the fundamental's gain, so the
    sum over odd n of 2/n^2 gives pi^2/4 times one sideband at the measured gain.
    """
    gain = 10 ** (gain_db / 20)
    return gain ** 2 * BOLTZMANN * T_REF * R_SOURCE * math.pi ** 2 / 4


def sampled_ktc_at_out(c_r, c_b, t_sim, flo):
    """Spot density (V^2/Hz) at out of the kT/C that the dumps sample, at the wanted IF.

    Each dump adds kT (1 - b) / Cb from sharing four Cr with Cb, and passes (1 - b) of the mean of the
    four Cr, each with at most kT/Cr from its reset and its S_int opening. Cb keeps b of the last
    sample, so both pass 1 / (1 - b z^-1) at z = exp(j pi/4), the wanted IF, and spread over the output
    band of fs/64.
    """
    b = c_b / (4 * c_r + c_b)
    per_dump = BOLTZMANN * t_sim * ((1 - b) / c_b + (1 - b) ** 2 / (4 * c_r))
    memory = 1 / (1 + b ** 2 - 2 * b * math.cos(IF_ANGLE))
    return per_dump * memory / (flo * READS_PER_LO / 2)


def noise_figure(factor_gm, gain_db, c_r, c_b, t_sim, flo):
    """Noise figure (dB) and the kT/C share against the source (dB)."""
    for name, value in (("factor_gm", factor_gm), ("c_r", c_r), ("c_b", c_b), ("t_sim", t_sim), ("flo", flo)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} = {value:g} is not a positive number")
    if factor_gm < 1:
        raise BenchError(f"the transconductor's noise factor {factor_gm:g} is below 1")
    if not math.isfinite(gain_db):
        raise BenchError("the measured gain is not finite")
    share = sampled_ktc_at_out(c_r, c_b, t_sim, flo) / source_noise_at_out(gain_db)
    return 10 * math.log10(factor_gm + share), 10 * math.log10(share)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flo", type=float, default=770e6)
    args = parser.parse_args(argv)
    try:
        directory, header, netlist = signoff_environment()

        # Cr and Cb of the drawn bank, from the model's block run
        _, blocks = model_bench.block_figures(directory, header, netlist, args.flo)
        c_r, c_b = blocks["c_r_pf"] * 1e-12, blocks["c_b_pf"] * 1e-12

        # Transconductor into the bank near the LO
        noise = parse_figures(run_bench_deck(directory, header, netlist, "noise", args.flo))
        factor_gm = figure(noise, "factor_gm", "noise.sp")
        t_sim = figure(noise, "t_sim", "noise.sp")

        # Gain of the analog core, -45 dBm on the wanted tone
        ngspice(directory, "noise_gain.sp",
                deck("Noise bench: small-signal run of the analog core", header, netlist,
                     model_bench.transistor_body(ROOT, args.flo)),
                "noise_gain.log")
        gain_db, _ = coherent_fft.run_gain(os.path.join(directory, "model_transistors.txt"), 1 / 256)

        nf_db, ktc_share_db = noise_figure(factor_gm, gain_db, c_r, c_b, t_sim, args.flo)
        figures = {
            "nf_db": nf_db,
            "f_gm_db": 10 * math.log10(factor_gm),
            "ktc_share_db": ktc_share_db,
            "gain_db": gain_db,
            "gm_ms": figure(noise, "gm_ms", "noise.sp"),
            "c_r_pf": c_r * 1e12,
            "c_b_pf": c_b * 1e12,
        }
    except (BenchError, coherent_fft.ReadoutError, OSError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        return 1
    return coherent_fft.print_figures("noise_bench", figures)


if __name__ == "__main__":
    sys.exit(main())
