"""The datasheet's table: the worst of several samples, and records that must be read whole."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import datasheet  # noqa: E402


@pytest.mark.parametrize("numbers", [[31.3, 30.6, 31.1], [30.6, 31.1, 31.3]])
def test_worst_of_a_minimum_row(numbers):
    assert datasheet.worst({"min": 25}, numbers) == 30.6


@pytest.mark.parametrize("numbers", [[1.2, 3.4], [3.4, 1.2]])
def test_worst_of_a_maximum_row(numbers):
    assert datasheet.worst({"max": 15}, numbers) == 3.4


@pytest.mark.parametrize("numbers", [[-0.3, 0.1, 0.2], [0.2, -0.3, 0.1]])
def test_worst_of_a_window_row(numbers):
    assert datasheet.worst({"min": -1, "max": 1}, numbers) == -0.3


def test_samples_and_corners():
    row = {"min": 25}
    cells = datasheet.corner_cells(row, [("tt sample 1", 31.3), ("tt sample 2", 31.2), ("ss_cold", 30.0)])
    assert cells["tt"].startswith("31.2 (2 samples")
    assert cells["ss_cold"] == "30"
    assert cells["ff_hot"] == ""


@pytest.mark.parametrize("order", [[0.59, 0.69], [0.69, 0.59]])
def test_runs_at_two_leads_give_the_worst(order):
    entries = [(f"ss_cold lead={lead:g}", value) for lead, value in zip((1.5e-10, 2.5e-10), order)]
    cells = datasheet.corner_cells({"min": 0.15}, entries, "runs")
    assert cells["ss_cold"] == "0.59 (2 runs, 0.59 to 0.69)"


def test_run_conditions_in_words():
    assert datasheet.at_text("lead", [0.15e-9, 0.25e-9]) == "lead 0.15 and 0.25 ns"
    assert datasheet.at_text("vdd", 1.7) == "vdd 1.7"


def test_record_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# title\noffset_bins  model_db\n1  11.2\n2  x\n")
    with pytest.raises(SystemExit, match="not a number"):
        datasheet.read_record(str(path))


def test_record_with_a_short_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("offset_bins  model_db\n1  11.2\n2\n")
    with pytest.raises(SystemExit, match="fields"):
        datasheet.read_record(str(path))


def test_empty_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# only a title\n")
    with pytest.raises(SystemExit, match="no records"):
        datasheet.read_record(str(path))


# Integrator's tables

CAPTURE_ROWS = [
    {"name": "capture_setup", "figure": "capture.setup_margin_ns", "min": 0.15, "unit": "ns",
     "at": {"lead": [0.15e-9, 0.25e-9]}},
    {"name": "capture_setup_low_rate", "figure": "capture.setup_margin_ns", "min": 0.15, "unit": "ns",
     "at": {"flo": [470e6, 667e6], "lead": 0.15e-9}},
    {"name": "capture_hold", "figure": "capture.hold_margin_ns", "min": 0.15, "unit": "ns",
     "at": {"lead": [0.15e-9, 0.25e-9]}},
    {"name": "sint_after_open", "figure": "capture.sint_after_open_ps", "min": 50, "unit": "ps"},
    {"name": "sint_before_close", "figure": "capture.sint_before_close_ns", "min": 0.15, "unit": "ns"},
    {"name": "capture_window_late", "figure": "capture.window_late_excess_ns", "min": 0, "unit": "ns",
     "at": {"lead": [0.15e-9, 0.25e-9]}},
    {"name": "capture_window_early", "figure": "capture.window_early_excess_ns", "min": 0, "unit": "ns",
     "at": {"lead": [0.15e-9, 0.25e-9]}},
]


def write_log(path, figures, tail=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    text += "".join(f"{name} = {value}\n" for name, value in figures.items())
    path.write_text(text + tail)
    return str(path)


def test_log_figures_known_answer(tmp_path):
    path = write_log(tmp_path / "run.log", {"idd_ma": 0.76, "cp_770_ff": 212.5, "s11_db": -31.2})
    assert datasheet.log_figures(path, ("cp_770_ff", "s11_db")) == {"cp_770_ff": 212.5, "s11_db": -31.2}


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such log"):
        datasheet.log_figures(str(tmp_path / "run.log"), ("s11_db",))


def test_log_without_the_figure_fails(tmp_path):
    path = write_log(tmp_path / "run.log", {"s11_db": -31.2})
    with pytest.raises(SystemExit, match="no cp_770_ff"):
        datasheet.log_figures(path, ("s11_db", "cp_770_ff"))


@pytest.mark.parametrize("text", ["x", "nan", "1.2.3"])
def test_log_with_a_garbled_figure_fails(tmp_path, text):
    path = write_log(tmp_path / "run.log", {"s11_db": text})
    with pytest.raises(SystemExit, match="s11_db"):
        datasheet.log_figures(path, ("s11_db",))


def test_figure_printed_twice_fails(tmp_path):
    path = write_log(tmp_path / "run.log", {"s11_db": -31.2}, "s11_db = -30.0\n")
    with pytest.raises(SystemExit, match="twice"):
        datasheet.log_figures(path, ("s11_db",))


def test_where_in_words():
    assert datasheet.where_text("ss_cold flo=667000000.0 lead=1.5e-10") == "ss_cold, 667 MHz, lead 0.15 ns"
    assert datasheet.where_text("tt sample 3") == "tt, sample 3"
    assert datasheet.where_text("ff_hot") == "ff_hot"


def test_lead_window_from_the_rows():
    assert datasheet.lead_window(CAPTURE_ROWS) == (0.15e-9, 0.25e-9)
    with pytest.raises(SystemExit, match="lead"):
        datasheet.lead_window([{"name": "gain", "figure": "tones.gain_db"}])


@pytest.mark.parametrize("order", [(0.59, 0.69), (0.69, 0.59)])
def test_capture_table_takes_the_worst_of_every_corner_lead_and_rate(order):
    values = {
        "capture_setup": [("tt lead=1.5e-10", 0.70), ("ss_cold lead=1.5e-10", order[0]),
                          ("ss_cold lead=2.5e-10", 0.80)],
        "capture_setup_low_rate": [("ss_cold flo=667000000.0 lead=1.5e-10", order[1])],
        "capture_hold": [("ff_hot lead=2.5e-10", 0.37), ("tt lead=2.5e-10", 0.39)],
        "sint_after_open": [("ff_hot", 176.5)],
        "sint_before_close": [("ss_cold", 0.21)],
        "capture_window_late": [("ss_cold lead=1.5e-10", 0.014), ("ss_cold lead=2.5e-10", 0.089)],
        "capture_window_early": [("tt lead=2.5e-10", 0.01), ("ff_hot lead=2.5e-10", 0.095)],
    }
    text = "\n".join(datasheet.capture_table(CAPTURE_ROWS, values, "run X"))
    where = "ss_cold, lead 0.15 ns" if order[0] < order[1] else "ss_cold, 667 MHz, lead 0.15 ns"
    line = next(line for line in text.splitlines() if "Setup margin" in line)
    assert "0.59 ns" in line and where in line and "4 (667, 770 MHz)" in line
    assert "by 0.15 to 0.25 ns" in text and "run X" in text
    assert "0.37 ns" in next(line for line in text.splitlines() if "Hold margin" in line)
    assert "0.014 ns" in next(line for line in text.splitlines() if "late side" in line)
    assert "tt, lead 0.25 ns" in next(line for line in text.splitlines() if "early side" in line)


@pytest.mark.parametrize("order", [(31.1, 31.0), (31.0, 31.1)])
def test_per_corner_takes_the_worst_there(order):
    entries = [("tt sample 1", order[0]), ("tt sample 2", order[1]), ("tt flo=470000000.0 sample 1", 30.5),
               ("ss_cold", 31.7), ("ff_hot", 30.9)]
    kept = [entry for entry in entries if datasheet.at_770(entry[0])]
    assert datasheet.per_corner({"min": 25}, kept) == ["31 (worst of 2)", "31.7", "30.9"]


@pytest.mark.parametrize("order", [(-3.4, 4.1), (4.1, -3.4)])
def test_per_corner_window_takes_the_value_nearest_a_bound(order):
    entries = [("tt", order[0]), ("tt flo=770000000.0", order[1]), ("ss_cold", -3.0), ("ff_hot", -6.0)]
    assert datasheet.per_corner({"min": -50, "max": 50}, entries)[0] == "4.1 (worst of 2)"


def test_per_corner_without_a_corner_fails():
    with pytest.raises(SystemExit, match="ff_hot"):
        datasheet.per_corner({"max": 15}, [("tt", 2.8), ("ss_cold", 1.8)])


def spec_folder(tmp_path, tones=None, input_ac=None):
    tones = tones or {}
    input_ac = input_ac or {}
    for corner in datasheet.CORNERS:
        figures = {"out_dc_v": 0.345, "vcm_v": 0.35, "lo_in_cap_ff": 10.3, "clk8_cap_ff": 14.3}
        write_log(tmp_path / "tones" / corner / "command.log", dict(figures, **tones.get(corner, {})))
        figures = {}
        for band in datasheet.BANDS:
            figures.update({f"rp_{band}_ohm": 2400, f"cp_{band}_ff": 240, f"s11_bare_{band}_db": -0.4,
                            f"s11_{band}_db": -30 + band / 100})
        write_log(tmp_path / "input_ac" / corner / "run.log", dict(figures, **input_ac.get(corner, {})))
    return str(tmp_path)


S11_ROW = {"name": "input_match", "figure": "input_ac.s11_db", "max": -10}


def test_rf_input_table_from_the_logs(tmp_path):
    spec = spec_folder(tmp_path)
    values = {"input_match": [(corner, -22.3) for corner in datasheet.CORNERS]}
    text = "\n".join(datasheet.rf_input_table(spec, [S11_ROW], values, "run X"))
    assert "run X" in text
    assert len([line for line in text.splitlines() if " 2400 " in line]) == 9


def test_rf_input_table_against_another_run_fails(tmp_path):
    spec = spec_folder(tmp_path)
    values = {"input_match": [("tt", -22.3), ("ss_cold", -22.3), ("ff_hot", -25.0)]}
    with pytest.raises(SystemExit, match="ff_hot"):
        datasheet.rf_input_table(spec, [S11_ROW], values, "run X")


def test_rf_input_table_without_a_corner_fails(tmp_path):
    spec = spec_folder(tmp_path)
    os.remove(os.path.join(spec, "input_ac", "ss_cold", "run.log"))
    with pytest.raises(SystemExit, match="no such log"):
        datasheet.rf_input_table(spec, [S11_ROW], {}, "run X")


CORNER_ROWS = [
    {"name": "out_offset", "figure": "tones.out_offset_mv", "min": -50, "max": 50},
    {"name": "power", "figure": "tones.power_mw", "max": 15},
    {"name": "power_corners", "figure": "tones.power_mw", "max": 15},
    {"name": "function", "figure": "tones.gain_db", "min": 6},
    {"name": "function_470", "figure": "tones.gain_db", "min": 6},
    {"name": "rejection", "figure": "alias.rejection_db", "min": 25},
    {"name": "rejection_ss_cold", "figure": "alias.rejection_db", "min": 25},
]
CORNER_VALUES = {
    "out_offset": [("tt", -5.0), ("ss_cold", -3.4), ("ff_hot", -6.1)],
    "power": [("tt", 2.79)],
    "power_corners": [("tt", 2.79), ("ss_cold", 1.81), ("ff_hot", 4.06)],
    "function": [("tt", 11.2), ("ss_cold", 9.24), ("ff_hot", 12.36)],
    "function_470": [("tt flo=470000000.0", 15.45)],
    "rejection": [("tt sample 1", 31.01), ("tt sample 2", 31.1), ("tt flo=470000000.0 sample 1", 30.57)],
    "rejection_ss_cold": [("ss_cold", 31.69), ("ff_hot", 30.93)],
}
CORNERS_CONFIG = {"corner": [{"name": "tt", "vdd": 1.8}, {"name": "ss_cold", "vdd": 1.62},
                             {"name": "ff_hot", "vdd": 1.98}]}


def test_corner_table(tmp_path):
    spec = spec_folder(tmp_path, tones={"ss_cold": {"out_dc_v": 0.3063, "vcm_v": 0.3097}})
    lines = datasheet.corner_table(spec, CORNERS_CONFIG, CORNER_ROWS, CORNER_VALUES, "run X")
    row = {line.strip().split("  ")[0]: line.split() for line in lines if line.startswith("   ")}
    assert row["Supply"][-3:] == ["1.8", "1.62", "1.98"]
    assert row["DC level of ``out``"][-3:] == ["0.3450", "0.3063", "0.3450"]
    assert row["Supply power"][-3:] == ["2.79", "1.81", "4.06"]
    assert row["Conversion gain"][-3:] == ["11.2", "9.24", "12.36"]
    assert " ".join(row["Alias rejection"]).endswith("31.01 (worst of 2) 31.69 30.93")


def test_corner_table_without_power_at_a_corner_fails(tmp_path):
    spec = spec_folder(tmp_path)
    values = dict(CORNER_VALUES, power_corners=[("tt", 2.79)])
    with pytest.raises(SystemExit, match="no value at ss_cold"):
        datasheet.corner_table(spec, CORNERS_CONFIG, CORNER_ROWS, values, "run X")


def test_input_load_table_with_a_garbled_log_fails(tmp_path):
    spec = spec_folder(tmp_path, tones={"ff_hot": {"clk8_cap_ff": "14.3fF"}})
    with pytest.raises(SystemExit, match="clk8_cap_ff"):
        datasheet.input_load_table(spec, "run X")


MIXER = {"library": {"cells": ["mixer_gm", "mixer_bank"], "schematic": "spice/{cell}.spice"},
         "cell": [{"name": "mixer_bank", "layout": "build/gds/mixer_bank.gds"}]}
BANK = [{"library": {"cells": ["mixer_bank"]},
         "spec": [{"name": "bank:bank_rejection"}, {"name": "bank:cr_spread"}]}]


def test_views_from_the_layout_keys_and_the_netlist_column():
    netlists = {"bank:bank_rejection": "layout", "bank:cr_spread": "layout", "function": "schematic"}
    text = "\n".join(datasheet.views_table(MIXER, BANK, netlists, "run X"))
    bank = next(line for line in text.splitlines() if "mixer_bank" in line)
    gm = next(line for line in text.splitlines() if "mixer_gm" in line)
    assert "drawn, extracted with capacitance only" in bank and "build/gds/mixer_bank.gds" in bank
    assert "bank_rejection, cr_spread on the layout" in bank
    assert "schematic" in gm and "spice/mixer_gm.spice" in gm


def test_views_with_resistance_extracted():
    mixer = dict(MIXER, cell=[{"name": "mixer_bank", "layout": "build/gds/mixer_bank.gds", "parasitics": "rc"}])
    text = "\n".join(datasheet.views_table(mixer, BANK, {"bank:bank_rejection": "layout", "bank:cr_spread": "layout"}, "X"))
    assert "resistance and capacitance" in text


def test_drawn_block_whose_own_rows_ran_on_the_schematic_fails():
    with pytest.raises(SystemExit, match="drawn"):
        datasheet.views_table(MIXER, BANK, {"bank:bank_rejection": "schematic", "bank:cr_spread": "layout"}, "X")


def test_views_without_the_block_rows_fail():
    with pytest.raises(SystemExit, match="no row"):
        datasheet.views_table(MIXER, BANK, {"bank:bank_rejection": "layout"}, "X")


def test_values_with_a_garbled_line_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt,2.79,mW,schematic\npower,ss_cold,n/a,mW,schematic\n")
    with pytest.raises(SystemExit, match="garbled"):
        datasheet.load_values(str(path))


def test_values_keep_the_netlist_column(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncr_spread,tt,0.078,%,layout\n")
    netlists = {}
    assert datasheet.load_values(str(path), netlists) == {"cr_spread": [("tt", 0.078)]}
    assert netlists == {"cr_spread": "layout"}


def test_figures_of_a_real_input_ac_log():
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "datasheet", "input_ac_tt_run.log")
    figures = datasheet.log_figures(path, ("idd_ma", "cp_770_ff", "rp_470_ohm", "s11_db"))
    assert figures == {"idd_ma": 0.762013, "cp_770_ff": 215.767, "rp_470_ohm": 5925.36, "s11_db": -31.585}


def test_filter_record_unchecked_points(tmp_path):
    record = tmp_path / "filter.txt"
    record.write_text("# made by hand\n"
                      "offset_bins offset_mhz model_rel_db transistors_rel_db unchecked\n"
                      "1 3.0 0.00 0.00 0\n"
                      "23 69.2 -50.3 -54.1 0\n"
                      "25 75.2 -47.0 - 1\n")
    rows = datasheet.read_record(str(record))
    assert [row["offset_bins"] for row in datasheet.unchecked_points(rows, str(record))] == [25]


def test_filter_record_without_unchecked_column_fails(tmp_path):
    record = tmp_path / "filter.txt"
    record.write_text("offset_bins offset_mhz model_rel_db transistors_rel_db\n1 3.0 0.00 0.00\n")
    rows = datasheet.read_record(str(record))
    with pytest.raises(SystemExit, match="no unchecked column"):
        datasheet.unchecked_points(rows, str(record))


def test_filter_record_garbled_unchecked_fails(tmp_path):
    record = tmp_path / "filter.txt"
    record.write_text("offset_bins offset_mhz model_rel_db transistors_rel_db unchecked\n1 3.0 0.00 0.00 0.5\n")
    rows = datasheet.read_record(str(record))
    with pytest.raises(SystemExit, match="not 0 or 1"):
        datasheet.unchecked_points(rows, str(record))
