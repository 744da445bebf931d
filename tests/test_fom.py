"""Eq. (2) reproduces the paper's Table I with the amplitude-gain convention."""
from pathlib import Path

import pytest

from orla import fom

TABLE = Path(__file__).resolve().parents[1] / "lna" / "reference" / "chiu_lu_table1.csv"


def rows():
    return [r for r in fom.table(TABLE) if r.get("fom_published") is not None]


def test_every_published_row_reproduced_within_3pct():
    rs = rows()
    assert len(rs) == 7
    for r in rs:
        assert r["fom_amplitude"] == pytest.approx(r["fom_published"], rel=0.03), r["ref"]


def test_power_gain_convention_does_not_reproduce():
    assert all(abs(r["fom_power"] / r["fom_published"] - 1) > 0.5 for r in rows())


def test_thin_substrate_row_with_peak_gain():
    # the text's peak gain 11.2 dB gives the published 3.12 exactly
    assert fom.fom(11.2, 0.3, 10, 2.17, 5.2) == pytest.approx(3.12, abs=0.005)
