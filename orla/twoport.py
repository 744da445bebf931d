"""Two-port conversions (reference impedance z0, default 50 ohm)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from orla.spec import InputError, gate

Z0 = 50.0
F_STEP_HZ = 1e3               # write_touchstone's frequency resolution (6 decimals of GHz)
NOISE_MARK = "! noise parameters:"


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


def _s_points(s, what: str) -> np.ndarray:
    """S as an (N >= 1, 2, 2) array of finite numbers, else an InputError
    naming `what` and the first point at fault."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[0] < 1 or s.shape[1:] != (2, 2):
        raise InputError(f"{what}: S-matrices of shape {s.shape}, not (points >= 1, 2, 2)")
    bad = np.nonzero(~np.all(np.isfinite(s), axis=(1, 2)))[0]
    if len(bad):
        raise InputError(f"{what}: the S-matrix at point {bad[0]} (of {len(s)}) is not finite numbers")
    return s


def rollett(s: np.ndarray):
    """Rollett K and |Delta| of (N,2,2) S-matrices, one per point (the
    caller takes their least and greatest); S with a NaN or infinity is an
    InputError naming the point."""
    s = _s_points(s, "Rollett K")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def mu(s: np.ndarray):
    """Edwards-Sinsky mu (input side), one per point; mu > 1 is
    unconditional stability.  S with a NaN or infinity is an InputError
    naming the point."""
    s = _s_points(s, "mu")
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
    the file's noise block (f, NF_min dB, |Gamma_opt|, angle deg, R_n / z0).
    The file is read back and held against what was written
    (round_trip_error, gate touchstone_roundtrip).  No point, a point count
    other than the frequencies', or a NaN or infinity in what is to be
    written is an InputError naming the point; nothing is written then."""
    f_hz = np.atleast_1d(np.asarray(f_hz, float))
    s = _s_points(s, f"Touchstone {path}")
    if len(f_hz) != len(s) or not np.all(np.isfinite(f_hz)):
        raise InputError(f"Touchstone {path}: {len(f_hz)} frequencies (finite numbers) for {len(s)} S-matrices")
    if not (math.isfinite(z0) and z0 > 0):
        raise InputError(f"Touchstone {path}: reference impedance {z0!r}")
    lines = [f"! {l}" for l in comment.splitlines()] + [f"# GHZ S RI R {z0:g}"]
    for i, f in enumerate(f_hz):
        lines.append(f"{f / 1e9:.6f} " + " ".join(f"{s[i, a, b].real:.6e} {s[i, a, b].imag:.6e}"
                                                 for a, b in ((0, 0), (1, 0), (0, 1), (1, 1))))
    if noise is not None:
        nf = np.atleast_1d(np.asarray(noise.get("f_hz", f_hz), float))
        cols = {k: np.atleast_1d(np.asarray(noise[k])) for k in ("nfmin_db", "gamma_opt", "rn_ohm")}
        for k, v in {"f_hz": nf, **cols}.items():
            if len(v) != len(nf) or not len(v):
                raise InputError(f"Touchstone {path}: noise {k} has {len(v)} points, the noise block {len(nf)}")
            bad = np.nonzero(~np.isfinite(v))[0]
            if len(bad):
                raise InputError(f"Touchstone {path}: noise {k} is not a finite number at point {bad[0]}")
        lines.append(f"{NOISE_MARK} f GHz, NF_min dB, |Gamma_opt|, angle(Gamma_opt) deg, R_n / Z0")
        g = cols["gamma_opt"]
        for i, f in enumerate(nf):
            lines.append(f"{f / 1e9:.6f} {cols['nfmin_db'][i]:.4f} {abs(g[i]):.5f} "
                         f"{np.degrees(np.angle(g[i])):.3f} {cols['rn_ohm'][i] / z0:.5f}")
    Path(path).write_text("\n".join(lines) + "\n")
    bad = round_trip_error(path, f_hz, s)
    if bad:
        raise InputError(f"Touchstone {path}: read back outside the gate touchstone_roundtrip: {bad[:4]}")
    return Path(path)


def touchstone_rows(text: str, what: str, option, before: str = "") -> tuple:
    """The option and the data rows of a Touchstone text: (what option()
    returned, [(line number, numbers)]).  option(tokens, line, where) checks
    the one option line (raising InputError) and returns what the caller
    keeps of it (not None).  Comments ('!') and blank lines are passed over;
    a second option line, data before the option line (`before` names the
    line expected), a row that is not numbers or holds a NaN or infinity is
    an InputError naming `what` and the line.  The rows' width and order are
    the caller's to judge."""
    opt, rows = None, []
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.split("!")[0].strip()
        where = f"{what} line {i}"
        if not line:
            continue
        if line.startswith("#"):
            if opt is not None:
                raise InputError(f"{where}: a second option line {line!r}")
            opt = option(line[1:].split(), line, where)
            continue
        if opt is None:
            raise InputError(f"{where}: data before the option line{before}")
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise InputError(f"{where}: not a row of numbers: {line!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise InputError(f"{where}: a NaN or infinity: {line!r}")
        rows.append((i, row))
    return opt, rows


def s_of_columns(c: np.ndarray) -> np.ndarray:
    """(n, 2, 2) S from a two-port row's complex columns in Touchstone order
    S11, S21, S12, S22, (n, 4)."""
    return np.stack([np.stack([c[:, 0], c[:, 2]], -1), np.stack([c[:, 1], c[:, 3]], -1)], -2)


def read_touchstone(path) -> dict:
    """The inverse of write_touchstone (RI format): f_hz, s and, when the
    file has a noise block, the noise parameters.  Broken input is an
    InputError naming the file and its line: a file that cannot be read; no
    option line, one other than `# GHZ S RI R <z0>`, or a second one; data
    before it; a line that is not numbers, a row of other than 9 (S) or 5
    (noise) numbers, a NaN or infinity; frequencies that do not rise; an S
    row after the noise block; no S row; a last line without its end of
    line (a file cut off); a noise block announced without a row."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"Touchstone {path}: cannot read ({e})") from None
    if text and not text.endswith("\n"):
        raise InputError(f"Touchstone {path}: line {len(text.splitlines())} has no end of line: the file is cut off")
    def option(tok, line, where):
        if len(tok) != 5 or [x.upper() for x in tok[:4]] != ["GHZ", "S", "RI", "R"]:
            raise InputError(f"{where}: only GHZ S RI Touchstone ('# GHZ S RI R <z0>') is read here, "
                             f"not {line!r}")
        try:
            z0 = float(tok[4])
        except ValueError:
            z0 = math.nan
        if not (math.isfinite(z0) and z0 > 0):
            raise InputError(f"{where}: reference impedance {tok[4]!r} is not a positive number")
        return z0
    z0, rows = touchstone_rows(text, f"Touchstone {path}", option, " '# GHZ S RI R <z0>'")
    sp, nz = [], []
    for i, row in rows:
        where = f"Touchstone {path} line {i}"
        if len(row) == 9:
            if nz:
                raise InputError(f"{where}: an S-parameter row after the noise block")
            block = sp
        elif len(row) == 5:
            if not sp:
                raise InputError(f"{where}: a noise row before any S-parameter row")
            block = nz
        else:
            raise InputError(f"{where}: {len(row)} numbers; a two-port S-parameter row has 9, a noise row 5")
        if block and row[0] <= block[-1][0]:
            raise InputError(f"{where}: frequency {row[0]:g} GHz not above the row before ({block[-1][0]:g} GHz)")
        block.append(row)
    if z0 is None:
        raise InputError(f"Touchstone {path}: no option line '# GHZ S RI R <z0>'")
    if not sp:
        raise InputError(f"Touchstone {path}: no S-parameter row")
    if NOISE_MARK in text and not nz:
        raise InputError(f"Touchstone {path}: a noise block is announced but holds no row (the file is cut off)")
    a = np.array(sp)
    s = s_of_columns(a[:, 1::2] + 1j * a[:, 2::2])
    out = {"f_hz": a[:, 0] * 1e9, "s": s, "z0": z0}
    if nz:
        n = np.array(nz)
        out["noise"] = {"f_hz": n[:, 0] * 1e9, "nfmin_db": n[:, 1],
                        "gamma_opt": n[:, 2] * np.exp(1j * np.radians(n[:, 3])), "rn_ohm": n[:, 4] * z0}
    return out


def round_trip_error(path, f_hz, s) -> list[str]:
    """The gate touchstone_roundtrip (orla/gates.yaml) on a written file:
    the file read back (read_touchstone) against the frequencies and
    S-parameters that were written, the real and the imaginary part of
    every S-parameter at every point within the gate, every frequency
    within the file's resolution.  Returns the misses, each naming its
    point, parameter and part ([] when every one holds); a point count
    other than the one written is a miss, and so is a NaN or infinity in
    what was written (the gate never holds on one).  A file that cannot be
    read raises InputError (read_touchstone)."""
    g = gate("touchstone_roundtrip")
    back = read_touchstone(path)
    f_w = np.atleast_1d(np.asarray(f_hz, float))
    s_w = np.asarray(s)
    if s_w.ndim != 3 or s_w.shape[1:] != (2, 2) or len(s_w) != len(f_w) or len(back["f_hz"]) != len(f_w):
        return [f"{len(back['f_hz'])} points read, {len(f_w)} frequencies and S of shape {s_w.shape} written"]
    misses = []
    for i, (fr, fw) in enumerate(zip(back["f_hz"], f_w)):
        if not abs(fr - fw) <= F_STEP_HZ / 2 * (1 + 1e-6):
            misses.append(f"point {i}: {float(fr)!r} Hz read, {float(fw)!r} Hz written")
        for (a, b), name in zip(((0, 0), (1, 0), (0, 1), (1, 1)), ("S11", "S21", "S12", "S22")):
            r, w = back["s"][i, a, b], s_w[i, a, b]
            for part, x, y in (("real", r.real, w.real), ("imaginary", r.imag, w.imag)):
                if not g.passes(float(x), float(y)):
                    misses.append(f"point {i} ({fw / 1e9:.6g} GHz) {name} {part}: "
                                  f"read {float(x)!r}, written {float(y)!r}")
    return misses
