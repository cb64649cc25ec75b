import re
import shutil

import numpy as np
import pytest

from bench.blocks import DECKS, PERIOD
from bench.jitter import pump_lines, tuning_gains
from bench.model import FALLBACK_STROBE, FALLBACK_WRITE, fallback_deck
from bench.ngspice import SimulationError
from bench.oscillator import code_lines

CONTROL_PERIOD = 2 * PERIOD
STARTUP_MIN = 24


def pwl_points(line):
    values = [float(word) for word in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return list(zip(values[::2], values[1::2]))


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


# Cold start in fallback

def test_fallback_deck_writes_mode_fallback_after_reset_and_before_startup_ends(tmp_path):
    path = tmp_path / "model_lock.sp"
    shutil.copy(DECKS / "model_lock.sp", path)
    fallback_deck(path, 1.2)
    text = path.read_text()

    strobe = pwl_points(source_line(text, "Vwe"))
    high = [time for time, value in strobe if value > 0.6]
    release = 1e-6
    assert min(high) > release
    # four clk_ctl cycles of hold at the least, and the write lands before start-up can end
    assert max(high) - min(high) >= 4 * CONTROL_PERIOD
    assert max(high) < release + STARTUP_MIN * CONTROL_PERIOD
    assert max(high) == pytest.approx(FALLBACK_WRITE + FALLBACK_STROBE, abs=1e-12)

    data = [float(source_line(text, f"Vdata{bit}").split()[-1]) for bit in range(8)]
    assert data == [1.2, 0, 1.2, 0, 0, 0, 0, 0]
    assert source_line(text, "Vaddr0").split()[-1] == "0"
    assert source_line(text, "Vaddr1").split()[-1] == "0"
    assert re.search(r"(?m)^wrdata model_lock\.txt .*\bfallback_bit\b", text)


def test_fallback_deck_leaves_the_default_deck_alone(tmp_path):
    path = tmp_path / "model_lock.sp"
    shutil.copy(DECKS / "model_lock.sp", path)
    fallback_deck(path, 1.2)
    assert (DECKS / "model_lock.sp").read_text().count("Vwe cfg_we 0 0") == 1


def test_fallback_deck_fails_on_a_deck_without_its_lines(tmp_path):
    path = tmp_path / "model_lock.sp"
    path.write_text((DECKS / "model_lock.sp").read_text().replace("Vwe cfg_we 0 0\n", ""))
    with pytest.raises(SimulationError):
        fallback_deck(path, 1.2)


# The cold start's reset

def test_cold_start_deck_gives_the_logic_a_falling_reset_edge_after_time_zero():
    # d_cosim passes a level to the RTL only on a change, so rst_n must fall after time 0 and stay low until the
    # supply's ramp has ended, or a domain whose clock starts late is never cleared
    text = (DECKS / "model_lock.sp").read_text()
    line = source_line(text, "Vreset")
    names = {"{vdd}": "1.2", "{ramp}": "1e-6", "{ramp+100p}": "1.0001e-6"}
    words = [names.get(word, word) for word in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    values = [float(word[:-1]) * {"n": 1e-9, "p": 1e-12}[word[-1]] if word[-1] in "np" else float(word)
              for word in words]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0, 1.2)
    fall = next(time for time, value in points if value == 0)
    rise = next(time for time, value in points if time > fall and value == 1.2)
    assert 0 < fall < 1e-7
    assert rise >= 1e-6


# Sources of the mode

def test_mode_lines_follow_fallback():
    assert "Vfallback fallback 0 0" in pump_lines(1.2, 1, 1)
    assert "Vfallback fallback 0 1.2" in pump_lines(1.2, 1, 1, fallback=True)
    assert code_lines(1.2, 14, 3)[-1].startswith("Vfallback fallback_source 0 0\n")
    assert code_lines(1.26, 14, 3, fallback=True)[-1].startswith("Vfallback fallback_source 0 1.26\n")


# Tuning nodes

class Flat:
    def __init__(self, gain):
        self.value = gain

    def gain(self, vctrl):
        return self.value


VARACTORS = [("gp0", "vctrl", 1.0), ("gp1", "ctl1", 3.0)]
STATE = {"vctrl": 0.6, "xbank.ctl1": 0.6}


def test_tuning_gains_share_the_gain_over_the_tracking_width():
    nodes, gains = tuning_gains(VARACTORS, ["vctrl"], "xbank", STATE, Flat(100e6))
    found = dict(zip(nodes, gains))
    assert found["gp0"] == pytest.approx(-100e6)
    assert found["gp1"] == pytest.approx(-300e6)
    assert found["xbank.ctl1"] == pytest.approx(300e6)


def test_tuning_gains_in_fallback_share_the_gain_over_every_varactor():
    nodes, gains = tuning_gains(VARACTORS, ["vctrl"], "xbank", STATE, Flat(100e6), fallback=True)
    found = dict(zip(nodes, gains))
    assert found["gp0"] == pytest.approx(-25e6)
    assert found["gp1"] == pytest.approx(-75e6)
    assert found["xbank.ctl1"] == pytest.approx(75e6)
    assert sum(value for node, value in found.items() if node.startswith("gp")) == pytest.approx(-100e6)


def test_tuning_gains_fail_without_a_tracking_varactor():
    with pytest.raises(SimulationError):
        tuning_gains([("gp1", "ctl1", 3.0)], ["vctrl"], "xbank", STATE, Flat(100e6))
    nodes, gains = tuning_gains([("gp1", "ctl1", 3.0)], ["vctrl"], "xbank", STATE, Flat(100e6), fallback=True)
    assert np.allclose(gains, [-100e6, 100e6])
