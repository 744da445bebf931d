"""Two-port conversions (reference impedance z0, default 50 ohm)."""
from __future__ import annotations

from pathlib import Path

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


def mu_prime(s: np.ndarray):
    """Edwards-Sinsky mu' (output side): mu of the two-port turned round."""
    return mu(s[:, ::-1, ::-1])


def write_touchstone(path, f_hz, s: np.ndarray, comment: str, noise: dict | None = None, z0: float = Z0):
    """Touchstone v1 two-port file (GHz, real/imaginary).  noise: optional
    noise parameters {"nfmin_db", "gamma_opt", "rn_ohm"} (T0 = 290 K) at
    noise["f_hz"] (default f_hz, inside the S-parameter sweep), written as
    the file's noise block (f, NF_min dB, |Gamma_opt|, angle deg, R_n / z0)."""
    lines = [f"! {l}" for l in comment.splitlines()] + [f"# GHZ S RI R {z0:g}"]
    for i, f in enumerate(np.asarray(f_hz)):
        lines.append(f"{f / 1e9:.6f} " + " ".join(f"{s[i, a, b].real:.6e} {s[i, a, b].imag:.6e}"
                                                 for a, b in ((0, 0), (1, 0), (0, 1), (1, 1))))
    if noise is not None:
        lines.append("! noise parameters: f GHz, NF_min dB, |Gamma_opt|, angle(Gamma_opt) deg, R_n / Z0")
        g = np.asarray(noise["gamma_opt"])
        for i, f in enumerate(np.asarray(noise.get("f_hz", f_hz))):
            lines.append(f"{f / 1e9:.6f} {noise['nfmin_db'][i]:.4f} {abs(g[i]):.5f} "
                         f"{np.degrees(np.angle(g[i])):.3f} {noise['rn_ohm'][i] / z0:.5f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_touchstone(path) -> dict:
    """The inverse of write_touchstone (RI format): f_hz, s and, when the
    file has a noise block, the noise parameters."""
    rows, z0 = [], Z0
    for line in Path(path).read_text().splitlines():
        line = line.split("!")[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            tok = line.split()
            if tok[1:4] != ["GHZ", "S", "RI"]:
                raise ValueError(f"{path}: only GHZ S RI Touchstone is read here")
            z0 = float(tok[5])
            continue
        rows.append([float(x) for x in line.split()])
    sp = [r for r in rows if len(r) == 9]
    nz = [r for r in rows if len(r) == 5]
    if not sp or len(sp) + len(nz) != len(rows):
        raise ValueError(f"{path}: not a two-port Touchstone file")
    a = np.array(sp)
    c = a[:, 1::2] + 1j * a[:, 2::2]
    s = np.stack([np.stack([c[:, 0], c[:, 2]], -1), np.stack([c[:, 1], c[:, 3]], -1)], -2)
    out = {"f_hz": a[:, 0] * 1e9, "s": s, "z0": z0}
    if nz:
        n = np.array(nz)
        out["noise"] = {"f_hz": n[:, 0] * 1e9, "nfmin_db": n[:, 1],
                        "gamma_opt": n[:, 2] * np.exp(1j * np.radians(n[:, 3])), "rn_ohm": n[:, 4] * z0}
    return out
