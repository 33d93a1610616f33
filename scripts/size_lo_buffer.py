#!/usr/bin/env python3
"""Sizes of the LO buffer: CG and CS widths, shunt termination, replicas, drain tanks."""
import math

import numpy as np

from gmid import at_gm_id, table

F0 = 2.44175e9
W0 = 2 * math.pi * F0
LENGTH = 0.15
IBIAS = 25e-6                # from each bias mirror
FINGER = 0.6                 # um, the same finger in each RF device and its replica
LO_PEAK = 0.316              # V at a matched input, LO 0 dBm
SHEET, HEAD = 325.0, 346.0   # res_high_po, ohm per square and ohm*um at the head
CG_FINGERS = 95
CS_FINGERS = 82
PHASE = np.linspace(0, 2 * np.pi, 720, endpoint=False)
ROWS = table("nfet", LENGTH)


def poly_length(ohms, width):
    return (ohms - HEAD / width) * width / SHEET


def drain_current(vgs0, swing, width):
    """Drain current over one LO period while VGS swings by +-swing around vgs0."""
    return width * np.interp(vgs0 + swing * np.cos(PHASE), ROWS["vgs"], ROWS["id_per_um"])


def cg_operating_point(shunt, vgate, width):
    """Source DC and drain current of the CG self-biased by the shunt, solved with the signal applied."""
    low, high = 0.0, vgate
    for _ in range(60):
        source = (low + high) / 2
        if np.mean(drain_current(vgate - source, LO_PEAK, width)) * shunt > source:
            low = source
        else:
            high = source
    return source, drain_current(vgate - source, LO_PEAK, width)


# one bias current on one finger sets the density of both RF devices
density = IBIAS / FINGER
vgs_unit = float(np.interp(density, ROWS["id_per_um"], ROWS["vgs"]))
gm_id = float(np.interp(density, ROWS["id_per_um"], ROWS["gm_id"]))
print(f"finger {FINGER} um at {IBIAS*1e6:.0f} uA: {density*1e6:.1f} uA/um, vgs {vgs_unit:.3f} V, "
      f"gm/ID {gm_id:.2f}, fT {at_gm_id('nfet', LENGTH, gm_id)['ft']/1e9:.0f} GHz")

# CG: the shunt that gives 50 ohm together with the CG's large-signal conductance at 0 dBm
cg_width = CG_FINGERS * FINGER
for shunt in np.arange(80.0, 200.0, 0.5):
    vgate = vgs_unit + CG_FINGERS * IBIAS * shunt
    source, current = cg_operating_point(shunt, vgate, cg_width)
    first = 2 * np.mean(current * np.cos(PHASE))
    if 1 / (1 / shunt + first / LO_PEAK) >= 50:
        break
print(f"CG: {CG_FINGERS} fingers, W = {cg_width:.1f} um, {CG_FINGERS*IBIAS*1e3:.2f} mA at rest, "
      f"small-signal gm {gm_id*CG_FINGERS*IBIAS*1e3:.1f} mS")
print(f"  at 0 dBm: source {source:.3f} V, mean {np.mean(current)*1e3:.2f} mA, "
      f"fundamental {first*1e3:.2f} mA peak, {first/LO_PEAK*1e3:.1f} mS")
print(f"  shunt for a large-signal match {shunt:.1f} ohm")
# the drawn shunt sits lower, so the CG carries more current and swing, and S11 stays near -13 dB
SHUNT = 107.0
print(f"  drawn shunt {SHUNT:.0f} ohm: two w = 5.73 um, l = {poly_length(2*SHUNT, 5.73):.2f} um in parallel")
replica = CG_FINGERS * SHUNT
print(f"  replica: one finger over {replica/1e3:.2f} kohm, w = 1.41 um, l = {poly_length(replica, 1.41):.1f} um")

# CS: the same density from a one-finger diode, gate behind the coupling divider
cs_width = CS_FINGERS * FINGER
coupling, cs_gate = 2e-12, 40e-15
current = drain_current(vgs_unit, LO_PEAK * coupling / (coupling + cs_gate), cs_width)
print(f"CS: {CS_FINGERS} fingers, W = {cs_width:.1f} um, {CS_FINGERS*IBIAS*1e3:.2f} mA at rest, "
      f"fundamental at 0 dBm {2*np.mean(current*np.cos(PHASE))*1e3:.2f} mA peak")
print("  the RF devices see VDS near vdd against about 0.9 V in their replicas, so DIBL adds current "
      "(4 % in the CG and about a third in the CS in the tt run)")

# drain tanks: L to vdd, tapped C into the 200 ohm split node
inductor = 5e-9
print(f"tank: L = {inductor*1e9:.1f} nH, loss {10*W0*inductor:.0f} ohm in parallel, "
      f"total C {1/(W0**2*inductor)*1e12:.2f} pF")
for side, coupling_out, tap in (("CG", 1e-12, 0.4e-12), ("CS", 1e-12, 0.2e-12)):
    print(f"  {side} side: {coupling_out*1e12:.1f} pF into {tap*1e12:.1f} pF, about "
          f"{coupling_out*tap/(coupling_out+tap)*1e12:.2f} pF of the tank C, lifts 200 ohm to about "
          f"{200*(1+tap/coupling_out)**2:.0f} ohm at the drain")
