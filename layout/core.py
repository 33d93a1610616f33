"""Drawn onaquad core: both micromixers, the LR-CR network and the phase trim."""
import math
import sys

import gdstk

# mixer sizes (cells/mixer.spice)
# M1, M3 and M2 share one row and one finger width, M1 and M3 in equal even counts
CG_FINGERS = 8            # M1
MIRROR_FINGERS = 8        # M3
OUTPUT_FINGERS = 16       # M2, twice M3
GM_FINGER_W = 7.0
SWITCH_FINGERS = 4        # each of S1 to S4, a multiple of 4 for ABBA
SWITCH_FINGER_W = 5.0

# network sizes (cells/lrcr.spice)
R_W = 5.73                # one of the kit's res_high_po widths
R_L = 2.25
CR_SIDE = 11.7

# phase trim sizes (cells/phase_trim.spice)
UNIT_I = 1.465            # 4.3 fF unit on the I nodes
UNIT_Q = 2.55             # 13 fF unit on the Q nodes
# leg: (fingers, finger width), two fingers around one drain where the width allows
SWITCHES_I = {4: (2, 1.72), 3: (2, 0.86), 2: (2, 0.43), 1: (1, 0.43), 0: (1, 0.42)}
SWITCHES_Q = {4: (2, 5.2), 3: (2, 2.6), 2: (2, 1.3), 1: (2, 0.65), 0: (1, 0.65)}
BALANCE_SIDE = 2.29       # off-state balance MIM on the I nodes
LOGIC_NW = 0.84
LOGIC_PW = 0.84
INVERTER_NW = 0.42

# layers
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLYRES = (66, 13)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

