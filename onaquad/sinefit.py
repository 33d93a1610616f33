"""Sine fitting of IF waveforms and the I/Q imbalance figures taken from it."""
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or not a table of numbers."""


def read_waveform(path, columns):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns the time vector and a dict of the named columns.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in header {header}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 16 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: expected at least 16 rows of {len(header)} numbers, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, {name: data[:, header.index(name)] for name in columns}


def fit_tone(time, values, frequency, start=None, stop=None, spurs=(), drift=0):
    """Least-squares fit of values = A cos(2 pi f t + phi) + offset over [start, stop].

    spurs are other frequencies present in the waveform (the LO and its products at the IF pins),
    fitted beside the tone so that a window holding no whole number of their periods does not leak
    them into it. drift is the degree of a polynomial in time that stands for the offset, so that an
    offset still moving inside the window does not leak into the tone (over one period a ramp looks
    like a sine). Time steps need not be uniform. Returns the complex phasor A exp(j phi).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise WaveformError("time and values must be vectors of one length")
    window = np.ones_like(time, dtype=bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    if np.count_nonzero(window) < 16:
        raise WaveformError(f"too few samples in the fit window ({np.count_nonzero(window)})")
    inside = time[window]
    low = inside[0] if start is None else start
    high = inside[-1] if stop is None else stop
    # the samples must reach each edge of the asked window to within the longest step inside it
    step = np.diff(inside).max()
    if inside[0] - low > step or high - inside[-1] > step:
        raise WaveformError(f"samples cover {inside[0]:.4g} to {inside[-1]:.4g} s of the window "
                            f"{low:.4g} to {high:.4g} s")
    # a relative 1e-9 absorbs the rounding of start + period, no more
    if (high - low) * frequency < 1.0 - 1e-9:
        raise WaveformError(f"fit window holds {(high - low) * frequency:.2f} periods, at least one is needed")

    # a spur that the window cannot tell from the tone, or one that the samples cannot resolve, is refused
    spurs = [float(spur) for spur in spurs]
    for spur in spurs:
        if abs(spur - frequency) * (high - low) < 1.0 - 1e-9 or spur * step > 0.25:
            raise WaveformError(f"a spur at {spur:.6g} Hz cannot be fitted beside {frequency:.6g} Hz "
                                f"in a window of {high - low:.4g} s sampled every {step:.3g} s")

    if drift not in range(4):
        raise ValueError(f"drift must be a polynomial degree from 0 to 3, not {drift}")
    columns = []
    for tone in [frequency] + spurs:
        angle = 2 * np.pi * tone * inside
        columns += [np.cos(angle), np.sin(angle)]
    # time from the window's centre in units of its length keeps the powers well scaled
    centred = (inside - (low + high) / 2) / (high - low)
    basis = np.column_stack(columns + [centred ** power for power in range(drift + 1)])
    weights = _trapezoid_weights(inside)
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], values[window] * weights, rcond=None)
    cosine, sine = solution[:2]
    # A cos(wt + phi) = A cos(phi) cos(wt) - A sin(phi) sin(wt)
    return complex(cosine, -sine)


def _trapezoid_weights(time):
    # square roots of the trapezoid weights, so that uneven steps count by the time they cover
    step = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += step / 2
    weights[1:] += step / 2
    return np.sqrt(weights / weights.mean())


def wrap_degrees(angle):
    """Wrap an angle in degrees into (-180, 180]."""
    wrapped = math.fmod(angle, 360.0)
    if wrapped > 180.0:
        wrapped -= 360.0
    elif wrapped <= -180.0:
        wrapped += 360.0
    return wrapped


def imbalance(phasor_i, phasor_q, image=False):
    """Gain imbalance 20 log10(A_I/A_Q) in dB and phase error in degrees.

    For the wanted tone (above the LO) the phase error is (phi_I - phi_Q) - 90.
    A tone below the LO turns the sign of the I-Q phase difference, so its error
    is -(phi_I - phi_Q) - 90, which reports the same hardware error as the wanted tone.
    """
    if phasor_i == 0 or phasor_q == 0:
        raise WaveformError("a channel has zero amplitude")
    ratio = phasor_i / phasor_q
    gain_db = 20 * math.log10(abs(ratio))
    difference = math.degrees(math.atan2(ratio.imag, ratio.real))
    if image:
        return gain_db, wrap_degrees(-difference - 90.0)
    return gain_db, wrap_degrees(difference - 90.0)


def image_rejection_db(gain_db, phase_deg):
    """Image rejection ratio from gain and phase imbalance."""
    gain = 10 ** (gain_db / 20)
    phase = math.radians(phase_deg)
    wanted = 1 + 2 * gain * math.cos(phase) + gain ** 2
    image = 1 - 2 * gain * math.cos(phase) + gain ** 2
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def lower(values):
    """The worst (lowest) of several figures, refusing an empty or non-finite set."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"cannot pick the lowest of {values}")
    return min(values)


def highest(values):
    """The worst (highest) of several figures, refusing an empty or non-finite set."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"cannot pick the highest of {values}")
    return max(values)


def smallest_amplitude(phasors):
    """Smallest magnitude among named phasors, as (name, amplitude)."""
    if not phasors:
        raise ValueError("no phasors given")
    name = min(phasors, key=lambda key: abs(phasors[key]))
    return name, abs(phasors[name])
