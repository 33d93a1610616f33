"""Production trim: both codes from two image-tone captures, then verified."""
import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from onaquad import sinefit, trim

CURVES = Path(__file__).with_name("trim_curves.csv")
RAIL = 31

# image tone and fit window of a capture on transistors
LO_HZ = 2.44175e9
IF_HZ = 10e6
# The differential IF offset drifts by about 0.5 mV over the first 150 ns, which moves a one-period fit
# by up to 0.6 degree. A quadratic fitted beside the tone takes most of that, but from 20 ns the phase
# error is still moving, most at -40 C, so figures from this window are not settled ones (design notes,
# section Benches).
START, STOP = 20e-9, 120e-9
DRIFT = 2
# second capture, on the side that the first one calls for
PROBE_CODE = 16

# capture checks
CLIP_MARGIN_V = 0.1
HARMONIC_LIMIT = 0.1
TONE_FLOOR_V = 1e-3
TONE_SHARE = 0.1
SAMPLES_MIN = 64
# larger errors mean the wanted sideband or swapped channels, far outside both trims
PHASE_ERROR_MAX_DEG = 60.0
# a measured trim slope outside these factors of its design curve is not a trim we know
SCALE_MIN, SCALE_MAX = 0.25, 4.0


class CaptureError(ValueError):
    """An IF capture that cannot give a trustworthy imbalance figure."""


class ProcedureError(RuntimeError):
    """A part whose trims do not move its figures as the design curves say."""


def _wave(name, wave):
    """The differential IF of one channel, from a vector or from a (P, N) pair of pin voltages."""
    if wave is None:
        raise CaptureError(f"the {name} capture is missing")
    if isinstance(wave, (tuple, list)) and len(wave) == 2 and np.ndim(wave[0]) == 1:
        positive, negative = (np.asarray(pin, dtype=float) for pin in wave)
        if positive.shape != negative.shape:
            raise CaptureError(f"the {name} pins have {positive.size} and {negative.size} samples")
        return positive - negative, (positive, negative)
    values = np.asarray(wave, dtype=float)
    if values.ndim != 1:
        raise CaptureError(f"the {name} capture is not a vector")
    return values, None


