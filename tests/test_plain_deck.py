"""bench.ngspice.plain_deck: a plain deck filled in for one run."""

import pytest

from bench.ngspice import ERRORS, ROOT, STANDARD_CELLS, SimulationError, plain_deck

DECK = """* tiny testbench
.include header.spice
.include ../../build/netlist/vco_core.spice
.include ../../build/layout/vco_bank.pex.spice
.include ../../spice/coil.spice
.param band=0 segments=0 control=0.4
.control
wrdata tiny_tb.txt v(outp)
.endc
"""


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    return tmp_path


def write(folder, text):
    path = folder / "tiny_tb.sp"
    path.write_text(text)
    return path


def test_fills_params_includes_and_output(run_folder):
    path = plain_deck(write(run_folder, DECK), "case_a", {"band": 31, "segments": 7, "control": "0.7758"},
                      "tiny_tb.txt")
    lines = path.read_text().splitlines()
    assert path.name == "case_a.sp"
    assert lines[:3] == ["* tiny testbench", '.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert f'.include "{ROOT / "spice" / "coil.spice"}"' in lines
    assert ".param band=31 segments=7 control=0.7758" in lines
    assert "wrdata case_a.txt v(outp)" in lines
    assert not any("build/" in line or line == ".include header.spice" for line in lines)


def test_keys_in_another_order_fail(run_folder):
    with pytest.raises(SimulationError, match="param"):
        plain_deck(write(run_folder, DECK), "case_b", {"segments": 7, "band": 31, "control": 0.7}, "tiny_tb.txt")


@pytest.mark.parametrize("broken, found", [
    (DECK.replace(".include header.spice\n", ""), "header.spice"),
    (DECK.replace("wrdata tiny_tb.txt", "wrdata other.txt"), "writes no"),
    (DECK.replace("control=0.4", ""), "param"),
])
def test_garbled_deck_fails(run_folder, broken, found):
    with pytest.raises(SimulationError, match=found):
        plain_deck(write(run_folder, broken), "case_c", {"band": 1, "segments": 2, "control": 0.5}, "tiny_tb.txt")


def test_standard_cells_by_their_path_and_no_output(run_folder):
    text = DECK.replace(".param band", ".include sg13g2_stdcell.spice\n.param band").replace("wrdata tiny_tb.txt v(outp)",
                                                                                         "print v(outp)")
    path = plain_deck(write(run_folder, text), "case_d", {"band": 1, "segments": 2, "control": 0.5}, None)
    lines = path.read_text().splitlines()
    assert f'.include "{STANDARD_CELLS}"' in lines
    assert ".include sg13g2_stdcell.spice" not in lines
    assert "print v(outp)" in lines


@pytest.mark.parametrize("line, bad", [
    ("alter: too many args.", True),
    ("Too few parameters for subcircuit type xdut", True),
    ("Error: no such vector v(out)", True),
    ("doing analysis at TEMP = 27", False),
    ("stepped_at = 1.2e-05", False),
])
def test_log_lines_that_void_a_run(line, bad):
    assert bool(ERRORS.search(f"header\n{line}\nfooter")) == bad
