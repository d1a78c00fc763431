#!/usr/bin/env python3
"""Print the schematic and extracted figure of every row side by side, as an RST table.

    back_annotation.py SCHEMATIC_VALUES EXTRACTED_VALUES > table.rst

Each input is the spec/values.csv of one whole signoff run. Where a row has several samples at a
corner (mismatch rows), the sample furthest from zero stands for that corner.
"""
import csv
import sys
from pathlib import Path


def read(path):
    """{(row, corner): (value, unit)}, one figure per row and corner."""
    figures = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split(" sample ")[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: {record['row']} at {record['where']} has no number")
            key = (record["row"], where)
            if key not in figures or abs(value) > abs(figures[key][0]):
                figures[key] = (value, record["unit"])
    if not figures:
        raise SystemExit(f"{path}: no figures")
    return figures


def number(value):
    return f"{value:.4g}"


def table(schematic, extracted):
    rows = [("Row", "Corner", "Unit", "Schematic", "Extracted", "Change")]
    for key in sorted(set(schematic) | set(extracted)):
        row, corner = key
        before = schematic.get(key)
        after = extracted.get(key)
        unit = (after or before)[1]
        change = number(after[0] - before[0]) if before and after else "-"
        rows.append((row, corner, unit, number(before[0]) if before else "not run",
                     number(after[0]) if after else "not run", change))
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(c.ljust(w) for c, w in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows[1:]]
    lines.append(rule)
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: back_annotation.py SCHEMATIC_VALUES EXTRACTED_VALUES")
    for path in argv:
        if not Path(path).is_file():
            raise SystemExit(f"missing: {path}")
    print(table(read(argv[0]), read(argv[1])))


if __name__ == "__main__":
    main(sys.argv[1:])
