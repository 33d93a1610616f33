"""Figures of a whole-circuit downconversion transient."""
import math
from pathlib import Path

import numpy as np

from onaquad import sinefit

RF_HZ = 2.45e9
LO_HZ = 2.44e9
IF_HZ = RF_HZ - LO_HZ
# one IF period from 20 ns, also a whole number of RF and LO periods; the IF offset still drifts there,
# and a quadratic in time fitted beside the tone takes most of it, but the phase error is still moving
# (design notes, section Benches)
START, STOP = 20e-9, 120e-9
DRIFT = 2
GATES = ["gate_ip", "gate_in", "gate_qp", "gate_qn"]
COLUMNS = ["v(rf)", "v(rf_source)", "ifi", "ifq", "supply"] + GATES


def lo_products(lo_hz, rf_hz):
    """The LO products that the IF pins carry beside the IF: LO feedthrough (23 mV at tt), its third
    harmonic (2 mV) and the sum sideband (1.2 mV), which every IF fit takes as regressors."""
    return [lo_hz, 3 * lo_hz, lo_hz + rf_hz]


def figures(path, rf_hz=RF_HZ, start=START, stop=STOP):
    """Conversion gain, imbalance, supply current and gate swings from a wrdata file.

    The IF is rf_hz - LO_HZ. The window from start to stop must hold a whole number of
    IF, RF and LO periods.
    """
    if_hz = rf_hz - LO_HZ
    if if_hz <= 0:
        raise ValueError(f"RF at {rf_hz:.6g} Hz is not above the LO")
    for name, frequency in (("IF", if_hz), ("RF", rf_hz), ("LO", LO_HZ)):
        periods = (stop - start) * frequency
        if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
            raise ValueError(f"the window {start:.4g} to {stop:.4g} s holds {periods:.4f} {name} periods")

    time, wave = sinefit.read_waveform(Path(path), COLUMNS)
    if time[-1] < stop * (1 - 1e-6):
        raise sinefit.WaveformError(f"{path}: transient ends at {time[-1]:.3g} s, before {stop:.3g} s")

    rf = sinefit.fit_tone(time, wave["v(rf)"], rf_hz, start, stop)
    source = sinefit.fit_tone(time, wave["v(rf_source)"], rf_hz, start, stop)
    spurs = lo_products(LO_HZ, rf_hz)
    ifi = sinefit.fit_tone(time, wave["ifi"], if_hz, start, stop, spurs=spurs, drift=DRIFT)
    ifq = sinefit.fit_tone(time, wave["ifq"], if_hz, start, stop, spurs=spurs, drift=DRIFT)
    feedthrough = [abs(sinefit.fit_tone(time, wave[name], LO_HZ, start, stop, spurs=[if_hz] + spurs[1:],
                                        drift=DRIFT)) for name in ("ifi", "ifq")]
    gain_i = 20 * math.log10(abs(ifi) / abs(rf))
    gain_q = 20 * math.log10(abs(ifq) / abs(rf))
    imbalance_db, phase_deg = sinefit.imbalance(ifi, ifq)

    window = (time >= start) & (time <= stop)
    supply = np.trapezoid(wave["supply"][window], time[window]) / (time[window][-1] - time[window][0])

    # fundamental of each gate over the last 25 LO periods (about 10 ns)
    gates = {name: sinefit.fit_tone(time, wave[name], LO_HZ, stop - 25 / LO_HZ, stop) for name in GATES}
    _, swing = sinefit.smallest_amplitude(gates)
    gate_i = gates["gate_ip"] - gates["gate_in"]
    gate_q = gates["gate_qp"] - gates["gate_qn"]
    if gate_i == 0 or gate_q == 0:
        raise sinefit.WaveformError(f"{path}: a gate pair has no LO swing")

    # reflected over incident wave at the RF port, behind the 50 ohm source: S11 = 2 V/E - 1
    s11 = 2 * rf / source - 1

    result = {
        "conversion_gain_i_db": gain_i,
        "conversion_gain_q_db": gain_q,
        "conversion_gain_db": sinefit.lower([gain_i, gain_q]),
        "gain_imbalance_db": imbalance_db,
        "phase_error_deg": phase_deg,
        "supply_current_ma": 1e3 * supply,
        "rf_port_mv": 1e3 * abs(rf),
        "lo_feedthrough_mv": 1e3 * sinefit.highest(feedthrough),
    }
    for name in GATES:
        result[name.replace("gate_", "gate_swing_") + "_v"] = abs(gates[name])
    result["gate_swing_min_v"] = swing
    result["gate_quadrature_deg"] = sinefit.wrap_degrees(math.degrees(math.atan2(
        (gate_q / gate_i).imag, (gate_q / gate_i).real)) - 90.0)
    result["gate_ratio_db"] = 20 * math.log10(abs(gate_i) / abs(gate_q))
    result["s11_running_db"] = 20 * math.log10(abs(s11))
    return result
