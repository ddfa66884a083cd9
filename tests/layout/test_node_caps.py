import pytest

from node_caps import NetlistError, compare, farads, main, node_caps

CASES = "tests/cases"


def test_units():
    assert farads("20f") == pytest.approx(20e-15)
    assert farads("0.26216p") == pytest.approx(262.16e-15)
    assert farads("1.2e-14") == pytest.approx(12e-15)
    assert farads("7.5aF") == pytest.approx(7.5e-18)


def test_known_totals():
    caps = node_caps(f"{CASES}/caps_ours.spice")
    assert caps["out"] == pytest.approx(23.1e-15)
    assert caps["g1"] == pytest.approx(21.5e-15)
    assert caps["vss"] == pytest.approx(4.5e-15)


def test_same_capacitance_passes(capsys):
    assert main([f"{CASES}/caps_ours.spice", f"{CASES}/caps_reference.spice"]) == 0
    assert "every named node within 5 %" in capsys.readouterr().out


@pytest.mark.parametrize("factor, fails", [(2.0, True), (0.5, True), (1.06, True), (1.04, False), (0.96, False)])
def test_one_node_off(factor, fails):
    ours = {"out": 23.1e-15 * factor, "g1": 21.5e-15, "vss": 4.5e-15}
    reference = {"out": 23.1e-15, "g1": 21.5e-15, "vss": 4.5e-15}
    _, failed = compare(ours, reference, 0.05)
    assert (failed == ["out"]) is fails
    # either side may hold the larger value
    _, failed = compare(reference, ours, 0.05)
    assert (failed == ["out"]) is fails


def test_unnamed_nets_left_out():
    rows, failed = compare({"out": 1e-15, "m3_100_200#": 5e-15}, {"out": 1e-15, "net_n1_2_m3": 1e-15}, 0.05)
    assert [row[0] for row in rows] == ["out"] and not failed


def test_node_missing_fails():
    _, failed = compare({"out": 1e-15}, {"out": 1e-15, "g4": 2e-15}, 0.05)
    assert failed == ["g4"]


@pytest.mark.parametrize("text", [
    ".subckt a x y\nC0 x y\n.ends\n",             # no value
    ".subckt a x y\nC0 x y 2,5f\n.ends\n",        # garbled value
    ".subckt a x y\nR0 x y 5\n.ends\n",           # no capacitor at all
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(NetlistError):
        node_caps(path)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), f"{CASES}/caps_reference.spice"]) == 1
