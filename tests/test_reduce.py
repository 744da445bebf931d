"""orla/reduce.py (TICER) on small networks whose answers are known by
hand or by an exact nodal analysis written here (numpy), not by the
reduction's own arithmetic."""
import math

import numpy as np
import pytest

from orla import conditions, reduce
from orla.signoff import SignoffError
import planted


def _net(body: str, ports="a b VSS", cell="x") -> str:
    return f"* test\n.SUBCKT {cell} {ports}\n{body.strip()}\n.ENDS {cell}\nXtop a b VSS {cell}\n"


def _elements(text: str, cell="x"):
    """[(kind, a, b, value)] of the plain R and C lines inside .SUBCKT cell."""
    out, inside = [], False
    for l in text.splitlines():
        t = l.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT" and t[1] == cell:
            inside = True
        elif t[0].upper() == ".ENDS":
            inside = False
        elif inside and t[0][0] in "RC" and len(t) == 4:
            out.append((t[0][0], t[1], t[2], reduce.value(t[3])))
    return out


def _port_y(text: str, ports, f_hz: float, ground="VSS"):
    """Nodal admittance matrix seen at `ports` (ground excluded) at f_hz:
    every other node eliminated exactly (Schur complement)."""
    els = _elements(text)
    nodes = sorted({n for _, a, b, _ in els for n in (a, b)} - {ground})
    idx = {n: i for i, n in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), complex)
    w = 2 * math.pi * f_hz
    for k, a, b, v in els:
        adm = 1 / v if k == "R" else 1j * w * v
        for p, q in ((a, b), (b, a)):
            if p != ground:
                y[idx[p], idx[p]] += adm
                if q != ground:
                    y[idx[p], idx[q]] -= adm
    keep = [idx[p] for p in ports]
    rest = [i for i in range(len(nodes)) if i not in keep]
    if not rest:
        return y[np.ix_(keep, keep)]
    return y[np.ix_(keep, keep)] - y[np.ix_(keep, rest)] @ np.linalg.solve(y[np.ix_(rest, rest)],
                                                                           y[np.ix_(rest, keep)])


LADDER = """
R1 a n1 2.0
R2 n1 n2 3.0
R3 n2 b 5.0
C1 n1 VSS 1f
C2 n2 VSS 2f
C3 n1 b 0.5f
"""


def test_quick_nodes_go_and_dc_is_exact():
    """tau(n1) = 1.5 fF / (1/2 + 1/3 S) = 1.8 fs, tau(n2) about 8 fs: both
    quick at 0.1 ps.  The a-b resistance stays 10 ohm (series by hand), the
    capacitance to VSS stays 3 fF, and the reduced text states what ran."""
    red, st = reduce.ticer(_net(LADDER), "x", 1e-13, 5)
    els = _elements(red)
    assert st["eliminated"] == 2 and st["before"] == {"nodes": 5, "r": 3, "c": 3}
    assert [e for e in els if e[0] == "R"] == [("R", "a", "b", pytest.approx(10.0, rel=1e-12))]
    assert sum(v for k, a, b, v in els if k == "C" and "VSS" in (a, b)) == pytest.approx(3e-15, rel=1e-12)
    assert reduce.stated(red) == {"tau_s": 1e-13, "max_degree": 5}
    assert reduce.stated(_net(LADDER)) is None
    y0, y1 = _port_y(_net(LADDER), ["a", "b"], 0.0), _port_y(red, ["a", "b"], 0.0)
    assert np.allclose(y0, y1, rtol=1e-12, atol=0)


def test_error_against_exact_elimination_is_of_order_omega_tau():
    """At 40 GHz the reduced port admittance stays within 2 pi f tau_max
    (about 2 %) of the exact elimination of the same nodes."""
    red, _ = reduce.ticer(_net(LADDER), "x", 1e-13, 5)
    for f in (1e9, 5.25e9, 40e9):
        y0, y1 = _port_y(_net(LADDER), ["a", "b"], f), _port_y(red, ["a", "b"], f)
        err = np.abs(y1 - y0).max() / np.abs(y0).max()
        assert err < 2 * math.pi * f * 1e-13, (f, err)


