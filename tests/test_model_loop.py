import math

import pytest

from model.loop import (Loop, LoopError, bandwidth, crossover, impedance, open_loop, oscillator_transfer,
                        phase_margin, reference_transfer, worst)

# A type-2 loop with no C2 and no delay: G = K (1 + s tau)/s^2, with K = Icp Kvco/(C1 N) and tau = R C1
ICP, R, C1, KVCO, N = 0.4e-3, 30e3, 8e-12, 30e6, 32
K = ICP * KVCO / (C1 * N)
TAU = R * C1


def second_order(**changes):
    values = dict(icp=ICP, r=R, c1=C1, c2=1e-21, kvco=KVCO, division=N)
    values.update(changes)
    return Loop(**values)


def closed_form():
    crossing = math.sqrt((K**2 * TAU**2 + math.sqrt(K**4 * TAU**4 + 4 * K**2)) / 2)
    margin = math.degrees(math.atan(crossing * TAU))
    natural, damping = math.sqrt(K), TAU * math.sqrt(K) / 2
    spread = 1 + 2 * damping**2
    width = natural * math.sqrt(spread + math.sqrt(spread**2 + 1))
    return crossing / (2 * math.pi), margin, width / (2 * math.pi)


def test_second_order_loop_matches_its_closed_form():
    crossing, margin, width = closed_form()
    loop = second_order()
    assert crossover(loop) == pytest.approx(crossing, rel=1e-4)
    assert phase_margin(loop) == pytest.approx(margin, abs=0.01)
    assert bandwidth(loop) == pytest.approx(width, rel=1e-4)


def test_the_architecture_example_gives_its_bandwidth_and_margin():
    loop = Loop(icp=0.42e-3, r=30e3, c1=8e-12, c2=0.36e-12, kvco=30e6, division=32, delay=1 / 187.5e6 / 2)
    assert bandwidth(loop) / 1e6 == pytest.approx(2.8, abs=0.05)
    assert phase_margin(loop) == pytest.approx(62, abs=0.5)


def test_twice_the_pump_current_widens_the_loop():
    narrow, wide = second_order(), second_order(icp=2 * ICP)
    assert bandwidth(wide) / bandwidth(narrow) > 1.4
    assert phase_margin(wide) > phase_margin(narrow)


def test_delay_and_c2_take_phase_margin():
    plain = second_order()
    assert phase_margin(second_order(delay=2.67e-9)) < phase_margin(plain) - 1
    assert phase_margin(second_order(c2=0.5e-12)) < phase_margin(plain) - 1


def test_a_lagged_gain_takes_margin_and_an_infinite_pole_does_not():
    plain = second_order()
    assert phase_margin(second_order(kvco_lagged=KVCO / 2, kvco_pole=20e6)) < phase_margin(plain) - 1
    assert phase_margin(second_order(kvco_lagged=KVCO / 2)) == pytest.approx(phase_margin(plain), abs=1e-6)


def test_transfers_at_low_and_high_frequency():
    loop = second_order(c2=0.4e-12, delay=1e-9)
    low, high = 2j * math.pi * 1e3, 2j * math.pi * 1e9
    assert abs(reference_transfer(loop, low)) == pytest.approx(N, rel=1e-3)
    assert abs(reference_transfer(loop, high)) < 0.01 * N
    assert abs(oscillator_transfer(loop, low)) < 1e-3
    assert abs(oscillator_transfer(loop, high)) == pytest.approx(1, abs=0.01)
    assert abs(impedance(loop, high)) == pytest.approx(1 / (2 * math.pi * 1e9 * (0.4e-12 + 1e-21)), rel=0.05)
    assert abs(open_loop(loop, low)) > 1e3


def test_worst_picks_the_narrowest_room_and_least_margin_in_either_order():
    narrow, middle, wide = second_order(icp=ICP / 3), second_order(), second_order(icp=ICP * 3)
    for order in ([narrow, middle, wide], [wide, middle, narrow]):
        width, margin, _, _ = worst(order, 2e6, 4e6)
        assert width == pytest.approx(bandwidth(narrow))
        assert margin == pytest.approx(min(phase_margin(loop) for loop in order))
    # a loop far above the upper limit is worse than one just inside the lower
    width, _, _, _ = worst([second_order(icp=ICP * 0.9), second_order(icp=ICP * 8)], 2e6, 4e6)
    assert width == pytest.approx(bandwidth(second_order(icp=ICP * 8)))


@pytest.mark.parametrize("changes", [dict(icp=float("nan")), dict(icp=-1e-3), dict(r=0), dict(c1="8p"),
                                     dict(kvco=None), dict(delay=-1e-9), dict(division=0)])
def test_garbled_parameters_fail(changes):
    with pytest.raises(LoopError):
        second_order(**changes)


def test_no_operating_points_or_no_crossover_fail():
    with pytest.raises(LoopError):
        worst([], 2e6, 4e6)
    with pytest.raises(LoopError):
        crossover(second_order(icp=1e-12, kvco=1))
