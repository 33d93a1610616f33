#!/usr/bin/env python3
"""Model bench: fits the Verilog-A model from block simulations, trims it with the production procedure and judges it."""
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from onaquad import bench, downconvert, procedure, search_loop, sinefit, trim  # noqa: E402


OSDI = ROOT / "build" / "model" / "onaquad.osdi"
TRIM_CONDITION = (27.0, 1.8)
CENTRE_HZ = 2.44175e9
BAND_HZ = bench.BAND_HZ
# the band edge where a whole-circuit run at codes zero gives the channels' moves over the band
EDGE_HZ = BAND_HZ[-1]
EDGE_SWING_MIN = 5e-3
IF_HZ = 10e6
# model captures: 30 ns of settling, then one IF period; the whole-circuit runs take the production
# procedure's window and fit
START, STOP = 30e-9, 130e-9
# whole-circuit gate fundamentals over the last 25 LO periods
GATES = ["gate_ip", "gate_in", "gate_qp", "gate_qn"]
WHOLE_COLUMNS = ["v(rf)", "ifi", "ifq", "supply"] + GATES

# network sweep and the trim codes that the block fits use: code zero, each bit alone on each side,
# and the full codes as a check of the bitwise sum
NETWORK_HZ = np.arange(2.3e9, 2.6e9 + 1, 25e6)
BITS = [1, 2, 4, 8, 16]
PHASE_CODES = [0] + BITS + [-bit for bit in BITS] + [31, -31]
GAIN_CODES = BITS + [-bit for bit in BITS] + [31, -31]

# channel: RF 20 MHz above a 2.44 GHz LO, 20 ns of settling and a 50 ns window
CHANNEL_LO_HZ, CHANNEL_RF_HZ = 2.44e9, 2.46e9
CHANNEL_START, CHANNEL_STOP = 20e-9, 70e-9
SWINGS = [0.2, 0.4, 0.6]
A_REF = 0.4
# the CR branch passes about this share of the split node to the Q gate; the fits use the swings measured
CR_SHARE = 0.63

# the trim search's detector with its offsets at its rows' limits, on one side and then the other
DETECTOR_OFFSETS = {"plus": (0.04, 0.4), "minus": (-0.04, -0.4)}

# external IF load per pair, as benches/if_loads.sp
EXTERNAL_G, EXTERNAL_C_PIN = 1e-3, 2e-12
# six: at tt the first round holds the codes-zero and band-edge runs, the network and the three channels,
# the second the probe and the third the three checks, which is what a planted fault's rerun at tt waits
# on; in the whole run the workers beyond the first start only on free cores (onaquad/bench.py)
WORKERS = 6


class SimulationError(RuntimeError):
    """An ngspice run that failed or wrote nothing."""


def inductor():
    """L, and its series loss, of the LR branch as the top level draws it."""
    top = (ROOT / "cells" / "onaquad.spice").read_text()
    model = (ROOT / "cells" / "inductor.spice").read_text()
    found = re.search(r"^xlrp \S+ \S+ inductor l=(\S+)n$", top, re.MULTILINE)
    q = re.search(r"\bq=(\S+)", model)
    f0 = re.search(r"\bf0=(\S+)", model)
    if not (found and q and f0):
        raise RuntimeError("cannot read the LR inductor from the top level")
    inductance = float(found[1]) * 1e-9
    return inductance, 2 * math.pi * float(f0[1]) * inductance / float(q[1])


def simulate(folder, deck, outputs):
    """Run one deck in its folder; fail on an ngspice error or a missing output file."""
    try:
        return bench.run_deck(folder, deck, outputs)
    except RuntimeError as error:
        raise SimulationError(str(error)) from None


