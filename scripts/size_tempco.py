#!/usr/bin/env python3
"""Capacitance per I node of the network's temperature compensation, single-device deck.

The bias block's two compensation voltages (vtc_well, vtc_gate), then one coupling MIM and one PMOS
varactor on a node held at the switch gate bias and driven with the gate's LO swing at 2.44 GHz. The
fundamental of the node current gives the capacitance that the LO sees, and its third harmonic the
distortion current that the varactor puts on the gate. Schematic, one ngspice run per point. The bias
block with the two voltages is taken from the commit of the third attempt, since the circuit does not
carry it.

    python3 scripts/size_tempco.py [--mim 7] [--width 90] [--fingers 10] [--swing 0.5]
"""
import argparse
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path("/opt/pdk/sky130A/libs.tech/combined")
F_LO = 2.44e9
PASSIVES = {"ss": "high", "tt": "typical", "ff": "low"}
# the third attempt, whose bias block carries vtc_well and vtc_gate
BIAS_COMMIT = "9f9b8e9"


def header(process, temp, vdd):
    passives = PASSIVES[process]
    rc = f"res_{passives}__cap_{passives}"
    nom = {"high": "high", "typical": "nom", "low": "low"}[passives]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/{name}.spice" for name in (
        f"parameters_fet_{process}", f"parameters_res_{nom}", f"parameters_cap_{nom}", "models_global",
        "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rc}.spice", f".include {KIT}/rescap/{rc}__lin.spice"]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def deck(process, temp, vdd, mim, width, fingers, swing, bias_level, bias_cell, length=0.5, gate_offset=0.0):
    period = 1 / F_LO
    step = period / 80
    start, stop = 40 * period, 60 * period
    return f"""* compensation capacitance, single device
{header(process, temp, vdd)}
.include {bias_cell}
vsup vdd 0 {{vdd}}
xbias b1 b2 b3 b4 b5 b6 vtc_well vtc_gate vdd 0 bias
* the bias block's other outputs into 1 V
vb1 b1 0 1
vb2 b2 0 1
vb3 b3 0 1
vb4 b4 0 1
vb5 b5 0 1
vb6 b6 0 1
* decoupling as in network_tempco
xcdw vtc_well 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdg vtc_gate 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vnode node 0 dc {bias_level} sin({bias_level} {swing} {F_LO})
xcs node g sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
* a shift of the varactor's gate bias, which lowers its VSG by gate_offset
voffset gate_bias vtc_gate dc {gate_offset}
xrb g gate_bias 0 sky130_fd_pr__res_high_po w=0.35 l=21.6
xv vtc_well g vtc_well vtc_well sky130_fd_pr__pfet_01v8 w={width} l={length} nf={fingers}
.control
set num_threads=1
tran {step} {stop} {start} {step}
linearize
let t = time
let ph = 2*pi*{F_LO}*t
let n = length(t) - 1
let cur = -i(vnode)
let c1 = 2*mean(cur[0,n-1]*cos(ph[0,n-1]))
let s1 = 2*mean(cur[0,n-1]*sin(ph[0,n-1]))
let c3 = 2*mean(cur[0,n-1]*cos(3*ph[0,n-1]))
let s3 = 2*mean(cur[0,n-1]*sin(3*ph[0,n-1]))
let well = mean(v(vtc_well))
let gate = mean(v(vtc_gate))
echo "RESULT $&c1 $&s1 $&c3 $&s3 $&well $&gate"
.endc
.end
"""


def point(process, temp, vdd, **sizes):
    text = deck(process, temp, vdd, **sizes)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "tc.sp"
        path.write_text(text)
        # the kit's compatibility mode, as signoff runs it
        (Path(folder) / ".spiceinit").write_text("set ng_nomodcheck\nset ngbehavior=hsa\n")
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                              env={**os.environ, "SPICE_USERINIT_DIR": folder})
    found = re.search(r"RESULT (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)", done.stdout)
    if not found:
        raise RuntimeError(done.stdout[-2000:] + done.stderr[-2000:])
    c1, s1, c3, s3, well, gate = map(float, found.groups())
    # the node voltage is bias + swing sin(wt), so a capacitance draws w C swing cos(wt)
    cap = c1 / (2 * math.pi * F_LO * sizes["swing"])
    hd3 = 20 * math.log10(math.hypot(c3, s3) / math.hypot(c1, s1))
    return cap, hd3, well, gate


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--mim", type=float, default=7)
    parser.add_argument("--width", type=float, default=90)
    parser.add_argument("--fingers", type=int, default=10)
    parser.add_argument("--length", type=float, default=0.5)
    parser.add_argument("--swing", type=float, default=0.5)
    parser.add_argument("--level", type=float, default=1.4, help="switch gate bias at 1.8 V")
    parser.add_argument("--processes", default="tt")
    parser.add_argument("--gate-offset", type=float, default=0.0, help="V added to the varactor's gate bias")
    parser.add_argument("--bias-commit", default=BIAS_COMMIT)
    args = parser.parse_args()
    bias = subprocess.run(["git", "show", f"{args.bias_commit}:cells/bias.spice"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout
    bias_cell = ROOT / "build" / "size_tempco" / "bias.spice"
    bias_cell.parent.mkdir(parents=True, exist_ok=True)
    bias_cell.write_text(bias)
    sizes = dict(mim=args.mim, width=args.width, fingers=args.fingers, swing=args.swing,
                 bias_level=args.level, length=args.length, bias_cell=bias_cell, gate_offset=args.gate_offset)
    for process in args.processes.split(","):
        ref = point(process, 27, 1.8, **sizes)
        print(f"{process} 27 C 1.8 V: {ref[0]*1e15:.2f} fF, HD3 current {ref[1]:.1f} dBc, "
              f"well {ref[2]:.3f} V, gate {ref[3]:.3f} V")
        for temp in (-40, 85):
            cap, hd3, well, gate = point(process, temp, 1.8, **sizes)
            print(f"{process} {temp:+d} C 1.8 V: {cap*1e15:.2f} fF ({(cap-ref[0])*1e15:+.2f}), HD3 current "
                  f"{hd3:.1f} dBc, well {well:.3f} V, gate {gate:.3f} V")


if __name__ == "__main__":
    main()
