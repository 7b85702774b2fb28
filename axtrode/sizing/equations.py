"""The hand-analysis equations of Hu & Georgiou, A robust ISFET pH-measuring front-end for chemical reaction monitoring,
cited by equation number. Pure functions, SI units unless the name says otherwise; tests in
tests/test_sizing_equations.py check them against hand-computed cases in tests/cases/."""
from __future__ import annotations

import math

EPS0 = 8.8541878128e-12   # F/m
K_B = 1.380649e-23
Q_E = 1.602176634e-19


def gain(cp, cf):
    """Eq. 2: sense-phase gain A_dc = Cp / Cf."""
    return cp / cf


def output_noise_from_amp(vn_a, cp, cf):
    """Eq. 5: output noise from the amplifier's noise referred to the floating gate,
    Vn,o = Vn,a (Cp + Cf)/Cf  (rms in, rms out)."""
    return vn_a * (cp + cf) / cf


def input_noise_from_amp(vn_a, cp, cf):
    """Eq. 6: noise referred to the electrolyte input, Vn,i = Vn,a (Cp + Cf)/Cp."""
    return vn_a * (cp + cf) / cp


def gate_leak_step(i_leak, dt, c_tot):
    """Eq. 7: floating-gate step from leakage, dVg = I_leak dt / C_tot."""
    return i_leak * dt / c_tot


def output_drift(i_leak, cf):
    """Eq. 8 per unit time: dVout/dt = I_leak / Cf (V/s)."""
    return i_leak / cf


def sdr(cp, i_leak, dvin_dt):
    """Eq. 9: signal-to-drift ratio = (Cp / I_leak) dVin/dt."""
    return cp / i_leak * dvin_dt


def sense_poles(gl1, a2, cc, cf, cp, gm2, cl1, cl2, rc):
    """Eq. 4: dominant pole p1, second pole p2 (rad/s, negative) and zero z1 of the
    sense-phase loop (two-stage model of the paper's Fig. 5)."""
    k = (cf + cp) / cf
    p1 = -gl1 / (a2 * cc) * k
    p2 = -cc * gm2 / (cc * cl1 + cc * cl2 + cl1 * cl2) / k
    den = cc * (k / gm2 - rc)
    z1 = math.inf if den == 0 else 1.0 / den
    return p1, p2, z1


def passivation_cap(area_um2, perimeter_um, t_um, d_um, eps_r):
    """Eq. 10 (Sakurai-Tamaru, paper ref. [18]): plate + fringe + corner terms.
    C = eps (1.15 A/d + 1.4 (T/d)^0.222 P + 4.12 (T/d)^0.728 d); lengths in um, result in F."""
    eps = EPS0 * eps_r * 1e-6                      # F/um
    return eps * (1.15 * area_um2 / d_um + 1.4 * (t_um / d_um) ** 0.222 * perimeter_um
                  + 4.12 * (t_um / d_um) ** 0.728 * d_um)


def parallel_plate_cap(area_um2, d_um, eps_r):
    """The plate term alone (no fringe), F."""
    return EPS0 * eps_r * 1e-6 * area_um2 / d_um


def nernst_slope(temp_c, alpha):
    """Eq. 1: dVchem/dpH = 2.3 alpha k T / q (V/pH)."""
    return 2.3 * alpha * K_B * (temp_c + 273.15) / Q_E


def pelgrom_sigma(a_vt_mV_um, w_um, l_um, m=1):
    """Per-device sigma(Vt) in mV for area W L m (Pelgrom)."""
    return a_vt_mV_um / math.sqrt(w_um * l_um * m)
