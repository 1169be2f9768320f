#!/usr/bin/env python3
"""Least margin of the 2.5 V blocks' devices to their voltage ratings over a transient."""

import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError  # noqa: E402

CELLS = ("osc_core", "band_bank", "bias", "gm_prop", "gm_int", "div2_cml", "buf_cml")

# npn13G2: collector to emitter with a low-impedance base; MOS: across any two terminals
RATINGS_V = {"npn": 1.5, "lv": 1.32, "hv": 3.63}
KINDS = {
    "npn13g2": "npn",
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}
TERMINALS = {"npn": ("c", "b", "e", "s"), "lv": ("d", "g", "s", "b"), "hv": ("d", "g", "s", "b")}
UNRATED = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}
GROUNDS = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: tuple


# netlists

def _cards(text):
    """Lines of a SPICE text with continuations joined and comments dropped, in lower case."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[;$]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError(f"line {number}: a continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))
    return [(number, " ".join(line.lower().split())) for number, line in cards]


def _positional(card):
    """The words of a card before its first name=value."""
    words = re.sub(r"\s*=\s*", "=", card).split()
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:index]
    return words


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in a netlist text."""
    found = {}
    current = None
    for number, card in _cards(text):
        words = _positional(card)
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise MeasureError(f"line {number}: .subckt inside .subckt {current}")
            if len(words) < 3:
                raise MeasureError(f"line {number}: .subckt without a name and ports")
            current = words[1]
            if current in found:
                raise MeasureError(f"line {number}: .subckt {current} defined twice")
            found[current] = (tuple(words[2:]), [])
        elif head == ".ends":
            if current is None:
                raise MeasureError(f"line {number}: .ends outside a .subckt")
            current = None
        elif current is not None and not head.startswith("."):
            found[current][1].append(_element(number, words))
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return found


def _element(number, words):
    letter = words[0][0]
    if letter in "xmq":
        if len(words) < 3:
            raise MeasureError(f"line {number}: {words[0]} has no nodes or no model")
        return words[0], tuple(words[1:-1]), words[-1]
    if letter in "rcldvibefgh":
        return words[0], (), None
    raise MeasureError(f"line {number}: device {words[0]} of an unknown sort")


def top_instances(deck):
    """(instance, nodes, subcircuit) of the deck's own top-level x lines, control section left out."""
    found, depth, control = [], 0, False
    for number, card in _cards(deck):
        words = _positional(card)
        head = words[0]
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif not control and depth == 0 and head.startswith("x"):
            found.append(_element(number, words))
    return found


def devices(deck, netlist, cells=CELLS):
    """Every rated device inside the deck's instances of the given cells, with node names as ngspice
    gives them (xosc.nlev); ground is 0."""
    library = subcircuits(netlist)
    cells = {cell.lower() for cell in cells}
    missing = cells - set(library)
    if missing:
        raise MeasureError(f"no .subckt for {' '.join(sorted(missing))} in the netlist")
    found = []
    placed = [entry for entry in top_instances(deck) if entry[2] in cells]
    if not placed:
        raise MeasureError("the deck places none of the cells")
    for instance, nodes, cell in placed:
        found += _expand(library, instance, nodes, cell, ())
    return found


