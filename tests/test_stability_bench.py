import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "stability_bench.py"
spec = importlib.util.spec_from_file_location("stability_bench", SCRIPT)
stability_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability_bench)

DECK = """kawmon detector loop stability
.param polarity=1
.include cells/kawmon_divider.sp
.include build/loopbreak/kawmon_peak_pos_loopbreak.sp
Xdut store hold reset vrest nbias vdd 0 feedback kawmon_peak_pos_loopbreak
.include benches/stability_loop.inc
.end
"""


def test_compose_swaps_the_cells_for_signoffs_files():
    lines = stability_bench.compose(DECK, "/run/header.spice", "/run/cells.spice",
                                    "/run/kawmon_peak_pos_loopbreak.sp").splitlines()
    assert lines[0] == "kawmon detector loop stability"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /run/kawmon_peak_pos_loopbreak.sp" in lines
    assert not any("cells/kawmon_divider.sp" in line for line in lines)
    assert f".include {stability_bench.ROOT / 'benches/stability_loop.inc'}" in lines
    assert lines[-1] == ".end"


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    assert stability_bench.main(["benches/stability_pos.sp", "kawmon_peak_pos"]) == 2


def test_netlist_without_the_detector_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt kawmon_buffer a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability_bench.main(["benches/stability_pos.sp", "kawmon_peak_pos"]) == 1
