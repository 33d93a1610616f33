#!/usr/bin/env python3
"""Trim bench: every code of both trims by whole-circuit transient at a 20 MHz IF."""
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import bench, downconvert, sinefit, trim  # noqa: E402
from onaquad.bench import print_figures, run_deck  # noqa: E402

RF_HZ, START, STOP = bench.TRIM_RF_HZ, bench.TRIM_START, bench.TRIM_STOP

# signoff reaches this bench only once the downconvert, production and model benches hold its slots, and
# its transients are then the run's longest path and its last minutes run alone, so it takes every core
WORKERS = 8
# The kit's models are read once for each deck, about 3.4 of the 32 CPU seconds of a transient, so a deck
# runs several codes. Each deck takes 1/(2 workers) of the codes still to hand out, at most eight and at
# least one, so the first decks are long and the last short, and no worker is left with a long deck alone
# at the end.
BATCH_MAX = 8

# every phase code at gain code zero, every gain code at phase code zero
RUNS = sorted({(phase, 0) for phase in trim.CODES} | {(0, gain) for gain in trim.CODES})


def run(batch, work):
    folder = work / f"batch_phase{batch[0][0]:+d}_gain{batch[0][1]:+d}"
    supply = float(os.environ.get("SIGNOFF_VDD", 1.8))
    files = [bench.code_file(*codes) for codes in batch]
    run_deck(folder, bench.batch_deck(batch, rf_hz=RF_HZ, stop=STOP, supply=supply), files)
    return {codes: downconvert.figures(folder / name, rf_hz=RF_HZ, start=START, stop=STOP)
            for codes, name in zip(batch, files)}


def split(runs, count):
    """Decks of decreasing length: each takes 1/(2 count) of the runs still to hand out, capped at
    BATCH_MAX."""
    batches, index = [], 0
    while index < len(runs):
        size = max(1, min(BATCH_MAX, -(-(len(runs) - index) // (2 * count))))
        batches.append(runs[index:index + size])
        index += size
    return batches


def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    count = bench.workers("TRIM_WORKERS", WORKERS)
    batches = split(RUNS, count)
    print(f"{len(RUNS)} transients in {len(batches)} decks on {count} workers")
    results = {}
    with ThreadPoolExecutor(max_workers=count) as pool:
        for job in [pool.submit(run, batch, work) for batch in batches]:
            results.update(job.result())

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
