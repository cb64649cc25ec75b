import pytest

from bench import vco
from bench.ngspice import SimulationError
from meas.wave import MeasureError


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    for key, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                       "SIGNOFF_NETLIST": tmp_path / "cells.spice"}.items():
        monkeypatch.setenv(key, str(value))
    return tmp_path


def fake_run(log, decks):
    def run(path, minutes=30):
        decks.append(path.read_text())
        return log, 0.4
    return run


def test_reads_each_voltage_by_its_own_name(run_folder, monkeypatch):
    decks = []
    log = ("Doing analysis at TEMP = 27.000000\ntap_low_v = 4.497127e-01\nvgate_t68_v = 4.794361e-01\n"
           "tap_high_v = 7.502851e-01\n")
    monkeypatch.setattr(vco, "run", fake_run(log, decks))
    found, cpu = vco.bias_point(14)
    assert found == {"vgate_t68_v": pytest.approx(0.4794361), "tap_high_v": pytest.approx(0.7502851),
                     "tap_low_v": pytest.approx(0.4497127)}
    assert cpu == 0.4
    assert "alterparam band=14" in decks[0] and f"alterparam segments={vco.GAIN_CODE}" in decks[0]
    assert "let vgate_t68_v = v(xvco.xbank.vgate) - v(xvco.xbank.t68)" in decks[0]


def test_a_missing_voltage_fails(run_folder, monkeypatch):
    monkeypatch.setattr(vco, "run", fake_run("vgate_t68_v = 4.794361e-01\ntap_high_v = 7.502851e-01\n", []))
    with pytest.raises(MeasureError, match="tap_low_v"):
        vco.bias_point(14)


def test_a_garbled_voltage_fails(run_folder, monkeypatch):
    log = "vgate_t68_v = 4.794361e-01\ntap_high_v = nan\ntap_low_v = 4.497127e-01\n"
    monkeypatch.setattr(vco, "run", fake_run(log, []))
    with pytest.raises(MeasureError, match="tap_high_v"):
        vco.bias_point(14)


def test_a_failed_run_is_not_a_figure(run_folder, monkeypatch):
    def failing(path, minutes=30):
        raise SimulationError("bias.sp: ngspice exit 1")
    monkeypatch.setattr(vco, "run", failing)
    with pytest.raises(SimulationError):
        vco.bias_point(14)
