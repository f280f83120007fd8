import numpy as np
import pytest

from finsco import swing

TIME = np.linspace(0, 100e-9, 200001)
SUPPLY = 1.0


def step(start, stop):
    return np.where((TIME >= start) & (TIME < stop), SUPPLY, 0.0)


def driver(low, high):
    """A 2.44 GHz sine from low to high."""
    return (high + low) / 2 + (high - low) / 2 * np.sin(2 * np.pi * 2.44e9 * TIME)


def vectors(ready, p_out, n_out, en=None):
    return {
        "time": TIME,
        "v(vdd)": np.full_like(TIME, SUPPLY),
        "v(en)": step(5e-9, 100.1e-9) if en is None else en,
        "v(ready)": ready,
        "v(driverp)": p_out,
        "v(drivern)": n_out,
    }


def test_beyond_rail_swing_counts_as_full():
    # -56 mV to 1.063 V on a 1 V rail is the whole rail, not 112 %
    full = driver(-0.056, 1.063)
    percent, _ = swing.worst_window(vectors(step(20e-9, 90e-9), full, full))
    assert percent == pytest.approx(100, abs=0.1)


def test_weak_window_after_ready_is_found():
    # 60 % of the rail from 40 to 43 ns, full elsewhere
    wave = driver(0.0, 1.0)
    weak = (TIME >= 40e-9) & (TIME < 43e-9)
    wave[weak] = 0.2 + 0.6 * (wave[weak] - 0.0)
    percent, start = swing.worst_window(vectors(step(20e-9, 90e-9), wave, driver(0.0, 1.0)))
    assert percent == pytest.approx(60, abs=0.5)
    assert 38e-9 <= start <= 43e-9


def test_weak_output_wins_in_either_order():
    strong = driver(0.0, 1.0)
    weak = driver(0.1, 0.8)
    for p_out, n_out in ((strong, weak), (weak, strong)):
        percent, _ = swing.worst_window(vectors(step(20e-9, 90e-9), p_out, n_out))
        assert percent == pytest.approx(70, abs=0.5)


def test_swing_before_ready_is_not_judged():
    wave = driver(0.0, 1.0)
    wave[TIME < 20e-9] = 0.5
    percent, _ = swing.worst_window(vectors(step(20e-9, 90e-9), wave, wave))
    assert percent == pytest.approx(100, abs=0.5)


def test_early_ready_with_a_dead_tank_fails_the_figure():
    # ready at 10 ns, the driver only swings from 30 ns on
    wave = driver(0.0, 1.0)
    wave[TIME < 30e-9] = 0.45
    percent, _ = swing.worst_window(vectors(step(10e-9, 90e-9), wave, wave))
    assert percent == pytest.approx(0, abs=0.1)


def test_short_ready_pulse_is_judged_whole():
    wave = np.full_like(TIME, 0.5)
    percent, _ = swing.worst_window(vectors(step(50e-9, 50.5e-9), wave, wave))
    assert percent == pytest.approx(0, abs=0.1)


def test_sleep_is_not_judged():
    # en falls at 80 ns and the driver stops; ready falls 1 ns later
    wave = driver(0.0, 1.0)
    wave[TIME >= 80e-9] = 0.0
    percent, _ = swing.worst_window(vectors(step(20e-9, 81e-9), wave, wave, en=step(5e-9, 80e-9)))
    assert percent == pytest.approx(100, abs=0.5)


def test_ready_never_high_fails():
    wave = driver(0.0, 1.0)
    with pytest.raises(ValueError):
        swing.worst_window(vectors(np.zeros_like(TIME), wave, wave))


def test_missing_output_fails():
    wave = driver(0.0, 1.0)
    data = vectors(step(20e-9, 90e-9), wave, wave)
    del data["v(drivern)"]
    with pytest.raises(KeyError):
        swing.worst_window(data)


def test_intervals_of_a_wave_high_at_both_ends():
    wave = np.where((TIME < 10e-9) | (TIME > 60e-9), 1.0, 0.0)
    intervals = swing.high_intervals(TIME, wave, 0.5)
    assert len(intervals) == 2
    assert intervals[0][0] == 0
    assert intervals[0][1] == pytest.approx(10e-9, abs=1e-12)
    assert intervals[1] == (pytest.approx(60e-9, abs=1e-12), TIME[-1])
