# ==============================================================================
# test_search.py   Trim code search
# ==============================================================================

import pytest

from arita import search
from arita.search import SearchError


def test_gm_code_nearest_target_both_orders():
    centres = {0: 150.0, 1: 170.0, 2: 188.0, 3: 203.0, 4: 221.0}
    assert search.pick_gm_code(centres) == 3
    assert search.pick_gm_code(dict(reversed(list(centres.items())))) == 3


def test_gm_code_tie_takes_lower():
    assert search.pick_gm_code({5: 204.0, 4: 196.0}) == 4
    assert search.pick_gm_code({4: 196.0, 5: 204.0}) == 4


def test_gm_code_missing_point_fails():
    with pytest.raises(SearchError):
        search.pick_gm_code({})
    with pytest.raises(SearchError):
        search.pick_gm_code({0: 190.0, 1: None})


def test_cap_pair_prefers_centre_then_bandwidth():
    bands = {(6, 8): (200.5, 22.0), (7, 7): (201.0, 30.0), (8, 6): (196.0, 30.0)}
    assert search.pick_cap_pair(bands) == (7, 7)
    assert search.pick_cap_pair(dict(reversed(list(bands.items())))) == (7, 7)


def test_cap_pair_keeps_the_larger_smallest_margin():
    # A squared-error cost with bandwidth in units of 3 MHz picks (7, 9),
    # whose bandwidth sits 2 MHz from the window's edge. (8, 8) keeps at
    # least 2.5 MHz on both.
    bands = {(7, 9): (200.5, 34.0), (8, 8): (201.5, 30.5)}
    assert search.pick_cap_pair(bands) == (8, 8)
    assert search.pick_cap_pair(dict(reversed(list(bands.items())))) == (8, 8)


def test_margins_are_shares_of_each_window():
    assert search.margins(200.0, 30.0) == (1.0, 1.0)
    assert search.margins(202.0, 27.0) == pytest.approx((0.5, 0.5))
    assert search.margins(196.0, 36.0) == pytest.approx((0.0, 0.0))
    assert search.margins(205.0, 30.0)[0] < 0


def test_cap_pair_tie_takes_lower_codes():
    bands = {(9, 9): (201.0, 31.0), (8, 8): (199.0, 29.0)}
    assert search.pick_cap_pair(bands) == (8, 8)
    assert search.pick_cap_pair(dict(reversed(list(bands.items())))) == (8, 8)


def test_cap_pair_missing_point_fails():
    with pytest.raises(SearchError):
        search.pick_cap_pair({(7, 7): None})


def test_local_points_stay_in_range():
    points = search.local_cap_points((0, 15), reach=2)
    assert (0, 15) in points and (2, 13) in points
    assert all(0 <= ca <= 15 and 0 <= cb <= 15 for ca, cb in points)
    assert len(points) == 9


def test_code_bits():
    assert search.code_bits(4, 3) == [1, 0, 0]
    assert search.code_bits(7, 4) == [0, 1, 1, 1]
    with pytest.raises(SearchError):
        search.code_bits(8, 3)


def test_steps_to_end():
    assert search.steps_to_end(0) == 0
    assert search.steps_to_end(14) == 1
    assert search.steps_to_end(7) == 7
    assert search.steps_to_end(8) == 7
    with pytest.raises(SearchError):
        search.steps_to_end(16)


def test_error_pct_sign():
    assert search.error_pct(164.0) == pytest.approx(-18.0)
    assert search.error_pct(250.0) == pytest.approx(25.0)


def test_alter_lines_follow_code_bits():
    from arita.trim import alter_codes, code_sources

    lines = alter_codes({"gm": 4, "ca": 7, "cb": 8}, 1.8)
    assert "alter vgm2 dc = 1.8" in lines and "alter vgm0 dc = 0" in lines
    assert "alter vca3 dc = 0" in lines and "alter vca0 dc = 1.8" in lines
    assert "alter vcb3 dc = 1.8" in lines and "alter vcb0 dc = 0" in lines
    assert len(lines) == 11
    assert code_sources().count("\n") == 10
