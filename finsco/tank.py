"""The transformer tank as a two-port: primary da-db, secondary ga-gb.

Equations are those of Babaie et al., "A Fully Integrated Bluetooth
Low-Energy Transmitter in 28 nm CMOS With 36% System Efficiency at 3 dBm",
section II-E, with zeta = L2 C2 / (L1 C1) and omega_s^2 = 1 / (L2 C2).
"""

import math
import re

import numpy as np

from finsco import netlist

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PRIMARY = ("da", "db")
SECONDARY = ("ga", "gb")


class TankError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise TankError(f"unreadable value '{text}'")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


# TRANSFORMER
def windings(text, cell="finsco_xfmr"):
    """Inductance matrix [[L1, M], [M, L2]] and series resistances (R1, R2) of the two ports.

    Each port is the chain of inductors and resistors between its two
    nets; the mutual terms follow the K cards and the direction in which
    the chain crosses each inductor.
    """
    subcircuits, _ = netlist.parse(text)
    if cell not in subcircuits:
        raise TankError(f"the netlist has no subcircuit {cell}")
    _, body = subcircuits[cell]
    inductors, resistors, couplings = {}, {}, []
    for card in body:
        words = card.split()
        kind = words[0][0]
        if kind == "l" and len(words) >= 4:
            inductors[words[0]] = (words[1], words[2], number(words[3]))
        elif kind == "r" and len(words) >= 4:
            resistors[words[0]] = (words[1], words[2], number(words[3]))
        elif kind == "k" and len(words) >= 4:
            couplings.append((words[1], words[2], number(words[3])))
        else:
            raise TankError(f"{cell}: unexpected card '{card}'")

    def chain(start, stop):
        edges = [(name, a, b) for name, (a, b, _) in {**inductors, **resistors}.items()]
        path, node, used = [], start, set()
        while node != stop:
            step = [(name, a, b) for name, a, b in edges if name not in used and node in (a, b)]
            if len(step) != 1:
                raise TankError(f"{cell}: no single path from {start} to {stop} at net {node}")
            name, a, b = step[0]
            used.add(name)
            path.append((name, 1 if node == a else -1))
            node = b if node == a else a
        return path

    ports = [chain(*PRIMARY), chain(*SECONDARY)]
    mutual = {}
    for first, second, k in couplings:
        if first not in inductors or second not in inductors:
            raise TankError(f"{cell}: coupling of unknown inductors {first} and {second}")
        value = k * math.sqrt(inductors[first][2] * inductors[second][2])
        mutual[(first, second)] = mutual[(second, first)] = value

    def inductance(one, two):
        total = 0.0
        for name, sign in one:
            for other, other_sign in two:
                if name not in inductors or other not in inductors:
                    continue
                own = inductors[name][2] if name == other else mutual.get((name, other), 0.0)
                total += sign * other_sign * own
        return total

    matrix = np.array([[inductance(ports[i], ports[j]) for j in range(2)] for i in range(2)])
    series = tuple(sum(resistors[name][2] for name, _ in port if name in resistors) for port in ports)
    if matrix[0, 0] <= 0 or matrix[1, 1] <= 0:
        raise TankError(f"{cell}: a port has no inductance")
    return matrix, series


def coupling(inductance):
    """k of a two-port inductance matrix."""
    return inductance[0, 1] / math.sqrt(inductance[0, 0] * inductance[1, 1])


# CLOSED FORM
def zeta(l1, c1, l2, c2):
    """zeta = L2 C2 / (L1 C1), Babaie et al., section II-E."""
    return l2 * c2 / (l1 * c1)


def lower_mode_ratio(k, zeta_value):
    """(omega0 / omega_s)^2 of the lower mode, the smaller root of (1 - k^2) x^2 - (1 + zeta) x + zeta = 0."""
    root = math.sqrt(1 + zeta_value ** 2 + zeta_value * (4 * k ** 2 - 2))
    return (1 + zeta_value - root) / (2 * (1 - k ** 2))


def lower_mode_frequency(l1, l2, k, c1, c2):
    """Lower-mode frequency in Hz of the lossless two-port."""
    omega_s = 1 / math.sqrt(l2 * c2)
    return omega_s * math.sqrt(lower_mode_ratio(k, zeta(l1, c1, l2, c2))) / (2 * math.pi)


def voltage_gain(k, n, zeta_value):
    """A0, Babaie et al., eq. (14)."""
    return 2 * k * n / (1 - zeta_value + math.sqrt(1 + zeta_value ** 2 + zeta_value * (4 * k ** 2 - 2)))