def read_complex(path):
    """An .ac wrdata table: frequency and the complex columns by name."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()], ndmin=2)
    if data.shape[1] != len(names):
        raise sinefit.WaveformError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    columns = {names[index]: data[:, index] + 1j * data[:, index + 1] for index in range(1, len(names), 2)}
    return data[:, 0], columns


def pin_lines(code, prefix):
    return [f".param {prefix}{index}={bit}" for index, bit in enumerate(trim.code_pins(code))]


def alter_code(code, prefix):
    return "\n".join(f"alterparam {prefix}{index}={bit}" for index, bit in enumerate(trim.code_pins(code)))


# Transistor decks

def top_level():
    return bench.top_level()


def network_deck(head):
    """Whole top level at its operating point: the network and trim by .ac from the LO pin, the IF loads by current."""
    top = top_level().replace("xcore rf_in lop lon ip in",
                              "vsense_p lop lop_core 0\nvsense_n lon lon_core 0\nxcore rf_in lop_core lon_core ip in")
    lines = [
        "model bench: network, phase trim and IF loads by .ac at the operating point",
        f".include {head}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        top,
        "vsupply vdd 0 {vdd}",
        *pin_lines(0, "g"), *pin_lines(0, "p"),
        *[f"vg{index} g{index} 0 {{g{index}*vdd}}" for index in range(6)],
        *[f"vp{index} p{index} 0 {{p{index}*vdd}}" for index in range(6)],
        "vrf rf_source 0 dc 0",
        "rrf rf_source rf 50",
        "vlo lo_source 0 dc 0 ac 1",
        "rlo lo_source lo 50",
        f".include {ROOT}/benches/if_loads.sp",
        "iifi ifi_n ifi_p dc 0 ac 0",
        "iifq ifq_n ifq_p dc 0 ac 0",
        "xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n g0 g1 g2 g3 g4 g5 p0 p1 p2 p3 p4 p5 0 0 i_above_q phase_above_90 tone onaquad",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    sweep = f"ac lin {len(NETWORK_HZ)} {NETWORK_HZ[0]:.6g} {NETWORK_HZ[-1]:.6g}"
    vectors = ("let vs = v(xdut.lop) - v(xdut.lon)\nlet vi = v(xdut.ip) - v(xdut.in)\n"
               "let vq = v(xdut.xcore.qp) - v(xdut.xcore.qn)\nlet ic = i(v.xdut.vsense_p) - i(v.xdut.vsense_n)")
    for code in PHASE_CODES:
        lines += [alter_code(code, "p"), alter_code(0, "g"), "reset",
                  "alter vlo acmag=1", "alter iifi acmag=0", "alter iifq acmag=0", sweep, vectors,
                  f"wrdata network_{code:+d}.dat vs vi vq ic"]
        if code == 0:
            lines += ["alter vlo acmag=0", "alter iifi acmag=1", f"ac lin 1 {IF_HZ:g} {IF_HZ:g}",
                      "let zi = v(ifi_p) - v(ifi_n)", "let zq = v(ifq_p) - v(ifq_n)", "wrdata load_+0.dat zi zq",
                      "alter iifi acmag=0", "alter iifq acmag=1", f"ac lin 1 {IF_HZ:g} {IF_HZ:g}",
                      "let zi = v(ifi_p) - v(ifi_n)", "let zq = v(ifq_p) - v(ifq_n)", "wrdata load_q.dat zi zq",
                      "op", "let cm = v(ifi_p)", "echo \"if_common_mode = $&cm\""]
    for code in GAIN_CODES:
        lines += [alter_code(0, "p"), alter_code(code, "g"), "reset",
                  "alter vlo acmag=0", "alter iifi acmag=1", "alter iifq acmag=0", f"ac lin 1 {IF_HZ:g} {IF_HZ:g}",
                  "let zi = v(ifi_p) - v(ifi_n)", "let zq = v(ifq_p) - v(ifq_n)", f"wrdata load_{code:+d}.dat zi zq"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def channel_deck(head, swing):
    """Both mixers with their loads, the gates driven by ideal sines: I directly, Q through the CR branch."""
    top = top_level()
    edits = [
        (r"^xlrp .*$", f"vgate_p ip vg dc 0 sin(0 {swing:g} {CHANNEL_LO_HZ:g} 0 0 0)"),
        (r"^xlrn .*$", f"vgate_n in vg dc 0 sin(0 {swing:g} {CHANNEL_LO_HZ:g} 0 0 180)"),
        (r"^(xbuffer lo_in drain_p drain_n) lop lon ", r"\1 buffer_p buffer_n "),
    ]
    for pattern, text in edits:
        top, count = re.subn(pattern, text, top, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"the top level has {count} matches of {pattern!r}")
    drive = swing / CR_SHARE
    top = top.replace(".ends onaquad", "\n".join([
        "* idle buffer outputs, a DC path for its output taps",
        "rbuffer_p buffer_p VSS 200",
        "rbuffer_n buffer_n VSS 200",
        "* split nodes driven a quarter period early, so the Q gates come near quadrature",
        f"vsplit_p lop vg dc 0 sin(0 {drive:g} {CHANNEL_LO_HZ:g} 0 0 90)",
        f"vsplit_n lon vg dc 0 sin(0 {drive:g} {CHANNEL_LO_HZ:g} 0 0 270)",
        ".ends onaquad"]))
    return "\n".join([
        f"model bench: both channels at {swing:g} V of I gate swing",
        f".include {head}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        top,
        "vsupply vdd 0 {vdd}",
        f"vrf rf_source 0 dc 0 sin(0 20m {CHANNEL_RF_HZ:g})",
        "rrf rf_source rf 50",
        "rlo lo 0 50",
        f".include {ROOT}/benches/if_loads.sp",
        "xdut vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 i_above_q phase_above_90 tone onaquad",
        ".save v(rf) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(xdut.ip) v(xdut.in) v(xdut.xcore.qp) v(xdut.xcore.qn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {CHANNEL_STOP * 1e9:.0f}n 0 10p",
        "let ifi = v(ifi_p) - v(ifi_n)",
        "let ifq = v(ifq_p) - v(ifq_n)",
        "let gate_i = (v(xdut.ip) - v(xdut.in))/2",
        "let gate_q = (v(xdut.xcore.qp) - v(xdut.xcore.qn))/2",
        "wrdata channel.dat v(rf) ifi ifq gate_i gate_q",
        ".endc",
        ".end",
        ""])


def whole_deck(head, phase_code, gain_code, lo_hz, stop):
    """The whole circuit with the image tone, RF 10 MHz below the LO, as the procedure captures it."""
    return bench.capture_deck(phase_code, gain_code, lo_hz, head, stop=stop)


def if_tones(time_axis, wave, rf_hz, lo_hz, start=START, stop=STOP):
    """RF and both IF phasors of an image-tone run, the IF fitted beside the LO products and the offset's
    drift, as the procedure fits a capture."""
    spurs = downconvert.lo_products(lo_hz, rf_hz)
    rf = sinefit.fit_tone(time_axis, wave["v(rf)"], rf_hz, start, stop)
    ifi = sinefit.fit_tone(time_axis, wave["ifi"], IF_HZ, start, stop, spurs=spurs, drift=procedure.DRIFT)
    ifq = sinefit.fit_tone(time_axis, wave["ifq"], IF_HZ, start, stop, spurs=spurs, drift=procedure.DRIFT)
    return rf, ifi, ifq


def channel_moves(rf, ifi, ifq):
    """Each channel's conversion gain (dB) and IF phase plus RF phase (deg), which an image tone
    moves with the LO-side phase of its mixer."""
    return {"i": (20 * math.log10(abs(ifi) / abs(rf)), math.degrees(np.angle(ifi * rf))),
            "q": (20 * math.log10(abs(ifq) / abs(rf)), math.degrees(np.angle(ifq * rf)))}


def whole_figures(path, lo_hz, start, stop):
    """Image-tone figures of a whole-circuit transient, with the supply current and gate swings."""
    time_axis, wave = sinefit.read_waveform(path, WHOLE_COLUMNS)
    if time_axis[-1] < stop * (1 - 1e-6):
        raise sinefit.WaveformError(f"{path}: transient ends at {time_axis[-1]:.3g} s, before {stop:.3g} s")
    tones = if_tones(time_axis, wave, lo_hz - IF_HZ, lo_hz, start, stop)
    gain_db, phase_deg, conversion = image_figures(*tones)
    window = (time_axis >= start) & (time_axis <= stop)
    supply = np.trapezoid(wave["supply"][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])
    result = {"gain_imbalance_db": gain_db, "phase_error_deg": phase_deg, "conversion_gain_db": conversion,
              "supply_current_ma": 1e3 * supply, "rf_port_mv": 1e3 * abs(tones[0]),
              "channels": channel_moves(*tones)}
    for name in GATES:
        gate = sinefit.fit_tone(time_axis, wave[name], lo_hz, stop - 25 / lo_hz, stop)
        result[name.replace("gate_", "gate_swing_") + "_v"] = abs(gate)
    return result


def gate_swings(parameters, phase_code, frequency=CENTRE_HZ):
    """Gate swing per side (V peak) of each channel, from the model's network equations."""
    gate_i, gate_q = split_response(parameters, frequency, phase_code)
    emf = parameters["a_buffer"] * 0.6325 / 2
    return {"i": abs(gate_i) * emf, "q": abs(gate_q) * emf}


