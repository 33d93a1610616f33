import math

import numpy as np
import pytest

from onaquad import downconvert, procedure, sinefit, trim
from onaquad.procedure import CaptureError, Curves, ProcedureError

LO_HZ = 2.44175e9
IF_HZ = 10e6
START, STOP = 20e-9, 120e-9
DESIGN = Curves.load()


def curved(first, last):
    """A rising trim whose steps go linearly from first to last from code -31 to +31."""
    steps = [first + (last - first) * index / 61 for index in range(62)]
    values = np.concatenate([[0.0], np.cumsum(steps)])
    return tuple(values - values[31])


# network-like shapes: phase steps grow towards +31, gain steps the other way
CURVED = Curves(gain_code_gain_db=curved(0.09, 0.05), gain_code_phase_deg=tuple(0.02 * c for c in trim.CODES),
                phase_code_phase_deg=curved(0.35, 0.69), phase_code_gain_db=curved(0.03, 0.003))


class Part:
    """Figures of a part: its untrimmed error plus each trim's curve times its own factor."""

    def __init__(self, gain_db, phase_deg, curves, gain_factor=1.0, phase_factor=1.0, phase_shape=None):
        self.gain_db, self.phase_deg, self.curves = gain_db, phase_deg, curves
        self.gain_factor, self.phase_factor = gain_factor, phase_factor
        self.phase_shape = phase_shape or (lambda code: 1.0)
        self.codes = []

    def moved(self, gain_code, phase_code):
        at = Curves.at
        phase = self.phase_factor * self.phase_shape(phase_code)
        return (self.gain_factor * at(self.curves.gain_code_gain_db, gain_code)
                + phase * at(self.curves.phase_code_gain_db, phase_code),
                phase * at(self.curves.phase_code_phase_deg, phase_code)
                + self.gain_factor * at(self.curves.gain_code_phase_deg, gain_code))

    def capture(self, gain_code, phase_code):
        assert gain_code in trim.CODES and phase_code in trim.CODES
        self.codes.append((gain_code, phase_code))
        gain, phase = self.moved(gain_code, phase_code)
        return self.gain_db + gain, self.phase_deg + phase


def nulled_at(gain_code, phase_code, curves, **factors):
    """A part whose errors both vanish at a known pair of codes."""
    gain, phase = Part(0, 0, curves, **factors).moved(gain_code, phase_code)
    return Part(-gain, -phase, curves, **factors)


def straight_line_code(part, curves):
    """The phase code that a slope measured at code +16 or -16 would pick, for comparison."""
    side = -16 if part.phase_deg > 0 else 16
    slope = (part.capture(0, side)[1] - part.capture(0, 0)[1]) / side
    return round(-part.phase_deg / slope)


# known codes

@pytest.mark.parametrize("codes", [(-21, -26), (-9, 27), (14, -12), (25, 30), (1, -1), (-30, 5)])
def test_curved_trims_give_the_known_codes(codes):
    part = nulled_at(*codes, CURVED)
    result = procedure.run(part, curves=CURVED)
    assert (result.gain_code, result.phase_code) == codes
    assert abs(result.gain_db) < 1e-9 and abs(result.phase_deg) < 1e-9
    # two captures to solve, one to verify, no step needed
    assert len(result.captures) == 3 and result.saturated == ()


def test_the_far_side_needs_the_curve_not_a_straight_line():
    # the design's Q-side steps shrink towards -31, so a slope taken at -16 falls short
    part = nulled_at(0, -26, DESIGN)
    assert abs(straight_line_code(part, DESIGN) - -26) >= 4
    result = procedure.run(nulled_at(0, -26, DESIGN))
    assert (result.gain_code, result.phase_code) == (0, -26) and len(result.captures) == 3


@pytest.mark.parametrize("factors", [{"phase_factor": 2.0}, {"gain_factor": 2.0}, {"phase_factor": 0.5},
                                     {"gain_factor": 0.5, "phase_factor": 1.6}])
