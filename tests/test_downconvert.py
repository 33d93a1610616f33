import math

import numpy as np
import pytest

from onaquad import downconvert, sinefit

RF_HZ = downconvert.LO_HZ + 20e6
START, STOP = 20e-9, 70e-9


def write(path, error_deg=0.0, gain_db=0.0, gate_error_deg=0.0, stop=STOP):
    time = np.arange(0, stop + 5e-12, 10e-12)
    if_hz = RF_HZ - downconvert.LO_HZ
    lo = 2 * np.pi * downconvert.LO_HZ * time
    # the Q gates lead the I gates by 90 + gate_error_deg
    lead = math.radians(90 + gate_error_deg)
    # IF phase error (phi_I - phi_Q) - 90
    columns = {
        "v(rf)": 0.01 * np.cos(2 * np.pi * RF_HZ * time),
        "v(rf_source)": 0.02 * np.cos(2 * np.pi * RF_HZ * time),
        "ifi": 0.02 * 10 ** (gain_db / 20) * np.cos(2 * np.pi * if_hz * time + math.radians(90 + error_deg)),
        "ifq": 0.02 * np.cos(2 * np.pi * if_hz * time),
        "supply": np.full_like(time, 9e-3),
        "gate_ip": 1.2 + 0.5 * np.cos(lo),
        "gate_in": 1.2 - 0.5 * np.cos(lo),
        "gate_qp": 1.2 + 0.4 * np.cos(lo + lead),
        "gate_qn": 1.2 - 0.4 * np.cos(lo + lead),
    }
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(" ".join(f"{v:.12g}" for v in row) for row in table))
    return path


@pytest.mark.parametrize("error,gain,gate", [(3.0, 0.4, 1.5), (-7.5, -0.3, -0.8)])
def test_figures_at_a_20_mhz_if(tmp_path, error, gain, gate):
    result = downconvert.figures(write(tmp_path / "run.dat", error, gain, gate), rf_hz=RF_HZ, start=START, stop=STOP)
    assert result["phase_error_deg"] == pytest.approx(error, abs=0.02)
    assert result["gain_imbalance_db"] == pytest.approx(gain, abs=0.002)
    assert result["gate_quadrature_deg"] == pytest.approx(gate, abs=0.02)
    assert result["gate_ratio_db"] == pytest.approx(20 * math.log10(0.5 / 0.4), abs=0.01)
    assert result["gate_swing_min_v"] == pytest.approx(0.4, rel=1e-3)
    assert result["conversion_gain_i_db"] == pytest.approx(20 * math.log10(2) + gain, abs=0.01)


def test_a_window_of_part_periods_fails(tmp_path):
    path = write(tmp_path / "run.dat")
    with pytest.raises(ValueError, match="periods"):
        downconvert.figures(path, rf_hz=RF_HZ, start=START, stop=STOP - 3e-9)


def test_a_transient_that_stops_short_fails(tmp_path):
    path = write(tmp_path / "run.dat", stop=60e-9)
    with pytest.raises(sinefit.WaveformError):
        downconvert.figures(path, rf_hz=RF_HZ, start=START, stop=STOP)


def test_an_rf_below_the_lo_fails(tmp_path):
    path = write(tmp_path / "run.dat")
    with pytest.raises(ValueError):
        downconvert.figures(path, rf_hz=downconvert.LO_HZ - 20e6, start=START, stop=STOP)


@pytest.mark.parametrize("start", [10e-9, 15e-9, 20e-9])
def test_a_whole_period_window_survives_rounding(tmp_path, start):
    # start + 50 ns lands a few ulps short of a whole IF period for some starts
    path = write(tmp_path / "run.dat", error_deg=2.0)
    result = downconvert.figures(path, rf_hz=RF_HZ, start=start, stop=start + 50e-9)
    assert result["phase_error_deg"] == pytest.approx(2.0, abs=0.02)
