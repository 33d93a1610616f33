import math

import pytest

from onaquad import search_loop
from onaquad.search_loop import Decision, LoopError, Window

# a made-up linear part: dB and degrees per code, and each trim's pull on the other, near the model's
GAIN_STEP_DB, PHASE_STEP_DEG = 0.07, 0.55
GAIN_PER_PHASE_CODE_DB, PHASE_PER_GAIN_CODE_DEG = -0.038, 0.02


def linear_part(gain_db, phase_deg):
    def figures(gain_code, phase_code):
        return (gain_db + GAIN_STEP_DB * gain_code + GAIN_PER_PHASE_CODE_DB * phase_code,
                phase_deg + PHASE_STEP_DEG * phase_code + PHASE_PER_GAIN_CODE_DEG * gain_code)
    return figures


def nearest(null):
    # well away from a tie, so that the answer is exact
    assert abs(null) > 31.5 or abs(abs(null) - math.floor(abs(null)) - 0.5) > 0.1
    return max(-31, min(31, round(null)))


def rule(gain_db, phase_deg, gain_offset_db, phase_offset_deg):
    """Gain, then phase, then gain again, each at the code nearest its null."""
    gain = gain_db - gain_offset_db
    phase = phase_deg - phase_offset_deg
    first = nearest(-gain / GAIN_STEP_DB)
    phase_code = nearest(-(phase + PHASE_PER_GAIN_CODE_DEG * first) / PHASE_STEP_DEG)
    return nearest(-(gain + GAIN_PER_PHASE_CODE_DB * phase_code) / GAIN_STEP_DB), phase_code


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return search_loop.Loop(tmp_path_factory.mktemp("search_loop"))


@pytest.mark.parametrize("gain_db, phase_deg, offsets, codes", [
    # nulls at about -4.3 and +13.0, then the phase code's pull moves the gain null to +2.8
    (0.3, -7.04, (0.0, 0.0), (3, 13)),
    # the same part read by a detector at either offset limit
    (0.3, -7.04, (0.04, 0.4), (4, 14)),
    (0.3, -7.04, (-0.04, -0.4), (2, 12)),
    # the mirror image
    (-0.3, 7.04, (0.0, 0.0), (-3, -13)),
    # past both rails in the first two passes
    (3.0, -25.0, (0.0, 0.0), (-26, 31)),
])
def test_linear_part(loop, gain_db, phase_deg, offsets, codes):
    assert rule(gain_db, phase_deg, *offsets) == codes
    outcome = loop.search(search_loop.behavioural_detector(linear_part(gain_db, phase_deg), *offsets))
    assert (outcome.gain_code, outcome.phase_code) == codes
    assert not outcome.no_tone
    assert outcome.decisions == len(outcome.windows)
    for window in outcome.windows:
        assert sum(share for *_, share in window.codes) == pytest.approx(1.0)


def test_dither_windows(loop):
    outcome = loop.search(search_loop.behavioural_detector(linear_part(0.3, -7.04), 0.0, 0.0))
    assert outcome.decisions == 21
    dithered = [window for window in outcome.windows if len(window.codes) == 2]
    assert [window.index for window in dithered] == [6, 13, 20]
    for window in dithered:
        assert [share for *_, share in window.codes] == [0.5, 0.5]
    # the gain code's last trial and its neighbour across the null, at the phase code zero
    assert sorted(code[:2] for code in dithered[0].codes) == [(-5, 0), (-4, 0)]


def test_no_tone_keeps_the_codes(loop):
    figures = linear_part(0.3, -7.04)
    detector = search_loop.behavioural_detector(figures, 0.0, 0.0)

    def decide(window):
        decision = detector(window)
        return Decision(decision.i_above_q, decision.phase_above_90, window.index != 9)
    outcome = loop.search(decide)
    assert outcome.no_tone
    assert outcome.decisions == 10
    assert (outcome.gain_code, outcome.phase_code) == (0, 0)


def test_sign_slip_runs_to_a_rail(loop):
    figures = linear_part(0.3, -7.04)

    def slipped(gain_code, phase_code):
        gain_db, phase_deg = figures(gain_code, phase_code)
        return gain_db, -phase_deg
    outcome = loop.search(search_loop.behavioural_detector(slipped, 0.0, 0.0))
    assert abs(outcome.phase_code) == 31


def test_first_window(loop):
    seen = []

    def decide(window):
        seen.append(window)
        return Decision(True, True)
    loop.search(decide)
    assert seen[0].codes == ((0, 0, 1.0),)


@pytest.mark.parametrize("text", [
    "",
    "request 0\ncode 000000 000000 384\n",
    "request 0\ncode 0000x0 000000 384\nend\n",
    "request 0\ncode 000000 000000 0\nend\n",
    "request zero\ncode 000000 000000 384\nend\n",
    "request 0\nend\n",
    "done 12 010000 000000\nend\n",
    "done 12 010000 000000 2\nend\n",
])
def test_garbled_request_fails(tmp_path, text):
    path = tmp_path / "request.txt"
    path.write_text(text)
    with pytest.raises(LoopError):
        search_loop.read_request(path)


def test_missing_request_fails(tmp_path):
    with pytest.raises(LoopError):
        search_loop.read_request(tmp_path / "request.txt")


def test_request_reads_codes(tmp_path):
    path = tmp_path / "request.txt"
    path.write_text("request 20\ncode 100101 000011 192\ncode 100100 000011 192\nend\n")
    window = search_loop.read_request(path)
    assert window == Window(20, ((5, -3, 0.5), (4, -3, 0.5)))


@pytest.mark.parametrize("text", ["1 x 1\n", "1 0\n", "1 0 1 1\n", "\n", "2 0 1\n"])
def test_garbled_decisions_fail(loop, tmp_path, text):
    path = tmp_path / "decisions.txt"
    path.write_text(text)
    with pytest.raises(LoopError):
        loop.replay(path)


def test_missing_decisions_fail(loop, tmp_path):
    with pytest.raises(LoopError):
        loop.replay(tmp_path / "decisions.txt")


def test_bad_decision_source_fails(loop):
    with pytest.raises(LoopError):
        loop.search(lambda window: (True, True, True))
