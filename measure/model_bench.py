#!/usr/bin/env python3
"""Model bench: block figures at the corner, the real-number model, and one transistor run."""

import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import coherent_fft  # noqa: E402
import run_model  # noqa: E402
from spice_deck import BenchError, deck, inline, ngspice, parse_figures, run_bench_deck, signoff_environment  # noqa: E402

CAP_HZ = 1e6
RON_HZ = 200e6
WANTED_DBM = -45
ADMITTANCES = ("gm_emf", "y_gm", "y_tap_open_cap", "y_tap_open_lo",
               "y_out_open_cap", "y_out_open_ron", "y_vcm_reset_ron", "y_vcm_open_ron",
               "y_out_dump_cap", "y_out_dump_ron", "y_tap_hist_cap", "y_tap_int_cap")
VCM_POINTS = (1, 4, 8, 16, 32, 64, 128, 256)   # the reference's impedance at k x LO/256
VCM_FIT_TOLERANCE = 0.1                          # worst miss of the fit, against |Z| at that point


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


def vcm_impedance(r, l, c, frequency):
    """Impedance of the reference as the model has it, (r + sL) || c."""
    s = 2j * math.pi * np.asarray(frequency)
    return 1 / (s * c + 1 / (r + s * l))


def fit_vcm(points):
    """R, L and C of (R + sL) || C fitted to the reference's impedance, {frequency: Z}.

    Each point is weighted by its own size, so the LO, where |Z| is a few ohm,
    counts as much as the IF. Returns the three values and the worst miss as a
    fraction of |Z|. A fit that misses by more than VCM_FIT_TOLERANCE fails.
    """
    if len(points) < 3:
        raise BenchError("the vcm fit needs at least three impedance points")
    frequency = np.array(sorted(points), dtype=float)
    z = np.array([points[f] for f in frequency], dtype=complex)
    if not (np.all(np.isfinite(z)) and np.all(frequency > 0) and np.all(np.abs(z) > 0)):
        raise BenchError("a vcm impedance point is zero or not finite")

    # Start from the linear form Z (1 + sRC + s^2 LC) = R + sL, in R, L, RC and LC
    scale = 2 * math.pi * frequency.max()
    s = 2j * math.pi * frequency / scale
    rows = np.column_stack([np.ones_like(s), s, -s * z, -s ** 2 * z])
    solution = np.linalg.lstsq(np.vstack([rows.real, rows.imag]), np.concatenate([z.real, z.imag]), rcond=None)[0]
    r, l, rc, lc = solution[0], solution[1] / scale, solution[2] / scale, solution[3] / scale ** 2
    start = (r, l, lc / l if l else -1.0)
    if not all(math.isfinite(value) and value > 0 for value in start):
        middle = math.sqrt(scale * 2 * math.pi * frequency.min())
        start = (abs(z[0]), abs(z[0]) / middle, 1 / (scale * abs(z[-1])))

    # Levenberg-Marquardt on the logarithms, so that every value stays positive
    def misses(x):
        miss = (vcm_impedance(*np.exp(x), frequency) - z) / np.abs(z)
        return np.concatenate([miss.real, miss.imag])

    x = np.log(start)
    damping = 1e-3
    with np.errstate(all="ignore"):
        for _ in range(200):
            miss = misses(x)
            jacobian = np.column_stack([(misses(x + step) - miss) / 1e-7 for step in np.eye(3) * 1e-7])
            normal = jacobian.T @ jacobian
            if not np.all(np.isfinite(normal)):
                break
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ miss)
            except np.linalg.LinAlgError:
                break
            trial = misses(x + step)
            if np.all(np.isfinite(trial)) and np.sum(trial ** 2) < np.sum(miss ** 2):
                x = x + step
                damping = max(damping / 3, 1e-9)
                if np.max(np.abs(step)) < 1e-9:
                    break
            else:
                damping *= 4
                if damping > 1e9:
                    break
    r, l, c = np.exp(x)
    with np.errstate(all="ignore"):
        worst = np.abs(vcm_impedance(r, l, c, frequency) - z) / np.abs(z)
    if not np.all(np.isfinite(worst)) or worst.max() > VCM_FIT_TOLERANCE:
        at = frequency[np.nanargmax(np.where(np.isfinite(worst), worst, np.inf))]
        raise BenchError(f"the vcm reference does not fit (R + sL) || C: the best fit misses by "
                         f"{100 * worst.max():.0f}% of |Z| at {at / 1e6:.3g} MHz")
    return float(r), float(l), float(c), float(worst.max())


