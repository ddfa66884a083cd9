import importlib.util
from pathlib import Path

import pytest

from model.simulation import SimulationError

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("held_setting", ROOT/"benches"/"held_setting.py")
held_setting = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(held_setting)

BITS_31_5 = {"code5": 0, "code4": 1, "code3": 1, "code2": 1, "code1": 1, "code0": 1, "half": 1, "quarter": 0}


def calibration_log(bits):
    return "".join(f"bit_{name} = {value}\n" for name, value in bits.items()) + "setting_lsb = 31.5\n"


# CONDITIONS

@pytest.mark.parametrize("value, ends, expected", [
    (85, (-40, 85), -40),
    (-40, (-40, 85), 85),
    (27, (-40, 85), -40),
    (3.0, (3.0, 3.6), 3.6),
    (3.6, (3.0, 3.6), 3.0),
])
def test_far_end(value, ends, expected):
    assert held_setting.far_end(value, ends) == expected


def test_cases_at_the_slow_hot_corner():
    cases = held_setting.cases(85.0, 3.0)
    assert cases == {"far_temperature": (-40.0, 3.0), "far_both": (-40.0, 3.6), "far_supply": (85.0, 3.6)}


def test_cases_at_the_fast_cold_corner():
    cases = held_setting.cases(-40.0, 3.6)
    assert cases == {"far_temperature": (85.0, 3.6), "far_both": (85.0, 3.0), "far_supply": (-40.0, 3.0)}


# BITS

def test_bits_read():
    assert held_setting.held_bits(calibration_log(BITS_31_5)) == BITS_31_5


def test_bits_missing():
    bits = dict(BITS_31_5)
    del bits["half"]
    with pytest.raises(SimulationError):
        held_setting.held_bits(calibration_log(bits))


@pytest.mark.parametrize("value", ["0.5", "2", "-1"])
def test_bit_not_a_level(value):
    log = calibration_log(BITS_31_5).replace("bit_code3 = 1", f"bit_code3 = {value}")
    with pytest.raises(SimulationError):
        held_setting.held_bits(log)


def test_bit_garbled():
    log = calibration_log(BITS_31_5).replace("bit_code3 = 1", "bit_code3 = 1,0")
    with pytest.raises(SimulationError):
        held_setting.held_bits(log)


# WORST CASE

def result(pout, vds):
    return {"pout_dbm": pout, "de_pct": 35.0, "iq_idle_ma": 9.0, "vds_peak_v": vds,
            "vgd_peak_v": 1.5, "cap_peak_v": 1.8, "settle_db": 0.001}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_summary_picks_the_worst_in_either_order(order):
    cases = {"a": result(16.1, 1.95), "b": result(15.9, 1.90)}
    worst = held_setting.summary({name: cases[name] for name in order})
    assert worst["pout_dbm"] == 15.9
    assert worst["vds_peak_v"] == 1.95


def test_summary_of_nothing():
    with pytest.raises(SimulationError):
        held_setting.summary({})
