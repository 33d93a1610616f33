#!/usr/bin/env python3
"""Prints how far the I/Q gain ratio and phase error move with the LO 3 dB either side of 0 dBm."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from onaquad import downconvert, sinefit  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
try:
    runs = {level: downconvert.figures(folder / f"lo_drive_{index}.dat")
            for index, level in enumerate(("minus3", "zero", "plus3"), start=1)}
except (sinefit.WaveformError, ValueError) as error:
    sys.exit(f"lo_drive_post: {error}")

base = runs["zero"]
gain_shifts, phase_shifts = [], []
for level in ("minus3", "plus3"):
    gain_shift = runs[level]["gain_imbalance_db"] - base["gain_imbalance_db"]
    phase_shift = runs[level]["phase_error_deg"] - base["phase_error_deg"]
    gain_shifts.append(abs(gain_shift))
    phase_shifts.append(abs(phase_shift))
    print(f"gain_shift_{level}_db = {gain_shift:.4f}")
    print(f"phase_shift_{level}_deg = {phase_shift:.4f}")
    print(f"gate_swing_min_{level}_v = {runs[level]['gate_swing_min_v']:.4f}")
print(f"lo_gain_ratio_shift_db = {sinefit.highest(gain_shifts):.4f}")
print(f"lo_phase_shift_deg = {sinefit.highest(phase_shifts):.4f}")
