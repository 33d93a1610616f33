#!/usr/bin/env python3
"""Trims a part at 1.8 V and 27 C by transistor transients, then holds its codes over temperature, supply and band."""
import importlib.util
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import sinefit  # noqa: E402

# the trim bench's deck, which takes the core from signoff's netlist (extracted or schematic)
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_bench)

IF_HZ = 10e6
CENTRE_HZ = 2.44175e9
BAND_HZ = [2.400e9, 2.44175e9, 2.4835e9]
TEMPERATURES = [-40, 85]
SUPPLIES = [1.62, 1.98]
START, STOP = 30e-9, 130e-9
# first guesses of the step sizes; the search replaces them by measured slopes
GAIN_STEP_DB, PHASE_STEP_DEG = 0.07, 0.7
SEARCH_RUNS = 4
WORKERS = int(os.environ.get("TRIMMED_WORKERS", "2"))


def header(temperature, supply):
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, temps = re.subn(r"^\.temp .*$", f".temp {temperature}", text, flags=re.MULTILINE)
    text, vdds = re.subn(r"^\.param vdd=.*$", f".param vdd={supply}", text, flags=re.MULTILINE)
    if temps != 1 or vdds != 1:
        raise RuntimeError("the signoff header has no single .temp and .param vdd line")
    return text


def measure(temperature, supply, lo_hz, gain_code, phase_code):
    """Gain imbalance and phase error seen by the image tone, from one transient."""
    name = f"t{temperature}_v{supply}_lo{lo_hz / 1e6:.2f}_g{gain_code:+d}_p{phase_code:+d}"
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(temperature, supply))
    deck = trim_bench.transient_deck(phase_code, gain_code, rf_hz=lo_hz - IF_HZ, lo_hz=lo_hz, stop=STOP,
                                     header=folder / "header.spice")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error|fatal", done.stdout + done.stderr, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {folder}")
    time_axis, wave = sinefit.read_waveform(folder / "downconvert.dat", ["ifi", "ifq"])
    ifi = sinefit.fit_tone(time_axis, wave["ifi"], IF_HZ, START, STOP)
    ifq = sinefit.fit_tone(time_axis, wave["ifq"], IF_HZ, START, STOP)
    return sinefit.imbalance(ifi, ifq, image=True)


def clamp(code):
    return max(-31, min(31, int(round(code))))


def solve(points, axis, step):
    """Code that nulls one figure, by a secant through the two latest points that differ in that code."""
    latest = points[-1]
    for earlier in reversed(points[:-1]):
        if earlier[0][axis] != latest[0][axis]:
            slope = (latest[1][axis] - earlier[1][axis]) / (latest[0][axis] - earlier[0][axis])
            if slope > 0:
                step = slope
            break
    return clamp(latest[0][axis] - latest[1][axis] / step)


def search():
    """Codes at 1.8 V and 27 C on this process, at most SEARCH_RUNS transients."""
    points = [((0, 0), measure(27, 1.8, CENTRE_HZ, 0, 0))]
    for _ in range(SEARCH_RUNS - 1):
        codes = (solve(points, 0, GAIN_STEP_DB), solve(points, 1, PHASE_STEP_DEG))
        if any(codes == point[0] for point in points):
            break
        points.append((codes, measure(27, 1.8, CENTRE_HZ, *codes)))
    for codes, (gain_db, phase_deg) in points:
        print(f"search: gain code {codes[0]:+d} phase code {codes[1]:+d}: "
              f"{gain_db:+.4f} dB {phase_deg:+.3f} deg, {sinefit.image_rejection_db(gain_db, phase_deg):.2f} dB")
    return max(points, key=lambda point: sinefit.image_rejection_db(*point[1]))


def main():
    started = time.process_time()
    codes, (gain_db, phase_deg) = search()
    print(f"gain_code = {codes[0]}")
    print(f"phase_code = {codes[1]}")
    print(f"trimmed_irr_nominal_db = {sinefit.image_rejection_db(gain_db, phase_deg):.4f}")

    cases = [(temperature, supply, lo_hz) for temperature in TEMPERATURES for supply in SUPPLIES for lo_hz in BAND_HZ]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: measure(*case, *codes), cases))
    rejections = []
    for (temperature, supply, lo_hz), (gain_db, phase_deg) in zip(cases, results):
        rejection = sinefit.image_rejection_db(gain_db, phase_deg)
        rejections.append(rejection)
        label = f"{'m40' if temperature < 0 else temperature}c_{str(supply).replace('.', 'v')}_{lo_hz / 1e6:.0f}mhz"
        print(f"irr_{label}_db = {rejection:.4f}")
        print(f"gain_{label}_db = {gain_db:.4f}")
        print(f"phase_{label}_deg = {phase_deg:.4f}")
    print(f"trimmed_irr_min_db = {sinefit.lower(rejections):.4f}")
    print(f"cpu_children_s = {time.process_time() - started + sum(os.times()[2:4]):.0f}")


if __name__ == "__main__":
    WORK = Path(os.environ.get("SIGNOFF_DIR", "build/trimmed_part"))
    try:
        main()
    except (RuntimeError, sinefit.WaveformError, ValueError, KeyError) as error:
        sys.exit(f"trimmed_part: {error}")
