"""Flattening of a SPICE deck down to its MOS devices."""

import re
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def cards(text):
    """Logical lines, lower case, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any card")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def nodes_of(card):
    """Positional words of an instance card: name, nodes and the subcircuit."""
    words = [word for word in card.split() if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"instance with no subcircuit: '{card}'")
    return words[0], words[1:-1], words[-1]


def parse(text):
    """Subcircuit bodies by name, and the top-level cards."""
    subcircuits = {}
    top = []
    current = None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = current[1:]
            current = None
        elif words[0] == ".control":
            current = ("control", [], [])
        elif words[0] == ".endc":
            current = None
        elif current is not None:
            if current[0] != "control":
                current[2].append(card)
        else:
            top.append(card)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def mos_devices(text):
    """(path, model, [drain, gate, source, bulk]) of every kit MOS, with flat node names."""
    subcircuits, top = parse(text)
    found = []

    def expand(instance_cards, prefix, mapping):
        for card in instance_cards:
            if not card.startswith("x"):
                continue
            name, nodes, cell = nodes_of(card)
            nodes = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            path = prefix + name
            if MOS.match(cell):
                if len(nodes) != 4:
                    raise NetlistError(f"{path}: a MOS needs four nodes, has {len(nodes)}")
                found.append((path, cell, nodes))
            elif cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{path}: {cell} has {len(ports)} ports, {len(nodes)} given")
                expand(body, path + ".", dict(zip(ports, nodes)))

    expand(top, "", {})
    return found


def transistors(text):
    """(path, drain, gate, source, bulk) of every kit MOS, with flat node names."""
    return [(path, *nodes) for path, _, nodes in mos_devices(text)]


def with_includes(path, root):
    """A SPICE file with every .include it makes written in place.

    An include is looked up beside the including file first, then under
    root, as ngspice and the project's decks expect.
    """
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("\"'")
            target = next((base / name for base in (path.parent, Path(root)) if (base / name).is_file()), None)
            if target is None:
                raise NetlistError(f"{path}: included file {name} not found")
            lines.append(with_includes(target, root))
        else:
            lines.append(line)
    return "\n".join(lines)


def read_deck(folder):
    """The deck and cells that a signoff run folder holds, as one text."""
    folder = Path(folder)
    parts = sorted(folder.glob("*.sp")) + sorted(folder.glob("*.spice")) + sorted(folder.glob("*.cir"))
    if not parts:
        raise NetlistError(f"{folder}: no netlist")
    return "\n".join(path.read_text() for path in parts)
