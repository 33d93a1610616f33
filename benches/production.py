#!/usr/bin/env python3
"""Production bench: procedure codes on transistors at 1.8 V and 27 C, image rejection judged at the corner."""
import importlib.util
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import procedure, sinefit  # noqa: E402

# the trim bench's deck, which takes the core from signoff's netlist (extracted or schematic)
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_bench)

LO_HZ, IF_HZ, START, STOP = procedure.LO_HZ, procedure.IF_HZ, procedure.START, procedure.STOP
TRIM_TEMPERATURE, TRIM_SUPPLY = 27.0, 1.8
PINS = ["v(ifi_p)", "v(ifi_n)", "v(ifq_p)", "v(ifq_n)"]


def capture(folder, header_path, supply, gain_code, phase_code, lo_hz=LO_HZ):
    """Gain imbalance and phase error of an image tone at LO - 10 MHz, from one transient."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = trim_bench.transient_deck(phase_code, gain_code, rf_hz=lo_hz - IF_HZ, lo_hz=lo_hz, stop=STOP,
                                     header=header_path)
    # the IF pins too, so that a pin near a rail is seen
    deck, count = re.subn(r"^wrdata downconvert\.dat .*$", "wrdata capture.dat " + " ".join(PINS), deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError("the transient deck has no single wrdata line")
    trim_bench.run_deck(folder, deck, ["capture.dat"])
    time_axis, wave = sinefit.read_waveform(folder / "capture.dat", PINS)
    try:
        return procedure.measure(time_axis, (wave["v(ifi_p)"], wave["v(ifi_n)"]),
                                 (wave["v(ifq_p)"], wave["v(ifq_n)"]), IF_HZ, START, STOP, supply=supply)
    except procedure.CaptureError as error:
        raise procedure.CaptureError(f"{folder}: {error}") from None


def workers():
    """PRODUCTION_WORKERS, capped by the cores this process may use."""
    asked = int(os.environ.get("PRODUCTION_WORKERS", "2"))
    if asked < 1:
        raise ValueError(f"PRODUCTION_WORKERS = {asked}")
    return min(asked, len(os.sched_getaffinity(0)))


class Part:
    """The part on this corner's process, captured at 1.8 V and 27 C and judged at the corner."""

    def __init__(self, work, pool, temperature, supply):
        self.work, self.pool, self.supply = work, pool, supply
        self.trim_header = trim_bench.header_at(work / "trim.spice", TRIM_TEMPERATURE, TRIM_SUPPLY)
        self.at_trim = (temperature, supply) == (TRIM_TEMPERATURE, TRIM_SUPPLY)
        self.judge_header = self.trim_header if self.at_trim else trim_bench.header_at(work / "judge.spice", temperature, supply)
        self.count = 0
        self.judges = {}
        self.lock = threading.Lock()

    def capture(self, gain_code, phase_code):
        self.count += 1
        # A fourth capture verifies a step from the solved codes, which the procedure keeps unless the
        # step made things worse, so the judge at the stepped codes runs beside it.
        if self.count == 4 and not self.at_trim:
            self.judge(gain_code, phase_code)
        folder = self.work / f"capture{self.count}_gain{gain_code:+d}_phase{phase_code:+d}"
        return self.pool.submit(capture, folder, self.trim_header, TRIM_SUPPLY, gain_code, phase_code).result()

    def judge(self, gain_code, phase_code):
        with self.lock:
            if (gain_code, phase_code) not in self.judges:
                folder = self.work / f"judge_gain{gain_code:+d}_phase{phase_code:+d}"
                self.judges[(gain_code, phase_code)] = self.pool.submit(
                    capture, folder, self.judge_header, self.supply, gain_code, phase_code)
            return self.judges[(gain_code, phase_code)]


def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/production"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMPERATURE))
    supply = float(os.environ.get("SIGNOFF_VDD", TRIM_SUPPLY))
    print(f"trim at {TRIM_SUPPLY} V and {TRIM_TEMPERATURE:g} C, judged at {supply} V and {temperature:g} C, "
          f"image tone at LO - {IF_HZ / 1e6:.0f} MHz, LO {LO_HZ / 1e9:.5f} GHz, window {START * 1e9:.0f} to "
          f"{STOP * 1e9:.0f} ns")

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        part = Part(work, pool, temperature, supply)
        result = procedure.run(part)
        final = (result.gain_code, result.phase_code)
        judged = (result.gain_db, result.phase_deg) if part.at_trim else part.judge(*final).result()
        for job in part.judges.values():
            job.result()

    for index, shot in enumerate(result.captures, 1):
        print(f"capture {index}: gain code {shot.gain_code:+d}, phase code {shot.phase_code:+d}: "
              f"{shot.gain_db:+.4f} dB, {shot.phase_deg:+.3f} deg, {shot.image_rejection_db:.2f} dB")
    for note in result.notes:
        print(f"note: {note}")

    figures = {
        "image_rejection_db": sinefit.image_rejection_db(*judged),
        "gain_imbalance_db": judged[0],
        "phase_error_deg": judged[1],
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
    }
    trim_bench.print_figures(figures, started)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, procedure.CaptureError, procedure.ProcedureError, sinefit.WaveformError, ValueError,
            KeyError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"production: {error}")
