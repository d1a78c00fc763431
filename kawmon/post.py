import argparse
import os
import sys
from pathlib import Path

from kawmon.measure import (
    MeasureError,
    burst_figures,
    droop_figures,
    function_figures,
    transfer_figures,
)
from kawmon.host import idle_figures
from kawmon.raw import READY_VECTORS, STEP_VECTORS, RawFileError, read_raw
from kawmon.steps import steps_figures

FIGURES = {
    "transfer": transfer_figures,
    "function": function_figures,
    "droop": droop_figures,
    "burst": burst_figures,
    "idle": idle_figures,
}


def resolve(name):
    # signoff starts post scripts in the project root and names the run folder in SIGNOFF_DIR
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / name if folder else Path(name)


def bench_figures(kind, paths):
    if kind == "steps":
        if len(paths) != 2:
            raise MeasureError("steps takes the 66 ps record and the decaying-pulse record")
        records = [read_raw(path, STEP_VECTORS) for path in paths]
        return steps_figures(*((r.time, r.waves["src"], r.waves["store"], r.waves["hold"]) for r in records))
    if len(paths) != 1:
        raise MeasureError(f"{kind} takes one record")
    record = read_raw(paths[0], READY_VECTORS) if kind in ("idle", "burst") else read_raw(paths[0])
    return FIGURES[kind](record.time, **record.waves)


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kawmon.post",
        description="Print the figures of a kawmon whole-circuit bench from its raw file.",
    )
    parser.add_argument("kind", choices=[*FIGURES, "steps"])
    parser.add_argument("files", nargs="+", help="raw files, relative to $SIGNOFF_DIR when that is set")
    args = parser.parse_args(argv)

    paths = [resolve(name) for name in args.files]
    try:
        figures = bench_figures(args.kind, paths)
    except RawFileError as error:
        print(f"kawmon.post: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"kawmon.post: {', '.join(map(str, paths))}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
