"""Drawn onaquad core: both micromixers, the LR-CR network and the phase trim."""
import math
import sys

import gdstk

# mixer sizes (cells/mixer.spice)
CG_FINGERS = 4            # M1, 24 um
CG_FINGER_W = 6.0
MIRROR_L = 0.18           # M3 and M2
MIRROR_FINGER_W = 3.0
M3_FINGERS = 13           # 39 um
M2_FINGERS = 22           # 66 um
SWITCH_FINGER_W = 3.5     # one 7 um unit is two fingers
CC_SIDE = 28.0
RB_W = 0.35
RB_L = 19.1

# network sizes (cells/lrcr.spice)
R_W = 5.73
R_L_I = 2.07             # 190 ohm
R_L_Q = 3.04             # 245 ohm
R_L = max(R_L_I, R_L_Q)   # the resistors share their vg end, so rows line up on the longer
CR_SIDE = 11.65

# phase trim sizes (cells/phase_trim.spice)
UNIT_I = 1.43             # 5 fF
UNIT_Q = 2.59             # 15 fF
SWITCH_I = 0.6
SWITCH_Q = 1.2
LOGIC_NW = 0.84
LOGIC_PW = 0.84
INVERTER_NW = 0.42

# layers
NWELL = (64, 20)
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

    def __init__(self, x0, y0, w, n, pitch, l=GATE_L):
        self.x0, self.y0, self.w, self.n, self.pitch, self.l = x0, y0, w, n, pitch, l
        self.sd_width = pitch - l

    def sd_x(self, j):
        return self.x0 + self.sd_width / 2 + j * self.pitch

    def gate_x(self, i):
        return self.x0 + self.sd_width + self.l / 2 + i * self.pitch

    @property
    def x1(self):
        return self.x0 + self.sd_width + self.n * self.pitch

    @property
    def y1(self):
        return self.y0 + self.w


def mos_row(cell, x0, y0, w, sd, gates, pmos=False, bars=None, dummies=False,
            risers=None, pitch=PITCH, l=GATE_L):
    """Fingers with shared diffusion.

    sd: net of each diffusion strip (None leaves it without contacts).
    gates: net of each finger.
    bars: net -> "top" or "bottom", a poly bar strapped in metal 1 over the fingers of that net.
    dummies: a poly line beyond each end of the diffusion.
    risers: net -> y, metal 2 from each strip of that net to y.
    """
    bars = bars or {}
    risers = risers or {}
    n = len(gates)
    row = Row(x0, y0, w, n, pitch, l)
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
    for i, g in enumerate(gates):
        xg = row.gate_x(i)
        ylo, yhi = y0 - 0.13, y0 + w + 0.13
        side = bars.get(g)
        if side == "bottom":
            ylo = ybar["bottom"]
        elif side == "top":
            yhi = ybar["top"]
        box(cell, POLY, xg - l / 2, ylo, xg + l / 2, yhi)
    if dummies:
        # Poly-only dummies: a dummy transistor shorted to a signal net would take that net's
        # whole diffusion area once more in Magic's extraction.
        for xd in (x0 - 0.1 - l / 2, row.x1 + 0.1 + l / 2):
            box(cell, POLY, xd - l / 2, y0 - 0.13, xd + l / 2, y0 + w + 0.13)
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


RES_HEAD = 2.08           # contact slot 2 um and poly end


