"""The spiral model (orla/spiral.py) against IHP's measured SG13G2 2 nH
octagon (../shared/measured: two dies, 2-port and differential, 0.1-50 GHz,
each file checked against the folder's SHA256SUMS before it is read).

How the measured files are read (the folder's README):
  * single-ended, port 2 grounded: Z = 1 / Y11 of the 2-port data;
  * series branch: Z = -1 / Y21;
  * differential: Z = 50 (1 + S) / (1 - S) of the 1-port file;
  L = Im Z / w, Q = Im Z / Re Z; the self-resonance is where Im Z first
  falls through zero (linear between the two points around it).  A figure
  at a frequency between measured points is interpolated linearly in
  log f from the two points around it (L and Q, not Z).

The model is evaluated the same way on its own two-port (y_matrix_of): the
single-ended Z = 1 / Y11, the series branch -1 / Y21 and the differential
Z = Z11 + Z22 - 2 Z12 (the substrate node the reference).

fit(): the three constants of orla/spiral_calibration.yaml, on the fitting
die's 2-port data alone, each against the quantity it describes:
  1. k_rsh and k_crowd (the winding) on the real part of the series branch,
     FIT_SERIES_HZ (least squares of the log ratio);
  2. k_rho_sub (the substrate under the coil) on the single-ended Q,
     FIT_Q_HZ, the winding constants held.
compare(): model vs measured at CHECK_HZ, single-ended and differential, on
every die, for the gates spiral_measured_l, spiral_measured_q and
spiral_measured_srf (orla/gates.yaml)."""
from __future__ import annotations

import hashlib
import math
from pathlib import Path

import numpy as np

from . import spiral, twoport
from .spec import InputError, gate

ROOT = Path(__file__).resolve().parent.parent
MEASURED_DIR = ROOT.parent / "shared" / "measured"
DIES = ("x2y7", "x5y8")
FILES = {(die, kind): f"sg13g2-spiral-2nh-die-{die}-{kind}.{'s2p' if kind == '2port' else 's1p'}"
         for die in DIES for kind in ("2port", "differential")}
CHECK_HZ = (1e9, 2.4e9, spiral.F_EVAL_HZ, 8e9)      # where L and Q are judged
FIT_SERIES_HZ = (0.1e9, 6e9)        # the winding's fit: its series resistance, up to below the band of
                                    # the substrate's rise (its share of the single-ended loss is under
                                    # 15 % there)
FIT_Q_HZ = (0.8e9, 9e9)             # the substrate's fit: the single-ended Q, around the design band
Z0 = 50.0


