"""The spiral model (orla/spiral.py) against IHP's measured SG13G2 2 nH
octagon (../shared/measured, read by orla/spiral_measured.py): the files'
checksums, the fit of the three constants on one die's single-ended data,
and the gates on L, Q and the self-resonance, single-ended and
differential, on both dies."""
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from orla import spiral as S
from orla import spiral_measured as M
from orla.spec import InputError, gate


# ===================================================================== the files
def test_every_measured_file_matches_its_checksum():
    for (die, kind), name in M.FILES.items():
        M.checked(M.MEASURED_DIR / name)
        f, s = M.read(die, kind)
        assert len(f) > 100 and f[0] == pytest.approx(0.1e9) and f[-1] == pytest.approx(50e9, rel=1e-3)
        assert s.shape == ((len(f), 2, 2) if kind == "2port" else (len(f),))


def _copy(tmp_path) -> Path:
    d = tmp_path / "measured"
    shutil.copytree(M.MEASURED_DIR, d)
    return d


def test_a_changed_missing_or_unlisted_file_fails(tmp_path):
    d = _copy(tmp_path)
    name = M.FILES[("x2y7", "2port")]
    data = bytearray((d / name).read_bytes())
    i = data.index(b"+1.4896616806E-002")
    data[i + 3] = ord("5")                                   # one digit of the first S11
    (d / name).write_bytes(bytes(data))
    with pytest.raises(InputError, match=f"{name} has SHA-256 .* SHA256SUMS lists"):
        M.read("x2y7", "2port", d)
    M.read("x5y8", "2port", d)                               # the other files still read
    (d / M.FILES[("x5y8", "differential")]).unlink()
    with pytest.raises(InputError, match="cannot read"):
        M.read("x5y8", "differential", d)
    sums = (d / "SHA256SUMS").read_text()
    (d / "SHA256SUMS").write_text("\n".join(x for x in sums.splitlines() if "x5y8-2port" not in x) + "\n")
    with pytest.raises(InputError, match="does not list"):
        M.read("x5y8", "2port", d)
    (d / "SHA256SUMS").write_text("not a checksum line\n")
    with pytest.raises(InputError, match="is not '<sha256>  <file>'"):
        M.read("x5y8", "2port", d)
    (d / "SHA256SUMS").unlink()
    with pytest.raises(InputError, match="cannot read SHA256SUMS"):
        M.read("x2y7", "differential", d)
    with pytest.raises(InputError, match="no file for die"):
        M.read("x9y9", "2port")


GOOD_2P = "# Hz S RI R 50\n1e9 0.1 0 0.9 0 0.9 0 0.1 0\n2e9 0.1 0 0.9 0 0.9 0 0.1 0\n"


@pytest.mark.parametrize("text, msg", [
    (GOOD_2P.replace("# Hz S RI R 50", "# GHz S RI R 50"), "is not '# HZ S RI"),
    (GOOD_2P.replace("R 50", "R 75"), "is not '# HZ S RI"),
    (GOOD_2P.replace("S RI", "S DB"), "is not '# HZ S RI"),
    (GOOD_2P + "# Hz S RI R 50\n", "a second option line"),
    ("1e9 0.1 0\n" + GOOD_2P, "data before the option line"),
    (GOOD_2P.replace("2e9 0.1", "2e9 nan"), "a NaN or infinity"),
    (GOOD_2P.replace("2e9 0.1", "2e9 x"), "not a row of numbers"),
    (GOOD_2P.replace("2e9 0.1 0 0.9 0 0.9 0 0.1 0", "2e9 0.1 0"), "one kind per file"),
    (GOOD_2P.replace("2e9", "1e9"), "not above the row before"),
    ("# Hz S RI R 50\n! nothing\n", "no data row"),
])
def test_a_garbled_file_fails(text, msg):
    f, s = M.parse(GOOD_2P, "good")
    assert s.shape == (2, 2, 2) and s[0, 0, 1] == pytest.approx(0.9)       # S12 in the 4th and 5th column
    with pytest.raises(InputError, match=msg):
        M.parse(text, "bad")