def scale_swing_gain(parameters, channel, wanted, fitted, swing, step):
    """Scales a mixer's gain against its swing about swing so that it moves by wanted where the block
    fits moved it by fitted; a move too small to scale takes a slope instead."""
    if abs(fitted) < 0.05:
        add_swing_slope(parameters, channel, "gain", (wanted - fitted) / step, swing)
        return f"slope added {(wanted - fitted) / step:+.3f} dB/V"
    factor = wanted / fitted
    if not 0 <= factor <= 3:
        raise RuntimeError(f"the {channel.upper()} mixer's gain moves {wanted:+.3f} dB with its swing in the "
                           f"whole circuit against {fitted:+.3f} dB in the block fits")
    d = swing - parameters["a_ref"]
    linear, square = parameters[f"gain_{channel}1"], parameters[f"gain_{channel}2"]
    parameters[f"gain_{channel}0"] += (1 - factor) * (linear * d + square * d * d)
    parameters[f"gain_{channel}1"] = factor * linear
    parameters[f"gain_{channel}2"] = factor * square
    return f"swing dependence scaled by {factor:.3f}"


def drive_load(parameters, gain_code, residual):
    """Adds to the I load the conductance that the circuit shows under LO drive and the .ac at the
    operating point does not, so that gain_code moves the I channel by residual (dB) more than the load
    fit says. The I mixer's gain is raised to keep the channel's gain at code zero."""
    from scipy.optimize import brentq

    def move(extra):
        trial = dict(parameters, g_load_i=parameters["g_load_i"] + extra)
        return 20 * math.log10(abs(load_impedance(trial, IF_HZ, gain_code)) / abs(load_impedance(trial, IF_HZ, 0)))

    target = move(0.0) + residual
    low, high = -0.5 * parameters["g_load_i"], 5 * parameters["g_load_i"]
    if (move(low) - target) * (move(high) - target) > 0:
        raise RuntimeError(f"no I load under drive moves gain code {gain_code:+d} by {residual:+.3f} dB more")
    extra = brentq(lambda value: move(value) - target, low, high)
    before = abs(load_impedance(parameters, IF_HZ, 0))
    parameters["g_load_i"] += extra
    parameters["gain_i0"] += 20 * math.log10(before / abs(load_impedance(parameters, IF_HZ, 0)))
    return extra


def add_swing_slope(parameters, channel, kind, slope, swing):
    """Adds slope (per volt) to a mixer's gain or phase quadratic, pivoting on swing."""
    parameters[f"{kind}_{channel}1"] += slope
    parameters[f"{kind}_{channel}0"] -= slope * (swing - parameters["a_ref"])


# Fits

def fit_conductance(admittance, frequency):
    """G + j w C by least squares over the sweep."""
    omega = 2 * np.pi * frequency
    return float(np.mean(admittance.real)), float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))


def fit_network(folder):
    inductance, loss = inductor()
    result = {"l_lr": inductance, "r_lr": loss}
    series = {}
    for code in PHASE_CODES:
        frequency, columns = read_complex(folder / f"network_{code:+d}.dat")
        series[code] = columns
    omega = 2 * np.pi * frequency
    z_lr = 1j * omega * inductance + loss

    def gate_i(columns):
        return (columns["vs"] / columns["vi"] - 1) / z_lr

    # CR capacitor and the split node's own load: ic / jw = c_split vs + c_cr (vs - vq)
    zero = series[0]
    matrix = np.concatenate([np.column_stack([zero["vs"], zero["vs"] - zero["vq"]]).real,
                             np.column_stack([zero["vs"], zero["vs"] - zero["vq"]]).imag])
    target = zero["ic"] / (1j * omega)
    (c_split, c_cr), *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    result["c_split"], result["c_cr"] = float(c_split), float(c_cr)

    def gate_q(columns):
        return 1j * omega * c_cr * (columns["vs"] - columns["vq"]) / columns["vq"]

    result["g_gate_i"], result["c_gate_i"] = fit_conductance(gate_i(zero), frequency)
    result["g_gate_q"], result["c_gate_q"] = fit_conductance(gate_q(zero), frequency)
    # each bit as a capacitance in series with its switch, one time constant a side; the bits come
    # from each bit alone and the full code by least squares in relative terms, since the full code
    # holds about 1 % less than the sum of its bits
    for side, gate, sign in (("i", gate_i, 1), ("q", gate_q, -1)):
        codes = BITS + [31]
        capacitance, delay = [], []
        for code in codes:
            impedance = 1 / (gate(series[sign * code]) - gate(zero))
            capacitance.append(float(np.mean(-1 / (omega * impedance.imag))))
            delay.append(float(np.mean(impedance.real)) * capacitance[-1])
        weights = np.array([[code >> index & 1 for index in range(len(BITS))] for code in codes], dtype=float)
        bits, *_ = np.linalg.lstsq(weights / np.array(capacitance)[:, None], np.ones(len(codes)), rcond=None)
        for index, value in enumerate(bits):
            result[f"c_trim_{side}{index}"] = float(value)
        result[f"tau_trim_{side}"] = float(np.dot(capacitance, delay) / np.sum(capacitance))

    # buffer as a Thevenin source over every code, at the sweep point nearest the band centre
    point = int(np.argmin(abs(frequency - CENTRE_HZ)))
    split = np.array([series[code]["vs"][point] for code in PHASE_CODES])
    drawn = np.array([(series[code]["vs"][point] - series[code]["vi"][point]) / z_lr[point]
                      + series[code]["ic"][point] for code in PHASE_CODES])
    (emf, impedance), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(drawn), -drawn]), split, rcond=None)
    # differential voltage over differential current is the impedance of one side
    result["r_buffer"] = float(abs(impedance))
    result.update(fit_tank(result, frequency, zero["vs"]))
    fit = {"parameters": result, "frequency": frequency, "series": series, "buffer_impedance": impedance,
           "buffer_emf": emf}
    return fit


def fit_tank(parameters, frequency, split):
    """The buffer resonance that carries the split node's swing over the sweep at code zero: the tuned
    drains raise it by about 8 % over the band, which a flat EMF behind r_buffer does not."""
    from scipy.optimize import least_squares

    flat = {key: value for key, value in parameters.items() if key not in ("f_tank", "q_tank")}
    shape = abs(split) / abs(split_response(flat, frequency, node=True)[2])
    point = int(np.argmin(abs(frequency - CENTRE_HZ)))
    target = shape / shape[point]

    def error(values):
        tank = {"f_tank": values[0] * 1e9, "q_tank": values[1], "f_centre": frequency[point]}
        return abs(tank_response(tank, frequency)) - target

    found = least_squares(error, [2.7, 2.0], bounds=([2.0, 0.01], [5.0, 50.0]))
    if not found.success or np.max(abs(found.fun)) > 0.01:
        raise RuntimeError(f"the buffer resonance misses the split node's swing by {np.max(abs(found.fun)):.3f}")
    return {"f_tank": float(found.x[0] * 1e9), "q_tank": float(found.x[1])}