def measure(time, ifi, ifq, if_hz, start, stop, supply=None, spurs=(), drift=0):
    """Gain imbalance in dB and phase error in degrees of one image-tone capture.

    ifi and ifq are the differential IF voltages, or (P, N) pairs of pin voltages, which lets
    a pin near a rail be seen. supply is the rail that the pins and the differential IF must
    stay clear of. spurs are the LO products at the IF pins (downconvert.lo_products), fitted
    beside the tone and its harmonics, and drift is the degree of the polynomial that stands for the
    offset (DRIFT on transistors). The image tone reports -(phi_I - phi_Q) - 90, the same
    hardware error as the wanted tone would.
    """
    if time is None:
        raise CaptureError("the capture's time axis is missing")
    time = np.asarray(time, dtype=float)
    channels = {}
    for name, wave in (("IFI", ifi), ("IFQ", ifq)):
        values, pins = _wave(name, wave)
        if values.size == 0:
            raise CaptureError(f"the {name} capture is empty")
        if values.shape != time.shape:
            raise CaptureError(f"the {name} capture has {values.size} samples against {time.size} times")
        channels[name] = (values, pins)
    if time.ndim != 1 or time.size == 0:
        raise CaptureError("the capture has no time axis")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise CaptureError("the capture's time axis does not increase")
    if not if_hz > 0 or not stop > start:
        raise CaptureError(f"no fit window from {start:.4g} to {stop:.4g} s at {if_hz:.4g} Hz")

    # length and sampling
    if (stop - start) * if_hz < 1.0 - 1e-9:
        raise CaptureError(f"the window {start:.4g} to {stop:.4g} s holds {(stop - start) * if_hz:.2f} IF "
                           f"periods, at least one is needed")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise CaptureError(f"the capture covers {time[0]:.4g} to {time[-1]:.4g} s, too short for the window "
                           f"{start:.4g} to {stop:.4g} s")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < SAMPLES_MIN:
        raise CaptureError(f"the window holds {np.count_nonzero(window)} samples, at least {SAMPLES_MIN} "
                           f"are needed")

    phasors = {}
    for name, (values, pins) in channels.items():
        if not np.all(np.isfinite(values[window])):
            raise CaptureError(f"the {name} capture holds non-finite values")

        # clipping, first at the rails, then by the flattened tops
        if supply is not None:
            if pins is not None:
                lowest = min(pin[window].min() for pin in pins)
                highest = max(pin[window].max() for pin in pins)
                if lowest < CLIP_MARGIN_V or highest > supply - CLIP_MARGIN_V:
                    raise CaptureError(f"the {name} pins reach {lowest:.3f} to {highest:.3f} V, within "
                                       f"{CLIP_MARGIN_V} V of a rail: clipped")
            elif np.abs(values[window]).max() > supply - CLIP_MARGIN_V:
                raise CaptureError(f"the {name} capture reaches {np.abs(values[window]).max():.3f} V, within "
                                   f"{CLIP_MARGIN_V} V of the {supply} V rail: clipped")
        phasor = sinefit.fit_tone(time, values, if_hz, start, stop, spurs=spurs, drift=drift)
        amplitude = abs(phasor)
        spread = np.std(values[window])
        if amplitude < TONE_FLOOR_V or amplitude < TONE_SHARE * spread:
            raise CaptureError(f"no tone at {if_hz / 1e6:.4g} MHz in {name}: {1e3 * amplitude:.3f} mV "
                               f"against {1e3 * spread:.3f} mV rms")
        # each harmonic beside the tone, which a drift term alone would partly take
        harmonics = [abs(sinefit.fit_tone(time, values, order * if_hz, start, stop, spurs=[if_hz, *spurs],
                                          drift=drift)) for order in (2, 3)]
        if max(harmonics) > HARMONIC_LIMIT * amplitude:
            worst = 20 * math.log10(max(harmonics) / amplitude)
            raise CaptureError(f"the {name} tone has a harmonic at {worst:.1f} dBc: clipped or overdriven")
        phasors[name] = phasor

    gain_db, phase_deg = sinefit.imbalance(phasors["IFI"], phasors["IFQ"], image=True)
    if abs(phase_deg) > PHASE_ERROR_MAX_DEG:
        raise CaptureError(f"the image-tone phase error reads {phase_deg:+.1f} degrees: a wanted-tone capture "
                           f"or swapped channels")
    return gain_db, phase_deg


@dataclass(frozen=True)
class Curves:
    """What each code moves from code zero, per code from -31 to +31, at the image tone."""
    gain_code_gain_db: tuple
    gain_code_phase_deg: tuple
    phase_code_phase_deg: tuple
    phase_code_gain_db: tuple

    @classmethod
    def load(cls, path=CURVES):
        rows = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
        table = {int(row["code"]): row for row in csv.DictReader(rows)}
        if sorted(table) != list(trim.CODES):
            raise ValueError(f"{path}: the table must hold every code from -31 to +31")
        names = [name for name in cls.__dataclass_fields__]
        return cls(*(tuple(float(table[code][name]) for code in trim.CODES) for name in names))

    def __post_init__(self):
        for name in self.__dataclass_fields__:
            values = getattr(self, name)
            if len(values) != len(trim.CODES) or not all(math.isfinite(value) for value in values):
                raise ValueError(f"curve {name} needs a finite figure for each of the {len(trim.CODES)} codes")
            if values[RAIL] != 0:
                raise ValueError(f"curve {name} must read zero at code zero")
        for name in ("gain_code_gain_db", "phase_code_phase_deg"):
            if np.any(np.diff(getattr(self, name)) <= 0):
                raise ValueError(f"curve {name} must rise with the code")

    @staticmethod
    def at(curve, code):
        """A curve between codes, and beyond the rails along its end steps."""
        if code > RAIL:
            return curve[-1] + (code - RAIL) * (curve[-1] - curve[-2])
        if code < -RAIL:
            return curve[0] + (code + RAIL) * (curve[1] - curve[0])
        return float(np.interp(code, trim.CODES, curve))

    @staticmethod
    def invert(curve, value):
        """The code, as a real number, at which a rising curve reaches value."""
        if value > curve[-1]:
            return RAIL + (value - curve[-1]) / (curve[-1] - curve[-2])
        if value < curve[0]:
            return -RAIL + (value - curve[0]) / (curve[1] - curve[0])
        return float(np.interp(value, curve, trim.CODES))


