"""Phase noise of the oscillator at 3 MHz from the carrier.

The estimate follows Babaie et al., "A Fully Integrated Bluetooth
Low-Energy Transmitter in 28 nm CMOS With 36% System Efficiency at 3 dBm":
eq. (1) with the noise factor of section II-C taken over one steady cycle
of a transient. ngspice has no periodic noise analysis and its devices make
no noise in a transient, so each device's noise comes from .noise of a copy
held at the cycle's bias points and is weighted by the impulse sensitivity
function sin(phi). The bias path (vb) adds its .noise times the measured
vb-to-frequency sensitivity over its whole .noise spectrum, flicker
included. Flicker upconversion in the core is not modelled.
"""

import argparse
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from finsco import cycle, datastep, netlist, probes, raw, tank
from finsco.frequency import linear_frequencies

BOLTZMANN = 1.380649e-23
OFFSET = 3e6
TARGET = 2.44e9
CODES = 16
CORE = "finsco_core"
# place of each device in finsco_core: gate and channel nets
ROLES = {
    "m1": ("gb", {"da", "vss"}),
    "m2": ("ga", {"db", "vss"}),
    "m3": ("ga", {"vdd", "da"}),
    "m4": ("gb", {"vdd", "db"}),
}
TANK_NETS = ("da", "db")
NODES = ("da", "db", "ga", "gb", "vb")
QUANTITIES = ("gm", "gds", "id")
# Each device's copy is biased at 32 phases of the cycle; 64 moved the
# noise factor by 0.004 dB (tt, code 8, revision 96d6bb8).
GAMMA_PHASES = 32
# Drain noise is read at 1 GHz. A sweep of the copies at tt was flat within
# 0.2 % from 100 MHz to 3 GHz, above the flicker corner and below where the
# device capacitances lift it (revision 96d6bb8).
GAMMA_FREQUENCY = 1e9
TRAN_OUTPUT = "noise.raw"
SLOTS = 4
CODE_CARD = re.compile(r"^\.param code=\d+\s*$", re.M | re.I)


class NoiseError(ValueError):
    pass


