"""Coupling symmetry of the extracted core"""
import argparse
import os
import re
import sys
from collections import defaultdict

PAIRS = [("xp", "xn"), ("outp", "outn"), ("sensep", "sensen"), ("foldp", "foldn"),
         ("gatep", "gaten"), ("sinkp", "sinkn"), ("boostp", "boostn")]
INSTANCES = [("xboostp", "xboostn")]
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class NetlistError(Exception):
    pass


def value_of(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"cannot read capacitance {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def base_net(name):
    # Resistive extraction splits a net into NET__N pieces; merge them back
    return name.split("__")[0].lower()


def twin(net):
    swap = {}
    for p, n in PAIRS + INSTANCES:
        swap[p], swap[n] = n, p
    return "_".join(swap.get(part, part) for part in net.split("_"))


def read_couplings(path, cell):
    """Total capacitance between every two nets of the cell, in F, keyed by a sorted net pair."""
    if not os.path.isfile(path):
        raise NetlistError(f"no netlist at {path}")
    with open(path) as handle:
        text = handle.read()

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    # Collect capacitors inside the cell
    couplings = defaultdict(float)
    inside = False
    found_cell = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found_cell |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line too short: {line}")
        first, second = base_net(words[1]), base_net(words[2])
        value = value_of(words[3])
        if first != second:
            couplings[tuple(sorted((first, second)))] += value
    if not found_cell:
        raise NetlistError(f"no subcircuit {cell} in {path}")
    if not couplings:
        raise NetlistError(f"no coupling capacitor in {cell} of {path}")
    return dict(couplings)


def find_net(nets, name):
    matches = [net for net in nets if net == name or net.endswith("_" + name)]
    if len(matches) != 1:
        raise NetlistError(f"net {name} is {'missing' if not matches else 'ambiguous: ' + ' '.join(matches)}")
    return matches[0]


def compare(couplings):
    """For each pair, every third net with its two couplings in fF, largest difference first."""
    neighbours = defaultdict(dict)
    for (first, second), value in couplings.items():
        neighbours[first][second] = value * 1e15
        neighbours[second][first] = value * 1e15
    result = {}
    for p_name, n_name in PAIRS:
        p_net, n_net = find_net(neighbours, p_name), find_net(neighbours, n_name)
        if twin(p_net) != n_net:
            raise NetlistError(f"{p_net} and {n_net} are not twins")
        thirds = set(neighbours[p_net]) | {twin(net) for net in neighbours[n_net]}
        thirds -= {p_net, n_net}
        rows = []
        for third in thirds:
            p_value = neighbours[p_net].get(third, 0.0)
            n_value = neighbours[n_net].get(twin(third), 0.0)
            rows.append((abs(p_value - n_value), third, p_value, n_value))
        rows.sort(key=lambda row: (-row[0], row[1]))
        result[(p_name, n_name)] = rows
    return result


def report(result):
    worst = None
    figures = {}
    for (p_name, n_name), rows in result.items():
        difference = rows[0][0] if rows else 0.0
        figures[f"{p_name}_{n_name}_difference_ff"] = difference
        if rows and (worst is None or difference > worst[0]):
            worst = (difference, p_name, n_name, *rows[0][1:])
    figures = {"max_difference_ff": worst[0] if worst else 0.0, **figures}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if worst:
        difference, p_name, n_name, third, p_value, n_value = worst
        print(f"worst pair {p_name}/{n_name} against {third} ({twin(third)} on the n side): "
              f"{p_value:.3f} fF against {n_value:.3f} fF")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="ota_core")
    parser.add_argument("--list", action="store_true", help="print every third net of every pair")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("coupling_symmetry: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        print(f"reading {args.netlist}")
        couplings = read_couplings(args.netlist, args.cell)
        print(f"read {len(couplings)} net pairs")
        result = compare(couplings)
    except NetlistError as error:
        print(f"coupling_symmetry: {error}", file=sys.stderr)
        return 1

    # List every third net on request
    if args.list:
        for (p_name, n_name), rows in result.items():
            for difference, third, p_value, n_value in rows:
                print(f"  {p_name}/{n_name} {third}: {p_value:.3f} against {n_value:.3f} fF, off by {difference:.3f}")
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
