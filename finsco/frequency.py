"""Carrier frequency per code from the transformer tank, set beside the transistors'.

The tank is the two-port of Babaie et al., "A Fully Integrated Bluetooth
Low-Energy Transmitter in 28 nm CMOS With 36% System Efficiency at 3 dBm",
section II-E. Its capacitance and loss come from AC of the IP less its
transformer at each code. The tank devices' capacitances are then weighted
over one steady cycle of the transistor run, and their channel current is
taken from the same cycle. That run's period and zero crossings never
enter the model: they give only the transistor frequency that the model is
judged against, and the phase onto which the cycle is folded.
"""

import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from finsco import cycle, datastep, netlist, probes, raw, tank

ROOT = Path(__file__).resolve().parents[1]
CODES = 16
GROUPS = 2
TANK = ("xdut.da", "xdut.db", "xdut.ga", "xdut.gb")
PRIMARY = TANK[:2]
SECONDARY = TANK[2:]
SUPPLY = ("vdd",)
GROUND = ("0",)
WALK_DECK = "model_walk.spice"
HARMONICS = (3, 5, 7, 9)  # odd only, since the even harmonics of a balanced core are common mode

# BSIM4 reports its intrinsic terms in the channel's own frame, whose drain
# is the higher of the two channel nets, and the junction and overlap terms
# in the netlist's frame.
INTRINSIC = ("cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
             "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb")
EXTRINSIC = ("capbd", "capbs", "cgdo", "cgso", "cgbo")
CONDUCTANCE = ("gm", "gds", "gmbs")
STEADY = INTRINSIC + EXTRINSIC + ("id", "vds")
OPERATING = STEADY + CONDUCTANCE
TERMINALS = "dgsb"
SWAP = [2, 1, 0, 3]


class ModelError(ValueError):
    pass


# TANK DEVICES
def tank_devices(text):
    """(path, model, [drain, gate, source, bulk]) of every MOS with a terminal on da, db, ga or gb.

    Dummies, whose terminals all share one net, add nothing to the ports and are left out.
    """
    return [(path, model, nodes) for path, model, nodes in netlist.mos_devices(text)
            if any(node in TANK for node in nodes) and len(set(nodes)) > 1]


def pairs(devices):
    """(lower, upper): the devices whose channel joins a primary net to ground, and those joining vdd to one."""
    def joining(rail):
        return [device for device in devices if device[2][1] in SECONDARY
                and {device[2][0], device[2][2]} in ({PRIMARY[0], rail}, {PRIMARY[1], rail})]

    lower, upper = joining(GROUND[0]), joining(SUPPLY[0])
    for name, found in (("tail", lower), ("upper", upper)):
        for net in PRIMARY:
            if not any(net in device[2] for device in found):
                raise ModelError(f"no {name} device on {net}")
    return lower, upper


def probe(device, quantity):
    path, model, _ = device
    return f"@m.{path}.m{model}[{quantity}]"


def saves(devices, quantities):
    """.save cards for the tank nets, every device terminal and the named device quantities."""
    nodes = sorted({node for _, _, terminals in devices for node in terminals if node not in GROUND} | set(TANK))
    cards = [".save " + " ".join(f"v({node})" for node in nodes)]
    cards += [".save " + " ".join(probe(device, quantity) for quantity in quantities) for device in devices]
    return "\n".join(cards)


def with_saves(deck, cards):
    title, _, body = deck.partition("\n")
    return f"{title}\n{cards}\n{body}"


def vector_name(device, quantity):
    """Name of a saved device quantity in an ngspice raw file, which files a current as i(...) and a voltage as v(...)."""
    name = probe(device, quantity)
    return f"i({name})" if quantity == "id" else f"v({name})" if quantity == "vds" else name


def device_quantities(vectors, device, quantities, where):
    found = {}
    for quantity in quantities:
        name = vector_name(device, quantity)
        if name not in vectors:
            raise ModelError(f"{where}: no vector {name}")
        found[quantity] = vectors[name]
    return found


