#!/usr/bin/env python3
"""Re-run each bench deck of a signoff run at tt and print its CPU time as a table."""
import argparse
import resource
import subprocess
import sys
from pathlib import Path

WHOLE_CIRCUIT_BUDGET_S = 120
DROOP_BUDGET_S = 300
STEP_BUDGET_S = 60


def cpu_seconds(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        sys.exit(f"ngspice failed in {folder}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/kawmon/spec")
    args = parser.parse_args()
    # the corner run only, not the mismatch samples at the same corner
    folders = sorted(p.parent for p in Path(args.run).glob("*/tt*/run.sp") if "_sample_" not in p.parent.name)
    # serial, because RUSAGE_CHILDREN sums every child of this process
    rows = [(folder, cpu_seconds(folder)) for folder in folders]
    print("| bench | run | CPU (s) | budget (s) |")
    print("|---|---|---|---|")
    for folder, seconds in rows:
        bench = folder.parent.name
        whole = "Xkawmon " in (folder / "run.sp").read_text()
        if bench == "droop":
            budget = DROOP_BUDGET_S
        elif bench.endswith("_steps"):
            budget = STEP_BUDGET_S
        else:
            budget = WHOLE_CIRCUIT_BUDGET_S if whole else "none"
        print(f"| {bench} | {folder.name} | {seconds:.1f} | {budget} |")


if __name__ == "__main__":
    main()
