"""Data step and carrier drift at every coarse code, from zero crossings."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from finsco import probes, raw

CODES = 16
GROUPS = 2
GROUP = re.compile(r"^\.param group=0\s*$", re.M | re.I)
# the flat extraction of finsco_core names the mod cell's nets xmod_NET
SCHEMATIC_GATE = "v(xdut.xcore.xmod.datab)"
EXTRACTED_GATE = "v(xdut.xcore.xmod_datab)"
BIAS = "v(xdut.vb)"
READ_SLOTS = 4
GAP = 1.5e-9
# A carrier period this close to a whole number of time steps is read again at
# RETRY_STEP, which moves every period from 37 to 46 steps by 0.56 to 0.70 of a step.
SLOW_BEAT = 0.035
RETRY_STEP = "9.85p"
PULSED = re.compile(r"^(vcode([0-2]) code[0-2]drive 0 )pulse\(.*$", re.M | re.I)
TRAN = re.compile(r"^\.tran .*$", re.M | re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable number '{text}'")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def parameters(deck, names, error=ValueError, deck_name="the deck"):
    """Values of the named .param cards of a deck, in the order named."""
    found = []
    for name in names:
        match = re.search(rf"^\.param\b.*\b{name}=(\S+)", deck, re.M | re.I)
        if not match:
            raise error(f"{deck_name} sets no {name}")
        found.append(value(match[1]))
    return tuple(found)


def timing(deck):
    """t_first, t_code and t_slot from the deck's .param cards."""
    return parameters(deck, ("t_first", "t_code", "t_slot"))


def cubic(times, values, at):
    """Value and slope at `at` of the cubic through four samples (one row per crossing)."""
    value = np.zeros(len(at))
    slope = np.zeros(len(at))
    for j in range(4):
        others = [m for m in range(4) if m != j]
        scale = values[:, j] / np.prod([times[:, j] - times[:, m] for m in others], axis=0)
        value += scale * np.prod([at - times[:, m] for m in others], axis=0)
        for m in others:
            rest = [n for n in others if n != m]
            slope += scale * np.prod([at - times[:, n] for n in rest], axis=0)
    return value, slope


def rising_crossings(time, wave):
    """Times where wave rises through zero.

    A straight line between two samples 10 ps apart misplaces a crossing
    of the tank by a few fs, which moved the step by up to 40 kHz against
    a 5 ps run, so each crossing is solved on the cubic through its four
    nearest samples.
    """
    index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    index = index[(index >= 1) & (index + 2 < len(wave))]
    times = np.stack([time[index + k] for k in (-1, 0, 1, 2)], axis=1)
    values = np.stack([wave[index + k] for k in (-1, 0, 1, 2)], axis=1)
    at = times[:, 1] - values[:, 1] * (times[:, 2] - times[:, 1]) / (values[:, 2] - values[:, 1])
    for _ in range(6):
        value, slope = cubic(times, values, at)
        at = at - value / slope
    return at


def read_windows(time, t_first, t_code, t_slot, codes):
    """(start, stop) of the four read windows of every code, once the run is known to reach the last."""
    if time[-1] < t_first + codes * t_code - GAP:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before the last code")
    found = []
    for code in range(codes):
        base = t_first + (code + 1) * t_code - READ_SLOTS * t_slot
        found.append([(base + k * t_slot + GAP, base + (k + 1) * t_slot) for k in range(READ_SLOTS)])
    return found


def slot_frequencies(crossings, windows, step):
    """Carrier frequency in each window.

    At a fixed time step the integration error of a cycle depends on where
    the cycle falls on the grid, so a crossing is off by an amount that
    repeats with its place in the step (up to 90 fs seen). Each window gets
    its own line through its crossings, and one sine and cosine of the
    crossing's place in the step, common to every window, takes that error.
    """
    picked = [crossings[(crossings >= start) & (crossings < stop)] for start, stop in windows]
    for (start, stop), inside in zip(windows, picked):
        if len(inside) < 3:
            raise ValueError(f"fewer than three crossings between {start:.4g} and {stop:.4g} s")
    count = len(picked)
    origin = picked[0][0]
    rows, times = [], []
    for slot, inside in enumerate(picked):
        for cycle, when in enumerate(inside):
            row = np.zeros(2 * count + 2)
            row[slot] = 1.0
            row[count + slot] = cycle
            angle = 2 * np.pi * ((when / step) % 1.0)
            row[-2:] = np.cos(angle), np.sin(angle)
            rows.append(row)
            times.append(when - origin)
    solution = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)[0]
    return 1.0 / solution[count:2 * count]