# CODE
def nearest_code(frequencies, target=TARGET):
    """Index of the frequency nearest target; a tie goes to the lower code."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) == 0 or not np.all(np.isfinite(frequencies)):
        raise NoiseError("no finite frequency per code")
    return int(np.argmin(np.abs(frequencies - target)))


def with_code(deck, code):
    """The deck with its '.param code=N' card set to code."""
    if not 0 <= code < CODES:
        raise NoiseError(f"code {code} is not between 0 and {CODES - 1}")
    marked, count = CODE_CARD.subn(f".param code={code}", deck)
    if count != 1:
        raise NoiseError("the deck needs exactly one '.param code=N' card")
    return marked


# DEVICES
def core_devices(text, cell=CORE):
    """Cards of M1 to M4 in finsco_core, found by gate and channel nets.

    Returns {role: [(name, model, nodes, card)]}. A device split into
    fingers gives several cards in one place.
    """
    subcircuits, _ = netlist.parse(text)
    if cell not in subcircuits:
        raise NoiseError(f"the netlist has no subcircuit {cell}")
    found = {role: [] for role in ROLES}
    for card in subcircuits[cell][1]:
        words = card.split()
        positional = [word for word in words if "=" not in word]
        if not words[0].startswith("x") or len(positional) != 6 or not netlist.MOS.match(positional[-1]):
            continue
        drain, gate, source, _ = positional[1:5]
        for role, (role_gate, channel) in ROLES.items():
            if gate == role_gate and {drain, source} == channel:
                found[role].append((positional[0], positional[-1], positional[1:5], card))
    for role, devices in found.items():
        if not devices:
            raise NoiseError(f"{cell} has no device in the place of {role.upper()}")
        if len({model for _, model, _, _ in devices}) != 1:
            raise NoiseError(f"{cell}: the devices in the place of {role.upper()} are of different models")
    return found


def probe(path, model, quantity):
    return f"@m.{path}.m{model}[{quantity}]"


def vector(path, model, quantity):
    """Name of a saved device quantity in the raw file; ngspice writes a current as i(...)."""
    name = probe(path, model, quantity)
    return f"i({name})" if quantity == "id" else name


def saves(devices, prefix="xdut.xcore."):
    """.save cards for the quantities of every device of M1 to M4."""
    names = [probe(prefix + name, model, quantity)
             for entries in devices.values() for name, model, _, _ in entries for quantity in QUANTITIES]
    return "".join(f".save {name}\n" for name in names)


def tank_current(vectors, devices, levels, prefix="xdut.xcore."):
    """Current each device drives into its tank net (da or db), summed over its fingers.

    ngspice reports id as a magnitude from whichever channel terminal is
    higher to the other (the extraction lists M2 with drain and source
    swapped, and da dips below vss), so the sign comes from the two
    terminals' voltages. levels maps every net to its waveform.
    """
    currents = {}
    for role, entries in devices.items():
        total = 0.0
        for name, model, nodes, _ in entries:
            channel = [nodes[0], nodes[2]]
            tank_nets = [net for net in channel if net in TANK_NETS]
            if len(tank_nets) != 1:
                raise NoiseError(f"{name} has no single channel terminal on da or db")
            other = channel[1 - channel.index(tank_nets[0])]
            magnitude = vectors[vector(prefix + name, model, "id")]
            total = total + magnitude * np.sign(levels[other] - levels[tank_nets[0]])
        currents[role] = total
    return currents


def read_transient(path, devices):
    """The tank nodes and the saved quantities of M1 to M4, checked whole and finite."""
    names = [f"v(xdut.{net})" for net in NODES] + [vector("xdut.xcore." + name, model, quantity)
                                                     for entries in devices.values() for name, model, _, _ in entries
                                                     for quantity in QUANTITIES]
    return cycle.read(path, names)


def device_sum(vectors, devices, quantity, prefix="xdut.xcore."):
    return {role: sum(vectors[vector(prefix + name, model, quantity)] for name, model, _, _ in entries)
            for role, entries in devices.items()}


# TANK
def fundamental(phase, values):
    """In-phase fundamental amplitude 2 X[1], against a tank at V cos(phi)."""
    return 2 * cycle.fourier_term(phase, values, 1)


def input_resistance(amplitude, current):
    """R_in = V_osc / I_omega0, the energy balance of Babaie et al., eq. (3)."""
    if current <= 0:
        raise NoiseError(f"the devices deliver no power to the tank (I_omega0 = {current:.4g} A)")
    return amplitude / current


def current_efficiency(current, supply_current):
    """alpha_I = I_omega0 / I_DC, Babaie et al., section II-A."""
    return current / supply_current


def voltage_efficiency(amplitude, supply):
    """alpha_V = (V_osc / 2) / V_DD, Babaie et al., section II-A."""
    return amplitude / 2 / supply


def tank_q(r_in, inductance, a0, omega0):
    """Stored energy over dissipated power in the lower mode, with V = (V_osc, A0 V_osc).

    At peak voltage the energy is V^T L^-1 V / (2 omega0^2) and R_in
    dissipates V_osc^2 / (2 R_in), so Q = R_in (1, A0) L^-1 (1, A0)^T / omega0.
    """
    mode = np.array([1.0, a0])
    return float(r_in * mode @ np.linalg.solve(inductance, mode) / omega0)


# NOISE FACTOR
def channel_conductance(gds):
    """G_ds(phi) = 0.25 (g_ds1 + ... + g_ds4), Babaie et al., section II-C."""
    return 0.25 * sum(gds.values())


def loss_factor(r_in, phase, gds):
    """F_loss = 1 + R_in G_DS,EF, Babaie et al., eq. (5)."""
    return 1 + r_in * cycle.effective(phase, channel_conductance(gds))


def active_factor(r_in, phase, gm, gamma):
    """F_active = (R_in / 4) sum of gamma_i G_Mi,EF, Babaie et al., eq. (8)."""
    return r_in / 4 * sum(gamma[role] * cycle.effective(phase, gm[role]) for role in gm)


def closed_form_factor(r_in, gds_effective, gamma_lower, gamma_upper, a0):
    """F = (1 + R_in G_DS,EF) (1 + gamma_1 / (2 A0) + gamma_4 / (2 (A0 - 1))), Babaie et al., eq. (10)."""
    return (1 + r_in * gds_effective) * (1 + gamma_lower / (2 * a0) + gamma_upper / (2 * (a0 - 1)))


def excess_gamma(phase, density, gm, gds, temperature):
    """gamma of one device over the cycle, weighted by sin^2(phi), the square of its impulse sensitivity.

    The channel-conductance share 4kT g_ds is counted in F_loss, so it is
    taken off the device's drain noise before the rest is referred to g_m:
    gamma = sum (S_id / 4kT - g_ds) sin^2 / sum g_m sin^2. F_loss + F_active
    is then the devices' own .noise weighted by the impulse sensitivity
    function. In deep triode the kit's drain noise is below 4kT g_ds, so
    the tail pair's gamma comes out small and can go negative.
    """
    weight = np.sin(np.asarray(phase)) ** 2
    excess = np.asarray(density) / (4 * BOLTZMANN * temperature) - np.asarray(gds)
    drive = float(np.sum(np.asarray(gm) * weight))
    if drive <= 0:
        raise NoiseError("a device has no transconductance over the cycle")
    return float(np.sum(excess * weight)) / drive


# PHASE NOISE
def phase_noise(temperature, q, alpha_i, alpha_v, power, factor, carrier, offset):
    """L(df) = 10 log10(kT F / (2 Q^2 alpha_I alpha_V P_DC) (f0 / df)^2), Babaie et al., eq. (1), in dBc/Hz."""
    ratio = BOLTZMANN * temperature * factor / (2 * q ** 2 * alpha_i * alpha_v * power)
    return 10 * np.log10(ratio * (carrier / np.asarray(offset)) ** 2)


def bias_phase_noise(sensitivity, density, offset):
    """L(df) = K^2 S_vb(df) / (2 df^2), narrow-band FM by vb, in dBc/Hz."""
    return 10 * np.log10(sensitivity ** 2 * np.asarray(density) ** 2 / (2 * np.asarray(offset) ** 2))


def power_sum(*levels):
    """Levels in dB added as powers."""
    return 10 * np.log10(sum(10 ** (np.asarray(level) / 10) for level in levels))


def worst_corner(results):
    """(corner, pn_3mhz_dbc) of the noisiest corner among noise.json results."""
    return cycle.worst({result["corner"]: result["pn_3mhz_dbc"] for result in results})


def to_db(factor):
    return 10 * math.log10(factor)


# BIAS SENSITIVITY
def timing(deck):
    """t_steady, t_slot and t_gap from the deck's .param cards."""
    return datastep.parameters(deck, ("t_steady", "t_slot", "t_gap"), NoiseError)