def extract(figures, flo):
    """Model parameters from the admittances of the block run.

    The transconductor's gm is per available volt, half the emf. C_tap is what the
    open switches and the transconductor's output show at tap, at the LO. Ch and
    Cr come from the steps in tap's admittance as S_lo and then S_int close, Cb
    from out with every dump open, and Ron from the series branch that four dump
    or four reset switches add. The reference is fitted over its impedance points.
    """
    y = {name: complex_figure(figures, name) for name in ADMITTANCES}
    z_vcm = {k * flo / 256: complex_figure(figures, f"z_vcm_{k}") for k in VCM_POINTS}
    w_lo = 2 * math.pi * flo
    y_gm = y["y_gm"]
    if y_gm.real <= 0:
        raise BenchError("the transconductor's output conductance is not positive")
    ron_dump = 4 * series_rc(y["y_out_dump_ron"] - y["y_out_open_ron"], RON_HZ)[0]
    ron_reset = 4 * series_rc(y["y_vcm_reset_ron"] - y["y_vcm_open_ron"], RON_HZ)[0]
    r_vcm, l_vcm, c_vcm, vcm_miss = fit_vcm(z_vcm)
    parameters = {
        "gm": abs(y["gm_emf"]) / 0.5,
        "ro": 1 / y_gm.real,
        "ron": 0.5 * (ron_dump + ron_reset),
        "c_tap": (y_gm.imag + y["y_tap_open_lo"].imag) / w_lo,
        "c_h": series_rc(y["y_tap_hist_cap"] - y["y_tap_open_cap"], CAP_HZ)[1],
        "c_r": series_rc(y["y_tap_int_cap"] - y["y_tap_hist_cap"], CAP_HZ)[1],
        "c_b": y["y_out_open_cap"].imag / (2 * math.pi * CAP_HZ),
        "r_vcm": r_vcm,
        "l_vcm": l_vcm,
        "c_vcm": c_vcm,
    }
    for name, value in parameters.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} = {value:g} is not a positive number")
    details = {
        "ron_dump": ron_dump,
        "ron_reset": ron_reset,
        "c_r_dump": series_rc(y["y_out_dump_cap"] - y["y_out_open_cap"], CAP_HZ)[1] / 4,
        "c_out_gm": y_gm.imag / w_lo,
        "vcm_miss": vcm_miss,
    }
    return parameters, details


# Decks


def transistor_body(root, flo, tones=((1, WANTED_DBM),), phase=0.0, cycles=run_model.CYCLES):
    """The analog core with up to two tones, [(bin, dBm), ...], at LO x (1 + bin / 256), the first
    at `phase` degrees, run for `cycles` LO cycles after the reset."""
    if not 1 <= len(tones) <= 2:
        raise BenchError("the fixture has one or two tones")
    if cycles < run_model.CYCLES or (cycles - run_model.CYCLES) % 256:
        raise BenchError(f"a run of {cycles} cycles does not end on the fixture's record")
    (bin_a, dbm_a), (bin_b, dbm_b) = (list(tones) + [(33, -300)])[:2]
    fixture = inline(os.path.join(root, "benches", "core_fixture.inc"), root)

    # The sources give these their defaults, and ngspice keeps the last .param, so they follow the fixture
    changes = []
    if phase:
        changes.append(f".param pha={phase!r}")
    if cycles != run_model.CYCLES:
        changes.append(f".param settling_cycles={cycles - 256}")
    return f""".param flo={flo!r}
.param pa={dbm_a} fa={{flo*(1+{bin_a}/256)}}
.param pb={dbm_b} fb={{flo*(1+{bin_b}/256)}}
{fixture}
{chr(10).join(changes)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(emf) v(ia0) v(ib0)
tran 20p $&tstop 0 $&tmax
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
        "l_vcm_nh": parameters["l_vcm"] * 1e9,
        "c_vcm_pf": parameters["c_vcm"] * 1e12,
        "vcm_fit_miss_pct": 100 * details["vcm_miss"],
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
