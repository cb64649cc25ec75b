import pytest

from bench.blocks import neighbours
from bench import oscillator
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


class Stopped(Exception):
    pass


def settled_deck(monkeypatch, folder, **keywords):
    """The body of the deck that settled writes, with the run stopped before anything is read."""
    written = []
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(oscillator, "deck", lambda name, body, includes=(): written.append(body))
    monkeypatch.setattr(oscillator, "run", lambda path, minutes=30: None)
    monkeypatch.setattr(oscillator, "read_wrdata", lambda path: (_ for _ in ()).throw(Stopped()))
    with pytest.raises(Stopped):
        oscillator.settled(1.2, [(17, 3, 0.6, 0), (17, 3, 0.78, 0)], **keywords)
    return written[0]


def test_settled_keeps_its_step_and_options_by_default(monkeypatch, tmp_path):
    body = settled_deck(monkeypatch, tmp_path)
    assert ".options" not in body
    assert "tran 3.3e-12 " in body and body.split("tran ")[1].split()[3] == "3.3e-12"


def test_settled_takes_a_step_and_options(monkeypatch, tmp_path):
    body = settled_deck(monkeypatch, tmp_path, step=5e-12, options="klu")
    assert ".options klu\n.control" in body
    words = body.split("\ntran ")[1].split()
    assert words[0] == "5e-12" and words[3] == "5e-12"