def test_a_part_steeper_or_flatter_than_the_design_still_gets_its_codes(factors):
    # the design curves alone would land about a factor of two away from these codes
    part = nulled_at(-12, 10, CURVED, **factors)
    result = procedure.run(part, curves=CURVED)
    assert (result.gain_code, result.phase_code) == (-12, 10)
    assert result.gain_scale == pytest.approx(factors.get("gain_factor", 1.0), rel=1e-9)
    assert result.phase_scale == pytest.approx(factors.get("phase_factor", 1.0), rel=1e-9)


@pytest.mark.parametrize("gain_db,phase_deg", [(0.4, 6.0), (-0.4, 6.0), (0.4, -6.0), (-0.4, -6.0)])
def test_codes_oppose_the_errors(gain_db, phase_deg):
    # a positive gain code raises the I gain, a positive phase code raises the phase error
    part = Part(gain_db, phase_deg, DESIGN)
    result = procedure.run(part)
    assert math.copysign(1, result.gain_code) == -math.copysign(1, gain_db)
    assert math.copysign(1, result.phase_code) == -math.copysign(1, phase_deg)
    # the second capture lies on the side that the first one called for
    assert part.codes[1] == (-16 * math.copysign(1, gain_db), -16 * math.copysign(1, phase_deg))
    assert abs(result.phase_deg) < 0.41 and abs(result.gain_db) < 0.043


@pytest.mark.parametrize("factors", [{"phase_factor": -1.0}, {"gain_factor": -1.0}])
def test_a_trim_that_moves_the_wrong_way_is_refused(factors):
    with pytest.raises(ProcedureError, match="swapped sign"):
        procedure.run(Part(0.3, 5.0, CURVED, **factors), curves=CURVED)


def test_design_curves_hold_every_code_and_rise():
    assert len(DESIGN.phase_code_phase_deg) == 63 and DESIGN.phase_code_phase_deg[31] == 0
    assert DESIGN.phase_code_phase_deg[0] < -12 and DESIGN.phase_code_phase_deg[-1] > 12
    assert DESIGN.gain_code_gain_db[0] < -1.5 and DESIGN.gain_code_gain_db[-1] > 1.5
    with pytest.raises(ValueError, match="rise"):
        Curves(tuple(-value for value in DESIGN.gain_code_gain_db), DESIGN.gain_code_phase_deg,
               DESIGN.phase_code_phase_deg, DESIGN.phase_code_gain_db)


# verifying capture and one more step

def test_a_shape_off_the_design_is_mended_by_one_step():
    # the part's phase trim bends away from the design curve on its far side
    part = nulled_at(3, -24, CURVED, phase_shape=lambda code: 1.0 + 0.0012 * max(0, -code - 16) ** 1.5)
    result = procedure.run(part, curves=CURVED)
    assert len(result.captures) == 4
    assert abs(result.captures[2].phase_code - result.captures[3].phase_code) == 1
    assert abs(result.captures[2].phase_deg) > 0.5 * 0.45
    assert result.phase_code == -24 and abs(result.phase_deg) < 1e-9


def test_the_residual_stays_within_half_a_step_on_the_design_curves():
    worst_phase = worst_gain = 0.0
    for gain_db in np.linspace(-1.3, 1.3, 7):
        for phase_deg in np.linspace(-11, 11, 9):
            result = procedure.run(Part(gain_db, phase_deg, DESIGN))
            worst_gain = max(worst_gain, abs(result.gain_db))
            worst_phase = max(worst_phase, abs(result.phase_deg))
    # half of the largest step of each trim, and a little for the cross terms
    assert worst_gain < 0.5 * 0.0857 + 0.005
    assert worst_phase < 0.5 * 0.8296 + 0.02


# rails

