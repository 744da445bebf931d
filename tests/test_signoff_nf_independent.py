"""The LNA's noise figure by ngspice's noise analysis on the extracted view
the sign-off signs off (lna/noise_bench.py; the schematic view and the
bench's own checks: tests/test_nf_independent.py).  Its own file, named to
run after tests/test_rx.py: the first test that asks for the session's
sign-off waits for it, and the tests before it run beside the sign-off."""
import json
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from orla import conditions
from lna import netlist, noise_bench
from timing import TIMES
from test_nf_independent import SZ, assert_agree, nf_worst_condition, table


@pytest.fixture(scope="module")
def post(lna_signoff, tmp_path_factory):
    """On the sign-off's extracted view: both analyses at the NF row's worst
    condition, and the noise analysis at tt (its S-parameter NF there is the
    sign-off's own, post_results.json), side by side."""
    pex = lna_signoff["r"]["pex"]
    net, ops = pex["netlist"], (pex["m1_finger"], pex["m2_finger"])
    wd = tmp_path_factory.mktemp("nf_independent_post")
    hot, tt = nf_worst_condition(), conditions.named("tt")
    t0 = time.time()
    netlist.coupling_of(SZ)           # the spirals' coupling, cached: once, before both threads' harnesses
    with ThreadPoolExecutor(2) as ex:
        jh = ex.submit(noise_bench.independent_nf, SZ, wd / hot["name"], hot, None, net, ops)
        jt = ex.submit(noise_bench.nf, SZ, wd / "tt" / "noise", tt["corner"], tt["vdd"], tt["temp_c"], None, net)
        r_hot, z_tt = jh.result(), jt.result()
    TIMES.append((f"independent NF, post-layout {hot['name']} (sp and noise) and tt (noise)", time.time() - t0))
    rec = {c["name"]: c for c in json.loads((lna_signoff["dir"] / "post_results.json").read_text())["conditions"]}
    b = rec["tt"]["band"]
    f_sp, nf_sp = np.array(b["f_ghz"], float) * 1e9, np.array(b["nf_db"], float)
    r_tt = {"condition": "tt", "view": "post-layout", "f_hz": z_tt["f_hz"], "nf_noise_db": z_tt["nf_db"],
            "nf_noise_t_db": z_tt["nf_t_db"], "nf_sp_db": nf_sp,
            "compare": noise_bench.compare(z_tt["f_hz"], z_tt["nf_db"], f_sp, nf_sp, "NF at tt, post-layout")}
    for r in (r_hot, r_tt):
        print(table(r))
    return {hot["name"]: r_hot, "tt": r_tt}


def test_post_layout_nf_agrees_at_the_nf_rows_worst_condition(post):
    c = nf_worst_condition()
    assert post[c["name"]]["view"] == "post-layout"
    assert_agree(post[c["name"]], c["temp_c"])


def test_post_layout_nf_agrees_with_the_signoffs_own_at_tt(post):
    assert_agree(post["tt"], conditions.named("tt")["temp_c"])
