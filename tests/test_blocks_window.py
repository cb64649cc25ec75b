"""The model bench's tuning points over the comparator window measured at the corner (design review, LR-12)."""

import pytest

from bench.blocks import window_controls
from meas.wave import MeasureError


def test_points_span_the_measured_window_evenly():
    # the fast corner's window: vc_lo's falling trip to vc_hi's rising one
    points = window_controls((0.4368, 0.8247), 5)
    assert points[0] == 0.4368 and points[-1] == 0.8247
    assert points[2] == pytest.approx(0.63075, abs=1e-4)
    steps = [b - a for a, b in zip(points, points[1:])]
    assert max(steps) - min(steps) < 2e-4 and steps[0] == pytest.approx(0.097, abs=1e-3)


def test_a_narrower_window_gives_narrower_points_not_the_fixed_ones():
    slow = window_controls((0.3953, 0.7447), 7)
    assert slow[0] == 0.3953 and slow[-1] == 0.7447 and 0.78 not in slow and 0.42 not in slow


@pytest.mark.parametrize("window", [(0.7847, 0.4158), (0.62, 0.78), (0.42, 0.58)])
def test_a_window_that_does_not_hold_the_table_point_fails(window):
    with pytest.raises(MeasureError):
        window_controls(window, 5)
