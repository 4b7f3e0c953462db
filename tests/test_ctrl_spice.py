import importlib.util
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests/cases/ctrl_reference.spice"

spec = importlib.util.spec_from_file_location("ctrl_spice", ROOT / "scripts/ctrl_spice.py")
ctrl_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_spice)


# NETLIST AS A GRAPH

def parse(text):
    ports = None
    cells = []
    ended = False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and ports is None and len(words) > 2:
            ports = words[2:]
        elif keyword == ".ends" and ports is not None and not ended:
            ended = True
        elif keyword.startswith("x") and ports is not None and not ended and len(words) > 2:
            cells.append((words[-1], tuple(words[1:-1])))
        else:
            raise ValueError(f"unreadable line: {line!r}")
    if not ended or not cells:
        raise ValueError("no complete subcircuit")
    return ports, cells


def equivalent(reference_text, candidate_text):
    """True when a renaming of internal nets maps every reference cell onto a candidate cell."""
    ports, reference = parse(reference_text)
    candidate_ports, candidate = parse(candidate_text)
    if ports != candidate_ports:
        return False
    if Counter(kind for kind, _ in reference) != Counter(kind for kind, _ in candidate):
        return False

    forward = {port: port for port in ports}
    backward = dict(forward)
    free = list(range(len(candidate)))

    def bind(nets, other):
        added = []
        for net, image in zip(nets, other):
            if forward.get(net, image) != image or backward.get(image, net) != net:
                for undone in added:
                    del backward[forward.pop(undone)]
                return None
            if net not in forward:
                forward[net] = image
                backward[image] = net
                added.append(net)
        return added

    def search(left):
        if not left:
            return True
        # The most constrained cell first keeps the search short.
        index = max(left, key=lambda i: sum(net in forward for net in reference[i][1]))
        kind, nets = reference[index]
        for position, match in enumerate(free):
            other_kind, other = candidate[match]
            if other_kind != kind or len(other) != len(nets):
                continue
            added = bind(nets, other)
            if added is None:
                continue
            free.pop(position)
            if search([i for i in left if i != index]):
                return True
            free.insert(position, match)
            for undone in added:
                del backward[forward.pop(undone)]
        return False

    return search(list(range(len(reference))))


def cell_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


# THE COMPARISON

def test_renamed_copy_is_equivalent_both_ways():
    text = REFERENCE.read_text()
    renamed = re.sub(r"(?<!\S)(X?)_(\d+)_(?!\S)", r"\1internal\2", text)
    assert renamed.count("internal") > 40
    lines = cell_lines(renamed)
    shuffled = renamed.replace("\n".join(lines), "\n".join(reversed(lines)))
    assert equivalent(text, shuffled)
    assert equivalent(shuffled, text)


def test_crossed_pins_are_caught():
    text = REFERENCE.read_text()
    line = next(line for line in cell_lines(text) if line.endswith("o21a_1"))
    words = line.split()
    words[1], words[3] = words[3], words[1]
    crossed = text.replace(line, " ".join(words))
    assert not equivalent(text, crossed)
    assert not equivalent(crossed, text)


def test_missing_cell_is_caught():
    text = REFERENCE.read_text()
    line = next(line for line in cell_lines(text) if line.endswith("and2_0"))
    shorter = text.replace(line + "\n", "")
    assert not equivalent(text, shorter)
    assert not equivalent(shorter, text)


@pytest.mark.parametrize("garbled", [
    "",
    "* nothing but a comment\n",
    ".subckt ctrl vdd vss en\nX1 en vss vss vdd vdd pd sky130_fd_sc_hd__buf_4\n",
    ".subckt ctrl vdd vss en\nX1 en vss vss vdd vdd pd sky130_fd_sc_hd__buf_4\nR1 en pd 1k\n.ends\n",
    ".subckt ctrl vdd vss en\n.ends\n",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(ValueError):
        equivalent(REFERENCE.read_text(), garbled)


# THE GENERATOR

def test_netlist_matches_the_old_generator():
    assert equivalent(REFERENCE.read_text(), (ROOT / "spice/ctrl.spice").read_text())


KIT = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}


def design(cells):
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3, 4]}}
    return {"modules": {"ctrl": {"ports": ports, "cells": cells}}}


def test_pins_by_name_and_supplies():
    cells = {
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [3], "A": [2]}},
        "u2": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"LO": [4]},
               "port_directions": {"HI": "output", "LO": "output"}},
    }
    text = ctrl_spice.netlist(design(cells), KIT)
    assert ".subckt ctrl vdd vss a y0 y1\n" in text
    assert "X0 a vss vss vdd vdd y0 sky130_fd_sc_hd__inv_1\n" in text
    assert "X1 vss vss vdd vdd open1_HI y1 sky130_fd_sc_hd__conb_1\n" in text


@pytest.mark.parametrize("cell", [
    {"type": "sky130_fd_sc_hd__inv_2", "connections": {"A": [2], "Y": [3]}},
    {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Z": [3]}},
    {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [3]}},
    {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["1"], "Y": [3]}},
])
def test_unknown_cell_or_pin_fails(cell):
    with pytest.raises(ValueError):
        ctrl_spice.netlist(design({"u1": cell}), KIT)
