#!/usr/bin/env python3
"""Run a detector stability deck on the netlist that signoff supplies, with the loop broken in it.

    stability_bench.py benches/stability_pos.sp kawmon_peak_pos

signoff runs this as a command bench once for each corner, with the corner's model header in
$SIGNOFF_HEADER and the cells it lists (extracted where drawn) in $SIGNOFF_NETLIST. The detector's
copy in that netlist is broken at the gate of its feedback device, and the deck's own .include
of cells/ and build/loopbreak/ gives way to the two files.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import loop_break  # noqa: E402

# The run settings of signoff's own deck runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def compose(deck_text, header, netlist, loopbreak):
    lines = deck_text.splitlines()
    output = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1]
            if target.startswith("cells/"):
                continue
            if target.startswith("build/loopbreak/"):
                output.append(f".include {loopbreak}")
                continue
            output.append(f".include {ROOT / target}")
            continue
        output.append(line)
    return "\n".join(output) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: stability_bench.py DECK CELL", file=sys.stderr)
        return 2
    deck, cell = Path(argv[0]), argv[1]
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"stability_bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        lines = loop_break.break_loop(netlist.read_text(), str(netlist), subckt=cell)
        loopbreak = folder / f"{cell}{loop_break.SUFFIX}.sp"
        loopbreak.write_text("\n".join(lines) + "\n")
        run = folder / "run.sp"
        run.write_text(compose((ROOT / deck).read_text(), header, netlist, loopbreak))
        (folder / ".spiceinit").write_text(SPICEINIT)
    except (OSError, ValueError) as error:
        print(f"stability_bench: {error}", file=sys.stderr)
        return 1
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