def tank_response(parameters, frequency):
    """The buffer EMF's resonance against its value at the centre, as the model computes it."""
    if "q_tank" not in parameters:
        return np.ones_like(np.asarray(frequency, dtype=float)) + 0j
    ratio = np.asarray(frequency) / parameters["f_tank"]
    centre = parameters.get("f_centre", CENTRE_HZ) / parameters["f_tank"]
    response = 1 / (1 + 1j * parameters["q_tank"] * (ratio - 1 / ratio))
    return response * math.sqrt(1 + (parameters["q_tank"] * (centre - 1 / centre)) ** 2)


def fit_loads(folder, log):
    omega = 2 * np.pi * IF_HZ
    external = EXTERNAL_G + 1j * omega * EXTERNAL_C_PIN / 2

    def load(name, column):
        _, columns = read_complex(folder / f"load_{name}.dat")
        admittance = 1 / columns[column][0] - external
        return float(admittance.real), float(2 * admittance.imag / omega)

    result = {}
    result["g_load_i"], result["c_load_i"] = load("+0", "zi")
    result["g_load_q"], result["c_load_q"] = load("q", "zq")
    for index, bit in enumerate(BITS):
        result[f"g_raise{index}"] = result["g_load_i"] - load(f"+{bit}", "zi")[0]
        result[f"g_lower{index}"] = load(f"-{bit}", "zi")[0] - result["g_load_i"]
    found = re.search(r"^if_common_mode = (\S+)", log, re.MULTILINE)
    if not found:
        raise SimulationError(f"{folder}: no IF common mode in the log")
    result["v_cm"] = float(found[1])
    return result


def load_impedance(parameters, frequency, gain_code=0, channel="i"):
    """Differential IF impedance with the external 1 kohm and 2 pF, as the model computes it."""
    conductance = model_load_conductance(parameters, gain_code) if channel == "i" else parameters["g_load_q"]
    capacitance = parameters[f"c_load_{channel}"]
    omega = 2 * np.pi * frequency
    return 1 / (conductance + EXTERNAL_G + 1j * omega * (capacitance + EXTERNAL_C_PIN) / 2)


def model_load_conductance(parameters, gain_code):
    bits = trim.code_pins(gain_code)
    sign, magnitude = bits[0], bits[1:][::-1]
    raise_sum = sum(bit * parameters[f"g_raise{index}"] for index, bit in enumerate(magnitude))
    lower_sum = sum(bit * parameters[f"g_lower{index}"] for index, bit in enumerate(magnitude))
    return parameters["g_load_i"] - sign * raise_sum + (1 - sign) * lower_sum


def fit_channel(folders, parameters):
    """Gain (dB of siemens) and LO-side phase of each mixer at three swings, and their slopes."""
    points = {"i": [], "q": []}
    for folder in folders:
        time_axis, wave = sinefit.read_waveform(folder / "channel.dat", ["v(rf)", "ifi", "ifq", "gate_i", "gate_q"])
        rf = sinefit.fit_tone(time_axis, wave["v(rf)"], CHANNEL_RF_HZ, CHANNEL_START, CHANNEL_STOP)
        for channel in ("i", "q"):
            gate = sinefit.fit_tone(time_axis, wave[f"gate_{channel}"], CHANNEL_LO_HZ,
                                    CHANNEL_STOP - 25 / CHANNEL_LO_HZ, CHANNEL_STOP)
            output = sinefit.fit_tone(time_axis, wave[f"if{channel}"], CHANNEL_RF_HZ - CHANNEL_LO_HZ,
                                      CHANNEL_START, CHANNEL_STOP)
            impedance = load_impedance(parameters, CHANNEL_RF_HZ - CHANNEL_LO_HZ, channel=channel)
            # wanted tone: IF = G RF exp(-j (arg gate + psi)) Z
            transconductance = abs(output) / abs(rf) / abs(impedance)
            psi = math.degrees(np.angle(rf) - np.angle(gate) - np.angle(output) + np.angle(impedance))
            points[channel].append((abs(gate), 20 * math.log10(transconductance), psi,
                                    20 * math.log10(abs(output) / abs(rf)),
                                    math.degrees(np.angle(output) - np.angle(rf) + np.angle(gate))))
    result, figures = {}, {}
    for channel, rows in points.items():
        swing = np.array([row[0] for row in rows])
        gain = np.array([row[1] for row in rows])
        psi = np.degrees(np.unwrap(np.radians([row[2] for row in rows])))
        psi -= 360 * round(psi[1] / 360)
        gain_fit = np.polyfit(swing - A_REF, gain, 2)
        phase_fit = np.polyfit(swing - A_REF, psi, 2)
        for order in range(3):
            result[f"gain_{channel}{order}"] = float(gain_fit[2 - order])
            result[f"phase_{channel}{order}"] = float(phase_fit[2 - order])
        # the IF phase and gain per volt over 0.2 to 0.4 and 0.4 to 0.6 V, as the channel bench read
        # them; the Q gates' swings only come near those three, so both channels read their fits there
        if_gain = np.polyval(np.polyfit(swing, [row[3] for row in rows], 2), SWINGS)
        if_phase = np.polyval(np.polyfit(swing, np.degrees(np.unwrap(np.radians([row[4] for row in rows]))), 2),
                              SWINGS)
        phase_slopes = np.diff(if_phase) / np.diff(SWINGS)
        gain_slopes = np.diff(if_gain) / np.diff(SWINGS)
        figures[f"channel_{channel}_phase_per_volt_deg"] = float(max(abs(phase_slopes)))
        figures[f"channel_{channel}_gain_per_volt_db"] = float(max(abs(gain_slopes)))
        for index, row in enumerate(rows):
            print(f"channel {channel.upper()}: swing {row[0]:.4f} V, IF gain {row[3]:+.3f} dB, "
                  f"IF phase {row[4]:+.3f} deg, mixer {row[1]:+.3f} dBS, LO-side phase {psi[index]:+.3f} deg")
        figures[f"channel_{channel}_swing_low_v"] = float(swing.min())
        figures[f"channel_{channel}_swing_high_v"] = float(swing.max())
    for name in ("phase_per_volt_deg", "gain_per_volt_db"):
        figures[f"channel_{name}"] = sinefit.highest(figures[f"channel_{channel}_{name}"] for channel in "iq")
    result["a_ref"] = A_REF
    return result, figures


