"""Diffusion and wiring capacitance of da against db and ga against gb in an extracted netlist."""

import argparse
import sys
from pathlib import Path

from finsco.extraction import ExtractionError, mos_card, value_of

PAIRS = [("da", "db"), ("ga", "gb")]
LIMIT_PERCENT = 1.0


def loads(text, nets):
    """Per net: MOS diffusion area and perimeter, and the sum of the C cards
    on it. A drain or source counts when it, or the device's bulk, is on the
    net, because a diffusion's junction loads its bulk as much as its own node."""
    totals = {net: {"area": 0.0, "perimeter": 0.0, "capacitance": 0.0} for net in nets}
    found = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        kind = words[0][0].lower()
        try:
            card = mos_card(line) if kind == "x" else None
            if card:
                (_, drain, gate, source, bulk, _), values = card
                found.update((drain, gate, source, bulk))
                for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                    for net in {node, bulk} & set(nets):
                        totals[net]["area"] += value_of(values.get(area, "0"))
                        totals[net]["perimeter"] += value_of(values.get(perimeter, "0"))
            elif kind == "c" and len(words) == 4:
                value = value_of(words[3])
                found.update(words[1:3])
                for net in set(words[1:3]) & set(nets):
                    totals[net]["capacitance"] += value
            elif kind == "x" and len(words) >= 3:
                found.update(words[1:])
            else:
                raise ExtractionError(f"cannot read '{line}'")
        except ExtractionError as error:
            raise ExtractionError(f"line {number}: {error}") from None
    missing = [net for net in nets if net not in found]
    if missing:
        raise ExtractionError(f"no card on {', '.join(missing)}")
    return totals


def difference(first, second):
    """first against second in percent of their mean."""
    mean = (first + second) / 2
    return 0.0 if mean == 0 else 100 * (first - second) / mean


def report(totals):
    """Printed table and the pairs that differ by more than the limit."""
    rows, failures = [], []
    for first, second in PAIRS:
        for quantity, unit, scale in (("area", "um2", 1.0), ("perimeter", "um", 1.0),
                                      ("capacitance", "fF", 1e15)):
            first_total, second_total = totals[first][quantity] * scale, totals[second][quantity] * scale
            percent = difference(first_total, second_total)
            rows.append(f"{first}/{second} {quantity + ' ' + unit:16} {first_total:10.2f} {second_total:10.2f} {percent:+8.2f} %")
            if abs(percent) > LIMIT_PERCENT:
                failures.append(f"{first}/{second} {quantity}")
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Magic's netlist, flat or merged")
    args = parser.parse_args(argv)
    nets = [net for pair in PAIRS for net in pair]
    try:
        totals = loads(args.netlist.read_text(), nets)
    except OSError as error:
        sys.exit(f"symmetry: cannot read {args.netlist}: {error.strerror}")
    except ExtractionError as error:
        sys.exit(f"symmetry: {args.netlist}: {error}")
    rows, failures = report(totals)
    print("\n".join(rows))
    if failures:
        sys.exit(f"symmetry: {args.netlist}: over {LIMIT_PERCENT:g} % on {', '.join(failures)}")
    print(f"symmetry: every pair within {LIMIT_PERCENT:g} %")


if __name__ == "__main__":
    main()