# AC OF THE PORTS
def read_ac(path):
    """Frequencies and complex vectors of an ngspice wrdata table with one scale column and named vectors."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no AC table")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError(f"{path}: unreadable AC table") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 4 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: the AC table is not whole")
    vectors, column = {}, 1
    while column < len(names):
        name = names[column]
        width = 2 if column + 1 < len(names) and names[column + 1] == name else 1
        vectors[name] = table[:, column] + (1j * table[:, column + 1] if width == 2 else 0)
        column += width
    return table[:, 0], vectors


class PortAC:
    """Node voltages of the IP less its transformer for 1 A driven into each port in turn."""

    def __init__(self, primary, secondary):
        self.frequencies, self.primary = read_ac(primary)
        frequencies, self.secondary = read_ac(secondary)
        if not np.allclose(frequencies, self.frequencies):
            raise ModelError(f"{primary} and {secondary} hold different frequencies")
        for node in TANK:
            if node not in self.primary or node not in self.secondary:
                raise ModelError(f"{primary}: no voltage of {node}")

    def span(self):
        return self.frequencies[0], self.frequencies[-1]

    def voltage(self, node, omega):
        """Voltages of node for the primary and the secondary drive, interpolated at omega.

        The tank's impedances fall as 1/f, so f V is interpolated, which is flat for a capacitance.
        """
        if node in GROUND or node in SUPPLY:
            return np.zeros(2, dtype=complex)
        if node not in self.primary or node not in self.secondary:
            raise ModelError(f"the AC run saved no voltage of {node}")
        frequency = omega / (2 * math.pi)
        if not self.frequencies[0] <= frequency <= self.frequencies[-1]:
            raise ModelError(f"{frequency / 1e9:.3f} GHz lies outside the AC sweep")
        scaled = [drive[node] * self.frequencies for drive in (self.primary, self.secondary)]
        return np.array([np.interp(frequency, self.frequencies, values.real)
                         + 1j * np.interp(frequency, self.frequencies, values.imag) for values in scaled]) / frequency

    def impedance(self, omega):
        """Differential port impedance; column k holds V1 and V2 for 1 A into port k."""
        da, db, ga, gb = (self.voltage(node, omega) for node in TANK)
        return np.array([da - db, ga - gb])

    def admittance(self, omega):
        return np.linalg.inv(self.impedance(omega))

    def transfer(self, nodes, omega):
        """Node voltage per port voltage, one row per node."""
        voltages = np.array([self.voltage(node, omega) for node in nodes])
        return voltages @ self.admittance(omega)


# DEVICE MATRICES
def channel_reversed(quantities):
    """True where the netlist's drain sits below its source, so that BSIM4 swaps them."""
    return np.asarray(quantities["vds"]) < 0


def capacitance_matrix(quantities):
    """dQ_i/dV_j of a MOS in the netlist's terminal order d, g, s, b, overlaps and junctions included."""
    q = {name: np.asarray(quantities[name], dtype=float) for name in INTRINSIC + EXTRINSIC + ("vds",)}
    intrinsic = np.stack([np.stack([q["c" + row + column] for column in TERMINALS], axis=-1)
                          for row in TERMINALS], axis=-2)
    swapped = intrinsic[..., SWAP, :][..., :, SWAP]
    matrix = np.where(channel_reversed(q)[..., None, None], swapped, intrinsic)
    for terminal, value, other in (("d", q["cgdo"], 1), ("s", q["cgso"], 1), ("b", q["cgbo"], 1),
                                   ("d", q["capbd"], 3), ("s", q["capbs"], 3)):
        index = TERMINALS.index(terminal)
        matrix[..., index, index] += value
        matrix[..., other, other] += value
        matrix[..., index, other] -= value
        matrix[..., other, index] -= value
    return matrix


