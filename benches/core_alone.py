#!/usr/bin/env python3
"""Core bench: the drawn core alone, with its LO drive, biases and IF loads given by ideal elements."""
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import downconvert, sinefit  # noqa: E402

TABLE = ROOT / "benches" / "core_bench.csv"

# The LO drive stands for the LO buffer at the split nodes behind its coupling capacitor. At 0.75 V peak
# per side the gates swing as in the whole circuit at tt. The biases and the IF load come from the bias
# blocks and IF loads at the same corner (benches/core_bench.csv), and an ideal common-mode loop holds the
# pins at the IF common mode. The table's load was read with the core's output in parallel, so the deck
# first reads the core's own output with the LO idle and takes it out of the load before the transient.
# The LR inductors stay at 15.3 nH, which centres the core's own gate load; the top level uses 13.4 nH
# because the network's temperature compensation adds about 34 fF to each I node outside the core.
DECK = """core alone: RF {rf_ghz} GHz at -30 dBm, LO drive 0.75 V peak per side at {lo_ghz} GHz, codes zero
.include {header}
.include {netlist}
.include {root}/cells/inductor.spice

vsupply vdd 0 {{vdd}}

* RF through 50 ohm and the macro's 10 pF coupling
vrf rf_source 0 dc 0 sin(0 20m {rf_hz})
rrf rf_source rf 50
crf rf rf_in 10p

* LO at the split nodes
vlop lop_source 0 dc 0 sin(0 0.75 {lo_hz} 0 0 0)
vlon lon_source 0 dc 0 sin(0 0.75 {lo_hz} 0 0 180)
clop lop_source lop 10p
clon lon_source lon 10p
xlrp lop ip inductor l=15.3n
xlrn lon in inductor l=15.3n

* biases
vcg vcg 0 {vcg_v}
vmir vmir 0 {vmir_v}
vg vg 0 {vg_v}

* IF loads, differential resistance and an ideal common-mode loop of 10 mS on each pair
rloadi ifi_p ifi_n {if_load_with_core_ohm}
rloadq ifq_p ifq_n {if_load_with_core_ohm}
iif ifi_n ifi_p dc 0 ac 1
gcmip vdd ifi_p cur='10m*({if_cm_v} - (v(ifi_p) + v(ifi_n))/2) + 0'
gcmin vdd ifi_n cur='10m*({if_cm_v} - (v(ifi_p) + v(ifi_n))/2) + 0'
gcmqp vdd ifq_p cur='10m*({if_cm_v} - (v(ifq_p) + v(ifq_n))/2) + 0'
gcmqn vdd ifq_n cur='10m*({if_cm_v} - (v(ifq_p) + v(ifq_n))/2) + 0'
.include {root}/benches/if_loads.sp

xcore rf_in lop lon ip in ifi_p ifi_n ifq_p ifq_n vcg vmir vg 0 0 0 0 0 0 vdd 0 core

.save v(rf) v(rf_source) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vsupply)
.save v(ip) v(in) v(xcore.qp) v(xcore.qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the core's output, LO idle, out of the table's load
ac lin 1 5meg 5meg
let conductance = real(1/(v(ifi_p) - v(ifi_n)))
let core_output = 1/(conductance - 1/{if_load_with_core_ohm} - 1/1000)
let load = 1/(1/{if_load_with_core_ohm} - 1/core_output)
echo "core_output_ohm = $&core_output"
echo "if_load_ohm = $&load"
alter rloadi = $&load
alter rloadq = $&load

tran 10p 130n 0 10p
let ifi = v(ifi_p) - v(ifi_n)
let ifq = v(ifq_p) - v(ifq_n)
let supply = -i(vsupply)
let gate_ip = v(ip)
let gate_in = v(in)
let gate_qp = v(xcore.qp)
let gate_qn = v(xcore.qn)
wrdata downconvert.dat v(rf) v(rf_source) ifi ifq supply gate_ip gate_in gate_qp gate_qn
.endc
.end
"""


def corner_values(corner):
    with TABLE.open() as stream:
        rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    for row in rows:
        if row["corner"] == corner:
            return {name: float(value) for name, value in row.items() if name != "corner"}
    raise ValueError(f"{TABLE.name} has no row for corner {corner!r}")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    values = corner_values(os.environ["SIGNOFF_CORNER"])
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       rf_hz=downconvert.RF_HZ, lo_hz=downconvert.LO_HZ, rf_ghz=downconvert.RF_HZ / 1e9,
                       lo_ghz=downconvert.LO_HZ / 1e9, **values)
    (work / "core.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "core.sp"], cwd=work, capture_output=True, text=True, timeout=3000)
    (work / "core.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error|fatal", done.stdout + done.stderr, re.MULTILINE):
        raise RuntimeError(f"ngspice failed, see {work / 'core.log'}")
    result = downconvert.figures(work / "downconvert.dat")
    for name in ("core_output_ohm", "if_load_ohm"):
        found = re.findall(rf"^{name} = (\S+)$", done.stdout, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"the deck printed {name} {len(found)} times")
        print(f"{name} = {float(found[0]):.1f}")
    for name in ("conversion_gain_i_db", "conversion_gain_q_db", "conversion_gain_db", "gain_imbalance_db",
                 "phase_error_deg", "gate_swing_min_v", "gate_quadrature_deg", "gate_ratio_db"):
        print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, sinefit.WaveformError,
            subprocess.TimeoutExpired) as error:
        sys.exit(f"core_alone: {error}")
