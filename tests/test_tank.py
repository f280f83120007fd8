import math

import numpy as np
import pytest

from finsco import tank

XFMR = """
.subckt finsco_xfmr da db ga gb vb
lprimary da pa 3n
rprimary pa db 4.6
lsecondary1 ga sa 3n
rsecondary1 sa vb 9.2
lsecondary2 vb sb 3n
rsecondary2 sb gb 9.2
kprimary1 lprimary lsecondary1 0.7
kprimary2 lprimary lsecondary2 0.7
khalves lsecondary1 lsecondary2 0.98
.ends finsco_xfmr
"""


# TRANSFORMER
def test_windings_of_the_lumped_transformer():
    inductance, series = tank.windings(XFMR)
    assert inductance[0, 0] == pytest.approx(3e-9)
    assert inductance[1, 1] == pytest.approx(3e-9 + 3e-9 + 2 * 0.98 * 3e-9)
    assert inductance[0, 1] == pytest.approx(2 * 0.7 * 3e-9)
    assert series == pytest.approx((4.6, 18.4))


def test_broken_secondary_is_refused():
    with pytest.raises(tank.TankError):
        tank.windings(XFMR.replace("rsecondary2 sb gb 9.2", "rsecondary2 sb gx 9.2"))


# CLOSED FORM
def test_two_port_against_eqs_11_to_14():
    # L1 3 nH, L2 12 nH (n = 2), k 0.7, C1 0.83 pF, C2 0.2075 pF: zeta = 1
    l1, l2, k, c1, c2 = 3e-9, 12e-9, 0.7, 0.83e-12, 0.2075e-12
    zeta = tank.zeta(l1, c1, l2, c2)
    assert zeta == pytest.approx(1.0)
    omega_s = 1 / math.sqrt(l2 * c2)
    expected = omega_s / math.sqrt(1 + k) / (2 * math.pi)  # lower mode at zeta = 1
    assert tank.lower_mode_frequency(l1, l2, k, c1, c2) == pytest.approx(expected, rel=1e-12)
    assert tank.voltage_gain(k, 2, zeta) == pytest.approx(2.0, rel=1e-12)  # A0 = n at zeta = 1

    inductance = np.array([[l1, k * math.sqrt(l1 * l2)], [k * math.sqrt(l1 * l2), l2]])
    frequency, gain = tank.lower_mode(inductance, np.diag([c1, c2]))
    assert frequency == pytest.approx(expected, rel=1e-9)
    assert gain == pytest.approx(2.0, rel=1e-9)

    # eq. (11) at the zeta of eq. (12) gives the maximum of eq. (13)
    q1, q2 = 10.0, 10.0
    zeta_max = q2 / q1 * (q2 / (q1 + q2) * k ** 2 + q1 / (q1 + q2))
    c2_max = zeta_max * l1 * c1 / l2
    omega0 = 2 * math.pi * tank.lower_mode_frequency(l1, l2, k, c1, c2_max)
    resistance = tank.input_resistance(l1, omega0, 1 / math.sqrt(l2 * c2_max), q1, q2, k, zeta_max)
    assert resistance == pytest.approx(l1 * omega0 * q1 * (1 + k ** 2 * q2 / q1), rel=1e-9)


# LOSSY TWO-PORT
def test_resonance_of_the_lossless_two_port_is_the_lower_mode():
    l1, l2, k, c1, c2 = 3e-9, 12e-9, 0.7, 0.83e-12, 0.3e-12
    inductance = np.array([[l1, k * math.sqrt(l1 * l2)], [k * math.sqrt(l1 * l2), l2]])
    admittance = tank.lossless_admittance(inductance, np.diag([c1, c2]))
    found = tank.resonance(admittance, 1.5e9, 3.5e9)
    assert found == pytest.approx(tank.lower_mode_frequency(l1, l2, k, c1, c2), rel=1e-9)
    zeta = tank.zeta(l1, c1, l2, c2)
    ratio = tank.secondary_ratio(admittance(2 * math.pi * found))
    assert ratio.real == pytest.approx(tank.voltage_gain(k, 2, zeta), rel=1e-6)  # eq. (14)


def test_winding_admittance_and_series_loss():
    inductance = np.array([[3e-9, 4.2e-9], [4.2e-9, 11.88e-9]])
    omega = 2 * math.pi * 2.44e9
    admittance = tank.winding_admittance(inductance, (4.6, 18.4), omega)
    assert np.linalg.inv(admittance) == pytest.approx(np.diag([4.6, 18.4]) + 1j * omega * inductance)


def test_search_steps_over_the_pole_between_the_modes():
    # Y_in passes through a pole where the secondary resonates with the primary shorted
    l1, l2, k, c1, c2 = 3e-9, 12e-9, 0.7, 0.83e-12, 0.2075e-12
    inductance = np.array([[l1, k * math.sqrt(l1 * l2)], [k * math.sqrt(l1 * l2), l2]])
    admittance = tank.lossless_admittance(inductance, np.diag([c1, c2]))
    lower = tank.lower_mode_frequency(l1, l2, k, c1, c2)
    upper = lower * math.sqrt((1 + k) / (1 - k))  # upper mode at zeta = 1
    assert tank.resonance(admittance, 1.1 * lower, 1.1 * upper) == pytest.approx(upper, rel=1e-9)


def test_no_resonance_is_refused():
    admittance = tank.lossless_admittance(np.array([[3e-9, 0], [0, 12e-9]]), np.diag([1e-12, 1e-12]))
    with pytest.raises(tank.TankError):
        tank.resonance(admittance, 4e9, 5e9)


# HARMONIC SHIFT
def test_square_current_in_a_parallel_tank_shifts_by_one_over_8_q_squared():
    inductance, capacitance, resistance = 1e-9, 4e-12, 200.0
    omega0 = 1 / math.sqrt(inductance * capacitance)
    q = resistance * omega0 * capacitance

    def susceptance(omega):
        return omega * capacitance - 1 / (omega * inductance)

    # square current of fundamental I1: odd harmonics I1 / n
    currents = {n: 1e-3 / n for n in range(3, 20001, 2)}
    shift = tank.harmonic_shift(omega0, currents, 1e-3 * resistance, susceptance, 2 * capacitance)
    assert shift / omega0 == pytest.approx(-1 / (8 * q ** 2), rel=1e-3)


def test_quality_factor_of_a_parallel_tank():
    inductance, capacitance, resistance = 1e-9, 4e-12, 200.0
    omega0 = 1 / math.sqrt(inductance * capacitance)
    assert tank.quality_factor(omega0, 2 * capacitance, resistance) == pytest.approx(omega0 * capacitance * resistance)
