import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from spice_deck import BenchError  # noqa: E402
from stability_bench import gate_break  # noqa: E402

# A follower whose gate net also feeds a mirror, split over a + line as the extraction writes
CELL = """\
* cells
.subckt other a b
X0 a ref_g b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt follower in out vdd vss
X0 ref_s ref_g ref_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X1 ref_p ref_g
+ ref_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X2 ref_g ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.8
X4 vss ref_g vss vss sky130_fd_pr__nfet_01v8 w=10 l=5
C0 ref_g vss 1.5f
X3 ref_s vss vss sky130_fd_pr__res_high_po w=1 l=80
.ends follower
"""


def broken(text=CELL, net="ref_g", channel=("ref_p", "ref_s")):
    return gate_break(text, "follower", net, "follower_break", "ref_gate", channel)


def test_moves_only_the_gates_on_the_net():
    lines = broken().splitlines()
    assert lines[0] == ".subckt follower_break in out vdd vss ref_g ref_gate"
    assert lines[1].split()[:5] == ["X0", "ref_s", "ref_gate", "ref_p", "vss"]
    assert lines[2].split()[:5] == ["X1", "ref_p", "ref_gate", "ref_s", "vss"]
    # the mirror's drain, the gate capacitor and the wiring stay on the driving side
    assert lines[3].split()[:3] == ["X2", "ref_g", "ref_p"]
    assert lines[4].split()[:3] == ["X4", "vss", "ref_g"]
    assert lines[5] == "C0 ref_g vss 1.5f"
    assert lines[-1] == ".ends follower_break"


def test_other_cells_untouched():
    assert "X0 a ref_g b b" not in broken()


def test_no_gate_on_the_net_fails():
    with pytest.raises(BenchError, match="no MOSFET"):
        broken(net="ref_x")


def test_no_device_on_the_channel_fails():
    with pytest.raises(BenchError, match="no MOSFET"):
        broken(channel=("ref_p", "vss"))


def test_missing_cell_fails():
    with pytest.raises(BenchError, match="0 definitions"):
        broken(text=CELL.replace("follower", "driver"))


def test_cut_off_cell_fails():
    with pytest.raises(BenchError, match="no .ends"):
        broken(text=CELL.replace(".ends follower", ""))
