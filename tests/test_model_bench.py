"""Parameter extraction of the model bench: known answers, factors of 2, missing and garbled logs."""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "measure"))

import model_bench  # noqa: E402
import spice_deck  # noqa: E402

FLO = 770e6
KNOWN = dict(gm=7.5e-3, ro=26e3, ron=350.0, c_tap=115e-15, c_h=15e-12, c_r=2.1e-12, c_b=8.8e-12,
             r_vcm=37.0, c_vcm=30e-12)
C_OUT_GM = 50e-15
C_TAP_BANK = 65e-15
RON_LO = 35.0
RON_INT = 60.0


def series(r, c, frequency):
    return 1 / (r + 1 / (2j * math.pi * frequency * c))


def known_values(p=KNOWN):
    """Admittances that the block run prints for circuits of known R and C."""
    w_lo = 2 * math.pi * FLO
    cap, ron = model_bench.CAP_HZ, model_bench.RON_HZ
    y_open_cap = 2j * math.pi * cap * C_TAP_BANK
    y_hist_cap = y_open_cap + series(RON_LO, p["c_h"], cap)
    y_int_cap = y_hist_cap + series(RON_LO + RON_INT, p["c_r"], cap)
    y_out_open = lambda f: 2j * math.pi * f * p["c_b"]  # noqa: E731
    y_vcm_open = 0.004 + 0.005j
    values = {
        "gm_emf": 0.5 * p["gm"] * complex(math.cos(2.9), math.sin(2.9)),
        "y_gm": 1 / p["ro"] + 1j * w_lo * C_OUT_GM,
        "z_vcm_if": complex(p["r_vcm"] * 0.8, p["r_vcm"] * 0.6),
        "z_vcm_lo": 1 / complex(0.002, w_lo * p["c_vcm"]),
        "y_tap_open_cap": y_open_cap,
        "y_tap_open_lo": 1j * w_lo * (p["c_tap"] - C_OUT_GM),
        "y_out_open_cap": y_out_open(cap),
        "y_out_open_ron": y_out_open(ron),
        "y_vcm_open_ron": y_vcm_open,
        "y_vcm_reset_ron": y_vcm_open + 4 * series(p["ron"], p["c_r"], ron),
        "y_out_dump_cap": y_out_open(cap) + 4 * series(p["ron"], p["c_r"], cap),
        "y_out_dump_ron": y_out_open(ron) + 4 * series(p["ron"], p["c_r"], ron),
        "y_tap_hist_cap": y_hist_cap,
        "y_tap_int_cap": y_int_cap,
    }
    return values


def log_text(values):
    lines = ["Circuit: block figures", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, value in values.items():
        lines += [f"{name}_re = {value.real:.9E}", f"{name}_im = {value.imag:.9E}"]
    return "\n".join(lines) + "\n"


def known_log(p=KNOWN):
    return log_text(known_values(p))


def extract(text):
    return model_bench.extract(model_bench.parse_figures(text), FLO)


def test_known_answer():
    parameters, details = extract(known_log())
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=2e-3), name
    assert details["ron_dump"] == pytest.approx(KNOWN["ron"], rel=1e-6)
    assert details["ron_reset"] == pytest.approx(KNOWN["ron"], rel=1e-6)
    assert details["c_r_dump"] == pytest.approx(KNOWN["c_r"], rel=1e-6)
    assert details["c_out_gm"] == pytest.approx(C_OUT_GM, rel=1e-6)


@pytest.mark.parametrize("name", ["gm", "ro", "ron", "c_h", "c_r", "c_b", "r_vcm", "c_vcm"])
def test_twice_the_element_reads_twice(name):
    doubled, _ = extract(known_log(dict(KNOWN, **{name: 2 * KNOWN[name]})))
    assert doubled[name] == pytest.approx(2 * KNOWN[name], rel=2e-3)


def test_gm_is_per_available_volt():
    # The log holds current per volt of emf; the available voltage is half of it
    parameters, _ = extract(known_log())
    assert parameters["gm"] != pytest.approx(KNOWN["gm"] / 2, rel=0.1)


def test_tt_log_of_the_bench():
    with open(os.path.join(HERE, "cases", "model", "blocks_tt.log")) as handle:
        parameters, _ = extract(handle.read())
    assert parameters["c_h"] / parameters["c_r"] == pytest.approx(7, rel=0.02)
    assert parameters["c_b"] / parameters["c_r"] == pytest.approx(4, rel=0.05)
    assert 5e-3 < parameters["gm"] < 11e-3
    assert 50 < parameters["ron"] < 1000


def test_missing_figure_fails():
    text = "\n".join(line for line in known_log().splitlines() if not line.startswith("y_tap_int_cap_im"))
    with pytest.raises(model_bench.BenchError, match="y_tap_int_cap_im"):
        extract(text)


def test_empty_log_fails():
    with pytest.raises(model_bench.BenchError, match="printed no"):
        extract("")


def test_garbled_figure_fails():
    text = known_log().replace("y_gm_re = ", "y_gm_re = 3.7x", 1)
    with pytest.raises(model_bench.BenchError, match="not a number"):
        extract(text)


def test_swapped_steps_fail():
    # Subtracting the wrong way round gives a negative capacitance, which must not pass
    values = known_values()
    values["y_tap_hist_cap"], values["y_tap_int_cap"] = values["y_tap_int_cap"], values["y_tap_hist_cap"]
    with pytest.raises(model_bench.BenchError, match="capacitive"):
        extract(log_text(values))


def test_inline_fills_root(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text("R1 a b 1k\n")
    outer = tmp_path / "outer.sp"
    outer.write_text("title\n.include $ROOT/inner.inc\n.end\n")
    text = spice_deck.inline(str(outer), str(tmp_path))
    assert "R1 a b 1k" in text and "$ROOT" not in text and ".include" not in text
