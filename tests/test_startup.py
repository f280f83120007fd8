import math

import numpy as np
import pytest

from conftest import write_raw
from finsco import model, startup


# TANK GROWTH
def simulated_growth_rate(q, loop_gain, frequency):
    """Envelope growth rate of a parallel RLC whose negative conductance is loop_gain times its loss.

    The state [v, iL] is stepped exactly by the matrix exponential, and
    the rate is the slope of log |v| through the positive peaks.
    """
    inductance = 3e-9
    omega = 2 * math.pi * frequency
    capacitance = 1 / (omega ** 2 * inductance)
    loss = 1 / (q * omega * inductance)
    net = loss * (1 - loop_gain)
    system = np.array([[-net / capacitance, -1 / capacitance], [1 / inductance, 0.0]])
    step = 1 / frequency / 200
    values, vectors = np.linalg.eig(system * step)
    propagate = np.real(vectors @ np.diag(np.exp(values)) @ np.linalg.inv(vectors))
    state = np.array([1e-6, 0.0])
    voltage = []
    for _ in range(200 * 40):
        voltage.append(state[0])
        state = propagate @ state
    voltage = np.array(voltage)
    peaks = np.nonzero((voltage[1:-1] > voltage[:-2]) & (voltage[1:-1] >= voltage[2:]) & (voltage[1:-1] > 0))[0] + 1
    return np.polyfit(peaks * step, np.log(voltage[peaks]), 1)[0]


@pytest.mark.parametrize("q, loop_gain", [(8.0, 2.5), (5.0, 4.0), (12.0, 1.3)])
def test_time_constant_matches_a_simulated_tank(q, loop_gain):
    frequency = 2.44e9
    tau = startup.time_constant(q, loop_gain, frequency)
    assert 1 / simulated_growth_rate(q, loop_gain, frequency) == pytest.approx(tau, rel=5e-3)


def test_closed_form_start_up():
    # Q 8 and g 2.5 at 2.44 GHz: tau = 16 / (1.5 x 2 pi x 2.44e9) = 0.6958 ns
    tau = startup.time_constant(8.0, 2.5, 2.44e9)
    assert tau == pytest.approx(0.6958e-9, rel=1e-3)
    growth = startup.growth_time(tau, 1.0)
    assert growth == pytest.approx(tau * math.log(1.0 / 50e-6), rel=1e-12)
    assert startup.startup_time(30e-9, growth, 25e-9) == pytest.approx(55e-9 + 6.891e-9, rel=1e-3)


def test_a_code_that_cannot_start_has_a_reason_not_a_time():
    with pytest.raises(startup.StartupError):
        startup.time_constant(8.0, 0.9, 2.44e9)
    record = {"codes": [0, 15], "q": [8.0, 8.0], "loop_gain": [3.0, 1.0], "model_hz": [2.6e9, 2.3e9]}
    times = startup.per_code(record, 0.9, 30e-9, 25e-9)
    assert isinstance(times[0], float) and times[0] > 55e-9
    assert isinstance(times[15], str) and "not above 1" in times[15]


def test_amplitude_below_the_floor_fails():
    with pytest.raises(startup.StartupError):
        startup.growth_time(1e-9, 40e-6)


# WAVEFORM MEASURES
TIME = np.linspace(0, 200e-9, 20001)


def test_bias_time_from_below_and_from_above():
    tau = 8e-9
    rising = 0.7 * (1 - np.exp(-TIME / tau))
    assert startup.bias_time(TIME, rising, 0.0, 0.7) == pytest.approx(tau * math.log(50), rel=1e-3)
    falling = 0.7 * (1 + 0.1 * np.exp(-TIME / tau))
    assert startup.bias_time(TIME, falling, 0.0, 0.7) == pytest.approx(tau * math.log(5), rel=1e-3)


def test_bias_that_never_settles_fails():
    with pytest.raises(startup.StartupError):
        startup.bias_time(TIME, 0.5 * np.ones_like(TIME), 0.0, 0.7)


def test_crossing_is_the_first_after_the_start():
    wave = np.sin(2 * np.pi * TIME / 100e-9)
    assert startup.crossing(TIME, wave, 0.5, 0.0) == pytest.approx(100e-9 / 12, rel=1e-4)
    assert startup.crossing(TIME, wave, 0.5, 50e-9) == pytest.approx(100e-9 + 100e-9 / 12, rel=1e-4)
    with pytest.raises(startup.StartupError):
        startup.crossing(TIME, wave, 1.5, 0.0)


def test_waveform_times_of_a_known_wake(tmp_path):
    # en at 5 ns, vb settles with 6 ns, the comparator input crosses vthr at 40 ns and ready rises at 46 ns
    time = np.linspace(0, 300e-9, 30001)
    enable = np.where(time > 5e-9, 1.0, 0.0)
    vb = np.where(time > 5e-9, 0.7 * (1 - np.exp(-(time - 5e-9) / 6e-9)), 0.0)
    half = 0.25 + 0.1 * (time - 40e-9) / 20e-9
    ready = np.clip((time - 45.5e-9) / 1e-9, 0, 1)
    tank = 0.5 * np.sin(2 * np.pi * 2.4e9 * time)
    write_raw(tmp_path / "startup.raw", {
        "time": time, "v(vdd)": np.ones_like(time), "v(en)": enable, "v(ready)": ready,
        "v(xdut.da)": tank / 2, "v(xdut.db)": -tank / 2, "v(xdut.vb)": vb,
        "v(xdut.xdetector.half)": half, "v(vthr)": 0.25 * np.ones_like(time)})
    timing = model.measure_waveform(tmp_path, ".param t_wake=5n t_code0=260n\n")
    assert timing["t_enable_s"] == pytest.approx(5e-9, abs=0.02e-9)
    assert timing["bias_time_s"] == pytest.approx(6e-9 * math.log(50), rel=2e-3)
    assert timing["t_threshold_s"] == pytest.approx(40e-9, abs=0.02e-9)
    assert timing["detector_delay_s"] == pytest.approx(6e-9, abs=0.02e-9)


def test_waveform_without_vb_fails(tmp_path):
    time = np.linspace(0, 300e-9, 3001)
    write_raw(tmp_path / "startup.raw", {"time": time, "v(vdd)": np.ones_like(time), "v(en)": np.ones_like(time),
                                         "v(ready)": np.ones_like(time)})
    with pytest.raises(ValueError):
        model.measure_waveform(tmp_path, ".param t_code0=260n\n")
