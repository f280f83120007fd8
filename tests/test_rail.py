import numpy as np
import pytest

from conftest import write_raw
from finsco import rail, raw

TIME = np.linspace(0, 100e-9, 20001)
SUPPLY = 1.1
EDGE = 40e-9
SINE = np.sin(2 * np.pi * 2.44e9 * TIME)


def code(off_after=EDGE, on_after=None):
    """A code pin that falls at off_after and, if given, rises again at on_after."""
    wave = np.where(TIME < off_after, SUPPLY, 0.0)
    if on_after is not None:
        wave = np.where(TIME >= on_after, SUPPLY, wave)
    return wave


def bank(prefix="v(xdut.xcore.xbank_", rail_wave=None, nodes=None):
    vectors = {"time": TIME, "v(vdd)": np.full_like(TIME, SUPPLY)}
    for bit in range(rail.BITS):
        vectors[f"v(code{bit})"] = code()
        for node in rail.NODES:
            vectors[f"{prefix}{node}{bit})"] = 0.9 + 0.5 * SINE
    vectors[f"{prefix}rail)"] = np.full_like(TIME, 0.96) if rail_wave is None else rail_wave
    for name, wave in (nodes or {}).items():
        vectors[f"{prefix}{name})"] = wave
    return vectors


def test_rail_dip_is_read_on_averages():
    # 30 mV dip for 5 ns after the edge, under 20 mV of ripple at twice the carrier
    dip = np.where((TIME > 50e-9) & (TIME < 55e-9), 0.03, 0.0)
    wave = 0.96 - dip + 0.02 * np.sin(4 * np.pi * 2.44e9 * TIME)
    step, *_ = rail.measure(bank(rail_wave=wave))
    assert step == pytest.approx(0.03, abs=2e-3)


def test_rail_rise_counts_as_a_move():
    wave = 0.96 + np.where(TIME > 60e-9, 0.012, 0.0)
    step, *_ = rail.measure(bank(rail_wave=wave))
    assert step == pytest.approx(0.012, abs=1e-3)


def test_lowest_off_node_wins_in_either_order():
    low = 0.5 - 0.7 * SINE
    higher = 0.7 - 0.7 * SINE
    for first, second in ((low, higher), (higher, low)):
        volts, net, _ = rail.measure(bank(nodes={"xs3": first, "yp1": second}))[1]
        assert volts == pytest.approx(-0.2, abs=2e-3)
        assert net == ("xs3" if first is low else "yp1")


def test_on_bit_and_time_before_the_edge_are_not_judged():
    vectors = bank()
    # bit 2 turns on again at 70 ns and dips to -0.5 V while on
    vectors["v(code2)"] = code(EDGE, 70e-9)
    dip = np.where(TIME > 75e-9, -1.4, 0.0)
    vectors["v(xdut.xcore.xbank_xs2)"] = 0.9 + 0.5 * SINE + dip
    # bit 0 dips before the first edge only
    vectors["v(xdut.xcore.xbank_ys0)"] = 0.9 + 0.5 * SINE + np.where(TIME < 30e-9, -1.2, 0.0)
    volts, _, _ = rail.measure(vectors)[1]
    assert volts == pytest.approx(0.4, abs=2e-3)


def test_schematic_names_are_read():
    volts, _, _ = rail.measure(bank(prefix="v(xdut.xcore.xbank."))[1]
    assert volts == pytest.approx(0.4, abs=2e-3)


def test_missing_node_fails():
    vectors = bank()
    del vectors["v(xdut.xcore.xbank_ys2)"]
    with pytest.raises(KeyError):
        rail.measure(vectors)


def test_run_without_a_code_edge_fails():
    vectors = bank()
    for bit in range(rail.BITS):
        vectors[f"v(code{bit})"] = np.full_like(TIME, SUPPLY)
    with pytest.raises(ValueError):
        rail.measure(vectors)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "startup.raw"
    write_raw(path, bank(), points=len(TIME) + 5)
    with pytest.raises(raw.RawError):
        rail.main(["rail", str(path)])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rail.main(["rail", str(tmp_path / "none.raw")])


def test_supply_stands_for_a_missing_rail():
    vectors = bank()
    del vectors["v(xdut.xcore.xbank_rail)"]
    vectors["v(vdd)"] = SUPPLY - np.where(TIME > 60e-9, 0.005, 0.0)
    step, *_ = rail.measure(vectors)
    assert rail.off_supply(vectors)[0] == "vdd"
    assert step == pytest.approx(0.005, abs=5e-4)


def test_settled_figure_leaves_out_the_turn_off_dip():
    # xs3 dips to -0.6 V in the 4 ns after its bit turns off, then swings 0.4 to 1.4 V
    dip = np.where((TIME >= EDGE) & (TIME < EDGE + 4e-9), -1.0, 0.0)
    vectors = bank(nodes={"xs3": 0.9 + 0.5 * SINE + dip})
    _, lowest, settled = rail.measure(vectors)
    assert lowest[0] == pytest.approx(-0.6, abs=2e-3)
    assert lowest[1] == "xs3"
    assert settled[0] == pytest.approx(0.4, abs=2e-3)


def test_settle_restarts_at_every_turn_off():
    # bit 1 turns off at 40 ns, on at 60 ns and off again at 70 ns, where it dips
    vectors = bank()
    vectors["v(code1)"] = np.where((TIME >= 60e-9) & (TIME < 70e-9), SUPPLY, code())
    vectors["v(xdut.xcore.xbank_yp1)"] = 0.9 + 0.5 * SINE + np.where((TIME >= 70e-9) & (TIME < 75e-9), -0.5, 0.0)
    _, lowest, settled = rail.measure(vectors)
    assert lowest[0] == pytest.approx(-0.1, abs=2e-3)
    assert settled[0] == pytest.approx(0.4, abs=2e-3)
