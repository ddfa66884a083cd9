"""Deep n-well junctions of the extracted stack at their bias, from the kit's diodes."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from node_caps import NetlistError, farads

DNWELL = (64, 18)
NWELL = (64, 20)
LABELS = [(68, 5), (67, 5), (69, 5), (70, 5)]

# JUNCTIONS AT BIAS
# Mean voltages of the wells over the last window of pa at tt (dnw{k}_mean_v
# and {node}_mean_v of signoff sim signoff/napstak.toml pa --corner tt),
# so each junction is taken at its operating reverse bias. pw1 sits at M1's
# source, one strap above vss. Every deep n-well drawn must have its bias here.
BIAS = {
    "dnw1": 3.300, "dnw2": 0.925, "dnw3": 1.688, "dnw4": 2.459,
    "dnw_c2": 0.352, "dnw_c3_1": 1.131, "dnw_c3_3": 1.129,
    "dnw_c4_1": 1.893, "dnw_c4_3": 1.894, "dnw_c4_5": 1.894,
}
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
JUNCTIONS = [("vss", well, PS2DN) for well in BIAS] + [("pw1", "dnw1", PW2DN)]


def distance(box, point):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return (dx * dx + dy * dy) ** 0.5


def well_geometry(gds):
    """Area (um2) and perimeter (um) of each labelled deep n-well and of the p-well inside it."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    deep, ring = region(DNWELL), region(NWELL)
    if deep.is_empty():
        raise NetlistError(f"{gds}: no deep n-well drawn")
    scale = layout.dbu
    wells = {}
    for layer in LABELS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and re.fullmatch(r"dnw\w*", shape.text.string):
                # A tie's label may sit just outside its well, so the nearest well takes it.
                point = shape.text.transformed(shapes.trans()).trans.disp.to_p()
                polygon = min(deep.each(), key=lambda polygon: distance(polygon.bbox(), point))
                pwell = (db.Region(polygon) - ring).merged()
                wells[shape.text.string] = {
                    "area": polygon.area() * scale**2,
                    "perimeter": polygon.perimeter() * scale,
                    "pwell_area": pwell.area() * scale**2,
                    "pwell_perimeter": pwell.perimeter() * scale,
                }
            shapes.next()
    return wells


def kit_capacitance(diodes, models):
    """Small-signal capacitance (F) of each (model, area, perimeter, reverse bias) from ngspice at tt.

    Only the kit's diode cards and the typical corner's multipliers are read, since loading the
    whole library costs about 25 s.
    """
    lines = ["junction capacitance", f".include {models / 'corners/tt/nonfet.spice'}"]
    lines += [f".include {models / 'parasitics' / (model + '.model.spice')}" for model in sorted({diode[0] for diode in diodes})]
    for index, (model, area, perimeter, bias) in enumerate(diodes):
        lines += [f"v{index} k{index} 0 dc {bias} ac 1", f"d{index} 0 k{index} {model} area={area:.4f} pj={perimeter:.4f}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1e6 1e6"]
    for index in range(len(diodes)):
        lines += [f"let c{index} = -imag(i(v{index}))/(2*pi*1e6)", f'echo "c{index} = $&c{index}"']
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder, "junctions.sp")
        deck.write_text("\n".join(lines) + "\n")
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    values = dict(re.findall(r"^c(\d+) = (\S+)$", run.stdout, re.M))
    if run.returncode != 0 or len(values) != len(diodes):
        raise NetlistError(f"ngspice gave no junction capacitance:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return [float(values[str(index)]) for index in range(len(diodes))]


def replace_junctions(netlist, values):
    """The netlist with every C between each pair of values' nodes replaced by one C of the value."""
    pairs = {frozenset(pair): value for pair, value in values.items()}
    kept, found = [], {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][:1].upper() == "C" and len(words) >= 4:
            pair = frozenset(word.lower() for word in words[1:3])
            if pair in pairs:
                found[pair] = found.get(pair, 0.0) + farads(words[3])
                continue
        if words and words[0].lower() == ".ends":
            for number, (pair, value) in enumerate(pairs.items()):
                anode, cathode = sorted(pair)
                kept.append(f"CJ{number} {anode} {cathode} {value:.6g}")
        kept.append(line)
    missing = [sorted(pair) for pair in pairs if pair not in found]
    if missing:
        raise NetlistError(f"no extracted capacitance between {missing}")
    return "\n".join(kept) + "\n", {pair: found[pair] for pair in pairs}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice")
    try:
        wells = well_geometry(args.gds)
        unknown = sorted(set(wells) - set(BIAS))
        if unknown:
            raise NetlistError(f"{args.gds}: no bias is given for the deep n-wells {unknown}")
        diodes = []
        for anode, cathode, model in JUNCTIONS:
            if cathode not in wells:
                raise NetlistError(f"{args.gds}: no deep n-well carries the label {cathode}")
            geometry = wells[cathode]
            if anode == "vss":
                diodes.append((model, geometry["area"], geometry["perimeter"], BIAS[cathode]))
            else:
                diodes.append((model, geometry["pwell_area"], geometry["pwell_perimeter"], BIAS[cathode]))
        values = kit_capacitance(diodes, models)
        text, magic = replace_junctions(Path(args.netlist).read_text(),
                                        {(anode, cathode): value for (anode, cathode, _), value in zip(JUNCTIONS, values)})
    except (OSError, NetlistError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"{'junction':<15} {'area um2':>9} {'perim um':>9} {'bias V':>7} {'Magic fF':>9} {'kit fF':>8}")
    for (anode, cathode, _), (_, area, perimeter, bias), value in zip(JUNCTIONS, diodes, values):
        print(f"{anode + '-' + cathode:<15} {area:9.1f} {perimeter:9.1f} {bias:7.3f} "
              f"{magic[frozenset((anode, cathode))] * 1e15:9.2f} {value * 1e15:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
