import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from .amplifier import source_amplitude
from .fit import FitError, fit_amplifier, ramp_points, transfer
from .simulation import SimulationError, bias_points, corner_from, figure, prepare, run_all, waveforms
from .twotone import output_at_imd3

FREQUENCY = 2.45e9
DRIVE_DBM = 6.0                  # every RF row's available input power
IQ_MA = 10.0                     # the specified quiescent current
CODE_REF = 32                    # fixed code of the ramp, half cell on
CODE_LOW = 24                    # code of the step

# RAMP TIMING
# As in model/decks/ramp.sp: the rising ramp, then at 6 dBm the held drive
# from 450 ns, the lower code from 550 ns and the lower supply from 650 ns,
# each read after a 4 ns edge in windows of 10 periods.
RAMP = (20e-9, 440e-9)
WINDOW = 10/FREQUENCY
STEPS = {"held": (454e-9, 550e-9), "code": (554e-9, 650e-9), "supply": (654e-9, 800e-9)}
VPA_STEP = -0.3

SETTINGS = {
    "p_ref": DRIVE_DBM, "p_scale": 10.0, "gain_degree": 6, "phase_degree": 4, "bias_degree": 2,
    "vpa_step": VPA_STEP, "code_ref": CODE_REF, "code_low": CODE_LOW,
}


def corner_model(folder, root, header, netlist, vpa):
    """Runs the block decks and the macro's pa deck; returns the model, the macro's figures and the points."""
    decks = [
        (prepare("model/decks/ramp.sp", root, header, netlist, folder), "ramp_points"),
        (prepare("model/decks/bias.sp", root, header, netlist, folder), "bias_points_done"),
        (prepare("benches/pa.sp", root, header, netlist, folder), "code"),
    ]
    _, bias_log, macro_log = run_all(decks, folder)
    return analyse(folder, bias_log, macro_log, vpa)


def analyse(folder, bias_log, macro_log, vpa):
    """Model, macro figures and fitted points from the runs' outputs in a folder."""
    time, (source, load) = waveforms(Path(folder, "ramp.txt"), ["v(gen)", "v(load)"])
    ramp = ramp_points(time, source, load, FREQUENCY, *RAMP)
    steps = {}
    for name, (start, stop) in STEPS.items():
        edges = np.arange(start, stop - WINDOW + 1e-15, WINDOW)
        columns = zip(*(transfer(time, source, load, FREQUENCY, edge, edge + WINDOW) for edge in edges))
        steps[name] = (edges - start, *(np.array(column) for column in columns))
    _, iq, gain_ss = bias_points(bias_log)

    model, settled_points = fit_amplifier(ramp, steps, (iq, gain_ss), dict(SETTINGS, vpa_ref=vpa))
    macro = {name: figure(macro_log, name) for name in ("pout_dbm", "code")}
    points = {"ramp": [column.tolist() for column in ramp], "settled": settled_points,
              "iq_ma": iq.tolist(), "gain_ss_db": gain_ss.tolist()}
    return model, macro, points


def main():
    try:
        root, folder, header, netlist, vpa, _ = corner_from(os.environ)
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    try:
        model, macro, points = corner_model(folder, root, header, netlist, vpa)
    except (SimulationError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    modelled, _ = model.output(DRIVE_DBM, vpa, IQ_MA)
    # The sweep holds each code with the half cell on; the macro's setting
    # may also carry the quarter cell, so its current is interpolated.
    sweep_codes = np.arange(len(points["iq_ma"])) + 0.5
    iq_macro = float(np.interp(macro["code"], sweep_codes, points["iq_ma"]))

    parameters = {name: np.asarray(value).tolist() for name, value in vars(model).items()}
    Path(folder, "model.json").write_text(json.dumps({"parameters": parameters, "points": points}, indent=1))

    print(f"pout_model_dbm = {float(modelled):.4f}")
    print(f"pout_macro_dbm = {macro['pout_dbm']:.4f}")
    print(f"macro_code_lsb = {macro['code']:.2f}")
    print(f"iq_macro_code_ma = {iq_macro:.4f}")
    print(f"iq_fixed_code_ma = {model.iq_ref:.4f}")
    print(f"ramp_lag_db = {model.settle_gain_db:.4f}")
    print(f"v_knee_v = {model.v_knee:.4f}")
    print(f"phase_pushing_deg_per_v = {model.phase_pushing:.4f}")
    print(f"error_db = {abs(float(modelled) - macro['pout_dbm']):.4f}")

    # TWO TONES
    # Both tones together peak at twice one tone's amplitude, which must stay
    # within the drive that the ramp covered. The stretch figure is left out,
    # not the bench failed, when IMD3 never reaches the limit there.
    tone_amplitudes = np.geomspace(0.01, source_amplitude(model.p_range[1])/2, 400)
    try:
        pout_imd3, margin = output_at_imd3(model.complex_gain, tone_amplitudes)
        print(f"pout_imd3_dbm = {pout_imd3:.4f}")
        print(f"imd3_margin_db = {margin:.4f}")
    except ValueError as error:
        print(f"model: no two-tone figure, {error}", file=sys.stderr)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
