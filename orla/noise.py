"""Noise of cascaded two-ports from noise-correlation matrices
(Hillbrand & Russer, IEEE Trans. CAS 23(4), 1976).

Why: the whole receive input's post-layout noise figure cannot be simulated
in one run (ngspice's Sparse solver takes > 8 min per noise run of the
24k-node extracted chain, and KLU's noise on the extracted LNA came out
0.6 dB below Sparse's and below the schematic's: not credible).  The chain
is two two-ports in cascade with one common ground, so its noise follows
exactly from
  * the LNA's noise parameters (F_min, R_n, Gamma_opt from ngspice's sp
    noise on the extracted LNA alone, Sparse) and its S-parameters, and
  * the rest's S-parameters (extracted attenuator + wiring, KLU): the rest
    is passive and at thermal equilibrium (no DC current: its RF nodes sit
    at 0 V, the switch gates are held), so its noise is Twiss's theorem,
    C_Y = 4kT Re(Y).

Convention: chain (ABCD) form [V1; I1] = A [V2; I2] + [v_n; i_n], with
C_A = <[v_n; i_n][v_n; i_n]^H> per Hz, normalised to 4kT (T: the reference
temperature of the noise parameters, ngspice's analysis temperature), so
  F = 1 + (C11 + 2 Re(C12 Z_s*) + C22 |Z_s|^2) / Re(Z_s).
All arrays are (N, 2, 2) over frequency."""
from __future__ import annotations

import numpy as np

Z0 = 50.0


def s2abcd(s: np.ndarray, z0: float = Z0) -> np.ndarray:
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = 2 * s21
    a = ((1 + s11) * (1 - s22) + s12 * s21) / d
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / d
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (z0 * d)
    dd = ((1 - s11) * (1 + s22) + s12 * s21) / d
    return np.stack([np.stack([a, b], -1), np.stack([c, dd], -1)], -2)


def abcd2s(m: np.ndarray, z0: float = Z0) -> np.ndarray:
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    den = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / den
    s12 = 2 * (a * d - b * c) / den
    s21 = 2 / den
    s22 = (-a + b / z0 - c * z0 + d) / den
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def _h(m):
    return np.conj(np.swapaxes(m, -1, -2))


def ca_from_params(fmin: np.ndarray, rn_ohm: np.ndarray, gamma_opt: np.ndarray, z0: float = Z0) -> np.ndarray:
    """C_A / 4kT from the noise parameters (F_min linear, R_n in ohm,
    Gamma_opt against z0), all referred to the same temperature T."""
    fmin, rn = np.asarray(fmin, float), np.asarray(rn_ohm, float)
    g = np.asarray(gamma_opt, complex)
    yopt = (1 - g) / (1 + g) / z0
    c12 = (fmin - 1) / 2 - rn * np.conj(yopt)
    return np.stack([np.stack([rn + 0j, c12], -1), np.stack([np.conj(c12), rn * abs(yopt) ** 2 + 0j], -1)], -2)


def ca_passive(s: np.ndarray, z0: float = Z0) -> np.ndarray:
    """C_A / 4kT of a passive two-port at the reference temperature:
    C_Y = Re_h(Y) (Twiss), moved to chain form by T = [[0, B], [1, D]]."""
    i = np.eye(2)
    y = np.einsum("nij,njk->nik", i - s, np.linalg.inv(i + s)) / z0
    cy = (y + _h(y)) / 2
    m = s2abcd(s, z0)
    t = np.zeros_like(m)
    t[:, 0, 1], t[:, 1, 0], t[:, 1, 1] = m[:, 0, 1], 1.0, m[:, 1, 1]
    return t @ cy @ _h(t)


def cascade(s1: np.ndarray, ca1: np.ndarray, s2: np.ndarray, ca2: np.ndarray, z0: float = Z0):
    """Two-port 1 followed by two-port 2: (S, C_A / 4kT) of the cascade."""
    a1 = s2abcd(s1, z0)
    return abcd2s(a1 @ s2abcd(s2, z0), z0), ca1 + a1 @ ca2 @ _h(a1)


def noise_factor(ca: np.ndarray, zs: complex = Z0) -> np.ndarray:
    """F (linear, at the reference temperature of C_A) from source impedance zs."""
    return 1 + np.real(ca[:, 0, 0] + 2 * np.real(ca[:, 0, 1] * np.conj(zs)) + ca[:, 1, 1] * abs(zs) ** 2) / np.real(zs)


def params_from_ca(ca: np.ndarray, z0: float = Z0) -> dict:
    """F_min (linear), R_n (ohm), Gamma_opt of a C_A / 4kT (inverse of ca_from_params)."""
    rn = np.real(ca[:, 0, 0])
    ratio = np.real(ca[:, 1, 1]) / rn - np.imag(ca[:, 0, 1] / rn) ** 2
    yopt = np.sqrt(np.maximum(ratio, 0)) + 1j * np.imag(ca[:, 0, 1] / rn)
    fmin = 1 + 2 * (np.real(ca[:, 0, 1]) + rn * np.real(yopt))
    zopt = 1 / yopt
    return {"fmin": fmin, "rn_ohm": rn, "gamma_opt": (zopt - z0) / (zopt + z0)}


def amp_then_passive(s_amp: np.ndarray, nfmin_db, rn_ohm, gamma_opt, s_passive: np.ndarray, z0: float = Z0):
    """(S, C_A / 4kT) of an amplifier given by S and noise parameters (NF_min
    in dB) followed by a passive two-port at the same temperature."""
    fmin = 10 ** (np.asarray(nfmin_db, float) / 10)
    return cascade(s_amp, ca_from_params(fmin, rn_ohm, gamma_opt, z0), s_passive, ca_passive(s_passive, z0), z0)


def chain_nf_db(s_amp: np.ndarray, nfmin_db, rn_ohm, gamma_opt, s_passive: np.ndarray, z0: float = Z0) -> np.ndarray:
    """NF (dB, at the noise parameters' temperature, 50-ohm source) of
    amp_then_passive()."""
    _, ca = amp_then_passive(s_amp, nfmin_db, rn_ohm, gamma_opt, s_passive, z0)
    return 10 * np.log10(noise_factor(ca, z0))


def passive_nf_db(s: np.ndarray, z0: float = Z0) -> np.ndarray:
    """NF (dB, at its own temperature, 50-ohm source) of a passive two-port."""
    return 10 * np.log10(noise_factor(ca_passive(s, z0), z0))
