import math
from pathlib import Path

import numpy as np
import pytest

from onaquad import sinefit

CASES = Path(__file__).parent / "cases"
IF_HZ = 10e6


def tone(amplitude, phase_deg, offset=0.0, samples=4000, periods=3, jitter=False):
    time = np.linspace(0, periods / IF_HZ, samples)
    if jitter:
        # uneven steps, as an ngspice transient writes them
        rng = np.random.default_rng(7)
        time = np.sort(np.concatenate([[0, periods / IF_HZ], rng.uniform(0, periods / IF_HZ, samples - 2)]))
    return time, amplitude * np.cos(2 * np.pi * IF_HZ * time + math.radians(phase_deg)) + offset


def quadrature(error_deg, gain_db=0.0, image=False):
    """Phasors of I and Q for a Q LO that leads the I LO by 90 + error degrees."""
    amplitude_i = 10 ** (gain_db / 20)
    if image:
        return amplitude_i * np.exp(1j * math.radians(-(90 + error_deg))), 1.0 + 0j
    return amplitude_i * np.exp(1j * math.radians(90 + error_deg)), 1.0 + 0j


# known tones

@pytest.mark.parametrize("amplitude,phase", [(0.05, 0.0), (0.2, 37.0), (1.3, -150.0)])
def test_fit_returns_amplitude_and_phase(amplitude, phase):
    time, values = tone(amplitude, phase, offset=0.9, jitter=True)
    phasor = sinefit.fit_tone(time, values, IF_HZ)
    assert abs(phasor) == pytest.approx(amplitude, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(phase, abs=0.05)


def test_fit_catches_a_factor_of_two():
    time, values = tone(0.1, 10.0)
    assert abs(sinefit.fit_tone(time, 2 * values, IF_HZ)) != pytest.approx(0.1, rel=0.01)
    assert abs(sinefit.fit_tone(time, values, IF_HZ)) == pytest.approx(0.1, rel=0.01)


def test_fit_ignores_an_lo_feedthrough():
    time = np.linspace(0, 200e-9, 200001)
    values = 0.1 * np.cos(2 * np.pi * IF_HZ * time) + 0.05 * np.cos(2 * np.pi * 2.44e9 * time)
    assert abs(sinefit.fit_tone(time, values, IF_HZ)) == pytest.approx(0.1, rel=2e-3)


def lo_ripple_case():
    # one IF period at 10 MHz holds 244.175 periods of a 2.44175 GHz LO, so a one-tone fit leaks it
    lo_hz = 2.44175e9
    time = np.arange(0, 200e-9, 10e-12)
    ripple = 0.3 * np.cos(2 * np.pi * lo_hz * time + 1.0) + 0.03 * np.cos(2 * np.pi * 3 * lo_hz * time + 2.0)
    return time, 0.03 * np.cos(2 * np.pi * IF_HZ * time + math.radians(40.0)) + ripple, lo_hz


def test_fit_with_lo_products_removes_the_leak():
    time, values, lo_hz = lo_ripple_case()
    phasor = sinefit.fit_tone(time, values, IF_HZ, 20e-9, 120e-9, spurs=[lo_hz, 3 * lo_hz])
    assert abs(phasor) == pytest.approx(0.03, rel=1e-5)
    assert math.degrees(np.angle(phasor)) == pytest.approx(40.0, abs=1e-4)


def test_one_tone_fit_leaks_the_lo_ripple():
    # the same window without the spurs misses by more than the trim's half step of 0.4 degree
    time, values, _ = lo_ripple_case()
    phasor = sinefit.fit_tone(time, values, IF_HZ, 20e-9, 120e-9)
    assert abs(math.degrees(np.angle(phasor)) - 40.0) > 0.4


def test_fit_with_drift_removes_a_moving_offset():
    # the IF offset moves by about 0.5 mV over a window, which a constant offset leaks into the phase
    time = np.arange(0, 200e-9, 10e-12)
    drifting = 0.5e-3 * (1 - np.exp(-time / 60e-9))
    values = 0.03 * np.cos(2 * np.pi * IF_HZ * time + math.radians(90.0)) + drifting
    fitted = sinefit.fit_tone(time, values, IF_HZ, 20e-9, 120e-9, drift=2)
    plain = sinefit.fit_tone(time, values, IF_HZ, 20e-9, 120e-9)
    assert math.degrees(np.angle(fitted)) == pytest.approx(90.0, abs=0.01)
    assert abs(math.degrees(np.angle(plain)) - 90.0) > 0.1
    with pytest.raises(ValueError):
        sinefit.fit_tone(time, values, IF_HZ, 20e-9, 120e-9, drift=4)


def test_fit_refuses_a_spur_on_the_tone():
    time, values, _ = lo_ripple_case()
    with pytest.raises(sinefit.WaveformError):
        sinefit.fit_tone(time, values, IF_HZ, 20e-9, 120e-9, spurs=[IF_HZ + 1e6])
    with pytest.raises(sinefit.WaveformError):
        sinefit.fit_tone(time, values, IF_HZ, 20e-9, 120e-9, spurs=[40e9])


def test_fit_window_needs_a_period():
    time, values = tone(0.1, 0.0)
    with pytest.raises(sinefit.WaveformError):
        sinefit.fit_tone(time, values, IF_HZ, start=0, stop=0.5 / IF_HZ)


def test_fit_window_must_be_covered_by_samples():
    # three periods of samples cannot stand for a window of four
    time, values = tone(0.1, 0.0)
    with pytest.raises(sinefit.WaveformError):
        sinefit.fit_tone(time, values, IF_HZ, start=0, stop=4 / IF_HZ)


# imbalance and its sign

def test_balanced_pair_reads_zero():
    gain, phase = sinefit.imbalance(*quadrature(0.0))
    assert gain == pytest.approx(0.0, abs=1e-9)
    assert phase == pytest.approx(0.0, abs=1e-9)


def test_gain_sign_follows_i_over_q():
    gain, _ = sinefit.imbalance(*quadrature(0.0, gain_db=0.7))
    assert gain == pytest.approx(0.7, abs=1e-9)
    phasor_i, phasor_q = quadrature(0.0, gain_db=0.7)
    gain_swapped, _ = sinefit.imbalance(phasor_q, phasor_i)
    assert gain_swapped == pytest.approx(-0.7, abs=1e-9)


def test_swapped_i_and_q_sit_on_the_wrap():
    phasor_i, phasor_q = quadrature(0.0)
    _, phase = sinefit.imbalance(phasor_q, phasor_i)
    assert phase == pytest.approx(180.0, abs=1e-9)


def test_inverted_q_sign_reads_180_degrees():
    phasor_i, phasor_q = quadrature(0.0)
    _, phase = sinefit.imbalance(phasor_i, -phasor_q)
    assert phase == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("error", [179.5, -179.5, 0.5, -0.5])
def test_phase_error_either_side_of_the_wrap(error):
    _, phase = sinefit.imbalance(*quadrature(error))
    assert phase == pytest.approx(error, abs=1e-9)


def test_wrap_keeps_plus_180_and_moves_minus_180():
    assert sinefit.wrap_degrees(180.0) == 180.0
    assert sinefit.wrap_degrees(-180.0) == 180.0
    assert sinefit.wrap_degrees(540.5) == pytest.approx(-179.5)


@pytest.mark.parametrize("error", [4.0, -7.5, 0.3])
def test_image_and_wanted_tones_report_the_same_error(error):
    _, wanted = sinefit.imbalance(*quadrature(error))
    _, image = sinefit.imbalance(*quadrature(error, image=True), image=True)
    assert wanted == pytest.approx(error, abs=1e-9)
    assert image == pytest.approx(error, abs=1e-9)


def test_image_rejection_of_a_known_pair():
    # 0.1 dB and 1 degree give about 39.6 dB, 4/(eps^2 + theta^2)
    assert sinefit.image_rejection_db(0.1, 1.0) == pytest.approx(39.6, abs=0.1)
    assert sinefit.image_rejection_db(0.0, 2.0) == pytest.approx(35.2, abs=0.1)


# worst of several

@pytest.mark.parametrize("values", [(5.1, 6.3), (6.3, 5.1)])
def test_lower_picks_the_lower_in_either_order(values):
    assert sinefit.lower(values) == 5.1


def test_lower_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        sinefit.lower([])
    with pytest.raises(ValueError):
        sinefit.lower([1.0, float("nan")])


@pytest.mark.parametrize("values", [(0.012, 0.047), (0.047, 0.012)])
def test_highest_picks_the_higher_in_either_order(values):
    assert sinefit.highest(values) == 0.047


def test_highest_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        sinefit.highest([])
    with pytest.raises(ValueError):
        sinefit.highest([float("nan"), 1.0])


@pytest.mark.parametrize("order", [("ip", "qn"), ("qn", "ip")])
def test_smallest_amplitude_in_either_order(order):
    phasors = dict(zip(order, (0.31 + 0j, 0.22j) if order[0] == "ip" else (0.22j, 0.31 + 0j)))
    assert sinefit.smallest_amplitude(phasors) == ("qn", pytest.approx(0.22))


# files

def test_read_waveform_round_trip(tmp_path):
    time, values = tone(0.25, 20.0)
    path = tmp_path / "if.dat"
    np.savetxt(path, np.column_stack([time, values, -values]), header="time v(ifi) v(ifq)", comments="")
    read_time, columns = sinefit.read_waveform(path, ["v(ifi)", "v(ifq)"])
    assert abs(sinefit.fit_tone(read_time, columns["v(ifi)"], IF_HZ)) == pytest.approx(0.25, rel=1e-4)


@pytest.mark.parametrize("name,message", [
    ("absent.dat", "missing"),
    ("empty.dat", "empty"),
    ("garbled.dat", "unparsed"),
    ("missing_column.dat", "no column"),
])
def test_bad_waveform_files_fail_clearly(name, message):
    with pytest.raises(sinefit.WaveformError, match=message):
        sinefit.read_waveform(CASES / name, ["v(ifi)", "v(ifq)"])
