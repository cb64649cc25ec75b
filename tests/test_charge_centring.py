import math

import pytest

from bench import blocks, pump
from bench.blocks import CHARGE_REACH, CHARGE_TRIES, centred
from meas.model import pump_charge
from meas.pump import BalanceOutside, balance_offset
from meas.wave import MeasureError

OVERLAP = 167e-12


@pytest.fixture(autouse=True)
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def weak_up(up, down, overlap=OVERLAP):
    """Net charge a cycle against the feedback offset for a pump whose up and down currents (A) differ: both
    switches are on for the overlap, then the up pulse alone widens on the late side and the down pulse alone on
    the early side."""

    def charge(offset):
        return (up - down) * overlap + (up * offset if offset > 0 else down * offset)

    return charge


def runner(charge, spread, count=2):
    """charges_at for centred: count offsets spread about the centre, each with the pump's charge, and the
    centres it was called with."""
    centres = []

    def charges_at(centre):
        centres.append(centre)
        if count == 2:
            offsets = (centre - spread, centre + spread)
        else:
            offsets = (centre - spread, centre, centre + spread)
        return offsets, [charge(offset) for offset in offsets]

    return charges_at, centres


def test_balance_offset_gives_the_estimate_of_a_far_balance():
    for offsets in ([-10e-12, 10e-12], [10e-12, -10e-12]):
        charges = [0.2e-3 * (offset - 342e-12) for offset in offsets]
        with pytest.raises(BalanceOutside) as outside:
            balance_offset(offsets, charges)
        assert outside.value.estimate == pytest.approx(342e-12, rel=1e-9)
        early = [0.2e-3 * (offset + 90e-12) for offset in offsets]
        with pytest.raises(BalanceOutside) as outside:
            balance_offset(offsets, early)
        assert outside.value.estimate == pytest.approx(-90e-12, rel=1e-9)


def test_balance_within_twice_the_span_is_not_moved():
    charges_at, centres = runner(lambda offset: 0.3e-3 * (offset - 45e-12), pump.OFFSETS[1])
    found, offsets, _ = centred(charges_at, balance_offset)
    assert found == pytest.approx(45e-12, rel=1e-9)
    assert centres == [0.0]
    assert offsets == pump.OFFSETS


def test_pump_brackets_follow_a_weak_up_current_to_its_balance(run_folder):
    up, down = 207e-6, 430e-6
    truth = (down - up) * OVERLAP / up
    charges_at, centres = runner(weak_up(up, down), pump.OFFSETS[1])
    found, offsets, charges = centred(charges_at, balance_offset)
    assert found == pytest.approx(truth, rel=1e-6)
    assert centres[0] == 0.0 and len(centres) > 1
    # the mixed fit over both rates reaches short of the balance, so the second set is centred below it
    assert 0.5 * truth < centres[1] < truth
    assert offsets[0] < found < offsets[1] + 2 * (offsets[1] - offsets[0])
    assert "runs centred again there" in (run_folder / "bench.log").read_text()


def test_a_strong_up_current_moves_the_brackets_early():
    up, down = 430e-6, 207e-6
    truth = (down - up) * OVERLAP / down
    charges_at, centres = runner(weak_up(up, down), pump.OFFSETS[1])
    found, _, _ = centred(charges_at, balance_offset)
    assert found == pytest.approx(truth, rel=1e-6)
    assert centres[1] < 0
    assert centres[-1] == pytest.approx(truth, abs=1e-12)


def test_model_charge_runs_share_the_same_centring():
    up, down = 207e-6, 430e-6
    truth = (down - up) * OVERLAP / up
    charges_at, centres = runner(weak_up(up, down), blocks.CHARGE_OFFSET, count=3)
    (up_gain, down_gain, balance), _, _ = centred(charges_at, lambda o, q: pump_charge(o, q, up, up))
    assert balance == pytest.approx(truth, rel=1e-6)
    assert up_gain == pytest.approx(1.0, rel=1e-6)
    assert down_gain == pytest.approx(1.0, rel=1e-6)
    assert len(centres) > 1


def test_a_balance_beyond_reach_stops():
    charges_at, centres = runner(lambda offset: 0.2e-3 * (offset - 1.5 * CHARGE_REACH), pump.OFFSETS[1])
    with pytest.raises(BalanceOutside):
        centred(charges_at, balance_offset)
    assert centres == [0.0]


def test_the_tries_run_out():
    # a balance that moves away by 100 ps every time the runs follow it
    def balance(offsets, charges):
        raise BalanceOutside("always outside", max(offsets) + 100e-12)

    charges_at, centres = runner(lambda offset: 0.0, pump.OFFSETS[1])
    with pytest.raises(BalanceOutside):
        centred(charges_at, balance)
    assert len(centres) == CHARGE_TRIES


def test_garbled_charges_fail_without_a_retry():
    charges_at, centres = runner(lambda offset: math.nan, pump.OFFSETS[1])
    with pytest.raises(MeasureError) as problem:
        centred(charges_at, balance_offset)
    assert not isinstance(problem.value, BalanceOutside)
    assert centres == [0.0]
