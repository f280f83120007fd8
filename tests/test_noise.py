import math

import numpy as np
import pytest

from conftest import write_raw
from finsco import cycle, noise

PHASE = 2 * np.pi * np.arange(cycle.POINTS) / cycle.POINTS
KT_300 = 1.380649e-23 * 300.0


# FOURIER TERMS
def test_transconductance_terms_to_within_a_millionth():
    # class-C pulse of 12 mS peak: (1 + cos)^2 / 4 = 3/8 + cos / 2 + cos 2phi / 8
    gm = 12e-3 * (1 + np.cos(PHASE)) ** 2 / 4
    assert abs(cycle.fourier_term(PHASE, gm, 0) / 4.5e-3 - 1) < 1e-6
    assert abs(cycle.fourier_term(PHASE, gm, 2) / 0.75e-3 - 1) < 1e-6
    assert abs(cycle.effective(PHASE, gm) / 3.75e-3 - 1) < 1e-6
    assert abs(noise.fundamental(PHASE, gm) / 6e-3 - 1) < 1e-6


def conductances():
    """g_ds of M1 to M4: G_DS[0] = 12.5 mS and G_DS[2] = 1.5 mS after the factor 0.25."""
    tail = 20e-3 + 10e-3 * np.cos(PHASE) + 8e-3 * np.cos(2 * PHASE)
    upper = 5e-3 - 2e-3 * np.cos(2 * PHASE)
    return {"m1": tail, "m2": np.roll(tail, cycle.POINTS // 2), "m3": upper, "m4": upper.copy()}


def transconductances():
    """g_m of M1 to M4: G_M,EF = 3.75 mS for each tail device and 7 mS for each upper one."""
    tail = 12e-3 * (1 + np.cos(PHASE)) ** 2 / 4
    upper = 10e-3 + 6e-3 * np.cos(2 * PHASE)
    return {"m1": tail, "m2": np.roll(tail, cycle.POINTS // 2), "m3": upper, "m4": upper.copy()}


# NOISE FACTOR
def test_loss_factor_by_hand():
    # 1 + 400 (12.5 mS - 1.5 mS)
    expected = 5.4
    assert abs(noise.loss_factor(400.0, PHASE, conductances()) - expected) < 1e-6
    # G[0] + G[2] in place of G[0] - G[2], or 0.5 in place of 0.25, gives another figure
    assert abs((1 + 400 * (12.5e-3 + 1.5e-3)) - expected) > 1
    assert abs((1 + 400 * 2 * 11e-3) - expected) > 1


def test_active_factor_by_hand():
    gamma = {"m1": 0.8, "m2": 0.8, "m3": 1.3, "m4": 1.3}
    # (400 / 4) (0.8 x 2 x 3.75 mS + 1.3 x 2 x 7 mS)
    expected = 2.42
    assert abs(noise.active_factor(400.0, PHASE, transconductances(), gamma) - expected) < 1e-6
    # G[0] + G[2] (sign swapped) or R_in / 2 (factor of 2)
    assert abs(100 * (0.8 * 2 * 5.25e-3 + 1.3 * 2 * 13e-3) - expected) > 1
    assert abs(200 * (0.8 * 2 * 3.75e-3 + 1.3 * 2 * 7e-3) - expected) > 1


def test_closed_form_factor_by_hand():
    # eq. (10) with gamma 1.4, A0 2.15 and no channel loading: 1 + 1.4 / 4.3 + 1.4 / 2.3 (5.3 dB in the paper)
    factor = noise.closed_form_factor(400.0, 0.0, 1.4, 1.4, 2.15)
    assert factor == pytest.approx(1 + 1.4 / 4.3 + 1.4 / 2.3, rel=1e-12)
    assert noise.to_db(factor) == pytest.approx(2.87, abs=0.01)


def test_gamma_of_a_device_with_known_noise():
    gm = transconductances()["m1"]
    gds = conductances()["m1"]
    density = 4 * KT_300 * (gds + 1.1 * gm)
    assert noise.excess_gamma(PHASE, density, gm, gds, 300.0) == pytest.approx(1.1, rel=1e-9)


def test_gamma_of_a_device_that_never_conducts_is_refused():
    with pytest.raises(noise.NoiseError, match="no transconductance"):
        noise.excess_gamma(PHASE, np.full(cycle.POINTS, 1e-24), np.zeros(cycle.POINTS), np.zeros(cycle.POINTS), 300.0)


# TANK
def test_input_resistance_and_efficiencies():
    assert noise.input_resistance(1.0, 2.5e-3) == pytest.approx(400.0)
    assert noise.current_efficiency(2.5e-3, 2e-3) == pytest.approx(1.25)
    assert noise.voltage_efficiency(1.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(noise.NoiseError, match="no power"):
        noise.input_resistance(1.0, -1e-3)


def test_tank_q_of_uncoupled_windings():
    omega0 = 2 * math.pi * 2.44e9
    inductance = np.diag([3e-9, 12e-9])
    # 400 (1 / 3 nH + 4 / 12 nH) / omega0
    assert noise.tank_q(400.0, inductance, 2.0, omega0) == pytest.approx(400 * (2 / 3e-9) / omega0, rel=1e-12)
    # primary alone: R_in / (omega0 L1)
    assert noise.tank_q(400.0, inductance, 0.0, omega0) == pytest.approx(400 / (omega0 * 3e-9), rel=1e-12)


# PHASE NOISE
def test_budget_line_of_eq_1():
    # P 1.2 mW, Q 8, alpha_I alpha_V 0.32, F 6 dB, 3 MHz from 2.44 GHz
    factor = 10 ** 0.6
    by_hand = 10 * math.log10(KT_300 * factor / (2 * 64 * 0.32 * 1.2e-3) * (2.44e9 / 3e6) ** 2)
    level = noise.phase_noise(300.0, 8.0, 0.8, 0.4, 1.2e-3, factor, 2.44e9, 3e6)
    assert level == pytest.approx(by_hand, abs=1e-9)
    assert level == pytest.approx(-126.5, abs=0.1)


def test_one_over_f_squared_line():
    levels = noise.phase_noise(300.0, 8.0, 0.8, 0.4, 1.2e-3, 4.0, 2.44e9, np.array([1e6, 1e7]))
    assert levels[0] - levels[1] == pytest.approx(20.0, abs=1e-9)


def test_bias_term_spans_the_review_range():
    # 10 nV/sqrt(Hz) at 3 MHz with -60 and -520 MHz/V
    assert noise.bias_phase_noise(-60e6, 10e-9, 3e6) == pytest.approx(10 * math.log10(0.36 / 1.8e13), abs=1e-9)
    assert noise.bias_phase_noise(-60e6, 10e-9, 3e6) == pytest.approx(-137.0, abs=0.1)
    assert noise.bias_phase_noise(-520e6, 10e-9, 3e6) == pytest.approx(-118.2, abs=0.1)


def test_terms_add_as_powers():
    assert noise.power_sum(-120.0, -120.0) == pytest.approx(-120 + 10 * math.log10(2), abs=1e-9)
    assert noise.power_sum(-118.0, -140.0) == pytest.approx(-117.973, abs=1e-3)


# WORST CORNER
def test_worst_corner_in_either_order():
    first = [{"corner": "tt", "pn_3mhz_dbc": -121.4}, {"corner": "ss_hot", "pn_3mhz_dbc": -117.9}]
    assert noise.worst_corner(first) == noise.worst_corner(first[::-1]) == ("ss_hot", -117.9)


# CODE
def test_nearest_code():
    frequencies = 2.60e9 - 0.02e9 * np.arange(16)
    assert noise.nearest_code(frequencies) == 8
    assert noise.nearest_code(frequencies, target=2.451e9) == 7
    assert noise.nearest_code(frequencies[::-1]) == 7
    # a tie goes to the lower code
    assert noise.nearest_code([2.43e9, 2.45e9]) == 0


def test_code_moves_with_the_measured_carrier():
    frequencies = 2.60e9 - 0.02e9 * np.arange(16)
    # the AC-only curve reads 40 MHz high, so the carrier at code 8 is 2.40 GHz
    assert noise.corrected_code(frequencies, 8, 2.40e9) == 6
    assert noise.corrected_code(frequencies, 8, 2.44e9) == 8


def test_nearest_code_needs_frequencies():
    with pytest.raises(noise.NoiseError):
        noise.nearest_code([])
    with pytest.raises(noise.NoiseError):
        noise.nearest_code([2.4e9, float("nan")])


def test_code_card():
    deck = "* title\n.param code=8\nvcode3 code3drive 0 {vdd*floor(code/8)}\n"
    assert ".param code=11\n" in noise.with_code(deck, 11)
    with pytest.raises(noise.NoiseError, match="between 0 and 15"):
        noise.with_code(deck, 16)
    with pytest.raises(noise.NoiseError, match="exactly one"):
        noise.with_code("* title\n", 3)


# DEVICES
def test_devices_found_by_their_nets(cases):
    devices = noise.core_devices((cases / "noise_core.spice").read_text())
    assert {role: [name for name, _, _, _ in entries] for role, entries in devices.items()} == {
        "m1": ["x132"], "m2": ["x3"], "m3": ["x35"], "m4": ["x66"]}
    assert devices["m2"][0][2] == ["vss", "ga", "db", "vss"]


def test_missing_device_is_named(cases):
    with pytest.raises(noise.NoiseError, match="M4"):
        noise.core_devices((cases / "noise_no_m4.spice").read_text())


def test_tank_current_signs(cases):
    devices = noise.core_devices((cases / "noise_core.spice").read_text())
    current = np.array([1e-3, 2e-3])
    vectors = {noise.vector("xdut.xcore." + entries[0][0], entries[0][1], "id"): current
               for entries in devices.values()}
    levels = {"da": np.array([0.5, -0.05]), "db": np.array([0.5, 0.5]), "vdd": 1.0, "vss": 0.0}
    currents = noise.tank_current(vectors, devices, levels)
    # M1 draws from da until da dips below vss; M2, listed drain-source swapped, draws from db
    assert currents["m1"].tolist() == [-1e-3, 2e-3]
    assert currents["m2"].tolist() == [-1e-3, -2e-3]
    assert currents["m3"].tolist() == [1e-3, 2e-3]
    assert currents["m4"].tolist() == [1e-3, 2e-3]


# BIAS SENSITIVITY
def test_sensitivity_with_drift():
    centres = np.array([36e-9, 46e-9, 56e-9, 66e-9])
    bias = np.array([0.661, 0.669, 0.655, 0.664])
    frequencies = 2.43e9 + 5e3 / 1e-9 * (centres - centres[0]) - 500e6 * (bias - bias[0])
    assert noise.bias_sensitivity(frequencies, bias, centres) == pytest.approx(-500e6, rel=1e-6)


def test_sensitivity_needs_vb_to_move():
    with pytest.raises(noise.NoiseError, match="vb moved only"):
        noise.bias_sensitivity([2.43e9] * 4, [0.661, 0.6612, 0.6611, 0.661], [36e-9, 46e-9, 56e-9, 66e-9])


# GAMMA RUN
def test_copies_read_from_the_log():
    log = "conductance 0 1e-3 2e-4\nconductance 1 3e-3 1e-4\ndensity 0 1.5E-23\ndensity 1 4.0E-23\n"
    density, gm, gds = noise.read_copies(log, 2)
    assert density.tolist() == [1.5e-23, 4.0e-23]
    assert gm.tolist() == [1e-3, 3e-3]
    assert gds.tolist() == [2e-4, 1e-4]


def test_missing_copy_is_refused():
    with pytest.raises(noise.NoiseError, match="no density for 1 of 2"):
        noise.read_copies("conductance 0 1e-3 2e-4\nconductance 1 3e-3 1e-4\ndensity 0 1.5E-23\n", 2)


def test_gamma_deck_holds_each_copy(cases):
    devices = noise.core_devices((cases / "noise_core.spice").read_text())
    bias = {net: np.full(4, level) for net, level in
            {"da": 0.3, "db": 0.7, "ga": 1.2, "gb": 0.1, "vb": 0.66, "vdd": 1.0}.items()}
    deck, copies = noise.gamma_deck("header.spice", devices, bias, [0, 2])
    assert len(copies) == 8
    assert deck.count("\nnoise v(out") == 8
    # M2's copy keeps the card's terminal order and senses on db
    assert "x2x3 n2_vss n2_ga c2 n2_vss sky130_fd_pr__nfet_01v8_lvt" in deck
    assert "vsense2 c2 n2_db 0" in deck
    assert "v2_ga n2_ga 0 dc 1.2 ac 1" in deck
    assert ".options klu" not in deck


# WAVEFORM FILES
def transient(path, devices, points=None, broken=None):
    time = np.linspace(0, 1e-9, 101)
    vectors = {"time": time}
    for net in noise.NODES:
        vectors[f"v(xdut.{net})"] = 0.5 + 0.4 * np.sin(2e10 * time)
    for entries in devices.values():
        for name, model, _, _ in entries:
            for quantity in noise.QUANTITIES:
                vectors[noise.vector("xdut.xcore." + name, model, quantity)] = np.full(101, 1e-3)
    if broken:
        vectors[broken] = np.full(101, np.nan)
    write_raw(path, vectors, points=points)


def test_transient_is_read_whole(tmp_path, cases):
    devices = noise.core_devices((cases / "noise_core.spice").read_text())
    transient(tmp_path / "noise.raw", devices)
    vectors = noise.read_transient(tmp_path / "noise.raw", devices)
    assert len(vectors["i(@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt[id])"]) == 101


def test_missing_transient_is_refused(tmp_path, cases):
    devices = noise.core_devices((cases / "noise_core.spice").read_text())
    with pytest.raises(cycle.WaveformError, match="no such waveform file"):
        noise.read_transient(tmp_path / "noise.raw", devices)


def test_truncated_transient_is_refused(tmp_path, cases):
    devices = noise.core_devices((cases / "noise_core.spice").read_text())
    transient(tmp_path / "noise.raw", devices, points=140)
    with pytest.raises(cycle.WaveformError, match="announced"):
        noise.read_transient(tmp_path / "noise.raw", devices)


def test_garbled_transient_is_refused(cases):
    devices = noise.core_devices((cases / "noise_core.spice").read_text())
    with pytest.raises(cycle.WaveformError, match="no binary section"):
        noise.read_transient(cases / "noise_garbled_raw.txt", devices)


def test_transient_with_values_that_are_not_numbers_is_refused(tmp_path, cases):
    devices = noise.core_devices((cases / "noise_core.spice").read_text())
    transient(tmp_path / "noise.raw", devices, broken="v(xdut.vb)")
    with pytest.raises(cycle.WaveformError, match="not numbers"):
        noise.read_transient(tmp_path / "noise.raw", devices)


def spectrum(folder, points=None, density=None):
    frequency = np.logspace(4, 8, 41)
    values = 1e-8 * np.sqrt(1 + 1e6 / frequency) if density is None else density
    write_raw(folder / "noise.raw", {"frequency": frequency, "onoise_spectrum": values}, points=points)
    (folder / "run.log").write_text("vb_op = 0.671791\n")


def test_bias_noise_is_read(tmp_path):
    spectrum(tmp_path)
    frequency, density, vb = noise.read_bias_noise(tmp_path)
    assert vb == pytest.approx(0.671791)
    assert noise.density_at(frequency, density, 1e6) == pytest.approx(1e-8 * math.sqrt(2), rel=1e-9)
    with pytest.raises(noise.NoiseError, match="outside the noise sweep"):
        noise.density_at(frequency, density, 1e9)


def test_missing_bias_noise_is_refused(tmp_path):
    with pytest.raises(noise.NoiseError, match="no such noise file"):
        noise.read_bias_noise(tmp_path)


def test_truncated_bias_noise_is_refused(tmp_path):
    spectrum(tmp_path, points=60)
    with pytest.raises(noise.NoiseError, match="announced"):
        noise.read_bias_noise(tmp_path)


def test_garbled_bias_noise_is_refused(tmp_path, cases):
    (tmp_path / "noise.raw").write_bytes((cases / "noise_garbled_raw.txt").read_bytes())
    (tmp_path / "run.log").write_text("vb_op = 0.671791\n")
    with pytest.raises(noise.NoiseError, match="no binary section"):
        noise.read_bias_noise(tmp_path)


def test_negative_bias_noise_is_refused(tmp_path):
    spectrum(tmp_path, density=np.full(41, -1e-9))
    with pytest.raises(noise.NoiseError, match="positive densities"):
        noise.read_bias_noise(tmp_path)
