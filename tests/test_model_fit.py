"""Block fits of the model bench on synthetic .ac tables with known parts."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from onaquad import procedure, sinefit

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# a network near the drawn one, with the trim bits 1 % off binary
KNOWN = {
    "c_cr": 284e-15, "c_split": 4e-15, "g_gate_i": 5.3e-3, "c_gate_i": 77e-15, "g_gate_q": 4.1e-3,
    "c_gate_q": 108e-15, "tau_trim_i": 10e-12, "tau_trim_q": 12e-12, "r_buffer": 300.0,
}
for _index in range(5):
    KNOWN[f"c_trim_i{_index}"] = 4.2e-15 * 2 ** _index * (1 + 0.01 * _index)
    KNOWN[f"c_trim_q{_index}"] = 13.5e-15 * 2 ** _index * (1 - 0.01 * _index)


def write_table(path, frequency, columns):
    lines = [" frequency " + " ".join(f"{name} {name}" for name in columns)]
    for row, value in enumerate(frequency):
        fields = [f"{value:.10e}"]
        for data in columns.values():
            fields += [f"{data[row].real:.12e}", f"{data[row].imag:.12e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def synthetic_network(folder):
    """Differential split, gate and CR-branch phasors at each phase code, from the model's own equations."""
    parameters = dict(KNOWN)
    parameters["l_lr"], parameters["r_lr"] = bench.inductor()
    frequency = bench.NETWORK_HZ
    omega = 2 * np.pi * frequency
    for code in bench.PHASE_CODES:
        gate_i, gate_q = bench.split_response(parameters, frequency, code)
        # the gates over the branch's own response give the split node behind the buffer
        split = gate_i / bench.split_response({**parameters, "r_buffer": 0.0}, frequency, code)[0]
        current = 1j * omega * (parameters["c_split"] * split + parameters["c_cr"] * (split - gate_q))
        write_table(folder / f"network_{code:+d}.dat", frequency,
                    {"vs": 2 * split, "vi": 2 * gate_i, "vq": 2 * gate_q, "ic": 2 * current})
    return parameters


def test_network_fit_recovers_the_parts(tmp_path):
    synthetic_network(tmp_path)
    fitted = bench.fit_network(tmp_path)["parameters"]
    for name in ("c_cr", "c_split", "g_gate_i", "c_gate_i", "g_gate_q", "c_gate_q", "r_buffer"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-4), name
    for side in "iq":
        assert fitted[f"tau_trim_{side}"] == pytest.approx(KNOWN[f"tau_trim_{side}"], rel=1e-4)
        for index in range(5):
            name = f"c_trim_{side}{index}"
            assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-4), name


def test_trim_sides_and_signs():
    parameters = dict(KNOWN)
    parameters["l_lr"], parameters["r_lr"] = bench.inductor()

    def quadrature(code):
        h_i, h_q = bench.split_response(parameters, bench.CENTRE_HZ, code)
        return math.degrees(np.angle(h_q / h_i)) - 90

    # a positive code loads the I gates and raises the phase error, a negative one lowers it
    assert quadrature(16) > quadrature(1) > quadrature(0) > quadrature(-1) > quadrature(-16)


def test_gain_code_raises_the_i_gain():
    parameters = {"g_load_i": 0.54e-3, "c_load_i": 0.22e-12}
    for index in range(5):
        parameters[f"g_raise{index}"] = 11e-6 * 2 ** index
        parameters[f"g_lower{index}"] = 12e-6 * 2 ** index
    gains = [abs(bench.load_impedance(parameters, 10e6, code)) for code in (-31, -1, 0, 1, 31)]
    assert gains == sorted(gains)
    assert bench.model_load_conductance(parameters, 31) == pytest.approx(0.54e-3 - 31 * 11e-6)
    assert bench.model_load_conductance(parameters, -31) == pytest.approx(0.54e-3 + 31 * 12e-6)


