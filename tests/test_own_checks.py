import numpy as np
import pytest

from bench import band_search, pump_match
from bench.logic import CASES, read_case
from bench.ngspice import SimulationError

GRID = np.round(np.arange(0.1, 1.101, 0.1), 6)


@pytest.fixture(autouse=True)
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def tables(up_share=1.0, mode="segmented"):
    down = np.full(len(GRID), 430e-6)
    found = {"segmented": (GRID, down.copy(), down), "fallback": (GRID, down / 8, down / 8)}
    grid, up, down = found[mode]
    found[mode] = (grid, up * up_share, down)
    return found


@pytest.mark.parametrize("mode", ("segmented", "fallback"))
def test_pump_match_fails_on_half_an_up_current(monkeypatch, capsys, mode):
    monkeypatch.setattr(pump_match, "pump", lambda: tables(0.48, mode))
    with pytest.raises(SystemExit) as stop:
        pump_match.main()
    assert stop.value.code == 1
    told = capsys.readouterr()
    assert told.err.strip().splitlines()[-1].startswith("pump mismatch outside the 4% budget: " + mode)
    assert "-70.3% at 0.4 V" in told.err


def test_pump_match_holds_a_mismatch_inside_the_budget(monkeypatch, capsys):
    for share in (1.038, 0.962):
        monkeypatch.setattr(pump_match, "pump", lambda: tables(share))
        pump_match.main()
        told = capsys.readouterr()
        assert told.err == ""
        assert "segmented_mismatch_pct = " in told.out


def test_pump_match_fails_just_past_the_budget(monkeypatch):
    monkeypatch.setattr(pump_match, "pump", lambda: tables(1.042))
    with pytest.raises(SystemExit):
        pump_match.main()


def test_band_search_cases_exist_and_read():
    for name in band_search.SEARCH_CASES:
        case = read_case(CASES / f"{name}.toml")
        assert any(check.get("signal") == "band" for check in case["check"])


def test_band_search_names_a_failed_check(monkeypatch, capsys):
    monkeypatch.setattr(band_search, "run_cases",
                        lambda cases, top: ({"logic_divider_phase"}, ["logic_divider_phase_0: band 16: band = 31"],
                                            False, 70.0))
    with pytest.raises(SystemExit) as stop:
        band_search.main()
    assert stop.value.code == 1
    told = capsys.readouterr()
    assert told.err.strip().splitlines()[-1].startswith("band search cases failed: logic_divider_phase_0: band 16")
    assert "failures = 1" in told.out


def test_band_search_passes_quietly(monkeypatch, capsys):
    monkeypatch.setattr(band_search, "run_cases", lambda cases, top: (set(), [], False, 70.0))
    band_search.main()
    told = capsys.readouterr()
    assert told.err == ""
    assert "failures = 0" in told.out


def test_a_crashed_run_is_no_catch(monkeypatch, capsys):
    monkeypatch.setattr(band_search, "run_cases", lambda cases, top: ({"logic_divider_phase"}, [], True, 10.0))
    with pytest.raises(SystemExit) as stop:
        band_search.main()
    assert stop.value.code == 1
    assert "band search cases failed" not in capsys.readouterr().err


def test_a_missing_case_fails(monkeypatch):
    monkeypatch.setattr(band_search, "SEARCH_CASES", ("logic_no_such_case",))
    with pytest.raises(SimulationError):
        band_search.main()
