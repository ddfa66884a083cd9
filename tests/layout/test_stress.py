from pathlib import Path

import klayout.db as db
import pytest

from stress import MODEL, Stress, StressError, main, stress

UNIT = 0.005  # um, written as 500000 on the scale line
POLY_END = 0.13


class Row:
    """A row of gates on one diffusion, at slots of one pitch; the channel runs along x unless vertical."""

    def __init__(self, x, y, slots, l=0.15, pitch=0.48, w=4.0, start=0.31, end=0.31, vertical=False):
        self.x, self.y, self.l, self.w, self.vertical = x, y, l, w, vertical
        self.gates = [start + slot * pitch for slot in (range(slots) if isinstance(slots, int) else slots)]
        self.length = self.gates[-1] + l + end

    def box(self, low, high, across_low, across_high):
        if self.vertical:
            return self.x + across_low, self.y + low, self.x + across_high, self.y + high
        return self.x + low, self.y + across_low, self.x + high, self.y + across_high

    def diffusion(self):
        return self.box(0, self.length, 0, self.w)

    def poly(self, k):
        return self.box(self.gates[k], self.gates[k] + self.l, -POLY_END, self.w + POLY_END)

    def corner(self, k):
        """The lower left corner of gate k, where Magic puts a finger's point."""
        left, bottom, *_ = self.box(self.gates[k], self.gates[k] + self.l, 0, self.w)
        return left, bottom


def write_gds(path, rows, dbu=0.001):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    diffusion, poly = layout.layer(65, 20), layout.layer(66, 20)
    for row in rows:
        top.shapes(diffusion).insert(db.DBox(*row.diffusion()))
        for k in range(len(row.gates)):
            top.shapes(poly).insert(db.DBox(*row.poly(k)))
    # A wrong database unit scales every shape by the same factor.
    layout.dbu = dbu
    layout.write(str(path))


def write_ext(path, rows, devices, scale="500000"):
    lines = ["tech sky130A", f"scale 1000 1 {scale}"]
    for _, gate, drain, source, fingers in devices:
        for r, k in fingers:
            row = rows[r]
            x, y = (round(value / UNIT) for value in row.corner(k))
            l, w = round(row.l / UNIT), round(row.w / UNIT)
            lines.append(f'device msubckt {MODEL} {x} {y} {x + 1} {y + 1} l={l} w={w} "vss" "{gate}" {2 * l} 0 '
                         f'"{source}" {w} 0 "{drain}" {w} 0')
    path.write_text("\n".join(lines) + "\n")


def write_netlist(path, rows, devices, counts=None):
    lines = [".subckt tiny a b vss"]
    for name, gate, drain, source, fingers in devices:
        row = rows[fingers[0][0]]
        nf = (counts or {}).get(name, len(fingers))
        lines.append(f"{name} {drain} {gate} {source} vss {MODEL} w={row.w * nf:g} nf={nf} l={row.l:g} ad=1 as=1 pd=1 ps=1")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")


def case(folder, rows, devices, scale="500000", dbu=0.001, counts=None):
    paths = [folder / name for name in ("tiny.gds", "tiny_flat.ext", "tiny_magic.spice", "tiny_stress.spice")]
    write_gds(paths[0], rows, dbu)
    write_ext(paths[1], rows, devices, scale)
    write_netlist(paths[2], rows, devices, counts)
    return [str(path) for path in paths]


def device_line(path, name):
    return next(line for line in Path(path).read_text().splitlines() if line.startswith(name + " "))


# KNOWN ROWS

@pytest.mark.parametrize("vertical", [False, True])
def test_whole_row(tmp_path, capsys, vertical):
    rows = [Row(0, 0, 6, vertical=vertical)]
    paths = case(tmp_path, rows, [("X1", "g2", "n2", "n1", [(0, k) for k in range(6)])])
    assert main([*paths, "--require", "g2"]) == 0
    assert device_line(paths[3], "X1").endswith(" sa=0.31 sb=0.31 sd=0.33")
    table = capsys.readouterr().out.splitlines()
    assert table[0].split() == ["device", "gate", "nf", "sa", "sb", "sd"]
    assert table[1].split() == ["X1", "g2", "6", "0.31", "0.31", "0.33"]


