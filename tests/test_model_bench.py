"""Parameter extraction of the model bench: known answers, factors of 2, missing and garbled logs."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "measure"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "records"))

import coherent_fft  # noqa: E402
import make_records  # noqa: E402
import model_bench  # noqa: E402
import spice_deck  # noqa: E402

FLO = 770e6
KNOWN = dict(gm=7.5e-3, ro=26e3, ron=350.0, c_tap=115e-15, c_h=15e-12, c_r=2.1e-12, c_b=8.8e-12,
             r_vcm=31.0, l_vcm=19.5e-9, c_vcm=33.5e-12)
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
    for k in model_bench.VCM_POINTS:
        values[f"z_vcm_{k}"] = complex(model_bench.vcm_impedance(p["r_vcm"], p["l_vcm"], p["c_vcm"], k * FLO / 256))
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


@pytest.mark.parametrize("name", ["gm", "ro", "ron", "c_h", "c_r", "c_b", "r_vcm", "l_vcm", "c_vcm"])
def test_twice_the_element_reads_twice(name):
    doubled, _ = extract(known_log(dict(KNOWN, **{name: 2 * KNOWN[name]})))
    assert doubled[name] == pytest.approx(2 * KNOWN[name], rel=2e-3)


def test_gm_is_per_available_volt():
    # The log holds current per volt of emf; the available voltage is half of it
    parameters, _ = extract(known_log())
    assert parameters["gm"] != pytest.approx(KNOWN["gm"] / 2, rel=0.1)


def test_tt_log_of_the_bench():
    # The log of benches/model_blocks.sp from signoff sim signoff/mixer.toml model_blocks --corner tt
    with open(os.path.join(HERE, "cases", "model", "blocks_tt.log")) as handle:
        parameters, details = extract(handle.read())
    assert parameters["c_h"] / parameters["c_r"] == pytest.approx(7, rel=0.02)
    assert parameters["c_b"] / parameters["c_r"] == pytest.approx(4, rel=0.05)
    assert 5e-3 < parameters["gm"] < 11e-3
    assert 50 < parameters["ron"] < 1000
    # The reference's sweep at tt: 31 ohm, 19.5 nH and 33.5 pF within about 4% of |Z| at every point
    assert parameters["r_vcm"] == pytest.approx(31, rel=0.03)
    assert parameters["l_vcm"] == pytest.approx(19.5e-9, rel=0.05)
    assert parameters["c_vcm"] == pytest.approx(33.5e-12, rel=0.03)
    assert details["vcm_miss"] < 0.05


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


# vcm reference


def network_points(r, l, c, ks=model_bench.VCM_POINTS):
    return {k * FLO / 256: complex(model_bench.vcm_impedance(r, l, c, k * FLO / 256)) for k in ks}


@pytest.mark.parametrize("r, l, c", [(31.0, 19.5e-9, 33.5e-12), (100.0, 2e-9, 30e-12), (5.0, 40e-9, 20e-12)])
def test_vcm_fit_known_network(r, l, c):
    # One network that rings, one that is overdamped, one with a sharp resonance inside the points
    fitted_r, fitted_l, fitted_c, miss = model_bench.fit_vcm(network_points(r, l, c))
    assert (fitted_r, fitted_l, fitted_c) == pytest.approx((r, l, c), rel=1e-4)
    assert miss < 1e-5


def test_vcm_fit_known_answer_through_the_log():
    values = known_values(dict(KNOWN, r_vcm=25.0, l_vcm=12e-9, c_vcm=40e-12))
    parameters, details = extract(log_text(values))
    assert parameters["r_vcm"] == pytest.approx(25.0, rel=1e-4)
    assert parameters["l_vcm"] == pytest.approx(12e-9, rel=1e-4)
    assert parameters["c_vcm"] == pytest.approx(40e-12, rel=1e-4)
    assert details["vcm_miss"] < 1e-5


def test_vcm_fit_misses_a_few_percent():
    # A 2% error on every point still fits, and its miss is reported
    points = {f: z * (1.02 if index % 2 else 0.98) for index, (f, z) in enumerate(network_points(31.0, 19.5e-9, 33.5e-12).items())}
    *_, miss = model_bench.fit_vcm(points)
    assert 0.005 < miss < model_bench.VCM_FIT_TOLERANCE


def test_vcm_network_that_cannot_be_fitted_fails():
    # A series R and C has no DC path, which (R + sL) || C cannot give
    points = {f: 30 + 1 / (2j * math.pi * f * 1e-9) for f in network_points(31.0, 19.5e-9, 33.5e-12)}
    with pytest.raises(model_bench.BenchError, match="does not fit"):
        model_bench.fit_vcm(points)


def test_vcm_fit_needs_three_points():
    with pytest.raises(model_bench.BenchError, match="three"):
        model_bench.fit_vcm(network_points(31.0, 19.5e-9, 33.5e-12, ks=(1, 256)))


@pytest.mark.parametrize("bad", [0j, complex(float("nan"), 1.0)])
def test_vcm_point_that_is_zero_or_not_finite_fails(bad):
    points = network_points(31.0, 19.5e-9, 33.5e-12)
    points[min(points)] = bad
    with pytest.raises(model_bench.BenchError, match="zero or not finite"):
        model_bench.fit_vcm(points)


def test_missing_vcm_point_fails():
    text = "\n".join(line for line in known_log().splitlines() if not line.startswith("z_vcm_8_im"))
    with pytest.raises(model_bench.BenchError, match="z_vcm_8_im"):
        extract(text)


def test_garbled_vcm_point_fails():
    text = known_log().replace("z_vcm_64_re = ", "z_vcm_64_re = ohm", 1)
    with pytest.raises(model_bench.BenchError, match="not a number"):
        extract(text)


# Record runs


def test_record_run_adds_its_phase_and_length_after_the_sources():
    plain = model_bench.transistor_body(os.path.dirname(HERE), FLO)
    longer = model_bench.transistor_body(os.path.dirname(HERE), FLO, phase=90.0, cycles=816)
    assert plain.count(".param pha=") == 1 and plain.count(".param settling_cycles=") == 1
    added = [line for line in longer.splitlines() if line not in plain.splitlines()]
    assert added == [".param pha=90.0", ".param settling_cycles=560"]
    # ngspice keeps the last .param, so the additions must follow the sources' defaults
    assert longer.index(".param pha=90.0") > longer.index(".param pha=0")
    assert longer.index(".param settling_cycles=560") > longer.index(".param settling_cycles=304")


@pytest.mark.parametrize("cycles", [300, 600])
def test_run_that_misses_the_record_fails(cycles):
    with pytest.raises(model_bench.BenchError, match="record"):
        model_bench.transistor_body(os.path.dirname(HERE), FLO, cycles=cycles)


PERIOD = 1 / FLO
STEP = 20e-12


def write_run(path, levels, bin_offset=8, emf=0.02, shift=0.0):
    """A transistor run as wrdata writes it: out holds levels[n] from half a slot after read n."""
    reads = len(levels)
    start = 40 * PERIOD
    time = np.arange(0, start + reads * 32 * PERIOD + 10 * PERIOD, STEP)
    instants = start + 32 * PERIOD * np.arange(reads) + shift

    def pulses(starts):
        value = np.zeros_like(time)
        for begin in starts:
            value = np.maximum(value, 1.8 * np.clip((time - begin) / 20e-12, 0, 1)
                               * np.clip((begin + 8 * PERIOD - time) / 20e-12 + 1, 0, 1))
        return value

    index = np.searchsorted(instants + 4 * PERIOD, time, side="right")
    out = np.asarray(levels)[np.clip(index - 1, 0, reads - 1)]
    out[time < instants[0]] = levels[0]
    columns = {"time": time, "out": out, "emf": emf * np.sin(2 * np.pi * FLO * (1 + bin_offset / 256) * time),
               "ia0": pulses(instants[0::2]), "ib0": pulses(instants[1::2]), "flo_hz": np.full_like(time, FLO)}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")
    return str(path)


def settling(reads=17, offset=0.0, start=0.01):
    # out's own level: 0.35 V, settling by 0.6 a read, an A/B offset on bin 4, and the transient's error
    n = np.arange(reads)
    return 0.35 + offset + start * 0.6 ** n + 20e-6 * (-1) ** n


def quadrature_runs(tmp_path, in_phase=0.004, quadrature=0.003, offsets=(1e-3, 1.05e-3)):
    """Runs of bin 8 at 0, 180, 90 and 270 degrees, each pair with its own error in out's level."""
    runs = {}
    for (first, second), size, offset in zip(make_records.PAIRS, (in_phase, quadrature), offsets):
        runs[first] = write_run(tmp_path / f"bin8_{first:g}.txt", settling(offset=offset) + size)
        runs[second] = write_run(tmp_path / f"bin8_{second:g}.txt", settling(offset=offset) - size)
    return runs


