import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from capture_window import excess, main, sdc_window  # noqa: E402
from spice_deck import BenchError  # noqa: E402

SDC = """\
# window of the integrate lines after clk8
set integrate_early_ns 0
set integrate_late_ns 0.95
set_output_delay -clock clk8 -max [expr {$period - $integrate_late_ns}] $lines
"""


def test_reads_both_edges():
    assert sdc_window(SDC) == (0.0, 0.95)


def test_missing_edge_fails():
    with pytest.raises(BenchError, match="integrate_late_ns"):
        sdc_window(SDC.replace("set integrate_late_ns 0.95\n", ""))


def test_garbled_value_fails():
    with pytest.raises(BenchError, match="not a number"):
        sdc_window(SDC.replace("0.95", "0.9x"))


def test_reversed_window_fails():
    with pytest.raises(BenchError, match="closes before it opens"):
        sdc_window(SDC.replace("set integrate_early_ns 0", "set integrate_early_ns 1.2"))


def test_excess_signs():
    # capture takes lines from -0.19 to 1.08 ns: the constraints' 0 to 0.95 lies inside it
    inside = excess({"window_early_ns": -0.19, "window_late_ns": 1.08}, 0.0, 0.95)
    assert inside["window_early_excess_ns"] == pytest.approx(0.19)
    assert inside["window_late_excess_ns"] == pytest.approx(0.13)
    # a capture that closes at 0.84 ns leaves the constraints 0.11 ns too loose
    loose = excess({"window_early_ns": 0.05, "window_late_ns": 0.84}, 0.0, 0.95)
    assert loose["window_early_excess_ns"] == pytest.approx(-0.05)
    assert loose["window_late_excess_ns"] == pytest.approx(-0.11)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="window_late_ns"):
        excess({"window_early_ns": -0.19}, 0.0, 0.95)


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text("window_early_ns = -0.2\nwindow_late_ns = 1.0\n")
    sdc = tmp_path / "constraints.sdc"
    sdc.write_text(SDC)
    assert main(["--dir", str(tmp_path), "--sdc", str(sdc)]) == 0
    printed = capsys.readouterr().out
    assert "window_late_excess_ns = 0.05" in printed
    assert "window_early_excess_ns = 0.2" in printed


def test_main_fails_without_log(tmp_path):
    sdc = tmp_path / "constraints.sdc"
    sdc.write_text(SDC)
    assert main(["--dir", str(tmp_path), "--sdc", str(sdc)]) == 1
