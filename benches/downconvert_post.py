#!/usr/bin/env python3
"""Prints the downconvert bench's figures from the waveforms it wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from onaquad import downconvert, sinefit  # noqa: E402

try:
    result = downconvert.figures(Path(os.environ.get("SIGNOFF_DIR", ".")) / "downconvert.dat")
except (sinefit.WaveformError, ValueError) as error:
    sys.exit(f"downconvert_post: {error}")
for name, value in result.items():
    print(f"{name} = {value:.4f}")