def test_quadrature_point_known_answer(tmp_path):
    # In phase 4 mV and in quadrature 3 mV on bin 0 for 10 mV available: 0.4 and 0.3, so 0.5 (-6.02 dB)
    runs = quadrature_runs(tmp_path)
    gains = make_records.quadrature_gains([(runs[0.0], runs[180.0]), (runs[90.0], runs[270.0])], 8)
    assert gains == pytest.approx([0.4, 0.3], rel=1e-4)
    assert make_records.db(math.hypot(*gains)) == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_quadrature_point_takes_the_phases_in_order(tmp_path):
    runs = quadrature_runs(tmp_path, in_phase=0.003, quadrature=0.004)
    gains = make_records.quadrature_gains([(runs[0.0], runs[180.0]), (runs[90.0], runs[270.0])], 8)
    assert gains == pytest.approx([0.3, 0.4], rel=1e-4)


def test_quadrature_point_keeps_its_sign(tmp_path):
    runs = quadrature_runs(tmp_path, in_phase=-0.004, quadrature=0.003)
    gains = make_records.quadrature_gains([(runs[0.0], runs[180.0]), (runs[90.0], runs[270.0])], 8)
    assert gains == pytest.approx([-0.4, 0.3], rel=1e-4)


def test_wanted_turn_known_answer(tmp_path):
    # The record's bin 1 at -120 degrees against a model whose wanted tone sits at 0 degrees
    n = np.arange(17)
    path = write_run(tmp_path / "bin1.txt", settling(start=0.0) + 0.004 * np.cos(2 * np.pi * n / 8 - math.radians(120)), 1)
    assert make_records.wanted_turn(path, 0.4 + 0j) == pytest.approx(-120, abs=0.1)
    assert make_records.wanted_turn(str(tmp_path / "missing.txt"), 0.4 + 0j) is None


