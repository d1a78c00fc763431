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
        loop_break.break_loop(CELL.replace("xpair_hold", "xpair_other"), "amp.sp")


def test_feedback_gate_off_hold_raises():
    with pytest.raises(ValueError, match="does not have its gate on hold"):
        loop_break.break_loop(CELL.replace("drive hold tail", "drive in tail"), "amp.sp")


def test_existing_feedback_net_raises():
    with pytest.raises(ValueError, match="net feedback already exists"):
        loop_break.break_loop(CELL.replace("mirror in tail", "feedback in tail"), "amp.sp")