def res_high_po(cell, xc, yc, w=R_W, l=R_L):
    """res_high_po along y; returns the centres of its two heads (bottom, top)."""
    half = l / 2 + RES_HEAD
    box(cell, POLY, xc - w / 2, yc - half, xc + w / 2, yc + half)
    box(cell, POLYRES, xc - w / 2, yc - l / 2, xc + w / 2, yc + l / 2)
    box(cell, PSDM, xc - w / 2 - 0.11, yc - half - 0.11, xc + w / 2 + 0.11, yc + half + 0.11)
    box(cell, NPC, xc - w / 2 - 0.095, yc - half - 0.095, xc + w / 2 + 0.095, yc + half + 0.095)
    rw = max(w / 2 + 0.2, 0.635)        # rpm at least 1.27 um wide
    box(cell, RPM, xc - rw, yc - half - 0.2, xc + rw, yc + half + 0.2)
    slots = max(1, int((w - 0.19 - 0.285 * 2) // 0.71) + 1)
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


def mim(cell, x0, y0, w, l, plate=0.14, stripe=None):
    """cap_mim_m3_1: top plate in metal 4, bottom plate the metal 3 around it.

    stripe: width of a metal 4 stripe down the middle in place of metal 4 over the whole plate.
    Magic counts metal 4 over the bottom plate as capacitance besides the MIM's own, although the
    top plate lies between them.
    """
    box(cell, CAPM, x0, y0, x0 + w, y0 + l)
    box(cell, M3, x0 - plate, y0 - plate, x0 + w + plate, y0 + l + plate)
    xa, xb = x0 + 0.195, x0 + w - 0.195
    if stripe:
        xa, xb = x0 + (w - stripe) / 2, x0 + (w + stripe) / 2
    cuts(cell, VIA3, 0.2, 0.2, max(xa + 0.1, x0 + 0.3), y0 + 0.3, min(xb - 0.1, x0 + w - 0.3), y0 + l - 0.3)
    box(cell, M4, xa, y0 + 0.195, xb, y0 + l - 0.195)


# ---------------------------------------------------------------------------
# micromixer, drawn for the right-hand (Q) half with the I/Q axis at x = 0

# ---------------------------------------------------------------------------
# micromixer, drawn for the right-hand (Q) half with the I/Q axis at x = 0

def mirror_sequence():
    """M3 and M2 interdigitated by drain strip with vss between.

    Each drain strip has a finger on both sides; M3's odd finger sits at the right end.
    """
    assert M3_FINGERS % 2 == 1 and M2_FINGERS % 2 == 0
    n3, pairs = M3_FINGERS // 2, M3_FINGERS // 2 + M2_FINGERS // 2
    rf_at = {round((k + 0.5) * pairs / n3 - 0.5) for k in range(n3)}
    sd, gates = ["vss"], []
    for k in range(pairs):
        gates += ["mirror", "mirror"]
        sd += ["rf" if k in rf_at else "tb", "vss"]
    gates += ["mirror"]
    sd += ["rf"]
    return sd, gates


def cg_sequence():
    """CG fingers between rf sources."""
    return ["rf"] + ["ta", "rf"] * (CG_FINGERS // 2), ["vcg"] * CG_FINGERS


# switch rows: pair A is S1 S2 S2 S1, pair B is S3 S3 S4 S4 S4 S4 S3 S3
PAIR_A = (["op", "ta", "on", "ta", "op"], ["gp", "gn", "gn", "gp"])
PAIR_B = (["tb", "op", "tb", "on", "tb", "on", "tb", "op", "tb"], ["gn", "gn", "gp", "gp", "gp", "gp", "gn", "gn"])

# rows and metal 3 tracks, from the bottom up
MIRROR_Y0 = 2.2
TRACKS_LOW = {"tb": 6.2, "vss": 7.1, "rf": 8.0, "ta": 8.9, "tb2": 9.8}
CG_Y0 = 10.4
SWITCH_Y0 = 11.6
TRACKS_HIGH = {"op": 16.8, "on": 17.7, "vcg": 18.6}
TOP_TAP_Y = 19.4
CC_Y0 = -29.0
VMIR_Y = -30.5


def riser_x(row, sd, net):
    return [row.sd_x(j) for j, n in enumerate(sd) if n == net and not (j + 1 < len(sd) and sd[j + 1] == net)]


def mixer_cell(lib):
    c = lib.new_cell("mixer")
    ytr = dict(TRACKS_LOW, **TRACKS_HIGH)
    rx = {}

    # mirror row: M3 and M2, l = 0.18 um
    sd, gates = mirror_sequence()
    mrow = mos_row(c, 1.5, MIRROR_Y0, MIRROR_FINGER_W, sd, gates, bars={"mirror": "bottom"},
                   dummies=True, risers={"vss": ytr["vss"], "rf": ytr["rf"], "tb": ytr["tb"]}, l=MIRROR_L)
    for net in ("vss", "rf", "tb"):
        rx.setdefault(net, []).extend(riser_x(mrow, sd, net))
    # substrate tap below, up to the vss track left of the row
    tap_strip(c, 0.6, 0, mrow.x1 + 0.5, 0.41)
    via(c, 0.9, 0.205, "m1", "m2")
    vwire(c, M2, 0.9, 0.205, ytr["vss"], 0.37)
    via(c, 0.9, ytr["vss"], "m2", "m3")

    # CG row
    sd, gates = cg_sequence()
    # strips over the mirror row's, so that risers of one net line up
    cg = mos_row(c, 1.5 + (GATE_L - MIRROR_L) / 2, CG_Y0, CG_FINGER_W, sd, gates, bars={"vcg": "top"},
                 dummies=True, risers={"rf": ytr["rf"], "ta": ytr["ta"]})
    for net in ("rf", "ta"):
        rx.setdefault(net, []).extend(riser_x(cg, sd, net))
    xa, xb, yb = cg.bars["vcg"]
    xv = cg.x1 + 0.6
    hwire(c, M1, xb, xv, yb, 0.29)
    via(c, xv, yb, "m1", "m2")
    vwire(c, M2, xv, yb, ytr["vcg"], 0.37)
    via(c, xv, ytr["vcg"], "m2", "m3")

    # switch rows, tails down and drains up; each gate bar goes to metal 3 at a strip whose riser
    # goes the other way
    gate_vias = {"gp": [], "gn": []}
    rows = {}
    for name, (sd, gates), x0, tail, tap_at in (("a", PAIR_A, 6.5, "ta", {"gp": 2, "gn": 3}),
                                                ("b", PAIR_B, 10.5, "tb2", {"gp": 3, "gn": 2})):
        sd = ["tb2" if s == "tb" else s for s in sd]
        row = mos_row(c, x0, SWITCH_Y0, SWITCH_FINGER_W, sd, gates, bars={"gp": "bottom", "gn": "top"},
                      dummies=True,
                      risers={tail: ytr[tail], "op": ytr["op"], "on": ytr["on"]})
        for net in (tail, "op", "on"):
            rx.setdefault(net, []).extend(riser_x(row, sd, net))
        for g, j in tap_at.items():
            xa, xb, yb = row.bars[g]
            xs = row.sd_x(j)
            hwire(c, M1, min(xa, xs), max(xb, xs), yb, 0.29)
            via(c, xs, yb, "m1", "m3")
            gate_vias[g].append((xs, yb))
        rows[name] = row
    xout = {"gp": 2.6, "gn": 1.6}
    for g, vias in gate_vias.items():
        yb = vias[0][1]
        hwire(c, M3, xout[g] - 0.25, max(x for x, _ in vias) + 0.25, yb, 0.5)
        via(c, xout[g], yb, "m3", "m4")

    # tail B: the mirror row's track and the switches' track joined at the right
    xj = snap(max(mrow.x1, rows["b"].x1) + 0.7)
    via(c, xj, ytr["tb"], "m2", "m3")
    vwire(c, M2, xj, ytr["tb"], ytr["tb2"], 0.37)
    via(c, xj, ytr["tb2"], "m2", "m3")
    rx["tb"].append(xj)
    rx["tb2"].append(xj)
    xend = xj + 0.8

    # Cc under the rows: top plate on rf, bottom plate on the mirror gate
    mim(c, 1.0, CC_Y0, CC_SIDE, CC_SIDE)
    x_rf = 5.5
    vwire(c, M4, x_rf, CC_Y0 + CC_SIDE - 1.0, ytr["rf"] + 0.25, 0.6)
    via(c, x_rf, ytr["rf"], "m3", "m4")
    rx["rf"].append(x_rf)
    xa, xb, yb = mrow.bars["mirror"]
    via(c, xb - 0.5, yb, "m1", "m3")
    vwire(c, M3, xb - 0.5, yb, CC_Y0 + CC_SIDE, 0.5)

    # Rb beside Cc, from vmir below to the mirror gate
    xr = 1.0 + CC_SIDE + 1.4
    (hx, hy0), (_, hy1) = res_high_po(c, xr, CC_Y0 + CC_SIDE / 2, RB_W, RB_L)
    via(c, hx, hy1, "m1", "m3")
    hwire(c, M3, 1.0 + CC_SIDE, hx, hy1, 0.5)
    via(c, hx, hy0, "m1", "m2")
    vwire(c, M2, hx, VMIR_Y, hy0, 0.37)
    hwire(c, M2, 0.0, hx + 0.185, VMIR_Y, 0.37)

    # substrate tap above the switches
    tap_strip(c, 0.6, TOP_TAP_Y, xend, TOP_TAP_Y + 0.41)

    # risers of two rows that land on one track at neighbouring strips share their via pads
    for net, xs in rx.items():
        xs = sorted(set(xs))
        for xl, xh in zip(xs, xs[1:]):
            if xh - xl < 0.6:
                box(c, M2, xl, ytr[net] - 0.185, xh, ytr[net] + 0.185)

    # tracks; rf, vss and vcg reach the axis to meet the other mixer's
    for net, y in ytr.items():
        if net in ("rf", "vss", "vcg"):
            x0, x1 = 0.0, max(rx.get(net, [xend - 0.25])) + 0.25
            if net == "vcg":
                x1 = xend
        elif net in ("op", "on"):
            x0, x1 = 0.3, xend
        else:
            x0, x1 = min(rx[net]) - 0.25, max(rx[net]) + 0.25
        hwire(c, M3, x0, x1, y, 0.5)
    info = {"gate_x": xout, "gate_y": {g: v[0][1] for g, v in gate_vias.items()},
            "tracks": ytr, "width": xend, "top_tap": TOP_TAP_Y + 0.205, "vmir_y": VMIR_Y}
    return c, info


# ---------------------------------------------------------------------------
# phase trim bank, network and decode of one half, drawn right of the axis

def mirrored(cell, src, xc):
    """Add the polygons of src to cell, mirrored about x = xc."""
    for p in src.polygons:
        q = p.copy()
        q.mirror((xc, 0), (xc, 1))
        cell.add(q)


# units of each row of a bank, leg 4 at the bottom
BANK_ROWS = [(4, 4)] * 4 + [(3, 4)] * 2 + [(2, 4), (1, 2), (0, 1)]


def unit_pitch(unit):
    """Column and row pitch: the unit's switch beside it, a tap above the switch.

    Bottom plates of different units stand 1.2 um apart, and 1.34 um from another unit's MIM.
    """
    return unit + 1.9, snap(max(2.2, unit + 1.48))


def bank_height(unit):
    return (len(BANK_ROWS) - 1) * unit_pitch(unit)[1] + unit + 0.2


def bank_half(cell, unit, x_line, x_edge, y0, switch_w):
    """Units with their own switches, top-plate straps, and each row's enable and vss lines.

    Returns the enable line and vss line heights of each leg's rows.
    """
    cp, rp = unit_pitch(unit)
    cols = [x_line + 1.5 + k * cp for k in range(4)]
    ys0 = snap(y0 - 0.3 + unit / 2)
    lines = {}
    tops = {}
    for r, (leg, count) in enumerate(BANK_ROWS):
        ys = ys0 + r * rp
        first = None
        for ux in cols[4 - count:]:
            uy = ys + 0.3 - unit / 2
            mim(cell, ux, uy, unit, unit, stripe=0.5)
            tops[ux] = uy + unit
            x0 = ux + unit + 0.135      # drain via 0.2 um clear of the MIM
            sw = mos_row(cell, x0, ys, switch_w, ["d", "vss"], ["en"], bars={"en": "bottom"})
            first = first or sw
            xd, xs = sw.sd_x(0), sw.sd_x(1)
            box(cell, M3, ux + unit, ys + 0.05, xd + 0.25, ys + 0.55)
            via(cell, xd, ys + 0.3, "m1", "m3")
            box(cell, M1, xs - 0.13, ys + 0.3, xs + 0.13, ys + switch_w + 0.4)
        yg = ys - 0.505
        hwire(cell, M1, first.bars["en"][0] - 0.145, x_edge, yg, 0.29)
        tap_strip(cell, first.x0 - 0.2, ys + switch_w + 0.35, x_edge, ys + switch_w + 0.76)
        lines.setdefault(leg, []).append((yg, ys + switch_w + 0.555))
    # top-plate straps: one per column, joined below the bank and run to the node line
    ybot = y0 - 0.9
    for ux, top in tops.items():
        vwire(cell, M4, ux + unit / 2, ybot, top - 0.2, 0.5)
    hwire(cell, M4, x_line, cols[-1] + unit / 2 + 0.25, ybot, 0.6)
    return lines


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
Y_CROSS_N, Y_CROSS_P = 22.0, 23.0
Y_RES = 25.0
CHANNEL = 2.4             # half width of the enable channel
COLUMN = {4: -1.8, 3: -1.2, 2: -0.6, 1: 0.6, 0: 1.2}
LINES = ["s", "sn", "b4", "b3", "b2", "b1", "b0"]


def side_geometry(unit):
    cp, _ = unit_pitch(unit)
    bank_x1 = X_LINE + 1.5 + 3 * cp + unit + 0.135 + PITCH + (PITCH - GATE_L)
    x_edge = snap(bank_x1 + 0.6)
    return x_edge, x_edge + CHANNEL


def side_cell(lib, name, unit, q_side, mixer_info, y_dec):
    """One half of the network and trim, with the I/Q axis at x = 0."""
    c = lib.new_cell(name)
    half = gdstk.Cell("half")
    x_edge, xc = side_geometry(unit)
    x_n = 2 * xc - X_LINE

    # gate returns
    rx = X_LINE + 1.5 + R_W / 2
    r_l = R_L_Q if q_side else R_L_I
    heads = res_high_po(half, rx, Y_RES + R_L - r_l / 2 + RES_HEAD, l=r_l)
    (hx, hy0), (_, hy1) = heads
    via(half, hx, hy0, "m1", "m4", wide=2.0, tall=1.0)
    hwire(half, M4, X_LINE, hx, hy0, 1.0)
    hwire(half, M1, hx, xc, hy1, 1.0)

    # CR capacitor on the Q side, top plate on the gate node
    y_cap = Y_RES + R_L + 2 * RES_HEAD + 2.0
    cx = X_LINE + 1.5
    if q_side:
        hwire(half, M4, X_LINE, cx + CR_SIDE / 2, y_cap + CR_SIDE / 2, 0.8)

    # bank and switches
    y_bank = y_cap + CR_SIDE + 2.2
    lines = bank_half(half, unit, X_LINE, x_edge, y_bank, SWITCH_Q if q_side else SWITCH_I)
    vwire(half, M4, X_LINE, Y_CROSS_P, y_bank - 0.9, 0.8)

    for p in half.polygons:
        c.add(p.copy())
    mirrored(c, half, xc)
    if q_side:
        for x in (cx, 2 * xc - cx - CR_SIDE):
            mim(c, x, y_cap, CR_SIDE, CR_SIDE, stripe=2.0)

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

    # channel: each row's enable and vss lines across, vss spine, enable columns
    rows = [r for leg in lines for r in lines[leg]]
    for yg, yv in rows:
        hwire(c, M1, xc - CHANNEL, xc + CHANNEL, yg, 0.29)
        hwire(c, M1, xc - CHANNEL, xc + CHANNEL, yv, 0.41)
        via(c, xc, yv, "m1", "m4")
    vwire(c, M4, xc, min(yv for _, yv in rows), y_dec + 0.205, 0.6)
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
        ygs = [yg for yg, _ in lines[leg]]
        vwire(c, M2, xcol, min(ygs), level, 0.28)
        for yg in ygs:
            via(c, xcol, yg, "m1", "m2")
    if q_side:
        inverter_gate(c, xc - 18.0, y_dec, "s", "sn", lines_y)
    for n, y in lines_y.items():
        if n == "sn" and not q_side:
            continue
        x0 = 0.0 if n != "sn" else xc - 18.5
        hwire(c, M3, x0, x_end, y, 0.5)
    info = {"xc": xc, "x_n": x_n, "lines_y": lines_y, "vg": (hx, hy1), "y_cap": y_cap, "x_end": x_end}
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


def y_decode():
    y_cap = Y_RES + R_L + 2 * RES_HEAD + 2.0
    y_bank = y_cap + CR_SIDE + 2.2
    return snap(y_bank + bank_height(UNIT_Q) + 4.2)


def build():
    lib = gdstk.Library("onaquad_core")
    mixer, mi = mixer_cell(lib)
    y_dec = y_decode()
    side_q, qi = side_cell(lib, "half_q", UNIT_Q, True, mi, y_dec)
    side_i, ii = side_cell(lib, "half_i", UNIT_I, False, mi, y_dec)
    top = lib.new_cell("core")
    top.add(gdstk.Reference(mixer), mirror_ref(mixer))
    top.add(gdstk.Reference(side_q), mirror_ref(side_i))

    # vss spine along the axis
    t = mi["tracks"]
    via(top, 0, t["vss"], "m3", "m4")
    via(top, 0, mi["top_tap"], "m1", "m4")
    vwire(top, M4, 0, t["vss"], y_dec + 0.205, 0.6)
    hwire(top, M4, -1.0, 1.0, y_dec + 0.205, 0.6)
    for x in (-1.0, 1.0):
        via(top, x, y_dec + 0.205, "m1", "m4")

    # taps and decode rails across the axis, without cuts near the joints
    bridges = [(0.0, 0.41, PSDM, None), (mi["top_tap"] - 0.205, mi["top_tap"] + 0.205, PSDM, None)]
    bridges += [(y_dec + VSS_RAIL[0], y_dec + VSS_RAIL[1], PSDM, None),
                (y_dec + VDD_RAIL[0], y_dec + VDD_RAIL[1], NSDM, None)]
    for ya, yb, implant, _ in bridges:
        for layer in (TAP, LI, M1):
            box(top, layer, -0.6, ya, 0.6, yb)
        box(top, implant, -0.725, ya - 0.125, 0.725, yb + 0.125)
    box(top, NWELL, -0.9, y_dec + NWELL_Y[0], 0.9, y_dec + NWELL_Y[1])

    # ports
    xe = mi["width"] - 0.5
    for sign, tag in ((1, "q"), (-1, "i")):
        port(top, "out%sp" % tag, "m3", sign * xe, t["op"])
        port(top, "out%sn" % tag, "m3", sign * xe, t["on"])
    port(top, "vcg", "m3", 0.5, t["vcg"])
    port(top, "vmir", "m2", 0.5, mi["vmir_y"])
    port(top, "ip", "m4", -X_LINE, Y_CROSS_P + 1.0)
    port(top, "in", "m4", -ii["x_n"], Y_CROSS_P + 1.0)
    port(top, "lop", "m3", X_LINE + 1.4, qi["y_cap"] + CR_SIDE / 2)
    port(top, "lon", "m3", 2 * qi["xc"] - X_LINE - 1.4, qi["y_cap"] + CR_SIDE / 2)
    port(top, "rf", "m3", 0, t["rf"])
    port(top, "vss", "m3", 0.5, t["vss"])
    port(top, "vdd", "m1", 0.0, y_dec + (VDD_RAIL[0] + VDD_RAIL[1]) / 2)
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
