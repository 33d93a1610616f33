#!/usr/bin/env python3
"""R, L and C of the LR-CR network with the gate load and the inductor's loss absorbed."""
import math

import numpy as np
from scipy.optimize import brentq, fsolve

from gmid import res_high_po

F0 = 2.44175e9
W0 = 2 * math.pi * F0
LO_HZ = 2.44e9          # the LO of the downconvert bench
R = 190.0
Q_INDUCTOR = 10.0
RESISTOR_WIDTH = 5.73   # keeps the head resistance near 59 ohm


def mim(side):
    """cap_mim_m3_1 of a square side in um, at tt."""
    return 2e-15 * (side + 0.15) ** 2


def mim_side(cap):
    return math.sqrt(cap / 2e-15) - 0.15


def poly(width, length):
    """res_high_po in ohm at tt, the inverse of gmid.res_high_po."""
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return 345.8 / (effective + 0.1558) + 325 * (length + 0.247) / effective


def gates(f, inductance, cap, resistance_i, resistance_q, load_i, load_q, extra_i=0, extra_q=0):
    """Phasors of one LO side's I and Q gates against its split node.

    LR branch: L with its series loss, into R_I parallel load_i. CR branch: C into R_Q parallel load_q.
    extra_i and extra_q are further admittances on the gate nodes (trim units that are on).
    """
    w = 2 * math.pi * f
    loss = W0 * inductance / Q_INDUCTOR
    node_i = 1 / (1 / resistance_i + 1j * w * load_i + extra_i)
    node_q = 1 / (1 / resistance_q + 1j * w * load_q + extra_q)
    return node_i / (node_i + loss + 1j * w * inductance), node_q / (node_q + 1 / (1j * w * cap))


def quadrature(f, *network, **extra):
    """Q against I phase less 90 degrees, and the I over Q amplitude in dB."""
    i, q = gates(f, *network, **extra)
    return math.degrees(np.angle(q / i)) - 90, 20 * math.log10(abs(i / q))


# Gate load per node. The switch gates move between off and on over the LO cycle, so their load is
# what the LO fundamental sees, not a small-signal figure. We solve it from the gate quadrature and
# gate ratio that the downconvert bench reads at tt, codes zero, on the network of that run. The load
# then holds the mixer's switch gates, the trim's off-state units and the resistors' substrate
# capacitance, and in the extracted run the core's wiring too.
# Each run: L, CR capacitor side, R_I, R_Q, gate quadrature (deg), gate ratio (dB).
SCHEMATIC_RUN = (15.1e-9, 11.65, poly(RESISTOR_WIDTH, 2.24), poly(RESISTOR_WIDTH, 3.07), -1.2362, 0.2365)
EXTRACTED_RUN = (15.0e-9, 11.65, poly(RESISTOR_WIDTH, 2.07), poly(RESISTOR_WIDTH, 3.04), -0.5227, 0.8036)


def solve_load(run):
    inductance, side, resistance_i, resistance_q, run_quadrature, run_ratio = run

    def error(loads):
        network = (inductance, mim(side), resistance_i, resistance_q, loads[0] * 1e-15, loads[1] * 1e-15)
        quad, ratio = quadrature(LO_HZ, *network)
        return [quad - run_quadrature, ratio - run_ratio]
    load_i, load_q = fsolve(error, [50.0, 50.0])
    return load_i * 1e-15, load_q * 1e-15


def design():
    """L, drawn C, R_I, R_Q and the gate loads per node of the extracted core."""
    load_i, load_q = solve_load(SCHEMATIC_RUN)

    # The CR branch takes C + Cg = 1/(w0 R_I). With equal resistors the gate load leaves the Q gates
    # about 2 dB under the I gates, and the mixers' gain then follows the LO drive differently on
    # I and Q. So R_Q is raised until both gates carry the same swing, and L sets the quadrature, with
    # the inductor's loss included. Both resistors are res_high_po and track each other. C and the
    # resistors are drawn in the core and sized on the schematic's load; L, outside the core, then
    # takes the quadrature on the extracted core's load, which the wiring raises.
    # drawn on a 0.05 um grid (C) and a 0.01 um grid (R), and L to 0.1 nH, each worth under 0.1 degree
    resistance_i = poly(RESISTOR_WIDTH, round(res_high_po(RESISTOR_WIDTH, R), 2))
    cap = mim(round(20 * mim_side(1 / (W0 * resistance_i) - load_q)) / 20)

    def error(values):
        network = (values[0] * 1e-9, cap, resistance_i, values[1], load_i, load_q)
        return list(quadrature(F0, *network))
    _, resistance_q = fsolve(error, [12.0, 1.2 * R])
    resistance_q = poly(RESISTOR_WIDTH, round(res_high_po(RESISTOR_WIDTH, resistance_q), 2))

    load_i, load_q = solve_load(EXTRACTED_RUN)
    inductance = brentq(lambda value: quadrature(F0, value, cap, resistance_i, resistance_q, load_i, load_q)[0],
                        5e-9, 30e-9)
    return round(inductance * 1e10) / 1e10, cap, resistance_i, resistance_q, load_i, load_q


def main():
    inductance, cap, resistance_i, resistance_q, load_i, load_q = design()
    side = mim_side(cap)
    k = W0 * resistance_q * load_q
    print(f"gate load of the extracted core: I {load_i * 1e15:.1f} fF, Q {load_q * 1e15:.1f} fF per node")
    for name, resistance in (("R_I", resistance_i), ("R_Q", resistance_q)):
        print(f"{name} = {resistance:.1f} ohm as res_high_po w = {RESISTOR_WIDTH} um, "
              f"l = {res_high_po(RESISTOR_WIDTH, resistance):.2f} um")
    print(f"k = w0 R_Q Cg = {k:.3f}")
    print(f"drawn C = {cap * 1e15:.1f} fF, MIM {side:.2f} um square")
    print(f"L = {inductance * 1e9:.2f} nH with a series loss of {W0 * inductance / Q_INDUCTOR:.1f} ohm")
    for f in (2.4e9, LO_HZ, F0, 2.4835e9):
        network = (inductance, cap, resistance_i, resistance_q, load_i, load_q)
        i, q = gates(f, *network)
        quad, ratio = quadrature(f, *network)
        print(f"  {f / 1e9:.4f} GHz: quadrature {quad:+.3f} deg, I/Q {ratio:.2f} dB, "
              f"gates {abs(i):.3f} and {abs(q):.3f} of the split node")


if __name__ == "__main__":
    main()
