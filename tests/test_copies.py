"""Bench copies of cell devices against the cells"""
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "local_loops.sp")
TRIODE = os.path.join(ROOT, "benches", "cmfb_triode.sp")
BREAK = "break_"

# copied subcircuit, cell file, cell subcircuit, whether the copy holds every device
COPIES = [
    ("copied_booster", "spice/ota.spice", "ota_booster", True),
    ("copied_ota", "spice/ota.spice", "ota", True),
    ("copied_cmfb", "spice/cmfb.spice", "cmfb", True),
    ("copied_follower", "spice/bias.spice", "bias", False),
]
RENAMED = {"copied_booster": "ota_booster"}


def subcircuits(path):
    """Every subcircuit of a netlist as its ports and its elements, each split into words."""
    if not os.path.isfile(path):
        raise AssertionError(f"{path}: no such file")
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "elements": {}}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["elements"][words[0]] = words[1:]
    return found


def split(words):
    """Nets, and the rest (model and parameters), of one element."""
    values = [word for word in words if "=" not in word]
    settings = sorted(word for word in words if "=" in word)
    if len(values) > 2 and not settings and values[-1][0].isdigit():
        return values[:2], values[2:]
    return values[:-1], [RENAMED.get(values[-1], values[-1])] + settings


def compare(copy, cell):
    """Differences between a copied element and the cell's own, with break nets allowed."""
    copy_nets, copy_rest = split(copy)
    cell_nets, cell_rest = split(cell)
    problems = []
    if copy_rest != cell_rest:
        problems.append(f"{' '.join(copy_rest)} against {' '.join(cell_rest)}")
    if len(copy_nets) != len(cell_nets):
        problems.append("a different number of nets")
    for ours, theirs in zip(copy_nets, cell_nets):
        if ours != theirs and not ours.startswith(BREAK):
            problems.append(f"net {ours} against {theirs}")
    return problems


@pytest.mark.parametrize("copied, path, name, whole", COPIES)
def test_copy_matches_cell(copied, path, name, whole):
    print(f"local loops: {copied} against {name} in {path}")
    deck = subcircuits(DECK)
    cells = subcircuits(os.path.join(ROOT, path))
    assert copied in deck, f"{DECK} has no subcircuit {copied}"
    assert name in cells, f"{path} has no subcircuit {name}"
    ours, theirs = deck[copied]["elements"], cells[name]["elements"]
    problems = []
    for element, words in ours.items():
        if element not in theirs:
            problems.append(f"{element} is not in {name}")
        else:
            problems += [f"{element}: {text}" for text in compare(words, theirs[element])]

    # Every element of the cell, or of the loop's nets for a partial copy
    inner = {net for words in ours.values() for net in split(words)[0]} - set(deck[copied]["ports"])
    inner |= {net for net in deck[copied]["ports"] if net in ("vbn", "nref_high")} if not whole else set()
    for element, words in theirs.items():
        if element in ours:
            continue
        if whole or inner & set(split(words)[0]):
            problems.append(f"{element} of {name} is missing from {copied}")
    assert not problems, "; ".join(problems)


def test_compare_catches_a_changed_width():
    print("local loops: a width or a net that differs is reported")
    cell = "outp gatep foldp vdd sg13_lv_pmos w=48u l=0.3u ng=12".split()
    assert compare("outp break_pboostp foldp vdd sg13_lv_pmos w=48u l=0.3u ng=12".split(), cell) == []
    assert compare("outp break_pboostp foldp vdd sg13_lv_pmos w=24u l=0.3u ng=12".split(), cell)
    assert compare("outp gatep foldn vdd sg13_lv_pmos w=48u l=0.3u ng=12".split(), cell)


def bench_elements(path):
    """Device lines of a bench deck by name."""
    lines = (line.split("$")[0].split() for line in open(path))
    return {words[0]: words[1:] for words in lines if words and words[0][0] in "Xx"}


@pytest.mark.parametrize("replica, device", [("XMreplicap", "XM2"), ("XMreplican", "XM3")])
def test_triode_replica_matches_sense_device(replica, device):
    print(f"cmfb triode: {replica} sized as {device} of cmfb")
    elements = bench_elements(TRIODE)
    cells = subcircuits(os.path.join(ROOT, "spice", "cmfb.spice"))
    assert replica in elements, f"{TRIODE} has no {replica}"
    assert split(elements[replica])[1] == split(cells["cmfb"]["elements"][device])[1]