PITCH = 0.48              # gate pitch of the signal rows
GATE_L = 0.15
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def hwire(cell, layer, x0, x1, y, width):
    box(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    box(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    """Fill a box with a centred array of square cuts."""
    nx = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
    ny = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
    sx = snap(x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2)
    sy = snap(y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2)
    for i in range(nx):
        for j in range(ny):
            cx = round(sx + i * (size + space), 4)
            cy = round(sy + j * (size + space), 4)
            box(cell, layer, cx, cy, cx + size, cy + size)


# via stacks: metals in order, landing pads, and cut size and space between each pair
STACK = ["li", "m1", "m2", "m3", "m4"]
METAL = {"li": LI, "m1": M1, "m2": M2, "m3": M3, "m4": M4}
PAD = {"li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.5, "m4": 0.5}
CUT = {("li", "m1"): (MCON, 0.17, 0.19), ("m1", "m2"): (VIA1, 0.15, 0.17),
       ("m2", "m3"): (VIA2, 0.2, 0.2), ("m3", "m4"): (VIA3, 0.2, 0.2)}


def via(cell, x, y, low, high, wide=0.0, tall=0.0):
    """Stack of vias from metal low to metal high, centred at (x, y)."""
    i0, i1 = STACK.index(low), STACK.index(high)
    for k in range(i0, i1):
        a, b = STACK[k], STACK[k + 1]
        layer, size, space = CUT[(a, b)]
        w = max(size, wide)
        h = max(size, tall)
        cuts(cell, layer, size, space, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for k in range(i0, i1 + 1):
        m = STACK[k]
        p = PAD[m]
        grow = {"li": 0.0, "m1": 0.075, "m2": 0.085, "m3": 0.15, "m4": 0.15}[m]
        w = max(p, wide + 2 * grow) if wide else p
        h = max(p, tall + 2 * grow) if tall else p
        box(cell, METAL[m], x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ---------------------------------------------------------------------------
# multi-finger MOS row with shared diffusion

class Row:
    """Positions of a drawn row, for wiring outside it."""

    def __init__(self, x0, y0, w, n, pitch):
        self.x0, self.y0, self.w, self.n, self.pitch = x0, y0, w, n, pitch
        self.sd_width = pitch - GATE_L

    def sd_x(self, j):
        return self.x0 + self.sd_width / 2 + j * self.pitch

    def gate_x(self, i):
        return self.x0 + self.sd_width + GATE_L / 2 + i * self.pitch

    @property
    def x1(self):
        return self.x0 + self.sd_width + self.n * self.pitch

    @property
    def y1(self):
        return self.y0 + self.w


def mos_row(cell, x0, y0, w, sd, gates, pmos=False, bars=None, ties=None,
            risers=None, pitch=PITCH):
    """Fingers with shared diffusion.

    sd: net of each diffusion strip (None leaves it without contacts).
    gates: net of each finger.
    bars: net -> "top" or "bottom", a poly bar strapped in metal 1 over the fingers of that net.
    ties: finger index -> "top" or "bottom", a dummy whose gate goes by li to the outer strip.
    risers: net -> y, metal 2 from each strip of that net to y.
    """
    bars = bars or {}
    ties = ties or {}
    risers = risers or {}
    n = len(gates)
    row = Row(x0, y0, w, n, pitch)
    box(cell, DIFF, x0, y0, row.x1, y0 + w)
    implant = PSDM if pmos else NSDM
    box(cell, implant, x0 - 0.125, y0 - 0.125, row.x1 + 0.125, y0 + w + 0.125)

    # diffusion strips
    for j, net in enumerate(sd):
        if net is None:
            continue
        xc = row.sd_x(j)
        cuts(cell, LICON, 0.17, 0.17, xc - 0.085, y0 + 0.08, xc + 0.085, y0 + w - 0.08)
        box(cell, LI, xc - 0.085, y0, xc + 0.085, y0 + w)
        cuts(cell, MCON, 0.17, 0.19, xc - 0.085, y0 + 0.08, xc + 0.085, y0 + w - 0.08)
        box(cell, M1, xc - 0.13, y0, xc + 0.13, y0 + w)
        if j > 0 and sd[j - 1] == net:
            # strips on both sides of a dummy: one riser, metal 1 joined
            box(cell, M1, row.sd_x(j - 1), y0, xc, y0 + 0.29)
        if net in risers and not (j + 1 < len(sd) and sd[j + 1] == net):
            # Vias only at the strip's end where the riser leaves: metal 2 along the whole
            # strip would add to the drain's coupling to its neighbours.
            ytop = risers[net]
            reach = min(w, 0.6)
            if ytop > y0 + w / 2:
                ya, yb = y0 + w - reach, y0 + w
                box(cell, M2, xc - 0.14, ya, xc + 0.14, ytop + 0.25)
            else:
                ya, yb = y0, y0 + reach
                box(cell, M2, xc - 0.14, ytop - 0.25, xc + 0.14, yb)
            cuts(cell, VIA1, 0.15, 0.17, xc - 0.075, ya + 0.085, xc + 0.075, yb - 0.085)
            via(cell, xc, ytop, "m2", "m3")

    # gates
    ybar = {"top": y0 + w + 0.505, "bottom": y0 - 0.505}
    ytie = {"top": y0 + w + 1.2, "bottom": y0 - 1.2}
    for i, g in enumerate(gates):
        xg = row.gate_x(i)
        ylo, yhi = y0 - 0.13, y0 + w + 0.13
        side = bars.get(g)
        if side == "bottom":
            ylo = ybar["bottom"]
        elif side == "top":
            yhi = ybar["top"]
        tie = ties.get(i)
        if tie == "bottom":
            ylo = ytie["bottom"]
        elif tie == "top":
            yhi = ytie["top"]
        box(cell, POLY, xg - GATE_L / 2, ylo, xg + GATE_L / 2, yhi)
        if tie:
            yt = ytie[tie]
            box(cell, POLY, xg - 0.165, yt - 0.165, xg + 0.165, yt + 0.165)
            box(cell, LICON, xg - 0.085, yt - 0.085, xg + 0.085, yt + 0.085)
            box(cell, NPC, xg - 0.185, yt - 0.185, xg + 0.185, yt + 0.185)
            outer = 0 if i == 0 else n
            xs = row.sd_x(outer)
            box(cell, LI, min(xs, xg) - 0.085, yt - 0.165, max(xs, xg) + 0.085, yt + 0.165)
            if tie == "bottom":
                box(cell, LI, xs - 0.085, yt - 0.085, xs + 0.085, y0 + 0.2)
            else:
                box(cell, LI, xs - 0.085, y0 + w - 0.2, xs + 0.085, yt + 0.085)
    bar_ends = {}
    for net, side in bars.items():
        idx = [i for i, g in enumerate(gates) if g == net]
        if not idx:
            continue
        xa, xb = row.gate_x(idx[0]), row.gate_x(idx[-1])
        yb = ybar[side]
        box(cell, POLY, xa - 0.165, yb - 0.165, xb + 0.165, yb + 0.165)
        box(cell, NPC, xa - 0.185, yb - 0.185, xb + 0.185, yb + 0.185)
        box(cell, LI, xa - 0.165, yb - 0.085, xb + 0.165, yb + 0.085)
        for i in idx:
            xg = row.gate_x(i)
            box(cell, LICON, xg - 0.085, yb - 0.085, xg + 0.085, yb + 0.085)
            box(cell, MCON, xg - 0.085, yb - 0.085, xg + 0.085, yb + 0.085)
        box(cell, M1, xa - 0.145, yb - 0.145, xb + 0.145, yb + 0.145)
        bar_ends[net] = (xa, xb, yb)
    row.bars = bar_ends
    return row


# ---------------------------------------------------------------------------
# taps, resistor, capacitor

def tap_strip(cell, x0, y0, x1, y1, ntype=False):
    """Tap strip with contacts up to metal 1 (0.41 um or wider)."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, NSDM if ntype else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, LICON, 0.17, 0.17, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    box(cell, LI, x0, y0, x1, y1)
    cuts(cell, MCON, 0.17, 0.19, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    box(cell, M1, x0, y0, x1, y1)


def tap_ring(cell, x0, y0, x1, y1, width=0.41, ntype=False):
    """Ring whose inner edge is the box (x0, y0, x1, y1)."""
    tap_strip(cell, x0 - width, y0 - width, x1 + width, y0, ntype)
    tap_strip(cell, x0 - width, y1, x1 + width, y1 + width, ntype)
    tap_strip(cell, x0 - width, y0, x0, y1, ntype)
    tap_strip(cell, x1, y0, x1 + width, y1, ntype)


RES_HEAD = 2.08           # contact slot 2 um and poly end


def res_high_po(cell, xc, yc, w=R_W, l=R_L):
    """res_high_po along y; returns the centres of its two heads (bottom, top)."""
    half = l / 2 + RES_HEAD
    box(cell, POLY, xc - w / 2, yc - half, xc + w / 2, yc + half)
    box(cell, POLYRES, xc - w / 2, yc - l / 2, xc + w / 2, yc + l / 2)
    box(cell, PSDM, xc - w / 2 - 0.11, yc - half - 0.11, xc + w / 2 + 0.11, yc + half + 0.11)
    box(cell, NPC, xc - w / 2 - 0.095, yc - half - 0.095, xc + w / 2 + 0.095, yc + half + 0.095)
    box(cell, RPM, xc - w / 2 - 0.2, yc - half - 0.2, xc + w / 2 + 0.2, yc + half + 0.2)
    slots = int((w - 0.19 - 0.285 * 2) // 0.71) + 1
    first = xc - (slots - 1) * 0.71 / 2 - 0.095
    heads = []
    for sign in (-1, 1):
        ya, yb = sorted((yc + sign * l / 2, yc + sign * (l / 2 + 2.0)))
        for k in range(slots):
            box(cell, LICON, first + k * 0.71, ya, first + k * 0.71 + 0.19, yb)
        la, lb = sorted((yc + sign * (l / 2 - 0.08), yc + sign * half))
        box(cell, LI, xc - w / 2, la, xc + w / 2, lb)
        cuts(cell, MCON, 0.17, 0.19, xc - w / 2 + 0.06, la + 0.1, xc + w / 2 - 0.06, lb - 0.1)
        box(cell, M1, xc - w / 2, la, xc + w / 2, lb)
        heads.append((xc, (la + lb) / 2))
    return heads


def mim(cell, x0, y0, w, l, plate=0.2):
    """cap_mim_m3_1: top plate in metal 4, bottom plate the metal 3 around it."""
    box(cell, CAPM, x0, y0, x0 + w, y0 + l)
    box(cell, M3, x0 - plate, y0 - plate, x0 + w + plate, y0 + l + plate)
    cuts(cell, VIA3, 0.2, 0.2, x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3)
    box(cell, M4, x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)


# ---------------------------------------------------------------------------
# micromixer, drawn for the right-hand (Q) half with the I/Q axis at x = 0

def gm_sequence():
    """CG, mirror diode and mirror output interdigitated, dummies at the ends.

    X = M3 M1 M1 M3 around a tail-A drain, Y = M2 M2 around a tail-B drain.
    """
    assert CG_FINGERS == MIRROR_FINGERS and CG_FINGERS % 2 == 0 and OUTPUT_FINGERS % 2 == 0
    nx, ny = CG_FINGERS // 2, OUTPUT_FINGERS // 2
    xpos = {int((k + 0.5) * (nx + ny) / nx) for k in range(nx)}
    blocks = ["X" if i in xpos else "Y" for i in range(nx + ny)]
    sd, gates = ["vss"], ["dummy"]
    sd.append("vss")
    for b in blocks:
        if b == "Y":
            gates += ["rf", "rf"]
            sd += ["tb", "vss"]
        else:
            gates += ["rf", "vcg", "vcg", "rf"]
            sd += ["rf", "ta", "rf", "vss"]
    gates.append("dummy")
    sd.append("vss")
    assert gates.count("vcg") == CG_FINGERS
    assert gates.count("rf") == MIRROR_FINGERS + OUTPUT_FINGERS
    return sd, gates


def switch_sequence(gp_drain, gn_drain):
    """ABBA of the two switches of one tail, dummies at the ends."""
    assert SWITCH_FINGERS % 4 == 0, "each half of ABBA needs whole pairs of fingers"
    half = SWITCH_FINGERS // 2
    gates = ["dummy"] + ["gp"] * half + ["gn"] * SWITCH_FINGERS + ["gp"] * half + ["dummy"]
    sd = ["t", "t"]
    for i in range(1, len(gates) - 1):
        if i % 2 == 1:
            sd.append(gp_drain if gates[i] == "gp" else gn_drain)
        else:
            sd.append("t")
    sd.append("t")
    return sd, gates


def mixer_cell(lib):
    c = lib.new_cell("mixer")
    info = {}
    track_w = 0.5

    # CG and mirror row
    sd, gates = gm_sequence()
    gx0, gy0 = 1.5, 2.2
    # tails at the two ends of the stack, rf between quiet tracks
    ytr = {"ta": 10.6, "vss": 11.5, "rf": 12.4, "vcg": 13.3, "tb": 14.2}
    row = mos_row(c, gx0, gy0, GM_FINGER_W, sd, gates, bars={"vcg": "top", "rf": "bottom"},
                  ties={0: "bottom", len(gates) - 1: "bottom"},
                  risers={k: ytr[k] for k in ("vss", "rf", "ta", "tb")})
    xright = row.x1 + 2.0
    gm_x = {net: [row.sd_x(j) for j, n in enumerate(sd) if n == net] for net in ("ta", "tb")}

    # substrate taps below, tied to the vss track at the right
    tap_strip(c, 0.6, 0, xright, 0.41)
    via(c, row.x1 + 1.6, 0.205, "m1", "m2")
    vwire(c, M2, row.x1 + 1.6, 0.205, ytr["vss"], 0.37)
    via(c, row.x1 + 1.6, ytr["vss"], "m2", "m3")

    # rf gate bar to the rf track at the left
    xa, xb, yb = row.bars["rf"]
    hwire(c, M1, 0.5, xb, yb, 0.29)
    via(c, 0.5, yb, "m1", "m2")
    vwire(c, M2, 0.5, yb, ytr["rf"], 0.37)
    via(c, 0.5, ytr["rf"], "m2", "m3")

    # CG gate bar to the vcg track at the right
    xa, xb, yb = row.bars["vcg"]
    hwire(c, M1, xa, row.x1 + 1.0, yb, 0.29)
    via(c, row.x1 + 1.0, yb, "m1", "m2")
    vwire(c, M2, row.x1 + 1.0, yb, ytr["vcg"], 0.37)
    via(c, row.x1 + 1.0, ytr["vcg"], "m2", "m3")

    # switch wells in one deep n-well, one isolated p-well per tail
    dn_x0, dn_y0 = 3.2, 15.4
    inset = 1.1                      # p-well edge inside the deep n-well edge
    ring_gap = 0.2                   # p-well edge to the tail's tap ring
    clear_side, clear_bottom, clear_top = 0.35, 1.7, 1.0
    stripe = 1.6
    n_sw = 2 * SWITCH_FINGERS + 2
    row_w = PITCH - GATE_L + n_sw * PITCH
    ring_in_w = row_w + 2 * clear_side
    hole_w = ring_in_w + 2 * 0.41 + 2 * ring_gap
    hole_h = SWITCH_FINGER_W + clear_bottom + clear_top + 2 * 0.41 + 2 * ring_gap
    holes = []
    rows = []
    hy0 = dn_y0 + inset
    for k, (tail, gp_drain, gn_drain) in enumerate((("ta", "op", "on"), ("tb", "on", "op"))):
        hx0 = dn_x0 + inset + k * (hole_w + stripe)
        holes.append((hx0, hy0, hx0 + hole_w, hy0 + hole_h))
        rx0 = hx0 + ring_gap + 0.41 + clear_side
        ry0 = hy0 + ring_gap + 0.41 + clear_bottom
        rows.append((tail, gp_drain, gn_drain, rx0, ry0))
    dn_x1 = holes[-1][2] + inset
    dn_y1 = hy0 + hole_h + inset
    box(c, DNWELL, dn_x0, dn_y0, dn_x1, dn_y1)
    outer = gdstk.rectangle((dn_x0 - 0.4, dn_y0 - 0.4), (dn_x1 + 0.4, dn_y1 + 0.4))
    cut = [gdstk.rectangle(h[:2], h[2:]) for h in holes]
    for p in gdstk.boolean(outer, cut, "not", layer=NWELL[0], datatype=NWELL[1]):
        c.add(p)
    # n-well ring taps, to vdd
    tap_ring(c, dn_x0 + 0.52, dn_y0 + 0.52, dn_x1 - 0.52, dn_y1 - 0.52, ntype=True)
    xs = holes[0][2] + stripe / 2
    tap_strip(c, xs - 0.205, dn_y0 + 0.52, xs + 0.205, dn_y1 - 0.52, ntype=True)

    # switch tails meet their own tracks, joined to the CG and mirror tracks at the ends
    ysw = {"tb": 15.2, "ta": 16.4}
    jumper = {"ta": 1.15, "tb": dn_x1 + 0.5}
    for net, x in jumper.items():
        via(c, x, ytr[net], "m2", "m3")
        vwire(c, M2, x, ytr[net], ysw[net], 0.37)
        via(c, x, ysw[net], "m2", "m3")

    ytop = {"vdd": dn_y1 + 1.0, "op": dn_y1 + 1.9, "on": dn_y1 + 2.8}
    glines = {}
    sw_x = {}
    for tail, gp_drain, gn_drain, rx0, ry0 in rows:
        sd, gates = switch_sequence(gp_drain, gn_drain)
        sd = [tail if s == "t" else s for s in sd]
        sw_x[tail] = [rx0 + (PITCH - GATE_L) / 2 + j * PITCH for j, n in enumerate(sd) if n == tail]
        sw = mos_row(c, rx0, ry0, SWITCH_FINGER_W, sd, gates, bars={"gp": "bottom", "gn": "top"},
                     ties={0: "bottom", len(gates) - 1: "bottom"},
                     risers={tail: ysw[tail], gp_drain: ytop[gp_drain], gn_drain: ytop[gn_drain]})
        # tail tap ring, tied to the tail risers where they cross it
        ix0, iy0 = rx0 - clear_side, ry0 - clear_bottom
        ix1, iy1 = sw.x1 + clear_side, sw.y1 + clear_top
        tap_ring(c, ix0, iy0, ix1, iy1)
        for j, net in enumerate(sd):
            if net == tail and not (j + 1 < len(sd) and sd[j + 1] == net):
                xc = sw.sd_x(j)
                cuts(c, VIA1, 0.15, 0.17, xc - 0.075, iy0 - 0.28, xc + 0.075, iy0 - 0.13)
        # gate bars up to metal 3, at strips whose risers go the other way
        xa, xb, yb = sw.bars["gp"]
        xv = sw.sd_x(2)
        via(c, xv, yb, "m1", "m3")
        glines.setdefault("gp", [yb, []]).__getitem__(1).append(xv)
        xa, xb, yb = sw.bars["gn"]
        xv = sw.sd_x(1 + SWITCH_FINGERS)
        via(c, xv, yb, "m1", "m3")
        glines.setdefault("gn", [yb, []]).__getitem__(1).append(xv)
    # gate lines in metal 3 out to the left, then up in metal 4
    xout = {"gp": dn_x0 - 0.6, "gn": dn_x0 - 1.6}
    for net, (yb, xvs) in glines.items():
        hwire(c, M3, xout[net] - 0.25, max(xvs) + 0.25, yb, 0.5)
        via(c, xout[net], yb, "m3", "m4")
    info["gate_x"] = xout
    info["gate_y"] = {k: v[0] for k, v in glines.items()}

    # vdd to the n-well ring
    xv = dn_x1 - 0.315
    via(c, xv, dn_y1 - 0.315, "m1", "m2")
    vwire(c, M2, xv, dn_y1 - 0.315, ytop["vdd"], 0.37)
    via(c, xv, ytop["vdd"], "m2", "m3")

    # tracks
    xend = max(xright, dn_x1 + 1.0)
    # tail tracks only as long as their risers need, to keep the tails light
    spans = {}
    for net in ("ta", "tb"):
        xs = gm_x[net] + [jumper[net]]
        spans[net] = (min(xs) - 0.25, max(xs) + 0.25)
        xs = sw_x[net] + [jumper[net]]
        hwire(c, M3, min(xs) - 0.25, max(xs) + 0.25, ysw[net], track_w)
    for net, y in ytr.items():
        x0, x1 = spans.get(net, (0.0 if net in ("vss", "rf") else 0.3, xend))
        hwire(c, M3, x0, x1, y, track_w)
    for net, y in ytop.items():
        x0 = 0.0 if net == "vdd" else 0.3
        hwire(c, M3, x0, xend, y, track_w)
    info["pwell"] = (hole_w, hole_h)
    info["tracks"] = dict(ytr, **ytop)
    info["spans"] = spans
    info["width"] = xend
    return c, info


# ---------------------------------------------------------------------------
# phase trim bank, network and decode of one half, drawn right of the axis

def mirrored(cell, src, xc):
    """Add the polygons of src to cell, mirrored about x = xc."""
    for p in src.polygons:
        q = p.copy()
        q.mirror((xc, 0), (xc, 1))
        cell.add(q)


def leg_rows(unit):
    """Row y offsets of the units of each leg, leg 4 at the bottom."""
    pitch = unit + 0.84
    rows, y = {}, 0.0
    for leg, count in ((4, 4), (3, 2), (2, 1), (1, 1), (0, 1)):
        rows[leg] = [y + k * pitch for k in range(count)]
        y += count * pitch + 0.7
    return rows, y - 0.7 - 0.84


def trim_switch(cell, x0, yd, fingers, w):
    """Leg switch: drain strip in the middle (two fingers) or at the left.

    Returns the drain via point height, the gate line and the vss line heights.
    """
    yd = snap(yd)
    y1 = yd - 0.45
    y0 = y1 - w
    if fingers == 2:
        sd, gates = ["vss", "d", "vss"], ["en", "en"]
    else:
        sd, gates = ["d", "vss"], ["en"]
    row = mos_row(cell, x0, y0, w, sd, gates, bars={"en": "bottom"})
    yv = y0 - 1.1
    for j, net in enumerate(sd):
        xc = row.sd_x(j)
        cuts(cell, VIA1, 0.15, 0.17, xc - 0.075, y0 + 0.085, xc + 0.075, max(y0 + 0.235, y1 - 0.085))
        if net == "d":
            box(cell, M2, xc - 0.14, y0, xc + 0.14, yd)
        else:
            box(cell, M2, xc - 0.14, yv, xc + 0.14, y1)
            via(cell, xc, yv, "m1", "m2")
    return row, yd, row.bars["en"][2], yv


def bank_half(cell, unit, switches, x_line, x_edge, y0):
    """Units, plates, top-plate straps and leg switches of one node.

    x_line: node line in metal 4. x_edge: channel edge, where the gate and vss lines stop.
    Returns the heights of each leg's gate line and of its vss line.
    """
    rows, height = leg_rows(unit)
    pitch = unit + 0.84
    xb0 = x_line + 1.5
    cols = [xb0 + c * pitch for c in range(4)]
    bank_x1 = cols[-1] + unit
    x_sw = bank_x1 + 0.2 + 1.8
    lines = {}
    for leg in (4, 3, 2, 1, 0):
        count = 2 ** leg
        ys = rows[leg]
        units = []
        for r, yr in enumerate(ys):
            for c in range(4):
                if len(units) < count:
                    units.append((cols[3 - c], y0 + yr))
        for (ux, uy) in units:
            mim(cell, ux, uy, unit, unit)
        ylo = min(u[1] for u in units)
        yhi = max(u[1] for u in units) + unit
        xlo = min(u[0] for u in units)
        box(cell, M3, xlo - 0.2, ylo - 0.2, bank_x1 + 0.2, yhi + 0.2)
        # switch at the band centre, drain into the plate extension
        fingers, w = switches[leg]
        yd = (ylo + yhi) / 2
        row, yd, yg, yv = trim_switch(cell, x_sw, yd, fingers, w)
        xd = row.sd_x(1 if fingers == 2 else 0)
        xpv = bank_x1 + 1.2
        box(cell, M3, bank_x1, yd - 0.25, xpv + 0.25, yd + 0.25)
        via(cell, xpv, yd, "m2", "m3")
        hwire(cell, M2, xpv, xd, yd, 0.37)
        xa, xb, _ = row.bars["en"]
        hwire(cell, M1, xa, x_edge, yg, 0.29)
        tap_strip(cell, row.sd_x(0) - 0.2, yv - 0.205, x_edge, yv + 0.205)
        lines[leg] = (yg, yv)
    # top-plate straps: one per column, joined below the bank and run to the node line
    ybot = y0 - 0.9
    for c in cols:
        top = max(y0 + r for leg in rows for r in rows[leg]) + unit
        vwire(cell, M4, c + unit / 2, ybot, top - 0.2, 0.5)
    hwire(cell, M4, x_line, cols[-1] + unit / 2 + 0.25, ybot, 0.6)
    return lines, bank_x1, x_sw, y0 + height


DECODE_PITCH = 0.9
NAND_X0 = 1.95            # NAND diffusion right of the inverter's
N_Y0, P_Y0 = 1.0, 3.1
VSS_RAIL = (0.0, 0.41)
VDD_RAIL = (4.3, 4.71)
NWELL_Y = (2.92, 4.89)


def and_gate(cell, x0, y0, a_line, b_line, out_y, lines_y):
    """AND of a and b: NAND and inverter on shared rails.

    The a and b pads rise in metal 2 to their input lines, the output falls in metal 2 to out_y.
    Returns the x of the output.
    """
    p = DECODE_PITCH
    top = y0 + N_Y0 + LOGIC_NW
    ninv = mos_row(cell, x0, top - INVERTER_NW, INVERTER_NW, ["y", "vss"], ["x"],
                   bars={"x": "top"}, pitch=p)
    nnand = mos_row(cell, x0 + NAND_X0, y0 + N_Y0, LOGIC_NW, ["vss", None, "x"], ["b", "a"],
                    bars={"b": "top", "a": "top"}, pitch=p)
    pinv = mos_row(cell, x0, y0 + P_Y0, LOGIC_PW, ["y", "vdd"], ["x"], pmos=True, pitch=p)
    pnand = mos_row(cell, x0 + NAND_X0, y0 + P_Y0, LOGIC_PW, ["vdd", "x", "vdd"], ["b", "a"],
                    pmos=True, pitch=p)
    ypad = top + 0.505
    for r_n, r_p, i in ((ninv, pinv, 0), (nnand, pnand, 0), (nnand, pnand, 1)):
        xg = r_n.gate_x(i)
        box(cell, POLY, xg - GATE_L / 2, ypad, xg + GATE_L / 2, y0 + P_Y0)
    # x: inverter gate pad, NAND output strips, in li
    yx = top + 1.0
    box(cell, LI, ninv.gate_x(0) - 0.085, ypad, ninv.gate_x(0) + 0.085, yx + 0.085)
    box(cell, LI, ninv.gate_x(0) - 0.085, yx - 0.085, nnand.sd_x(2) + 0.085, yx + 0.085)
    box(cell, LI, pnand.sd_x(1) - 0.085, yx - 0.085, pnand.sd_x(1) + 0.085, y0 + P_Y0 + 0.1)
    box(cell, LI, nnand.sd_x(2) - 0.085, top - 0.1, nnand.sd_x(2) + 0.085, yx + 0.085)
    # output y
    xo = ninv.sd_x(0)
    box(cell, M1, xo - 0.13, top - INVERTER_NW, xo + 0.13, y0 + P_Y0 + LOGIC_PW)
    via(cell, xo, top - INVERTER_NW / 2 - 0.05, "m1", "m2")
    vwire(cell, M2, xo, out_y, top - INVERTER_NW / 2 - 0.05, 0.28)
    # rails
    for xs in (ninv.sd_x(1), nnand.sd_x(0)):
        box(cell, M1, xs - 0.13, y0 + VSS_RAIL[1] - 0.1, xs + 0.13, top - 0.2)
    for xs in (pinv.sd_x(1), pnand.sd_x(0), pnand.sd_x(2)):
        box(cell, M1, xs - 0.13, y0 + P_Y0 + 0.2, xs + 0.13, y0 + VDD_RAIL[0] + 0.1)
    # inputs
    for xg, line in ((nnand.gate_x(0), b_line), (nnand.gate_x(1), a_line)):
        via(cell, xg, ypad, "m1", "m2")
        vwire(cell, M2, xg, ypad, lines_y[line], 0.28)
        via(cell, xg, lines_y[line], "m2", "m3")
    return xo


def inverter_gate(cell, x0, y0, a_line, y_line, lines_y):
    """Sign inverter, input and output both on lines above."""
    p = DECODE_PITCH
    top = y0 + N_Y0 + LOGIC_NW
    ninv = mos_row(cell, x0, top - INVERTER_NW, INVERTER_NW, ["y", "vss"], ["a"],
                   bars={"a": "top"}, pitch=p)
    pinv = mos_row(cell, x0, y0 + P_Y0, LOGIC_PW, ["y", "vdd"], ["a"], pmos=True, pitch=p)
    ypad = top + 0.505
    xg = ninv.gate_x(0)
    box(cell, POLY, xg - GATE_L / 2, ypad, xg + GATE_L / 2, y0 + P_Y0)
    xo = ninv.sd_x(0)
    box(cell, M1, xo - 0.13, top - INVERTER_NW, xo + 0.13, y0 + P_Y0 + LOGIC_PW)
    box(cell, M1, ninv.sd_x(1) - 0.13, y0 + VSS_RAIL[1] - 0.1, ninv.sd_x(1) + 0.13, top - 0.2)
    box(cell, M1, pinv.sd_x(1) - 0.13, y0 + P_Y0 + 0.2, pinv.sd_x(1) + 0.13, y0 + VDD_RAIL[0] + 0.1)
    via(cell, xg, ypad, "m1", "m2")
    vwire(cell, M2, xg, ypad, lines_y[a_line], 0.28)
    via(cell, xg, lines_y[a_line], "m2", "m3")
    # narrow via so the output clears the input riser beside it
    yv = y0 + P_Y0 + LOGIC_PW / 2
    box(cell, VIA1, xo - 0.075, yv - 0.075, xo + 0.075, yv + 0.075)
    yj = y0 + NWELL_Y[1] + 0.3
    vwire(cell, M2, xo, yv - 0.16, yj + 0.14, 0.28)
    hwire(cell, M2, xo - 0.5, xo + 0.14, yj, 0.28)
    vwire(cell, M2, xo - 0.5, yj - 0.14, lines_y[y_line], 0.28)
    via(cell, xo - 0.5, lines_y[y_line], "m2", "m3")


def decode_row(cell, x0, x1, y0):
    """Rails, taps and n-well of a row of decode gates."""
    tap_strip(cell, x0, y0 + VSS_RAIL[0], x1, y0 + VSS_RAIL[1])
    tap_strip(cell, x0, y0 + VDD_RAIL[0], x1, y0 + VDD_RAIL[1], ntype=True)
    # one implant band for each row of gates, so the gates' implants never leave gaps
    box(cell, NSDM, x0, y0 + N_Y0 - 0.125, x1, y0 + N_Y0 + LOGIC_NW + 0.125)
    box(cell, PSDM, x0, y0 + P_Y0 - 0.125, x1, y0 + P_Y0 + LOGIC_PW + 0.125)
    box(cell, NWELL, x0 - 0.3, y0 + NWELL_Y[0], x1 + 0.3, y0 + NWELL_Y[1])


X_LINE = 5.0              # p-node line; the n-node line is its mirror
Y_CROSS_N, Y_CROSS_P = 32.0, 33.0
Y_RES = 35.0
CHANNEL = 2.4             # half width of the enable channel
COLUMN = {4: -1.8, 3: -1.2, 2: -0.6, 1: 0.6, 0: 1.2}
LINES = ["s", "sn", "b4", "b3", "b2", "b1", "b0"]


def side_geometry(unit):
    bank_x1 = X_LINE + 1.5 + 3 * (unit + 0.84) + unit
    x_edge = bank_x1 + 2.0 + (PITCH - GATE_L + 2 * PITCH) + 0.6
    x_edge = snap(x_edge)
    return bank_x1, x_edge, x_edge + CHANNEL


def side_cell(lib, name, unit, switches, q_side, mixer_info, y_dec):
    """One half of the network and trim, with the I/Q axis at x = 0."""
    c = lib.new_cell(name)
    half = gdstk.Cell("half")
    bank_x1, x_edge, xc = side_geometry(unit)
    x_n = 2 * xc - X_LINE

    # gate returns
    rx = X_LINE + 1.5 + R_W / 2
    heads = res_high_po(half, rx, Y_RES + R_L / 2 + RES_HEAD)
    (hx, hy0), (_, hy1) = heads
    via(half, hx, hy0, "m1", "m4", wide=2.0, tall=1.0)
    hwire(half, M4, X_LINE, hx, hy0, 1.0)
    hwire(half, M1, hx, xc, hy1, 1.0)

    # CR capacitor (Q) or off-state balance (I), drawn on each side after the mirror
    y_cap = Y_RES + R_L + 2 * RES_HEAD + 2.0
    side = CR_SIDE if q_side else BALANCE_SIDE
    cx = X_LINE + 1.5
    hwire(half, M4, X_LINE, cx + side / 2, y_cap + side / 2, 0.8)
    y_bal = y_cap + side / 2
    if not q_side:
        box(half, M3, cx + side, y_bal - 0.25, xc, y_bal + 0.25)

    # bank and switches
    y_bank = y_cap + CR_SIDE + 2.2
    lines, _, _, bank_top = bank_half(half, unit, switches, X_LINE, x_edge, y_bank)
    vwire(half, M4, X_LINE, Y_CROSS_P, y_bank - 0.9, 0.8)

    for p in half.polygons:
        c.add(p.copy())
    mirrored(c, half, xc)
    for x in (cx, 2 * xc - cx - side):
        mim(c, x, y_cap, side, side)

    # mixer gate lines to the node lines
    gx, gy = mixer_info["gate_x"], mixer_info["gate_y"]
    # The n line crosses under the p line in metal 3. A dead-ended run of metal 3 on the
    # p line, 0.6 of the crossing's length, gives both nodes the same wiring capacitance.
    vwire(c, M4, gx["gp"], gy["gp"], Y_CROSS_P + 0.3, 0.5)
    hwire(c, M4, gx["gp"] - 0.25, X_LINE, Y_CROSS_P, 0.6)
    via(c, gx["gp"], Y_CROSS_P, "m3", "m4")
    hwire(c, M3, gx["gp"], gx["gp"] + snap(0.6 * (x_n - gx["gn"])), Y_CROSS_P, 0.5)
    vwire(c, M4, gx["gn"], gy["gn"], Y_CROSS_N, 0.5)
    via(c, gx["gn"], Y_CROSS_N, "m3", "m4")
    hwire(c, M3, gx["gn"], x_n, Y_CROSS_N, 0.5)
    via(c, x_n, Y_CROSS_N, "m3", "m4")
    vwire(c, M4, x_n, Y_CROSS_N, Y_CROSS_P + 0.4, 0.8)

    # vg to the axis
    hwire(c, M1, 0.0, hx, hy1, 1.0)

    # channel: leg lines across, vss spine, enable columns
    y_low = y_bal if not q_side else min(v for _, v in lines.values())
    for leg, (yg, yv) in lines.items():
        hwire(c, M1, xc - CHANNEL, xc + CHANNEL, yg, 0.29)
        tap_strip(c, xc - CHANNEL, yv - 0.205, xc + CHANNEL, yv + 0.205)
        via(c, xc, yv, "m1", "m4")
    if not q_side:
        via(c, xc, y_bal, "m3", "m4")
    vwire(c, M4, xc, y_low, y_dec + 0.205, 0.6)
    via(c, xc, y_dec + 0.205, "m1", "m4")

    # decode: one AND per leg, the sign inverter on the Q side
    lines_y = {n: y_dec + 5.7 + 0.8 * k for k, n in enumerate(LINES)}
    x_end = xc + 13.0
    decode_row(c, 0.6, x_end, y_dec)
    a_line = "sn" if q_side else "s"
    for i, leg in enumerate((4, 3, 2, 1, 0)):
        level = y_dec - 0.6 - 0.6 * i
        xo = and_gate(c, xc - 13.0 + 5.0 * i, y_dec, a_line, "b%d" % leg, level, lines_y)
        xcol = xc + COLUMN[leg]
        via(c, xo, level, "m1", "m2")
        hwire(c, M1, xo, xcol, level, 0.32)
        via(c, xcol, level, "m1", "m2")
        vwire(c, M2, xcol, lines[leg][0], level, 0.28)
        via(c, xcol, lines[leg][0], "m1", "m2")
    if q_side:
        inverter_gate(c, xc - 18.0, y_dec, "s", "sn", lines_y)
    for n, y in lines_y.items():
        if n == "sn" and not q_side:
            continue
        x0 = 0.0 if n != "sn" else xc - 18.5
        hwire(c, M3, x0, x_end, y, 0.5)
    info = {"xc": xc, "x_n": x_n, "lines_y": lines_y, "vg": (hx, hy1), "y_cap": y_cap,
            "bank_top": bank_top, "x_end": x_end}
    return c, info


# ---------------------------------------------------------------------------
# top cell

def mirror_ref(cell):
    return gdstk.Reference(cell, (0, 0), rotation=math.pi, x_reflection=True)


def port(top, text, layer, x, y):
    """Label on a patch of its metal in the top cell."""
    half = 0.25 if layer in ("m3", "m4") else 0.15
    box(top, METAL[layer], x - half, y - half, x + half, y + half)
    label(top, text, layer, x, y)


def build():
    lib = gdstk.Library("onaquad_core")
    mixer, mi = mixer_cell(lib)
    w, h = mi["pwell"]
    print("p-well of each tail: %.2f x %.2f um, area %.2f um^2, perimeter %.2f um"
          % (w, h, w * h, 2 * (w + h)))
    y_cap = Y_RES + R_L + 2 * RES_HEAD + 2.0
    y_bank = y_cap + CR_SIDE + 2.2
    y_dec = y_bank + leg_rows(UNIT_Q)[1] + 4.2
    side_q, qi = side_cell(lib, "half_q", UNIT_Q, SWITCHES_Q, True, mi, y_dec)
    side_i, ii = side_cell(lib, "half_i", UNIT_I, SWITCHES_I, False, mi, y_dec)
    top = lib.new_cell("core")
    top.add(gdstk.Reference(mixer), mirror_ref(mixer))
    top.add(gdstk.Reference(side_q), mirror_ref(side_i))

    # supplies along the axis
    t = mi["tracks"]
    via(top, 0, t["vss"], "m3", "m4")
    vwire(top, M4, 0, t["vss"], y_dec + 0.205, 0.6)
    hwire(top, M4, -1.0, 1.0, y_dec + 0.205, 0.6)
    for x in (-1.0, 1.0):
        via(top, x, y_dec + 0.205, "m1", "m4")
    via(top, 0, t["vdd"], "m2", "m3")
    vwire(top, M2, 0, t["vdd"], y_dec + VDD_RAIL[0] + 0.205, 0.28)
    via(top, 0, y_dec + VDD_RAIL[0] + 0.205, "m1", "m2")

    # decode rails across the axis, without cuts near the joints
    for (ya, yb), implant in ((VSS_RAIL, PSDM), (VDD_RAIL, NSDM)):
        for layer in (TAP, LI, M1):
            box(top, layer, -0.6, y_dec + ya, 0.6, y_dec + yb)
        box(top, implant, -0.725, y_dec + ya - 0.125, 0.725, y_dec + yb + 0.125)
    box(top, NWELL, -0.9, y_dec + NWELL_Y[0], 0.9, y_dec + NWELL_Y[1])
    for layer in (TAP, LI, M1):
        box(top, layer, -0.6, 0, 0.6, 0.41)
    box(top, PSDM, -0.725, -0.125, 0.725, 0.535)

    # ports
    xe = mi["width"] - 0.5
    for sign, tag in ((1, "q"), (-1, "i")):
        port(top, "out%sp" % tag, "m3", sign * xe, t["op"])
        port(top, "out%sn" % tag, "m3", sign * xe, t["on"])
        port(top, "vcg%s" % tag, "m3", sign * xe, t["vcg"])
        port(top, "tail%s_a" % tag, "m3", sign * (mi["spans"]["ta"][1] - 0.25), t["ta"])
        port(top, "tail%s_b" % tag, "m3", sign * (mi["spans"]["tb"][1] - 0.25), t["tb"])
    port(top, "ip", "m4", -X_LINE, Y_CROSS_P + 1.0)
    port(top, "in", "m4", -ii["x_n"], Y_CROSS_P + 1.0)
    port(top, "lop", "m3", X_LINE + 1.4, y_cap + CR_SIDE / 2)
    port(top, "lon", "m3", 2 * qi["xc"] - X_LINE - 1.4, y_cap + CR_SIDE / 2)
    port(top, "rf", "m3", 0, t["rf"])
    port(top, "vss", "m3", 0.5, t["vss"])
    port(top, "vdd", "m3", 0.5, t["vdd"])
    port(top, "vg", "m1", 0.5, qi["vg"][1])
    ly = qi["lines_y"]
    port(top, "ps", "m3", 0.5, ly["s"])
    for k in range(5):
        port(top, "p%d" % k, "m3", 0.5, ly["b%d" % k])
    return lib


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    build().write_gds(out)


if __name__ == "__main__":
    main()