def _expand(library, instance, nodes, cell, parents):
    if cell in parents:
        raise MeasureError(f"subcircuit {cell} contains itself")
    ports, elements = library[cell]
    if len(ports) != len(nodes):
        raise MeasureError(f"{instance} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
    outside = {port: "0" if node in GROUNDS else node for port, node in zip(ports, nodes)}

    def net(name):
        if name in GROUNDS:
            return "0"
        return outside.get(name, f"{instance}.{name}")

    found = []
    for name, inner, model in elements:
        if model is None or model in UNRATED:
            continue
        path = f"{instance}.{name}"
        if model in library:
            found += _expand(library, path, tuple(map(net, inner)), model, parents + (cell,))
        elif model in KINDS:
            kind = KINDS[model]
            if len(inner) != len(TERMINALS[kind]):
                raise MeasureError(f"{path}: {model} with {len(inner)} nodes, not {len(TERMINALS[kind])}")
            found.append(Device(path, kind, tuple(map(net, inner))))
        else:
            raise MeasureError(f"{path}: no rating for device model {model}")
    return found


def save_lines(found, per_line=8):
    """ngspice .save cards for every node that the devices touch."""
    nodes = sorted({node for device in found for node in device.nodes if node != "0"})
    if not nodes:
        raise MeasureError("no device nodes to save")
    return "".join(".save " + " ".join(f"v({node})" for node in nodes[start:start + per_line]) + "\n"
                   for start in range(0, len(nodes), per_line))


# raw files

def read_raw(path):
    """Time and {node: voltage} from an ngspice raw file of a transient, binary or ascii."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    fields, names, body, binary = {}, [], None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends without data")
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            binary, body = key == "binary", data[position:]
            break
        if key == "variables":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end if end >= 0 else len(data)].decode("ascii", errors="replace").split()
                position = end + 1 if end >= 0 else len(data)
                if len(words) < 3 or words[0] != str(len(names)):
                    raise MeasureError(f"{path}: garbled variable line {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        fields[key] = value.strip()
    if body is None:
        raise MeasureError(f"{path}: no data section")
    if "real" not in fields.get("flags", "").lower():
        raise MeasureError(f"{path}: not a real-valued plot")
    variables = _count(fields, "no. variables", path)
    points = _count(fields, "no. points", path)
    if len(names) != variables or not names or names[0] != "time":
        raise MeasureError(f"{path}: the variables are not a transient's")
    if binary:
        if len(body) != variables * points * 8:
            raise MeasureError(f"{path}: {len(body)} bytes of data, {variables * points * 8} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    else:
        table = _ascii_values(body.decode("ascii", errors="replace"), variables, points, path)
    if points < 2:
        raise MeasureError(f"{path}: {points} points")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    time = np.abs(table[:, 0])
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time decreases")
    vectors = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match[1] if match else name] = table[:, index]
    return time, vectors


def _count(fields, key, path):
    try:
        count = int(fields[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no '{key}' in the header") from None
    if count < 1:
        raise MeasureError(f"{path}: '{key}' is {count}")
    return count


def _ascii_values(text, variables, points, path):
    words = text.split()
    if len(words) != points * (variables + 1):
        raise MeasureError(f"{path}: {len(words)} words of data, {points * (variables + 1)} expected")
    try:
        table = np.array(words, dtype=object).reshape(points, variables + 1)
        if any(int(index) != number for number, index in enumerate(table[:, 0])):
            raise MeasureError(f"{path}: points out of order")
        return table[:, 1:].astype(float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None


# margins

def margins(found, vectors):
    """(margin, device, what) for each device, least first: the rating less the largest voltage over
    the record, collector to emitter for the npn and across any two terminals for MOS."""
    if not found:
        raise MeasureError("no devices to judge")
    length = {len(values) for values in vectors.values()}
    if len(length) != 1:
        raise MeasureError("the vectors differ in length")
    zero = np.zeros(length.pop())

    def voltage(device, node):
        if node == "0":
            return zero
        if node not in vectors:
            raise MeasureError(f"{device.name}: node {node} was not saved")
        return vectors[node]

    results = []
    for device in found:
        rating = RATINGS_V[device.kind]
        names = TERMINALS[device.kind]
        levels = dict(zip(names, (voltage(device, node) for node in device.nodes)))
        if device.kind == "npn":
            worst, what = float(np.max(levels["c"] - levels["e"])), "vce"
        else:
            worst, what = max((float(np.max(np.abs(levels[a] - levels[b]))), f"v{a}{b}")
                              for a, b in itertools.combinations(names, 2))
        results.append((rating - worst, device.name, what))
    return sorted(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True, help="the deck that places the cells")
    parser.add_argument("--netlist", required=True, nargs="+", help="the cells' netlists")
    parser.add_argument("--cell", action="append", help="a cell to judge (default: every 2.5 V cell)")
    parser.add_argument("--raw", help="ngspice raw file of the transient; without it, the .save cards are printed")
    parser.add_argument("--show", type=int, default=5, help="devices to list, least margin first")
    args = parser.parse_args(argv)
    try:
        netlist = "\n".join(Path(path).read_text() for path in args.netlist)
        found = devices(Path(args.deck).read_text(), netlist, args.cell or CELLS)
        if not args.raw:
            print(f"* generated by benches/stress.py: the nodes of the rated devices that {args.deck} places")
            print(save_lines(found), end="")
            return 0
        _, vectors = read_raw(args.raw)
        results = margins(found, vectors)
    except (MeasureError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    report(results, args.show)
    return 0


def report(results, show=5):
    for margin, name, what in results[:show]:
        print(f"stress: {name} {what} margin {margin:.3f} V")
    print(f"stress_margin_v = {results[0][0]:.4f}")


if __name__ == "__main__":
    sys.exit(main())