def test_phase_notes_known_answer():
    # Model 0.4 - j(-0.3) = 0.4 + 0.3j at 37 degrees, transistors -0.3 + 0.4j at 127 degrees, 90 degrees on
    notes = " ".join(make_records.phase_notes(8, [0.4, -0.3], [-0.3, -0.4], 80.0))
    assert "model -6.02 dB at 37 degrees" in notes
    assert "transistors -6.02 dB at 127 degrees" in notes
    assert "the wanted tone by 80 degrees" in notes and "turned by 90 degrees" in notes
    assert "no transistor point" in make_records.phase_notes(8, [0.4, -0.3], [], 80.0)[0]


def test_read_point_of_a_real_bin(tmp_path):
    runs = quadrature_runs(tmp_path)
    waves = {f"bin8_{phase:g}": path for phase, path in runs.items()}
    value, gains = make_records.read_point(waves, 8)
    assert value == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert gains == pytest.approx([0.4, 0.3], rel=1e-4)


def test_opposite_read_at_other_instants_fails(tmp_path):
    tone = write_run(tmp_path / "tone.txt", settling() + 0.004)
    opposite = write_run(tmp_path / "opposite.txt", settling() - 0.004, shift=0.5e-9)
    with pytest.raises(coherent_fft.ReadoutError, match="instants"):
        make_records.quadrature_gains([(tone, opposite)], 8)


def test_opposite_missing_fails(tmp_path):
    tone = write_run(tmp_path / "tone.txt", settling() + 0.004)
    with pytest.raises(coherent_fft.ReadoutError, match="no such file"):
        make_records.quadrature_gains([(tone, str(tmp_path / "opposite.txt"))], 8)


def test_point_with_a_failed_run_keeps_its_failure(tmp_path):
    waves = {f"bin8_{phase:g}": path for phase, path in quadrature_runs(tmp_path).items()}
    waves["bin8_270"] = "FAILED: ngspice run.sp failed"
    value, gains = make_records.read_point(waves, 8)
    assert value == "FAILED: ngspice run.sp failed" and gains == []


