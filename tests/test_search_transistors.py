import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("search_transistors", ROOT / "benches" / "search_transistors.py")
search_transistors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(search_transistors)

IF_HZ, LO_HZ = search_transistors.IF_HZ, search_transistors.LO_HZ


def pin(time, level, phasors, feedthrough=0.02, drift=0.0):
    wave = level + drift * (time - time[0]) / (time[-1] - time[0]) + feedthrough * np.cos(2 * np.pi * LO_HZ * time)
    for order, phasor in enumerate(phasors, 1):
        wave += abs(phasor) * np.cos(2 * np.pi * order * IF_HZ * time + np.angle(phasor))
    return wave


def test_if_content_recovers_the_tone_and_harmonics_beside_the_lo():
    time = np.arange(0, 120e-9, 10e-12)
    phasors = [0.012 * np.exp(0.7j), 0.004 * np.exp(-1.1j), 0.0019 * np.exp(2.0j), 0.001, 0.0005j]
    fitted = search_transistors.if_content(time, pin(time, 1.06, phasors, drift=0.01), LO_HZ)
    for want, got in zip(phasors, fitted):
        assert abs(got - want) < 2e-5


def test_replay_expression_gives_the_same_wave():
    phasors = [0.01 * np.exp(0.3j), 0.002 * np.exp(-2.5j)]
    expression = search_transistors.replay_expression(phasors)
    time = np.linspace(0, 1e-7, 7)
    value = eval(expression, {"cos": np.cos, "time": time})
    assert np.allclose(value, pin(time, 0.0, phasors, feedthrough=0.0), atol=1e-8)
    # a swapped sign of the phase would move the wave
    assert not np.allclose(value, pin(time, 0.0, [np.conj(p) for p in phasors], feedthrough=0.0), atol=1e-4)


def test_seeded_header_turns_mismatch_on(tmp_path, monkeypatch):
    header = tmp_path / "signoff.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 85\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SEARCH_SEED", "6")
    path, seed = search_transistors.seeded_header(tmp_path)
    text = path.read_text()
    assert seed == 6 and ".param MC_MM_SWITCH=1" in text and ".option seed=6 reltol=1e-4" in text
    assert ".param MC_PR_SWITCH=0" in text


def test_seeded_header_without_its_lines_fails(tmp_path, monkeypatch):
    header = tmp_path / "signoff.spice"
    header.write_text(".temp 85\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SEARCH_SEED", "6")
    with pytest.raises(RuntimeError):
        search_transistors.seeded_header(tmp_path)


def test_settled_common_mode_of_an_unknown_corner_fails():
    assert 1.0 < search_transistors.settled_common_mode("tt") < 1.3
    with pytest.raises(RuntimeError):
        search_transistors.settled_common_mode("unknown")
