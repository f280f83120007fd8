"""make model: the model commands on the last sign-off run's netlists, and the runs the datasheet sets beside them."""

import argparse
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from finsco import cycle, datastep, probes, startup

CONFIG = "signoff/finsco.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COMMANDS = {  # bench: (module, deck)
    "noise": ("finsco.noise", "benches/noise.spice"),
    "model": ("finsco.frequency", "benches/model.spice"),
}
SCHEMATIC_BENCHES = ("range", "loopgain")
SCHEMATIC_CORNERS = ("tt", "ss_cold")
PARTS = ("commands", "waveform", "schematic", "schematic_startup", "pulling", "loopgain")

# The startup bench writes en and ready to its raw file but not the tank or
# vb, so the waveform run adds them to the write line of the same deck.
WAVEFORM_VECTORS = ("v(xdut.da)", "v(xdut.db)", "v(xdut.vb)", "v(xdut.xdetector.half)", "v(vthr)")
WRITE = re.compile(r"^write startup\.raw .*$", re.M)
# The startup bench also writes the bank's switch nodes under the extracted
# core's flat names, which the schematic lacks, so on the schematic the
# write line keeps only the vectors that both views have.
SCHEMATIC_WRITE = "write startup.raw v(vdd) v(en) v(ready) v(driverp) v(drivern) " + " ".join(WAVEFORM_VECTORS)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class ModelRunError(RuntimeError):
    pass


# REVISIONS
def git(folder, *words):
    result = subprocess.run(["git", "-C", str(folder), *words], capture_output=True)
    return result.stdout if result.returncode == 0 else None


def checkout_revision(folder):
    """(short revision, True when tracked files differ from it) of the checkout at folder, or (None, False)."""
    folder = Path(folder).resolve()
    top = git(folder, "rev-parse", "--show-toplevel")
    if top is None or Path(top.decode().strip()).resolve() != folder:
        return None, False
    short = git(folder, "rev-parse", "--short", "HEAD").decode().strip()
    changes = git(folder, "status", "--porcelain", "--untracked-files=no")
    return short, bool(changes and changes.strip())


def signoff_revision(folder):
    """(revision, files whose recorded hash differs from it) of the sign-off run in folder.

    report.json records the hash of every input but not the revision, so
    the revision is the checkout's that holds the build folder, and each
    tracked input is checked against that revision's copy.
    """
    folder = Path(folder).resolve()
    report = json.loads((folder / "report.json").read_text())
    recorded = report.get("revision") or report.get("commit")
    if recorded:
        return str(recorded)[:7], []
    checkout = folder.parents[2]
    revision, _ = checkout_revision(checkout)
    if revision is None:
        return None, []
    differ = []
    for path, digest in sorted(report.get("inputs", {}).items()):
        text = git(checkout, "show", f"{revision}:{path}")
        if text is None:
            continue
        if hashlib.sha256(text).hexdigest() != digest:
            differ.append(path)
    return revision, differ


# CORNER HEADERS
def corner_settings(header):
    """vdd, temp, process and seed from a sign-off corner header."""
    found = {}
    for name, pattern in (("vdd", r"^\.param\s+vdd\s*=\s*(\S+)"), ("temp", r"^\.temp\s+(\S+)"),
                          ("process", r"/corners/(\w+)\.spice"), ("seed", r"^\.option\s+seed\s*=\s*(\d+)")):
        match = re.search(pattern, header, re.M | re.I)
        if match:
            found[name] = match[1]
    for name in ("vdd", "temp"):
        if name not in found:
            raise ModelRunError(f"the corner header sets no {name}")
    return found


def corner_source(signoff, corner, benches):
    """Folder of the sign-off run holding header.spice and cells.spice for the corner, first of benches."""
    for bench in benches:
        folder = Path(signoff) / "spec" / bench / corner
        if (folder / "header.spice").is_file() and (folder / "cells.spice").is_file():
            return folder
    raise ModelRunError(f"no header.spice and cells.spice for {corner} under {signoff}/spec/{{{','.join(benches)}}}")


def take_inputs(source, folder):
    """Copies of the corner's header and netlist in the run folder, which the run then names."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copyfile(source / name, folder / name)
    return folder / "header.spice", folder / "cells.spice"


def figures(text):
    """Every 'name = number' line, the last value of each name."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


