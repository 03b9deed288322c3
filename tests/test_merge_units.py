import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_units

UNITS = """* extracted
X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.5 as=0.57 ps=4.5 w=2 l=20
X1 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.5 as=0.57 ps=4.5 w=2 l=20
X2 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.5
+ as=0.57 ps=4.5 w=2 l=20
X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.5 as=0.57 ps=4.5 w=2 l=20
C0 a vss 1.5f
"""


def test_copies_merge_with_m_and_mult():
    text, before, after = merge_units.merge(UNITS)
    assert (before, after) == (4, 2)
    assert "X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.5 as=0.57 ps=4.5 w=2 l=20 m=3 mult=3" in text


def test_other_nodes_and_capacitors_stay():
    text, _, _ = merge_units.merge(UNITS)
    assert "X3 b g vdd vdd" in text and "m=" not in text.split("X3", 1)[1].split("\n", 1)[0]
    assert "C0 a vss 1.5f" in text


def test_a_changed_size_does_not_merge():
    text, before, after = merge_units.merge(UNITS.replace("X1 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.5 as=0.57 ps=4.5 w=2 l=20",
                                                          "X1 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.5 as=0.57 ps=4.5 w=4 l=20"))
    assert (before, after) == (4, 3)
