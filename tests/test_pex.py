"""orla/pex.py: one post-layout netlist from kpex's R-only and C-only runs,
whether kpex's '+' continuation lines come joined or not; the LNA's rewrite
(lna_core, fingers as drawn, net capacitances) on that merged text; what
extraction run_pex ran (kpex_cmd.json) and the extraction conditions it
reads."""
import json
from pathlib import Path

import pytest
import yaml

from orla import conditions, conformance, pex, signoff
from orla.env import SetupError
from orla.signoff import SignoffError
import planted

# kpex 0.6.12's shapes: R run (resistor network, devices on its nodes, the
# finger's as/ad on a '+' line) and CC run (devices on whole nets, capacitors
# between whole nets), names with '$'
R_RUN = """* R only
.SUBCKT lna g1 nc ns VSS
X$1 nc.P0.nSD g1.P0.GatPoly ns.P0.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$2 ns.P1.nSD g1.P1.GatPoly nc.P0.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06
Rext_1 g1 g1.P0.GatPoly 17
Rext_2 g1 g1.P1.GatPoly 17
Rext_3 nc nc.P0.nSD 2.5
Rext_4 ns ns.P0.nSD 1.5
Rext_5 ns \\$7 1.0
Rext_6 \\$7 ns.P1.nSD 0.5
.ENDS lna
"""
C_RUN = """* C only
.SUBCKT lna g1 nc ns VSS
X$1 nc g1 ns VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$2 ns g1 nc VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06
Cext_1 g1 VSS 12.5f
Cext_2 nc ns 0.3f
Cext_3 g1 nc 2.0f
.ENDS lna
"""


def _joined(text):
    return text.replace("\n+ ", " ")


@pytest.mark.parametrize("join_r,join_c", [(False, False), (True, False), (False, True), (True, True)])
def test_merge_is_the_same_whether_continuation_lines_are_joined_or_not(join_r, join_c):
    r = _joined(R_RUN) if join_r else R_RUN
    c = _joined(C_RUN) if join_c else C_RUN
    text, ports = pex.merge_r_c(r, c, "lna")
    assert ports == ["g1", "nc", "ns", "VSS"]
    assert (text, ports) == pex.merge_r_c(R_RUN, C_RUN, "lna")
    lines = text.splitlines()
    assert not any(l.startswith("+") for l in lines) and "$" not in text
    # the R run's devices and resistors, the C run's capacitors at the nets' own nodes, before .ENDS
    assert [l.split()[0] for l in lines if l[:1] in "XRC"] == \
        ["X_1", "X_2", "Rext_1", "Rext_2", "Rext_3", "Rext_4", "Rext_5", "Rext_6", "Cxext_1", "Cxext_2", "Cxext_3"]
    assert "Cxext_1 g1 VSS 12.5f" in lines and lines[-1] == ".ENDS lna"
    assert "X_1 nc.P0.nSD g1.P0.GatPoly ns.P0.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13" in text
    assert "Rext_5 ns n_7 1.0" in lines


def test_merge_refuses_what_does_not_fit():
    with pytest.raises(SignoffError, match="different ports"):
        pex.merge_r_c(R_RUN, C_RUN.replace(".SUBCKT lna g1 nc ns VSS", ".SUBCKT lna g1 nc VSS"), "lna")
    with pytest.raises(SignoffError, match=r"nets the R extraction lacks: \['nx'\]"):
        pex.merge_r_c(R_RUN, C_RUN.replace("Cext_2 nc ns", "Cext_2 nx ns"), "lna")
    with pytest.raises(SignoffError, match="no .SUBCKT lna"):
        pex.merge_r_c(R_RUN, C_RUN, "lna_core")


def test_lna_view_on_the_merged_text():
    """lna/postlayout.py's rewrite reads the merged text as it reads kpex's
    RC text: lna_core, every finger as 1/ng of the drawn device (its as/ad
    gone, joined or not), finger names, capacitance per net pair."""
    from lna import postlayout
    sz = {"m1": {"w_um": 4.0, "ng": 2, "l_um": 0.13}, "m2": {"w_um": 4.0, "ng": 2, "l_um": 0.13},
          "m3": {"w_um": 8.0, "ng": 4, "l_um": 0.13}}
    merged, ports = pex.merge_r_c(R_RUN, C_RUN, "lna")
    for raw in (merged, R_RUN):                      # merged (joined) and a raw kpex text (not joined)
        text, p = postlayout.sanitize(raw)
        assert p == ports and ".SUBCKT lna_core g1 nc ns VSS" in text and ".ENDS lna_core" in text
        text, n = postlayout.as_drawn_fingers(text, sz)
        assert n == 2 and text.count("sg13_lv_nmos w=4.0u l=0.13u ng=2 m=0.5") == 2 and "as=" not in text
        assert postlayout.finger_of(text, "g1") == "x_1"
    text = postlayout.as_drawn_fingers(postlayout.sanitize(merged)[0], sz)[0]
    assert postlayout.net_caps(text) == pytest.approx({"VSS-g1": 12.5, "g1-nc": 2.0, "nc-ns": 0.3})


