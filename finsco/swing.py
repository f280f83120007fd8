"""PA-driver swing while ready is high, worst 2 ns window, between the rails."""

import os
import sys
from pathlib import Path

import numpy as np

from finsco import raw

WINDOW = 2e-9
STEP = 0.25e-9
OUTPUTS = ("v(driverp)", "v(drivern)")


def high_intervals(time, wave, level):
    """(start, stop) of every stretch where wave is above level."""
    above = wave > level
    edges = np.flatnonzero(np.diff(above.astype(int)))
    crossings = []
    for index in edges:
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    marks = ([time[0]] if above[0] else []) + crossings + ([time[-1]] if above[-1] else [])
    return list(zip(marks[0::2], marks[1::2]))


def overlap(first, second):
    """Stretches that lie in both lists of intervals."""
    found = []
    for start, stop in first:
        for other_start, other_stop in second:
            low, high = max(start, other_start), min(stop, other_stop)
            if high > low:
                found.append((low, high))
    return found


def clipped_swing(wave, supply):
    """Share of the rail covered by wave, counting nothing beyond either rail."""
    return (min(wave.max(), supply) - max(wave.min(), 0.0)) / supply


def worst_window(vectors, width=WINDOW, step=STEP):
    """(percent, start time) of the smallest swing of either driver output.

    Windows of the given width slide through every stretch where ready and
    en are both above half the supply. A stretch shorter than one window is
    judged whole, so a short ready pulse is never skipped.
    """
    time = vectors["time"]
    supply = float(vectors["v(vdd)"][0])
    if supply <= 0:
        raise ValueError("the supply is not positive at time zero")
    ready = high_intervals(time, vectors["v(ready)"], supply / 2)
    enabled = high_intervals(time, vectors["v(en)"], supply / 2)
    stretches = overlap(ready, enabled)
    if not stretches:
        raise ValueError("ready is never high while en is high")
    outputs = [vectors[name] for name in OUTPUTS]
    worst = (np.inf, None)
    for start, stop in stretches:
        starts = np.arange(start, max(stop - width, start) + step / 2, step)
        for begin in starts:
            end = min(begin + width, stop)
            low, high = np.searchsorted(time, [begin, end], side="left")
            if high - low < 2:
                raise ValueError(f"fewer than two samples in the window at {begin:.4g} s")
            for wave in outputs:
                share = 100 * clipped_swing(wave[low:high], supply)
                if share < worst[0]:
                    worst = (share, begin)
    return worst


def main(argv):
    name = argv[1] if len(argv) > 1 else "startup.raw"
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    percent, start = worst_window(raw.read(path))
    print(f"worst driver window starts at {start * 1e9:.2f} ns")
    print(f"driver_swing_pct = {percent:.2f}")


if __name__ == "__main__":
    main(sys.argv)