def test_tau_zero_is_exact_at_every_frequency():
    """tau = 0 (rx_in's merged rest): only the nodes without capacitance go,
    and the port admittance is the exact elimination's at DC, 5 and 40 GHz;
    a node with capacitance, however quick, stays."""
    body = LADDER + "R4 b m 1\nR5 m n3 1\nR6 n3 a 4\n"            # m, n3: resistors only
    red, st = reduce.ticer(_net(body), "x", 0.0, 5)
    assert st["eliminated"] == 2 and {"n1", "n2"} <= {n for _, a, b, _ in _elements(red) for n in (a, b)}
    for f in (0.0, 5.25e9, 40e9):
        y0, y1 = _port_y(_net(body), ["a", "b"], f), _port_y(red, ["a", "b"], f)
        assert np.allclose(y0, y1, rtol=1e-12, atol=0), f


@pytest.mark.parametrize("limit_over_tau,gone", [(1 + 1e-6, 1), (1 - 1e-6, 0)])
def test_tau_limit_just_inside_eliminates_just_past_keeps(limit_over_tau, gone):
    """One internal node with tau = 0.2 pF / 2 S = 0.1 ps: eliminated when
    the limit is just above its tau, kept when just below."""
    body = "R1 a n1 1\nR2 n1 b 1\nC1 n1 VSS 0.2p\n"
    _, st = reduce.ticer(_net(body), "x", 1e-13 * limit_over_tau, 5)
    assert st["eliminated"] == gone


@pytest.mark.parametrize("deg,gone", [(5, 0), (6, 1)])
def test_degree_limit(deg, gone):
    """A quick node with six resistors: kept when at most five are allowed."""
    body = "\n".join(f"R{i} hub p{i} 1" for i in range(6)) + "\nC1 hub VSS 1a\n" + \
           "\n".join(f"Rp{i} p{i} VSS 1k" for i in range(6))
    ports = "a b VSS " + " ".join(f"p{i}" for i in range(6))
    _, st = reduce.ticer(_net(body, ports), "x", 1e-13, deg)
    assert st["eliminated"] == gone


def test_ports_and_device_terminals_stay():
    """A port and every terminal of a device line are never eliminated,
    however quick; the device line is written unchanged."""
    body = "R1 a m1 0.01\nR2 m1 n1 0.01\nR3 n1 b 0.01\nXm1 m1 n1 VSS VSS sg13_lv_nmos w=1u l=0.13u\nC1 n1 VSS 1a\n"
    red, st = reduce.ticer(_net(body), "x", 1e-12, 5)
    assert st["eliminated"] == 0
    assert "Xm1 m1 n1 VSS VSS sg13_lv_nmos w=1u l=0.13u" in red
    body2 = "R1 a q 0.01\nR2 q b 0.01\nC1 q VSS 1a\n"
    red2, st2 = reduce.ticer(_net(body2, ports="a b VSS q"), "x", 1e-12, 5)
    assert st2["eliminated"] == 0 and " q " in red2


def test_parallel_elements_merge_exactly():
    red, _ = reduce.ticer(_net("R1 a b 2\nR2 b a 2\nC1 a b 1f\nC2 a b 3f\n"), "x", 1e-13, 5)
    els = _elements(red)
    assert els == [("R", "a", "b", pytest.approx(1.0)), ("C", "a", "b", pytest.approx(4e-15))]


@pytest.mark.parametrize("body,match", [
    ("R1 a b nan\n", "not a SPICE number"),
    ("R1 a b 1x\n", "not a SPICE number"),
    ("R1 a b 0\n", "resistor of 0"),
    ("C1 a b -1f\n", "negative capacitor"),
    ("R1 a b 1e999\n", "not a finite value"),
])
def test_a_garbled_value_is_an_error(body, match):
    with pytest.raises(SignoffError, match=match):
        reduce.ticer(_net(body), "x", 1e-13, 5)