def test_ma_rows_read_as_magnitude_and_degrees():
    f, s = M.parse("# hz S ma R 50\n1e9 0.5 90\n2e9 1.0 180\n", "ma")
    assert s[0] == pytest.approx(0.5j) and s[1] == pytest.approx(-1.0)


# ===================================================================== reading L, Q, SRF
def test_interpolation_and_self_resonance():
    f = np.array([1e9, 2e9, 4e9])
    assert M.at(2e9, f, [1.0, 3.0, 5.0]) == pytest.approx(3.0)
    assert M.at(math.sqrt(2) * 1e9, f, [1.0, 3.0, 5.0]) == pytest.approx(2.0)      # halfway in log f
    with pytest.raises(InputError, match="outside the data"):
        M.at(5e9, f, [1.0, 3.0, 5.0])
    # Im Z: +, +, -, + : the first fall through zero, linear between the points
    z = np.array([1 + 2j, 1 + 1j, 1 - 1j, 1 + 1j])
    assert M.srf_hz(np.array([1e9, 2e9, 3e9, 4e9]), z) == pytest.approx(2.5e9)
    # two falls: the first is the self-resonance, in either order of their depths
    f4 = np.array([1e9, 2e9, 3e9, 4e9])
    assert M.srf_hz(f4, np.array([1 + 1j, 1 - 1j, 1 + 1j, 1 - 3j])) == pytest.approx(1.5e9)
    assert M.srf_hz(f4, np.array([1 + 3j, 1 - 1j, 1 + 1j, 1 - 1j])) == pytest.approx(1.75e9)


def test_an_ideal_coil_reads_its_own_l_and_q():
    """A series R-L read through the same arithmetic: the model's and the
    measured files' L and Q as the README defines them."""
    f = np.array([1e9, 5e9])
    z = 2.0 + 1j * 2 * math.pi * f * 2e-9
    l, q = M.l_q(f, z)
    assert l == pytest.approx([2e-9, 2e-9]) and q == pytest.approx(2 * math.pi * f * 2e-9 / 2.0)


# ===================================================================== geometry
def test_the_coils_parameters_are_the_readmes_and_draw_its_outline():
    readme = (M.MEASURED_DIR / "README.md").read_text()
    g = M.geometry()
    m = re.search(r"w = (\d+) µm,\s+s = (\d+) µm, d = (\d+) µm, nr = (\d+)", readme)
    assert m, "the measured folder's README no longer states the inductor2 parameters"
    assert (g["w_um"], g["s_um"], g["d_um"], g["nr"]) == tuple(float(x) for x in m.groups()[:3]) + (int(m[4]),)
    span = float(re.search(r"spans (\d+) µm × (\d+) µm", readme)[1])
    assert S.Spiral(g["w_um"], g["s_um"], g["d_um"], g["nr"]).d_out_um == pytest.approx(span, abs=0.5)


# ===================================================================== fit and gates
def test_the_fit_reproduces_the_committed_constants():
    r = M.fit()
    cal = S.calibration()
    assert r["die"] == M.fit_die() == "x2y7"
    for k in S.CAL_KEYS:
        assert r[k] == pytest.approx(cal[k], rel=1e-3), k
    assert r["residual_series"] < 0.05 and r["residual_q"] < 0.05


def test_the_model_meets_the_measured_coil_on_both_dies():
    """L within 3 %, Q within 10 % at 1, 2.4, 5.25 and 8 GHz, the
    self-resonance within 5 %: single-ended and differential, the fitting
    die and the other one."""
    rows = M.compare()
    assert len(rows) == 2 * 2 * (2 * len(M.CHECK_HZ) + 1)
    print("\n" + M.table(M.compare({k: 1.0 for k in S.CAL_KEYS}), rows))
    assert M.verdict(rows) == []


def test_the_model_before_the_fit_misses_the_q_gate():
    """The drawn model alone (every constant 1) is 12-24 % low in Q: the
    gate fails it at every Q row and passes its L and SRF rows."""
    bad = M.verdict(M.compare({k: 1.0 for k in S.CAL_KEYS}))
    assert len(bad) == 16 and all(" Q at " in b for b in bad), bad


