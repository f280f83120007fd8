"""The bank's off rail and its off switch nodes through the code edges."""

import os
import sys
from pathlib import Path

import numpy as np

from finsco import raw

AVERAGE = 1e-9
SETTLE = 20e-9
BITS = 4
# the drawn core is flat, so its bank nets are xbank_NET; the schematic keeps xbank.NET
PREFIXES = ("v(xdut.xcore.xbank_", "v(xdut.xcore.xbank.")
NODES = ("xp", "yp", "xs", "ys")


def bank_node(vectors, net):
    """A bank net's voltage under either the extracted or the schematic name."""
    for prefix in PREFIXES:
        if f"{prefix}{net})" in vectors:
            return vectors[f"{prefix}{net})"]
    raise KeyError(f"no voltage saved for the bank net {net}")


def code_pin(vectors, bit):
    key = f"v(code{bit})"
    if key not in vectors:
        raise KeyError(f"no voltage saved for {key}")
    return vectors[key]


def first_edge(time, pins, level):
    """Time of the first crossing of level by any code pin."""
    found = []
    for wave in pins:
        above = wave > level
        change = np.flatnonzero(above[1:] != above[:-1])
        if len(change):
            found.append(time[change[0] + 1])
    if not found:
        raise ValueError("no code pin moves in this run")
    return min(found)


def averages(time, wave, start, stop, width=AVERAGE):
    """Means of wave over consecutive windows of the given width from start to stop."""
    edges = np.arange(start, stop - width / 2, width)
    if len(edges) == 0:
        raise ValueError(f"no {width * 1e9:g} ns window between {start:.4g} and {stop:.4g} s")
    means = []
    for begin in edges:
        samples = np.interp(np.linspace(begin, begin + width, 41), time, wave)
        means.append(float((samples.sum() - (samples[0] + samples[-1]) / 2) / (len(samples) - 1)))
    return np.array(means)


def rail_step(time, rail, edge, width=AVERAGE):
    """Largest move of the rail from its mean over the window before the first edge."""
    before = averages(time, rail, edge - 10 * width, edge, 10 * width)[0]
    after = averages(time, rail, edge, time[-1], width)
    return float(np.max(np.abs(after - before)))


def settled(time, off, settle):
    """off, less the first settle seconds of every stretch in which it holds."""
    starts = np.flatnonzero(off & ~np.concatenate(([False], off[:-1])))
    since = np.full(len(time), -np.inf)
    for start in starts:
        since[start:] = time[start:] - time[start]
    return off & (since >= settle)


def off_node_min(time, vectors, edge, level, settle=0.0):
    """(volts, net, time) of the lowest switch node of an off bit after the first edge.

    A bit is off while its code pin is below level. With settle, the first
    settle seconds after each turn-off are left out.
    """
    worst = (np.inf, None, None)
    for bit in range(BITS):
        off = (code_pin(vectors, bit) < level) & (time >= edge)
        off = settled(time, off, settle) if settle else off
        if not off.any():
            continue
        for node in NODES:
            wave = bank_node(vectors, f"{node}{bit}")
            index = np.flatnonzero(off)[np.argmin(wave[off])]
            if wave[index] < worst[0]:
                worst = (float(wave[index]), f"{node}{bit}", float(time[index]))
    if worst[1] is None:
        raise ValueError("no bit is off after the first code edge")
    return worst


def off_supply(vectors):
    """(name, wave) of the supply that the off switch nodes are pulled up to."""
    try:
        return "rail", bank_node(vectors, "rail")
    except KeyError:
        return "vdd", vectors["v(vdd)"]


def measure(vectors):
    time = vectors["time"]
    level = float(vectors["v(vdd)"][0]) / 2
    edge = first_edge(time, [code_pin(vectors, bit) for bit in range(BITS)], level)
    step = rail_step(time, off_supply(vectors)[1], edge)
    return step, off_node_min(time, vectors, edge, level), off_node_min(time, vectors, edge, level, SETTLE)


def main(argv):
    name = argv[1] if len(argv) > 1 else "startup.raw"
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    vectors = raw.read(path)
    step, (volts, net, at), (settled_volts, settled_net, settled_at) = measure(vectors)
    print(f"off switch nodes pulled up to {off_supply(vectors)[0]}")
    print(f"lowest off switch node: {net} at {at * 1e9:.2f} ns")
    print(f"lowest settled off switch node: {settled_net} at {settled_at * 1e9:.2f} ns")
    print(f"rail_step_mv = {step * 1e3:.2f}")
    print(f"off_node_min_v = {volts:.4f}")
    print(f"off_node_settled_v = {settled_volts:.4f}")


if __name__ == "__main__":
    main(sys.argv)
