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
