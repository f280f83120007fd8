import json
import math

import numpy as np
import pytest

from finsco import cycle, frequency, tank

L1, L2, K = 3e-9, 12e-9, 0.7
M = K * math.sqrt(L1 * L2)
INDUCTANCE = np.array([[L1, M], [M, L2]])
NODES = ("xdut.da", "xdut.db", "xdut.ga", "xdut.gb")


def rectangle(phase, width, on, off):
    """A capacitance that is on within width/2 of phi = 0, as a class-C tail gate."""
    distance = np.abs((phase + np.pi) % (2 * np.pi) - np.pi)
    return np.where(distance < width / 2, on, off)


# WEIGHTING (R5)
def test_rectangular_capacitance_gives_c0_minus_c2():
    phase = 2 * np.pi * np.arange(4096) / 4096
    on, off, width = 300e-15, 100e-15, 2 * np.pi / 3
    values = rectangle(phase, width, on, off)
    c0 = off + (on - off) / 3
    c2 = (on - off) * math.sin(width) / (2 * math.pi)  # (1/2 pi) integral of cos(2 phi) over the window
    weighted = frequency.weighted(phase, values[:, None], np.cos(phase))[0]
    assert weighted.real == pytest.approx(c0 - c2, rel=2e-3)
    assert abs(weighted.imag) < 1e-3 * c0
    assert cycle.effective(phase, values) == pytest.approx(c0 - c2, rel=2e-3)


def test_weighting_follows_the_waveform_of_its_own_terminal():
    # q(v) = C0 (v + v^2 / 4) driven by a waveform with a second harmonic:
    # the weighted capacitance times V1 is the fundamental of the charge
    phase = 2 * np.pi * np.arange(2048) / 2048
    voltage = 0.5 + 0.4 * np.cos(phase) + 0.15 * np.cos(2 * phase)
    c0 = 200e-15
    capacitance = c0 * (1 + voltage / 2)
    charge = c0 * (voltage + voltage ** 2 / 4)
    weighted = frequency.weighted(phase, capacitance[:, None], voltage)[0]
    expected = frequency.fundamental(phase, charge) / frequency.fundamental(phase, voltage)
    assert weighted == pytest.approx(expected, rel=1e-4)
    plain = cycle.effective(phase, capacitance)
    assert abs(plain - weighted.real) > 1e-3 * c0


def test_linear_capacitance_is_left_alone():
    phase = 2 * np.pi * np.arange(512) / 512
    voltage = np.cos(phase) + 0.3 * np.cos(2 * phase) + 0.1 * np.sin(3 * phase)
    weighted = frequency.weighted(phase, np.full((512, 1), 50e-15), voltage)[0]
    assert weighted == pytest.approx(50e-15, rel=1e-9)


# DEVICE MATRICES
@pytest.fixture
def devices(cases):
    return json.loads((cases / "frequency_devices.json").read_text())


@pytest.mark.parametrize("name", ["forward", "reversed"])
def test_capacitance_matrix_against_ac(devices, name):
    case = devices[name]
    matrix = frequency.capacitance_matrix(case["quantities"])
    measured = np.array(case["capacitance_f"])
    # the body's 50 ohm network moves the bulk terms by up to 1.5 %
    assert np.max(np.abs(matrix - measured)) < 0.02 * np.max(np.abs(measured))


def test_conductance_matrix_against_ac(devices):
    # the reversed case is in strong inversion; in the forward case gm is small beside the real
    # part that the body network adds at 2.4 GHz
    case = devices["reversed"]
    matrix = frequency.conductance_matrix(case["quantities"])
    measured = np.array(case["conductance_s"])
    for row in (0, 2):
        assert np.max(np.abs(matrix[row] - measured[row])) < 0.03 * np.max(np.abs(measured[row]))


def test_channel_current_of_a_reversed_device(devices):
    case = devices["reversed"]
    current = frequency.channel_current(case["quantities"])
    # its netlist drain is the lower net, so the current leaves there
    assert current[0] == pytest.approx(-case["quantities"]["id"])
    assert current[2] == pytest.approx(case["quantities"]["id"])