def conductance_matrix(quantities, gm_only=False):
    """dI_i/dV_j of a MOS channel in the netlist's terminal order d, g, s, b, currents into the terminals.

    gm_only keeps the gate and bulk transconductances and leaves out gds.
    """
    q = {name: np.asarray(quantities[name], dtype=float) for name in CONDUCTANCE + ("vds",)}
    gds = 0 * q["gds"] if gm_only else q["gds"]
    drain = np.stack([gds, q["gm"], -(q["gm"] + gds + q["gmbs"]), q["gmbs"]], axis=-1)
    zero = np.zeros_like(drain)
    own = np.stack([drain, zero, -drain, zero], axis=-2)
    swapped = own[..., SWAP, :][..., :, SWAP]
    return np.where(channel_reversed(q)[..., None, None], swapped, own)


def channel_current(quantities):
    """Channel current into each terminal in the order d, g, s, b, from the drain current BSIM4 reports."""
    current = np.asarray(quantities["id"], dtype=float)
    drain = np.where(channel_reversed(quantities), -current, current)
    zero = np.zeros_like(drain)
    return np.stack([drain, zero, -drain, zero], axis=-1)


# STEADY CYCLE
def fundamental(phase, values):
    """Complex amplitude X1 of the fundamental, x = Re(X1 exp(j phi)), along the first axis."""
    weight = np.exp(-1j * np.asarray(phase)).reshape((-1,) + (1,) * (np.ndim(values) - 1))
    return 2 * np.mean(np.asarray(values) * weight, axis=0)


def slope(phase, values):
    """d values / d phi over one cycle sampled uniformly, by central difference."""
    step = phase[1] - phase[0]
    return (np.roll(values, -1, axis=0) - np.roll(values, 1, axis=0)) / (2 * step)


def weighted(phase, values, voltage):
    """Describing function <x dv/dphi>_1 / <dv/dphi>_1 of a capacitance x(phi) driven by v(phi).

    It is the share of x that the fundamental of v sees. For v = V cos(phi)
    and x even in phi it is X[0] - X[2], as for the conductances of
    Babaie et al., section II-C, eqs. (5) and (6). The tank's single-ended
    nets carry a large second harmonic, which the cosine form would miss.
    """
    rate = slope(phase, voltage)
    return fundamental(phase, values * rate.reshape((-1,) + (1,) * (np.ndim(values) - 1))) / fundamental(phase, rate)


class Cycle:
    """One steady cycle of a code: port fundamentals, device capacitances and channel currents."""

    def __init__(self, time, vectors, devices, start, stop):
        near = (time >= start - 1e-9) & (time <= stop + 1e-9)
        tank_voltage = (vectors["v(xdut.da)"] - vectors["v(xdut.db)"])[near]
        waves = {("node", node): vectors[f"v({node})"][near] for node in TANK}
        for device in devices:
            for quantity in STEADY:
                waves[(device[0], quantity)] = vectors[vector_name(device, quantity)][near]
        self.phase, self.tank, folded, _ = cycle.steady_cycle(time[near], tank_voltage, waves, start, stop)
        self.nodes = {node: folded[("node", node)] for node in TANK}
        self.quantities = {device[0]: {quantity: folded[(device[0], quantity)] for quantity in STEADY}
                           for device in devices}

    def ports(self):
        """Fundamentals of V1 (da - db) and V2 (ga - gb)."""
        node = {name: fundamental(self.phase, values) for name, values in self.nodes.items()}
        return np.array([node[TANK[0]] - node[TANK[1]], node[TANK[2]] - node[TANK[3]]])

    def capacitance(self, device, operating):
        """The device's capacitance matrix, each column weighted by its own terminal's waveform over the cycle.

        Columns of terminals off the tank nets keep their operating-point values.
        """
        path, _, nodes = device
        matrices = capacitance_matrix(self.quantities[path])
        matrix = capacitance_matrix(operating).astype(complex)
        for column, node in enumerate(nodes):
            if node in TANK:
                matrix[:, column] = weighted(self.phase, matrices[:, :, column], self.nodes[node])
        return matrix

    def current(self, device):
        """Fundamental of the channel current into each terminal of the device."""
        return fundamental(self.phase, channel_current(self.quantities[device[0]]))

    def injected(self, devices):
        """Differential current that the devices' channels drive into the primary, (i_da - i_db) / 2, over phase."""
        total = np.zeros_like(self.phase)
        for path, _, nodes in devices:
            into = channel_current(self.quantities[path])
            for terminal, node in enumerate(nodes):
                if node in PRIMARY:
                    total -= into[:, terminal] * (0.5 if node == PRIMARY[0] else -0.5)
        return total


