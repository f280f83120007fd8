"""Parallel MOS fingers of an extracted netlist merged into whole devices."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("ad", "as", "pd", "ps")
OTHER_SIDE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")


class ExtractionError(ValueError):
    pass


def value_of(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ExtractionError(f"not a number: '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def mos_card(line):
    """Name, nodes, model and parameters of a MOS card, or None."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    positional = [word for word in words if "=" not in word]
    if not MOS.match(positional[-1].lower()):
        return None
    if len(positional) != 6:
        raise ExtractionError(f"MOS card without four nodes: '{line}'")
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
    unknown = set(values) - {"w", "l", "nf", *SUMMED}
    if unknown:
        raise ExtractionError(f"{positional[0]} has parameters that cannot be merged: {sorted(unknown)}")
    if "w" not in values or "l" not in values:
        raise ExtractionError(f"{positional[0]} has no w or l")
    return positional, values


def merge(text):
    """The netlist with each group of parallel fingers (same model, gate,
    bulk, l and w, same drain and source in either order) written as one
    instance of summed w with nf the finger count. A group takes the place
    of its first finger, and every other card is kept as it is."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ExtractionError("continuation lines are not expected in Magic's netlist")

    groups = {}
    first_line = {}
    for index, line in enumerate(lines):
        card = mos_card(line)
        if card is None:
            continue
        (name, drain, gate, source, bulk, model), values = card
        key = (model.lower(), gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        if key not in groups:
            groups[key] = dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk,
                               model=model, l=values["l"], w=0.0, nf=0,
                               sums=dict.fromkeys(SUMMED, 0.0))
            first_line[index] = key
        group = groups[key]
        group["w"] += value_of(values["w"])
        group["nf"] += int(values.get("nf", "1"))

        # a finger drawn the other way round adds its drain to the group's source
        for size in SUMMED:
            own = size if drain == group["drain"] else OTHER_SIDE[size]
            group["sums"][own] += value_of(values.get(size, "0"))

    output = []
    for index, line in enumerate(lines):
        if index in first_line:
            group = groups[first_line[index]]
            sizes = " ".join(f"{key}={group['sums'][key]:.6g}" for key in SUMMED)
            output.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} "
                          f"{group['bulk']} {group['model']} w={group['w']:.6g} "
                          f"l={group['l']} nf={group['nf']} {sizes}")
        elif mos_card(line) is None:
            output.append(line)
    return "\n".join(output) + "\n"


def count_mos(text):
    return sum(1 for line in text.splitlines() if mos_card(line) is not None)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="Magic's netlist")
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    text = args.source.read_text()
    try:
        result = merge(text)
    except ExtractionError as error:
        sys.exit(f"{args.source}: {error}")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(result)
    print(f"{args.target}: {count_mos(result)} MOS instances from {count_mos(text)}")


if __name__ == "__main__":
    main()
