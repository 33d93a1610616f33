#!/usr/bin/env python3
"""Drift of the gate quadrature and the IF phase error from 1.8 V and 27 C, on each process.

Runs the downconvert bench (whole circuit, codes zero, core extracted) through benches/network_drift.toml
at 1.8 V and 27 C on each process with its passives, and at -40 C and 85 C with 1.62 V and 1.98 V on the
same process, then prints each figure's move from the process's own 27 C point. Outside CI.

    python3 scripts/network_drift.py [--out build/network_drift] [--from-logs]
    python3 scripts/network_drift.py --codes --out build/network_drift

With --codes it instead reruns the trim bench's transient (20 MHz IF) at phase codes -31 and +31 at four
of the drift run's points (the locked corners tt, ss_cold, ss_hot and ff_hot), taking each point's kit
header and netlist from that run's folder, and prints the gate swings. With --split it reruns the tt
reference point's deck as it stands with the split nodes saved, and prints their LO fundamental.

    python3 scripts/network_drift.py --split --out build/network_drift
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/network_drift.toml"
PROCESSES = ["ss", "tt", "ff"]
POINTS = ["ref", "cold_low", "cold_high", "hot_low", "hot_high"]
FIGURES = ["gate_quadrature_deg", "phase_error_deg", "gate_ratio_db", "gate_swing_min_v", "supply_current_ma"]
# the drift limit of the plan's section Temperature compensation
DRIFT_LIMIT_DEG = 0.2


def corners():
    return [f"drift_{process}_{point}" for process in PROCESSES for point in POINTS]


def simulate(out):
    command = ["signoff", "sim", CONFIG, "downconvert", "--corner", ",".join(corners()), "--samples", "0",
               "-j", os.environ.get("DRIFT_CORES", "2"), "--out", out]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out / "drift.log").write_text(done.stdout + done.stderr)
    return done.returncode


def read(out):
    """Figures of each corner's post-processing log; a corner without them is left out."""
    values = {}
    for corner in corners():
        log = ROOT / out / "spec" / "downconvert" / corner / "post.log"
        if not log.is_file():
            continue
        found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE))
        values[corner] = {name: float(found[name]) for name in FIGURES if name in found}
    return values


def report(values):
    lines, worst = [], {}
    header = f"{'corner':22s}" + "".join(f"{name:>22s}" for name in FIGURES) + f"{'dquad':>9s}{'dphase':>9s}"
    lines.append(header)
    for process in PROCESSES:
        reference = values.get(f"drift_{process}_ref")
        for point in POINTS:
            corner = f"drift_{process}_{point}"
            if corner not in values:
                lines.append(f"{corner:22s} missing")
                continue
            row = values[corner]
            text = f"{corner:22s}" + "".join(f"{row.get(name, float('nan')):22.4f}" for name in FIGURES)
            if reference and point != "ref":
                moves = [row[name] - reference[name] for name in ("gate_quadrature_deg", "phase_error_deg")]
                text += "".join(f"{move:+9.3f}" for move in moves)
                for name, move in zip(("quadrature", "phase"), moves):
                    worst[(process, name)] = max(worst.get((process, name), 0), abs(move))
            lines.append(text)
    for (process, name), move in sorted(worst.items()):
        verdict = "within" if move <= DRIFT_LIMIT_DEG else "outside"
        lines.append(f"{process}: largest {name} move {move:.3f} degree, {verdict} {DRIFT_LIMIT_DEG}")
    return "\n".join(lines)


CODE_POINTS = ["drift_tt_ref", "drift_ss_cold_low", "drift_ss_hot_low", "drift_ff_hot_high"]