def read_windows(t_steady, t_slot, t_gap, slots=SLOTS):
    """(start, stop) of each slot's read window: rest, vb up, vb down, rest."""
    return [(t_steady + k * t_slot + t_gap, t_steady + (k + 1) * t_slot) for k in range(slots)]


def bias_sensitivity(frequencies, bias, centres):
    """K in Hz/V from f = a + b t + K vb over the read windows.

    The line in time takes the carrier's own slow drift, so K answers only
    to the steps of vb.
    """
    frequencies, bias, centres = (np.asarray(values, dtype=float) for values in (frequencies, bias, centres))
    if len(frequencies) < 4:
        raise NoiseError("the sensitivity needs four read windows or more")
    if np.ptp(bias) < 1e-3:
        raise NoiseError(f"vb moved only {np.ptp(bias) * 1e3:.2f} mV between the read windows")
    design = np.column_stack([np.ones_like(centres), centres - centres[0], bias - bias[0]])
    return float(np.linalg.lstsq(design, frequencies, rcond=None)[0][2])


def window_means(time, values, windows):
    means = []
    for start, stop in windows:
        inside = (time >= start) & (time < stop)
        if inside.sum() < 2:
            raise NoiseError(f"no samples between {start:.4g} and {stop:.4g} s")
        means.append(float(np.mean(values[inside])))
    return means