# ===================================================================== files
def checked(path: Path, sums: Path | None = None) -> bytes:
    """The bytes of a measured file, its SHA-256 equal to the one its
    folder's SHA256SUMS lists.  A missing file or list, a file the list
    does not name, or another checksum is an InputError."""
    path = Path(path)
    sums = Path(sums) if sums is not None else path.parent / "SHA256SUMS"
    try:
        listing = sums.read_text()
    except OSError as e:
        raise InputError(f"measured spiral: cannot read {sums.name} ({e})") from None
    want = {}
    for i, line in enumerate(listing.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or len(parts[0]) != 64:
            raise InputError(f"measured spiral: {sums.name} line {i} is not '<sha256>  <file>': {line!r}")
        want[parts[1].lstrip("*")] = parts[0].lower()
    if path.name not in want:
        raise InputError(f"measured spiral: {sums.name} does not list {path.name}")
    try:
        data = path.read_bytes()
    except OSError as e:
        raise InputError(f"measured spiral: cannot read {path.name} ({e})") from None
    got = hashlib.sha256(data).hexdigest()
    if got != want[path.name]:
        raise InputError(f"measured spiral: {path.name} has SHA-256 {got[:12]}..., "
                         f"{sums.name} lists {want[path.name][:12]}...")
    return data


def parse(text: str, name: str) -> tuple[np.ndarray, np.ndarray]:
    """(f_hz, S) of a Touchstone text: one option line '# HZ S RI|MA R 50';
    rows of 9 numbers (2-port, S as (n, 2, 2)) or 3 (1-port, S as (n,)).
    Anything else (no or a second option line, another format or
    reference, a row of other length, a word, a NaN, frequencies that do
    not rise, no row) is an InputError naming the file and line."""
    def option(tok, line, where):
        tok = [x.upper() for x in tok]
        if len(tok) != 5 or tok[0] != "HZ" or tok[1] != "S" or tok[2] not in ("RI", "MA") or tok[3] != "R" \
                or tok[4] not in ("50", "50.0"):
            raise InputError(f"{where}: option line {line!r} is not '# HZ S RI|MA R 50'")
        return tok[2]
    fmt, lines = twoport.touchstone_rows(text, f"measured spiral {name}", option)
    rows = []
    for i, row in lines:
        where = f"measured spiral {name} line {i}"
        if len(row) not in (3, 9) or (rows and len(row) != len(rows[0])):
            raise InputError(f"{where}: {len(row)} numbers; a 1-port row has 3, a 2-port row 9, one kind per file")
        if rows and row[0] <= rows[-1][0]:
            raise InputError(f"{where}: frequency {row[0]:g} Hz not above the row before")
        rows.append(row)
    if not rows:
        raise InputError(f"measured spiral {name}: no data row")
    a = np.array(rows)
    if fmt == "RI":
        c = a[:, 1::2] + 1j * a[:, 2::2]
    else:
        c = a[:, 1::2] * np.exp(1j * np.radians(a[:, 2::2]))
    if a.shape[1] == 3:
        return a[:, 0], c[:, 0]
    return a[:, 0], twoport.s_of_columns(c)


def read(die: str, kind: str, folder: Path | None = None) -> tuple[np.ndarray, np.ndarray]:
    """(f_hz, S) of one measured file, checksum checked."""
    if (die, kind) not in FILES:
        raise InputError(f"measured spiral: no file for die {die!r}, {kind!r}")
    path = Path(folder or MEASURED_DIR) / FILES[(die, kind)]
    text = checked(path).decode("ascii", errors="strict")
    f, s = parse(text, path.name)
    if (s.ndim == 3) != (kind == "2port"):
        raise InputError(f"measured spiral {path.name}: a {'2' if s.ndim == 3 else '1'}-port file where a "
                         f"{kind} file was expected")
    return f, s


# ===================================================================== impedances
def impedances_measured(die: str, folder: Path | None = None) -> dict:
    """{"se": (f, Z), "series": (f, Z), "diff": (f, Z)} of one die."""
    f, s = read(die, "2port", folder)
    y = twoport.s2y(s, Z0)
    fd, sd = read(die, "differential", folder)
    return {"se": (f, 1 / y[:, 0, 0]), "series": (f, -1 / y[:, 1, 0]), "diff": (fd, twoport.gamma2z(sd, Z0))}


def impedances_model(e: dict, f_hz) -> dict:
    """The same three impedances of a model's elements (orla/spiral.py)."""
    f = np.asarray(f_hz, float)
    y = spiral.y_matrix_of(e, f)
    z = np.linalg.inv(y)
    return {"se": (f, 1 / y[:, 0, 0]), "series": (f, -1 / y[:, 1, 0]),
            "diff": (f, z[:, 0, 0] + z[:, 1, 1] - 2 * z[:, 0, 1])}


def l_q(f, z) -> tuple[np.ndarray, np.ndarray]:
    return z.imag / (2 * math.pi * f), z.imag / z.real


def at(f_hz: float, f, x) -> float:
    """x at f_hz, linear in log f between the two points around it; a
    frequency outside the data is an InputError."""
    f = np.asarray(f, float)
    if not f[0] <= f_hz <= f[-1]:
        raise InputError(f"measured spiral: {f_hz / 1e9:g} GHz outside the data ({f[0] / 1e9:g}-{f[-1] / 1e9:g} GHz)")
    return float(np.interp(math.log(f_hz), np.log(f), np.asarray(x, float)))


def srf_hz(f, z) -> float:
    """Where Im Z first falls through zero (linear between the points)."""
    return spiral.first_down_zero(f, np.asarray(z).imag)


# ===================================================================== geometry, fit
def _measured(key: str, path: Path | None):
    """measured.<key> of the calibration file; unreadable: an InputError."""
    import yaml
    path = Path(path or spiral.CALIBRATION_PATH)
    try:
        return yaml.safe_load(path.read_text())["measured"][key], path
    except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
        raise InputError(f"spiral calibration {path.name}: measured.{key} unreadable ({e!r})") from None


def geometry(path: Path | None = None) -> dict:
    """The measured coil's inductor2 parameters (orla/spiral_calibration.yaml)."""
    g, path = _measured("geometry", path)
    try:
        return {**{k: float(g[k]) for k in ("w_um", "s_um", "d_um")}, "nr": int(g["nr"])}
    except (KeyError, TypeError, ValueError) as e:
        raise InputError(f"spiral calibration {path.name}: measured.geometry unreadable ({e!r})") from None


def fit_die(path: Path | None = None) -> str:
    die, path = _measured("fit_die", path)
    if die not in DIES:
        raise InputError(f"spiral calibration {path.name}: fit_die {die!r} is not one of {DIES}")
    return die


def raw_elements(geo: dict | None = None) -> dict:
    g = geo or geometry()
    return spiral._elements_drawn(g["w_um"], g["s_um"], g["d_um"], g["nr"])


def _band(f, lo_hi):
    return (f >= lo_hi[0]) & (f <= lo_hi[1])


def fit(die: str | None = None, folder: Path | None = None) -> dict:
    """The three constants fitted on one die's 2-port data (see the module
    text); returns them with each step's worst |log ratio| left."""
    from scipy.optimize import least_squares
    die = die or fit_die()
    raw = raw_elements()
    meas = impedances_measured(die, folder)
    f, zs = meas["series"]
    k = _band(f, FIT_SERIES_HZ)
    cal0 = {"k_rsh": 1.0, "k_crowd": 1.0, "k_rho_sub": 1.0}

    def r_series(p):
        e = spiral.elements_with(raw, {**cal0, "k_rsh": p[0], "k_crowd": p[1]})
        return np.log(impedances_model(e, f[k])["series"][1].real / zs[k].real)
    w = least_squares(r_series, [1.0, 1.0], bounds=([0.2, 0.05], [5.0, 5.0]), xtol=1e-12, ftol=1e-12)
    f1, z1 = meas["se"]
    k1 = _band(f1, FIT_Q_HZ)
    q_meas = l_q(f1[k1], z1[k1])[1]

    def q_se(p):
        e = spiral.elements_with(raw, {"k_rsh": w.x[0], "k_crowd": w.x[1], "k_rho_sub": p[0]})
        return np.log(l_q(*impedances_model(e, f1[k1])["se"])[1] / q_meas)
    h = least_squares(q_se, [1.0], bounds=([0.05], [20.0]), xtol=1e-12, ftol=1e-12)
    return {"k_rsh": float(w.x[0]), "k_crowd": float(w.x[1]), "k_rho_sub": float(h.x[0]),
            "residual_series": float(np.abs(w.fun).max()), "residual_q": float(np.abs(h.fun).max()), "die": die}


# ===================================================================== comparison
def compare(cal: dict | None = None, folder: Path | None = None) -> list[dict]:
    """Model vs measured, one row per die, view (se, diff) and figure:
    {"die", "view", "figure" (L, Q or SRF), "f_hz" (None for the SRF),
    "model", "measured", "error" (model / measured - 1)}.  cal: the
    constants (default: the committed ones); all three 1 give the model
    before the fit."""
    cal = cal or spiral.calibration()
    e = spiral.elements_with(raw_elements(), cal)
    rows = []
    for die in DIES:
        meas = impedances_measured(die, folder)
        for view in ("se", "diff"):
            f, z = meas[view]
            fm = np.logspace(8, math.log10(f[-1]), 1200)
            mod = impedances_model(e, fm)[view]
            lm, qm = l_q(*mod)
            lx, qx = l_q(f, z)
            for fq in CHECK_HZ:
                for fig, xm, xx in (("L", lm, lx), ("Q", qm, qx)):
                    a, b = at(fq, fm, xm), at(fq, f, xx)
                    rows.append({"die": die, "view": view, "figure": fig, "f_hz": fq, "model": a, "measured": b,
                                 "error": a / b - 1})
            a, b = srf_hz(*mod), srf_hz(f, z)
            rows.append({"die": die, "view": view, "figure": "SRF", "f_hz": None, "model": a, "measured": b,
                         "error": a / b - 1})
    return rows


GATE_OF = {"L": "spiral_measured_l", "Q": "spiral_measured_q", "SRF": "spiral_measured_srf"}


def verdict(rows: list[dict]) -> list[str]:
    """Every row outside its gate, as text; [] when all hold.  A row whose
    figure is not a finite number fails."""
    bad = []
    for r in rows:
        g = gate(GATE_OF[r["figure"]])
        where = f"{r['die']} {r['view']} {r['figure']}" + (f" at {r['f_hz'] / 1e9:g} GHz" if r["f_hz"] else "")
        if not (math.isfinite(r["model"]) and math.isfinite(r["measured"])):
            bad.append(f"{where}: not a finite number (model {r['model']}, measured {r['measured']})")
        elif not g.passes(r["model"], r["measured"]):
            bad.append(f"{where}: model {r['model']:.4g}, measured {r['measured']:.4g} ({g.text()})")
    return bad


def table(before: list[dict], after: list[dict]) -> str:
    """Markdown: every row of compare() before and after the fit."""
    out = ["| die | view | figure | f (GHz) | measured | model before | error | model now | error |",
           "|---|---|---|---|---|---|---|---|---|"]
    scale = {"L": (1e9, "nH"), "Q": (1, ""), "SRF": (1e-9, "GHz")}
    for b, a in zip(before, after):
        k, u = scale[a["figure"]]
        fig = f"{a['figure']} ({u})" if u else a["figure"]
        f_ghz = "" if a["f_hz"] is None else f"{a['f_hz'] / 1e9:g}"
        view = "single-ended" if a["view"] == "se" else "differential"
        out.append(f"| {a['die']} | {view} | {fig} | {f_ghz} | {a['measured'] * k:.3f} | "
                   f"{b['model'] * k:.3f} | {100 * b['error']:+.1f} % | {a['model'] * k:.3f} | {100 * a['error']:+.1f} % |")
    return "\n".join(out)


def main() -> int:
    r = fit()
    print(f"fit on die {r['die']}: k_rsh {r['k_rsh']:.4f}, k_crowd {r['k_crowd']:.4f}, k_rho_sub {r['k_rho_sub']:.4f} "
          f"(worst |ln ratio| left: series {r['residual_series']:.4f}, Q {r['residual_q']:.4f})")
    print("committed:", spiral.calibration())
    before = compare({k: 1.0 for k in spiral.CAL_KEYS})
    after = compare()
    print(table(before, after))
    bad = verdict(after)
    print("\n".join(bad) if bad else "every row within its gate")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
