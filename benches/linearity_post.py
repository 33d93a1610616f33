#!/usr/bin/env python3
"""IIP3 from the two-tone transient of the linearity bench."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from onaquad import sinefit  # noqa: E402

TONE_DBM = -20.0
WANTED = [10e6, 12e6]
PRODUCTS = [8e6, 14e6]
# 500 ns holds whole periods of every IF tone and of the RF and LO carriers
START, STOP = 30e-9, 530e-9


def main():
    time, wave = sinefit.read_waveform(Path(os.environ.get("SIGNOFF_DIR", ".")) / "linearity.dat", ["ifi", "ifq"])
    results = []
    for channel in ("ifi", "ifq"):
        wanted = [abs(sinefit.fit_tone(time, wave[channel], f, START, STOP)) for f in WANTED]
        products = [abs(sinefit.fit_tone(time, wave[channel], f, START, STOP)) for f in PRODUCTS]
        # each product against its neighbouring tone, the worse side counts
        gaps = [20 * math.log10(wanted[0] / products[0]), 20 * math.log10(wanted[1] / products[1])]
        iip3 = TONE_DBM + sinefit.lower(gaps) / 2
        print(f"{channel}_im3_dbc = {-sinefit.lower(gaps):.3f}")
        print(f"{channel}_iip3_dbm = {iip3:.3f}")
        results.append(iip3)
    print(f"iip3_dbm = {sinefit.lower(results):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sinefit.WaveformError, ValueError) as error:
        sys.exit(f"linearity_post: {error}")