def test_run_pex_writes_what_it_ran(recorded_tools, tmp_path):
    """kpex_cmd.json holds the command, the mode and the thread count, the
    thread count being the conditions file's extraction.threads."""
    cmds = recorded_tools
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    for mode in ("R", "CC", "RC"):
        with pytest.raises(SignoffError, match="wrote no netlist"):
            signoff.run_pex(gds, gds, "x", tmp_path / mode, Path("kpex"), mode=mode)
        rec = json.loads((tmp_path / mode / "kpex_cmd.json").read_text())
        assert rec["argv"] == cmds[-1] and rec["mode"] == mode
        assert rec["threads"] == conditions.load()["extraction"]["threads"] == 1
        argv = rec["argv"]
        assert argv[argv.index("--mode") + 1] == mode and argv[argv.index("--threads") + 1] == "1"
        assert "--2.5D" in argv
        # started by the conditions file's runner: kpex's own Python running orla/kpex_fast.py
        assert rec["runner"] == conditions.pex_runner() == "fast"
        assert argv[:3] == ["python", str(signoff.KPEX_FAST), "extract"] and signoff.KPEX_FAST.is_file()
        assert conformance.check_kpex(rec) == []
    with pytest.raises(SignoffError, match="wrote no netlist"):
        signoff.run_pex(gds, gds, "x", tmp_path / "ref", Path("v/kpex"), runner="kpex")
    rec = json.loads((tmp_path / "ref" / "kpex_cmd.json").read_text())
    assert rec["runner"] == "kpex" and rec["argv"][:2] == ["v/kpex", "extract"]
    assert conformance.check_kpex(rec) == []
    with pytest.raises(SetupError, match="kpex runner 'magic'"):
        signoff.run_pex(gds, gds, "x", tmp_path / "m", Path("kpex"), runner="magic")


def test_same_netlist_ignores_only_the_date_line():
    a = "***     Date: 2026-12-17 13:32:06\nC1 a b 1f\nR1 a c 2\n"
    assert signoff.same_netlist(a, a.replace("13:32:06", "14:00:00")) == []
    assert signoff.same_netlist(a, a.replace("1f", "1.00001f")) == ["line 1: 'C1 a b 1f' / 'C1 a b 1.00001f'"]
    assert signoff.same_netlist(a, a + "C2 b c 1f\n") == ["2 lines / 3 lines"]
    assert signoff.same_netlist(a, a.replace("R1 a c 2\n", "")) == ["2 lines / 1 lines"]
    assert signoff.same_netlist(a, "") != [] and signoff.same_netlist("", a) != []     # nothing written
    assert signoff.same_netlist("", "") != [] and signoff.same_netlist(" \n", " \n") != []


def test_same_netlist_takes_the_subckt_ports_as_a_set():
    """The top cell's ports in another order are the same netlist (KLayout
    numbers them as its extraction goes; readers take them by name); a port
    renamed, dropped, added or doubled, another cell, or a body line with
    its nets in another order is not."""
    a = ".SUBCKT top G S D B\nM1 D G S B sg13_lv_nmos\n.ENDS top\n"
    assert signoff.same_netlist(a, a.replace("G S D B", "G D S B")) == []
    assert signoff.same_netlist(a.replace("G S D B", "B D S G"), a) == []
    for other in ("G S X B", "G S D", "G S D B X", "G S D D", "G G D B"):
        assert signoff.same_netlist(a, a.replace("G S D B", other)) != [], other
    assert signoff.same_netlist(a, a.replace(".SUBCKT top", ".SUBCKT top2")) != []
    assert signoff.same_netlist(a, a.replace("M1 D G S B", "M1 S G D B")) != []


def test_extraction_conditions(tmp_path):
    """The LNA's extraction modes per job and their checks."""
    assert conditions.pex_modes("lna", "ci") == ["RC"]                 # merged disagrees on the LNA (UNMET)
    assert conditions.pex_modes("lna", "main") == ["RC", "merged"]
    doc = yaml.safe_load(conditions.PATH.read_text())
    for bad, msg in (({"lna_mode": {"ci": "RCX", "main": "RC"}}, "lna_mode.ci"),
                     ({"lna_mode": {"ci": "merged"}}, "jobs ci and main"),
                     ({"lna_mode": {"ci": "merged", "main": ["RC", "RC"]}}, "lna_mode.main"),
                     ({"threads": 2}, "extraction.threads 2"),
                     ({"threads": True}, "threads and what it omits"),
                     ({"runner": "magic"}, "extraction.runner"),
                     ({"runner": None}, "extraction.runner"),
                     ({"reference": {"block": "lna", "job": "main", "runner": "fast"}}, "extraction.reference"),
                     ({"reference": {"block": "lna", "job": "ci", "runner": "kpex"}}, "extraction.reference"),
                     ({"reference": None}, "extraction.reference")):
        d = json.loads(json.dumps(doc))
        d["extraction"].update(bad)
        f = planted.write_copy(tmp_path / "c.yaml", yaml.safe_dump(d), f"orla/conditions.yaml extraction {bad}")
        with pytest.raises(SetupError, match=msg):
            conditions._check(f)


def test_extract_refuses_an_unknown_mode(tmp_path):
    from lna import postlayout
    with pytest.raises(SetupError, match="extraction mode 'CC'"):
        postlayout.extract({}, tmp_path / "x.cdl", tmp_path, Path("kpex"), mode="CC")
