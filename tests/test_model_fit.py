"""Block fits of the model bench on synthetic .ac tables with known parts."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from onaquad import sinefit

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
