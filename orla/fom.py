"""Figure of merit of the reference paper's eq. (2) (after Brederlow et al.):

    FOM = Gain[abs] * IIP3[mW] / P_dc[mW] * 1/(NF-1)[abs] * f[GHz]

"Gain[abs]" is ambiguous; both readings are computed.  Table I's published
values are reproduced with the *amplitude* ratio 10^(G/20) (see README)."""
from __future__ import annotations

import csv
from pathlib import Path


def fom(gain_db, iip3_dbm, pdc_mw, nf_db, f_ghz, gain_convention="amplitude"):
    g = 10 ** (gain_db / (20 if gain_convention == "amplitude" else 10))
    return g * 10 ** (iip3_dbm / 10) / pdc_mw / (10 ** (nf_db / 10) - 1) * f_ghz


def table(path) -> list[dict]:
    lines = [l for l in Path(path).read_text().splitlines() if l and not l.startswith("#")]
    rows = []
    for r in csv.DictReader(lines):
        num = lambda k: float(r[k]) if r[k] not in ("", None) else None
        row = {"ref": r["ref"], **{k: num(k) for k in r if k != "ref"}}
        if None not in (row["gain_db"], row["iip3_dbm"], row["pdc_mw"], row["nf_db"], row["f_ghz"]):
            row["fom_amplitude"] = fom(row["gain_db"], row["iip3_dbm"], row["pdc_mw"], row["nf_db"], row["f_ghz"])
            row["fom_power"] = fom(row["gain_db"], row["iip3_dbm"], row["pdc_mw"], row["nf_db"], row["f_ghz"], "power")
        rows.append(row)
    return rows