def _rows(err: dict | None = None):
    rows = []
    for die in M.DIES:
        for view in ("se", "diff"):
            for fq in list(M.CHECK_HZ) + [None]:
                for fig in (("SRF",) if fq is None else ("L", "Q")):
                    rows.append({"die": die, "view": view, "figure": fig, "f_hz": fq, "model": 1.0, "measured": 1.0,
                                 "error": 0.0})
    return rows


@pytest.mark.parametrize("figure", ["L", "Q", "SRF"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("view", ["se", "diff"])
def test_one_row_alone_just_past_fails_just_inside_passes(figure, sign, view):
    lim = gate(M.GATE_OF[figure]).limit["rel"]
    for k, fq in enumerate(([None] if figure == "SRF" else list(M.CHECK_HZ))):
        for die in M.DIES:
            for step, fails in ((1.001, True), (0.999, False)):
                rows = _rows()
                hit = [r for r in rows if (r["die"], r["view"], r["figure"], r["f_hz"]) == (die, view, figure, fq)]
                assert len(hit) == 1
                hit[0]["model"] = 1.0 + sign * lim * step
                bad = M.verdict(rows)
                assert len(bad) == int(fails), (die, view, figure, fq, step, bad)
                if fails:
                    assert bad[0].startswith(f"{die} {view} {figure}")


def test_a_figure_that_is_not_a_number_fails():
    for bad in (math.nan, math.inf):
        rows = _rows()
        rows[3]["model"] = bad
        assert len(M.verdict(rows)) == 1 and "not a finite number" in M.verdict(rows)[0]
        rows = _rows()
        rows[5]["measured"] = bad
        assert len(M.verdict(rows)) == 1


# ===================================================================== the calibration file
@pytest.mark.parametrize("edit, msg", [
    (lambda t: t.replace("constants:", "konstants:"), "no section 'constants'"),
    (lambda t: t.replace("value: 0.6718", "value: .nan"), "k_crowd.value is nan"),
    (lambda t: t.replace("value: 1.2731", "value: -1.2731"), "k_rho_sub.value is -1.2731"),
    (lambda t: t.replace("value: 0.8920", "value: true"), "k_rsh.value is True"),
    (lambda t: t.replace("  k_crowd:", "  k_crowding:"), "k_crowd.value is None"),
    (lambda t: t + "\n  broken: [\n", "cannot read"),
])
def test_a_garbled_calibration_fails(tmp_path, edit, msg):
    text = S.CALIBRATION_PATH.read_text()
    for needle in ("value: 0.6718", "value: 1.2731", "value: 0.8920"):
        assert needle in text, f"the test's edits expect the committed {needle!r}"
    p = tmp_path / "cal.yaml"
    p.write_text(edit(text))
    with pytest.raises(InputError, match=msg):
        S.calibration(p)
    with pytest.raises(InputError, match="cannot read"):
        S.calibration(tmp_path / "missing.yaml")


def test_the_ladder_is_the_drawn_ladder_transformed_by_the_constants():
    """R0 times k_rsh, every section's R and L times k_crowd, L0 as drawn:
    the impedance k_rsh R_dc + j w L0 + k_crowd (Z - R_dc - j w L0)."""
    sp = S.Spiral(6, 2.1, 100, 2)
    e, cal = sp.e, S.calibration()
    raw, lad = e["ladder_drawn"], e["ladder"]
    f = np.array([1e9, 5.25e9, 20e9])
    w = 2 * math.pi * f
    z_raw = S.ladder_z(raw, f)
    base = raw["r0_ohm"] + 1j * w * raw["l0_h"]
    want = cal["k_rsh"] * raw["r0_ohm"] + 1j * w * raw["l0_h"] + cal["k_crowd"] * (z_raw - base)
    assert S.ladder_z(lad, f) == pytest.approx(want, rel=1e-12)
    # the design search's one-frequency figure agrees with the netlist's ladder model
    z_direct = S._zin_direct(6, 2.1, 100, 2, 5.25e9)
    assert z_direct.imag == pytest.approx(sp.z_oneport(5.25e9).imag, rel=0.01)
    assert z_direct.real == pytest.approx(sp.z_oneport(5.25e9).real, rel=0.03)
