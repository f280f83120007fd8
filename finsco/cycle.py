"""One steady cycle of the oscillator, and the Fourier terms taken over it.

Phase follows Babaie et al., "A Fully Integrated Bluetooth Low-Energy
Transmitter in 28 nm CMOS With 36% System Efficiency at 3 dBm", section
II-C: the differential tank voltage is V cos(phi), and the k-th Fourier
term of a periodic quantity x(phi) is X[k] = (1/2 pi) integral of
x(phi) cos(k phi) over the cycle, so X[2] is half the cosine amplitude.
"""

from pathlib import Path

import numpy as np

from finsco import raw

POINTS = 256


class WaveformError(ValueError):
    pass


def read(path, names):
    """Time and the named vectors of a transient raw file, checked whole and finite."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    try:
        vectors = raw.read(path)
    except raw.RawError as error:
        raise WaveformError(str(error)) from None
    wanted = ["time", *names]
    missing = [name for name in wanted if name not in vectors]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)}")
    for name in wanted:
        if not np.all(np.isfinite(vectors[name])):
            raise WaveformError(f"{path}: {name} holds values that are not numbers")
    time = vectors["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    return {name: vectors[name] for name in wanted}


def rising_crossings(time, wave):
    """Times where wave rises through zero, on the straight line between samples."""
    index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def steady_cycle(time, tank, quantities, start, stop, points=POINTS):
    """Each quantity against phase, averaged over the whole cycles of tank in [start, stop].

    Phase zero sits where the fundamental of tank peaks, so the tank
    reads V cos(phi). Returns (phase, tank over phase, dict of quantities
    over phase, mean period).
    """
    if stop > time[-1] or start < time[0] or stop <= start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    edges = rising_crossings(time[inside], tank[inside])
    if len(edges) < 3:
        raise WaveformError(f"fewer than two whole cycles between {start:.4g} and {stop:.4g} s")

    raw_phase = 2 * np.pi * np.arange(points) / points
    cycles = len(edges) - 1
    folded_tank = np.zeros(points)
    folded = {name: np.zeros(points) for name in quantities}
    for first, last in zip(edges[:-1], edges[1:]):
        at = first + raw_phase / (2 * np.pi) * (last - first)
        folded_tank += np.interp(at, time, tank) / cycles
        for name, wave in quantities.items():
            folded[name] += np.interp(at, time, wave) / cycles

    # FUNDAMENTAL PHASE
    offset = np.arctan2(np.mean(folded_tank * np.sin(raw_phase)), np.mean(folded_tank * np.cos(raw_phase)))

    def aligned(values):
        return np.interp(raw_phase + offset, np.append(raw_phase, 2 * np.pi), np.append(values, values[0]),
                         period=2 * np.pi)

    return (raw_phase, aligned(folded_tank), {name: aligned(values) for name, values in folded.items()},
            float(np.mean(np.diff(edges))))


def fourier_term(phase, values, k):
    """X[k] = (1/2 pi) integral of x(phi) cos(k phi), from uniform samples over one cycle."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.shape != values.shape or phase.ndim != 1 or len(phase) < 8:
        raise WaveformError("a Fourier term needs one cycle of at least 8 samples, phase and value alike")
    return float(np.mean(values * np.cos(k * phase)))


def effective(phase, values):
    """X[0] - X[2], the share of a time-varying conductance or capacitance that the fundamental sees."""
    return fourier_term(phase, values, 0) - fourier_term(phase, values, 2)


def amplitude(phase, values):
    """Amplitude of the fundamental."""
    return 2 * float(np.hypot(np.mean(values * np.cos(phase)), np.mean(values * np.sin(phase))))


def worst(figures, higher_is_worse=True):
    """(corner, figure) of the worst corner; a tie goes to the corner named first in sorted order."""
    if not figures:
        raise ValueError("no corner figures")
    sign = 1 if higher_is_worse else -1
    return max(sorted(figures.items()), key=lambda item: sign * item[1])