def input_resistance(l1, omega0, omega_s, q1, q2, k, zeta_value):
    """R_in, Babaie et al., eq. (11)."""
    ratio = (omega0 / omega_s) ** 2
    numerator = (1 - ratio * (1 - k ** 2)) * zeta_value
    denominator = -ratio ** 2 * (1 + q1 / q2) + ratio * (1 + q1 / q2 * zeta_value)
    return l1 * omega0 * q1 * numerator / denominator


# GENERAL TWO-PORT
def lower_mode(inductance, capacitance):
    """(frequency in Hz, V2/V1) of the lower mode of L^-1 v = omega^2 C v, with C a full 2x2 matrix."""
    values, vectors = np.linalg.eig(np.linalg.solve(capacitance, np.linalg.inv(inductance)))
    if np.any(np.abs(values.imag) > 1e-9 * np.abs(values.real)) or np.any(values.real <= 0):
        raise TankError("the tank has no two real resonances")
    lower = int(np.argmin(values.real))
    vector = vectors[:, lower].real
    return math.sqrt(values[lower].real) / (2 * math.pi), vector[1] / vector[0]


# LOSSY TWO-PORT
def winding_admittance(inductance, series, omega):
    """Admittance matrix of the windings, (R + j omega L)^-1."""
    return np.linalg.inv(np.diag(series) + 1j * omega * np.asarray(inductance))


def input_admittance(admittance):
    """Admittance at the primary with the secondary left open: Y11 - Y12 Y21 / Y22."""
    return admittance[0, 0] - admittance[0, 1] * admittance[1, 0] / admittance[1, 1]


def secondary_ratio(admittance):
    """V2/V1 with the secondary left open, -Y21 / Y22; its magnitude is A0 of eq. (14) in the lossless case."""
    return -admittance[1, 0] / admittance[1, 1]


def resonance(admittance, low, high, points=64):
    """Frequency in Hz where the input susceptance at the primary rises through zero, between low and high.

    admittance(omega) is the whole two-port, windings and devices. A real
    current at the primary, as the active devices inject it in steady
    state, can then hold the tank at this frequency.
    """
    def susceptance(frequency):
        return input_admittance(admittance(2 * math.pi * frequency)).imag

    grid = np.linspace(low, high, points)
    values = [susceptance(frequency) for frequency in grid]
    for index in range(points - 1):
        if values[index] < 0 <= values[index + 1]:
            root = bisect(susceptance, grid[index], grid[index + 1])
            # a pole of Y_in also changes sign, but grows where a zero shrinks
            if abs(susceptance(root)) <= min(-values[index], values[index + 1]):
                return root
    raise TankError(f"no resonance between {low / 1e9:.3f} and {high / 1e9:.3f} GHz")


def bisect(function, low, high, steps=60):
    """Root of function between low and high, where it changes sign."""
    low_value = function(low)
    for _ in range(steps):
        middle = (low + high) / 2
        value = function(middle)
        if (value < 0) == (low_value < 0):
            low, low_value = middle, value
        else:
            high = middle
    return (low + high) / 2


def susceptance_slope(admittance, omega, step=1e-4):
    """d Im(Y_in) / d omega at omega, by central difference."""
    upper = input_admittance(admittance(omega * (1 + step))).imag
    lower = input_admittance(admittance(omega * (1 - step))).imag
    return (upper - lower) / (2 * omega * step)


def quality_factor(omega, slope, resistance):
    """Q = (omega0 / 2) (dB/d omega) R_in of the tank seen at the primary."""
    return omega * slope * resistance / 2


def lossless_admittance(inductance, capacitance):
    """Y(omega) of the lossless two-port, (j omega L)^-1 + j omega C."""
    inverse = np.linalg.inv(np.asarray(inductance))
    return lambda omega: inverse / (1j * omega) + 1j * omega * np.asarray(capacitance)


# HARMONIC SHIFT
def harmonic_shift(omega, currents, voltage, susceptance, slope):
    """Groszkowski shift of omega in rad/s.

    A memoryless nonlinearity absorbs no net sum of n times the reactive
    power over the harmonics, so the fundamental's reactive power
    |V1|^2 B'(omega0) d omega / 2 balances the harmonics' sum of
    n |I_n|^2 / (2 B(n omega0)). currents maps n to the amplitude I_n of
    the injected current, voltage is the fundamental amplitude V1 and
    susceptance(omega) the tank's input susceptance at the primary. For a
    parallel tank and a square current this is -omega0 / (8 Q^2).
    """
    total = sum(n * abs(current) ** 2 / susceptance(n * omega) for n, current in currents.items() if n >= 2)
    return -total / (abs(voltage) ** 2 * slope)
