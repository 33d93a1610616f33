import pytest

from onaquad import search_loop
from onaquad.search_loop import Decision, LoopError, Window

# a made-up linear part: dB and degrees at codes zero, per code, and each trim's pull on the other
GAIN_STEP_DB, PHASE_STEP_DEG = 0.07, 0.55
GAIN_PER_PHASE_CODE_DB, PHASE_PER_GAIN_CODE_DEG = 0.0004, 0.01


def linear_part(gain_db, phase_deg):
    def figures(gain_code, phase_code):
        return (gain_db + GAIN_STEP_DB * gain_code + GAIN_PER_PHASE_CODE_DB * phase_code,
                phase_deg + PHASE_STEP_DEG * phase_code + PHASE_PER_GAIN_CODE_DEG * gain_code)
    return figures


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return search_loop.Loop(tmp_path_factory.mktemp("search_loop"))


@pytest.mark.parametrize("gain_db, phase_deg, offsets, codes", [
    # nulls near -7.2 and +12.2: the nearest code and the last code before the null agree
    (0.504, -6.71, (0.0, 0.0), (-7, 12)),
    # the same part, read by a detector at its offset limits
    (0.504 + 0.04, -6.71 + 0.4, (0.04, 0.4), (-7, 12)),
    (0.504 - 0.04, -6.71 - 0.4, (-0.04, -0.4), (-7, 12)),
    # the other side of both nulls
    (-0.854, 9.34, (0.0, 0.0), (12, -17)),
])
def test_linear_part(loop, gain_db, phase_deg, offsets, codes):
    decide = search_loop.behavioural_detector(linear_part(gain_db, phase_deg), *offsets)
    outcome = loop.search(decide)
    assert (outcome.gain_code, outcome.phase_code) == codes
    assert not outcome.no_tone
    assert outcome.decisions == len(outcome.windows) >= 12
    for window in outcome.windows:
        assert sum(share for *_, share in window.codes) == pytest.approx(1.0)


def test_sign_slip_runs_to_a_rail(loop):
    figures = linear_part(0.504, -6.71)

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
