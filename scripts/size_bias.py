#!/usr/bin/env python3
"""Sizes of the beta-multiplier bias from the gm/ID tables."""
from gmid import at_density, at_gm_id, res_ndiff

CURRENT = 25e-6
K = 4
GM_ID = 10          # moderate inversion for the NMOS pair at L = 1 um
PMOS_WIDTH = 48     # um at L = 0.5, the core mirror and every output

nmos = at_gm_id("nfet", 1.0, GM_ID)
width_m1 = CURRENT / nmos["id_per_um"]
resistance = 2 * (1 - K ** -0.5) / (GM_ID * CURRENT)
# n+ diffusion, whose +1.4e-3/K offsets part of the mobility's fall with temperature
diffusion = res_ndiff(1.0, resistance)
print(f"M1: gm/ID {GM_ID} at {CURRENT * 1e6:.0f} uA, W = {width_m1:.1f} um (L = 1), M2 = {K} x M1")
print(f"Rs = 2 (1 - 1/sqrt(K)) / gm1 = {resistance / 1e3:.2f} kohm, res_generic_nd w = 1 um, l = {diffusion:.1f} um")

pmos = at_density("pfet", 0.5, CURRENT / PMOS_WIDTH)
print(f"PMOS W = {PMOS_WIDTH} um: gm/ID = {pmos['gm_id']:.1f}, VSG = {pmos['vgs']:.2f} V at {CURRENT * 1e6:.0f} uA")
