from dataclasses import dataclass

import numpy as np

SOURCE_OHM = 50.0
LOAD_OHM = 50.0


# POWER AND AMPLITUDE

def available_dbm(amplitude):
    """Available power of a 50 ohm source whose open-circuit peak is the amplitude."""
    return 10*np.log10(np.abs(amplitude)**2/(8*SOURCE_OHM)/1e-3)


def source_amplitude(available):
    return np.sqrt(8*SOURCE_OHM*1e-3*10**(np.asarray(available)/10))


def load_dbm(amplitude):
    """Power in the 50 ohm load whose peak voltage is the amplitude."""
    return 10*np.log10(np.abs(amplitude)**2/(2*LOAD_OHM)/1e-3)


def load_amplitude(power):
    return np.sqrt(2*LOAD_OHM*1e-3*10**(np.asarray(power)/10))


# MODEL

@dataclass
class Amplifier:
    """Output of the stack at one corner as a function of drive, supply and bias.

    The transducer gain and the insertion phase are polynomials of the
    available input power around p_ref, taken at the fixed code's current
    iq_ref and the corner's supply vpa_ref. The ramp that they are fitted to
    outruns the stack's self-bias, so the settled gain and phase at p_ref are
    reached by a correction that fades towards small drive as the bias share
    grows. A supply change scales the curve along the line of unit slope, as
    the drain swing scales with vpa - v_knee, and adds a phase pushing. A bias
    change moves the small-signal gain by bias_gain_db(iq) - bias_gain_db(iq_ref),
    of which the share 1 / (1 + (a/a_bias)^2) is left at a source amplitude a.
    """

    gain_coefficients: np.ndarray      # dB, lowest order first, in (p - p_ref)/p_scale
    phase_coefficients: np.ndarray     # degrees, same variable
    p_ref: float                       # dBm available
    p_scale: float                     # dB
    p_range: tuple                     # dBm, the drive that the fit saw
    vpa_ref: float                     # V
    v_knee: float                      # V
    phase_pushing: float               # degrees per V
    iq_ref: float                      # mA
    bias_coefficients: np.ndarray      # dB, small-signal gain in ln(iq/iq_ref)
    a_bias: float                      # V, source amplitude where half the bias error is left
    settle_gain_db: float = 0.0        # settled against ramp gain at p_ref, before the fade
    settle_phase_deg: float = 0.0

    def fitted(self, available):
        """Drive as the polynomials take it, held at the edges of the fitted range.

        Below the range the stack is linear and the edge value holds. Above it
        the value is only a bound, so a caller keeps its peaks inside.
        """
        return (np.clip(available, *self.p_range) - self.p_ref)/self.p_scale

    def settling(self, available):
        return 1 - self.bias_share(np.clip(available, *self.p_range))

    def gain_db(self, available):
        return (np.polynomial.polynomial.polyval(self.fitted(available), self.gain_coefficients)
                + self.settle_gain_db*self.settling(available))

    def phase_deg(self, available):
        return (np.polynomial.polynomial.polyval(self.fitted(available), self.phase_coefficients)
                + self.settle_phase_deg*self.settling(available))

    def supply_shift_db(self, vpa):
        """Scale of the drain swing at vpa against vpa_ref, in dB."""
        return 20*np.log10((vpa - self.v_knee)/(self.vpa_ref - self.v_knee))

    def small_signal_shift_db(self, iq):
        """Small-signal gain at iq against iq_ref, from the bias sweep."""
        return (np.polynomial.polynomial.polyval(np.log(iq/self.iq_ref), self.bias_coefficients)
                - self.bias_coefficients[0])

    def bias_share(self, available):
        return 1/(1 + (source_amplitude(available)/self.a_bias)**2)

    def output(self, available, vpa=None, iq=None):
        """Output power in dBm and insertion phase in degrees."""
        available = np.asarray(available, dtype=float)
        vpa = self.vpa_ref if vpa is None else vpa
        iq = self.iq_ref if iq is None else iq

        shift = self.supply_shift_db(vpa)
        scaled = available - shift
        power = scaled + self.gain_db(scaled) + shift
        phase = self.phase_deg(scaled) + self.phase_pushing*(vpa - self.vpa_ref)

        power = power + self.small_signal_shift_db(iq)*self.bias_share(available)
        return power, phase

    def complex_gain(self, amplitude, vpa=None, iq=None):
        """Output amplitude over source amplitude as a complex number, for envelopes."""
        amplitude = np.maximum(np.abs(amplitude), 1e-12)
        power, phase = self.output(available_dbm(amplitude), vpa, iq)
        return load_amplitude(power)/amplitude*np.exp(1j*np.radians(phase))