@dataclass(frozen=True)
class Capture:
    gain_code: int
    phase_code: int
    gain_db: float
    phase_deg: float

    @property
    def image_rejection_db(self):
        return sinefit.image_rejection_db(self.gain_db, self.phase_deg)


@dataclass
class Result:
    gain_code: int
    phase_code: int
    gain_db: float
    phase_deg: float
    captures: list
    saturated: tuple = ()
    notes: list = field(default_factory=list)
    gain_scale: float = 1.0
    phase_scale: float = 1.0

    @property
    def image_rejection_db(self):
        return sinefit.image_rejection_db(self.gain_db, self.phase_deg)


class Model:
    """The part's figures against both codes: the first capture plus the design curves, scaled."""

    def __init__(self, base, gain_scale, phase_scale, curves):
        self.base, self.gain_scale, self.phase_scale, self.curves = base, gain_scale, phase_scale, curves

    def moved(self, gain_code, phase_code):
        """Gain and phase moved from code zero by a pair of codes."""
        curves, at = self.curves, Curves.at
        return (self.gain_scale * at(curves.gain_code_gain_db, gain_code)
                + self.phase_scale * at(curves.phase_code_gain_db, phase_code),
                self.phase_scale * at(curves.phase_code_phase_deg, phase_code)
                + self.gain_scale * at(curves.gain_code_phase_deg, gain_code))

    def predict(self, gain_code, phase_code, reference=None):
        """Figures at a pair of codes, from the first capture or from a nearer one."""
        reference = reference or self.base
        target = self.moved(gain_code, phase_code)
        origin = self.moved(reference.gain_code, reference.phase_code)
        return (reference.gain_db + target[0] - origin[0], reference.phase_deg + target[1] - origin[1])

    def solve(self):
        """Real-valued codes that null both figures, each trim's curve inverted in turn."""
        curves, at, invert = self.curves, Curves.at, Curves.invert
        gain_code = phase_code = 0.0
        for _ in range(50):
            previous = (gain_code, phase_code)
            # each cross term at a code that the part can take
            held = max(-RAIL, min(RAIL, gain_code))
            phase_code = invert(curves.phase_code_phase_deg,
                                (-self.base.phase_deg - self.gain_scale * at(curves.gain_code_phase_deg, held))
                                / self.phase_scale)
            held = max(-RAIL, min(RAIL, phase_code))
            gain_code = invert(curves.gain_code_gain_db,
                               (-self.base.gain_db - self.phase_scale * at(curves.phase_code_gain_db, held))
                               / self.gain_scale)
            if max(abs(gain_code - previous[0]), abs(phase_code - previous[1])) < 1e-6:
                break
        return gain_code, phase_code


def scales(first, second, curves):
    """Factors on the gain code's and the phase code's design curves that fit the two captures."""
    at = Curves.at
    matrix = np.array([
        [at(curves.gain_code_gain_db, second.gain_code), at(curves.phase_code_gain_db, second.phase_code)],
        [at(curves.gain_code_phase_deg, second.gain_code), at(curves.phase_code_phase_deg, second.phase_code)],
    ])
    moved = np.array([second.gain_db - first.gain_db, second.phase_deg - first.phase_deg])
    gain_scale, phase_scale = np.linalg.solve(matrix, moved)
    for name, scale, code, figure, design, unit in (
            ("gain", gain_scale, second.gain_code, moved[0], matrix[0, 0], "dB"),
            ("phase", phase_scale, second.phase_code, moved[1], matrix[1, 1], "degrees")):
        if not SCALE_MIN <= scale <= SCALE_MAX:
            raise ProcedureError(f"{name} code {code:+d} moved its figure by {figure:+.3f} {unit} against "
                                 f"{design:+.3f} on its design curve, {scale:+.2f} times the design: a swapped "
                                 f"sign or a broken trim")
    return float(gain_scale), float(phase_scale)


