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
from kawmon.raw import RawFileError, read_raw

FIGURES = {
    "transfer": transfer_figures,
    "function": function_figures,
    "droop": droop_figures,
    "burst": burst_figures,
}


def resolve(name):
    # signoff starts post scripts in the project root and names the run folder in SIGNOFF_DIR
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / name if folder else Path(name)


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kawmon.post",
        description="Print the figures of a kawmon whole-circuit bench from its raw file.",
    )
    parser.add_argument("kind", choices=FIGURES)
    parser.add_argument("file", help="raw file, relative to $SIGNOFF_DIR when that is set")
    args = parser.parse_args(argv)

    path = resolve(args.file)
    try:
        record = read_raw(path)
        figures = FIGURES[args.kind](record.time, **record.waves)
    except RawFileError as error:
        print(f"kawmon.post: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"kawmon.post: {path}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