# MODEL COMMANDS
def run_command(root, signoff, out, corner, bench):
    module, deck = COMMANDS[bench]
    folder = out / corner / bench
    record = {"part": "commands", "bench": bench, "corner": corner, "folder": str(folder), "view": "model"}
    try:
        source = corner_source(signoff, corner, (bench,))
        header, cells = take_inputs(source, folder)
        settings = corner_settings(header.read_text())
    except (ModelRunError, OSError) as error:
        return {**record, "status": "fail", "reason": str(error)}
    record["source"] = str(source)
    env = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_HEADER=str(header.resolve()),
               SIGNOFF_NETLIST=str(cells.resolve()), SIGNOFF_CORNER=corner,
               SIGNOFF_VDD=settings["vdd"], SIGNOFF_TEMP=settings["temp"])
    if "process" in settings:
        env["SIGNOFF_PROCESS"] = settings["process"]
    if "seed" in settings:
        env["SIGNOFF_SEED"] = settings["seed"]
    command = ["python3", "-m", module, deck]
    record["command"] = " ".join(command)
    result = subprocess.run(command, cwd=root, env=env, capture_output=True, text=True)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return {**record, "status": "fail", "reason": f"exit {result.returncode}; see {folder}/command.log"}
    return {**record, "status": "pass", "figures": figures(result.stdout)}


# SCHEMATIC AND PULLING
def run_signoff(root, part, benches, corners, folder, jobs, schematic=False):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(folder)]
    if schematic:
        command.insert(command.index("--corner"), "--schematic")
    record = {"part": part, "benches": list(benches), "corners": list(corners), "folder": str(folder),
              "view": "schematic" if schematic else "extracted", "command": " ".join(command)}
    folder.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{folder.name}.log"
    log.write_text(result.stdout + result.stderr)
    failed = run_failures(result.stdout + result.stderr, benches, corners)
    # signoff sim also exits 1 when a row misses, which on the schematic is a result, not a failed run
    if result.returncode not in (0, 1) or failed:
        return {**record, "status": "fail", "reason": f"{', '.join(failed) or f'exit {result.returncode}'}; see {log}"}
    return {**record, "status": "pass"}


def run_failures(text, benches, corners):
    """Bench runs of a signoff sim log that printed no figures, or none at all."""
    failed = []
    for bench in benches:
        for corner in corners:
            lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
            if not lines or "=" not in lines[0]:
                failed.append(f"{bench} at {corner} made no figures")
    return failed


# ENABLE-TO-READY WAVEFORM
def waveform_deck(root, header, cells, schematic=False):
    deck = probes.assemble(root / "benches" / "startup.spice", root, header, cells)
    if schematic:
        deck, count = WRITE.subn(SCHEMATIC_WRITE, deck)
    else:
        deck, count = WRITE.subn(lambda match: match[0] + " " + " ".join(WAVEFORM_VECTORS), deck)
    if count != 1:
        raise ModelRunError("the startup deck needs exactly one 'write startup.raw' line")
    return deck


def deck_times(deck):
    """t_code0 from the deck's .param cards, the end of the window that gives vb's final value."""
    match = re.search(r"^\.param\b.*\bt_code0=(\S+)", deck, re.M | re.I)
    if not match:
        raise ModelRunError("the startup deck sets no t_code0")
    return datastep.value(match[1])


def measure_waveform(folder, deck):
    """Enable, bias, threshold and ready times of one waveform run, in seconds."""
    names = ["v(vdd)", "v(en)", "v(ready)", *WAVEFORM_VECTORS]
    vectors = cycle.read(folder / "startup.raw", names)
    time_axis = vectors["time"]
    supply = float(vectors["v(vdd)"][0])
    code_edge = deck_times(deck)
    enable = startup.crossing(time_axis, vectors["v(en)"], supply / 2, time_axis[0])
    ready = startup.crossing(time_axis, vectors["v(ready)"], supply / 2, enable)
    final = startup.final_value(time_axis, vectors["v(xdut.vb)"], code_edge - 10e-9, code_edge)
    bias = startup.bias_time(time_axis, vectors["v(xdut.vb)"], enable, final)
    threshold = startup.crossing(time_axis, vectors["v(xdut.xdetector.half)"] - vectors["v(vthr)"], 0.0, enable)
    return {"t_enable_s": enable, "t_bias_s": bias, "t_threshold_s": threshold, "t_ready_s": ready,
            "vb_final_v": final, "bias_time_s": bias - enable, "detector_delay_s": ready - threshold}