# AC TABLES
def write_table(path, frequencies, vectors):
    names = ["frequency", "frequency", "frequency"]
    columns = [frequencies, frequencies, np.zeros_like(frequencies)]
    for name, values in vectors.items():
        names += [name, name]
        columns += [np.real(values), np.imag(values)]
    rows = [" ".join(f"{value: .12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" " + " ".join(f"{name:<19}" for name in names) + "\n" + "\n".join(rows) + "\n")


def port_tables(folder, capacitance, conductance=None):
    """AC tables of a two-port of capacitance C and conductance G, as the port deck writes them."""
    frequencies = np.linspace(2.0e9, 3.0e9, 21)
    conductance = np.zeros((2, 2)) if conductance is None else conductance
    columns = {"primary": [], "secondary": []}
    for frequency_value in frequencies:
        impedance = np.linalg.inv(conductance + 1j * 2 * math.pi * frequency_value * capacitance)
        for drive, index in (("primary", 0), ("secondary", 1)):
            v1, v2 = impedance[:, index]
            columns[drive].append([v1 / 2, -v1 / 2, v2 / 2, -v2 / 2])
    for drive, values in columns.items():
        values = np.array(values)
        vectors = {node: values[:, index] for index, node in enumerate(NODES)}
        write_table(folder / f"ac0-{drive}.txt", frequencies, vectors)
    return frequency.code_ac(folder, 0)


def test_read_ac_pairs_real_and_imaginary_columns(cases):
    frequencies, vectors = frequency.read_ac(cases / "frequency_ac.txt")
    assert frequencies[0] == pytest.approx(2.0e9)
    assert vectors["xdut.da"][0] == pytest.approx(-157.7 - 83.1j)
    assert vectors["@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt[gm]"][1] == pytest.approx(7.3e-3)


def test_unreadable_ac_table_fails(tmp_path, cases):
    path = tmp_path / "broken.txt"
    path.write_text((cases / "frequency_ac.txt").read_text().replace("-1.577", "nan"))
    with pytest.raises(frequency.ModelError):
        frequency.read_ac(path)
    with pytest.raises(frequency.ModelError):
        frequency.read_ac(tmp_path / "missing.txt")


def test_port_admittance_and_transfer(tmp_path):
    capacitance = np.array([[0.8e-12, -0.1e-12], [-0.1e-12, 0.25e-12]])
    ac = port_tables(tmp_path, capacitance)
    omega = 2 * math.pi * 2.45e9
    assert ac.admittance(omega) == pytest.approx(1j * omega * capacitance, rel=1e-3)
    rows = ac.transfer(["xdut.da", "xdut.gb", "0"], omega)
    assert rows == pytest.approx(np.array([[0.5, 0], [0, -0.5], [0, 0]]), abs=1e-6)


# MODEL AGAINST THE CLOSED FORM
def quiet_device(path, nodes):
    """Operating-point quantities of a device that neither conducts nor changes its capacitance."""
    quantities = {name: 0.0 for name in frequency.OPERATING}
    quantities.update(cgg=20e-15, cgs=-20e-15, csg=-20e-15, css=20e-15, vds=0.3, gm=1e-3)
    return (path, "sky130_fd_pr__nfet_01v8_lvt", nodes), quantities


def test_linear_model_meets_eqs_11_to_14(tmp_path):
    c1, c2 = 0.83e-12, 0.2075e-12  # zeta = 1 with L2 = 4 L1
    ac = port_tables(tmp_path, np.diag([c1, c2]))
    found = tank.resonance(frequency.linear_admittance(ac, INDUCTANCE, (0.0, 0.0)), *ac.span())
    assert found == pytest.approx(tank.lower_mode_frequency(L1, L2, K, c1, c2), rel=1e-6)
    admittance = frequency.linear_admittance(ac, INDUCTANCE, (0.0, 0.0))(2 * math.pi * found)
    assert abs(tank.secondary_ratio(admittance)) == pytest.approx(tank.voltage_gain(K, 2, 1.0), rel=1e-4)


def test_start_up_loop_gain_follows_section_ii_b(tmp_path):
    # four devices of gm 1 mS: the tail pair adds -gm/2 to Y12, the upper pair gm/2 to Y11 and -gm/2 to Y12
    gm = 1e-3
    ac = port_tables(tmp_path, np.diag([0.83e-12, 0.2075e-12]), np.array([[gm / 2, -gm], [0, 0]]))
    devices, operating = [], {}
    for path, nodes in (("m1", ["xdut.da", "xdut.gb", "0", "0"]), ("m2", ["xdut.db", "xdut.ga", "0", "0"]),
                        ("m3", ["vdd", "xdut.ga", "xdut.da", "xdut.da"]), ("m4", ["vdd", "xdut.gb", "xdut.db", "xdut.db"])):
        device, quantities = quiet_device(path, nodes)
        devices.append(device)
        operating[path] = quantities
    series = (4.6, 18.4)
    figures = frequency.start_up(ac, INDUCTANCE, series, devices, operating)
    a0 = figures["a0"]
    assert figures["loop_gain"] == pytest.approx(figures["r_in"] * 0.25 * (a0 * 2 * gm + (a0 - 1) * 2 * gm))
    # Q 10 windings at zeta = 1 and equal Q give R_in near eq. (13). The lower mode carries the
    # winding currents in phase (i1 = 2 i2), so its stored energy holds 1 + k times the windings'
    # own and its Q is 17.
    omega = 2 * math.pi * figures["frequency"]
    assert figures["r_in"] == pytest.approx(L1 * omega * 10 * (1 + K ** 2), rel=0.05)
    assert figures["q"] == pytest.approx(10 * (1 + K), rel=0.02)


def test_steady_model_of_a_linear_device_is_the_closed_form(tmp_path):
    c1, c2 = 0.83e-12, 0.2075e-12
    ac = port_tables(tmp_path, np.diag([c1, c2]))
    device, operating = quiet_device("m3", ["vdd", "xdut.ga", "xdut.da", "xdut.da"])
    operating["gm"] = 0.0
    time = np.arange(0, 20e-9, 2e-12)
    carrier = 2 * math.pi * 2.5e9 * time
    vectors = {"v(xdut.da)": 0.3 + 0.5 * np.cos(carrier), "v(xdut.db)": 0.3 - 0.5 * np.cos(carrier),
               "v(xdut.ga)": 0.6 + np.cos(carrier), "v(xdut.gb)": 0.6 - np.cos(carrier)}
    for name, value in operating.items():
        vectors[frequency.vector_name(device, name)] = np.full_like(time, value)
    steady = frequency.Cycle(time, vectors, [device], 5e-9, 19e-9)
    figures = frequency.steady_state(ac, INDUCTANCE, (0.0, 0.0), [device], {"m3": operating}, steady)
    assert figures["frequency"] == pytest.approx(tank.lower_mode_frequency(L1, L2, K, c1, c2), rel=1e-6)
    assert figures["c1"] == pytest.approx(c1, rel=1e-4)
    assert figures["a0"] == pytest.approx(2.0, rel=1e-4)


# TRANSISTOR FREQUENCY
def test_transistor_frequency_of_a_sampled_carrier():
    time = np.arange(0, 10e-9, 5e-12)
    wave = np.sin(2 * math.pi * 2.4321e9 * time + 0.3)
    assert frequency.transistor_frequency(time, wave, 1e-9, 9e-9) == pytest.approx(2.4321e9, rel=1e-7)
    with pytest.raises(frequency.ModelError):
        frequency.transistor_frequency(time, np.ones_like(time), 1e-9, 9e-9)


# DECKS
def test_tank_devices_by_their_nets(cases):
    found = frequency.tank_devices((cases / "frequency_core.spice").read_text())
    assert sorted(path for path, _, _ in found) == ["xdut.xcore.xa", "xdut.xcore.xb", "xdut.xcore.xc",
                                                    "xdut.xcore.xd"]
    lower, upper = frequency.pairs(found)
    assert sorted(path for path, _, _ in lower) == ["xdut.xcore.xa", "xdut.xcore.xb"]
    assert sorted(path for path, _, _ in upper) == ["xdut.xcore.xc", "xdut.xcore.xd"]


def test_walk_deck_timing_and_groups():
    deck = ".param group=0\n.param t_first=4n t_code=20n t_read=8n\n"
    assert frequency.timing(deck) == pytest.approx((4e-9, 20e-9, 8e-9))
    assert frequency.read_window(1, 4e-9, 20e-9, 8e-9) == pytest.approx((36e-9, 44e-9))
    assert ".param group=1" in frequency.group_deck(deck, 1)
    with pytest.raises(frequency.ModelError):
        frequency.group_deck(".param t_code=20n\n", 1)
