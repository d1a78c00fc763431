import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "loop_break.py"
spec = importlib.util.spec_from_file_location("loop_break", SCRIPT)
loop_break = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_break)

CELL = """.subckt amp in hold vdd vss
xpair_in mirror in tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1  $ input side
xpair_hold drive hold tail vss sky130_fd_pr__nfet_01v8_lvt
+ w=2 l=1  $ feedback side
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends amp
"""


def test_moves_only_the_feedback_gate():
    lines = loop_break.break_loop(CELL, "amp.sp")
    assert lines[0] == ".subckt amp_loopbreak in hold vdd vss feedback"
    assert lines[-1] == ".ends amp_loopbreak"
    feedback = [line for line in lines if line.startswith("xpair_hold")]
    assert feedback == ["xpair_hold drive feedback tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1  $ feedback side"]
    assert "xpair_in mirror in tail" in lines[1]
    assert "xhold hold vss" in lines[3]


def test_missing_feedback_device_raises():
    with pytest.raises(ValueError, match="no xpair_hold"):
        loop_break.break_loop(CELL.replace("xpair_hold drive hold tail", "xpair_other drive hold node"),
                              "amp.sp")


def test_feedback_gate_off_hold_raises():
    with pytest.raises(ValueError, match="does not have its gate on hold"):
        loop_break.break_loop(CELL.replace("drive hold tail", "drive in tail"), "amp.sp")


def test_existing_feedback_net_raises():
    with pytest.raises(ValueError, match="net feedback already exists"):
        loop_break.break_loop(CELL.replace("mirror in tail", "feedback in tail"), "amp.sp")


NETLIST = """* two cells, devices renumbered as an extraction leaves them
.subckt other a feedback
X0 a feedback a a sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt amp in hold vdd vss
X0 tail in mirror vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X1 drive hold tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X2 tail hold drive vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X3 hold drive out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
C0 hold vss 1.5f
.ends
"""


def test_extracted_cell_is_broken_by_its_nets():
    lines = loop_break.break_loop(NETLIST, "cells.spice", subckt="amp")
    assert lines[0] == ".subckt amp_loopbreak in hold vdd vss feedback"
    assert lines[-1] == ".ends amp_loopbreak"
    assert "X1 drive feedback tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in lines
    assert "X2 tail feedback drive vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in lines
    assert "X3 hold drive out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in lines
    assert "C0 hold vss 1.5f" in lines
    assert not any("other" in line for line in lines)


def test_extracted_cell_without_the_device_raises():
    with pytest.raises(ValueError, match="no xpair_hold"):
        loop_break.break_loop(NETLIST.replace("hold tail", "in tail").replace("tail hold", "tail in"),
                              "cells.spice", subckt="amp")


def test_missing_cell_raises():
    with pytest.raises(ValueError, match="no .subckt buffer"):
        loop_break.break_loop(NETLIST, "cells.spice", subckt="buffer")
