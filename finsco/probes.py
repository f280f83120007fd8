"""A testbench run on whatever netlist sign-off gives, with device probes mapped onto it.

A bench that reads @m...[gm] names schematic devices. An extracted
netlist renames them and splits each finger into a device of its own, so
every probe is replaced by the sum over the devices that sit where the
schematic device sits: the same model, gate, bulk and channel nets.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from finsco import netlist

PROBE = re.compile(r"@m\.([\w.]+)\.m(sky130_fd_pr__\w+)\[(\w+)\]", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.I | re.M | re.S)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def provided_cells(text):
    return {match[1].lower() for match in SUBCKT.finditer(text)}


def without_cells(text, names):
    """The text less the subcircuits that the sign-off netlist brings."""
    return SUBCKT.sub(lambda match: "" if match[1].lower() in names else match[0], text)


def place(nodes):
    drain, gate, source, bulk = nodes
    return gate, bulk, frozenset((drain, source))


def map_probes(deck, schematic, actual):
    """The deck with each schematic probe replaced by a sum over the actual devices."""
    reference = {path: (model, place(nodes)) for path, model, nodes in netlist.mos_devices(schematic)}
    devices = netlist.mos_devices(actual)

    def replace(match):
        path, model, parameter = match[1].lower(), match[2].lower(), match[3]
        if path not in reference:
            raise netlist.NetlistError(f"probe {match[0]}: no such device in the schematic")
        wanted = reference[path]
        if reference[path][0] != model:
            raise netlist.NetlistError(f"probe {match[0]}: the schematic device is a {reference[path][0]}")
        found = [other for other, kind, nodes in devices if (kind, place(nodes)) == wanted]
        if not found:
            raise netlist.NetlistError(f"probe {match[0]}: no device of the netlist sits in its place")
        terms = [f"@m.{other}.m{model}[{parameter}]" for other in found]
        return "(" + " + ".join(terms) + ")"

    return PROBE.sub(replace, deck)


def assemble(template, root, header, cells):
    """Run deck: the template with its own copies of the sign-off cells left out."""
    schematic = netlist.with_includes(template, root)
    cell_text = Path(cells).read_text()
    title, _, body = without_cells(schematic, provided_cells(cell_text)).partition("\n")
    deck = f"{title}\n.include {header}\n.include {cells}\n{body}\n"
    return map_probes(deck, schematic, cell_text + "\n" + body)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m finsco.probes TEMPLATE")
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = assemble(Path(argv[1]), Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    print(result.stdout)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") and not line.lower().startswith("error: measure")]
    failed = result.returncode != 0 or errors
    if failed:
        print(f"ngspice failed in {folder}; see run.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