def split_response(parameters, frequency, phase_code=0, node=False):
    """Gate phasors per side, I and Q, for 1 V of buffer EMF at the centre, from the model's network
    equations; with node, the split node's phasor as well."""
    omega = 2 * np.pi * frequency
    bits = trim.code_pins(phase_code)
    sign, magnitude = bits[0], bits[1:][::-1]
    extra = {}
    for side in "iq":
        capacitance = sum(bit * parameters[f"c_trim_{side}{index}"] for index, bit in enumerate(magnitude))
        extra[side] = 1j * omega * capacitance / (1 + 1j * omega * parameters[f"tau_trim_{side}"])
    y_i = parameters["g_gate_i"] + 1j * omega * parameters["c_gate_i"] + sign * extra["i"]
    y_q = parameters["g_gate_q"] + 1j * omega * parameters["c_gate_q"] + (1 - sign) * extra["q"]
    z_lr = 1j * omega * parameters["l_lr"] + parameters["r_lr"]
    y_cr = 1j * omega * parameters["c_cr"]
    h_i = 1 / (1 + z_lr * y_i)
    h_q = y_cr / (y_cr + y_q)
    y_split = 1 / (z_lr + 1 / y_i) + 1 / (1 / y_cr + 1 / y_q) + 1j * omega * parameters["c_split"]
    split = tank_response(parameters, frequency) / (1 + parameters["r_buffer"] * y_split)
    if node:
        return split * h_i, split * h_q, split
    return split * h_i, split * h_q


# Model decks

def model_card(parameters):
    lines = [".model onaquad_model onaquad"]
    lines += [f"+ {name}={value:.10g}" for name, value in sorted(parameters.items())]
    return "\n".join(lines)


def model_deck(parameters, phase_code, gain_code, rf_hz, lo_hz, title):
    return "\n".join([
        f"onaquad model: {title}",
        model_card(parameters),
        "vsupply vdd 0 1.8",
        f"vrf rf_source 0 dc 0 sin(0 20m {rf_hz:.10g})",
        "rrf rf_source rf 50",
        f"vlo lo_source 0 dc 0 sin(0 0.6325 {lo_hz:.10g})",
        "rlo lo_source lo 50",
        f".include {ROOT}/benches/if_loads.sp",
        f"nmodel vdd 0 rf lo ifi_p ifi_n ifq_p ifq_n {bench.pins(gain_code)} {bench.pins(phase_code)}"
        " onaquad_model",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *([] if osdi_preloaded() else [f"pre_osdi {OSDI}"]),
        f"tran 10p {STOP * 1e9:.0f}n 0 10p",
        "let ifi = v(ifi_p) - v(ifi_n)",
        "let ifq = v(ifq_p) - v(ifq_n)",
        "wrdata model.dat v(rf) ifi ifq",
        ".endc",
        ".end",
        ""])


def osdi_preloaded():
    """Whether signoff's start-up file already loads the compiled model."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    return bool(folder) and "onaquad.osdi" in (Path(folder) / ".spiceinit").read_text(errors="replace") \
        if folder and (Path(folder) / ".spiceinit").is_file() else False


class Model:
    """The compiled model with one set of parameters, run as a part at any codes and tone."""

    def __init__(self, parameters, folder):
        self.parameters = dict(parameters)
        self.folder = folder
        self.runs = 0

    def run(self, phase_code, gain_code, rf_hz, lo_hz, name=None):
        """One transient; runs given a name of their own may go in parallel."""
        if name is None:
            self.runs += 1
            name = f"run{self.runs:02d}"
        folder = self.folder / f"{name}_lo{lo_hz / 1e6:.2f}_p{phase_code:+d}_g{gain_code:+d}"
        simulate(folder, model_deck(self.parameters, phase_code, gain_code, rf_hz, lo_hz,
                                    f"LO {lo_hz / 1e9:.5f} GHz, RF {rf_hz / 1e9:.5f} GHz"), ["model.dat"])
        time_axis, wave = sinefit.read_waveform(folder / "model.dat", ["v(rf)", "ifi", "ifq"])
        return time_axis, wave

    def image(self, phase_code, gain_code, lo_hz, name=None):
        """Image-tone gain imbalance, phase error and conversion gain at LO lo_hz."""
        return image_figures(*self.image_tones(phase_code, gain_code, lo_hz, name))

    def image_tones(self, phase_code, gain_code, lo_hz, name=None):
        time_axis, wave = self.run(phase_code, gain_code, lo_hz - IF_HZ, lo_hz, name)
        return if_tones(time_axis, wave, lo_hz - IF_HZ, lo_hz)


class ModelPart:
    """The model at the trim condition, as the production procedure sees a part on the tester."""

    def __init__(self, model, procedure):
        self.model = model
        self.procedure = procedure

    def capture(self, gain_code, phase_code):
        rf_hz = CENTRE_HZ - IF_HZ
        time_axis, wave = self.model.run(phase_code, gain_code, rf_hz, CENTRE_HZ)
        return self.procedure.measure(time_axis, wave["ifi"], wave["ifq"], IF_HZ, START, STOP,
                                      spurs=downconvert.lo_products(CENTRE_HZ, rf_hz), drift=procedure.DRIFT)


class ImageFigures:
    """The model's image-tone figures at each codes and LO, each run once however many searches ask."""

    def __init__(self, model, name):
        self.model, self.name = model, name
        self.lock = threading.Lock()
        self.jobs = {}

    def __call__(self, phase_code, gain_code, lo_hz):
        key = (phase_code, gain_code, lo_hz)
        with self.lock:
            job = self.jobs.get(key)
            first = job is None
            if first:
                job = self.jobs[key] = Future()
        if first:
            try:
                job.set_result(self.model.image(phase_code, gain_code, lo_hz, self.name))
            except BaseException as error:
                job.set_exception(error)
        return job.result()


def trim_search(figures, lo_hz, offsets, folder):
    """The search's SAR in Icarus at lo_hz, each decision from the model's image tone at the codes that
    its window held and a behavioural detector with offsets (dB, degrees); the image figures at the
    codes found."""
    def imbalance(gain_code, phase_code):
        gain_db, phase_deg, _ = figures(phase_code, gain_code, lo_hz)
        return gain_db, phase_deg

    outcome = search_loop.Loop(folder).search(search_loop.behavioural_detector(imbalance, *offsets))
    if outcome.no_tone:
        raise RuntimeError(f"{folder}: the search saw no tone")
    return outcome, figures(outcome.phase_code, outcome.gain_code, lo_hz)


def image_figures(rf, ifi, ifq):
    gain_db, phase_deg = sinefit.imbalance(ifi, ifq, image=True)
    conversion = sinefit.lower([20 * math.log10(abs(ifi) / abs(rf)), 20 * math.log10(abs(ifq) / abs(rf))])
    return gain_db, phase_deg, conversion


def gate_swing_pairs(figures):
    """Whole-circuit gate swing per side, I and Q, the mean of each pair."""
    return np.array([figures["gate_swing_ip_v"] + figures["gate_swing_in_v"],
                     figures["gate_swing_qp_v"] + figures["gate_swing_qn_v"]]) / 2


