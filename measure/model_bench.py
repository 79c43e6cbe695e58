#!/usr/bin/env python3
"""Model bench: block figures at the corner, the real-number model, and one transistor run."""

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import coherent_fft  # noqa: E402
import run_model  # noqa: E402
from spice_deck import BenchError, deck, inline, ngspice, parse_figures, run_bench_deck, signoff_environment  # noqa: E402

CAP_HZ = 1e6
RON_HZ = 200e6
WANTED_DBM = -45
ADMITTANCES = ("gm_emf", "y_gm", "z_vcm_if", "z_vcm_lo", "y_tap_open_cap", "y_tap_open_lo",
               "y_out_open_cap", "y_out_open_ron", "y_vcm_reset_ron", "y_vcm_open_ron",
               "y_out_dump_cap", "y_out_dump_ron", "y_tap_hist_cap", "y_tap_int_cap")


# Block figures


def complex_figure(figures, name):
    try:
        value = complex(figures[f"{name}_re"], figures[f"{name}_im"])
    except KeyError as missing:
        raise BenchError(f"the block run printed no {missing.args[0]}")
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise BenchError(f"{name} is not finite")
    return value


def series_rc(admittance, frequency):
    """R and C of a series branch from its admittance at one frequency."""
    if admittance == 0:
        raise BenchError("a branch admittance is zero")
    impedance = 1 / admittance
    if impedance.imag >= 0:
        raise BenchError("a branch that should be capacitive is not")
    return impedance.real, -1 / (2 * math.pi * frequency * impedance.imag)


def extract(figures, flo):
    """Model parameters from the admittances of the block run.

    The transconductor's gm is per available volt, half the emf. C_tap is what the
    open switches and the transconductor's output show at tap, at the LO. Ch and
    Cr come from the steps in tap's admittance as S_lo and then S_int close, Cb
    from out with every dump open, and Ron from the series branch that four dump
    or four reset switches add.
    """
    y = {name: complex_figure(figures, name) for name in ADMITTANCES}
    w_lo = 2 * math.pi * flo
    y_gm = y["y_gm"]
    if y_gm.real <= 0:
        raise BenchError("the transconductor's output conductance is not positive")
    ron_dump = 4 * series_rc(y["y_out_dump_ron"] - y["y_out_open_ron"], RON_HZ)[0]
    ron_reset = 4 * series_rc(y["y_vcm_reset_ron"] - y["y_vcm_open_ron"], RON_HZ)[0]
    parameters = {
        "gm": abs(y["gm_emf"]) / 0.5,
        "ro": 1 / y_gm.real,
        "ron": 0.5 * (ron_dump + ron_reset),
        "c_tap": (y_gm.imag + y["y_tap_open_lo"].imag) / w_lo,
        "c_h": series_rc(y["y_tap_hist_cap"] - y["y_tap_open_cap"], CAP_HZ)[1],
        "c_r": series_rc(y["y_tap_int_cap"] - y["y_tap_hist_cap"], CAP_HZ)[1],
        "c_b": y["y_out_open_cap"].imag / (2 * math.pi * CAP_HZ),
        "r_vcm": abs(y["z_vcm_if"]),
        "c_vcm": (1 / y["z_vcm_lo"]).imag / w_lo,
    }
    for name, value in parameters.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} = {value:g} is not a positive number")
    details = {
        "ron_dump": ron_dump,
        "ron_reset": ron_reset,
        "c_r_dump": series_rc(y["y_out_dump_cap"] - y["y_out_open_cap"], CAP_HZ)[1] / 4,
        "c_out_gm": y_gm.imag / w_lo,
    }
    return parameters, details


# Decks


def transistor_body(root, flo, tones=((1, WANTED_DBM),)):
    """The analog core with up to two tones, [(bin, dBm), ...], at LO x (1 + bin / 256)."""
    if not 1 <= len(tones) <= 2:
        raise BenchError("the fixture has one or two tones")
    (bin_a, dbm_a), (bin_b, dbm_b) = (list(tones) + [(33, -300)])[:2]
    fixture = inline(os.path.join(root, "benches", "core_fixture.inc"), root)
    return f""".param flo={flo!r}
.param pa={dbm_a} fa={{flo*(1+{bin_a}/256)}}
.param pb={dbm_b} fb={{flo*(1+{bin_b}/256)}}
{fixture}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(emf) v(ia0) v(ib0)
tran 20p $&tstop 0 20p
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata model_transistors.txt out emf ia0 ib0 flo_hz
.endc
.end"""


# Bench

def model_gains(parameters, flo, directory):
    """h, the wanted tone's gain and the alias tone's rejection, from the model."""
    image = run_model.compile_model(parameters, flo, directory)
    amplitude = math.sqrt(100 * 10 ** ((WANTED_DBM - 30) / 10))
    h, samples = run_model.run_tones(image, [(1, amplitude)], directory, "wanted")
    wanted = run_model.gain_db(samples, 1, amplitude)
    _, samples = run_model.run_tones(image, [(33, amplitude)], directory, "alias")
    return h, wanted, wanted - run_model.gain_db(samples, 33, amplitude)


def block_figures(directory, header, netlist, flo):
    """Model parameters from the block run at this corner, and the figures that show them."""
    log = run_bench_deck(directory, header, netlist, "model_blocks", flo)
    parameters, details = extract(parse_figures(log), flo)
    figures = {
        "gm_ms": parameters["gm"] * 1e3,
        "ro_kohm": parameters["ro"] / 1e3,
        "ron_ohm": parameters["ron"],
        "ron_dump_ohm": details["ron_dump"],
        "ron_reset_ohm": details["ron_reset"],
        "c_tap_ff": parameters["c_tap"] * 1e15,
        "c_h_pf": parameters["c_h"] * 1e12,
        "c_r_pf": parameters["c_r"] * 1e12,
        "c_r_dump_pf": details["c_r_dump"] * 1e12,
        "c_b_pf": parameters["c_b"] * 1e12,
        "a": parameters["c_h"] / (parameters["c_h"] + parameters["c_r"]),
        "b": parameters["c_b"] / (4 * parameters["c_r"] + parameters["c_b"]),
        "r_vcm_ohm": parameters["r_vcm"],
        "c_vcm_pf": parameters["c_vcm"] * 1e12,
    }
    return parameters, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flo", type=float, default=770e6)
    parser.add_argument("--blocks", action="store_true", help="block figures only, no model or transistor run")
    args = parser.parse_args(argv)
    try:
        directory, header, netlist = signoff_environment()
        parameters, figures = block_figures(directory, header, netlist, args.flo)
        if not args.blocks:
            h, gain_model, rejection_model = model_gains(parameters, args.flo, directory)
            ngspice(directory, "model_transistors.sp",
                    deck("Model bench: small-signal run of the analog core", header, netlist,
                         transistor_body(ROOT, args.flo)),
                    "model_transistors.log")
            gain_transistors, _ = coherent_fft.run_gain(os.path.join(directory, "model_transistors.txt"), 1 / 256)
            figures = {
                "gain_error_db": gain_model - gain_transistors,
                "gain_model_db": gain_model,
                "gain_transistors_db": gain_transistors,
                "rejection_model_db": rejection_model,
                "h": h,
                **figures,
            }
    except (BenchError, run_model.ModelError, coherent_fft.ReadoutError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return coherent_fft.print_figures("model_bench", figures)


if __name__ == "__main__":
    sys.exit(main())
