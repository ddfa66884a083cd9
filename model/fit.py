import numpy as np
from scipy.optimize import brentq, curve_fit

from .amplifier import Amplifier, available_dbm, load_dbm, source_amplitude


class FitError(RuntimeError):
    """Block runs that give no sound parameter."""


def fit_polynomial(x, y, degree):
    """Least-squares polynomial, lowest order first."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size <= degree:
        raise FitError(f"{x.size} points can't fix a polynomial of degree {degree}")
    return np.polynomial.polynomial.polyfit(x, y, degree)


# WINDOWS OF THE TRANSIENT

def phasor(time, signal, frequency, start, stop):
    """Complex amplitude of the carrier in a window, by correlation."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise FitError(f"only {np.count_nonzero(inside)} points between {start:.3e} and {stop:.3e} s")
    t = time[inside]
    product = signal[inside]*np.exp(-2j*np.pi*frequency*t)
    return 2*np.trapezoid(product, t)/(t[-1] - t[0])


def transfer(time, source, load, frequency, start, stop):
    """Available input power, output power and insertion phase in one window."""
    drive = phasor(time, source, frequency, start, stop)
    output = phasor(time, load, frequency, start, stop)
    return available_dbm(drive), load_dbm(output), np.degrees(np.angle(output/drive))


def ramp_points(time, source, load, frequency, start, stop, periods=10):
    """Drive, output and phase in consecutive windows of whole periods."""
    width = periods/frequency
    edges = np.arange(start, stop - width + 1e-15, width)
    rows = [transfer(time, source, load, frequency, edge, edge + width) for edge in edges]
    drive, power, phase = (np.array(column) for column in zip(*rows))
    return drive, power, np.degrees(np.unwrap(np.radians(phase)))


def settled(times, values):
    """Final value of a step response with one time constant.

    The bottom gate follows a code step through the DAC's output resistance
    with a time constant near 80 ns, and the stack's self-bias follows a drive
    or supply step about as slowly, both longer than the run can wait.
    """
    times = np.asarray(times) - times[0]
    values = np.asarray(values)

    def response(t, final, initial, tau):
        return final + (initial - final)*np.exp(-t/tau)

    span = times[-1]
    guess = (values[-1], values[0], span/3)
    bounds = ([-np.inf, -np.inf, span/50], [np.inf, np.inf, 2*span])
    try:
        (final, _, _), _ = curve_fit(response, times, values, p0=guess, bounds=bounds, maxfev=5000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the step response fits no single time constant: {error}") from error
    return final


# PARAMETERS

def fit_amplifier(ramp, steps, bias, settings):
    """Amplifier from the ramp, the held drive, the two steps and the bias sweep.

    ramp: drive, output power and phase of the rising ramp.
    steps: for "held", "code" and "supply", the times, drive, output power and
    phase of the windows at 6 dBm before the code step, at the lower code and
    at the lower supply. Each settles with one time constant.
    bias: stack current in mA and small-signal gain in dB over the codes.
    settings: p_ref, p_scale, gain_degree, phase_degree, bias_degree, vpa_ref,
    vpa_step, code_ref, code_low.
    """
    drive, power, phase = ramp
    p_ref = settings["p_ref"]
    p_scale = settings["p_scale"]
    x = (drive - p_ref)/p_scale
    gain = fit_polynomial(x, power - drive, settings["gain_degree"])
    insertion = fit_polynomial(x, phase, settings["phase_degree"])

    # BIAS SWEEP
    # Codes whose current lies within a factor of two of the reference set the
    # small-signal law, since the bottom codes sit below threshold.
    iq, gain_ss = bias
    iq_ref = iq[settings["code_ref"]]
    near = (iq > iq_ref/2) & (iq < 2*iq_ref)
    bias_coefficients = fit_polynomial(np.log(iq[near]/iq_ref), gain_ss[near], settings["bias_degree"])

    model = Amplifier(
        gain_coefficients=gain, phase_coefficients=insertion, p_ref=p_ref, p_scale=p_scale,
        p_range=(float(drive.min()), float(drive.max())), vpa_ref=settings["vpa_ref"],
        v_knee=0.0, phase_pushing=0.0, iq_ref=float(iq_ref),
        bias_coefficients=bias_coefficients, a_bias=np.inf,
    )

    # SETTLED POINTS
    # The held drive follows a small fall from 8 dBm and drifts by hundredths
    # of a dB, too little to fit a time constant to, so its last two windows
    # stand for it. The steps settle along one time constant each.
    settled_points = {}
    for name, (times, step_drive, step_power, step_phase) in steps.items():
        if np.ptp(step_drive) > 0.05:
            raise FitError(f"the drive moved by {np.ptp(step_drive):.3f} dB in the {name} windows")
        if name == "held":
            settled_points[name] = (float(np.mean(step_drive)), float(np.mean(step_power[-2:])),
                                    float(np.mean(step_phase[-2:])))
        else:
            settled_points[name] = (float(np.mean(step_drive)), settled(times, step_power),
                                    settled(times, step_phase))
    held_drive, held_power, held_phase = settled_points["held"]

    # BIAS SHARE AT DRIVE
    _, low_power, _ = settled_points["code"]
    small_signal = model.small_signal_shift_db(iq[settings["code_low"]])
    share = (low_power - held_power)/small_signal
    if not 0 < share < 1:
        raise FitError(f"the code step moved the output by {low_power - held_power:.3f} dB "
                       f"against {small_signal:.3f} dB of small-signal gain")
    model.a_bias = float(source_amplitude(held_drive)/np.sqrt(1/share - 1))

    # SETTLED GAIN AT DRIVE
    ramp_power, ramp_phase = model.output(held_drive)
    fade = model.settling(held_drive)
    model.settle_gain_db = float((held_power - ramp_power)/fade)
    model.settle_phase_deg = float((held_phase - ramp_phase)/fade)

    # SUPPLY PUSHING
    # The shift along the unit slope that gives the measured step sets the knee.
    supply_drive, supply_power, supply_phase = settled_points["supply"]
    base_power, base_phase = model.output(supply_drive)
    target = supply_power - held_power

    def missing(shift):
        scaled = supply_drive - shift
        return scaled + model.gain_db(scaled) + shift - base_power - target

    try:
        shift = brentq(missing, -6, 6)
    except ValueError as error:
        raise FitError(f"no supply shift within 6 dB gives the step of {target:.3f} dB") from error
    ratio = 10**(shift/20)
    vpa_low = settings["vpa_ref"] + settings["vpa_step"]
    model.v_knee = float((vpa_low - ratio*settings["vpa_ref"])/(1 - ratio))
    if not model.v_knee < min(vpa_low, settings["vpa_ref"]):
        raise FitError(f"the knee {model.v_knee:.3f} V lies above the supply")
    moved = model.phase_deg(supply_drive - shift) - base_phase
    model.phase_pushing = float((supply_phase - held_phase - moved)/settings["vpa_step"])
    return model, settled_points
