#!/usr/bin/env python3
"""Plot the transfer curves of a signoff run's transfer benches at one corner."""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kawmon.measure import read_all
from kawmon.raw import read_raw


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/kawmon/spec", help="signoff spec folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--shape", default="rect333")
    parser.add_argument("--out", default="doc/transfer_tt.png")
    args = parser.parse_args()

    figure, (curve, error) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for range_name, colour in (("4v", "tab:blue"), ("16v", "tab:orange")):
        bench = f"transfer_{range_name}_{args.shape}"
        record = read_raw(Path(args.run) / bench / args.corner / f"{bench}.raw")
        readings = sorted(read_all(record.time, **record.waves), key=lambda r: r.event.amplitude)
        pad = [r.event.amplitude for r in readings]
        curve.plot(pad, [1e3 * r.value for r in readings], "o-", color=colour, label=f"{range_name[:-1]} V range")
        error.plot([100 * r.event.amplitude / r.event.full_scale for r in readings],
                   [100 * (r.value / r.event.nominal - 1) for r in readings], "o-", color=colour,
                   label=f"{range_name[:-1]} V range")

    curve.set_xlabel("pad amplitude (V)")
    curve.set_ylabel("reading against baseline (mV)")
    curve.grid(True, alpha=0.3)
    curve.legend(fontsize=8)
    error.axhspan(-5, 5, color="green", alpha=0.08)
    error.set_xlabel("amplitude (% of full scale)")
    error.set_ylabel("reading error (%)")
    error.grid(True, alpha=0.3)
    figure.suptitle(f"kawmon transfer, {args.shape} pulses, {args.corner}, extracted front end", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
