import numpy as np

from .amplifier import load_dbm

SAMPLES = 256


def two_tone(gain, amplitude):
    """Fundamental and third-order products of two equal tones.

    gain(r) is the complex output over input amplitude at envelope r. The
    envelope 2 a cos(pi df t) is sampled over one beat, where each tone falls
    in bin 1 and the third-order products in bin 3. Returns the output
    amplitude of one tone and the IMD3 in dBc.

    The envelope is real and even in time, so both sides of the spectrum are
    equal and bin 3 stands for both.
    """
    phase = 2*np.pi*np.arange(SAMPLES)/SAMPLES
    envelope = 2*amplitude*np.cos(phase)
    output = gain(np.abs(envelope))*envelope
    spectrum = np.fft.fft(output)/SAMPLES
    tone = np.abs(spectrum[1])
    products = np.abs(spectrum[3])
    return tone, 20*np.log10(products/tone)


def output_at_imd3(gain, amplitudes, limit_dbc=-25.0):
    """Total output of both tones where IMD3 first rises through the limit.

    The amplitudes of one tone are stepped upwards; the crossing is
    interpolated in dB between the two steps around it. Also returns how far
    below the limit the highest IMD3 under the crossing stays, since a hump of
    the gain's expansion can come near the limit at a lower drive.
    """
    amplitudes = np.sort(np.asarray(amplitudes, dtype=float))
    results = [two_tone(gain, amplitude) for amplitude in amplitudes]
    tones = np.array([tone for tone, _ in results])
    imd3 = np.array([level for _, level in results])
    if imd3[0] > limit_dbc:
        raise ValueError(f"IMD3 is {imd3[0]:.1f} dBc already at the lowest drive")
    above = np.nonzero(imd3 > limit_dbc)[0]
    if above.size == 0:
        raise ValueError(f"IMD3 stays below {limit_dbc} dBc up to the highest drive the model holds")
    upper = above[0]
    lower = upper - 1
    weight = (limit_dbc - imd3[lower])/(imd3[upper] - imd3[lower])
    tone_dbm = load_dbm(tones[lower]) + weight*(load_dbm(tones[upper]) - load_dbm(tones[lower]))
    margin = limit_dbc - imd3[:upper].max()
    return tone_dbm + 10*np.log10(2), margin
