"""Run ngspice decks against the IHP kit and read their results.

A deck is plain text; results are written by the deck's own `write` lines into
the run folder.  A run that errors, fails to converge, or leaves a NaN raises
SimulationError with the log tail, so no bench can report a number it did not
measure."""
from __future__ import annotations

import contextlib
import fcntl
import re
import shutil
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
.temp {temp}
"""

def models(corner: str, mismatch: bool = False, temp_c: float | None = None) -> str:
    """Model library sections of a corner key (orla/conditions.py: a named
    corner such as tt, or mos_cap_res such as ff_bcs_wcs) and the deck's
    temperature (default: the nominal one); mismatch=True picks the kit's
    *_mismatch sections (local variation, for Monte Carlo) and, after the
    resistor section, the kit's statistical draw of the metal resistance
    (orla/metals.py spread_lines: res_rpara of resistors_stat.lib, which the
    *_mismatch sections hold at 1.0).  Every deck gets its model sections
    and its temperature here, once."""
    from . import conditions, metals
    try:
        mos, cap, res = conditions.corner_sections(corner)
    except env.SetupError as e:
        raise SimulationError(str(e)) from None
    if mismatch:
        mos, cap, res = mos + "_mismatch", cap + "_mismatch", res + "_mismatch"
    temp = conditions.temp_or_nominal(temp_c)
    head = MODELS_HEADER.format(mos=mos, cap=cap, res=res, temp=temp)
    if not mismatch:
        return head
    lib = f".lib cornerRES.lib {res}\n"
    return head.replace(lib, lib + metals.spread_text(res))


# What bounds a run is counted, never timed (orla/env.py): every deck gets
# ngspice's iteration limits written out (the values are ngspice 45's own
# defaults, so results are those of a deck without the line), and its sweeps
# set their own point counts.  A DC point that needs more than ITL1 Newton
# iterations falls to gmin stepping (GMINSTEPS) and source stepping
# (SRCSTEPS), then fails ("gmin/source stepping failed"); a transient time
# point that needs more than ITL4 iterations halves its step, and below
# ngspice's minimum step the run stops ("timestep too small").  Both are
# fatal below.  No deck may set these itself.
LIMITS = {"itl1": 100, "itl2": 50, "itl4": 10, "gminsteps": 1, "srcsteps": 1}
LIMITS_LINE = ".options " + " ".join(f"{k}={v}" for k, v in LIMITS.items())
_OWN_LIMIT = re.compile(r"^\s*\.?options?\b.*\b(" + "|".join(LIMITS) + r")\s*=", re.I | re.M)


def with_limits(deck: str) -> str:
    """The deck with LIMITS_LINE after its title line (a SPICE deck's first
    line is its title, whatever it holds)."""
    if _OWN_LIMIT.search(deck):
        raise SimulationError("a deck sets an ngspice iteration limit itself: "
                              f"the limits are orla.ngspice.LIMITS ({LIMITS_LINE})")
    title, _, rest = deck.partition("\n")
    return f"{title}\n{LIMITS_LINE}\n{rest}"


def run(deck: str, workdir, name: str = "deck") -> Path:
    """Write `deck` (with the iteration limits) into workdir/name.cir, run
    ngspice in batch in a machine-wide slot (orla/env.py), return workdir.
    Raises SimulationError on a fatal message or a non-zero exit, and when
    another run is using the same folder (each worker has its own)."""
    root = env.require("ngspice")
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    with _own_folder(wd):
        shutil.copy(root / env.PDK_NAME / "libs.tech/ngspice/.spiceinit", wd / ".spiceinit")
        cir = wd / f"{name}.cir"
        cir.write_text(with_limits(deck))
        p = env.run_tool(["ngspice", "-b", cir.name], wd)
        log = p.stdout + p.stderr
        (wd / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if _FATAL.search(l) and "warning" not in l.lower()]
    if p.returncode != 0 or bad:
        tail = "\n".join((bad or log.splitlines())[-15:])
        raise SimulationError(f"ngspice failed on {cir} (exit {p.returncode}):\n{tail}")
    return wd


@contextlib.contextmanager
def _own_folder(wd: Path):
    """An exclusive lock on wd/.run.lock for the run: a second run in the
    same folder at the same time (two workers sharing a run folder, in this
    process or another) is an error, not a silent overwrite."""
    f = open(wd / ".run.lock", "a")
    try:
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise SimulationError(f"run folder {wd} is in use by another run: every worker needs a "
                                  "folder of its own") from None
        yield
    finally:
        f.close()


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
