import numpy as np
import pytest

from bench import ngspice, startup
from meas.startup import admittances, resonance, start_margin
from meas.wave import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
# a 0.85 nH tank with 0.8 pF across it and 3 mS of loss, against a core of -9 mS and 0.1 pF: margin 3 at 5.46 GHz
INDUCTANCE, TANK_C, LOSS = 0.85e-9, 0.8e-12, 3e-3
GAIN, CORE_C = 9e-3, 0.1e-12
F0 = 1 / (2 * np.pi * np.sqrt(INDUCTANCE * (TANK_C + CORE_C)))


def sweep(start=3e9, stop=10e9, points=1401):
    frequency = np.linspace(start, stop, points)
    omega = 2 * np.pi * frequency
    tank = LOSS + 1j * omega * TANK_C + 1 / (1j * omega * INDUCTANCE)
    core = -GAIN + 1j * omega * CORE_C
    return frequency, core, tank


def written(path, frequency, core, tank):
    total = core + tank
    rows = ["frequency ycore_re ycore_im ytotal_re ytotal_im"]
    rows += [f"{f:.10e} {c.real:.10e} {c.imag:.10e} {t.real:.10e} {t.imag:.10e}"
             for f, c, t in zip(frequency, core, total)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_rlc_against_negative_conductance(tmp_path):
    f0, margin = start_margin(*admittances(written(tmp_path / "rlc.txt", *sweep())))
    assert f0 == pytest.approx(F0, rel=1e-4)
    assert margin == pytest.approx(GAIN / LOSS, rel=1e-3)


def test_tank_is_the_total_less_the_core(tmp_path):
    frequency, core, tank = admittances(written(tmp_path / "rlc.txt", *sweep()))
    assert np.allclose(tank.real, LOSS)
    assert np.allclose(core.real, -GAIN)


def test_a_core_that_loads_the_tank_reads_negative():
    frequency, core, tank = sweep()
    _, margin = start_margin(frequency, -core.real + 1j * core.imag, tank)
    assert margin == pytest.approx(-GAIN / LOSS, rel=1e-3)


def two_roots(steep_first):
    """Susceptance with two rising zeros, at 5 and 6 GHz, the steeper (the tank's) at either."""
    frequency = np.linspace(4e9, 7e9, 601)
    knots = [4e9, 5e9, 5.5e9, 5.6e9, 6e9, 7e9]
    values = [-1e-3, 0, 0.5e-3, -0.2e-3, 0, 0.5e-3] if steep_first else [-0.2e-3, 0, 0.5e-3, -2e-3, 0, 2e-3]
    return frequency, 1e-3 + 1j * np.interp(frequency, knots, values)


@pytest.mark.parametrize("steep_first, expected", [(True, 5e9), (False, 6e9)])
def test_two_roots_pick_the_tank(steep_first, expected):
    assert resonance(*two_roots(steep_first)) == pytest.approx(expected, rel=1e-6)


def test_no_resonance_fails():
    frequency, core, tank = sweep(7e9, 10e9)
    with pytest.raises(MeasureError, match="no parallel resonance"):
        start_margin(frequency, core, tank)


def test_lossless_tank_fails():
    frequency, core, tank = sweep()
    with pytest.raises(MeasureError, match="conductance"):
        start_margin(frequency, core, tank - LOSS)


def test_not_finite_fails():
    frequency, core, tank = sweep()
    core[700] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        start_margin(frequency, core, tank)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        admittances(CASES / "startup_garbled.txt")


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        admittances(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("frequency ycore_re ycore_im\n5e9 -1e-3 1e-3\n6e9 -1e-3 1e-3\n")
    with pytest.raises(MeasureError, match="ytotal_re"):
        admittances(tmp_path / "short.txt")


def test_frequency_must_rise(tmp_path):
    frequency, core, tank = sweep()
    with pytest.raises(MeasureError, match="rise"):
        admittances(written(tmp_path / "back.txt", frequency[::-1], core, tank))


def test_deck_is_filled_with_codes_and_includes(tmp_path, monkeypatch):
    for key, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                       "SIGNOFF_NETLIST": tmp_path / "cells.spice"}.items():
        monkeypatch.setenv(key, str(value))
    text = startup.filled("startup_top", 31, 7, 0.7764).read_text()
    assert ".param band=31 segments=7 control=0.7764\n" in text
    assert f'.include "{tmp_path / "header.spice"}"' in text and "../../build" not in text
    assert f'.include "{ngspice.ROOT / "spice" / "coil.spice"}"' in text
    assert "wrdata startup_top.txt" in text


def test_deck_joins_the_level_as_spice_vco_does():
    startup.check_level()