def grid_offset(period, step):
    """Distance of period / step from the nearest whole number.

    Near zero, consecutive cycles sit at almost the same place on the grid,
    their errors add up into a slow swing of the carrier, and windows 16 ns
    apart read that swing as a step.
    """
    ratio = period / step
    return abs(ratio - round(ratio))


def steps(time, tank, t_first, t_code, t_slot, codes=CODES):
    """(step_hz, drift_hz, grid offset) for every code.

    The last four slots of each code hold data low, high, low, high; the
    slots before them are the bank's settling time.
    Weights -1, 3, -3, 1 cancel a linear and a quadratic drift of the
    carrier; the drift is the difference between the two data-low slots.
    """
    every_code = read_windows(time, t_first, t_code, t_slot, codes)
    crossings = rising_crossings(time, tank)
    grid = float(np.median(np.diff(time)))
    results = []
    for windows in every_code:
        slots = slot_frequencies(crossings, windows, grid)
        step = (-slots[0] + 3 * slots[1] - 3 * slots[2] + slots[3]) / 4
        results.append((step, abs(slots[2] - slots[0]), grid_offset(1 / np.mean(slots), grid)))
    return results


def bias_moves(time, vb, t_first, t_code, t_slot, codes=CODES):
    """Move of vb's mean between the two data-low read windows of every code.

    It is read over the same windows as the carrier, so it can be set
    beside each code's drift.
    """
    moves = []
    for code, windows in enumerate(read_windows(time, t_first, t_code, t_slot, codes)):
        means = []
        for start, stop in windows[0::2]:
            inside = (time >= start) & (time < stop)
            if inside.sum() < 2:
                raise ValueError(f"fewer than two samples of vb in a window of code {code}")
            means.append(float(np.mean(vb[inside])))
        moves.append(abs(means[1] - means[0]))
    return moves


def gate_drive(time, gate, supply, t_first, t_code, t_slot, codes=CODES):
    """Lowest switch-gate level, as a share of the supply, where a data-low window opens.

    In the data-low slots the switch is on, so its gate must be up by the
    time each read window opens.
    """
    opening = [start for windows in read_windows(time, t_first, t_code, t_slot, codes) for start, _ in windows[0::2]]
    return float(np.min(np.interp(opening, time, gate))) / supply


def group_deck(template, group, error=ValueError, deck_name="the deck"):
    """The deck with its '.param group=0' card set to group."""
    marked, count = GROUP.subn(f".param group={group}", template)
    if count != 1:
        raise error(f"{deck_name} needs exactly one '.param group=0' card")
    return marked


def held_deck(deck, code, step=RETRY_STEP):
    """The group deck with code[2:0] held at code from the start, run for one code at another step."""
    held, count = PULSED.subn(lambda match: f"{match[1]}{{vdd*{(code >> int(match[2])) & 1}}}", deck)
    if count != 3:
        raise ValueError("the deck needs pulse sources on code0drive to code2drive")
    held, count = TRAN.subn(f".tran {step} {{t_first+t_code}} 0 {step}", held)
    if count != 1:
        raise ValueError("the deck needs exactly one .tran card")
    return held


def simulate(template, folder):
    """Run every group side by side, each in its own folder; the folders in group order."""
    return run_decks(folder, [(f"group{group}", group_deck(template, group)) for group in range(GROUPS)])


