#!/usr/bin/env python3
"""Trim bench: every code of both trims by .ac, tied to transients at codes -31, 0 and +31."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import downconvert, sinefit  # noqa: E402

CODES = list(range(-31, 32))
LO_HZ = 2.44175e9
IF_HZ = 10e6
TRANSIENT_CODES = [(0, 0), (-31, 0), (31, 0), (0, -31), (0, 31)]
# the codes found at 0 dBm must hold while the LO moves 3 dB either way
LO_STEPS_DB = [-3, 3]


def code_pins(code):
    """Sign and magnitude bits, most significant first, as supply nets."""
    magnitude = abs(code)
    bits = ["vdd" if code > 0 else "0"]
    bits += ["vdd" if magnitude >> bit & 1 else "0" for bit in range(4, -1, -1)]
    return " ".join(bits)


def header():
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines.append(f".include {ROOT}/cells/onaquad.spice")
    return "\n".join(lines)


PORTS = f"""
vsupply vdd 0 {{vdd}}
.include {ROOT}/benches/if_loads.sp
"""


def ac_deck(kind):
    """One .ac per code with alterparam; each code bit is a bench source set from the code."""
    bits = "\n".join(
        f"vbit{bit} bit{bit} 0 {{vdd*(floor(abs(code)/{2 ** bit})-2*floor(abs(code)/{2 ** (bit + 1)}))}}"
        for bit in range(5))
    sign = "vsign sign 0 {vdd*(code > 0 ? 1 : 0)}"
    pins = "sign bit4 bit3 bit2 bit1 bit0"
    if kind == "phase":
        stimulus = "vrf rf_source 0 dc 0\nrrf rf_source rf 50\nvlo lo_source 0 dc 0 ac 1\nrlo lo_source lo 50"
        dut = f"xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n 0 0 0 0 0 0 {pins} onaquad"
        frequency = LO_HZ
        measure = ("let value = (v(xdut.xcore.qp) - v(xdut.xcore.qn))/(v(xdut.ip) - v(xdut.in))")
    else:
        # a differential test current into each IF pair reads the load the mixer drives
        stimulus = ("vrf rf_source 0 dc 0\nrrf rf_source rf 50\nrlo lo 0 50\n"
                    "itesti ifi_n ifi_p dc 0 ac 1m\nitestq ifq_n ifq_p dc 0 ac 1m")
        dut = f"xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n {pins} 0 0 0 0 0 0 onaquad"
        frequency = IF_HZ
        measure = "let value = (v(ifi_p) - v(ifi_n))/(v(ifq_p) - v(ifq_n))"
    rows = []
    for code in CODES:
        rows.append(f"alterparam code = {code}\nreset\nac lin 1 {frequency} {frequency}\n{measure}\n"
                    f"let re = real(value)\nlet im = imag(value)\n"
                    f"echo \"row {code} $&re $&im\"")
    return (f"trim {kind} by .ac\n{header()}\n.param code=0\n{PORTS}\n{stimulus}\n{sign}\n{bits}\n{dut}\n"
            ".control\nset num_threads=1\n" + "\n".join(rows) + "\n.endc\n.end\n")


def transient_deck(phase_code, gain_code, lo_step_db=0):
    deck = (ROOT / "benches" / "downconvert.sp").read_text()
    if lo_step_db:
        amplitude = 0.6325 * 10 ** (lo_step_db / 20)
        deck, count = re.subn(r"sin\(0 0\.6325 2\.44g\)", f"sin(0 {amplitude:.4f} 2.44g)", deck)
        if count != 1:
            sys.exit("trim: the downconvert deck's LO source was not found")
    dut = f"xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n {code_pins(gain_code)} {code_pins(phase_code)} onaquad"
    deck, count = re.subn(r"^xdut .*onaquad$", dut, deck, flags=re.MULTILINE)
    if count != 1:
        sys.exit("trim: the downconvert deck's xdut line was not found")
    deck = deck.replace(".include $ROOT/cells/onaquad.spice", header())
    return deck.replace("$ROOT", str(ROOT))


def run(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error|fatal", done.stdout + done.stderr, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {folder}")
    return done.stdout


def ac_table(kind, work):
    output = run(ac_deck(kind), work / f"ac_{kind}")
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "row":
            rows[int(fields[1])] = complex(float(fields[2]), float(fields[3]))
    if sorted(rows) != CODES:
        raise RuntimeError(f".ac {kind}: got {len(rows)} of {len(CODES)} codes")
    return np.array([rows[code] for code in CODES])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    zero = CODES.index(0)

    with ThreadPoolExecutor(max_workers=min(len(TRANSIENT_CODES) + 2, os.cpu_count() or 1)) as pool:
        phase_job = pool.submit(ac_table, "phase", work)
        gain_job = pool.submit(ac_table, "gain", work)
        transient_jobs = {
            codes: pool.submit(run, transient_deck(*codes), work / f"tran_p{codes[0]}_g{codes[1]}")
            for codes in TRANSIENT_CODES}
        phase_ratio = phase_job.result()
        gain_ratio = gain_job.result()
        drive_jobs = {step: pool.submit(run, transient_deck(0, 0, step), work / f"tran_lo{step:+d}db")
                      for step in LO_STEPS_DB}
        for job in list(transient_jobs.values()) + list(drive_jobs.values()):
            job.result()

    # phase error moves with the Q gate phase minus the I gate phase
    phase = np.degrees(np.unwrap(np.angle(phase_ratio)))
    phase -= phase[zero]
    gain = 20 * np.log10(np.abs(gain_ratio))
    gain -= gain[zero]
    gain_phase = np.degrees(np.unwrap(np.angle(gain_ratio)))
    gain_phase -= gain_phase[zero]

    phase_steps = np.diff(phase)
    gain_steps = np.diff(gain)
    figures = {
        "gain_range_pos_db": gain[-1],
        "gain_range_neg_db": -gain[0],
        "phase_range_pos_deg": phase[-1],
        "phase_range_neg_deg": -phase[0],
        "gain_step_min_db": gain_steps.min(),
        "gain_step_max_db": gain_steps.max(),
        "gain_step_min_pos_db": gain_steps[zero:].min(),
        "gain_step_max_pos_db": gain_steps[zero:].max(),
        "gain_step_min_neg_db": gain_steps[:zero].min(),
        "gain_step_max_neg_db": gain_steps[:zero].max(),
        "phase_step_min_deg": phase_steps.min(),
        "phase_step_max_deg": phase_steps.max(),
        "phase_step_max_pos_deg": phase_steps[zero:].max(),
        "phase_step_max_neg_deg": phase_steps[:zero].max(),
    }

    # transients against .ac
    measured = {codes: downconvert.figures(work / f"tran_p{codes[0]}_g{codes[1]}" / "downconvert.dat")
                for codes in TRANSIENT_CODES}
    base = measured[(0, 0)]
    phase_gaps, gain_gaps, swings = [], [], []
    for (phase_code, gain_code), result in measured.items():
        swings.append(result["gate_swing_min_v"])
        if (phase_code, gain_code) == (0, 0):
            continue
        moved_phase = result["phase_error_deg"] - base["phase_error_deg"]
        moved_gain = result["gain_imbalance_db"] - base["gain_imbalance_db"]
        index = CODES.index(phase_code if phase_code else gain_code)
        if phase_code:
            phase_gaps.append(abs(moved_phase - phase[index]))
            print(f"phase code {phase_code:+d}: transient {moved_phase:+.3f} deg, ac {phase[index]:+.3f} deg")
        else:
            gain_gaps.append(abs(moved_gain - gain[index]))
            phase_gaps.append(abs(moved_phase - gain_phase[index]))
            print(f"gain code {gain_code:+d}: transient {moved_gain:+.4f} dB {moved_phase:+.3f} deg, "
                  f"ac {gain[index]:+.4f} dB {gain_phase[index]:+.3f} deg")
    shifts = []
    for step in LO_STEPS_DB:
        result = downconvert.figures(work / f"tran_lo{step:+d}db" / "downconvert.dat")
        shifts.append(abs(result["gain_imbalance_db"] - base["gain_imbalance_db"]))
        print(f"LO {step:+d} dB: gain imbalance {result['gain_imbalance_db']:+.4f} dB, "
              f"phase error {result['phase_error_deg']:+.3f} deg")
    figures["lo_gain_ratio_shift_db"] = max(shifts)
    figures["ac_phase_agreement_deg"] = max(phase_gaps)
    figures["ac_gain_agreement_db"] = max(gain_gaps)
    figures["gate_swing_min_v"] = sinefit.lower(swings)
    for name in ("conversion_gain_db", "gain_imbalance_db", "phase_error_deg"):
        figures[f"code_zero_{name}"] = base[name]

    for code, value_phase, value_gain in zip(CODES, phase, gain):
        print(f"code {code:+3d}: phase {value_phase:+8.3f} deg  gain {value_gain:+8.4f} dB")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"trim: {name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, sinefit.WaveformError, ValueError, KeyError) as error:
        sys.exit(f"trim: {error}")
