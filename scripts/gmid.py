"""Look-ups in the gm/ID tables that gmid_tables.py writes, and the kit's res_high_po length."""
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid"


def table(kind, length):
    path = TABLES / f"{kind}_L{length:g}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make tables' first")
    data = np.loadtxt(path, delimiter=",", comments="#")
    names = ["vgs", "id_per_um", "gm_id", "ft", "gm_gds", "vth"]
    return {name: data[:, index] for index, name in enumerate(names)}


def at_gm_id(kind, length, gm_id):
    """Operating point (vgs, current per um, fT, intrinsic gain) at a given gm/ID."""
    rows = table(kind, length)
    # gm/ID falls monotonically above weak inversion, so interpolate on that branch only
    peak = int(np.argmax(rows["gm_id"]))
    branch = slice(peak, None)
    order = np.argsort(rows["gm_id"][branch])
    pick = {}
    for name, values in rows.items():
        pick[name] = float(np.interp(gm_id, rows["gm_id"][branch][order], values[branch][order]))
    return pick


def width_for(kind, length, gm_id, current):
    """Width in um that carries the current at the given gm/ID."""
    return current / at_gm_id(kind, length, gm_id)["id_per_um"]


def at_density(kind, length, id_per_um):
    """Operating point at a given current per um of width (strong-to-weak branch)."""
    rows = table(kind, length)
    order = np.argsort(rows["id_per_um"])
    return {name: float(np.interp(np.log(id_per_um), np.log(rows["id_per_um"][order]), values[order]))
            for name, values in rows.items()}


def res_ndiff(w, r):
    """Length in um of a res_generic_nd of width w that gives r ohm (120 ohm per square at tt)."""
    return r * w / 120


def res_high_po(w, r):
    """Length in um of a res_high_po of width w that gives r ohm (kit formula at tt)."""
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0)
    head = 345.8 / (weff + 0.1558)
    return (r - head) * weff / 325 - 0.247
