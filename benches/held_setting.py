"""RF on a setting calibrated at the far end of the temperature or pad supply range, held while the die moves."""
import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

from model.simulation import SimulationError, corner_from, figure, figures, prepare, run  # noqa: E402

TEMPERATURES = (-40.0, 85.0)     # the specification's range, C
PAD_SUPPLIES = (3.0, 3.6)        # V
BITS = ("code5", "code4", "code3", "code2", "code1", "code0", "half", "quarter")
STEP = "2p"                      # halving it moves the output by less than 0.01 dB at ss_hot
DRIVE = "400n"
WORKERS = 2                      # ngspice runs side by side, one thread each


def far_end(value, ends):
    """The end of a range farther from a value."""
    low, high = ends
    return high if abs(value - low) <= abs(value - high) else low


def cases(temperature, pad_supply):
    """Calibration conditions: the far temperature at the corner's pad supply and at the far one, and the far pad supply alone."""
    cal_temperature = far_end(temperature, TEMPERATURES)
    cal_supply = far_end(pad_supply, PAD_SUPPLIES)
    return {
        "far_temperature": (cal_temperature, pad_supply),
        "far_both": (cal_temperature, cal_supply),
        "far_supply": (temperature, cal_supply),
    }


def held_bits(log):
    """The calibration's final bits as 0 or 1, from its log."""
    values = figures(log)
    bits = {}
    for name in BITS:
        key = f"bit_{name}"
        if key not in values:
            raise SimulationError(f"the calibration log holds no {key}")
        if values[key] not in (0.0, 1.0):
            raise SimulationError(f"{key} is {values[key]}, not 0 or 1")
        bits[name] = int(values[key])
    return bits


def run_case(name, calibration, root, header, netlist, folder):
    """Calibrates at one condition, then runs the drive at the corner on the held bits."""
    case_folder = Path(folder, name)
    case_folder.mkdir(parents=True, exist_ok=True)
    cal_temperature, cal_supply = calibration
    Path(case_folder, "conditions.spice").write_text(
        f".param cal_temp={cal_temperature} cal_vpa={cal_supply}\n")
    cal_log = run(prepare("benches/held_cal.sp", root, header, netlist, case_folder), case_folder, "setting_lsb")
    bits = held_bits(cal_log)

    lines = [f".param held_{bit}={value}" for bit, value in bits.items()]
    lines.append(f".param held_step={STEP} drive={DRIVE}")
    Path(case_folder, "conditions.spice").write_text("\n".join(lines) + "\n")
    pa_log = run(prepare("benches/held_pa.sp", root, header, netlist, case_folder), case_folder, "iq_idle_ma")

    result = {name_: figure(pa_log, name_) for name_ in
              ("pout_dbm", "de_pct", "vds_peak_v", "vgd_peak_v", "cap_peak_v", "settle_db", "iq_idle_ma")}
    result["setting_lsb"] = figure(cal_log, "setting_lsb")
    result["cal_iq_ma"] = figure(cal_log, "cal_iq_ma")
    return result


def summary(results):
    """Worst figures over the cases: least output and efficiency, highest stress and settling."""
    if not results:
        raise SimulationError("no case ran")
    worst = {}
    for name, pick in (("pout_dbm", min), ("de_pct", min), ("iq_idle_ma", min),
                       ("vds_peak_v", max), ("vgd_peak_v", max), ("cap_peak_v", max),
                       ("settle_db", max)):
        worst[name] = pick(result[name] for result in results.values())
    return worst


def main():
    try:
        root, folder, header, netlist, pad_supply, temperature = corner_from(os.environ)
    except SimulationError as error:
        print(f"held_setting: {error}", file=sys.stderr)
        return 2

    conditions = cases(temperature, pad_supply)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(run_case, name, calibration, root, header, netlist, folder)
                       for name, calibration in conditions.items()}
            results = {name: future.result() for name, future in futures.items()}
        worst = summary(results)
    except SimulationError as error:
        print(f"held_setting: {error}", file=sys.stderr)
        return 1

    for name, (cal_temperature, cal_supply) in conditions.items():
        print(f"{name}_cal_temp_c = {cal_temperature}")
        print(f"{name}_cal_vpa_v = {cal_supply}")
        for key, value in results[name].items():
            print(f"{name}_{key} = {value:.6g}")
    for key, value in worst.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
