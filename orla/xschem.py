"""Netlisting an xschem schematic with the kit's xschemrc (shared by every block)."""
from __future__ import annotations

import os
from pathlib import Path

from orla import env


def netlist(sch: Path, out: Path, lvs: bool = False) -> Path:
    """Netlist `sch` as a subcircuit named after the file's stem (simulation,
    or the LVS netlist with lvs=True); returns `out`.

    xschem keeps state in $HOME/.xschem: where that folder did not exist yet,
    one of several xschem runs started together exited 1 without a netlist
    (seen here with an empty HOME), so it is made first; `undo_type memory`
    keeps each run's undo buffer out of that shared folder."""
    env.require("xschem")
    sch, out = Path(sch).resolve(), Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    (Path(os.environ.get("HOME") or Path.home()) / ".xschem").mkdir(parents=True, exist_ok=True)
    # lvs_ignore: instances marked lvs_ignore (coupling elements of a model) leave the LVS netlist
    tcl = "set top_is_subckt 1; set undo_type memory" + ("; set lvs_netlist 1; set lvs_ignore 1" if lvs else "")
    rc = env.kit() / "libs.tech/xschem/xschemrc"
    p = env.run_tool(["xschem", "--rcfile", rc, "-n", "-s", "-q", "-x", "--tcl", tcl,
                      "-o", out.parent, "-N", out.name, sch], sch.parent)
    if p.returncode != 0 or not out.exists():
        raise env.SetupError(f"xschem could not netlist {sch}: {p.stderr[-800:]}")
    head = next((l for l in out.read_text().splitlines() if l.lower().startswith(".subckt")), "")
    if head.split()[1:2] != [sch.stem]:
        raise env.SetupError(f"xschem netlist {out} has no subcircuit '{sch.stem}'")
    return out