def test_point_with_a_garbled_run_fails(tmp_path):
    path = tmp_path / "bin23.txt"
    path.write_text("time out emf ia0 ib0 flo_hz\n0 0.35 0 0 0 7.7e8\n1e-11 0.35 x 0 0 7.7e8\n")
    value, _ = make_records.read_point({"bin23": str(path)}, 23)
    assert value.startswith("FAILED") and "not a number" in value


def test_floor_notes_known_answer(tmp_path):
    # The wanted pair adds up to 10 uV on bin 2, and bin 8's pairs leave levels 50 uV apart,
    # against a wanted tone of 10 mV at out: -60 and -46 dB
    n = np.arange(17)
    level = settling(start=0.0) + 10e-6 * np.cos(2 * np.pi * 2 * n / 8)
    waves = {"bin1": write_run(tmp_path / "bin1.txt", level + 0.004 * np.cos(2 * np.pi * n / 8), 1),
             "bin1_180": write_run(tmp_path / "bin1_180.txt", level - 0.004 * np.cos(2 * np.pi * n / 8), 1)}
    waves.update({f"bin8_{phase:g}": path for phase, path in quadrature_runs(tmp_path, offsets=(1e-3, 1.05e-3)).items()})
    notes = make_records.floor_notes(waves, 20 * math.log10(0.01), [8])
    assert "-60.0 dB" in notes[0]
    assert "-46.0 dB" in notes[1]


def test_floor_notes_say_when_a_run_is_missing(tmp_path):
    notes = make_records.floor_notes({"bin1": "FAILED: x", "bin1_180": "FAILED: x"}, -40.0, [])
    assert notes[0].startswith("The transient's error could not be read")


# Filter record table


def table(lines):
    header, *rows = [line.split() for line in lines]
    for row in rows:
        assert len(row) == len(header)
        for field in row:
            assert field == "-" or math.isfinite(float(field))
    return [dict(zip(header, row)) for row in rows]


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4, 5), (5, 4, 3, 2, 1, 0)])
def test_deep_model_points_without_a_transistor_point_are_marked(order):
    # 2 is shallow, 3 deep and checked, 4 deep with no point, 5 deep with a failed point
    values = {0: 17.0, 1: 11.0, 2: -30.0, 3: -40.0, 4: -40.0, 5: -36.0}
    model = {k: values[k] for k in order}
    cycles = {k: 816 if k == 4 else 560 for k in order}
    transistors = {1: 11.2, 3: -45.5, 5: "FAILED: no read instants"}
    rows = {int(row["offset_bins"]): row for row in table(make_records.filter_lines(FLO, model, cycles, transistors))}
    assert [rows[k]["unchecked"] for k in range(6)] == ["0", "0", "0", "0", "1", "1"]
    assert rows[3]["transistors_rel_db"] == "-56.70"
    assert rows[4]["run_cycles"] == "816"
    assert rows[5]["transistors_db"] == "-"


def test_deep_point_is_judged_against_the_model_wanted_tone():
    # -45 dB below the wanted tone is the edge: only a point further down is marked
    model = {1: 11.0, 2: 11.0 - 45.0, 3: 11.0 - 45.01}
    rows = table(make_records.filter_lines(FLO, model, dict.fromkeys(model, 560), {1: 11.2}))
    assert [row["unchecked"] for row in rows] == ["0", "0", "1"]


# Source state of a record


def test_source_state_ignores_the_records_tables(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "records").mkdir()
    (tmp_path / "records" / "filter_response.txt").write_text("old\n")
    (tmp_path / "model.sv").write_text("module m; endmodule\n")
    git("init", "-q")
    git("add", ".")
    git("-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q", "-m", "start")
    assert "uncommitted" not in make_records.source_state(str(tmp_path))

    # A record written by the same make run leaves the tree clean, a changed source does not
    (tmp_path / "records" / "filter_response.txt").write_text("new\n")
    assert "uncommitted" not in make_records.source_state(str(tmp_path))
    (tmp_path / "model.sv").write_text("module m2; endmodule\n")
    assert make_records.source_state(str(tmp_path)).endswith("with uncommitted changes")


def test_source_state_without_git(tmp_path):
    assert make_records.source_state(str(tmp_path)) == "an unknown commit (no git)"
