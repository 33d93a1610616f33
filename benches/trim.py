#!/usr/bin/env python3
"""Trim bench: every code of both trims by whole-circuit transient at a 20 MHz IF."""
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import downconvert, sinefit, trim  # noqa: E402

# RF at LO + 20 MHz; 20 ns of settling, then one IF period, which also holds 122 LO and 123 RF periods
RF_HZ = downconvert.LO_HZ + 20e6
START, STOP = 20e-9, 70e-9

# every phase code at gain code zero, every gain code at phase code zero
RUNS = sorted({(phase, 0) for phase in trim.CODES} | {(0, gain) for gain in trim.CODES})


def pins(code):
    return " ".join("vdd" if bit else "0" for bit in trim.code_pins(code))


def top_level():
    """The top level without its core, which signoff's netlist carries (extracted or schematic)."""
    text = (ROOT / "cells" / "onaquad.spice").read_text()
    text = re.sub(r"^\.include core\.spice$", "", text, flags=re.MULTILINE)
    return text.replace(".include inductor.spice", f".include {ROOT}/cells/inductor.spice")


def transient_deck(phase_code, gain_code, rf_hz=RF_HZ, lo_hz=downconvert.LO_HZ, stop=STOP, header=None):
    """The downconvert deck at another RF, LO, length and codes; header defaults to signoff's."""
    deck = (ROOT / "benches" / "downconvert.sp").read_text()
    header = header or os.environ["SIGNOFF_HEADER"]
    edits = [
        (r"\A[^\n]*", f"whole onaquad, RF {rf_hz / 1e9:.5f} GHz, LO {lo_hz / 1e9:.5f} GHz, "
                      f"phase code {phase_code:+d}, gain code {gain_code:+d}"),
        (r"sin\(0 20m 2\.45g\)", f"sin(0 20m {rf_hz:.8g})"),
        (r"sin\(0 0\.6325 2\.44g\)", f"sin(0 0.6325 {lo_hz:.8g})"),
        (r"^tran 10p 130n 0 10p$", f"tran 10p {stop * 1e9:.0f}n 0 10p"),
        (r"^xdut .*onaquad$", f"xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n {pins(gain_code)} {pins(phase_code)} "
                              "0 i_above_q phase_above_90 onaquad"),
        (r"^\.include \$ROOT/cells/onaquad\.spice$",
         f".include {header}\n.include {os.environ['SIGNOFF_NETLIST']}\n" + top_level()),
    ]
    for pattern, text in edits:
        deck, count = re.subn(pattern, lambda _: text, deck, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"the downconvert deck has {count} matches of {pattern!r}")
    return deck.replace("$ROOT", str(ROOT))


def header_at(path, temperature, supply):
    """A copy of signoff's header at another temperature and supply, same process and passives."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, temps = re.subn(r"^\.temp .*$", f".temp {temperature:g}", text, flags=re.MULTILINE)
    text, vdds = re.subn(r"^\.param vdd=.*$", f".param vdd={supply:g}", text, flags=re.MULTILINE)
    if temps != 1 or vdds != 1:
        raise RuntimeError("the signoff header has no single .temp and .param vdd line")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run_deck(folder, deck, outputs=()):
    """Runs one deck in its own folder; an ngspice error or a missing output file fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b|Timestep too small|fatal", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {folder}")
    for name in outputs:
        if not (folder / name).is_file():
            raise RuntimeError(f"{folder}: ngspice wrote no {name}")
    return log


def print_figures(figures, started):
    """Prints a command bench's figures with its CPU and wall time; a figure that is not finite fails."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60
    figures["wall_minutes"] = (time.monotonic() - started) / 60
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")


def run(codes, work):
    folder = work / f"phase{codes[0]:+d}_gain{codes[1]:+d}"
    run_deck(folder, transient_deck(*codes), ["downconvert.dat"])
    return downconvert.figures(folder / "downconvert.dat", rf_hz=RF_HZ, start=START, stop=STOP)


def workers():
    """TRIM_WORKERS, capped by the cores this process may use."""
    cores = len(os.sched_getaffinity(0))
    asked = int(os.environ.get("TRIM_WORKERS", cores))
    if asked < 1:
        raise ValueError(f"TRIM_WORKERS = {asked}")
    return min(asked, cores)


def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    count = workers()
    print(f"{len(RUNS)} transients on {count} workers")
    with ThreadPoolExecutor(max_workers=count) as pool:
        jobs = {codes: pool.submit(run, codes, work) for codes in RUNS}
        results = {codes: job.result() for codes, job in jobs.items()}

    base = results[(0, 0)]
    phase = {code: results[(code, 0)] for code in trim.CODES}
    gain = {code: results[(0, code)] for code in trim.CODES}

    print("phase code: IF phase moved, gate quadrature moved, I/Q gain moved, smallest gate swing")
    for code, result in phase.items():
        print(f"  {code:+3d}  {result['phase_error_deg'] - base['phase_error_deg']:+8.3f} deg"
              f"  {result['gate_quadrature_deg'] - base['gate_quadrature_deg']:+8.3f} deg"
              f"  {result['gain_imbalance_db'] - base['gain_imbalance_db']:+8.4f} dB"
              f"  {result['gate_swing_min_v']:.3f} V")
    print("gain code: I/Q gain moved, IF phase moved, smallest gate swing")
    for code, result in gain.items():
        print(f"  {code:+3d}  {result['gain_imbalance_db'] - base['gain_imbalance_db']:+8.4f} dB"
              f"  {result['phase_error_deg'] - base['phase_error_deg']:+8.3f} deg"
              f"  {result['gate_swing_min_v']:.3f} V")

    figures = {}
    figures.update(trim.table_figures({code: r["gain_imbalance_db"] for code, r in gain.items()}, "gain", "db"))
    figures.update(trim.table_figures({code: r["phase_error_deg"] for code, r in phase.items()}, "phase", "deg"))
    # the network's own share, read at the gates
    gates = trim.table_figures({code: r["gate_quadrature_deg"] for code, r in phase.items()}, "gate_phase", "deg")
    figures["gate_phase_range_pos_deg"] = gates["gate_phase_range_pos_deg"]
    figures["gate_phase_range_neg_deg"] = gates["gate_phase_range_neg_deg"]
    # each code's effect on the other figure
    figures["phase_code_gain_shift_max_db"] = max(
        abs(r["gain_imbalance_db"] - base["gain_imbalance_db"]) for r in phase.values())
    figures["gain_code_phase_shift_max_deg"] = max(
        abs(r["phase_error_deg"] - base["phase_error_deg"]) for r in gain.values())
    figures["gate_swing_min_v"] = sinefit.lower(r["gate_swing_min_v"] for r in results.values())
    figures["gate_swing_min_pos_v"] = sinefit.lower(r["gate_swing_min_v"] for code, r in phase.items() if code > 0)
    figures["gate_swing_min_neg_v"] = sinefit.lower(r["gate_swing_min_v"] for code, r in phase.items() if code < 0)
    for name in ("conversion_gain_db", "gain_imbalance_db", "phase_error_deg", "gate_quadrature_deg",
                 "gate_ratio_db", "gate_swing_min_v"):
        figures[f"code_zero_{name}"] = base[name]

    print_figures(figures, started)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, sinefit.WaveformError, ValueError, KeyError, OSError,
            subprocess.TimeoutExpired) as error:
        sys.exit(f"trim: {error}")
