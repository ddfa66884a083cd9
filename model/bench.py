import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from .amplifier import source_amplitude
from .fit import FitError, fit_amplifier, ramp_points, transfer
from .simulation import SimulationError, bias_points, figure, prepare, run_all, waveforms
from .twotone import output_at_imd3

FREQUENCY = 2.45e9
DRIVE_DBM = 6.0                  # every RF row's available input power
IQ_MA = 10.0                     # the specified quiescent current
CODE_REF = 32                    # fixed code of the ramp, half cell on
CODE_LOW = 24                    # code of the step

# RAMP TIMING
# As in model/decks/ramp.sp: the rising ramp, the held drive before the code
# step at 550 ns, the lower code before 650 ns and the lower supply after.
RAMP = (20e-9, 440e-9)
WINDOW = 20/FREQUENCY
HELD = (550e-9 - WINDOW, 550e-9)
CODE_STEP = (554e-9, 650e-9)
SUPPLY_STEP = (800e-9 - WINDOW, 800e-9)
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

    time, (source, load) = waveforms(Path(folder, "ramp.txt"), ["v(gen)", "v(load)"])
    ramp = ramp_points(time, source, load, FREQUENCY, *RAMP)
    held = transfer(time, source, load, FREQUENCY, *HELD)
    edges = np.arange(CODE_STEP[0], CODE_STEP[1] - WINDOW/2 + 1e-15, WINDOW/2)
    code_step = (edges, [transfer(time, source, load, FREQUENCY, edge, edge + WINDOW/2)[1] for edge in edges])
    supply_step = transfer(time, source, load, FREQUENCY, *SUPPLY_STEP)
    _, iq, gain_ss = bias_points(bias_log)

    model = fit_amplifier(ramp, held, code_step, supply_step, (iq, gain_ss), dict(SETTINGS, vpa_ref=vpa))
    macro = {name: figure(macro_log, name) for name in ("pout_dbm", "code")}
    points = {"ramp": [column.tolist() for column in ramp], "held": list(held),
              "code_step": [list(edges), list(code_step[1])], "supply_step": list(supply_step),
              "iq_ma": iq.tolist(), "gain_ss_db": gain_ss.tolist()}
    return model, macro, points


def main():
    try:
        root = Path.cwd()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vpa = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: the corner is not given ({error})", file=sys.stderr)
        return 2

    try:
        model, macro, points = corner_model(folder, root, header, netlist, vpa)
        modelled, _ = model.output(DRIVE_DBM, vpa, IQ_MA)
        # Both tones together peak at twice one tone's amplitude, which must
        # stay within the drive that the ramp covered.
        tone_amplitudes = np.geomspace(0.01, source_amplitude(model.p_range[1])/2, 200)
        pout_imd3 = output_at_imd3(model.complex_gain, tone_amplitudes)
    except (SimulationError, FitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    parameters = {name: np.asarray(value).tolist() for name, value in vars(model).items()}
    Path(folder, "model.json").write_text(json.dumps({"parameters": parameters, "points": points}, indent=1))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"pout_model_dbm = {float(modelled):.4f}")
    print(f"pout_macro_dbm = {macro['pout_dbm']:.4f}")
    print(f"macro_code = {macro['code']:.0f}")
    print(f"iq_fixed_code_ma = {model.iq_ref:.4f}")
    print(f"v_knee_v = {model.v_knee:.4f}")
    print(f"phase_pushing_deg_per_v = {model.phase_pushing:.4f}")
    print(f"error_db = {abs(float(modelled) - macro['pout_dbm']):.4f}")
    print(f"pout_imd3_dbm = {pout_imd3:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