def set_emf(parameters, zero):
    """Buffer EMF from the whole circuit's four gate swings at codes zero; the LO pin sees half the EMF."""
    gate_i, gate_q = split_response(parameters, CENTRE_HZ)
    measured = gate_swing_pairs(zero).mean()
    parameters["a_buffer"] = float(2 * measured / (0.6325 / 2) / (abs(gate_i) + abs(gate_q)))


def fit_drive(parameters, zero, probe, phase_code):
    """The buffer's output resistance under LO drive: the .ac's scaled so that the model's gate swings
    move between codes zero and the probe's phase code as the whole circuit's do. The buffer runs class
    AB, so its large-signal resistance is not the small-signal one."""
    from scipy.optimize import minimize_scalar

    small = parameters["r_buffer"]
    wanted = gate_swing_pairs(probe) - gate_swing_pairs(zero)

    def miss(factor):
        parameters["r_buffer"] = small * factor
        set_emf(parameters, zero)
        moved = [gate_swings(parameters, phase_code)[side] - gate_swings(parameters, 0)[side] for side in "iq"]
        return float(np.sum((np.array(moved) - wanted) ** 2))

    found = minimize_scalar(miss, bounds=(0.1, 3.0), method="bounded", options={"xatol": 1e-4})
    miss(found.x)
    moved = [gate_swings(parameters, phase_code)[side] - gate_swings(parameters, 0)[side] for side in "iq"]
    return (f"buffer resistance under drive {found.x:.3f} of the .ac's, {parameters['r_buffer']:.1f} ohm; gate swings "
            f"move {1e3 * wanted[0]:+.1f}, {1e3 * wanted[1]:+.1f} mV (transistors), {1e3 * moved[0]:+.1f}, "
            f"{1e3 * moved[1]:+.1f} mV (model) from codes zero to phase code {phase_code:+d}")


def edge_slope(model, centre, edge):
    """The I mixer's gain against its swing near the codes-zero swing, from the whole circuit at codes
    zero at the centre and the band edge, where the network alone moves the swing. The block fits' curve
    is taken as a line there, because its curvature over 0.2 to 0.6 V does not hold near the operating
    swing in the whole circuit."""
    parameters = model.parameters
    swing, swing_edge = gate_swings(parameters, 0)["i"], gate_swings(parameters, 0, EDGE_HZ)["i"]
    d = swing - parameters["a_ref"]
    value = parameters["gain_i0"] + parameters["gain_i1"] * d + parameters["gain_i2"] * d * d
    slope = parameters["gain_i1"] + 2 * parameters["gain_i2"] * d
    parameters["gain_i0"], parameters["gain_i1"], parameters["gain_i2"] = value - slope * d, slope, 0.0
    wanted = edge["channels"]["i"][0] - centre["channels"]["i"][0]
    fitted = (channel_moves(*model.image_tones(0, 0, EDGE_HZ))["i"][0]
              - channel_moves(*model.image_tones(0, 0, CENTRE_HZ))["i"][0])
    # a swing that the band hardly moves (tt) cannot carry a slope; the pace terms take the move then
    added = (wanted - fitted) / (swing_edge - swing) if abs(swing_edge - swing) > EDGE_SWING_MIN else 0.0
    add_swing_slope(parameters, "i", "gain", added, swing)
    return (f"I mixer from {CENTRE_HZ / 1e9:.5f} to {EDGE_HZ / 1e9:.5f} GHz at codes zero: swing {swing:.4f} to "
            f"{swing_edge:.4f} V, gain {wanted:+.4f} dB (transistors), {fitted:+.4f} dB (block fits as a line), "
            f"slope {slope:+.3f} dB/V and {added:+.3f} dB/V added")


def fit_pace(model, centre, edge):
    """The Q mixer's gain and phase against the LO's offset from the centre, so that the model's image
    tone moves from the centre to the band edge at codes zero as the whole circuit's does."""
    zero = channel_moves(*model.image_tones(0, 0, CENTRE_HZ))
    moved = channel_moves(*model.image_tones(0, 0, EDGE_HZ))
    pace = EDGE_HZ / CENTRE_HZ - 1

    def error(channels):
        return channels["q"][1] - channels["i"][1]

    # the image tone's gain imbalance is I over Q
    gain = ((edge["channels"]["i"][0] - edge["channels"]["q"][0]) - (centre["channels"]["i"][0] - centre["channels"]["q"][0]),
            (moved["i"][0] - moved["q"][0]) - (zero["i"][0] - zero["q"][0]))
    phase = (sinefit.wrap_degrees(error(edge["channels"]) - error(centre["channels"])),
             sinefit.wrap_degrees(error(moved) - error(zero)))
    model.parameters["gain_pace_q"] = (gain[1] - gain[0]) / pace
    model.parameters["phase_pace_q"] = (phase[0] - phase[1]) / pace
    return (f"gain imbalance from {CENTRE_HZ / 1e9:.5f} to {EDGE_HZ / 1e9:.5f} GHz at codes zero {gain[0]:+.4f} dB "
            f"(transistors), {gain[1]:+.4f} dB (model), phase error {phase[0]:+.3f} deg (transistors), "
            f"{phase[1]:+.3f} deg (model)")


