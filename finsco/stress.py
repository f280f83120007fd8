"""Largest voltage across any MOS terminal pair in a transient."""

import itertools
import os
import sys
from pathlib import Path

import numpy as np

from finsco import netlist, raw

TERMINALS = ("drain", "gate", "source", "bulk")


def node_voltage(vectors, node):
    if node in netlist.GROUND:
        return None
    key = f"v({node})"
    if key not in vectors:
        raise KeyError(f"no voltage saved for node {node}")
    return vectors[key]


def worst_pair(devices, vectors):
    """(volts, device, pair) of the largest |v(a) - v(b)| over every device and time."""
    if not devices:
        raise ValueError("no MOS device in the netlist")
    worst = (-1.0, None, None)
    for path, *nodes in devices:
        waves = [node_voltage(vectors, node) for node in nodes]
        for (first, a), (second, b) in itertools.combinations(zip(TERMINALS, waves), 2):
            if a is None and b is None:
                continue
            difference = a if b is None else (-b if a is None else a - b)
            value = float(np.max(np.abs(difference)))
            if value > worst[0]:
                worst = (value, path, f"{first}-{second}")
    return worst


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"])
    name = argv[2] if len(argv) > 2 else "stress.raw"
    devices = netlist.transistors(netlist.read_deck(folder))
    vectors = raw.read(folder / name)
    volts, path, pair = worst_pair(devices, vectors)
    print(f"worst terminal pair: {path} {pair}")
    print(f"mos_count = {len(devices)}")
    print(f"vmax_pair_v = {volts:.4f}")


if __name__ == "__main__":
    main(sys.argv)
