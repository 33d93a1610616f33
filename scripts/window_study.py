#!/usr/bin/env python3
"""Settling of the IF figures: one long production capture and one long downconvert run, codes zero, fitted
over one-period windows that open later and later, by the IF tone alone, with the LO products, and with
the offset's drift as well.

It runs as a command bench under signoff, which supplies the header and netlist of one corner:
signoff sim build/window_study.toml window_study --corner tt --samples 0, where that file includes
signoff/onaquad.toml and adds a bench whose command is this script. With --from FOLDER it fits the
waveforms of an earlier run again.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import bench, downconvert, procedure, sinefit  # noqa: E402

LONG_STOP = 250e-9
PERIOD = 100e-9
STARTS = [step * 10e-9 for step in range(1, 16)]


def production_run(work):
    folder = work / "production"
    header = bench.header_at(folder / "header.spice", 27, 1.8)
    bench.run_deck(folder, bench.capture_deck(0, 0, procedure.LO_HZ, header, stop=LONG_STOP), ["capture.dat"])
    return sinefit.read_waveform(folder / "capture.dat", bench.CAPTURE_PINS)


def downconvert_run(work):
    folder = work / "downconvert"
    deck = bench.transient_deck(0, 0, rf_hz=downconvert.RF_HZ, lo_hz=downconvert.LO_HZ, stop=LONG_STOP)
    bench.run_deck(folder, deck, ["downconvert.dat"])
    return folder / "downconvert.dat"


# fits compared: the IF tone alone, with the LO products, and with the offset's drift as well
FITS = {"tone": ((), 0), "lo_products": (None, 0), "drift": (None, procedure.DRIFT)}
LATE = [start for start in STARTS if start >= 110e-9]
GAIN_TOLERANCE_DB, PHASE_TOLERANCE_DEG = 0.02, 0.1


def image_figures(time, wave, start, spurs, drift):
    ifi = wave["v(ifi_p)"] - wave["v(ifi_n)"]
    ifq = wave["v(ifq_p)"] - wave["v(ifq_n)"]
    return procedure.measure(time, ifi, ifq, procedure.IF_HZ, start, start + PERIOD, spurs=spurs, drift=drift)


def wanted_figures(time, wave, start, spurs, drift):
    ifi = sinefit.fit_tone(time, wave["ifi"], downconvert.IF_HZ, start, start + PERIOD, spurs=spurs, drift=drift)
    ifq = sinefit.fit_tone(time, wave["ifq"], downconvert.IF_HZ, start, start + PERIOD, spurs=spurs, drift=drift)
    return sinefit.imbalance(ifi, ifq)


def settled(figures):
    """The late value (mean over windows from 110 ns) and the earliest start after which every window
    stays within the tolerances of it, or None."""
    late = [np.mean([figures[start][index] for start in LATE]) for index in (0, 1)]
    earliest = None
    for start in reversed(STARTS):
        gain, phase = figures[start]
        if abs(gain - late[0]) > GAIN_TOLERANCE_DB or abs(phase - late[1]) > PHASE_TOLERANCE_DEG:
            break
        earliest = start
    return late, earliest


def study(name, measure, spurs):
    print(f"{name}: window start, then gain imbalance and phase error for each fit ({', '.join(FITS)})")
    table = {}
    for fit, (fit_spurs, drift) in FITS.items():
        table[fit] = {start: measure(start, spurs if fit_spurs is None else fit_spurs, drift) for start in STARTS}
    for start in STARTS:
        cells = "   ".join(f"{table[fit][start][0]:+.4f} dB {table[fit][start][1]:+.3f} deg" for fit in FITS)
        print(f"  {start * 1e9:5.0f} ns   {cells}")
    for fit in FITS:
        late, earliest = settled(table[fit])
        tag = f"{name}_{fit}"
        print(f"{tag}_late_gain_db = {late[0]:.4f}")
        print(f"{tag}_late_phase_deg = {late[1]:.4f}")
        # a fit that never settles inside the study prints a start past its last window
        print(f"{tag}_settled_ns = {(STARTS[-1] + 10e-9 if earliest is None else earliest) * 1e9:.0f}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/window_study"))
    if len(sys.argv) == 3 and sys.argv[1] == "--from":
        work = Path(sys.argv[2])
        time, wave = sinefit.read_waveform(work / "production" / "capture.dat", bench.CAPTURE_PINS)
        wanted_path = work / "downconvert" / "downconvert.dat"
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            production = pool.submit(production_run, work)
            wanted = pool.submit(downconvert_run, work)
            time, wave = production.result()
            wanted_path = wanted.result()

    lo_hz = procedure.LO_HZ
    study("image", lambda start, spurs, drift: image_figures(time, wave, start, spurs, drift),
          downconvert.lo_products(lo_hz, lo_hz - procedure.IF_HZ))
    common = {start: np.mean(wave["v(ifi_p)"] + wave["v(ifi_n)"], where=(time >= start) & (time <= start + PERIOD)) / 2
              for start in (STARTS[0], STARTS[-1])}
    print(f"image_if_common_mode_first_v = {common[STARTS[0]]:.4f}")
    print(f"image_if_common_mode_last_v = {common[STARTS[-1]]:.4f}")

    wanted_time, wanted_wave = sinefit.read_waveform(wanted_path, ["ifi", "ifq"])
    study("wanted", lambda start, spurs, drift: wanted_figures(wanted_time, wanted_wave, start, spurs, drift),
          downconvert.lo_products(downconvert.LO_HZ, downconvert.RF_HZ))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, sinefit.WaveformError) as error:
        sys.exit(f"window_study: {error}")
