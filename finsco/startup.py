"""Start-up time per code, from the loop gain, the tank's Q and the detector delay.

The tank grows from the differential floor that the specification counts
start-up from, once the bias is up, and ready follows the threshold
crossing after the detector's delay. The loop gain g is Gn / Gloss, the
negative conductance of both pairs over the tank's loss, as in Babaie et
al., "A Fully Integrated Bluetooth Low-Energy Transmitter in 28 nm CMOS
With 36% System Efficiency at 3 dBm", section II-B.
"""

import math

import numpy as np

FLOOR_V = 50e-6  # differential tank floor, about the tank's kT/C
BIAS_BUDGET_S = 30e-9  # vb within 2 % of final, enable-to-ready budget
DETECTOR_BUDGET_S = 25e-9  # ready after the threshold crossing, same budget
BIAS_BAND = 0.02


class StartupError(ValueError):
    pass


# MODEL
def time_constant(q, loop_gain, frequency):
    """tau = 2 Q / ((g - 1) omega0), the envelope of a tank whose negative conductance is g times its loss.

    The envelope of a parallel tank grows as exp((Gn - Gloss) t / 2C), and
    with Q = omega0 C / Gloss that rate is (g - 1) omega0 / 2Q.
    """
    if q <= 0 or frequency <= 0:
        raise StartupError(f"Q {q} and frequency {frequency} must be positive")
    if loop_gain <= 1:
        raise StartupError(f"loop gain {loop_gain:.3g} is not above 1, so the tank does not grow")
    return 2 * q / ((loop_gain - 1) * 2 * math.pi * frequency)


def growth_time(tau, amplitude, floor=FLOOR_V):
    """t_grow = tau ln(A_ready / A_floor)."""
    if amplitude <= floor:
        raise StartupError(f"ready amplitude {amplitude:.3g} V is not above the {floor:.3g} V floor")
    return tau * math.log(amplitude / floor)


def startup_time(bias, growth, detector):
    """t_ready = t_bias + t_grow + t_detector."""
    return bias + growth + detector


def per_code(model, amplitude, bias, detector, floor=FLOOR_V):
    """{code: seconds or the reason it has none} from one corner's model.json."""
    times = {}
    for index, code in enumerate(model["codes"]):
        try:
            tau = time_constant(model["q"][index], model["loop_gain"][index], model["model_hz"][index])
            times[code] = startup_time(bias, growth_time(tau, amplitude, floor), detector)
        except StartupError as error:
            times[code] = str(error)
    return times


# WAVEFORM MEASURES
def crossing(time, wave, level, after):
    """First time after `after` that wave rises through level, on the line between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    start = int(np.searchsorted(time, after, side="left"))
    index = np.nonzero((wave[start:-1] < 0) & (wave[start + 1:] >= 0))[0]
    if len(index) == 0:
        raise StartupError(f"the wave never rises through {level:.4g} after {after:.4g} s")
    first = start + index[0]
    fraction = -wave[first] / (wave[first + 1] - wave[first])
    return float(time[first] + fraction * (time[first + 1] - time[first]))


def final_value(time, wave, start, stop):
    """Mean of wave between start and stop, by the trapezoid rule."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise StartupError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    span, values = time[inside], wave[inside]
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span))
    return float(area / (span[-1] - span[0]))


def bias_time(time, vb, enable, final, band=BIAS_BAND):
    """First time after enable that vb comes within band of its final value, from either side."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(vb, dtype=float) - final) - band * abs(final)
    start = int(np.searchsorted(time, enable, side="left"))
    inside = np.nonzero(error[start:] <= 0)[0]
    if len(inside) == 0:
        raise StartupError(f"vb never comes within {100 * band:g} % of {final:.4g} V")
    index = start + inside[0]
    if index == 0 or error[index - 1] <= 0:
        return float(time[index])
    fraction = error[index - 1] / (error[index - 1] - error[index])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