# MODEL
def operating_quantities(operating, devices):
    return {device[0]: {name: float(values[0]) for name, values in
                        device_quantities(operating, device, OPERATING, "operating point").items()}
            for device in devices}


def linear_admittance(ac, inductance, series):
    """Y(omega) of the whole two-port at the operating point: windings and the IP's AC admittance."""
    return lambda omega: tank.winding_admittance(inductance, series, omega) + ac.admittance(omega)


def capacitance_change(devices, operating, steady):
    """Weighted capacitance matrix less the operating point's, by device."""
    return {device[0]: steady.capacitance(device, operating[device[0]]) - capacitance_matrix(operating[device[0]])
            for device in devices}


def port_capacitance(ac, devices, change, omega):
    """Differential capacitance matrix of the ports in steady state, Im(Y)/omega with the weighted devices."""
    total = ac.admittance(omega).imag / omega
    for device in devices:
        rows = ac.transfer(device[2], omega)
        total = total + (rows.T @ change[device[0]] @ rows).real
    return total


def steady_admittance(ac, inductance, series, devices, operating, steady, quadrature=True):
    """Y(omega) of the two-port in steady state.

    Each tank device's capacitance gives way to its weighted value, and its
    channel current to the cycle's fundamental along the cycle's own port
    voltages. Without quadrature only the channel current in phase with V1
    is kept, which is the energy balance of eq. (6) of Babaie et al.,
    section II-C; the quadrature part is the harmonic shift.
    """
    linear = linear_admittance(ac, inductance, series)
    voltage = steady.ports()
    change = capacitance_change(devices, operating, steady)
    reference = np.exp(1j * np.angle(voltage[0]))

    def admittance(omega):
        total = linear(omega)
        current = np.zeros(2, dtype=complex)
        for device in devices:
            rows = ac.transfer(device[2], omega)
            total = total + 1j * omega * rows.T @ change[device[0]] @ rows
            current += rows.T @ steady.current(device) - rows.T @ conductance_matrix(operating[device[0]]) @ rows @ voltage
        if not quadrature:
            current = (current / reference).real * reference
        return total + np.outer(current, voltage.conj()) / np.vdot(voltage, voltage)

    return admittance


def negative_conductance(a0, lower, upper):
    """G_n = -0.25 [A0 (gm1 + gm2) + (A0 - 1)(gm3 + gm4)], Babaie et al., section II-B."""
    return -0.25 * (a0 * sum(lower) + (a0 - 1) * sum(upper))


def start_up(ac, inductance, series, devices, operating):
    """Frequency, A0, R_in, Q and loop gain at the operating point of one code.

    The loop gain is R_in |G_n|, with R_in the loss the primary sees once
    G_n is taken out of the resonance's input conductance, as in the
    loopgain bench. Q takes the slope of the susceptance without the gm
    terms of the tank devices.
    """
    admittance = linear_admittance(ac, inductance, series)
    frequency = tank.resonance(admittance, *ac.span())
    omega = 2 * math.pi * frequency
    a0 = abs(tank.secondary_ratio(admittance(omega)))
    lower, upper = pairs(devices)
    conductance = negative_conductance(a0, [operating[device[0]]["gm"] for device in lower],
                                       [operating[device[0]]["gm"] for device in upper])
    resistance = 1 / (tank.input_admittance(admittance(omega)).real - conductance)

    def passive(value):
        total = admittance(value)
        for device in devices:
            rows = ac.transfer(device[2], value)
            total = total - rows.T @ conductance_matrix(operating[device[0]], gm_only=True) @ rows
        return total

    return {"frequency": frequency, "a0": a0, "r_in": resistance,
            "q": tank.quality_factor(omega, tank.susceptance_slope(passive, omega), resistance),
            "loop_gain": resistance * abs(conductance)}


