import numpy as np
import pytest

from finsco import stress

TIME = np.linspace(0, 2e-9, 401)
SINE = np.sin(2 * np.pi * 2.44e9 * TIME)


def vectors(**nodes):
    return {f"v({name})": wave for name, wave in nodes.items()}


def test_gate_to_drain_peak_is_found():
    # gate at 0.8 + 0.9 sin, drain at 0.3 - 0.5 sin: 1.9 V apart at the
    # peak, against 1.7 V from gate to source
    devices = [("x1", "d", "g", "0", "0")]
    waves = vectors(d=0.3 - 0.5 * SINE, g=0.8 + 0.9 * SINE)
    volts, path, pair = stress.worst_pair(devices, waves)
    assert volts == pytest.approx(1.9, abs=2e-3)
    assert (path, pair) == ("x1", "drain-gate")


def test_worst_device_wins_in_either_order():
    low = ("xlow", "a", "b", "0", "0")
    high = ("xhigh", "c", "d", "0", "0")
    waves = vectors(a=0.5 * SINE, b=0 * SINE, c=1.2 * SINE, d=-0.6 * SINE)
    for order in ([low, high], [high, low]):
        volts, path, _ = stress.worst_pair(order, waves)
        assert path == "xhigh"
        assert volts == pytest.approx(1.8, abs=2e-3)


def test_negative_swing_counts_by_magnitude():
    devices = [("x1", "d", "g", "0", "0")]
    waves = vectors(d=0 * SINE, g=-1.5 + 0 * SINE)
    assert stress.worst_pair(devices, waves)[0] == pytest.approx(1.5)


def test_missing_node_fails():
    with pytest.raises(KeyError):
        stress.worst_pair([("x1", "d", "g", "0", "0")], vectors(d=SINE))


def test_no_device_fails():
    with pytest.raises(ValueError):
        stress.worst_pair([], vectors(d=SINE))
