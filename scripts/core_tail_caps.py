"""Capacitance of each mixer tail in the core, schematic against Magic's extraction, at tt."""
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
PORTS = ("rf lop lon ip in outip outin outqp outqn vcgi vcgq vg taili_a taili_b tailq_a tailq_b "
         "ps p4 p3 p2 p1 p0 vdd vss").split()
TAILS = ["taili_a", "taili_b", "tailq_a", "tailq_b"]
FREQ = 10e6


def deck(netlists, well):
    # Every MOS is held off and the tails sit at 0.9 V, so what is read is junction, overlap
    # and wiring. The drawn p-well's diode is read apart, because neither netlist carries it.
    lines = ["core tails"] + [".param %s" % p for p in PARAMS]
    lines += [".include %s" % os.path.join(KIT, m) for m in MODELS]
    lines += [".include %s" % n for n in netlists]
    lines.append("xcore %s core" % " ".join(PORTS))
    for p in PORTS:
        if p in TAILS:
            lines.append("v%s %s 0 dc 0.9 ac 0" % (p, p))
        elif p == "vdd":
            lines.append("vvdd vdd 0 dc 1.8")
        elif p.startswith("out"):
            lines.append("v%s %s 0 dc 1.5" % (p, p))
        elif p != "vss":
            lines.append("v%s %s 0 dc 0" % (p, p))
    lines.append("vvss vss 0 dc 0")
    # the drawn p-well against its deep n-well
    area, perimeter = well
    lines.append("vwell well 0 dc 0.9 ac 0")
    lines.append("xwell well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=%g perim=%g"
                 % (area, perimeter))
    lines.append(".control\nset num_threads=1")
    for node in TAILS + ["well"]:
        lines.append("alter v%s ac = 1" % node)
        lines.append("ac lin 1 %g %g" % (FREQ, FREQ))
        lines.append("let c_%s = -imag(i(v%s)) / (2 * pi * %g) * 1e15" % (node, node, FREQ))
        lines.append("print c_%s" % node)
        lines.append("alter v%s ac = 0" % node)
    lines.append(".endc\n.end")
    return "\n".join(lines)


def run(netlists, well):
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "tails.sp")
        with open(path, "w") as f:
            f.write(deck(netlists, well))
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write("set ng_nomodcheck\nset ngbehavior=hsa\n")
        out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=d)
    if out.returncode:
        sys.exit(out.stdout + out.stderr)
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"c_(\w+)\s*=\s*([-+0-9.eE]+)", out.stdout)}


def main():
    width, height = float(sys.argv[1]), float(sys.argv[2])
    well = (width * height, 2 * (width + height))
    cells = [os.path.join(ROOT, "cells", n) for n in ("mixer.spice", "lrcr.spice", "phase_trim.spice", "core.spice")]
    schematic = run(cells, well)
    extracted = run([os.path.join(ROOT, "build/extracted/core.spice")], well)
    print("p-well %.2f x %.2f um, area %.2f um^2, perimeter %.2f um, pw2dn at 0.9 V %.1f fF"
          % (width, height, well[0], well[1], schematic["well"]))
    print("tail      schematic_fF  extracted_fF")
    for t in TAILS:
        print("%-9s %12.1f  %12.1f" % (t, schematic[t], extracted[t]))


if __name__ == "__main__":
    main()
