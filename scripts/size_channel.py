"""Sizes of the IF channel (mixer, ifload, cmfb) from the gm/ID tables at tt."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gmid import at_gm_id, res_high_po, width_for

IB = 25e-6


def show(name, value, unit):
    print(f"{name:28s} {value:10.4g} {unit}")


# Micromixer: M1 and M3 carry the same current, M2 = 2 M3
core = 1.0e-3
i13 = core / 3
gm_id_in = 15
show("I(M1) = I(M3)", i13 * 1e6, "uA")
show("gm(M1) = gm(M3)", gm_id_in * i13 * 1e3, "mS")
w3 = width_for("nfet", 0.15, gm_id_in, i13)
show("W(M1) = W(M3)", w3, "um")
show("W(M2)", 2 * w3, "um")
show("Gm estimate", (gm_id_in * i13 + 2 * gm_id_in * i13) * 1e3, "mS")
show("replica scale I/25uA", i13 / IB, "")
show("W(M1 replica)", w3 * IB / i13, "um")

# Switches: gate capacitance sets the width, so only the density is chosen here
w_switch = 20
show("W(switch)", w_switch, "um")
show("switch density at crossover", i13 / 2 / w_switch * 1e6, "uA/um")
show("W(switch replica)", w_switch * IB / (i13 / 2), "um")
show("R tail margin (0.17 V)", 0.17 / IB / 1e3, "kohm")
show("R drain offset (0.20 V)", 0.20 / IB / 1e3, "kohm")

# PMOS loads and the cmfb diode that they mirror
i_load = core / 2
gm_id_p = 10
w_load = width_for("pfet", 0.5, gm_id_p, i_load)
show("W(PMOS load) L=0.5", w_load, "um")
ratio = 5
show("W(cmfb diode)", w_load / ratio, "um")
show("diode current", i_load / ratio * 1e6, "uA")

# Differential load and trim legs
r_l = 6e3
g_base = 1e-3 + 1 / r_l + 30e-6
step_pos, step_neg = 0.0068, 0.0083
g_zero = g_base / (1 - 31 * step_pos)
show("G at code zero", g_zero * 1e3, "mS")
for name, fraction in (("positive", step_pos), ("negative", step_neg)):
    r_unit = 1 / (fraction * g_zero)
    show(f"unit leg, {name}", r_unit / 1e3, "kohm")
    show(f"  half-leg l at w=0.35", res_high_po(0.35, r_unit / 2), "um")
    first = 20 * math.log10(1 + fraction) if name == "negative" else -20 * math.log10(1 - fraction)
    show(f"  first step", first, "dB")
show("R_L half l at w=1.41", res_high_po(1.41, r_l / 2), "um")
show("gain estimate code 0", 20 * math.log10(2 / math.pi * 15e-3 / g_zero / 2), "dB")

# CMFB: pair at 50 uA each, steering current out of a fixed sink under the load-mirror diode
i_pair = i_load / ratio / 2
show("pair current each", i_pair * 1e6, "uA")
show("W(pair) L=0.5", width_for("nfet", 0.5, 10, i_pair), "um")
show("W(steering PMOS) L=0.18", width_for("pfet", 0.18, 10, i_pair), "um")
i_sink = i_load / ratio + i_pair
show("sink current (nominal)", i_sink * 1e6, "uA")
# 2 kohm of degeneration was chosen in simulation: it trades loop gain for crossover
r_deg = 2e3
gm_pair = at_gm_id("nfet", 0.5, 10)["gm_id"] * i_pair
gm_loop = 1 / (2 / gm_pair + r_deg)
show("pair Gm", gm_loop * 1e6, "uS")
show("crossover estimate on 5.5 pF", gm_loop * 2 * ratio / (2 * math.pi * 5.5e-12) / 1e6, "MHz")
show("degeneration l at w=0.35", res_high_po(0.35, r_deg), "um")