# Copies of four fingers at either end of a 12-gate row of M1's pitch, with
# unequal end strips: sa is always measured at the row's low end.
@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("first, start, end, sa, sb", [
    (2, 0.29, 0.29, 1.37, 3.53),
    (6, 0.29, 0.29, 3.53, 1.37),
    (0, 0.29, 0.75, 0.29, 5.07),
    (8, 0.29, 0.75, 4.61, 0.75),
])
def test_copy_inside_row(tmp_path, vertical, first, start, end, sa, sb):
    rows = [Row(-3.0, 2.0, 12, l=0.25, pitch=0.54, start=start, end=end, vertical=vertical)]
    paths = case(tmp_path, rows, [("X0", "gr1", "n1r1", "s1r", [(0, first + k) for k in range(4)])])
    assert main([*paths, "--require", "gr1"]) == 0
    assert device_line(paths[3], "X0").split()[-3:] == [f"sa={sa:g}", f"sb={sb:g}", "sd=0.29"]


def test_single_finger_has_no_sd(tmp_path):
    rows = [Row(0, 0, 3)]
    paths = case(tmp_path, rows, [("X0", "g", "d", "s", [(0, 1)])])
    assert main(paths) == 0
    assert device_line(paths[3], "X0").split()[-2:] == ["sa=0.79", "sb=0.79"]


# RUNS THAT ARE NOT ONE

@pytest.mark.parametrize("rows, fingers, reason", [
    ([Row(0, 0, 5)], [(0, 0), (0, 2), (0, 4)], "2 other gates inside the run"),
    ([Row(0, 0, [0, 1, 3])], [(0, 0), (0, 1), (0, 2)], "pitch from"),
    ([Row(0, 0, 2), Row(0, 10, 2)], [(0, 0), (0, 1), (1, 0), (1, 1)], "2 diffusions"),
    ([Row(0, 0, 2), Row(5, 0, 2, vertical=True)], [(0, 0), (0, 1), (1, 0), (1, 1)], "2 diffusions"),
])
def test_not_one_run(tmp_path, capsys, rows, fingers, reason):
    paths = case(tmp_path, rows, [("X0", "g1", "n1", "s1", fingers)])
    assert main(paths) == 0
    assert "sa=" not in device_line(paths[3], "X0")
    out = capsys.readouterr().out
    assert "not one run" in out and reason in out
    assert main([*paths, "--require", "g1"]) == 1
    assert "X0 on g1" in capsys.readouterr().err


def test_mos_capacitor_on_required_gate(tmp_path):
    rows = [Row(0, 0, 4), Row(0, 10, 2, l=0.5, pitch=0.79), Row(0, 20, 2, l=0.5, pitch=0.79)]
    devices = [("X0", "g2", "n2", "n1", [(0, k) for k in range(4)]),
               ("X1", "g2", "c2", "c2", [(1, 0), (1, 1), (2, 0), (2, 1)])]
    paths = case(tmp_path, rows, devices)
    _, results = stress(*paths[:3])
    assert [isinstance(result, Stress) for _, result in results] == [True, False]
    assert main([*paths, "--require", "g2"]) == 0


def test_required_gate_without_transistor(tmp_path, capsys):
    paths = case(tmp_path, [Row(0, 0, 2)], [("X0", "g1", "n1", "s1", [(0, 0), (0, 1)])])
    assert main([*paths, "--require", "g1", "g9"]) == 1
    assert "g9" in capsys.readouterr().err


def test_net_named_by_equiv(tmp_path):
    rows = [Row(0, 0, 4)]
    paths = case(tmp_path, rows, [("X0", "g", "n1r", "s1r", [(0, k) for k in range(4)])])
    ext = Path(paths[1])
    ext.write_text(ext.read_text().replace('"n1r"', '"a_120_n40#"') + 'equiv "n1r" "a_120_n40#"\n')
    assert main(paths) == 0
    assert "sa=0.31" in device_line(paths[3], "X0")


