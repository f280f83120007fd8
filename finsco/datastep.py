"""Data step and carrier drift at every coarse code, from zero crossings."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from finsco import netlist, raw

CODES = 16
READ_SLOTS = 4
GAP = 1.5e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable number '{text}'")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def timing(deck):
    """t_first, t_code and t_slot from the deck's .param cards."""
    found = {}
    for name in ("t_first", "t_code", "t_slot"):
        match = re.search(rf"^\.param\b.*\b{name}=(\S+)", deck, re.M | re.I)
        if not match:
            raise ValueError(f"the deck sets no {name}")
        found[name] = value(match[1])
    return found["t_first"], found["t_code"], found["t_slot"]


def rising_crossings(time, wave):
    """Times where wave rises through zero, by linear interpolation."""
    index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(crossings, start, stop):
    inside = crossings[(crossings >= start) & (crossings < stop)]
    if len(inside) < 3:
        raise ValueError(f"fewer than three crossings between {start:.4g} and {stop:.4g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def steps(time, tank, t_first, t_code, t_slot):
    """(step_hz, drift_hz) for every code.

    The last four slots of each code hold data low, high, low, high; the
    slots before them are the bank's settling time.
    Weights -1, 3, -3, 1 cancel a linear drift of the carrier; the drift is
    the difference between the two data-low slots.
    """
    if time[-1] < t_first + CODES * t_code - GAP:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before the last code")
    crossings = rising_crossings(time, tank)
    results = []
    for code in range(CODES):
        base = t_first + (code + 1) * t_code - READ_SLOTS * t_slot
        slots = [frequency(crossings, base + k * t_slot + GAP, base + (k + 1) * t_slot) for k in range(READ_SLOTS)]
        step = (-slots[0] + 3 * slots[1] - 3 * slots[2] + slots[3]) / 4
        results.append((step, abs(slots[2] - slots[0])))
    return results


def gate_drive(time, gate, supply, t_first, t_code, t_slot):
    """Lowest switch-gate level, as a share of the supply, where a data-low window opens.

    In the data-low slots the switch is on, so its gate must be up by the
    time each read window opens.
    """
    if time[-1] < t_first + CODES * t_code - GAP:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before the last code")
    opening = []
    for code in range(CODES):
        base = t_first + (code + 1) * t_code - READ_SLOTS * t_slot
        opening += [base + k * t_slot + GAP for k in range(0, READ_SLOTS, 2)]
    return float(np.min(np.interp(opening, time, gate))) / supply


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"])
    deck = netlist.read_deck(folder)
    vectors = raw.read(folder / "datastep.raw")
    tank = vectors["v(xdut.da)"] - vectors["v(xdut.db)"]
    slots = timing(deck)
    results = steps(vectors["time"], tank, *slots)
    supply = float(vectors["v(vdd)"][0])
    share = gate_drive(vectors["time"], vectors["v(xdut.xcore.xmod.datab)"], supply, *slots)
    for code, (step, drift) in enumerate(results):
        print(f"code {code}: step {step / 1e3:.1f} kHz, drift {drift / 1e3:.1f} kHz")
    print(f"step_min_khz = {min(step for step, _ in results) / 1e3:.2f}")
    print(f"step_max_khz = {max(step for step, _ in results) / 1e3:.2f}")
    print(f"null_khz = {max(drift for _, drift in results) / 1e3:.2f}")
    print(f"switch_gate_pct = {100 * share:.1f}")


if __name__ == "__main__":
    main(sys.argv)
