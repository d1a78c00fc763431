#!/usr/bin/env python3
import argparse
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/kawmon_crossings.toml"
RUNS = ROOT / "build" / "crossings"

CROSSINGS = ["ss_cold_hv", "ff_hot_lv", "ff_passive_high", "ss_passive_low"]

# shortest benches of each block
BENCHES = [
    ("kawmon_divider", "divider_ratio"),
    ("kawmon_peak_pos, kawmon_peak_neg", "detectors"),
    ("kawmon_peak_pos", "stability_pos"),
    ("kawmon_peak_pos", "peak_pos_steps"),
    ("kawmon_peak_neg", "stability_neg"),
    ("kawmon_peak_neg", "peak_neg_steps"),
    ("kawmon_buffer", "buffer"),
    ("kawmon_buffer", "stability_buffer"),
    ("kawmon_bias", "startup"),
    ("kawmon", "function"),
]


# ROWS
# signoff sim judges every row that a bench's figures reach and prints one line a row.
ROW_LINE = re.compile(r"^row (\S+), (met|missed) on the [a-z ]+?: (\S+)(?: (\S+))? \((.*)\) at (\S+)$")


def read_verdicts(text, corner):
    """Rows from signoff's verdict lines: name -> (value text, limit text, met)."""
    verdicts = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match or match.group(6) != corner:
            sys.exit(f"unread verdict line at {corner}: {line}")
        name, state, value, unit, limit, _ = match.groups()
        verdicts[name] = (value, f"{limit} {unit}" if unit else limit, state == "met")
    return verdicts


def read_benches(path):
    data = tomllib.loads((ROOT / path).read_text())
    benches = read_benches(data["include"]) if "include" in data else []
    return benches + data.get("bench", [])


# RUNS
def simulate(bench, corner, extracted):
    view = "extracted" if extracted else "schematic"
    out = RUNS / f"{bench}.{corner}.{view}"
    log = RUNS / f"{bench}.{corner}.{view}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    if not extracted:
        command.append("--schematic")
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 rather than wait, to get the CPU of this run and the ngspice under it
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    verdicts = read_verdicts(log.read_text(), corner)
    print(f"{bench} {corner}: {cpu:.1f} s CPU, exit {process.returncode}, "
          f"{len(verdicts)} rows", file=sys.stderr, flush=True)
    return verdicts, cpu


# RUN NAME
def used_files(config, benches):
    decks = {bench["name"]: bench.get("deck") for bench in read_benches(config)}
    files = set((ROOT / "cells").glob("*.sp")) | set((ROOT / "kawmon").glob("*.py"))
    files |= set((ROOT / "rtl").glob("*.sv"))
    files |= {ROOT / config, *(ROOT / "signoff").glob("*.toml")}
    pending = [ROOT / decks[bench] for bench in benches if decks.get(bench)]
    while pending:
        path = pending.pop()
        if path in files or not path.is_file():
            continue
        files.add(path)
        for match in re.finditer(r"^\.include\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE):
            pending.append(ROOT / match.group(1))
    return sorted(files)


def tree_state(files):
    digest = hashlib.sha1()
    for path in files:
        if path.is_file():
            digest.update(str(path.relative_to(ROOT)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def run_name():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    status = git("status", "--porcelain", "cells", "benches", "rtl", "signoff", "kawmon")
    changed = sorted({Path(line[3:]).parts[0] for line in status.splitlines()})
    if changed:
        commit += " with uncommitted changes in " + ", ".join(f"``{folder}/``" for folder in changed)
    return commit


# TABLE
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--bench", action="append",
                        help="these benches only; a whole-circuit bench of the configuration may be named")
    parser.add_argument("--crossing", action="append", choices=CROSSINGS, help="these crossings only")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the drawn cells from their extraction, as in signoff/kawmon.toml")
    args = parser.parse_args()
    known = {bench for _, bench in BENCHES}
    benches = [(block, bench) for block, bench in BENCHES if not args.bench or bench in args.bench]
    benches += [("kawmon", bench) for bench in args.bench or [] if bench not in known]
    configured = {bench["name"] for bench in read_benches(CONFIG)}
    unknown = [bench for _, bench in benches if bench not in configured]
    if unknown:
        sys.exit(f"no such bench in {CONFIG}: {', '.join(unknown)}")
    crossings = args.crossing or CROSSINGS

    RUNS.mkdir(parents=True, exist_ok=True)
    name = run_name()
    files = used_files(CONFIG, [bench for _, bench in benches])
    state = tree_state(files)

    runs = [(bench, corner) for _, bench in benches for corner in crossings]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(runs, pool.map(lambda run: simulate(*run, args.extracted), runs)))
    cpu = sum(seconds for _, seconds in results.values())
    print(f"total {cpu:.0f} s CPU over {len(runs)} runs", file=sys.stderr)

    # A tree edited during the run leaves runs of different versions in one table, so say so.
    if tree_state(files) != state:
        name += ", edited while the run was going (rerun it)"
        print("cells, benches or configurations changed during the run", file=sys.stderr)

    view = "Extracted front end" if args.extracted else "Schematic netlists"
    print(f"{view}, commit {name}, configuration ``{CONFIG}``.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    header = ["block", "bench", "row", "limit"] + crossings
    print("   * - " + "\n     - ".join(header))

    misses = []
    for block, bench in benches:
        verdicts = [results[(bench, corner)][0] for corner in crossings]
        names = list(dict.fromkeys(row for corner_verdicts in verdicts for row in corner_verdicts))
        for row in names:
            limit = next(corner_verdicts[row][1] for corner_verdicts in verdicts if row in corner_verdicts)
            entries = [block, bench, row, limit]
            for corner, corner_verdicts in zip(crossings, verdicts):
                value, _, met = corner_verdicts.get(row, ("no row", limit, False))
                entries.append(value if met else f"{value}, miss")
                if not met:
                    misses.append(f"- ``{row}`` at {corner}: {value} against {limit}")
            print("   * - " + "\n     - ".join(entries))

    print()
    if misses:
        print("Missed rows:")
        print()
        print("\n".join(misses))
    else:
        print("Every row was met.")


if __name__ == "__main__":
    main()
