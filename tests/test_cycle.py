import numpy as np
import pytest

from conftest import write_raw
from finsco import cycle

PHASE = 2 * np.pi * np.arange(cycle.POINTS) / cycle.POINTS


# FOURIER TERMS
def test_known_terms_of_a_transconductance():
    gm = 3e-3 + 2e-3 * np.cos(PHASE) + 0.8e-3 * np.cos(2 * PHASE) + 0.3e-3 * np.sin(2 * PHASE) + 0.1e-3 * np.cos(3 * PHASE)
    assert cycle.fourier_term(PHASE, gm, 0) == pytest.approx(3e-3, abs=1e-9)
    assert cycle.fourier_term(PHASE, gm, 2) == pytest.approx(0.4e-3, abs=1e-9)
    assert cycle.effective(PHASE, gm) == pytest.approx(2.6e-3, abs=1e-9)


def test_pulse_terms_to_within_a_millionth():
    # g_m of a class-C device, 12 mS peak: (1 + cos)^2 / 4 = 3/8 + cos / 2 + cos 2phi / 8
    gm = 12e-3 * (1 + np.cos(PHASE)) ** 2 / 4
    assert abs(cycle.fourier_term(PHASE, gm, 0) / 4.5e-3 - 1) < 1e-6
    assert abs(cycle.fourier_term(PHASE, gm, 2) / 0.75e-3 - 1) < 1e-6
    assert abs(cycle.effective(PHASE, gm) / 3.75e-3 - 1) < 1e-6


def test_short_cycle_is_refused():
    with pytest.raises(cycle.WaveformError):
        cycle.fourier_term(PHASE[:4], PHASE[:4], 0)


# STEADY CYCLE
def test_cycle_is_aligned_to_the_tank_peak():
    frequency = 2.44e9
    time = np.arange(0, 12e-9, 1e-12)
    angle = 2 * np.pi * frequency * time + 0.7
    tank = 0.8 * np.cos(angle)
    gm = 3e-3 + 2e-3 * np.cos(angle) + 0.8e-3 * np.cos(2 * angle)
    phase, folded, quantities, period = cycle.steady_cycle(time, tank, {"gm": gm}, 2e-9, 11e-9)
    assert period * frequency == pytest.approx(1, abs=1e-6)
    assert folded[0] == pytest.approx(0.8, rel=1e-4)
    assert cycle.amplitude(phase, folded) == pytest.approx(0.8, rel=1e-4)
    assert cycle.fourier_term(phase, quantities["gm"], 2) == pytest.approx(0.4e-3, rel=1e-3)


def test_window_outside_the_run_is_refused():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(cycle.WaveformError):
        cycle.steady_cycle(time, np.sin(2e10 * time), {}, 0.5e-9, 2e-9)


# WORST CORNER
def test_worst_corner_in_either_order():
    first = {"ss_cold": -118.2, "tt": -124.0}
    second = {"tt": -124.0, "ss_cold": -118.2}
    assert cycle.worst(first) == cycle.worst(second) == ("ss_cold", -118.2)
    assert cycle.worst(first, higher_is_worse=False) == cycle.worst(second, higher_is_worse=False) == ("tt", -124.0)


# WAVEFORM FILES
def waveform(path, points=None):
    time = np.linspace(0, 1e-9, 101)
    write_raw(path, {"time": time, "v(xdut.da)": np.sin(2e10 * time)}, points=points)


def test_whole_file_is_read(tmp_path):
    waveform(tmp_path / "noise.raw")
    vectors = cycle.read(tmp_path / "noise.raw", ["v(xdut.da)"])
    assert len(vectors["v(xdut.da)"]) == 101


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(cycle.WaveformError, match="no such waveform"):
        cycle.read(tmp_path / "noise.raw", ["v(xdut.da)"])


def test_truncated_file_is_refused(tmp_path):
    waveform(tmp_path / "noise.raw", points=120)
    with pytest.raises(cycle.WaveformError, match="announced"):
        cycle.read(tmp_path / "noise.raw", ["v(xdut.da)"])


def test_garbled_file_is_refused(tmp_path):
    waveform(tmp_path / "noise.raw")
    data = (tmp_path / "noise.raw").read_bytes().replace(b"No. Points: 101", b"No. Points: lots")
    (tmp_path / "noise.raw").write_bytes(data)
    with pytest.raises(cycle.WaveformError):
        cycle.read(tmp_path / "noise.raw", ["v(xdut.da)"])


def test_values_that_are_not_numbers_are_refused(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    wave = np.zeros(11)
    wave[5] = np.nan
    write_raw(tmp_path / "noise.raw", {"time": time, "v(xdut.da)": wave})
    with pytest.raises(cycle.WaveformError, match="not numbers"):
        cycle.read(tmp_path / "noise.raw", ["v(xdut.da)"])


def test_missing_vector_is_refused(tmp_path):
    waveform(tmp_path / "noise.raw")
    with pytest.raises(cycle.WaveformError, match="no vector"):
        cycle.read(tmp_path / "noise.raw", ["v(xdut.db)"])
