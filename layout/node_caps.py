"""Per-node capacitance of two extracted netlists, side by side."""

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnu]?)[fF]?$")

# Magic names nets that carry no label after their layer and position.
UNNAMED = re.compile(r"^(?:li|m\d|net|poly|diff|a|w)_\S*#?$|#$")


class NetlistError(ValueError):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"not a capacitance: {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def node_caps(path):
    """Total capacitance on each node, from the C elements of one subcircuit."""
    totals = defaultdict(float)
    inside = False
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            words = line.split()
            if not words or line.startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = True
            elif keyword == ".ends":
                inside = False
            elif inside and keyword.startswith("c"):
                if len(words) < 4:
                    raise NetlistError(f"{path}:{number}: capacitor without a value: {line.strip()}")
                try:
                    value = farads(words[3])
                except NetlistError as error:
                    raise NetlistError(f"{path}:{number}: {error}") from None
                for node in words[1:3]:
                    totals[node.lower()] += value
    if not totals:
        raise NetlistError(f"{path}: no capacitors found")
    return dict(totals)


def compare(ours, reference, tolerance):
    """Rows (node, ours, reference, error) over every named node, and the nodes beyond tolerance."""
    rows, failed = [], []
    for node in sorted(set(ours) | set(reference)):
        if UNNAMED.search(node):
            continue
        mine, theirs = ours.get(node), reference.get(node)
        if mine is None or theirs is None:
            rows.append((node, mine, theirs, None))
            failed.append(node)
            continue
        error = mine / theirs - 1 if theirs else (0.0 if mine == 0 else float("inf"))
        rows.append((node, mine, theirs, error))
        if abs(error) > tolerance:
            failed.append(node)
    return rows, failed


def table(rows):
    lines = [f"{'node':<14} {'ours fF':>10} {'Magic fF':>10} {'error':>8}"]
    for node, mine, theirs, error in rows:
        cells = [f"{value * 1e15:10.2f}" if value is not None else f"{'missing':>10}" for value in (mine, theirs)]
        lines.append(f"{node:<14} {cells[0]} {cells[1]} " + (f"{100 * error:7.2f}%" if error is not None else f"{'':>8}"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ours")
    parser.add_argument("reference", help="Magic's flat extraction of the same GDS")
    parser.add_argument("--tolerance", type=float, default=0.05)
    args = parser.parse_args(argv)
    try:
        rows, failed = compare(node_caps(args.ours), node_caps(args.reference), args.tolerance)
    except (OSError, NetlistError) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    if failed:
        print(f"node_caps: beyond {100 * args.tolerance:g} % or missing on one side: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"node_caps: every named node within {100 * args.tolerance:g} % of Magic's flat extraction")
    return 0


if __name__ == "__main__":
    sys.exit(main())
