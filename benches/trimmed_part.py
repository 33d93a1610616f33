#!/usr/bin/env python3
"""Trims a part at 1.8 V and 27 C by transistor transients, then holds its codes over temperature, supply and band."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import bench, procedure, sinefit  # noqa: E402

CENTRE_HZ = procedure.LO_HZ
BAND_HZ = bench.BAND_HZ
TEMPERATURES = [-40, 85]
SUPPLIES = [1.62, 1.98]
WORKERS = 2


def measure(temperature, supply, lo_hz, gain_code, phase_code):
    """Gain imbalance and phase error seen by the image tone, from one transient."""
    name = f"t{temperature}_v{supply}_lo{lo_hz / 1e6:.2f}_g{gain_code:+d}_p{phase_code:+d}"
    folder = WORK / name
    path = bench.header_at(folder / "header.spice", temperature, supply)
    return bench.image_capture(folder, path, supply, gain_code, phase_code, lo_hz=lo_hz)


class Part:
    def capture(self, gain_code, phase_code):
        return measure(27, 1.8, CENTRE_HZ, gain_code, phase_code)


def search():
    """Codes at 1.8 V and 27 C on this process, by the production procedure."""
    result = procedure.run(Part())
    for shot in result.captures:
        print(f"search: gain code {shot.gain_code:+d} phase code {shot.phase_code:+d}: "
              f"{shot.gain_db:+.4f} dB {shot.phase_deg:+.3f} deg, {shot.image_rejection_db:.2f} dB")
    for note in result.notes:
        print(f"note: {note}")
    return (result.gain_code, result.phase_code), (result.gain_db, result.phase_deg)


def main():
    started = time.process_time()
    codes, (gain_db, phase_deg) = search()
    print(f"gain_code = {codes[0]}")
    print(f"phase_code = {codes[1]}")
    print(f"trimmed_irr_nominal_db = {sinefit.image_rejection_db(gain_db, phase_deg):.4f}")

    cases = [(temperature, supply, lo_hz) for temperature in TEMPERATURES for supply in SUPPLIES for lo_hz in BAND_HZ]
    with ThreadPoolExecutor(max_workers=bench.workers("TRIMMED_WORKERS", WORKERS)) as pool:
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
    except (RuntimeError, procedure.CaptureError, procedure.ProcedureError, sinefit.WaveformError, ValueError,
            KeyError) as error:
        sys.exit(f"trimmed_part: {error}")
