import numpy as np
import pytest

from meas.oxide import Device, devices, least_margin, nodes, peaks, subcircuits, worst_over, worst_oxide
from meas.wave import MeasureError

NETLIST = """
.subckt pair outp outn bias vdd vss
XM1 outp outn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 outp bias vdd vdd sg13_lv_pmos w=2u l=0.13u
+ ng=1 m=1
XR1 bias vss vss rppd w=0.5u l=10u m=1 b=0
Cwire outp vss 5f m=1
.ends
.subckt top a b vdd vss
Xleft a b inner vdd vss pair
Xright b a inner vdd vss pair
.ends
"""


def test_devices_are_named_and_wired_from_the_top():
    found = devices(subcircuits(NETLIST), "top", ["outp", "outn", "vdd", "0"], "xtop")
    assert found == [
        Device("xtop.xleft.xm1", "n", "outp", "outn", "0", "0"),
        Device("xtop.xleft.xm2", "p", "outp", "xtop.inner", "vdd", "vdd"),
        Device("xtop.xright.xm1", "n", "outn", "outp", "0", "0"),
        Device("xtop.xright.xm2", "p", "outn", "xtop.inner", "vdd", "vdd"),
    ]
    assert nodes(found) == ["v(outn)", "v(outp)", "v(vdd)", "v(xtop.inner)"]


def test_devices_refuse_a_wrong_port_count():
    with pytest.raises(MeasureError, match="ports"):
        devices(subcircuits(NETLIST), "top", ["outp", "outn", "vdd"], "xtop")