# COUNTS

def test_finger_count_disagrees(tmp_path):
    rows = [Row(0, 0, 6)]
    paths = case(tmp_path, rows, [("X0", "g", "d", "s", [(0, k) for k in range(6)])], counts={"X0": 5})
    with pytest.raises(StressError, match="nf = 5"):
        stress(*paths[:3])
    assert main(paths) == 1


def test_finger_on_no_line(tmp_path):
    rows = [Row(0, 0, 6)]
    devices = [("X0", "g", "d", "s", [(0, k) for k in range(4)]), ("X1", "h", "d", "s", [(0, 5)])]
    paths = case(tmp_path, rows, devices)
    write_netlist(tmp_path / "tiny_magic.spice", rows, devices[:1])
    with pytest.raises(StressError, match="on no line"):
        stress(*paths[:3])


# UNITS

@pytest.mark.parametrize("scale, dbu", [("1e+06", 0.001), ("250000", 0.001), ("500000", 0.002), ("500000", 0.0005)])
def test_unit_off_by_two(tmp_path, scale, dbu):
    rows = [Row(0, 0, 6)]
    paths = case(tmp_path, rows, [("X0", "g", "d", "s", [(0, k) for k in range(6)])], scale=scale, dbu=dbu)
    with pytest.raises(StressError):
        stress(*paths[:3])
    assert main(paths) == 1


def test_gds_against_ext_units(tmp_path):
    # The .ext and the netlist agree, at a unit twice that of the drawing.
    rows = [Row(0, 0, 6)]
    devices = [("X0", "g", "d", "s", [(0, k) for k in range(6)])]
    paths = case(tmp_path, rows, devices, scale="1e+06")
    write_netlist(tmp_path / "tiny_magic.spice", [Row(0, 0, 6, l=0.3, w=8.0)], devices)
    with pytest.raises(StressError, match="units"):
        stress(*paths[:3])


# BAD INPUTS

@pytest.mark.parametrize("missing", [0, 1, 2])
def test_missing_file(tmp_path, capsys, missing):
    paths = case(tmp_path, [Row(0, 0, 2)], [("X0", "g", "d", "s", [(0, 0), (0, 1)])])
    Path(paths[missing]).unlink()
    Path(paths[3]).write_text("stale\n")
    assert main(paths) == 1
    assert "stress:" in capsys.readouterr().err
    assert not Path(paths[3]).exists()


@pytest.mark.parametrize("which, text", [
    (0, "not a GDS at all\n"),
    (1, b"scale 1000 1 500000\n\xff\xfe\n"),
    (1, "scale 1000 1\n"),
    (1, f"scale 1000 1 500000\ndevice msubckt {MODEL} 0 0 1 1 l=30 w=800 vss g 60 0\n"),
    (1, f'scale 1000 1 500000\ndevice msubckt {MODEL} 0 0 l=30 w=800 "vss" "g" 60 0 "s" 800 0 "d" 800 0\n'),
    (1, f'device msubckt {MODEL} 0 0 1 1 l=30 w=800 "vss" "g" 60 0 "s" 800 0 "d" 800 0\n'),
    (1, "scale 1000 1 500000\n"),
    (2, f".subckt tiny d g s\nX0 d g s vss {MODEL} w=8 nf=2 ad=1\n.ends\n"),
    (2, f".subckt tiny d g s\nX0 d g s vss {MODEL} ad=1 pd=1 as=1 ps=1 w=4 l=0.15 M=2\n.ends\n"),
    (2, f"X0 d g s vss {MODEL} w=8 nf=2 l=0.15\n"),
])
def test_garbled_file(tmp_path, capsys, which, text):
    paths = case(tmp_path, [Row(0, 0, 2)], [("X0", "g", "d", "s", [(0, 0), (0, 1)])])
    Path(paths[which]).write_bytes(text if isinstance(text, bytes) else text.encode())
    assert main(paths) == 1
    assert "stress:" in capsys.readouterr().err