def window_amplitudes(time, wave, windows):
    """Fundamental amplitude of wave in each window, over its whole cycles."""
    amplitudes = []
    for start, stop in windows:
        phase, folded, _, _ = cycle.steady_cycle(time, wave, {}, start, stop)
        amplitudes.append(cycle.amplitude(phase, folded))
    return amplitudes


# GAMMA DECK
def gamma_deck(header, devices, bias, phases, frequency=GAMMA_FREQUENCY):
    """One copy of every device card at each phase, every terminal held by an ideal source.

    bias maps a net name to its voltage at each phase. Each copy's
    channel current on its tank net runs through a 0 V source and a unit
    CCVS, so the output noise of copy k is its drain current noise in
    A^2/Hz. The run prints g_m, g_ds and that density for every copy.
    """
    lines = ["* finsco device noise at the bias points of one cycle", f".include {header}", ""]
    operating = [".control", "op", f"write {TRAN_OUTPUT}"]
    analyses = []
    copies = []
    for role, entries in devices.items():
        for index in phases:
            number = len(copies)
            nets = {}
            gm, gds = [], []
            for name, model, nodes, card in entries:
                words = card.split()
                positional = [word for word in words if "=" not in word]
                parameters = [word for word in words if "=" in word]
                pins = []
                for place, net in enumerate(nodes):
                    nets[net] = f"n{number}_{net}"
                    pins.append(f"c{number}" if net in TANK_NETS and place in (0, 2) else nets[net])
                lines.append(f"x{number}{name} {' '.join(pins)} {positional[-1]} {' '.join(parameters)}")
                gm.append(probe(f"x{number}{name}", model, "gm"))
                gds.append(probe(f"x{number}{name}", model, "gds"))
            tank_nets = [net for net in nets if net in TANK_NETS]
            if len(tank_nets) != 1:
                raise NoiseError(f"{role.upper()} has no single channel terminal on da or db")
            for net, node in nets.items():
                level = 0.0 if net == "vss" else bias[net][index]
                drive = " ac 1" if net == ROLES[role][0] else ""
                lines.append(f"v{number}_{net} {node} 0 dc {level:.9g}{drive}")
            lines.append(f"vsense{number} c{number} n{number}_{tank_nets[0]} 0")
            lines.append(f"hsense{number} out{number} 0 vsense{number} 1")
            operating.append(f"let gm = {' + '.join(gm)}")
            operating.append(f"let gds = {' + '.join(gds)}")
            operating.append(f'echo "conductance {number} $&gm $&gds"')
            analyses.append(f"noise v(out{number}) v{number}_{ROLES[role][0]} lin 1 {frequency:g} {frequency:g}")
            analyses.append("let density = onoise_spectrum * onoise_spectrum")
            analyses.append(f'echo "density {number} $&density"')
            copies.append((role, index))
    control = operating + analyses + [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n", copies


LINE = {"density": re.compile(r"^density (\d+) (\S+)\s*$", re.M),
        "conductance": re.compile(r"^conductance (\d+) (\S+) (\S+)\s*$", re.M)}


def read_copies(log, count):
    """(density, g_m, g_ds) of every copy, from the lines the gamma run prints."""
    found = {kind: {} for kind in LINE}
    for kind, pattern in LINE.items():
        for match in pattern.finditer(log):
            try:
                found[kind][int(match[1])] = [float(word) for word in match.groups()[1:]]
            except ValueError:
                raise NoiseError(f"unreadable line '{match[0]}' in the gamma run") from None
    for kind, values in found.items():
        missing = [number for number in range(count) if number not in values]
        if missing:
            raise NoiseError(f"the gamma run printed no {kind} for {len(missing)} of {count} device copies")
    density = np.array([found["density"][number][0] for number in range(count)])
    gm, gds = np.array([found["conductance"][number] for number in range(count)]).T
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("a device copy has a noise density that is not a positive number")
    return density, gm, gds


# BIAS NOISE
VB_OPERATING = re.compile(r"^vb_op = (\S+)\s*$", re.M)


def read_bias_noise(folder):
    """Frequency and vb noise density in V/sqrt(Hz), and vb at the operating point."""
    path = folder / TRAN_OUTPUT
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise file")
    try:
        vectors = raw.read(path)
    except raw.RawError as error:
        raise NoiseError(str(error)) from None
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{path}: no vb noise spectrum")
    frequency, density = vectors["frequency"], vectors["onoise_spectrum"]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError(f"{path}: the vb noise spectrum is not a rising sweep of positive densities")
    match = VB_OPERATING.search((folder / "run.log").read_text())
    if not match:
        raise NoiseError(f"{folder}: the run printed no vb_op")
    return frequency, density, float(match[1])


def density_at(frequency, density, at):
    """Density at `at`, straight on log-log axes between the nearest points."""
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:.4g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


# RUN
def bench_decks(template, code, header, cells):
    root = Path.cwd()
    transient = with_code(probes.assemble(template, root, header, cells), code)
    bias_template = template.with_name(template.stem + "_bias.spice")
    bias = with_code(probes.assemble(bias_template, root, header, cells), code)
    return transient, bias


def cycle_figures(vectors, devices, deck, supply):
    """Every figure of one steady cycle, from the transient's first read window."""
    time = vectors["time"]
    tank_wave = vectors["v(xdut.da)"] - vectors["v(xdut.db)"]
    t_steady, t_slot, t_gap = timing(deck)
    start, stop = read_windows(t_steady, t_slot, t_gap)[0]
    quantities = {f"v({net})": vectors[f"v(xdut.{net})"] for net in NODES}
    levels = {net: vectors[f"v(xdut.{net})"] for net in NODES} | {"vdd": supply, "vss": 0.0}
    currents = tank_current(vectors, devices, levels)
    quantities.update({f"i_{role}": wave for role, wave in currents.items()})
    for quantity in ("gm", "gds"):
        quantities.update({f"{quantity}_{role}": wave for role, wave in device_sum(vectors, devices, quantity).items()})
    phase, folded, over_phase, period = cycle.steady_cycle(time, tank_wave, quantities, start, stop)

    halves = window_amplitudes(time, tank_wave, [(start, (start + stop) / 2), ((start + stop) / 2, stop)])
    amplitude = cycle.amplitude(phase, folded)
    secondary = over_phase["v(ga)"] - over_phase["v(gb)"]
    differential = (over_phase["i_m1"] + over_phase["i_m3"] - over_phase["i_m2"] - over_phase["i_m4"]) / 2
    current = fundamental(phase, differential)
    supply_current = float(np.mean(over_phase["i_m3"] + over_phase["i_m4"]))
    tail_current = -float(np.mean(over_phase["i_m1"] + over_phase["i_m2"]))
    return {
        "phase": phase, "period": period, "amplitude": amplitude, "halves": halves,
        "a0": fundamental(phase, secondary) / amplitude, "current": current,
        "supply_current": supply_current, "tail_current": tail_current,
        "gm": {role: over_phase[f"gm_{role}"] for role in ROLES},
        "gds": {role: over_phase[f"gds_{role}"] for role in ROLES},
        "bias": {net: over_phase[f"v({net})"] for net in NODES} | {"vdd": np.full(len(phase), supply)},
    }


def sensitivity_figures(vectors, deck):
    time = vectors["time"]
    tank_wave = vectors["v(xdut.da)"] - vectors["v(xdut.db)"]
    windows = read_windows(*timing(deck))
    if time[-1] < windows[-1][1]:
        raise NoiseError(f"the run ends at {time[-1]:.4g} s, before the last read window")
    crossings = datastep.rising_crossings(time, tank_wave)
    step = float(np.median(np.diff(time)))
    frequencies = datastep.slot_frequencies(crossings, windows, step)
    bias = window_means(time, vectors["v(xdut.vb)"], windows)
    centres = [(start + stop) / 2 for start, stop in windows]
    return {
        "frequencies": frequencies, "bias": bias,
        "sensitivity": bias_sensitivity(frequencies, bias, centres),
        "amplitudes": window_amplitudes(time, tank_wave, windows),
    }


def gammas(folder, header, devices, figures, temperature):
    phase = figures["phase"]
    phases = list(range(0, len(phase), len(phase) // GAMMA_PHASES))
    deck, copies = gamma_deck(header, devices, figures["bias"], phases)
    (run,) = datastep.run_decks(folder, [("gamma", deck)], TRAN_OUTPUT)
    density, gm, gds = read_copies((run / "run.log").read_text(), len(copies))
    excess, plain = {}, {}
    for role in ROLES:
        picked = [number for number, (copy_role, _) in enumerate(copies) if copy_role == role]
        at = phase[[copies[number][1] for number in picked]]
        excess[role] = excess_gamma(at, density[picked], gm[picked], gds[picked], temperature)
        plain[role] = excess_gamma(at, density[picked], gm[picked], np.zeros(len(picked)), temperature)
    return excess, plain


def ngspice_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def corrected_code(frequencies, code, carrier, target=TARGET):
    """The code nearest target once the AC-only frequencies are moved to the carrier measured at code.

    The AC-only resonance reads 0.5 to 2 % off the transistors, which can
    be one or two codes of the walk, so the run at the first choice sets
    the offset of the whole curve.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    return nearest_code(frequencies + carrier - frequencies[code], target)


def estimate(template, folder, header, cells, corner, supply, temperature, code):
    cell_text = Path(cells).read_text()
    devices = core_devices(cell_text)
    inductance, _ = tank.windings(cell_text)
    transient, bias_deck = bench_decks(template, code, header, cells)
    transient = transient.replace("\n.control", "\n" + saves(devices) + ".control", 1)
    tran_run, bias_run = datastep.run_decks(folder / f"code{code}", [("transient", transient), ("bias", bias_deck)],
                                            TRAN_OUTPUT)

    vectors = read_transient(tran_run / TRAN_OUTPUT, devices)
    figures = cycle_figures(vectors, devices, transient, supply)
    steps = sensitivity_figures(vectors, transient)
    spread = abs(figures["halves"][1] / figures["halves"][0] - 1)
    if spread > 0.01:
        raise NoiseError(f"the tank is not steady: its amplitude moves {100 * spread:.2f} % across the cycle window")

    frequency, density, vb_operating = read_bias_noise(bias_run)
    if abs(vectors["v(xdut.vb)"][0] - vb_operating) > 2e-3:
        raise NoiseError(f"the transient starts with vb at {vectors['v(xdut.vb)'][0] * 1e3:.2f} mV, away from the"
                         f" {vb_operating * 1e3:.2f} mV of the .noise run's operating point")
    gamma, plain_gamma = gammas(folder, header, devices, figures, temperature)

    phase = figures["phase"]
    carrier = 1 / figures["period"]
    omega0 = 2 * math.pi * carrier
    amplitude = figures["amplitude"]
    r_in = input_resistance(amplitude, figures["current"])
    q = tank_q(r_in, inductance, figures["a0"], omega0)
    alpha_i = current_efficiency(figures["current"], figures["supply_current"])
    alpha_v = voltage_efficiency(amplitude, supply)
    power = supply * figures["supply_current"]
    f_loss = loss_factor(r_in, phase, figures["gds"])
    f_active = active_factor(r_in, phase, figures["gm"], gamma)
    factor = f_loss + f_active
    closed = closed_form_factor(r_in, cycle.effective(phase, channel_conductance(figures["gds"])),
                                (gamma["m1"] + gamma["m2"]) / 2, (gamma["m3"] + gamma["m4"]) / 2, figures["a0"])

    core_dbc = phase_noise(temperature, q, alpha_i, alpha_v, power, factor, carrier, frequency)
    bias_dbc = bias_phase_noise(steps["sensitivity"], density, frequency)
    total_dbc = power_sum(core_dbc, bias_dbc)
    core_at = float(phase_noise(temperature, q, alpha_i, alpha_v, power, factor, carrier, OFFSET))
    vb_noise = density_at(frequency, density, OFFSET)
    bias_at = float(bias_phase_noise(steps["sensitivity"], vb_noise, OFFSET))
    total_at = float(power_sum(core_at, bias_at))

    return {
        "corner": corner, "code": code, "carrier_hz": carrier,
        "pn_3mhz_dbc": total_at, "core_pn_3mhz_dbc": core_at, "bias_pn_3mhz_dbc": bias_at,
        "noise_factor_db": to_db(factor), "f_loss": f_loss, "f_active": f_active,
        "r_in_ohm": r_in, "q": q, "amplitude_v": amplitude, "power_w": power,
        "alpha_i": alpha_i, "alpha_v": alpha_v, "gamma": gamma,
        "bias_sensitivity_hz_per_v": steps["sensitivity"], "bias_noise_v_per_rthz": vb_noise,
        "offsets_hz": frequency.tolist(), "core_dbc": core_dbc.tolist(),
        "bias_dbc": bias_dbc.tolist(), "total_dbc": total_dbc.tolist(),
    }, {
        "a0": figures["a0"], "closed_form_db": to_db(closed), "supply_current": figures["supply_current"],
        "tail_current": figures["tail_current"], "vb_operating": vb_operating, "steps": steps,
        "plain_gamma": plain_gamma,
    }


def report(result, extra):
    print(f"code {result['code']} at {result['carrier_hz'] / 1e9:.5f} GHz; phase noise is an estimate from .noise"
          " and the impulse sensitivity function, not a periodic noise analysis")
    steps = extra["steps"]
    for slot, (frequency, bias, amplitude) in enumerate(zip(steps["frequencies"], steps["bias"], steps["amplitudes"])):
        print(f"read window {slot}: carrier {frequency / 1e9:.6f} GHz, vb {bias * 1e3:.2f} mV, amplitude {amplitude * 1e3:.1f} mV")
    print(f"vb at the operating point of the .noise run {extra['vb_operating'] * 1e3:.2f} mV")
    print(f"upper pair {extra['supply_current'] * 1e3:.4f} mA, tail pair {extra['tail_current'] * 1e3:.4f} mA")
    for role, value in extra["plain_gamma"].items():
        print(f"{role.upper()}: drain noise over the cycle is {value:.4g} times 4kT g_m, of which the 4kT g_ds share"
              f" is counted in F_loss and the rest is gamma_{role}")
    figures = [
        ("code", result["code"]),
        ("carrier_ghz", result["carrier_hz"] / 1e9),
        ("amplitude_v", result["amplitude_v"]),
        ("a0", extra["a0"]),
        ("power_mw", result["power_w"] * 1e3),
        ("r_in_ohm", result["r_in_ohm"]),
        ("q_tank", result["q"]),
        ("alpha_i", result["alpha_i"]),
        ("alpha_v", result["alpha_v"]),
        *[(f"gamma_{role}", value) for role, value in result["gamma"].items()],
        ("f_loss", result["f_loss"]),
        ("f_active", result["f_active"]),
        ("noise_factor_db", result["noise_factor_db"]),
        ("noise_factor_closed_form_db", extra["closed_form_db"]),
        ("core_pn_3mhz_dbc", result["core_pn_3mhz_dbc"]),
        ("bias_sensitivity_mhz_per_v", result["bias_sensitivity_hz_per_v"] / 1e6),
        ("bias_noise_nv_per_rthz", result["bias_noise_v_per_rthz"] * 1e9),
        ("bias_pn_3mhz_dbc", result["bias_pn_3mhz_dbc"]),
        ("pn_3mhz_dbc", result["pn_3mhz_dbc"]),
    ]
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m finsco.noise")
    parser.add_argument("template")
    parser.add_argument("--code", type=int)
    args = parser.parse_args(argv[1:])
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    supply, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        if args.code is not None:
            code = args.code
            result, extra = estimate(Path(args.template), folder, header, cells, corner, supply, temperature, code)
        else:
            frequencies = linear_frequencies(folder, header, cells)
            first = nearest_code(frequencies)
            result, extra = estimate(Path(args.template), folder, header, cells, corner, supply, temperature, first)
            code = corrected_code(frequencies, first, result["carrier_hz"])
            print(f"code {first} reads {result['carrier_hz'] / 1e9:.5f} GHz against {frequencies[first] / 1e9:.5f} GHz"
                  f" from AC alone; code {code} is nearest {TARGET / 1e9:.2f} GHz")
            if code != first:
                result, extra = estimate(Path(args.template), folder, header, cells, corner, supply, temperature, code)
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    (folder / "noise.json").write_text(json.dumps(result, indent=1) + "\n")
    report(result, extra)
    print(f"ngspice CPU {ngspice_cpu_minutes():.2f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
