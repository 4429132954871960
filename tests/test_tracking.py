import numpy as np
import pytest

from enkib import tracking
from enkib.measure import MeasureError


def test_one_point_gives_two_codes_about_it():
    codes = tracking.tracked_codes(np.full(10, 100.3), 100, 40)
    assert set(codes[4:]) == {100, 101}
    assert tracking.mean_code(np.full(10, 100.3), 100) == pytest.approx(100.5)


@pytest.mark.parametrize("offset", [0.4, 1.3, -2.7])
def test_the_chopped_offset_cancels_in_the_mean(offset):
    points = np.array([100.3 + offset, 100.3 - offset] * 5)
    assert abs(tracking.mean_code(points, 96) - 100.3) <= 0.5


def test_one_tracker_for_both_phases_would_keep_a_dead_band():
    # The same points walked by one tracker from either side stop at either edge of the band.
    points = [102.3, 98.3]

    def single(start):
        code, shown = start, []
        for index in range(200):
            shown.append(code)
            code = code - 1 if code > points[index % 2] else code + 1
        return np.mean(shown[100:])

    assert single(90) < 99.5 and single(110) > 101.5
    assert tracking.mean_code(np.array(points * 5), 90) == tracking.mean_code(np.array(points * 5), 110)


def test_codes_stay_inside_the_window():
    assert set(tracking.tracked_codes(np.full(10, -5.0), 3, 30)) <= {0, 1, 2, 3}
    assert max(tracking.tracked_codes(np.full(10, 600.0), 508, 30)) == tracking.TOP


@pytest.mark.parametrize("points", [np.zeros(9), np.array([np.nan] + [1.0] * 9)])
def test_wrong_or_broken_points_fail(points):
    with pytest.raises(MeasureError):
        tracking.tracked_codes(points, 0, 10)