def signoff_start_up(out):
    """The reruns take the start-up file that signoff wrote for the drift run (the kit's compatibility
    mode among it), so that they simulate as the drift run did."""
    folder = ROOT / out / "spice"
    if not (folder / ".spiceinit").is_file():
        raise RuntimeError(f"{folder} holds no .spiceinit; run the drift first")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def largest_codes(out):
    """Smallest gate swing at phase codes -31 and +31, by the trim bench's deck, two runs at a time."""
    from concurrent.futures import ThreadPoolExecutor
    from onaquad import bench, downconvert
    signoff_start_up(out)

    def one(point, code):
        source = ROOT / out / "spec" / "downconvert" / point
        lines = (source / "run.sp").read_text().splitlines()
        end = lines.index(".include cells.spice")
        folder = ROOT / out / "codes" / f"{point}_phase{code:+d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text("\n".join(lines[:end]) + "\n")
        os.environ["SIGNOFF_NETLIST"] = str(source / "cells.spice")
        deck = bench.transient_deck(code, 0, rf_hz=bench.TRIM_RF_HZ, stop=bench.TRIM_STOP,
                                    header=str(folder / "header.spice"))
        bench.run_deck(folder, deck, ["downconvert.dat"])
        return downconvert.figures(folder / "downconvert.dat", rf_hz=bench.TRIM_RF_HZ, start=bench.TRIM_START,
                                   stop=bench.TRIM_STOP)

    jobs = [(point, code) for point in CODE_POINTS for code in (-31, 31)]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("DRIFT_CORES", "2"))) as pool:
        results = dict(zip(jobs, pool.map(lambda job: one(*job), jobs)))
    lines = []
    for (point, code), result in results.items():
        swings = " ".join(f"{name[11:-2]} {result[name]:.3f}" for name in
                          ("gate_swing_ip_v", "gate_swing_in_v", "gate_swing_qp_v", "gate_swing_qn_v"))
        lines.append(f"{point} phase code {code:+d}: smallest gate swing {result['gate_swing_min_v']:.3f} V "
                     f"({swings})")
    return "\n".join(lines)


def split_nodes(out, point="drift_tt_ref"):
    """LO fundamental at the split nodes and the gates of one drift point, from its own netlist."""
    sys.path.insert(0, str(ROOT))
    from onaquad import bench, downconvert, sinefit
    signoff_start_up(out)

    source = ROOT / out / "spec" / "downconvert" / point
    folder = ROOT / out / "split" / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((source / "cells.spice").read_text())
    columns = ["v(xdut.lop)", "v(xdut.lon)", "gate_ip", "gate_in", "gate_qp", "gate_qn"]
    deck = (source / "run.sp").read_text()
    deck, saves = re.subn(r"^(\.save v\(xdut\.ip\).*)$", r"\1\n.save v(xdut.lop) v(xdut.lon)", deck,
                          flags=re.MULTILINE)
    deck, writes = re.subn(r"^wrdata downconvert\.dat .*$", "wrdata split.dat " + " ".join(columns), deck,
                           flags=re.MULTILINE)
    if saves != 1 or writes != 1:
        raise RuntimeError(f"{source / 'run.sp'} is not the downconvert deck")
    bench.run_deck(folder, deck, ["split.dat"])
    time, wave = sinefit.read_waveform(folder / "split.dat", columns)
    stop = downconvert.STOP
    return {name: abs(sinefit.fit_tone(time, wave[name], downconvert.LO_HZ, stop - 25 / downconvert.LO_HZ, stop))
            for name in columns}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/network_drift")
    parser.add_argument("--from-logs", action="store_true", help="tabulate the last run's logs only")
    parser.add_argument("--codes", action="store_true", help="gate swings at phase codes -31 and +31")
    parser.add_argument("--split", action="store_true", help="split-node swing at the tt reference point")
    args = parser.parse_args()
    if args.split:
        text = "drift_tt_ref LO fundamental: " + ", ".join(
            f"{name} {value:.3f} V" for name, value in split_nodes(args.out).items())
        (ROOT / args.out / "split.txt").write_text(text + "\n")
        print(text)
        return 0
    if args.codes:
        sys.path.insert(0, str(ROOT))
        text = largest_codes(args.out)
        (ROOT / args.out / "codes.txt").write_text(text + "\n")
        print(text)
        return 0
    code = 0 if args.from_logs else simulate(args.out)
    text = report(read(args.out))
    (ROOT / args.out / "drift.txt").write_text(text + "\n")
    print(text)
    return code


if __name__ == "__main__":
    sys.exit(main())
