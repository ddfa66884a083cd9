import numpy as np
import pytest

from model.amplifier import load_dbm
from model.twotone import output_at_imd3, two_tone

# y = a1 x + a3 x^3 on the carrier is a complex gain a1 + 3/4 a3 r^2 on the envelope
A1 = 10.0
A3 = -2.0


def cubic(a3):
    return lambda r: A1 + 0.75*a3*r**2


def closed_form(amplitude, a3):
    tone = A1*amplitude + 2.25*a3*amplitude**3
    products = 0.75*abs(a3)*amplitude**3
    return abs(tone), 20*np.log10(products/abs(tone))


@pytest.mark.parametrize("a3", [A3, -A3])
def test_cubic_against_closed_form(a3):
    amplitude = 0.5
    tone, imd3 = two_tone(cubic(a3), amplitude)
    expected_tone, expected_imd3 = closed_form(amplitude, a3)
    assert tone == pytest.approx(expected_tone, rel=1e-9)
    assert imd3 == pytest.approx(expected_imd3, abs=1e-6)


def test_sign_of_cubic_shows():
    compressed, _ = two_tone(cubic(A3), 0.5)
    expanded, _ = two_tone(cubic(-A3), 0.5)
    assert 20*np.log10(expanded/compressed) > 1.0


def test_output_at_imd3_of_cubic():
    # IMD3 = 3/4 |a3| a^2 / (a1 + 9/4 a3 a^2) = 10^(-25/20), solved for a
    ratio = 10**(-25/20)
    amplitude = np.sqrt(ratio*A1/(0.75*abs(A3) - 2.25*A3*ratio))
    expected = load_dbm(A1*amplitude + 2.25*A3*amplitude**3) + 10*np.log10(2)
    found, margin = output_at_imd3(cubic(A3), np.linspace(0.01, 1.0, 2000))
    assert found == pytest.approx(expected, abs=0.01)
    assert 0 <= margin < 0.1


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        output_at_imd3(cubic(A3), np.linspace(0.001, 0.01, 10))