def test_a_phase_beyond_the_rail_saturates_and_says_so():
    part = Part(0.1, 22.0, DESIGN)
    result = procedure.run(part)
    assert result.phase_code == -31 and result.saturated == ("phase",)
    assert any("phase code saturates at -31" in note for note in result.notes)
    assert (result.gain_db, result.phase_deg) == part.capture(result.gain_code, -31)
    # with 7 degrees left, a gain step that costs a little phase is not worth taking
    assert result.phase_deg == pytest.approx(22.0 - 14.217, abs=0.8) and abs(result.gain_db) < 0.07


def test_a_gain_beyond_the_rail_saturates_and_says_so():
    part = Part(-2.8, -3.0, DESIGN)
    result = procedure.run(part)
    assert result.gain_code == 31 and result.saturated == ("gain",)
    assert any("gain code saturates at +31" in note for note in result.notes)
    assert (result.gain_db, result.phase_deg) == part.capture(31, result.phase_code)
    assert result.gain_db == pytest.approx(-2.8 + 2.3328, abs=0.06) and abs(result.phase_deg) < 0.42


def test_codes_inside_the_rails_do_not_saturate():
    result = procedure.run(nulled_at(31, -31, CURVED), curves=CURVED)
    assert (result.gain_code, result.phase_code) == (31, -31) and result.saturated == ()


# the gain code's IF pole

POLE_HZ = 184e6


class PolePart:
    """A part whose I pole falls as a positive gain code raises the I load, by phasors at the IF."""

    def __init__(self, gain_db, phase_deg, image=True):
        self.gain_db, self.phase_deg, self.image = gain_db, phase_deg, image

    def lag_deg(self, gain_code):
        pole = POLE_HZ * 10 ** (-Curves.at(DESIGN.gain_code_gain_db, gain_code) / 20)
        return math.degrees(math.atan(IF_HZ / pole) - math.atan(IF_HZ / POLE_HZ))

    def capture(self, gain_code, phase_code):
        gain = self.gain_db + Curves.at(DESIGN.gain_code_gain_db, gain_code)
        error = self.phase_deg + Curves.at(DESIGN.phase_code_phase_deg, phase_code)
        sign = -1 if self.image else 1
        phasor_i = 10 ** (gain / 20) * np.exp(1j * math.radians(sign * (90 + error) - self.lag_deg(gain_code)))
        return sinefit.imbalance(complex(phasor_i), 1 + 0j, image=self.image)


def pole_curves(image):
    lag = PolePart(0, 0).lag_deg
    sign = 1 if image else -1
    return Curves(DESIGN.gain_code_gain_db, tuple(sign * lag(code) for code in trim.CODES),
                  DESIGN.phase_code_phase_deg, tuple(0.0 for _ in trim.CODES))


def test_the_image_solve_nulls_the_image_and_not_the_wanted_tone():
    gain_db, phase_deg = -1.45, 4.0
    on_image = procedure.run(PolePart(gain_db, phase_deg, image=True), curves=pole_curves(True))
    on_wanted = procedure.run(PolePart(gain_db, phase_deg, image=False), curves=pole_curves(False))
    assert on_image.gain_code == on_wanted.gain_code == 20
    shift = PolePart(0, 0).lag_deg(20)
    assert 0.5 < shift < 0.65

    # the two solves differ by about twice the pole shift, two phase codes here
    moved = Curves.at(DESIGN.phase_code_phase_deg, on_wanted.phase_code) - \
        Curves.at(DESIGN.phase_code_phase_deg, on_image.phase_code)
    assert moved == pytest.approx(2 * shift, abs=0.45)
    assert on_wanted.phase_code - on_image.phase_code == 2

    # the image's own codes leave the image within half a step, the wanted tone's codes do not
    image_at_wanted_codes = PolePart(gain_db, phase_deg).capture(on_wanted.gain_code, on_wanted.phase_code)
    assert abs(on_image.phase_deg) < 0.3
    assert image_at_wanted_codes[1] == pytest.approx(on_wanted.phase_deg + 2 * shift, abs=0.02)
    assert image_at_wanted_codes[1] > 0.8
    assert sinefit.image_rejection_db(*image_at_wanted_codes) < on_image.image_rejection_db - 6