def _clamp(name, code, saturated, notes):
    if abs(code) > RAIL + 0.5:
        limited = int(math.copysign(RAIL, code))
        if name not in saturated:
            saturated.append(name)
            notes.append(f"{name} code saturates at {limited:+d}: the solve asks for {code:+.1f}")
        return limited
    return max(-RAIL, min(RAIL, code))


def _best(model, gain_codes, phase_codes, reference=None):
    pairs = [(gain, phase) for gain in gain_codes for phase in phase_codes]
    return max(pairs, key=lambda pair: sinefit.image_rejection_db(*model.predict(*pair, reference)))


def _step(model, capture, saturated, notes):
    """Codes one step from a verified capture on each trim whose residual exceeds half a step."""
    at, curves = Curves.at, model.curves
    gain_codes, phase_codes = [capture.gain_code], [capture.phase_code]
    for name, code, residual, curve, scale, codes in (
            ("gain", capture.gain_code, capture.gain_db, curves.gain_code_gain_db, model.gain_scale, gain_codes),
            ("phase", capture.phase_code, capture.phase_deg, curves.phase_code_phase_deg, model.phase_scale,
             phase_codes)):
        direction = -1 if residual > 0 else 1
        step = abs(scale * (at(curve, code + direction) - at(curve, code)))
        if abs(residual) <= step / 2:
            continue
        if abs(code + direction) > RAIL:
            if name not in saturated:
                saturated.append(name)
                notes.append(f"{name} code saturates at {code:+d}: the verifying capture asks for one more step")
            continue
        codes.append(code + direction)
    return _best(model, gain_codes, phase_codes, reference=capture)


def run(part, curves=None, probe=PROBE_CODE):
    """Trims a part whose capture(gain_code, phase_code) returns an image-tone (gain_db, phase_deg)."""
    curves = curves or Curves.load()
    captures = []

    def take(gain_code, phase_code):
        figures = part.capture(gain_code, phase_code)
        if figures is None or len(figures) != 2:
            raise CaptureError(f"the capture at codes {gain_code:+d}, {phase_code:+d} is missing")
        gain_db, phase_deg = figures
        if not (math.isfinite(gain_db) and math.isfinite(phase_deg)):
            raise CaptureError(f"the capture at codes {gain_code:+d}, {phase_code:+d} is not finite")
        captures.append(Capture(gain_code, phase_code, float(gain_db), float(phase_deg)))
        return captures[-1]

    # codes zero, then the known pair on the side that each figure calls for
    first = take(0, 0)
    second = take(-probe if first.gain_db > 0 else probe, -probe if first.phase_deg > 0 else probe)
    gain_scale, phase_scale = scales(first, second, curves)
    model = Model(first, gain_scale, phase_scale, curves)

    # inverted curves, rounded to the better neighbours, then verified
    saturated, notes = [], []
    gain_code, phase_code = model.solve()
    gain_code = _clamp("gain", gain_code, saturated, notes)
    phase_code = _clamp("phase", phase_code, saturated, notes)
    codes = _best(model, sorted({math.floor(gain_code), math.ceil(gain_code)}),
                  sorted({math.floor(phase_code), math.ceil(phase_code)}))
    verified = [take(*codes)]

    # one more code where the residual exceeds half a step
    stepped = _step(model, verified[0], saturated, notes)
    if stepped != codes:
        verified.append(take(*stepped))
    final = max(verified, key=lambda capture: capture.image_rejection_db)
    return Result(final.gain_code, final.phase_code, final.gain_db, final.phase_deg, captures,
                  tuple(saturated), notes, gain_scale, phase_scale)