def test_missing_subcircuit_or_ends_or_parameters_are_errors():
    with pytest.raises(SignoffError, match="SUBCKT y"):
        reduce.ticer(_net(LADDER), "y", 1e-13, 5)
    with pytest.raises(SignoffError, match="no .ENDS"):
        reduce.ticer(_net(LADDER).replace(".ENDS x", ""), "x", 1e-13, 5)
    with pytest.raises(SignoffError, match="SUBCKT x"):
        reduce.ticer("", "x", 1e-13, 5)
    for tau, deg in ((-1e-15, 5), (float("nan"), 5), (1e-13, 0), (1e-13, 2.5), (True, 5)):
        with pytest.raises(SignoffError):
            reduce.ticer(_net(LADDER), "x", tau, deg)


def test_the_conditions_file_states_the_reduction(tmp_path):
    """extraction.reduction is read from the conditions file and checked:
    a method other than TICER, a missing tau or a degree of 0 is refused."""
    import yaml
    r = conditions.pex_reduction()
    assert r["tau_s"] > 0 and r["max_degree"] >= 1
    doc = yaml.safe_load(conditions.PATH.read_text())
    for bad in ({"method": "pole", "tau_ps": 0.1, "max_degree": 5}, {"method": "ticer", "max_degree": 5},
                {"method": "ticer", "tau_ps": 0.1, "max_degree": 0}, None):
        d = dict(doc, extraction=dict(doc["extraction"], reduction=bad))
        p = planted.write_copy(tmp_path / f"c{len(list(tmp_path.iterdir()))}.yaml", yaml.safe_dump(d),
                               f"orla/conditions.yaml extraction.reduction {bad}")
        with pytest.raises(Exception, match="reduction"):
            conditions.load(p)


def test_a_port_differing_only_by_case_stays_and_keeps_its_path():
    """ngspice reads `RFIN` and `rfin` as one node: a resistor to `rfin` in
    a subcircuit whose port is `RFIN` ends on the port, which is never
    eliminated; the port-to-port resistance stays 3 ohm (by hand: 1 + 2 in
    series through the quick node n1) and the port keeps its resistor."""
    body = "R1 rfin n1 1\nR2 n1 B 2\nC1 n1 VSS 1a\n"
    red, st = reduce.ticer(_net(body, ports="RFIN b VSS"), "x", 1e-13, 5)
    els = _elements(red)
    assert st["eliminated"] == 1                         # n1 only
    assert [(k, sorted((a.lower(), b.lower())), v) for k, a, b, v in els if k == "R"] == \
        [("R", ["b", "rfin"], pytest.approx(3.0, rel=1e-12))]
    # written with the port's own spelling
    assert {n for _, a, b, _ in els for n in (a, b)} >= {"RFIN", "b"}


def test_a_device_terminal_differing_only_by_case_stays():
    """A subcircuit call's terminal `N1` is the node `n1` of the resistors:
    it is never eliminated, however quick, and a model name is compared the
    same way."""
    body = "R1 a n1 0.01\nR2 n1 b 0.01\nC1 n1 VSS 1a\nXsub N1 VSS mycell\n"
    red, st = reduce.ticer(_net(body), "x", 1e-12, 5)
    assert st["eliminated"] == 0
    assert "Xsub N1 VSS mycell" in red
    assert sorted((a, b) for k, a, b, _ in _elements(red) if k == "R") == [("a", "n1"), ("b", "n1")]


def test_a_continued_device_line_keeps_its_terminals():
    """A device line continued on a `+` line is read as one line: a terminal
    on the continuation stays."""
    body = "R1 a q 0.01\nR2 q b 0.01\nC1 q VSS 1a\nXm1 b a\n+ Q VSS sg13_lv_nmos w=1u l=0.13u\n"
    red, st = reduce.ticer(_net(body), "x", 1e-12, 5)
    assert st["eliminated"] == 0
    assert "Xm1 b a Q VSS sg13_lv_nmos w=1u l=0.13u" in red
