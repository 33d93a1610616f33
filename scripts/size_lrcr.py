#!/usr/bin/env python3
"""R, L and C of the LR-CR network with the gate capacitance absorbed."""
import math

from gmid import res_high_po

F0 = 2.44175e9
W0 = 2 * math.pi * F0
R = 200.0
GATE = 50e-15   # switch gates, trim off-state and wiring on each node

k = W0 * R * GATE
print(f"R = {R:.0f} ohm, k = w0 R Cg = {k:.3f}")
print(f"ideal L = R/w0 = {R / W0 * 1e9:.2f} nH, ideal C = 1/(w0 R) = {1 / (W0 * R) * 1e15:.0f} fF")
drawn = 1 / (W0 * R) - GATE
side = math.sqrt(drawn * 1e15 / 2)
print(f"drawn C = {drawn * 1e15:.0f} fF, MIM {side:.1f} um square")
# the I node is R parallel Cg; keep the LR branch's phase at 45 degrees below the Q branch's
print(f"Q gate share (1 - k)/sqrt(2) = {(1 - k) / math.sqrt(2):.3f} of the split node")
poly = res_high_po(5.73, R)
print(f"R as res_high_po w = 5.73 um: l = {poly:.2f} um")