def steady_state(ac, inductance, series, devices, operating, steady):
    """Model frequency of one code with its parts: in-phase resonance, harmonic shift and the Groszkowski estimate.

    The harmonic shift is the move that the quadrature part of the channel
    current makes. Groszkowski's balance of n times the reactive power over
    the harmonics of the current injected into the primary estimates the
    same move for a memoryless one-port, and is given beside it.
    """
    whole = steady_admittance(ac, inductance, series, devices, operating, steady)
    in_phase = steady_admittance(ac, inductance, series, devices, operating, steady, quadrature=False)
    frequency = tank.resonance(whole, *ac.span())
    resonance = tank.resonance(in_phase, *ac.span())
    omega, omega_r = 2 * math.pi * frequency, 2 * math.pi * resonance
    change = capacitance_change(devices, operating, steady)
    capacitance = port_capacitance(ac, devices, change, omega)

    lossless = tank.lossless_admittance(inductance, port_capacitance(ac, devices, change, omega_r))
    injected = steady.injected(devices)
    estimate = tank.harmonic_shift(omega_r, {n: abs(fundamental(n * steady.phase, injected)) for n in HARMONICS},
                                   abs(steady.ports()[0]), lambda value: tank.input_admittance(lossless(value)).imag,
                                   tank.susceptance_slope(in_phase, omega_r))
    return {"frequency": frequency, "resonance": resonance, "groszkowski": estimate / (2 * math.pi),
            "a0": abs(tank.secondary_ratio(whole(omega))), "c1": capacitance[0, 0], "c2": capacitance[1, 1],
            "residual": tank.input_admittance(whole(omega)).real}


def transistor_frequency(time, tank_voltage, start, stop):
    """Carrier frequency in Hz over [start, stop], from the slope of its rising crossings."""
    crossings = datastep.rising_crossings(time, tank_voltage)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < 4:
        raise ModelError(f"fewer than four crossings between {start:.4g} and {stop:.4g} s")
    return 1 / np.polyfit(np.arange(len(inside)), inside, 1)[0]


# RUNS
def decks(template, header, cells):
    """The AC deck and the walk deck, assembled for the sign-off netlist, and the tank devices."""
    template = Path(template)
    ac_deck = probes.assemble(template, ROOT, header, cells)
    walk = probes.assemble(template.with_name(WALK_DECK), ROOT, header, cells)
    cell_text = Path(cells).read_text()
    devices = tank_devices(cell_text + "\n" + ac_deck.partition("\n")[2])
    pairs(devices)
    if sorted(tank_devices(cell_text + "\n" + walk.partition("\n")[2])) != sorted(devices):
        raise ModelError("the AC deck and the walk deck put different devices on the tank")
    return with_saves(ac_deck, saves(devices, OPERATING)), with_saves(walk, saves(devices, STEADY)), devices


def group_deck(deck, group):
    return datastep.group_deck(deck, group, ModelError, "the walk deck")


def timing(deck):
    """t_first, t_code and t_read of the walk deck."""
    return datastep.parameters(deck, ("t_first", "t_code", "t_read"), ModelError, "the walk deck")


def read_window(index, t_first, t_code, t_read):
    """(start, stop) of the read window of a run's index-th code."""
    stop = t_first + (index + 1) * t_code
    return stop - t_read, stop


def code_ac(run, code):
    return PortAC(run / f"ac{code}-primary.txt", run / f"ac{code}-secondary.txt")


def code_op(run, code, devices):
    path = run / f"op{code}.raw"
    if not path.is_file():
        raise ModelError(f"{path}: no operating point")
    return operating_quantities(raw.read(path), devices)


def port_run(folder, deck):
    (run,) = datastep.run_decks(Path(folder), [("ports", deck)], output=f"op{CODES - 1}.raw")
    return run