@pytest.mark.parametrize("text", [
    ".subckt pair a b c d\nXM1 a b c d sg13_lv_nmos w=1u\n",
    ".subckt pair a b c d\nXM1 a b c sg13_lv_nmos w=1u\n.ends\n",
    "XM1 a b c d sg13_lv_nmos\n.ends\n",
    ".subckt other a b c d\n.ends\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(MeasureError):
        devices(subcircuits(text), "pair", ["a", "b", "c", "d"], "x")


def sine_waves(time, **nets):
    return {"time": time, **{f"v({name})": value for name, value in nets.items()}}


def test_worst_oxide_known_answer():
    # Gate at 0 V, drain and source swinging 0.4 V about 1.25 V: gate to drain peaks at 1.65 V.
    time = np.linspace(0, 1e-9, 2001)
    swing = 0.4 * np.sin(2 * np.pi * 6e9 * time)
    switch = Device("x.msw", "n", "bp", "on", "bn", "0")
    waves = sine_waves(time, bp=1.25 + swing, bn=1.25 - swing, on=np.zeros_like(time))
    volts, name, pair = worst_oxide([switch], waves)
    assert volts == pytest.approx(1.65, abs=1e-3)
    assert name == "x.msw" and pair in ("gd", "gs")


def test_peaks_of_each_pair():
    # Off switch as above beside an on switch with its gate at 1.2 V and its ends held near 0 V.
    time = np.linspace(0, 1e-9, 2001)
    swing = 0.4 * np.sin(2 * np.pi * 6e9 * time)
    off = Device("x.off", "n", "bp", "on", "bn", "0")
    on = Device("x.on", "n", "dp", "high", "dn", "0")
    waves = sine_waves(time, bp=1.25 + swing, bn=1.25 - swing, on=np.zeros_like(time), dp=0.02 * swing,
                       dn=-0.02 * swing, high=np.full_like(time, 1.2))
    found = peaks([off, on], waves)
    assert found["gs"] == (pytest.approx(1.65, abs=1e-3), "x.off")
    assert found["gd"] == (pytest.approx(1.65, abs=1e-3), "x.off")
    assert found["ds"] == (pytest.approx(0.8, abs=1e-3), "x.off")
    assert found["gb"] == (pytest.approx(0.0), "x.off")


def test_worst_oxide_picks_the_worst_in_either_order():
    time = np.linspace(0, 1e-9, 101)
    low = Device("x.low", "n", "d1", "g1", "0", "0")
    high = Device("x.high", "n", "d2", "g2", "0", "0")
    waves = sine_waves(time, d1=np.full_like(time, 0.9), g1=np.full_like(time, 0.5),
                       d2=np.full_like(time, 1.3), g2=np.full_like(time, 0.5))
    for order in ([low, high], [high, low]):
        assert worst_oxide(order, waves) == (pytest.approx(1.3), "x.high", "ds")


def test_worst_oxide_counts_the_body_only_without_a_channel():
    # PMOS with its well on 1.2 V and gate at -0.3 V: inverted, so the 1.5 V to the body does not count.
    time = np.linspace(0, 1e-9, 11)
    pmos = Device("x.mp", "p", "d", "g", "s", "w")
    inverted = sine_waves(time, d=np.full_like(time, 0.4), g=np.full_like(time, -0.3), s=np.full_like(time, 0.6),
                          w=np.full_like(time, 1.2))
    assert worst_oxide([pmos], inverted) == (pytest.approx(0.9), "x.mp", "gs")
    # Same gate, source and drain both below it: no channel, so the gate to well counts.
    depleted = sine_waves(time, d=np.full_like(time, -0.4), g=np.full_like(time, -0.3), s=np.full_like(time, -0.4),
                          w=np.full_like(time, 1.2))
    assert worst_oxide([pmos], depleted) == (pytest.approx(1.5), "x.mp", "gb")


def test_worst_oxide_fails_on_a_missing_node():
    time = np.linspace(0, 1e-9, 11)
    device = Device("x.m", "n", "d", "g", "0", "0")
    with pytest.raises(MeasureError, match="not saved"):
        worst_oxide([device], sine_waves(time, d=np.zeros_like(time)))
    with pytest.raises(MeasureError):
        worst_oxide([], sine_waves(time, d=np.zeros_like(time)))


def test_least_margin_known_answer_from_start_on():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    vds = np.array([0.1, 0.30, 0.25, 0.40])
    vdss = np.array([0.2, 0.10, 0.15, 0.10])
    # before 1.0 the device is in triode (-0.1 V) but that point is left out
    assert least_margin(time, vds, vdss, 1.0) == pytest.approx(0.10)
    assert least_margin(time, vds, vdss, 0.0) == pytest.approx(-0.10)
    # Vds and Vdsat swapped: the sign turns
    assert least_margin(time, vdss, vds, 1.0) == pytest.approx(-0.30)


def test_least_margin_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        least_margin([0.0, 1.0], [0.3, 0.3], [0.1], 0.0)
    with pytest.raises(MeasureError):
        least_margin([0.0, 1.0], [0.3, float("nan")], [0.1, 0.1], 0.0)
    with pytest.raises(MeasureError):
        least_margin([0.0, 1.0], [0.3, 0.3], [0.1, 0.1], 2.0)


def test_worst_over_picks_the_worst_in_either_order():
    low = ({"gs": (1.1, "ma"), "gd": (1.3, "mb"), "ds": (0.9, "mc"), "gb": (0.5, "md")}, 0.08)
    high = ({"gs": (1.2, "me"), "gd": (1.0, "mf"), "ds": (1.0, "mg"), "gb": (0.4, "mh")}, 0.02)
    for stresses in ({"a": low, "b": high}, {"b": high, "a": low}):
        worst, least = worst_over(stresses)
        assert worst["gs"] == (1.2, "me", "b")
        assert worst["gd"] == (1.3, "mb", "a")
        assert worst["ds"] == (1.0, "mg", "b")
        assert worst["gb"] == (0.5, "md", "a")
        assert least == (0.02, "b")


def test_worst_over_fails_on_no_runs_or_a_missing_pair():
    with pytest.raises(MeasureError):
        worst_over({})
    with pytest.raises(MeasureError):
        worst_over({"a": ({"gs": (1.0, "m")}, 0.1)})
