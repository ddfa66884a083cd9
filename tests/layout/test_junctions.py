import os
from pathlib import Path

import pytest

from junctions import kit_capacitance, replace_junctions
from node_caps import NetlistError

LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice")
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"

# The kit's ps2dn card: 7.8544e-5 F/m2 of area, pb 0.5348 V, mj 0.49, and 0.9858
# of that area capacitance at tt.
AREA_CAP = 7.8544e-5 * 1e-12 * 0.9858  # F per um2


def test_area_capacitance_at_zero_bias():
    (value,) = kit_capacitance([(PS2DN, 1000.0, 0.0, 0.0)], LIB)
    assert value == pytest.approx(1000 * AREA_CAP, rel=0.002)


def test_reverse_bias_lowers_capacitance():
    zero, reverse = kit_capacitance([(PS2DN, 1000.0, 0.0, 0.0), (PS2DN, 1000.0, 0.0, 1.0)], LIB)
    assert reverse == pytest.approx(zero / (1 + 1.0 / 0.5348) ** 0.49, rel=0.002)


def test_unknown_model_fails():
    with pytest.raises(NetlistError):
        kit_capacitance([("nokit_diode", 1000.0, 0.0, 0.0)], LIB)


NETLIST = """.subckt stack dnw2 n1 vss
C0 dnw2 vss 0.2p
C1 vss dnw2 50f
C2 n1 dnw2 7f
.ends
"""


def test_pair_replaced_once():
    text, magic = replace_junctions(NETLIST, {("vss", "dnw2"): 400e-15})
    assert magic[frozenset(("vss", "dnw2"))] == pytest.approx(250e-15)
    lines = text.splitlines()
    assert "C2 n1 dnw2 7f" in lines
    assert [line for line in lines if line.startswith("CJ")] == ["CJ0 dnw2 vss 4e-13"]
    assert lines[-1] == ".ends"


def test_pair_not_extracted_fails():
    with pytest.raises(NetlistError):
        replace_junctions(NETLIST, {("vss", "dnw3"): 400e-15})
