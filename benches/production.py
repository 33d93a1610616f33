#!/usr/bin/env python3
"""Production bench: procedure codes on transistors at 1.8 V and 27 C, image rejection judged at the corner."""
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import bench, procedure, sinefit  # noqa: E402

LO_HZ, IF_HZ, START, STOP = procedure.LO_HZ, procedure.IF_HZ, procedure.START, procedure.STOP
BAND_HZ = bench.BAND_HZ
TRIM_TEMPERATURE, TRIM_SUPPLY = 27.0, 1.8
# signoff runs the trim and model benches beside this one
WORKERS = 2


def label(lo_hz):
    return f"{lo_hz / 1e6:.0f}mhz"


class Part:
    """The part on this corner's process, captured at 1.8 V and 27 C and judged at the corner at each band frequency."""

    def __init__(self, work, pool, temperature, supply):
        self.work, self.pool, self.supply = work, pool, supply
        self.trim_header = bench.header_at(work / "trim.spice", TRIM_TEMPERATURE, TRIM_SUPPLY)
        self.at_trim = (temperature, supply) == (TRIM_TEMPERATURE, TRIM_SUPPLY)
        self.judge_header = self.trim_header if self.at_trim else bench.header_at(work / "judge.spice", temperature,
                                                                                  supply)
        # at the trim condition the verifying capture is the centre's judge
        self.judge_hz = [lo_hz for lo_hz in BAND_HZ if not (self.at_trim and lo_hz == LO_HZ)]
        self.count = 0
        self.judges = {}
        self.lock = threading.Lock()

    def capture(self, gain_code, phase_code):
        self.count += 1
        folder = self.work / f"capture{self.count}_gain{gain_code:+d}_phase{phase_code:+d}"
        job = self.pool.submit(bench.image_capture, folder, self.trim_header, TRIM_SUPPLY, gain_code, phase_code)
        # A fourth capture verifies a step from the solved codes, which the procedure keeps unless the
        # step made things worse, so the judges at the stepped codes queue behind it.
        if self.count == 4:
            self.judge(gain_code, phase_code)
        return job.result()

    def judge(self, gain_code, phase_code):
        """Futures of the judging captures at a pair of codes, one for each frequency that needs its own."""
        with self.lock:
            for lo_hz in self.judge_hz:
                key = (gain_code, phase_code, lo_hz)
                if key not in self.judges:
                    folder = self.work / f"judge_{label(lo_hz)}_gain{gain_code:+d}_phase{phase_code:+d}"
                    self.judges[key] = self.pool.submit(bench.image_capture, folder, self.judge_header, self.supply,
                                                        gain_code, phase_code, lo_hz)
            return {lo_hz: self.judges[(gain_code, phase_code, lo_hz)] for lo_hz in self.judge_hz}


def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/production"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMPERATURE))
    supply = float(os.environ.get("SIGNOFF_VDD", TRIM_SUPPLY))
    count = bench.workers("PRODUCTION_WORKERS", WORKERS)
    print(f"trim at {TRIM_SUPPLY} V and {TRIM_TEMPERATURE:g} C, judged at {supply} V and {temperature:g} C, "
          f"image tone at LO - {IF_HZ / 1e6:.0f} MHz, LO {LO_HZ / 1e9:.5f} GHz, window {START * 1e9:.0f} to "
          f"{STOP * 1e9:.0f} ns, {count} workers")

    with ThreadPoolExecutor(max_workers=count) as pool:
        part = Part(work, pool, temperature, supply)
        result = procedure.run(part)
        judged = {lo_hz: job.result() for lo_hz, job in part.judge(result.gain_code, result.phase_code).items()}
        if part.at_trim:
            judged[LO_HZ] = (result.gain_db, result.phase_deg)
        for job in part.judges.values():
            job.result()

    for index, shot in enumerate(result.captures, 1):
        print(f"capture {index}: gain code {shot.gain_code:+d}, phase code {shot.phase_code:+d}: "
              f"{shot.gain_db:+.4f} dB, {shot.phase_deg:+.3f} deg, {shot.image_rejection_db:.2f} dB")
    for note in result.notes:
        print(f"note: {note}")

    centre = judged[LO_HZ]
    band = {lo_hz: sinefit.image_rejection_db(*judged[lo_hz]) for lo_hz in BAND_HZ}
    figures = {
        "image_rejection_db": band[LO_HZ],
        "image_rejection_band_db": sinefit.lower(band.values()),
        "gain_imbalance_db": centre[0],
        "phase_error_deg": centre[1],
    }
    for lo_hz in BAND_HZ:
        figures[f"image_rejection_{label(lo_hz)}_db"] = band[lo_hz]
        figures[f"gain_imbalance_{label(lo_hz)}_db"] = judged[lo_hz][0]
        figures[f"phase_error_{label(lo_hz)}_deg"] = judged[lo_hz][1]
    figures.update({
        "gain_code": result.gain_code,
        "phase_code": result.phase_code,
        "saturated_trims": len(result.saturated),
        "trim_image_rejection_db": result.image_rejection_db,
        "trim_gain_imbalance_db": result.gain_db,
        "trim_phase_error_deg": result.phase_deg,
        "untrimmed_gain_imbalance_db": result.captures[0].gain_db,
        "untrimmed_phase_error_deg": result.captures[0].phase_deg,
        "gain_scale": result.gain_scale,
        "phase_scale": result.phase_scale,
        "captures": len(result.captures),
        "transients": len(result.captures) + len(part.judges),
    })
    bench.print_figures(figures, started)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, procedure.CaptureError, procedure.ProcedureError, sinefit.WaveformError, ValueError,
            KeyError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"production: {error}")