def run_waveform(root, signoff, out, corner, schematic=False):
    """The startup deck at one corner on the sign-off run's netlist, or on the schematic, writing tank and vb."""
    part = "schematic_startup" if schematic else "waveform"
    folder = out / part / corner
    record = {"part": part, "bench": "startup", "corner": corner, "folder": str(folder),
              "view": "schematic" if schematic else "extracted"}
    try:
        source = corner_source(signoff, corner, ("model", "noise", "datastep"))
        header, cells = take_inputs(source, folder)
        if schematic:
            cells.write_text("* empty: the deck keeps its own schematics of every cell\n")
        deck = waveform_deck(root, header.resolve(), cells.resolve(), schematic)
    except (ModelRunError, OSError, ValueError) as error:
        return {**record, "status": "fail", "reason": str(error)}
    record["source"] = str(source)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(probes.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        return {**record, "status": "fail", "reason": f"ngspice failed; see {folder}/run.log"}
    try:
        timing = measure_waveform(folder, deck)
    except (ModelRunError, ValueError) as error:
        return {**record, "status": "fail", "reason": str(error)}
    (folder / "timing.json").write_text(json.dumps(timing, indent=1) + "\n")
    return {**record, "status": "pass", "figures": {**figures(log), **timing}}


# DRIVER
def parallel(jobs, tasks):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda task: task(), tasks))


def run_parts(root, signoff, out, parts, jobs, corners=CORNERS):
    records = []
    if "commands" in parts:
        tasks = [lambda corner=corner, bench=bench: run_command(root, signoff, out, corner, bench)
                 for corner in corners for bench in COMMANDS]
        records += parallel(jobs, tasks)
    if "waveform" in parts:
        records += parallel(jobs, [lambda corner=corner: run_waveform(root, signoff, out, corner) for corner in corners])
    if "schematic" in parts:
        records.append(run_signoff(root, "schematic", SCHEMATIC_BENCHES, SCHEMATIC_CORNERS, out / "schematic", jobs,
                                   schematic=True))
    if "schematic_startup" in parts:
        records += parallel(jobs, [lambda corner=corner: run_waveform(root, signoff, out, corner, schematic=True)
                                   for corner in SCHEMATIC_CORNERS])
    # loop gain at tt sits beside the schematic's, because the sign-off run binds it at the ss corners only
    for part in ("pulling", "loopgain"):
        if part in parts:
            records.append(run_signoff(root, part, (part,), ("tt",), out / part, jobs))
    return records


def write_record(out, signoff, parts, records, revision, changed, seconds, cpu_seconds):
    """runs.json in out, whose entries for the parts run now replace their earlier ones."""
    path = out / "runs.json"
    kept = []
    if path.is_file():
        earlier = json.loads(path.read_text())
        for entry in earlier.get("runs", []):
            if entry.get("part") not in parts:
                entry.setdefault("revision", earlier.get("revision"))
                entry.setdefault("changed", earlier.get("changed", False))
                kept.append(entry)
    for record in records:
        record.update(revision=revision, changed=changed)
    signoff_rev, differ = signoff_revision(signoff)
    record = {
        "revision": revision, "changed": changed, "signoff": str(Path(signoff).resolve()),
        "signoff_revision": signoff_rev, "signoff_differs": differ,
        "runs": kept + records,
    }
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{len(records)} runs in {seconds / 60:.1f} min, {cpu_seconds / 60:.1f} process-minutes; record in {path}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m finsco.model")
    parser.add_argument("parts", nargs="*", default=list(PARTS), help=f"any of {', '.join(PARTS)}")
    parser.add_argument("--signoff", default="build/signoff/finsco", help="folder of the sign-off run")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the commands and waveform runs")
    options = parser.parse_args(argv[1:])
    unknown = set(options.parts) - set(PARTS)
    if unknown:
        parser.error(f"unknown part {', '.join(sorted(unknown))}")
    corners = tuple(options.corners.split(","))
    signoff = Path(options.signoff)
    if not (signoff / "report.json").is_file():
        print(f"{signoff}: no report.json; run the sign-off first", file=sys.stderr)
        return 1

    root = Path.cwd()
    out = Path(options.out)
    for part in options.parts:
        for folder in {"commands": [out / corner for corner in corners], "waveform": [out / "waveform"],
                       "schematic": [out / "schematic"], "schematic_startup": [out / "schematic_startup"],
                       "pulling": [out / "pulling"],
                       "loopgain": [out / "loopgain"]}[part]:
            shutil.rmtree(folder, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)

    revision, changed = checkout_revision(root)
    start = time.monotonic()
    records = run_parts(root, signoff, out, options.parts, options.jobs, corners)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_record(out, signoff, options.parts, records, revision, changed, time.monotonic() - start,
                 usage.ru_utime + usage.ru_stime)

    failed = [record for record in records if record["status"] != "pass"]
    for record in records:
        where = record.get("corner") or ",".join(record.get("corners", []))
        name = record.get("bench") or " ".join(record.get("benches", []))
        print(f"{record['part']:10s} {name:24s} {where:14s} {record['status']}  {record.get('reason', '')}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