def linear_frequencies(folder, header, netlist_path):
    """Start-up resonance in Hz of every code from AC alone, with no transient and no weighting."""
    ac_deck, _, devices = decks(ROOT / "benches/model.spice", header, netlist_path)
    inductance, series = tank.windings(Path(netlist_path).read_text())
    run = port_run(folder, ac_deck)
    return [float(start_up(code_ac(run, code), inductance, series, devices, code_op(run, code, devices))["frequency"])
            for code in range(CODES)]


def measure(template, folder, header, cells):
    """(code, transistor frequency, start-up figures, steady-state figures) for every code."""
    ac_deck, walk, devices = decks(template, header, cells)
    inductance, series = tank.windings(Path(cells).read_text())
    ports = port_run(folder, ac_deck)
    runs = datastep.run_decks(folder, [(f"group{group}", group_deck(walk, group)) for group in range(GROUPS)],
                              output="model.raw")
    return evaluate(ports, runs, timing(walk), devices, inductance, series)


def evaluate(ports, runs, slots, devices, inductance, series):
    """The figures of every code from the port run and the walk runs."""
    names = [f"v({node})" for node in TANK] + [vector_name(device, quantity) for device in devices
                                               for quantity in STEADY]
    rows = []
    for group, run in enumerate(runs):
        vectors = cycle.read(run / "model.raw", names)
        time = vectors["time"]
        tank_voltage = vectors["v(xdut.da)"] - vectors["v(xdut.db)"]
        for index in range(CODES // GROUPS):
            code = group * CODES // GROUPS + index
            start, stop = read_window(index, *slots)
            steady = Cycle(time, vectors, devices, start, stop)
            ac = code_ac(ports, code)
            operating = code_op(ports, code, devices)
            rows.append((code, transistor_frequency(time, tank_voltage, start, stop),
                         start_up(ac, inductance, series, devices, operating),
                         steady_state(ac, inductance, series, devices, operating, steady)))
    return rows


def report(rows, folder, corner):
    errors = [100 * (model["frequency"] / measured - 1) for _, measured, _, model in rows]
    for (code, measured, linear, model), error in zip(rows, errors):
        print(f"code {code}: model {model['frequency'] / 1e9:.5f} GHz, transistors {measured / 1e9:.5f} GHz,"
              f" error {error:+.3f} %, resonance {model['resonance'] / 1e9:.5f} GHz, harmonic shift"
              f" {(model['frequency'] - model['resonance']) / 1e6:+.1f} MHz (Groszkowski"
              f" {model['groszkowski'] / 1e6:+.1f} MHz), start-up {linear['frequency'] / 1e9:.5f} GHz,"
              f" A0 {model['a0']:.3f}, loop gain {linear['loop_gain']:.2f},"
              f" energy residual {model['residual'] * 1e3:+.3f} mS")
    summary = {
        "corner": corner,
        "codes": [code for code, _, _, _ in rows],
        "model_hz": [model["frequency"] for _, _, _, model in rows],
        "transistor_hz": [measured for _, measured, _, _ in rows],
        "error_pct": errors,
        "a0": [model["a0"] for _, _, _, model in rows],
        "r_in_ohm": [linear["r_in"] for _, _, linear, _ in rows],
        "q": [linear["q"] for _, _, linear, _ in rows],
        "loop_gain": [linear["loop_gain"] for _, _, linear, _ in rows],
        "c1_f": [model["c1"] for _, _, _, model in rows],
        "c2_f": [model["c2"] for _, _, _, model in rows],
    }
    (Path(folder) / "model.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"freq_error_max_pct = {max(abs(error) for error in errors):.4f}")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m finsco.frequency TEMPLATE")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        rows = measure(Path(argv[1]), folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (ModelError, tank.TankError, cycle.WaveformError, raw.RawError, netlist.NetlistError,
            RuntimeError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    report(rows, folder, os.environ.get("SIGNOFF_CORNER", ""))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
