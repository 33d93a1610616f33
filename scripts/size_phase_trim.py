#!/usr/bin/env python3
"""Unit capacitors and switches of the phase trim banks."""
import math

F0 = 2.44175e9
UNITS = {"I": 4.3, "Q": 13.0}   # fF, from the .ac sweep of the trim bench
ON_RESISTANCE = 1.1e3 * 0.42    # ohm um of an nfet_01v8 at VGS = 1.8 V, L = 0.15

for side, unit in UNITS.items():
    print(f"{side} nodes, {unit} fF unit")
    for bit in range(5):
        cap = unit * 2 ** bit
        width = max(0.42, 0.05 * cap)
        reactance = 1 / (2 * math.pi * F0 * cap * 1e-15)
        print(f"  bit {bit}: {cap:6.1f} fF, MIM {math.sqrt(cap / 2):.2f} um square, switch W = {width:.2f} um, "
              f"Ron/X = {ON_RESISTANCE / width / reactance:.2f}")