def run_decks(folder, decks, output="datastep.raw"):
    """Run (name, deck) pairs side by side, each in its own folder, each writing output; the folders in order."""
    folders, runs = [], []
    for name, deck in decks:
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text(deck)
        (run / ".spiceinit").write_text(probes.SPICEINIT)
        log = open(run / "run.log", "w")
        runs.append((subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT), log))
        folders.append(run)
    failed = []
    for run, (process, log) in zip(folders, runs):
        process.wait()
        log.close()
        text = (run / "run.log").read_text()
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if process.returncode != 0 or errors or not (run / output).is_file():
            failed.append(run)
    if failed:
        raise RuntimeError("ngspice failed in " + ", ".join(str(run) for run in failed) + "; see run.log")
    return folders


def measure(folder, deck, codes=CODES // GROUPS):
    """(results, gate share, vb moves) of one run folder."""
    vectors = raw.read(folder / "datastep.raw")
    gate = next((vectors[name] for name in (SCHEMATIC_GATE, EXTRACTED_GATE) if name in vectors), None)
    if gate is None:
        raise ValueError(f"{folder}: the run saved no data switch gate")
    if BIAS not in vectors:
        raise ValueError(f"{folder}: the run saved no {BIAS}")
    tank = vectors["v(xdut.da)"] - vectors["v(xdut.db)"]
    slots = timing(deck)
    results = steps(vectors["time"], tank, *slots, codes=codes)
    supply = float(vectors["v(vdd)"][0])
    share = gate_drive(vectors["time"], gate, supply, *slots, codes=codes)
    moves = bias_moves(vectors["time"], vectors[BIAS], *slots, codes=codes)
    return results, share, moves


def read_again(folder, folders, measured):
    """Codes whose carrier beats slowly with the grid, each run alone at RETRY_STEP.

    The figures of the group runs are replaced in place; the codes read
    again are returned.
    """
    slow = [(group, index) for group, (results, _, _) in enumerate(measured)
            for index, (_, _, offset) in enumerate(results) if offset < SLOW_BEAT]
    if not slow:
        return []
    decks = []
    for group, index in slow:
        deck = held_deck((folders[group] / "run.sp").read_text(), index)
        decks.append((f"code{group * CODES // GROUPS + index}", deck))
    runs = run_decks(folder, decks)
    for (group, index), run in zip(slow, runs):
        (result,), share, (move,) = measure(run, (run / "run.sp").read_text(), codes=1)
        if result[2] < SLOW_BEAT:
            raise ValueError(f"{run}: the carrier still beats slowly with the {RETRY_STEP} grid")
        results, group_share, moves = measured[group]
        results[index] = result
        moves[index] = move
        measured[group] = (results, min(group_share, share), moves)
    return [group * CODES // GROUPS + index for group, index in slow]


def report(results, share, moves):
    for code, ((step, drift, offset), move) in enumerate(zip(results, moves)):
        print(f"code {code}: step {step / 1e3:.1f} kHz, drift {drift / 1e3:.1f} kHz, vb moved {move * 1e3:.2f} mV,"
              f" grid offset {offset:.3f}")
    print(f"step_min_khz = {min(step for step, _, _ in results) / 1e3:.2f}")
    print(f"step_max_khz = {max(step for step, _, _ in results) / 1e3:.2f}")
    print(f"null_khz = {max(drift for _, drift, _ in results) / 1e3:.2f}")
    print(f"null_vb_mv = {max(moves) * 1e3:.3f}")
    print(f"switch_gate_pct = {100 * share:.1f}")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m finsco.datastep TEMPLATE")
    folder = Path(os.environ["SIGNOFF_DIR"])
    template = probes.assemble(Path(argv[1]), Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    if "finsco_mod" not in probes.provided_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text()):
        template = template.replace(SCHEMATIC_GATE, EXTRACTED_GATE)
    try:
        folders = simulate(template, folder)
        measured = [measure(run, (run / "run.sp").read_text()) for run in folders]
        again = read_again(folder, folders, measured)
    except (RuntimeError, ValueError, raw.RawError) as error:
        print(error, file=sys.stderr)
        return 1
    for code in again:
        print(f"code {code} read again alone at a {RETRY_STEP}s step")
    report([result for results, _, _ in measured for result in results], min(share for _, share, _ in measured),
           [move for _, _, moves in measured for move in moves])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
