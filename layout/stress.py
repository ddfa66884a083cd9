"""Diffusion-stress parameters (sa, sb, sd) of each merged nfet_01v8, from the drawn diffusion and gates."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

MODEL = "sky130_fd_pr__nfet_01v8"
DIFFUSION = (65, 20)
POLY = (66, 20)
# Magic 8.3 writes a 5 nm unit on the .ext's scale line as 500000, and
# ext2spice reads it the same way.
UNITS_PER_UM = 1e8
TOLERANCE = 0.002  # um
BUCKET = 5.0  # um

TOKEN = re.compile(r'"[^"]*"|\S+')
QUOTED = re.compile(r'^"([^"]*)"$')


class StressError(ValueError):
    pass


@dataclass
class Finger:
    gate: str
    terminals: frozenset
    bulk: str
    length: int  # .ext units
    width: int
    point: tuple
    where: str


@dataclass
class Device:
    index: int
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    length: float  # um
    width: float  # um, of one finger
    fingers: int


@dataclass
class Gate:
    box: tuple  # left, bottom, right, top in um
    rectangle: bool
    diffusion: int


@dataclass
class Stress:
    sa: float
    sb: float
    sd: float


def close(a, b):
    return abs(a - b) <= TOLERANCE


def rounded(value):
    return f"{round(value, 4):g}"


# MAGIC'S FLAT .EXT

def name(word, where):
    match = QUOTED.match(word)
    if not match:
        raise StressError(f"{where}: expected a quoted node name, found {word!r}")
    return match[1]


def finger(words, where):
    if words[1] != "msubckt":
        raise StressError(f"{where}: {MODEL} is a {words[1]} device, not an msubckt")
    try:
        x0, y0, x1, y1 = map(int, words[3:7])
        rest = words[7:]
        values = {}
        while rest and "=" in rest[0] and not rest[0].startswith('"'):
            key, _, value = rest.pop(0).partition("=")
            values[key] = value
        length, width = int(values["l"]), int(values["w"])
        bulk, gate = name(rest[0], where), name(rest[1], where)
        terminals = rest[4:]
        if not terminals or len(terminals) % 3:
            raise ValueError
    except (ValueError, KeyError, IndexError):
        raise StressError(f"{where}: garbled {MODEL} record") from None
    if length <= 0 or width <= 0:
        raise StressError(f"{where}: {MODEL} with l = {length} and w = {width}")
    return Finger(gate, frozenset(name(word, where) for word in terminals[0::3]), bulk, length, width,
                  ((x0 + x1) / 2, (y0 + y1) / 2), where)


def read_ext(path):
    """The length of one unit in um, every nfet_01v8 finger, and each node name's first alias."""
    unit, fingers, parent = None, [], {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    with open(path) as ext:
        for number, line in enumerate(ext, 1):
            words = TOKEN.findall(line)
            where = f"{path}:{number}"
            if not words:
                continue
            if words[0] == "scale":
                try:
                    unit = float(words[3]) / UNITS_PER_UM
                except (IndexError, ValueError):
                    raise StressError(f"{where}: garbled scale line") from None
                if unit <= 0:
                    raise StressError(f"{where}: scale gives a unit of {unit} um")
            elif words[0] == "equiv" and len(words) == 3:
                a, b = root(name(words[1], where)), root(name(words[2], where))
                if a != b:
                    parent[b] = a
            elif words[0] == "device" and len(words) > 2 and words[2] == MODEL:
                fingers.append(finger(words, where))
    if unit is None:
        raise StressError(f"{path}: no scale line, so its lengths have no unit")
    if not fingers:
        raise StressError(f"{path}: no {MODEL} device")
    return unit, fingers, root


# MERGED NETLIST

def read_netlist(path):
    """Every line of the netlist, and each nfet_01v8 on it."""
    lines = Path(path).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise StressError(f"{path}: no .subckt")
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "Xx" or MODEL not in words:
            continue
        where = f"{path}:{index + 1}"
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if words.index(MODEL) != 5 or any(key.lower() == "m" for key in values):
            raise StressError(f"{where}: not a merged {MODEL} of four nodes and nf fingers: {line}")
        try:
            length, width, count = float(values["l"]), float(values["w"]), int(values.get("nf", 1))
        except (KeyError, ValueError):
            raise StressError(f"{where}: garbled {MODEL} line: {line}") from None
        if count < 1 or length <= 0 or width <= 0:
            raise StressError(f"{where}: {MODEL} with l = {length}, w = {width} and nf = {count}")
        devices.append(Device(index, words[0], *words[1:5], length, width / count, count))
    return lines, devices


# DRAWN GATES

def read_gates(path):
    """Each gate (diffusion AND poly) of the GDS, and each merged diffusion polygon."""
    import klayout.db as db

    if not Path(path).is_file():
        raise StressError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StressError(f"{path}: {error}") from None
    if len(layout.top_cells()) != 1:
        raise StressError(f"{path}: {len(layout.top_cells())} top cells, expected one")
    top = layout.top_cells()[0]

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    diffusion = region(DIFFUSION).merged()
    gates = (diffusion & region(POLY)).merged()
    if gates.is_empty():
        raise StressError(f"{path}: no gate, diffusion {DIFFUSION} under poly {POLY}")
    scale = layout.dbu
    polygons, found = [], []
    for index, polygon in enumerate(diffusion.each()):
        polygons.append(polygon)
        for gate in gates.interacting(db.Region(polygon)).each():
            box = gate.bbox()
            found.append(Gate((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale), gate.is_box(), index))
    return found, polygons, scale


class Drawing:
    def __init__(self, gds):
        self.gates, self.polygons, self.dbu = read_gates(gds)
        self.buckets = defaultdict(list)
        self.by_diffusion = defaultdict(list)
        for gate in self.gates:
            left, bottom, right, top = gate.box
            for i in range(int(left // BUCKET), int(right // BUCKET) + 1):
                for j in range(int(bottom // BUCKET), int(top // BUCKET) + 1):
                    self.buckets[i, j].append(gate)
            self.by_diffusion[gate.diffusion].append(gate)

    def gate_at(self, x, y):
        for gate in self.buckets.get((int(x // BUCKET), int(y // BUCKET)), []):
            left, bottom, right, top = gate.box
            if left <= x <= right and bottom <= y <= top:
                return gate
        return None

    def axis(self, gate, length, width, where):
        """0 where the channel runs along x, 1 along y."""
        left, bottom, right, top = gate.box
        along = [axis for axis, (a, b) in enumerate([(right - left, top - bottom), (top - bottom, right - left)])
                 if close(a, length) and close(b, width)]
        if not along:
            raise StressError(f"{where}: the gate drawn there is {right - left:g} by {top - bottom:g} um, "
                              f"but the .ext gives l = {length:g} and w = {width:g} um; do the two agree on units?")
        if len(along) == 2:
            # A square gate: the channel runs where the diffusion goes on past it.
            outer = self.polygons[gate.diffusion].bbox()
            along = [0 if outer.left * self.dbu < left - TOLERANCE or outer.right * self.dbu > right + TOLERANCE else 1]
        return along[0]

    def run(self, gates, axes, length):
        """sa, sb and sd of gates that form one contiguous row at one pitch, or why they do not."""
        if len({gate.diffusion for gate in gates}) > 1:
            return f"fingers in {len({gate.diffusion for gate in gates})} diffusions"
        if not all(gate.rectangle for gate in gates):
            return "a gate that is not a rectangle"
        if len(set(axes)) > 1:
            return "fingers in both channel directions"
        axis = axes[0]
        low, high = axis, axis + 2
        across = [(gate.box[1 - axis], gate.box[3 - axis]) for gate in gates]
        if any(not close(a, across[0][0]) or not close(b, across[0][1]) for a, b in across):
            return "fingers not side by side"
        gates = sorted(gates, key=lambda gate: gate.box[low])
        steps = [b.box[low] - a.box[low] for a, b in zip(gates, gates[1:])]
        if steps and max(steps) - min(steps) > TOLERANCE:
            return f"pitch from {min(steps):g} to {max(steps):g} um"
        first, last = gates[0].box[low], gates[-1].box[high]
        between = [gate for gate in self.by_diffusion[gates[0].diffusion]
                   if first < gate.box[low] + TOLERANCE and gate.box[high] < last + TOLERANCE
                   and gate.box[1 - axis] < across[0][1] and gate.box[3 - axis] > across[0][0]]
        if len(between) != len(gates):
            return f"{len(between) - len(gates)} other gates inside the run"
        start, end = self.ends(gates[0], axis, across[0])
        if start is None:
            return "diffusion edge not straight across the fingers"
        pitch = steps[0] if steps else 0.0
        return Stress(first - start, end - last, pitch - length if steps else 0.0)

    def ends(self, gate, axis, across):
        """Both ends, along the channel, of the diffusion strip under a gate's width."""
        import klayout.db as db

        polygon = self.polygons[gate.diffusion]
        outer = polygon.bbox()
        a, b = (round(value / self.dbu) for value in across)
        band = db.Box(outer.left, a, outer.right, b) if axis == 0 else db.Box(a, outer.bottom, b, outer.top)
        centre = db.Point(*(round((gate.box[k] + gate.box[k + 2]) / 2 / self.dbu) for k in (0, 1)))
        for piece in (db.Region(polygon) & db.Region(band)).each():
            if piece.inside(centre):
                if not piece.is_box():
                    return None, None
                box = piece.bbox()
                span = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
                return span[0] * self.dbu, span[1] * self.dbu
        return None, None


# MATCHING

def stress(gds, ext, netlist):
    """The netlist's lines, and each nfet_01v8 with its Stress or the reason it has none."""
    unit, fingers, alias = read_ext(ext)
    lines, devices = read_netlist(netlist)
    drawing = Drawing(gds)

    groups = defaultdict(list)
    for one in fingers:
        groups[alias(one.gate), frozenset(map(alias, one.terminals)), alias(one.bulk)].append(one)
    owner, results = {}, []
    for device in devices:
        key = alias(device.gate), frozenset(map(alias, (device.drain, device.source))), alias(device.bulk)
        mine = [one for one in groups.get(key, []) if close(one.length * unit, device.length) and close(one.width * unit, device.width)]
        for one in mine:
            if id(one) in owner:
                raise StressError(f"{device.name} and {owner[id(one)]} take the same fingers; their nets and sizes are alike")
            owner[id(one)] = device.name
        if len(mine) != device.fingers:
            raise StressError(f"{device.name} has nf = {device.fingers}, but {ext} holds {len(mine)} fingers on gate "
                              f"{device.gate}, source and drain {device.source} {device.drain}, bulk {device.bulk}, "
                              f"l = {device.length:g} and w = {device.width:g} um")
        gates, axes = [], []
        for one in mine:
            x, y = (value * unit for value in one.point)
            gate = drawing.gate_at(x, y)
            if gate is None:
                raise StressError(f"{one.where}: no gate of {gds} at ({x:g}, {y:g}) um; do the two agree on units?")
            axes.append(drawing.axis(gate, one.length * unit, one.width * unit, one.where) if gate.rectangle else None)
            gates.append(gate)
        if len({id(gate) for gate in gates}) != len(gates):
            raise StressError(f"{device.name}: two of its fingers lie in one drawn gate")
        results.append((device, drawing.run(gates, axes, device.length)))
    unused = [one for one in fingers if id(one) not in owner]
    if unused:
        raise StressError(f"{len(unused)} {MODEL} fingers of {ext} are on no line of {netlist}, the first at {unused[0].where}")
    return lines, results


def table(results):
    named = max([6, *(len(device.name) for device, _ in results)])
    gated = max([4, *(len(device.gate) for device, _ in results)])
    rows = [f"{'device':<{named}} {'gate':<{gated}} {'nf':>4} {'sa':>7} {'sb':>7} {'sd':>7}"]
    for device, result in results:
        row = f"{device.name:<{named}} {device.gate:<{gated}} {device.fingers:>4} "
        if isinstance(result, Stress):
            sd = rounded(result.sd) if device.fingers > 1 else ""
            rows.append(row + f"{rounded(result.sa):>7} {rounded(result.sb):>7} {sd:>7}")
        else:
            rows.append(row + f"{'':>23}  not one run: {result}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("ext", help="Magic's flat .ext of the same cell")
    parser.add_argument("netlist", help="ext2spice's netlist with each merged fet as one device of nf fingers")
    parser.add_argument("output")
    parser.add_argument("--require", nargs="*", default=[], metavar="GATE", help="gate nets whose transistors must be stressed")
    args = parser.parse_args(argv)
    Path(args.output).unlink(missing_ok=True)
    try:
        lines, results = stress(args.gds, args.ext, args.netlist)
    except (OSError, UnicodeDecodeError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(table(results))
    # A MOS capacitor, drain on source, carries no channel current, so the
    # stress it would take matters to no bench; only transistors are required.
    transistors = [(device, result) for device, result in results if device.drain != device.source]
    failed = [f"{net}: no {MODEL} with source and drain apart has this gate" for net in args.require
              if all(device.gate != net for device, _ in transistors)]
    failed += [f"{device.name} on {device.gate}: {result}" for device, result in transistors
               if device.gate in args.require and not isinstance(result, Stress)]
    if failed:
        print("stress: required devices without stress parameters:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    for device, result in results:
        if isinstance(result, Stress):
            lines[device.index] += f" sa={rounded(result.sa)} sb={rounded(result.sb)}"
            if device.fingers > 1:
                lines[device.index] += f" sd={rounded(result.sd)}"
    Path(args.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