# captures

def mixed(gain_db, error_deg, image, stop=STOP, amplitude=0.03, step=10e-12):
    """IF outputs of mixers whose Q LO leads the I LO by 90 + error degrees.

    Each output is RF times LO, with the sum term cut to 4 % as the IF load's pole would.
    """
    time = np.arange(0, stop + step / 2, step)
    rf = 2 * np.pi * (LO_HZ - IF_HZ if image else LO_HZ + IF_HZ) * time + 0.7
    outputs = []
    for lo in (2 * np.pi * LO_HZ * time, 2 * np.pi * LO_HZ * time + math.radians(90 + error_deg)):
        outputs.append(amplitude * (np.cos(rf - lo) + 0.04 * np.cos(rf + lo)))
    return time, 10 ** (gain_db / 20) * outputs[0], outputs[1]


@pytest.mark.parametrize("gain_db,error_deg", [(0.0, 0.0), (0.3, 9.0), (-0.5, -12.0), (0.05, 0.3), (1.2, -0.3)])
def test_an_image_capture_reports_the_error_of_the_wanted_tone(gain_db, error_deg):
    time, ifi, ifq = mixed(gain_db, error_deg, image=True)
    image = procedure.measure(time, ifi, ifq, IF_HZ, START, STOP)
    time, ifi, ifq = mixed(gain_db, error_deg, image=False)
    wanted = sinefit.imbalance(sinefit.fit_tone(time, ifi, IF_HZ, START, STOP),
                               sinefit.fit_tone(time, ifq, IF_HZ, START, STOP))
    assert image[0] == pytest.approx(gain_db, abs=0.002) and image[1] == pytest.approx(error_deg, abs=0.02)
    assert wanted[0] == pytest.approx(image[0], abs=0.002) and wanted[1] == pytest.approx(image[1], abs=0.02)


def test_the_lo_products_at_the_pins_are_fitted_out():
    # 23 mV of LO feedthrough and 2 mV at three times the LO beside a 30 mV IF, as the pins carry at tt;
    # the window holds 244.175 LO periods
    gain_db, error_deg = 0.2, 1.5
    time, ifi, ifq = mixed(gain_db, error_deg, image=True)
    lo = 2 * np.pi * LO_HZ * time
    ifi = ifi + 0.023 * np.cos(lo + 0.4) + 0.002 * np.cos(3 * lo + 1.1)
    ifq = ifq + 0.023 * np.cos(lo + 2.0) + 0.002 * np.cos(3 * lo - 0.5)
    spurs = downconvert.lo_products(LO_HZ, LO_HZ - IF_HZ)
    fitted = procedure.measure(time, ifi, ifq, IF_HZ, START, STOP, spurs=spurs)
    assert fitted[0] == pytest.approx(gain_db, abs=1e-5) and fitted[1] == pytest.approx(error_deg, abs=1e-4)
    # one tone alone leaks the ripple into both figures
    leaky = procedure.measure(time, ifi, ifq, IF_HZ, START, STOP)
    assert abs(leaky[0] - gain_db) > 0.005 and abs(leaky[1] - error_deg) > 0.02


def test_a_wanted_tone_capture_is_refused():
    time, ifi, ifq = mixed(0.1, 2.0, image=False)
    with pytest.raises(CaptureError, match="wanted-tone capture or swapped channels"):
        procedure.measure(time, ifi, ifq, IF_HZ, START, STOP)


def test_swapped_channels_are_refused():
    time, ifi, ifq = mixed(0.1, 2.0, image=True)
    with pytest.raises(CaptureError, match="swapped channels"):
        procedure.measure(time, ifq, ifi, IF_HZ, START, STOP)


@pytest.mark.parametrize("missing", ["time", "ifi", "ifq"])
def test_a_missing_capture_is_refused(missing):
    time, ifi, ifq = mixed(0.1, 2.0, image=True)
    waves = {"time": time, "ifi": ifi, "ifq": ifq}
    waves[missing] = None
    with pytest.raises(CaptureError, match="missing|no time axis"):
        procedure.measure(waves["time"], waves["ifi"], waves["ifq"], IF_HZ, START, STOP)


