"""Faults planted in generated copies of the attenuator (never in atten/),
for the tests that prove the step check can fail."""
from __future__ import annotations

import copy
import json
from pathlib import Path

from atten import schematic

HERE = Path(__file__).parent
ROOT = HERE.parent
BUILD = ROOT / "build" / "atten" / "faults"


def shrunk_switch(section: str = "a12", switch: str = "m_ser", factor: int = 4,
                  dst: Path | None = None, sizes: Path = HERE / "sizes.json") -> Path:
    """Copy of the committed sizes with one switch's width (and finger count)
    divided by `factor` -- default: the 12 dB section's series bypass switch
    at W/4 -- written with its schematic to dst (default under build/).
    Returns the faulty schematic."""
    sz = json.loads(Path(sizes).read_text())
    bad = copy.deepcopy(sz)
    m = bad["sections"][section][switch]
    wf_um = m["w_um"] / m["ng"]
    m["ng"] = max(1, round(m["ng"] / factor))          # whole fingers: 71 -> 18 for W/4
    m["w_um"] = m["ng"] * wf_um
    bad["fault"] = f"{section}.{switch} width / {factor}"
    dst = Path(dst) if dst else BUILD / f"{section}_{switch}_w_div{factor}"
    dst.mkdir(parents=True, exist_ok=True)
    (dst / "sizes.json").write_text(json.dumps(bad, indent=1) + "\n")
    return schematic.write(bad, dst / "atten.sch")