def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    conditions = {"trim": TRIM_CONDITION}
    if corner != TRIM_CONDITION:
        conditions["corner"] = corner
    if not OSDI.is_file():
        raise RuntimeError(f"{OSDI} is missing; make model builds it")

    heads = {}
    for name, (temperature, supply) in conditions.items():
        folder = work / name
        folder.mkdir(parents=True, exist_ok=True)
        heads[name] = bench.header_at(folder / "header.spice", temperature, supply)

    # block simulations, and the whole circuit with the image tone that the procedure captures: at codes
    # zero, then at the procedure's probe codes on the side that the codes-zero run at the trim condition
    # calls for
    window = (procedure.START, procedure.STOP)
    jobs = {}
    with ThreadPoolExecutor(max_workers=bench.workers("MODEL_WORKERS", WORKERS)) as pool:
        for name in conditions:
            folder = work / name
            jobs[name, "whole"] = pool.submit(simulate, folder / "whole", whole_deck(
                heads[name], 0, 0, CENTRE_HZ, window[1]), ["downconvert.dat"])
        # the band edge at codes zero, for the judged condition only
        last = list(conditions)[-1]
        jobs[last, "edge"] = pool.submit(simulate, work / last / "edge", whole_deck(
            heads[last], 0, 0, EDGE_HZ, window[1]), ["downconvert.dat"])
        for name in conditions:
            folder = work / name
            jobs[name, "network"] = pool.submit(simulate, folder / "network", network_deck(heads[name]),
                                                ["load_+0.dat"])
            for swing in SWINGS:
                jobs[name, swing] = pool.submit(simulate, folder / f"channel_{swing:g}",
                                                channel_deck(heads[name], swing), ["channel.dat"])
        jobs["trim", "whole"].result()
        whole = {"trim": whole_figures(work / "trim" / "whole" / "downconvert.dat", CENTRE_HZ, *window)}
        probe = (-procedure.PROBE_CODE if whole["trim"]["gain_imbalance_db"] > 0 else procedure.PROBE_CODE,
                 -procedure.PROBE_CODE if whole["trim"]["phase_error_deg"] > 0 else procedure.PROBE_CODE)
        for name in conditions:
            jobs[name, "probe"] = pool.submit(simulate, work / name / "probe", whole_deck(
                heads[name], probe[1], probe[0], CENTRE_HZ, window[1]), ["downconvert.dat"])
        logs = {key: job.result() for key, job in jobs.items()}

    fits, figures, probes = {}, {}, {}
    for name in conditions:
        folder = work / name
        network = fit_network(folder / "network")
        parameters = dict(network["parameters"])
        parameters.update(fit_loads(folder / "network", logs[name, "network"]))
        channel, channel_figures = fit_channel([folder / f"channel_{swing:g}" for swing in SWINGS], parameters)
        parameters.update(channel)
        if name == list(conditions)[-1]:
            figures.update(channel_figures)

        # buffer EMF and resistance under drive from the gate swings of the whole circuit
        result = whole[name] = whole_figures(folder / "whole" / "downconvert.dat", CENTRE_HZ, *window)
        probes[name] = whole_figures(folder / "probe" / "downconvert.dat", CENTRE_HZ, *window)
        print(f"{name}: {fit_drive(parameters, result, probes[name], probe[1])}")
        parameters["r_rf"] = float(50 * result["rf_port_mv"] / (20 - result["rf_port_mv"]))
        parameters["i_supply"] = result["supply_current_ma"] * 1e-3
        parameters["f_centre"] = CENTRE_HZ
        parameters["phase_offset"] = 0.0
        parameters["gain_offset"] = 0.0
        fits[name] = parameters

        # network check: the fitted equations against the .ac at the full codes
        for code in (0, 31, -31):
            columns = network["series"][code]
            point = int(np.argmin(abs(network["frequency"] - CENTRE_HZ)))
            simulated = math.degrees(np.angle(columns["vq"][point] / columns["vi"][point])) - 90
            h_i, h_q = split_response(parameters, network["frequency"][point], code)
            fitted = math.degrees(np.angle(h_q / h_i)) - 90
            print(f"{name}: network at phase code {code:+d}, {network['frequency'][point] / 1e9:.3f} GHz: "
                  f"gate quadrature {simulated:+.3f} deg (.ac), {fitted:+.3f} deg (fitted)")
        print(f"{name}: buffer output impedance per side {network['buffer_impedance']:.4g} ohm")

    # Each mixer's gain and phase against its own gate swing, near the operating swing, from the whole
    # circuit's move between codes zero and the probe codes, then the Q channel's offset against I from
    # the image tone at codes zero, and the gain agreement
    models = {}
    edge = whole_figures(work / last / "edge" / "downconvert.dat", EDGE_HZ, *window)
    for name in conditions:
        model = Model(fits[name], work / name / "model")
        if name == last:
            print(f"{name}: {edge_slope(model, whole[name], edge)}")
            fits[name] = dict(model.parameters)
        zero = channel_moves(*model.image_tones(0, 0, CENTRE_HZ))
        moved = channel_moves(*model.image_tones(probe[1], probe[0], CENTRE_HZ))
        swing_zero, swing_probe = gate_swings(fits[name], 0), gate_swings(fits[name], probe[1])
        transistor_zero, transistor_probe = whole[name]["channels"], probes[name]["channels"]
        steps = {channel: swing_probe[channel] - swing_zero[channel] for channel in "iq"}
        for channel in "iq":
            if channel == "q" and abs(steps[channel]) < 1e-3:
                raise RuntimeError(f"{name}: the probe codes move the {channel.upper()} gates by "
                                   f"{1e3 * steps[channel]:+.2f} mV, too little to read a slope")
            # the I channel's move holds the gain code's load as well, which the load fit carries
            load = 0.0
            if channel == "i":
                load = 20 * math.log10(abs(load_impedance(fits[name], IF_HZ, probe[0]))
                                       / abs(load_impedance(fits[name], IF_HZ, 0)))
            wanted = transistor_probe[channel][0] - transistor_zero[channel][0] - load
            fitted = moved[channel][0] - zero[channel][0] - load
            if channel == "i":
                # at ss_cold the whole circuit's I swing moves by under 2 mV between the two runs while
                # the I channel moves 0.16 dB beyond the load fit, so that move is the gain code's load
                # under LO drive, not the I mixer's swing
                extra = drive_load(fits[name], probe[0], wanted - fitted)
                scale = f"load under drive {1e3 * extra:+.4f} mS"
            else:
                scale = scale_swing_gain(fits[name], channel, wanted, fitted, swing_zero[channel], steps[channel])
            print(f"{name}: {channel.upper()} mixer from codes zero to gain code {probe[0]:+d}, phase code "
                  f"{probe[1]:+d}: swing {swing_zero[channel]:.4f} to {swing_probe[channel]:.4f} V, gain by swing "
                  f"{wanted:+.4f} dB (transistors), {fitted:+.4f} dB (block fits), {scale}")
        # The channels' phases against the RF share a move (the split node's phase) that the phase error
        # does not see, so only the error's move is taken, on the mixer whose gates the trim loads.
        # The image tone's error is psi_Q - psi_I.
        def error_move(before, after):
            return sinefit.wrap_degrees((after["q"][1] - after["i"][1]) - (before["q"][1] - before["i"][1]))

        residual = error_move(transistor_zero, transistor_probe) - error_move(zero, moved)
        channel = max("iq", key=lambda side: abs(steps[side]))
        slope = (residual if channel == "q" else -residual) / steps[channel]
        add_swing_slope(fits[name], channel, "phase", slope, swing_zero[channel])
        print(f"{name}: phase error from codes zero to the probe codes {error_move(transistor_zero, transistor_probe):+.3f} "
              f"deg (transistors), {error_move(zero, moved):+.3f} deg (block fits), slope added to the "
              f"{channel.upper()} mixer {slope:+.3f} deg/V")
        # the model's own swing sits a few mV from the network equations' pivot, so codes zero runs again
        model.parameters = dict(fits[name])
        gain_db, phase_deg, _ = model.image(0, 0, CENTRE_HZ)
        print(f"{name}: block fits with the slopes, codes zero, image tone: {gain_db:+.4f} dB, {phase_deg:+.3f} deg")
        # the offset is an LO-side term on Q, which the image tone reports with the wanted tone's sign
        fits[name]["phase_offset"] = whole[name]["phase_error_deg"] - phase_deg
        fits[name]["gain_offset"] = gain_db - whole[name]["gain_imbalance_db"]
        model.parameters = dict(fits[name])
        gain_db, phase_deg, conversion = model.image(0, 0, CENTRE_HZ)
        print(f"{name}: codes zero, image tone, transistors {whole[name]['conversion_gain_db']:.3f} dB, "
              f"{whole[name]['gain_imbalance_db']:+.4f} dB, {whole[name]['phase_error_deg']:+.3f} deg; "
              f"model {conversion:.3f} dB, {gain_db:+.4f} dB, {phase_deg:+.3f} deg")
        print(f"{name}: probe codes, image tone, transistors {probes[name]['gain_imbalance_db']:+.4f} dB, "
              f"{probes[name]['phase_error_deg']:+.3f} deg")
        models[name] = model
        if name == last:
            figures["gain_error_db"] = abs(conversion - whole[name]["conversion_gain_db"])
            print(f"{name}: {fit_pace(model, whole[name], edge)}")
            fits[name] = model.parameters

    for name, parameters in fits.items():
        for key in sorted(parameters):
            print(f"parameter {name} {key} {parameters[key]:.6g}")

    # production procedure on the model at 1.8 V and 27 C, codes held at the corner; a part that the
    # procedure refuses is judged at codes zero, as it would leave the tester
    try:
        outcome = procedure.run(ModelPart(models["trim"], procedure))
        gain_code, phase_code = outcome.gain_code, outcome.phase_code
        figures["procedure_refused"] = 0
        for capture in outcome.captures:
            print(f"procedure: gain code {capture.gain_code:+d}, phase code {capture.phase_code:+d}: "
                  f"{capture.gain_db:+.4f} dB, {capture.phase_deg:+.3f} deg")
        for note in outcome.notes:
            print(f"procedure: {note}")
    except (procedure.CaptureError, procedure.ProcedureError) as error:
        print(f"procedure: the part is refused ({error})")
        gain_code, phase_code = 0, 0
        figures["procedure_refused"] = 1
    figures["gain_code"] = gain_code
    figures["phase_code"] = phase_code
    print(f"procedure on the model: gain code {gain_code:+d}, phase code {phase_code:+d}")

    # the model and the whole circuit at the corner with those codes, image tone at each band frequency
    judge = models[last]
    with ThreadPoolExecutor(max_workers=bench.workers("MODEL_WORKERS", WORKERS)) as pool:
        checks = {lo_hz: pool.submit(simulate, work / last / f"check_{lo_hz / 1e6:.2f}", whole_deck(
            heads[last], phase_code, gain_code, lo_hz, window[1]), ["downconvert.dat"]) for lo_hz in BAND_HZ}
        judged = {lo_hz: pool.submit(judge.image, phase_code, gain_code, lo_hz, "judge") for lo_hz in BAND_HZ}
        # the trim search at the corner, on the same workers while the transistor checks run
        search_figures = ImageFigures(judge, "search")
        searches = {(lo_hz, side): pool.submit(trim_search, search_figures, lo_hz, offsets,
                                               work / last / f"search_{lo_hz / 1e6:.2f}_{side}")
                    for lo_hz in BAND_HZ for side, offsets in DETECTOR_OFFSETS.items()}
        judged = {lo_hz: job.result() for lo_hz, job in judged.items()}
        searches = {key: job.result() for key, job in searches.items()}
        for job in checks.values():
            job.result()

    rejections, gain_agreements, phase_agreements = [], [], []
    for lo_hz in BAND_HZ:
        gain_db, phase_deg, conversion = judged[lo_hz]
        transistor = whole_figures(work / last / f"check_{lo_hz / 1e6:.2f}" / "downconvert.dat", lo_hz, *window)
        rejection = sinefit.image_rejection_db(gain_db, phase_deg)
        rejections.append(rejection)
        gain_agreements.append(abs(gain_db - transistor["gain_imbalance_db"]))
        phase_agreements.append(abs(phase_deg - transistor["phase_error_deg"]))
        label = f"{lo_hz / 1e6:.0f}mhz"
        figures[f"irr_{label}_db"] = rejection
        figures[f"conversion_gain_{label}_db"] = conversion
        figures[f"gain_imbalance_{label}_db"] = gain_db
        figures[f"phase_error_{label}_deg"] = phase_deg
        figures[f"transistor_irr_{label}_db"] = sinefit.image_rejection_db(
            transistor["gain_imbalance_db"], transistor["phase_error_deg"])
        figures[f"transistor_gain_imbalance_{label}_db"] = transistor["gain_imbalance_db"]
        figures[f"transistor_phase_error_{label}_deg"] = transistor["phase_error_deg"]
        figures[f"gain_agreement_{label}_db"] = gain_agreements[-1]
        figures[f"phase_agreement_{label}_deg"] = phase_agreements[-1]
        print(f"LO {lo_hz / 1e9:.5f} GHz, codes {gain_code:+d}, {phase_code:+d}: model {gain_db:+.4f} dB, "
              f"{phase_deg:+.3f} deg, {rejection:.2f} dB; transistors {transistor['gain_imbalance_db']:+.4f} dB, "
              f"{transistor['phase_error_deg']:+.3f} deg, {figures[f'transistor_irr_{label}_db']:.2f} dB")
    figures["image_rejection_db"] = sinefit.lower(rejections)
    figures["gain_agreement_db"] = sinefit.highest(gain_agreements)
    figures["phase_agreement_deg"] = sinefit.highest(phase_agreements)

    search_rejections = []
    for (lo_hz, side), (outcome, (gain_db, phase_deg, _)) in searches.items():
        rejection = sinefit.image_rejection_db(gain_db, phase_deg)
        search_rejections.append(rejection)
        gain_offset, phase_offset = DETECTOR_OFFSETS[side]
        figures[f"search_irr_{lo_hz / 1e6:.0f}mhz_{side}_db"] = rejection
        print(f"search at LO {lo_hz / 1e9:.5f} GHz, detector offsets {gain_offset:+.2f} dB, {phase_offset:+.1f} deg: "
              f"gain code {outcome.gain_code:+d}, phase code {outcome.phase_code:+d}, {outcome.decisions} decisions; "
              f"model {gain_db:+.4f} dB, {phase_deg:+.3f} deg, {rejection:.2f} dB")
    print(f"search: {len(search_figures.jobs)} model runs for {len(searches)} searches")
    figures["search_image_rejection_db"] = sinefit.lower(search_rejections)

    bench.print_figures(figures, started)

if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, sinefit.WaveformError, ValueError, KeyError, OSError, ImportError,
            subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
