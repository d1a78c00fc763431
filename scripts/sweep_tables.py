#!/usr/bin/env python3
"""Sweep gm/ID and delay tables on the kit's devices with ngspice, into build/tables/."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.35, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
WIDTH = 10.0
LOADS_FF = [2, 5, 10, 20, 50, 100, 200]


def gmid_deck(corner, vdd):
    lines = [f"* gm/ID sweep at {corner}", f".lib {LIB} {corner}", ".option scale=1e-6", f"Vdd vdd 0 {vdd}",
             "Vgs g 0 0", f"Egp gp 0 vdd g 1", "Vds dn 0 0.9", f"Vdsp dp 0 {vdd - 0.9}"]
    probes = []
    for device, (kind, lengths) in DEVICES.items():
        for index, length in enumerate(lengths):
            name = f"x{device}_{index}"
            area = 0.29 * WIDTH
            if kind == "n":
                lines.append(f"{name} dn g 0 0 sky130_fd_pr__{device} W={WIDTH} L={length} "
                             f"ad={area} as={area} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")
            else:
                lines.append(f"{name} dp gp vdd vdd sky130_fd_pr__{device} W={WIDTH} L={length} "
                             f"ad={area} as={area} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")
            internal = f"@m.{name}.msky130_fd_pr__{device}"
            probes.append((device, length, internal))
    lines += [".control", "set num_threads=1"]
    # device internals are kept across a sweep only when saved by name
    for _, _, internal in probes:
        lines.append(" ".join(f"save {internal}[{item}]" for item in ("id", "gm", "gds", "cgg")))
    lines.append(f"dc Vgs 0 {vdd} 0.01")
    for device, length, internal in probes:
        out = f"{device}_L{length}.txt"
        lines.append(f"wrdata {out} abs({internal}[id]) {internal}[gm] {internal}[gds] abs({internal}[cgg])")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def delay_deck(corner, vdd):
    lines = [f"* inverter delay at {corner}", f".lib {LIB} {corner}", ".option scale=1e-6", f"Vdd vdd 0 {vdd}",
             f"Vin in 0 PULSE(0 {vdd} 1n 50p 50p 5n 10n)"]
    for index, load in enumerate(LOADS_FF):
        lines += [f"xn{index} out{index} in 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4",
                  f"xp{index} out{index} in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"c{index} out{index} 0 {load}f"]
    lines += [".control", "set num_threads=1", "tran 2p 12n"]
    for index, load in enumerate(LOADS_FF):
        lines += [f"meas tran fall{index} trig v(in) val={vdd / 2} rise=1 targ v(out{index}) val={vdd / 2} fall=1",
                  f"meas tran rise{index} trig v(in) val={vdd / 2} fall=1 targ v(out{index}) val={vdd / 2} rise=1",
                  f"echo \"delay {load} $&fall{index} $&rise{index}\" >> delays.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    path = folder / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    folder = Path(args.out) / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    # GM/ID
    deck, probes = gmid_deck(args.corner, args.vdd)
    run(deck, folder, "gmid.sp")
    with open(folder / "gmid.csv", "w") as table:
        table.write("device,l_um,vgs,id_per_um,gm_over_id,gain,ft_ghz\n")
        for device, length, _ in probes:
            for row in (folder / f"{device}_L{length}.txt").read_text().split("\n"):
                fields = row.split()
                if len(fields) < 8:
                    continue
                vgs, current, gm, gds, cgg = (float(fields[i]) for i in (0, 1, 3, 5, 7))
                if current < 1e-12 or cgg <= 0 or gds <= 0:
                    continue
                table.write(f"{device},{length},{vgs:.3f},{current / WIDTH:.4e},{gm / current:.3f},"
                            f"{gm / gds:.1f},{gm / (2 * 3.14159265 * cgg) / 1e9:.3f}\n")

    # INVERTER DELAY
    (folder / "delays.txt").unlink(missing_ok=True)
    run(delay_deck(args.corner, args.vdd), folder, "delay.sp")
    with open(folder / "delay.csv", "w") as table:
        table.write("load_ff,fall_ps,rise_ps\n")
        for row in (folder / "delays.txt").read_text().split("\n"):
            fields = row.split()
            if len(fields) == 4:
                table.write(f"{fields[1]},{float(fields[2]) * 1e12:.1f},{float(fields[3]) * 1e12:.1f}\n")
    print(f"tables in {folder}")


LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

if __name__ == "__main__":
    main()
