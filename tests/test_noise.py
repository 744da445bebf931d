"""orla/noise.py against closed forms: a series resistor, matched resistive
pads, the noise-parameter round trip, and Friis for a cascade."""
import numpy as np
import pytest

from orla import noise

Z0 = 50.0


def abcd(*elements):
    """ABCD of series ('s', ohm) and shunt ('p', siemens) elements in order."""
    m = np.eye(2, dtype=complex)
    for kind, v in elements:
        m = m @ (np.array([[1, v], [0, 1]]) if kind == "s" else np.array([[1, 0], [v, 1]]))
    return m[None]


def pad(db):
    """Matched pi pad of `db` loss."""
    k = 10 ** (db / 20)
    r_sh, r_se = Z0 * (k + 1) / (k - 1), Z0 * (k * k - 1) / (2 * k)
    return noise.abcd2s(abcd(("p", 1 / r_sh), ("s", r_se), ("p", 1 / r_sh)))


def test_abcd_round_trip():
    m = abcd(("s", 12 + 30j), ("p", 0.004 - 0.01j), ("s", 7.0))
    assert np.allclose(noise.s2abcd(noise.abcd2s(m)), m)


def test_series_resistor():
    s = noise.abcd2s(abcd(("s", 30.0)))
    assert noise.noise_factor(noise.ca_passive(s))[0] == pytest.approx(1 + 30 / Z0)


@pytest.mark.parametrize("db", [1.0, 6.0, 12.0, 18.0])
def test_matched_pad_nf_is_its_loss(db):
    s = pad(db)
    assert abs(s[0, 0, 0]) < 1e-12
    assert noise.passive_nf_db(s)[0] == pytest.approx(db, abs=1e-9)


def test_noise_parameters_round_trip():
    fmin, rn, g = np.array([1.5]), np.array([12.0]), np.array([0.3 * np.exp(0.7j)])
    ca = noise.ca_from_params(fmin, rn, g)
    back = noise.params_from_ca(ca)
    assert back["fmin"][0] == pytest.approx(1.5) and back["rn_ohm"][0] == pytest.approx(12.0)
    assert back["gamma_opt"][0] == pytest.approx(g[0])
    zopt = Z0 * (1 + g[0]) / (1 - g[0])
    assert noise.noise_factor(ca, zopt)[0] == pytest.approx(1.5)
    ys, yopt = 1 / Z0, 1 / zopt
    assert noise.noise_factor(ca)[0] == pytest.approx(1.5 + rn[0] / ys * abs(ys - yopt) ** 2)


def test_matched_amplifier_then_pad_is_friis():
    """A unilateral matched amplifier (S21 = 4, NF 2 dB at Gamma_opt = 0)
    followed by a 12 dB pad: F = F1 + (L - 1) / G1."""
    s_amp = np.array([[[0, 0], [4, 0]]], complex)
    # a matched unilateral two-port has no ABCD with S12 = 0: give it a tiny S12
    s_amp[0, 0, 1] = 1e-9
    f1 = 10 ** 0.2
    nf = noise.chain_nf_db(s_amp, np.array([2.0]), np.array([10.0]), np.array([0j]), pad(12.0))[0]
    assert 10 ** (nf / 10) == pytest.approx(f1 + (10 ** 1.2 - 1) / 16, rel=1e-6)


def test_cascade_s_matches_abcd_product():
    s1, s2 = pad(6.0), noise.abcd2s(abcd(("s", 20.0), ("p", 0.01)))
    s, _ = noise.cascade(s1, noise.ca_passive(s1), s2, noise.ca_passive(s2))
    assert np.allclose(noise.s2abcd(s), noise.s2abcd(s1) @ noise.s2abcd(s2))


def test_touchstone_round_trip(tmp_path):
    from orla import twoport
    f = np.array([5.15e9, 5.25e9, 5.35e9])
    s = np.repeat(pad(6.0), 3, 0) * np.exp(1j * np.array([0.1, 0.2, 0.3]))[:, None, None]
    nz = {"nfmin_db": np.array([2.0, 2.1, 2.2]), "rn_ohm": np.array([11.0, 12.0, 13.0]),
          "gamma_opt": np.array([0.3 + 0.2j, 0.25 - 0.1j, -0.1 + 0.05j])}
    back = twoport.read_touchstone(twoport.write_touchstone(tmp_path / "x.s2p", f, s, "test", nz))
    assert np.allclose(back["f_hz"], f) and np.allclose(back["s"], s, atol=1e-6)
    assert np.allclose(back["noise"]["nfmin_db"], nz["nfmin_db"]) and np.allclose(back["noise"]["rn_ohm"], nz["rn_ohm"])
    assert np.allclose(back["noise"]["gamma_opt"], nz["gamma_opt"], atol=1e-4)
    (tmp_path / "bad.s2p").write_text("# GHZ S MA R 50\n5.0 1 0 0 0 0 0 1 0\n")
    with pytest.raises(ValueError, match="GHZ S RI"):
        twoport.read_touchstone(tmp_path / "bad.s2p")
