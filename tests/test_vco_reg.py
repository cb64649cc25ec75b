import pytest

from bench.ngspice import SimulationError
from bench.vco_reg import misses, read

# the lines of a vco_reg log as ngspice prints them (tt, run folder vco_reg_tt, 2026-12-25)
LOG = """vt_v = 1.045012e+00
vr_v = 1.043779e+00
tg_v = 6.041861e-01
well_v = 5.231862e-01
pass_drop_v = 1.549880e-01
core_ma = 3.452031e+00
dc_gain_db          =  2.787367e+01
ugf_hz              =  2.451882e+08
pm_deg = 8.306247e+01
rejection_25mhz_db  =  -2.105876e+01
rejection_1mhz_db   =  -1.666716e+01
vt_bypass           =  1.044978e+00
vt_end              =  1.044993e+00
"""


def test_a_settled_stable_loop_misses_nothing():
    values = read(LOG)
    assert values["ugf_hz"] == pytest.approx(245.19e6, rel=1e-4)
    assert values["rejection_25mhz_db"] == pytest.approx(-21.06, abs=0.01)
    assert misses(values) == []


@pytest.mark.parametrize("margin, missed", [(44.0, True), (46.0, False)])
def test_phase_margin_floor(margin, missed):
    values = {**read(LOG), "pm_deg": margin}
    assert bool(misses(values)) is missed


@pytest.mark.parametrize("name", ["vt_bypass", "vt_end"])
@pytest.mark.parametrize("offset", [-0.006, 0.006])
def test_tail_node_off_its_operating_point_misses(name, offset):
    values = read(LOG)
    values[name] = values["vt_v"] + offset
    assert name in " ".join(misses(values))


def test_a_missing_value_fails():
    with pytest.raises(SimulationError):
        read(LOG.replace("pm_deg = 8.306247e+01\n", ""))


def test_a_failed_measure_fails():
    with pytest.raises(SimulationError):
        read(LOG + "Error: measure  vt_end  find(FIND) : bad syntax of WHEN\n")
