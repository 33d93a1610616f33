#!/usr/bin/env python3
"""Sweep nfet_01v8 and pfet_01v8 in ngspice at tt and write gm/ID tables to build/gmid/."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]
WIDTH = 10.0
VDS = 0.6
COLUMNS = ["vgs", "id", "gm", "gds", "cgg", "vth"]


def deck(kind, length, out):
    device = f"sky130_fd_pr__{kind}_01v8"
    probe = f"@m.xm1.m{device}"
    sign = 1 if kind == "nfet" else -1
    return f"""gm/ID sweep {kind} L={length}
.lib {KIT_LIB} tt
.temp 27
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 {device} w={WIDTH} l={length} nf=1 ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.save v(g) i(vd) {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0 {sign * 1.8} {sign * 0.01}
let id = abs(i(vd))
let vgs = abs(v(g))
wrdata {out} vgs id {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth]
.endc
.end
"""


def sweep(kind, length, workdir):
    out = workdir / f"{kind}_{length}.dat"
    path = workdir / f"{kind}_{length}.sp"
    path.write_text(deck(kind, length, out))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not out.exists():
        sys.exit(f"ngspice failed for {kind} L={length}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    # first column is the sweep scale that wrdata always writes
    data = np.loadtxt(out, skiprows=1)[:, 1:]
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        sys.exit(f"unexpected table shape {data.shape} for {kind} L={length}")
    return data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    outdir = Path(args.out)
    work = outdir / "work"
    work.mkdir(parents=True, exist_ok=True)

    for kind in ("nfet", "pfet"):
        for length in LENGTHS:
            data = sweep(kind, length, work)
            vgs, drain, gm, gds, cgg, vth = data.T
            keep = drain > 1e-12
            table = np.column_stack([
                vgs[keep], drain[keep] / WIDTH, gm[keep] / drain[keep],
                gm[keep] / (2 * np.pi * np.abs(cgg[keep])), gm[keep] / gds[keep], np.abs(vth[keep]),
            ])
            name = outdir / f"{kind}_L{length:g}.csv"
            np.savetxt(name, table, delimiter=",", fmt="%.6g",
                       header=f"{kind}_01v8 tt 27C VDS={VDS} W={WIDTH}um L={length}um\n"
                              "vgs_v,id_per_um_a,gm_id_per_v,ft_hz,gm_gds,vth_v")
            print(f"wrote {name}")


if __name__ == "__main__":
    main()
