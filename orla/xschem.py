"""Netlisting an xschem schematic with the kit's xschemrc (shared by every block)."""
from __future__ import annotations

import subprocess
from pathlib import Path

from orla import env


def netlist(sch: Path, out: Path, lvs: bool = False) -> Path:
    """Netlist `sch` as a subcircuit named after the file's stem (simulation,
    or the LVS netlist with lvs=True); returns `out`."""
    env.require("xschem")
    sch, out = Path(sch).resolve(), Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    tcl = "set top_is_subckt 1" + ("; set lvs_netlist 1" if lvs else "")
    rc = env.kit() / "libs.tech/xschem/xschemrc"
    p = subprocess.run(["xschem", "--rcfile", str(rc), "-n", "-s", "-q", "-x", "--tcl", tcl,
                        "-o", str(out.parent), "-N", out.name, str(sch)],
                       cwd=sch.parent, env=env.tool_env(), capture_output=True, text=True, timeout=120)
    if p.returncode != 0 or not out.exists():
        raise env.SetupError(f"xschem could not netlist {sch}: {p.stderr[-800:]}")
    head = next((l for l in out.read_text().splitlines() if l.lower().startswith(".subckt")), "")
    if head.split()[1:2] != [sch.stem]:
        raise env.SetupError(f"xschem netlist {out} has no subcircuit '{sch.stem}'")
    return out
