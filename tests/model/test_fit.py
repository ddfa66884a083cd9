import numpy as np
import pytest

from model.amplifier import available_dbm, load_dbm, source_amplitude
from model.fit import FitError, fit_polynomial, phasor, ramp_points


def test_polynomial_recovered():
    x = np.linspace(-1.5, 1.0, 40)
    known = [2.0, -0.5, 0.0, 0.25]
    coefficients = fit_polynomial(x, np.polynomial.polynomial.polyval(x, known), 3)
    assert coefficients == pytest.approx(known, abs=1e-9)


def test_polynomial_needs_points():
    with pytest.raises(FitError):
        fit_polynomial([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 3)


def test_source_and_load_power():
    # 1.262 V open-circuit peak behind 50 ohm is 6 dBm available; 1 V peak in 50 ohm is 10 dBm
    assert available_dbm(1.262) == pytest.approx(6.0, abs=0.01)
    assert load_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert source_amplitude(6.0) == pytest.approx(1.262, abs=0.001)


def test_phasor_amplitude_and_phase():
    frequency = 2.45e9
    time = np.linspace(0, 10/frequency, 4001)
    signal = 1.5*np.cos(2*np.pi*frequency*time + 0.3)
    value = phasor(time, signal, frequency, 0, 10/frequency)
    assert abs(value) == pytest.approx(1.5, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.3, abs=1e-4)


def test_ramp_points_gain_and_phase():
    # an output 4 times the drive and 20 degrees ahead, under a rising envelope
    frequency = 2.45e9
    time = np.linspace(0, 100/frequency, 200001)
    envelope = 0.1*(1 + time*frequency/50)
    source = envelope*np.sin(2*np.pi*frequency*time)
    load = 4*envelope*np.sin(2*np.pi*frequency*time + np.radians(20))
    drive, power, phase = ramp_points(time, source, load, frequency, 0, 100/frequency)
    assert len(drive) == 10
    assert np.all(np.diff(drive) > 0)
    # transducer gain 4 |v_load/v_gen|^2 with a 50 ohm load and source
    assert power - drive == pytest.approx(np.full(10, 10*np.log10(4*16)), abs=0.01)
    assert phase == pytest.approx(np.full(10, 20.0), abs=0.05)
