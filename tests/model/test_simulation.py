import numpy as np
import pytest

from model.simulation import SimulationError, bias_points, corner_from, figure, run, waveforms


def write(path, text):
    path.write_text(text)
    return path


def test_waveforms_read(tmp_path):
    path = write(tmp_path/"ramp.txt", " time v(gen) v(load)\n 0 0 1\n 1e-12 0.5 2\n 2e-12 1 3\n")
    time, (source, load) = waveforms(path, ["v(gen)", "v(load)"])
    assert time[-1] == 2e-12
    assert load.tolist() == [1, 2, 3]


def test_waveforms_missing(tmp_path):
    with pytest.raises(SimulationError):
        waveforms(tmp_path/"ramp.txt", ["v(gen)", "v(load)"])


@pytest.mark.parametrize("text", [
    " time v(load) v(gen)\n 0 0 1\n 1e-12 0.5 2\n",          # columns swapped
    " time v(gen) v(load)\n 0 0 1\n 1e-12 0.5\n",             # line cut short
    " time v(gen) v(load)\n 0 0 1\n 1e-12 nan 2\n",           # not a number
    " time v(gen) v(load)\n 0 0 1\n 0 0.5 2\n",               # time stands still
    " time v(gen) v(load)\n 0 0 1\n 1e-12 0,5 2\n",           # garbled value
])
def test_waveforms_garbled(tmp_path, text):
    with pytest.raises(SimulationError):
        waveforms(write(tmp_path/"ramp.txt", text), ["v(gen)", "v(load)"])


def bias_log(count=64):
    return "\n".join(f"bias_point {code} {1e-4*(code + 1)} {code/3}" for code in range(count))


def test_bias_points_read():
    codes, iq, gain = bias_points(bias_log())
    assert codes[-1] == 63
    assert iq[0] == pytest.approx(0.1)
    assert gain[3] == pytest.approx(1.0)


@pytest.mark.parametrize("log", [
    bias_log(63),
    bias_log().replace("bias_point 5 ", "bias_point 5 x"),
    bias_log().replace("bias_point 7 0.0008 ", "bias_point 7 "),
])
def test_bias_points_garbled(log):
    with pytest.raises(SimulationError):
        bias_points(log)


def test_figure_missing_or_not_a_number():
    assert figure("pout_dbm = 17.9\n", "pout_dbm") == pytest.approx(17.9)
    with pytest.raises(SimulationError):
        figure("pout_dbm = 17.9\n", "de_pct")
    with pytest.raises(SimulationError):
        figure("pout_dbm = nan\n", "pout_dbm")
    with pytest.raises(SimulationError):
        figure("pout_dbm = 17,9\n", "pout_dbm")


def test_run_passes(tmp_path):
    write(tmp_path/"deck.sp", "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
          "echo \"half = $&v(b)\"\n.endc\n.end\n")
    assert figure(run(tmp_path/"deck.sp", tmp_path, "half"), "half") == pytest.approx(1.0)


@pytest.mark.parametrize("body", [
    "v1 a 0 2\nr1 a 0 1k\n.control\nop\n.endc\n",                            # marker never printed
    "v1 a 0 2\nm1 a a 0 0 nosuchmodel\n.control\nop\necho \"half = 1\"\n.endc\n",  # unknown model
])
def test_run_fails(tmp_path, body):
    write(tmp_path/"deck.sp", f"broken\n{body}.end\n")
    with pytest.raises(SimulationError):
        run(tmp_path/"deck.sp", tmp_path, "half")


def test_corner_read(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                   "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "85"}
    _, folder, header, netlist, vdd, temperature = corner_from(environment)
    assert (folder, header, netlist, vdd, temperature) == (tmp_path, "h.spice", "n.spice", 3.0, 85.0)


@pytest.mark.parametrize("change", [{"SIGNOFF_TEMP": None}, {"SIGNOFF_VDD": "3,0"}])
def test_corner_missing_or_garbled(tmp_path, change):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                   "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "85"}
    for key, value in change.items():
        if value is None:
            del environment[key]
        else:
            environment[key] = value
    with pytest.raises(SimulationError):
        corner_from(environment)
