import json
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from model.amplifier import Amplifier

FIGURE = {"figsize": (5.0, 3.2), "dpi": 110}
USAGE = "usage: PYTHONPATH=. python3 doc/plots.py RUN_FOLDER IMAGE_FOLDER, RUN_FOLDER from signoff run signoff/napstak.toml"


def figures(run_folder, bench, case):
    log = Path(run_folder, "spec", bench, case, "run.log")
    if not log.is_file():
        sys.exit(f"plots: {log} is missing")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def need(values, name, where):
    if name not in values:
        sys.exit(f"plots: {where} holds no {name}")
    return values[name]


# OUTPUT AGAINST FREQUENCY

def frequency_plot(run_folder, images):
    cases = [("tt_fin_2200000000.0", 2.2), ("tt", 2.45), ("tt_fin_2700000000.0", 2.7)]
    rows = [figures(run_folder, "pa", case) for case, _ in cases]
    frequency = [value for _, value in cases]
    power = [need(row, "pout_dbm", "pa") for row in rows]
    efficiency = [need(row, "de_pct", "pa") for row in rows]

    fig, left = plt.subplots(**FIGURE)
    left.plot(frequency, power, "o-", color="tab:blue")
    left.set_xlabel("Frequency (GHz)")
    left.set_ylabel("Output power (dBm)", color="tab:blue")
    left.axhline(16, color="tab:blue", linestyle=":", linewidth=0.8)
    right = left.twinx()
    right.plot(frequency, efficiency, "s--", color="tab:red")
    right.set_ylabel("Drain efficiency (%)", color="tab:red")
    left.set_title("pa at tt, 6 dBm available, extracted core", fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(images, "pout_frequency.png"))
    plt.close(fig)


# AM-AM AND AM-PM

def model_plot(run_folder, images):
    path = Path(run_folder, "spec", "model", "tt", "model.json")
    if not path.is_file():
        sys.exit(f"plots: {path} is missing")
    saved = json.loads(path.read_text())
    parameters = {name: np.asarray(value) if isinstance(value, list) else value
                  for name, value in saved["parameters"].items()}
    parameters["p_range"] = tuple(parameters["p_range"])
    model = Amplifier(**parameters)
    drive, power, phase = (np.asarray(column) for column in saved["points"]["ramp"])
    macro = figures(run_folder, "pa", "tt")

    available = np.linspace(*model.p_range, 200)
    modelled, insertion = model.output(available)
    at_10ma, _ = model.output(available, iq=10.0)

    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 4.6), dpi=110)
    upper.plot(drive[::3], power[::3], ".", color="gray", label="ramp, code 32")
    upper.plot(available, modelled, "-", color="tab:blue", label=f"model, {model.iq_ref:.1f} mA")
    upper.plot(available, at_10ma, "--", color="tab:green", label="model, 10 mA")
    upper.plot([6.0], [need(macro, "pout_dbm", "pa")], "k*", markersize=9, label="macro, calibrated")
    upper.set_ylabel("Output power (dBm)")
    upper.legend(fontsize=7)
    lower.plot(drive[::3], phase[::3], ".", color="gray")
    lower.plot(available, insertion, "-", color="tab:blue")
    lower.set_ylabel("Insertion phase (deg)")
    lower.set_xlabel("Available input power (dBm)")
    upper.set_title("AM-AM and AM-PM at tt, 2.45 GHz", fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(images, "am_am_pm.png"))
    plt.close(fig)


# DEVICE STRESS AT FF_COLD

def stress_plot(run_folder, images):
    values = figures(run_folder, "pa", "ff_cold")
    devices = np.arange(1, 5)
    vds = [need(values, f"vds{device}_peak_v", "pa at ff_cold") for device in devices]
    vgd = [need(values, f"vgd{device}_peak_v", "pa at ff_cold") for device in devices]

    fig, axis = plt.subplots(**FIGURE)
    axis.bar(devices - 0.2, vds, 0.4, label="Vds peak")
    axis.bar(devices + 0.2, vgd, 0.4, label="|Vgd| peak")
    axis.axhline(2.0, color="k", linestyle=":", linewidth=0.8)
    axis.set_xticks(devices, [f"M{device}" for device in devices])
    axis.set_ylabel("Peak voltage (V)")
    axis.set_ylim(0, 2.2)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("Device stress at ff_cold, extracted core", fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(images, "stress_ff_cold.png"))
    plt.close(fig)


# CALIBRATION TRACE

def calibration_plot(run_folder, images):
    values = figures(run_folder, "cal", "tt")
    codes = [need(values, f"trace{edge}_code", "cal at tt") for edge in range(1, 38)]
    edges = 4.125 + 0.25 * np.arange(37)
    final = need(values, "code_lsb", "cal at tt")

    fig, axis = plt.subplots(**FIGURE)
    axis.step(edges, codes, where="post", color="tab:blue", label="code during the searches")
    axis.plot(edges, codes, "o", color="tab:blue", markersize=3)
    axis.axhline(final, color="tab:orange", linestyle="--", linewidth=0.8,
                 label="applied, with the half and quarter cells")
    axis.set_xlabel("Falling clock edge (us)")
    axis.set_ylabel("DAC code (LSB)")
    axis.set_ylim(0, 63)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(f"Six searches at tt: {final:.2f} LSB applied, "
                   f"{need(values, 'iq_ma', 'cal at tt'):.2f} mA after calibration", fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(images, "calibration_trace.png"))
    plt.close(fig)


def main():
    matplotlib.use("Agg")
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    run_folder, images = Path(sys.argv[1]), Path(sys.argv[2])
    images.mkdir(parents=True, exist_ok=True)
    frequency_plot(run_folder, images)
    model_plot(run_folder, images)
    stress_plot(run_folder, images)
    calibration_plot(run_folder, images)


if __name__ == "__main__":
    main()
