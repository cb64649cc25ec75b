from pathlib import Path

import pytest

from layout.pex import NetlistError, convert, drop_floating, lump, main, number, read, write

SAMPLE = Path(__file__).parent / "cases" / "pex_sample.spice"


def sample():
    return convert(SAMPLE.read_text(), 1e-15)


def device(netlist, name):
    return next(one for one in netlist.devices if one.name == name)


def capacitance(netlist, a, b):
    return netlist.capacitors.get(frozenset((a, b)), 0.0)


def test_two_slices_of_two_fingers_become_one_device_of_two_fingers_twice():
    switch = device(sample(), "X0")
    assert (switch.values["ng"], switch.values["m"]) == ("2", "2")
    assert number(switch.values["w"]) == pytest.approx(18.6e-6)
    # bp holds the slice's two ends, bn its shared middle
    assert switch.nodes[0] == "bp"
    assert number(switch.values["ad"]) == pytest.approx(6.324e-12)
    assert number(switch.values["as"]) == pytest.approx(3.534e-12)
    assert number(switch.values["pd"]) == pytest.approx(38.56e-6)


def test_varactor_fingers_on_one_net_become_one_device():
    varactor = device(sample(), "X4")
    assert (varactor.values["ng"], varactor.values["m"], varactor.values["rfmode"]) == ("4", "1", "1")
    assert number(varactor.values["w"]) == pytest.approx(8e-6)
    total = number(varactor.values["as"]) + number(varactor.values["ad"])
    assert total == pytest.approx((6.25 + 0.68 + 3 * 0.38) * 1e-12)
    assert not any(one.name in ("X5", "X6", "X7") for one in sample().devices)


def test_series_pieces_stay_apart():
    netlist = sample()
    resistors = sorted(number(one.values["l"]) for one in netlist.devices if one.model == "rppd")
    assert resistors == [pytest.approx(16e-6)] * 3 + [pytest.approx(20e-6)]
    assert capacitance(netlist, "joint_a", "vss") == pytest.approx(0.4e-15)


def test_floating_piece_is_joined_in_series_between_its_neighbours():
    capacitors = {frozenset(("piece", "vss")): 3e-15, frozenset(("piece", "bp")): 1e-15, frozenset(("bp", "vss")): 5e-15}
    found = drop_floating([], capacitors, ["bp", "vss"])
    assert found == {frozenset(("bp", "vss")): pytest.approx(5e-15 + 0.75e-15)}


def test_small_couplings_go_to_ground_at_both_ends_and_keep_each_net_total():
    capacitors = {frozenset(("a", "b")): 0.4e-15, frozenset(("b", "c")): 2e-15, frozenset(("a", "vss")): 1e-15,
                  frozenset(("outp", "a")): 0.1e-15}
    found = lump(capacitors, 1e-15)
    assert found[frozenset(("a", "vss"))] == pytest.approx(1.4e-15)
    assert found[frozenset(("b", "vss"))] == pytest.approx(0.4e-15)
    assert found[frozenset(("b", "c"))] == pytest.approx(2e-15)
    assert found[frozenset(("outp", "a"))] == pytest.approx(0.1e-15)
    assert frozenset(("a", "b")) not in found

    def on(net, table):
        return sum(value for pair, value in table.items() if net in pair)

    for net in "abc":
        assert on(net, found) == pytest.approx(on(net, capacitors))


def test_pair_totals_are_lumped_not_each_capacitor():
    netlist = sample()
    # 2.9 and 0.1 fF between bp and bn make one coupling of 3 fF, kept; ctl to bias is 0.5 fF in two, lumped
    assert capacitance(netlist, "bp", "bn") == pytest.approx(3e-15)
    assert capacitance(netlist, "ctl", "bias") == 0
    assert capacitance(netlist, "outp", "ctl") == pytest.approx(0.05e-15)


def test_written_netlist_reads_back_with_the_same_devices_and_capacitance():
    netlist = sample()
    again = read(write(netlist, SAMPLE))
    assert len(again.devices) == len(netlist.devices) == 9
    assert sum(again.capacitors.values()) == pytest.approx(sum(netlist.capacitors.values()))
    assert again.ports == ["outp", "outn", "ctl", "bias", "on", "vss"]


@pytest.mark.parametrize("text", [
    ".subckt broken a b\nX0 a b vss rppd l=2u w=0.5u\n",
    ".subckt broken a b\nL1 a b 1n\n.ends\n",
    ".subckt broken a b\nCw0 a b 1q\n.ends\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        convert(text)


def test_missing_input_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_couplings_to_every_net_with_the_tank_swing_are_kept_whatever_their_size():
    # gp0 to ctl1 at 0.62 fF and gn0 to ctl1 at 1.32 fF both stay; bp3 and bn3 to vss stay as they are; mux1 to
    # ctl1 at 0.4 fF goes to ground at both ends
    capacitors = {frozenset(("gp0", "ctl1")): 0.62e-15, frozenset(("gn0", "ctl1")): 1.32e-15,
                  frozenset(("bp3", "off3")): 0.3e-15, frozenset(("bn12", "on3")): 0.2e-15,
                  frozenset(("mux1", "ctl1")): 0.4e-15}
    found = lump(capacitors, 1e-15)
    for pair in list(capacitors)[:4]:
        assert found[pair] == pytest.approx(capacitors[pair])
    assert frozenset(("mux1", "ctl1")) not in found
    assert found[frozenset(("mux1", "vss"))] == pytest.approx(0.4e-15)
    assert found[frozenset(("ctl1", "vss"))] == pytest.approx(0.4e-15)
    # a name that only starts like a swing net is not one
    assert frozenset(("gpx", "ctl1")) not in lump({frozenset(("gpx", "ctl1")): 0.5e-15}, 1e-15)
