import numpy as np
import pytest

from conftest import write_raw
from finsco import datastep

T_FIRST, T_CODE, T_SLOT = 150e-9, 80e-9, 8e-9
STEP = 1e-12


def carrier(steps_hz, drift_hz_per_s=0.0, data_sign=1):
    """Tank voltage whose frequency moves by each code's step while data is high."""
    time = np.arange(0, T_FIRST + 16 * T_CODE + 2e-9, STEP)
    code = np.clip(((time - T_FIRST) // T_CODE).astype(int), 0, 15)
    base = 2.68e9 - 0.03e9 * code
    data_high = ((time - T_FIRST) // T_SLOT).astype(int) % 2 == 1
    offset = np.where(data_high & (time >= T_FIRST), data_sign * np.asarray(steps_hz)[code], 0.0)
    frequency = base + offset + drift_hz_per_s * (time - T_FIRST - code * T_CODE)
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    return time, 0.5 * np.sin(phase)


def test_known_step_at_every_code():
    time, tank = carrier([500e3] * 16)
    results = datastep.steps(time, tank, T_FIRST, T_CODE, T_SLOT)
    assert len(results) == 16
    for step, drift, _ in results:
        assert step == pytest.approx(500e3, abs=5e3)
        assert drift < 5e3


def test_linear_drift_cancels_but_is_reported():
    # 10 kHz per ns of drift moves the two data-low slots 160 kHz apart
    time, tank = carrier([500e3] * 16, drift_hz_per_s=10e3 / 1e-9)
    results = datastep.steps(time, tank, T_FIRST, T_CODE, T_SLOT)
    for step, drift, _ in results:
        assert step == pytest.approx(500e3, abs=5e3)
        assert drift == pytest.approx(160e3, abs=5e3)


def test_inverted_data_gives_negative_step():
    time, tank = carrier([500e3] * 16, data_sign=-1)
    for step, _, _ in datastep.steps(time, tank, T_FIRST, T_CODE, T_SLOT):
        assert step == pytest.approx(-500e3, abs=5e3)


def test_extremes_found_in_either_order(tmp_path):
    rising = list(np.linspace(400e3, 700e3, 16))
    for order in (rising, rising[::-1]):
        time, tank = carrier(order)
        steps = [step for step, _, _ in datastep.steps(time, tank, T_FIRST, T_CODE, T_SLOT)]
        assert min(steps) == pytest.approx(400e3, abs=5e3)
        assert max(steps) == pytest.approx(700e3, abs=5e3)


def test_short_run_fails():
    time, tank = carrier([500e3] * 16)
    keep = time < T_FIRST + 10 * T_CODE
    with pytest.raises(ValueError):
        datastep.steps(time[keep], tank[keep], T_FIRST, T_CODE, T_SLOT)


def test_flat_tank_fails():
    time, tank = carrier([500e3] * 16)
    with pytest.raises(ValueError):
        datastep.steps(time, np.ones_like(tank), T_FIRST, T_CODE, T_SLOT)


def test_timing_comes_from_the_deck():
    deck = ".param vthr=1\n.param t_first=150n t_code=80n t_slot=8n\n"
    assert datastep.timing(deck) == pytest.approx((150e-9, 80e-9, 8e-9))
    with pytest.raises(ValueError):
        datastep.timing(".param t_first=150n t_code=80n\n")


def test_group_figures_are_printed(tmp_path, capsys):
    folders = []
    for group in range(datastep.GROUPS):
        time, tank = carrier([450e3 + 150e3 * group] * 16)
        keep = time < T_FIRST + 8 * T_CODE + 2e-9
        gate = switch_gate(time, 0.2e-9)
        vectors = {"time": time[keep], "v(xdut.da)": tank[keep] / 2, "v(xdut.db)": -tank[keep] / 2}
        vectors.update({"v(xdut.xcore.xmod.datab)": gate[keep], "v(vdd)": np.ones(keep.sum())})
        vectors["v(xdut.vb)"] = 0.7 + 2e-3 * group * np.ones(keep.sum())
        folder = tmp_path / f"group{group}"
        folder.mkdir()
        write_raw(folder / "datastep.raw", vectors)
        folders.append(folder)
    deck = ".param t_first=150n t_code=80n t_slot=8n\n"
    measured = [datastep.measure(folder, deck) for folder in folders]
    assert all(len(results) == 8 for results, _, _ in measured)
    datastep.report([result for results, _, _ in measured for result in results], min(share for _, share, _ in measured),
                    [move for _, _, moves in measured for move in moves])
    out = capsys.readouterr().out
    assert "code 15:" in out
    assert "step_min_khz = 45" in out
    assert "step_max_khz = 60" in out
    assert "switch_gate_pct = 99.9" in out
    assert "null_vb_mv = 0.000" in out


def test_bias_move_between_data_low_windows():
    # vb recovers at 0.5 mV/ns after each code edge, so the two data-low
    # windows, 16 ns apart, see 8 mV; rising or falling reads the same
    time = np.arange(0, T_FIRST + 16 * T_CODE + 2e-9, 10e-12)
    since = np.clip(time - T_FIRST, 0, None) % T_CODE
    for sign in (1, -1):
        moves = datastep.bias_moves(time, 0.7 + sign * 0.5e6 * since, T_FIRST, T_CODE, T_SLOT)
        assert len(moves) == 16
        assert moves == pytest.approx([8e-3] * 16, abs=1e-5)


def test_run_without_vb_fails(tmp_path):
    time, tank = carrier([500e3] * 16)
    keep = time < T_FIRST + 8 * T_CODE + 2e-9
    vectors = {"time": time[keep], "v(xdut.da)": tank[keep] / 2, "v(xdut.db)": -tank[keep] / 2,
               "v(xdut.xcore.xmod.datab)": np.ones(keep.sum()), "v(vdd)": np.ones(keep.sum())}
    write_raw(tmp_path / "datastep.raw", vectors)
    with pytest.raises(ValueError):
        datastep.measure(tmp_path, ".param t_first=150n t_code=80n t_slot=8n\n")


def test_group_deck_sets_the_high_bits():
    template = "* title\n.param group=0\nvcode3 code3drive 0 {vdd*group}\n"
    assert ".param group=1\n" in datastep.group_deck(template, 1)
    with pytest.raises(ValueError):
        datastep.group_deck("* title\n.param vthr=1\n", 1)


def test_short_group_run_fails():
    time, tank = carrier([500e3] * 16)
    keep = time < T_FIRST + 7 * T_CODE
    with pytest.raises(ValueError):
        datastep.steps(time[keep], tank[keep], T_FIRST, T_CODE, T_SLOT, codes=8)


def switch_gate(time, tau, slow_code=None, slow_tau=None):
    """Gate of the data switch: rises with tau in data-low slots, falls at once in data-high ones."""
    slot = ((time - T_FIRST) // T_SLOT).astype(int)
    since = time - T_FIRST - slot * T_SLOT
    code = np.clip(((time - T_FIRST) // T_CODE).astype(int), 0, 15)
    constant = np.where(code == slow_code, slow_tau, tau) if slow_code is not None else tau
    gate = np.where(slot % 2 == 0, 1 - np.exp(-since / constant), 0.0)
    return np.where(time >= T_FIRST, gate, 1.0)


def test_gate_level_at_window_opening():
    # 1.5 ns after the slot edge: 95 % with tau 0.5 ns, 52.8 % with 2 ns
    time = np.arange(0, T_FIRST + 16 * T_CODE + 2e-9, 10e-12)
    for tau, expected in ((0.5e-9, 0.950), (2e-9, 0.528)):
        share = datastep.gate_drive(time, switch_gate(time, tau), 1.0, T_FIRST, T_CODE, T_SLOT)
        assert share == pytest.approx(expected, abs=0.005)


def test_one_slow_code_sets_the_gate_level():
    time = np.arange(0, T_FIRST + 16 * T_CODE + 2e-9, 10e-12)
    gate = switch_gate(time, 0.2e-9, slow_code=9, slow_tau=2e-9)
    share = datastep.gate_drive(time, 0.9 * gate, 0.9, T_FIRST, T_CODE, T_SLOT)
    assert share == pytest.approx(0.528, abs=0.005)


def test_crossings_of_a_coarsely_sampled_sine():
    # 2.5 GHz sampled every 10 ps, the bench's step
    frequency, phase = 2.5e9, 0.3
    time = np.arange(0, 20e-9, 10e-12)
    found = datastep.rising_crossings(time, np.sin(2 * np.pi * frequency * time + phase))
    exact = (np.arange(1, len(found) + 1) - phase / (2 * np.pi)) / frequency
    assert len(found) > 40
    assert np.max(np.abs(found - exact)) < 0.5e-15


def grid_locked_carrier(frequency_hz, error_s, grid_s, steps_hz):
    """Tank whose crossings are off by error_s times the sine of their place in a grid_s step.

    The data step alternates with the 8 ns slots from T_FIRST, as in the bench.
    """
    time = np.arange(0, T_FIRST + 16 * T_CODE + 2e-9, 1e-12)
    code = np.clip(((time - T_FIRST) // T_CODE).astype(int), 0, 15)
    data_high = ((time - T_FIRST) // T_SLOT).astype(int) % 2 == 1
    offset = np.where(data_high & (time >= T_FIRST), np.asarray(steps_hz)[code], 0.0)
    phase = 2 * np.pi * np.cumsum(frequency_hz + offset) * 1e-12
    shifted = phase - 2 * np.pi * frequency_hz * error_s * np.sin(2 * np.pi * time / grid_s)
    return time, np.sin(shifted)


def test_error_tied_to_the_grid_is_taken_out():
    # crossings off by up to 90 fs with their place in a 10 ps step; read
    # from windows alone, the step at a slowly beating carrier is far off
    grid = 10e-12
    time, tank = grid_locked_carrier(2.5009e9, 90e-15, grid, [500e3] * 16)
    crossings = datastep.rising_crossings(time, tank)
    base = T_FIRST + T_CODE - 4 * T_SLOT
    windows = [(base + k * T_SLOT + datastep.GAP, base + (k + 1) * T_SLOT) for k in range(4)]
    fitted = datastep.slot_frequencies(crossings, windows, grid)
    plain = []
    for start, stop in windows:
        inside = crossings[(crossings >= start) & (crossings < stop)]
        plain.append((len(inside) - 1) / (inside[-1] - inside[0]))
    weights = np.array([-1, 3, -3, 1]) / 4
    assert weights @ fitted == pytest.approx(500e3, abs=3e3)
    assert abs(weights @ np.array(plain) - 500e3) > 10e3


def test_slow_beat_is_flagged():
    assert datastep.grid_offset(399.857e-12, 10e-12) == pytest.approx(0.0143, abs=1e-4)
    assert datastep.grid_offset(402.3e-12, 10e-12) == pytest.approx(0.23, abs=1e-3)
    # the retry step moves every period of 2.2 to 2.7 GHz well clear of a whole number
    for period in np.linspace(1 / 2.7e9, 1 / 2.2e9, 200):
        for offset in (-0.035, 0.0, 0.035):
            ratio = round(period / 10e-12) + offset
            assert datastep.grid_offset(ratio * 10e-12, 9.85e-12) > 0.25


def test_held_deck_holds_the_code_and_runs_one_code():
    deck = """.param group=1
.param t_first=166n t_code=64n t_slot=8n
vcode0 code0drive 0 pulse(0 {vdd} {t_first+t_code} 0.1n 0.1n {t_code-0.1n} {2*t_code})
vcode1 code1drive 0 pulse(0 {vdd} {t_first+2*t_code} 0.1n 0.1n {2*t_code-0.1n} {4*t_code})
vcode2 code2drive 0 pulse(0 {vdd} {t_first+4*t_code} 0.1n 0.1n {4*t_code-0.1n} {8*t_code})
vcode3 code3drive 0 {vdd*group}
.tran 10p {t_first+8*t_code} 0 10p
"""
    held = datastep.held_deck(deck, 5)
    assert "vcode0 code0drive 0 {vdd*1}" in held
    assert "vcode1 code1drive 0 {vdd*0}" in held
    assert "vcode2 code2drive 0 {vdd*1}" in held
    assert "vcode3 code3drive 0 {vdd*group}" in held
    assert ".tran 9.85p {t_first+t_code} 0 9.85p" in held
    with pytest.raises(ValueError):
        datastep.held_deck(deck.replace("pulse", "pwl"), 5)
