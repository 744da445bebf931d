"""Run ngspice decks against the IHP kit and read their results.

A deck is plain text; results are written by the deck's own `write` lines into
the run folder.  A run that errors, fails to converge, or leaves a NaN raises
SimulationError with the log tail, so no bench can report a number it did not
measure."""
from __future__ import annotations

import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

from . import env, rawfile


class SimulationError(RuntimeError):
    pass


_FATAL = re.compile(r"(timestep too small|singular matrix|no convergence|"
                    r"could not find|unknown (model|subckt|parameter)|error on line|"
                    r"gmin stepping failed|source stepping failed|Error:|fatal)", re.I)

MODELS_HEADER = """\
.lib cornerMOSlv.lib {mos}
.lib cornerCAP.lib {cap}
.lib cornerRES.lib {res}
"""

CORNERS = {  # name -> (mos lib section, cap section, res section)
    "tt": ("mos_tt", "cap_typ", "res_typ"),
    "ff": ("mos_ff", "cap_bcs", "res_bcs"),
    "ss": ("mos_ss", "cap_wcs", "res_wcs"),
    "sf": ("mos_sf", "cap_typ", "res_typ"),
    "fs": ("mos_fs", "cap_typ", "res_typ"),
}


def models(corner: str, mismatch: bool = False) -> str:
    """Model library sections for a corner; mismatch=True picks the kit's
    *_mismatch sections (local variation, for Monte Carlo)."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    mos, cap, res = CORNERS[corner]
    if mismatch:
        if corner != "tt":
            raise SimulationError("mismatch Monte Carlo is defined on tt only")
        mos, cap, res = mos + "_mismatch", cap + "_mismatch", res + "_mismatch"
    return MODELS_HEADER.format(mos=mos, cap=cap, res=res)


# at most env.jobs() ngspice processes of this Python process at once, however
# the thread pools above nest (a pool of conditions whose IIP3 runs its levels
# side by side): more only share the cores, and the timeout counts wall time
_SLOTS = threading.BoundedSemaphore(env.jobs())


def run(deck: str, workdir, name: str = "deck", timeout: float = 600) -> Path:
    """Write `deck` into workdir/name.cir, run ngspice in batch, return workdir.
    Raises SimulationError on a fatal message, non-zero exit or timeout
    (counted from the process start, not from the wait for a free slot)."""
    root = env.require("ngspice")
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / env.PDK_NAME / "libs.tech/ngspice/.spiceinit", wd / ".spiceinit")
    cir = wd / f"{name}.cir"
    cir.write_text(deck)
    try:
        with _SLOTS:
            p = subprocess.run(["ngspice", "-b", cir.name], cwd=wd, env=env.tool_env(),
                               capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise SimulationError(f"ngspice timed out after {timeout} s on {cir}") from e
    log = p.stdout + p.stderr
    (wd / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if _FATAL.search(l) and "warning" not in l.lower()]
    if p.returncode != 0 or bad:
        tail = "\n".join((bad or log.splitlines())[-15:])
        raise SimulationError(f"ngspice failed on {cir} (exit {p.returncode}):\n{tail}")
    return wd


def load(path) -> dict:
    """All vectors of the last plot in a raw file; NaN/inf is an error."""
    plots = rawfile.read(path)
    if not plots:
        raise SimulationError(f"{path}: empty raw file")
    vecs = dict(plots[-1]["vectors"])
    # a `let` vector derived from a branch current is written as i(name):
    # make it reachable by its own name too
    for k in [k for k in vecs if k.endswith("#branch")]:
        vecs.setdefault(k[:-7], vecs[k])
    for k, v in vecs.items():
        if not np.all(np.isfinite(v)):
            raise SimulationError(f"{path}: vector '{k}' holds NaN/inf (did not converge?)")
    return vecs