def test_an_empty_capture_is_refused():
    with pytest.raises(CaptureError, match="empty"):
        procedure.measure([], [], [], IF_HZ, START, STOP)


def test_a_short_capture_is_refused():
    time, ifi, ifq = mixed(0.1, 2.0, image=True, stop=90e-9)
    with pytest.raises(CaptureError, match="too short"):
        procedure.measure(time, ifi, ifq, IF_HZ, START, STOP)


def test_a_window_under_one_period_is_refused():
    time, ifi, ifq = mixed(0.1, 2.0, image=True)
    with pytest.raises(CaptureError, match="at least one is needed"):
        procedure.measure(time, ifi, ifq, IF_HZ, START, START + 60e-9)


def test_a_coarse_capture_is_refused():
    time, ifi, ifq = mixed(0.1, 2.0, image=True)
    pick = slice(None, None, 400)
    with pytest.raises(CaptureError, match="samples"):
        procedure.measure(time[pick], ifi[pick], ifq[pick], IF_HZ, START, STOP)


def test_a_capture_without_the_tone_is_refused():
    time, ifi, ifq = mixed(0.1, 2.0, image=True)
    rng = np.random.default_rng(3)
    ripple = 0.02 * np.cos(2 * np.pi * LO_HZ * time) + 1e-3 * rng.standard_normal(time.size)
    with pytest.raises(CaptureError, match="no tone at 10 MHz in IFQ"):
        procedure.measure(time, ifi, ripple, IF_HZ, START, STOP)
    with pytest.raises(CaptureError, match="no tone"):
        procedure.measure(time, 1e-4 * ifi, 1e-4 * ifq, IF_HZ, START, STOP)


def test_a_tone_with_flattened_tops_is_refused():
    time, ifi, ifq = mixed(0.0, 1.0, image=True, amplitude=0.3)
    low_passed = (sinefit.fit_tone(time, ifi, IF_HZ, START, STOP) * np.exp(2j * np.pi * IF_HZ * time)).real
    with pytest.raises(CaptureError, match="clipped"):
        procedure.measure(time, np.clip(low_passed, -0.2, 0.2), ifq, IF_HZ, START, STOP)


def test_a_pin_near_a_rail_is_refused():
    time, ifi, ifq = mixed(0.0, 1.0, image=True, amplitude=0.3)
    common = 1.45
    pins_i = (common + ifi / 2, common - ifi / 2)
    pins_q = (common + ifq / 2, common - ifq / 2)
    with pytest.raises(CaptureError, match="IFI pins reach .* within 0.1 V of a rail: clipped"):
        procedure.measure(time, pins_i, pins_q, IF_HZ, START, STOP, supply=1.62)
    # the same capture is good with room to the rail
    gain_db, phase_deg = procedure.measure(time, pins_i, pins_q, IF_HZ, START, STOP, supply=1.98)
    assert gain_db == pytest.approx(0.0, abs=0.002) and phase_deg == pytest.approx(1.0, abs=0.02)


def test_a_capture_that_is_not_finite_is_refused():
    time, ifi, ifq = mixed(0.0, 1.0, image=True)
    ifi[5000] = math.nan
    with pytest.raises(CaptureError, match="non-finite"):
        procedure.measure(time, ifi, ifq, IF_HZ, START, STOP)


def test_a_part_whose_capture_fails_stops_the_procedure():
    class Broken:
        def capture(self, gain_code, phase_code):
            raise CaptureError("the IFQ capture is missing")

    with pytest.raises(CaptureError, match="missing"):
        procedure.run(Broken())


def test_a_part_that_returns_no_capture_is_refused():
    class Silent:
        def capture(self, gain_code, phase_code):
            return None

    with pytest.raises(CaptureError, match=r"capture at codes \+0, \+0 is missing"):
        procedure.run(Silent())