def test_garbled_table_is_refused(tmp_path):
    path = tmp_path / "network_+0.dat"
    path.write_text(" frequency vs vs\n 2.3e9 1.0\n")
    with pytest.raises(sinefit.WaveformError):
        bench.read_complex(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(OSError):
        bench.read_complex(tmp_path / "network_+0.dat")


class FakeModel:
    """Image-tone IF pins with the LO products of the transistors: 23, 2 and 1.2 mV beside 30 mV."""

    def __init__(self, gain_db, phase_deg):
        self.gain_db, self.phase_deg = gain_db, phase_deg

    def run(self, phase_code, gain_code, rf_hz, lo_hz, name=None):
        time = np.arange(0, bench.STOP + 5e-12, 10e-12)
        if_hz = lo_hz - rf_hz
        # image tone: the error is -(phi_I - phi_Q) - 90
        phi_q = math.radians(90 + self.phase_deg)
        lo = 0.023 * np.cos(2 * np.pi * lo_hz * time + 0.3) + 0.002 * np.cos(2 * np.pi * 3 * lo_hz * time)
        lo += 0.0012 * np.cos(2 * np.pi * (lo_hz + rf_hz) * time + 1.1)
        ifi = 0.03 * 10 ** (self.gain_db / 20) * np.cos(2 * np.pi * if_hz * time) + lo + 0.001
        ifq = 0.03 * np.cos(2 * np.pi * if_hz * time + phi_q) + 0.9 * lo
        rf = 0.015 * np.cos(2 * np.pi * rf_hz * time)
        return time, {"v(rf)": rf, "ifi": ifi, "ifq": ifq}


def test_capture_fits_the_lo_products():
    # the procedure's own capture, with its checks, reads the known part through the LO products
    part = bench.ModelPart(FakeModel(0.149, 10.41), procedure)
    gain_db, phase_deg = part.capture(0, 0)
    assert gain_db == pytest.approx(0.149, abs=1e-4)
    assert phase_deg == pytest.approx(10.41, abs=1e-3)


def test_one_tone_fit_leaks_the_lo():
    time, wave = FakeModel(0.149, 10.41).run(0, 0, bench.CENTRE_HZ - bench.IF_HZ, bench.CENTRE_HZ)
    ifi = sinefit.fit_tone(time, wave["ifi"], bench.IF_HZ, bench.START, bench.STOP)
    ifq = sinefit.fit_tone(time, wave["ifq"], bench.IF_HZ, bench.START, bench.STOP)
    gain_db, phase_deg = sinefit.imbalance(ifi, ifq, image=True)
    # the window holds 244.175 LO periods, so a fit without the LO products moves the phase by about 0.06 degree
    assert abs(phase_deg - 10.41) > 0.03


def swing_gain(values, swing):
    """The Q mixer's gain in the model's quadratic of the gate swing."""
    d = swing - values["a_ref"]
    return values["gain_q0"] + values["gain_q1"] * d + values["gain_q2"] * d * d


def test_swing_slope_pivots_on_the_operating_swing():
    parameters = {"a_ref": 0.4, "gain_q0": -46.5, "gain_q1": 6.7, "gain_q2": -40.5}

    before = dict(parameters)
    bench.add_swing_slope(parameters, "q", "gain", -5.0, 0.41)
    assert swing_gain(parameters, 0.41) == pytest.approx(swing_gain(before, 0.41), abs=1e-12)
    assert swing_gain(parameters, 0.32) - swing_gain(before, 0.32) == pytest.approx(-5.0 * (0.32 - 0.41))


def test_channel_moves_read_the_image_tone_lo_side_phase():
    # an image tone's IF phase is the gate's plus the mixer's advance less the RF's
    rf = 0.015 * np.exp(1j * 0.4)
    ifi = 0.03 * np.exp(1j * (1.0 + 0.05 - 0.4))
    ifq = 0.03 * np.exp(1j * (1.0 - math.pi / 2 - 0.4))
    moves = bench.channel_moves(rf, ifi, ifq)
    assert moves["i"][1] - moves["q"][1] == pytest.approx(math.degrees(math.pi / 2 + 0.05))
    assert moves["i"][0] == pytest.approx(20 * math.log10(2))


def test_buffer_resonance_is_recovered():
    parameters = dict(KNOWN)
    parameters["l_lr"], parameters["r_lr"] = bench.inductor()
    frequency = bench.NETWORK_HZ
    flat = bench.split_response(parameters, frequency, node=True)[2]
    tank = {"f_tank": 2.66e9, "q_tank": 2.95}
    fitted = bench.fit_tank(parameters, frequency, 3.0 * flat * bench.tank_response(tank, frequency))
    assert fitted["f_tank"] == pytest.approx(2.66e9, rel=1e-3)
    assert fitted["q_tank"] == pytest.approx(2.95, rel=1e-3)


def test_swing_gain_scaling_keeps_the_operating_point():
    parameters = {"a_ref": 0.4, "gain_q0": -46.5, "gain_q1": 6.7, "gain_q2": -40.5}

    before = dict(parameters)
    fitted = swing_gain(before, 0.32) - swing_gain(before, 0.41)
    bench.scale_swing_gain(parameters, "q", 0.6 * fitted, fitted, 0.41, -0.09)
    assert swing_gain(parameters, 0.41) == pytest.approx(swing_gain(before, 0.41), abs=1e-12)
    assert swing_gain(parameters, 0.32) - swing_gain(parameters, 0.41) == pytest.approx(0.6 * fitted)
    # a move of the other sign is not a scaling of the block fits
    with pytest.raises(RuntimeError):
        bench.scale_swing_gain(dict(before), "q", -fitted, fitted, 0.41, -0.09)


def test_load_under_drive_moves_the_gain_code_and_keeps_code_zero():
    parameters = {"g_load_i": 0.49e-3, "c_load_i": 0.22e-12, "gain_i0": -46.0}
    for index in range(5):
        parameters[f"g_raise{index}"] = 10e-6 * 2 ** index
        parameters[f"g_lower{index}"] = 10.5e-6 * 2 ** index
    before = dict(parameters)

    def gain(values, code):
        return values["gain_i0"] + 20 * math.log10(abs(bench.load_impedance(values, bench.IF_HZ, code)))

    extra = bench.drive_load(parameters, -16, 0.16)
    # more conductance under drive, so the lower legs take a smaller share
    assert extra > 0
    assert gain(parameters, 0) == pytest.approx(gain(before, 0), abs=1e-9)
    assert gain(parameters, -16) - gain(before, -16) == pytest.approx(0.16, abs=1e-6)


class EdgeModel:
    """Channels whose image-tone figures move over the band by known amounts, the Q channel's by the pace terms."""

    def __init__(self, parameters):
        self.parameters = parameters

    def image_tones(self, phase_code, gain_code, lo_hz, name=None):
        pace = lo_hz / bench.CENTRE_HZ - 1
        rf = 0.015
        ifi = 0.03 * np.exp(1j * math.radians(10 + 30 * pace))
        q_gain = 0.5 * pace + self.parameters["gain_pace_q"] * pace
        q_phase = 10 - 90 + 50 * pace + self.parameters["phase_pace_q"] * pace
        ifq = 0.03 * 10 ** (q_gain / 20) * np.exp(1j * math.radians(q_phase))
        return rf, ifi, ifq


def test_pace_terms_give_the_whole_circuit_move_at_the_edge():
    model = EdgeModel({"gain_pace_q": 0.0, "phase_pace_q": 0.0})
    pace = bench.EDGE_HZ / bench.CENTRE_HZ - 1
    centre = {"channels": bench.channel_moves(*model.image_tones(0, 0, bench.CENTRE_HZ))}
    # the whole circuit's imbalance falls 0.03 dB more, and its error rises 0.2 degree more
    edge = {"channels": bench.channel_moves(*model.image_tones(0, 0, bench.EDGE_HZ))}
    edge["channels"]["q"] = (edge["channels"]["q"][0] + 0.03, edge["channels"]["q"][1] + 0.2)
    bench.fit_pace(model, centre, edge)
    assert model.parameters["gain_pace_q"] * pace == pytest.approx(0.03, abs=1e-9)
    assert model.parameters["phase_pace_q"] * pace == pytest.approx(0.2, abs=1e-9)


def test_buffer_resistance_under_drive_is_recovered():
    parameters = dict(KNOWN)
    parameters["l_lr"], parameters["r_lr"] = bench.inductor()
    parameters["a_buffer"] = 3.0

    def figures(values, code):
        swings = bench.gate_swings(values, code)
        return {"gate_swing_ip_v": swings["i"], "gate_swing_in_v": swings["i"],
                "gate_swing_qp_v": swings["q"], "gate_swing_qn_v": swings["q"]}

    # the whole circuit's buffer at 0.6 of the small-signal resistance
    drive = dict(parameters, r_buffer=0.6 * KNOWN["r_buffer"])
    fitted = dict(parameters, a_buffer=1.0)
    bench.fit_drive(fitted, figures(drive, 0), figures(drive, 16), 16)
    assert fitted["r_buffer"] == pytest.approx(0.6 * KNOWN["r_buffer"], rel=1e-3)
    assert fitted["a_buffer"] == pytest.approx(3.0, rel=1e-3)
