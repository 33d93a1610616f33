"""Capacitance of the mixer tails and the switch gate nodes, schematic against Magic's extraction, at tt."""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_diodes.spice",
          "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
          "corners/tt.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]
PARAMS = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
NODES = ["taili_a", "taili_b", "tailq_a", "tailq_b", "ip", "in", "qp", "qn"]
HELD = {"vdd": 1.8, "outip": 1.5, "outin": 1.5, "outqp": 1.5, "outqn": 1.5, "vg": 0.9}
FREQ = 10e6


def flat_core(text):
    """The core's body at the top level, so that its inner nets can be driven."""
    return re.sub(r"^\.subckt core\b.*?$(\n\+.*$)*|^\.ends core\b.*$", "", text, flags=re.MULTILINE | re.IGNORECASE)


def deck(body):
    # Every MOS is held off (gates and tails at 0.9 V, trim codes zero), so what is read is
    # junction, overlap, wiring and the MIMs on each node. vg holds the gate nodes through 200 ohm.
    lines = ["core node capacitance"] + [".param %s" % p for p in PARAMS]
    lines += [".include %s" % os.path.join(KIT, m) for m in MODELS]
    lines.append(body)
    for n in NODES:
        lines.append("v%s %s 0 dc 0.9 ac 0" % (n, n))
    for n, v in HELD.items():
        lines.append("v%s %s 0 dc %g" % (n, n, v))
    for n in ("rf", "lop", "lon", "vcg", "vmir", "ps", "p4", "p3", "p2", "p1", "p0"):
        lines.append("v%s %s 0 dc 0" % (n, n))
    lines.append("vvss vss 0 dc 0")
    lines.append(".control\nset num_threads=1")
    for n in NODES:
        lines.append("alter v%s ac = 1" % n)
        lines.append("ac lin 1 %g %g" % (FREQ, FREQ))
        lines.append("let c_%s = -imag(i(v%s)) / (2 * pi * %g) * 1e15" % (n, n, FREQ))
        lines.append("print c_%s" % n)
        lines.append("alter v%s ac = 0" % n)
    lines.append(".endc\n.end")
    return "\n".join(lines)


def run(body):
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "nodes.sp")
        with open(path, "w") as f:
            f.write(deck(body))
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write("set ng_nomodcheck\nset ngbehavior=hsa\n")
        out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=d)
    if out.returncode or "Error" in out.stdout:
        sys.exit(out.stdout + out.stderr)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"c_(\w+)\s*=\s*([-+0-9.eE]+)", out.stdout)}


def main():
    cells = "".join(open(os.path.join(ROOT, "cells", n)).read() + "\n"
                    for n in ("mixer.spice", "lrcr.spice", "phase_trim.spice"))
    core = open(os.path.join(ROOT, "cells", "core.spice")).read()
    core = re.sub(r"^\.include.*$", "", core, flags=re.MULTILINE)
    schematic = run(cells + flat_core(core))
    extracted = run(flat_core(open(os.path.join(ROOT, "build/extracted/core.spice")).read()))
    print("node      schematic_fF  extracted_fF")
    for n in NODES:
        print("%-9s %12.1f  %12.1f" % (n, schematic[n], extracted[n]))


if __name__ == "__main__":
    main()
