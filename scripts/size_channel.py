"""Sizes of the IF channel (mixer, ifload, cmfb) from the gm/ID tables at tt."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gmid import at_gm_id, res_high_po, width_for

IB = 25e-6


def show(name, value, unit):
    print(f"{name:28s} {value:10.4g} {unit}")


# Micromixer: M1 and M3 carry the same current, M2 = 2 M3.
# The mirror is AC-coupled, so the RF node sits near 0.2 V instead of a VGS (see Headroom).
# The drawn devices were sized at i13. The replicas, loads and CMFB below run the mixer at SCALE
# times that, so that each tail at ss_cold still falls as fast as the LO crossings ask (design
# notes, Channel phase slope on the extracted core and Bias current spread over the corners).
i13 = 325e-6
SCALE = 1.35
i_run = SCALE * i13
show("I(M1) = I(M3), sized", i13 * 1e6, "uA")
show("I(M1) = I(M3), run", i_run * 1e6, "uA")
gm_id_cg = 12
w1 = width_for("nfet", 0.15, gm_id_cg, i13)
show("W(M1) L=0.15 gm/ID=12", w1, "um")
gm_id_mirror = 15
mirror = at_gm_id("nfet", 0.18, gm_id_mirror)
w3 = i13 / mirror["id_per_um"]
show("W(M3) L=0.18 gm/ID=15", w3, "um")
# M2 sits at the higher VDS, so 22 fingers against 13 give twice the current
show("W(M2), 22 of 13 fingers", w3 * 22 / 13, "um")
show("gm(M1) + gm(M3)", (gm_id_cg + gm_id_mirror) * i13 * 1e3, "mS")
show("Gm = gm(M1) + gm(M2)", (gm_id_cg + 2 * gm_id_mirror) * i13 * 1e3, "mS")
c_mirror = 3 * gm_id_mirror * i13 / (2 * math.pi * mirror["ft"])
show("mirror gate load (3 Cgg of M3)", c_mirror * 1e15, "fF")
c_couple = 28 * 28 * 2e-15
show("Cc (28 um square MIM)", c_couple * 1e15, "fF")
show("Cc / (Cc + gate load)", c_couple / (c_couple + c_mirror), "")
r_gate = 20e3
show("Rb", r_gate / 1e3, "kohm")
show("  Rb corner", 1 / (2 * math.pi * r_gate * (c_couple + c_mirror)) / 1e6, "MHz")
show("  Rb l at w=0.35", res_high_po(0.35, r_gate), "um")

# Switches: 50 fF a gate node less the trim's 18 fF and 8 fF of wiring, about 1.1 fF/um of gate
w_node = (50 - 18 - 8) / 1.1
show("switch gate per node", w_node, "um")
show("pair A switch (7 um unit)", 7, "um")
show("pair B switch (two units)", 14, "um")
show("density at crossover, pair B", 2 * i13 / 2 / 14 * 1e6, "uA/um")

# Replicas in mixer_bias, 25 uA copies from long-channel mirrors
# M3 and M2 carry 1.0 mA in all at tt with 0.68, found in simulation
show("W(M3 replica), 0.68 for VDS", 0.68 * w3 * IB / i_run, "um")
show("W(M1 replica)", w1 * IB / i_run, "um")
i_switch = 3.5 * IB
show("switch replica current (3.5 copies)", i_switch * 1e6, "uA")
show("W(switch replica), 3.5 um / SCALE", 3.5 / SCALE, "um")
show("R rf node (0.2 V)", 0.2 / IB / 1e3, "kohm")
show("  l at w=0.35", res_high_po(0.35, 0.2 / IB), "um")
show("R tail (0.45 V)", 0.45 / i_switch / 1e3, "kohm")
show("  l at w=0.35", res_high_po(0.35, 0.45 / i_switch), "um")
show("R drain offset (0.20 V)", 0.20 / i_switch / 1e3, "kohm")
show("  l at w=0.35", res_high_po(0.35, 0.20 / i_switch), "um")

# PMOS loads and the cmfb diode that they mirror
# L = 1 um keeps about 37 kohm of ro on each pin, so that little stays across the pins at code +31
# M2 carries about 2.3 times M3 in simulation, because it sits at the higher VDS
i_load = (1 + 2.3) * i_run / 2
gm_id_p = 8
w_load = width_for("pfet", 1, gm_id_p, i_load)
ro_load = at_gm_id("pfet", 1, gm_id_p)["gm_gds"] / (gm_id_p * i_load)
show("W(PMOS load) L=1", w_load, "um")
show("ro of each load", ro_load / 1e3, "kohm")
ratio = 5
show("W(cmfb diode)", w_load / ratio, "um")
show("diode current", i_load / ratio * 1e6, "uA")

# Differential load and trim legs.
# The raise legs are sized so that the last step before code +31 stays at 0.1 dB, the lower
# legs so that their first step stays under 0.1 dB and their last above 0.05 dB.
r_sense = 80e3
g_fixed = 1 / r_sense + 1 / (2 * ro_load)
g_pins = 1e-3 + g_fixed
show("R_fixed (sense and loads)", 1 / g_fixed / 1e3, "kohm")
g_raise = 10 ** (0.1 / 20) * g_pins - g_pins
g_zero = g_pins + 31 * g_raise
g_lower = 13e-6
show("R_L0 (code zero)", 1 / (g_fixed + 31 * g_raise) / 1e3, "kohm")
for name, unit, first, last in (
        ("raise", g_raise, 20 * math.log10(g_zero / (g_zero - g_raise)), 20 * math.log10((g_pins + g_raise) / g_pins)),
        ("lower", g_lower, 20 * math.log10((g_zero + g_lower) / g_zero),
         20 * math.log10((g_zero + 31 * g_lower) / (g_zero + 30 * g_lower)))):
    show(f"unit leg, {name}", 1 / unit / 1e3, "kohm")
    show("  half-leg l at w=0.35", res_high_po(0.35, 1 / unit / 2), "um")
    show("  first and last step", first, "dB")
    show("  ", last, "dB")
show("raise range", 20 * math.log10(g_zero / g_pins), "dB")
show("lower range", 20 * math.log10((g_zero + 31 * g_lower) / g_zero), "dB")
show("R_L half l at w=0.7", res_high_po(0.7, r_sense / 2), "um")
show("gain estimate code 0", 20 * math.log10(2 / math.pi * 15e-3 / g_zero / 2), "dB")

# CMFB: pair at 50 uA each at the sized current, steering current out of a fixed sink under the load-mirror diode
i_pair = i_load / ratio / 2
show("pair current each", i_pair * 1e6, "uA")
show("W(pair) L=0.5", width_for("nfet", 0.5, 10, i_pair), "um")
show("W(steering PMOS) L=0.18", width_for("pfet", 0.18, 10, i_pair), "um")
i_sink = i_load / ratio + i_pair
show("sink current (nominal)", i_sink * 1e6, "uA")
# 4 kohm of degeneration was chosen in simulation at the sized current (it trades loop gain for
# phase margin). The cell takes that resistor's 3.05 um length over SCALE, which with the kit's head
# resistance is about 3.2 kohm
r_deg = 3.2e3
gm_pair = at_gm_id("nfet", 0.5, 10)["gm_id"] * i_pair
gm_loop = 1 / (2 / gm_pair + r_deg)
show("pair Gm", gm_loop * 1e6, "uS")
show("crossover estimate on 5.5 pF", gm_loop * 2 * ratio / (2 * math.pi * 5.5e-12) / 1e6, "MHz")
show("degeneration l at w=0.35", res_high_po(0.35, r_deg), "um")
