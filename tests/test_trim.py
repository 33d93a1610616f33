import math

import pytest

from onaquad import trim


def curved(first, last):
    """A trim table whose steps go linearly from first to last on each side."""
    table = {0: 3.0}
    for sign in (1, -1):
        value = 3.0
        for magnitude in range(1, 32):
            value += sign * (first + (last - first) * (magnitude - 1) / 30)
            table[sign * magnitude] = value
    return table


def test_ranges_and_steps_of_a_known_table():
    figures = trim.table_figures(curved(0.8, 0.4), "phase", "deg")
    assert figures["phase_range_pos_deg"] == pytest.approx(31 * 0.6)
    assert figures["phase_range_neg_deg"] == pytest.approx(31 * 0.6)
    assert figures["phase_step_max_deg"] == pytest.approx(0.8)
    assert figures["phase_step_min_deg"] == pytest.approx(0.4)
    assert figures["phase_step_max_pos_deg"] == pytest.approx(0.8)
    assert figures["phase_step_min_neg_deg"] == pytest.approx(0.4)


def test_steps_are_picked_per_side_in_both_orders():
    # steps grow on the positive side and shrink on the negative side, then the other way round
    table = {code: 0.1 * code + (0.002 * code * code if code > 0 else 0.0) for code in trim.CODES}
    figures = trim.table_figures(table, "gain", "db")
    assert figures["gain_step_max_pos_db"] == pytest.approx(0.1 + 0.002 * 61)
    assert figures["gain_step_min_pos_db"] == pytest.approx(0.1 + 0.002)
    assert figures["gain_step_max_neg_db"] == pytest.approx(0.1)
    assert figures["gain_step_min_neg_db"] == pytest.approx(0.1)
    mirrored = {-code: -value for code, value in table.items()}
    figures = trim.table_figures(mirrored, "gain", "db")
    assert figures["gain_step_max_neg_db"] == pytest.approx(0.1 + 0.002 * 61)
    assert figures["gain_step_min_neg_db"] == pytest.approx(0.1 + 0.002)
    assert figures["gain_step_max_pos_db"] == pytest.approx(0.1)
    assert figures["gain_step_max_db"] == pytest.approx(0.1 + 0.002 * 61)


def test_a_trim_with_its_sign_swapped_shows_negative_ranges():
    table = {code: -0.5 * code for code in trim.CODES}
    figures = trim.table_figures(table, "phase", "deg")
    assert figures["phase_range_pos_deg"] == pytest.approx(-15.5)
    assert figures["phase_range_neg_deg"] == pytest.approx(-15.5)
    assert figures["phase_step_min_deg"] == pytest.approx(-0.5)


def test_a_non_monotonic_step_is_the_smallest():
    table = {code: 0.5 * code for code in trim.CODES}
    table[16] = table[15] - 0.2
    figures = trim.table_figures(table, "phase", "deg")
    assert figures["phase_step_min_deg"] == pytest.approx(-0.2)
    assert figures["phase_step_min_pos_deg"] == pytest.approx(-0.2)
    assert figures["phase_step_min_neg_deg"] == pytest.approx(0.5)


def test_a_missing_code_fails():
    table = curved(0.8, 0.4)
    del table[-7]
    with pytest.raises(ValueError, match="-7"):
        trim.table_figures(table, "phase", "deg")


def test_a_code_outside_the_range_fails():
    table = curved(0.8, 0.4)
    table[32] = 30.0
    with pytest.raises(ValueError):
        trim.table_figures(table, "phase", "deg")


def test_a_garbled_figure_fails():
    table = curved(0.8, 0.4)
    table[3] = math.nan
    with pytest.raises(ValueError):
        trim.table_figures(table, "phase", "deg")
    table[3] = "0.1 deg"
    with pytest.raises(ValueError):
        trim.table_figures(table, "phase", "deg")


@pytest.mark.parametrize("code,pins", [
    (0, [0, 0, 0, 0, 0, 0]),
    (1, [1, 0, 0, 0, 0, 1]),
    (-1, [0, 0, 0, 0, 0, 1]),
    (22, [1, 1, 0, 1, 1, 0]),
    (-31, [0, 1, 1, 1, 1, 1]),
])
def test_code_pins_are_sign_then_magnitude(code, pins):
    assert trim.code_pins(code) == pins


def test_code_pins_refuse_a_code_out_of_range():
    with pytest.raises(ValueError):
        trim.code_pins(32)
