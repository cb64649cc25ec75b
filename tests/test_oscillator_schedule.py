import pytest

from bench.blocks import neighbours
from bench.oscillator import BAND_DWELL, BIT_DWELL, FIRST, FIRST_DWELL, schedule


def test_band_steps_by_bits():
    points = [(17, 3, 0.6, 0), (17, 3, 0.78, 0), (16, 3, 0.6, 0), (18, 3, 0.6, 0)]
    starts, ends = schedule(points, 15e-9)
    lengths = [end - start for start, end in zip(starts, ends)]
    assert starts[0] == FIRST
    assert lengths == pytest.approx([FIRST_DWELL, 15e-9, BIT_DWELL, BAND_DWELL])


def test_lead_gives_first_point_the_dwell():
    starts, ends = schedule([(17, 3, 0.42, 0), (17, 3, 0.51, 0)], 15e-9, lead=True)
    assert ends == pytest.approx([FIRST + 15e-9, FIRST + 30e-9])


def test_neighbours():
    assert neighbours(17) == (16, 18)
    assert neighbours(20) == (21, 19)
    assert neighbours(0) == (1, None)
    assert neighbours(31) == (30, None)
