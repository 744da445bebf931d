"""Two-port conversions (reference impedance z0, default 50 ohm)."""
from __future__ import annotations

import numpy as np

Z0 = 50.0


def s_matrix(v: dict) -> np.ndarray:
    """Stack ngspice s_i_j vectors into an (N, 2, 2) array."""
    return np.stack([np.stack([v["s_1_1"], v["s_1_2"]], -1),
                     np.stack([v["s_2_1"], v["s_2_2"]], -1)], -2)


def s2z(s: np.ndarray, z0: float = Z0) -> np.ndarray:
    i = np.eye(2)
    return z0 * np.linalg.solve(i - s, i + s) if s.ndim == 2 else \
        z0 * np.einsum("nij,njk->nik", np.linalg.inv(i - s), i + s)


def s2y(s: np.ndarray, z0: float = Z0) -> np.ndarray:
    return np.linalg.inv(s2z(s, z0))


def gamma2z(g, z0: float = Z0):
    g = np.asarray(g)
    return z0 * (1 + g) / (1 - g)


def db20(x):
    return 20 * np.log10(np.abs(x))


def rollett(s: np.ndarray):
    """Rollett K and |Delta| of (N,2,2) S-matrices."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def mu(s: np.ndarray):
    """Edwards-Sinsky mu (input side); mu > 1 is unconditional stability."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
