#!/usr/bin/env python3
"""Unit cells of the phase trim banks and the gate quadrature that they reach on the network."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from size_lrcr import LO_HZ, design, mim, quadrature  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
W = 2 * np.pi * LO_HZ

# Both units share one switch, so their off-state loads match to within 0.4 fF per node and the
# nodes carry equal capacitance at code zero without a separate dummy. W = 0.6 um halves the loss
# of a minimum switch on the Q side, where the switch's resistance works against the trim.
# The Q side saturates, so its range is about 21 times its first step. The 9 fF Q unit puts that step
# near 0.9 degree at the IF, as much as the 1 degree limit leaves, and the 6.5 fF I unit gives the
# positive side about the same range (+20.7 and -19.1 degrees in the trim bench at tt).
UNITS = {"i": 5e-15, "q": 15e-15}


def unit_admittance():
    """Admittance at the LO of each unit cell, on and off, by .ac on the cells as written."""
    deck = [f"phase trim units\n.lib {KIT_LIB} tt\n.temp 27\n.include {ROOT}/cells/phase_trim.spice",
            # the MIM blocks the node's DC, so the switch sees none of it
            "von on 0 1.8\nvoff off 0 0"]
    probes = []
    for side in UNITS:
        for state in ("on", "off"):
            name = f"{side}{state}"
            deck.append(f"v{name} drive n{name} dc 1.2\nx{name} n{name} {state} 0 phase_trim_unit_{side}")
            probes.append(name)
    deck.append("vdrive drive 0 dc 0 ac 1")
    lines = " ".join(f"real(i(v{name})) imag(i(v{name}))" for name in probes)
    deck.append(f".control\nset num_threads=1\nac lin 1 {LO_HZ} {LO_HZ}\nprint {lines}\n.endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "units.sp"
        path.write_text("\n".join(deck))
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\S+\(i\(v\w+\)\)) = (\S+)", run.stdout, re.MULTILINE))
    if run.returncode != 0 or len(values) != 2 * len(probes):
        sys.exit(f"ngspice failed on the unit cells:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    # each source sits between the drive and its unit, so its current is the unit's
    return {name: complex(float(values[f"real(i(v{name}))"]), float(values[f"imag(i(v{name}))"]))
            for name in probes}


def main():
    network = design()
    admittance = unit_admittance()
    for side, unit in UNITS.items():
        on, off = admittance[f"{side}on"], admittance[f"{side}off"]
        side_um = np.sqrt(unit / 2e-15) - 0.15
        print(f"{side.upper()} unit {unit * 1e15:.1f} fF, MIM {side_um:.2f} um square ({mim(side_um) * 1e15:.2f} fF): "
              f"on {on.imag / W * 1e15:.2f} fF with {on.real / abs(on) ** 2:.0f} ohm in series, "
              f"off {off.imag / W * 1e15:.3f} fF, {31 * off.imag / W * 1e15:.1f} fF per node at code zero")

    # gate quadrature moved by each code, the off-state units already being in the gate load
    base = quadrature(LO_HZ, *network)[0]
    table = {}
    for code in range(-31, 32):
        added_i = abs(code) * (admittance["ion"] - admittance["ioff"]) if code > 0 else 0
        added_q = abs(code) * (admittance["qon"] - admittance["qoff"]) if code < 0 else 0
        table[code] = quadrature(LO_HZ, *network, extra_i=added_i, extra_q=added_q)[0] - base
    steps = np.diff([table[code] for code in range(-31, 32)])
    print(f"gate quadrature moved: {table[-31]:+.2f} deg at -31, {table[31]:+.2f} deg at +31")
    print(f"steps: Q side {steps[30]:.3f} deg next to zero to {steps[0]:.3f} at -31, "
          f"I side {steps[31]:.3f} deg next to zero to {steps[-1]:.3f} at +31")


if __name__ == "__main__":
    main()
