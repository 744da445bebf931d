"""Tool and PDK checks.  Every flow entry point calls `require()` first so a
missing tool or kit stops with a message that names what is missing."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

PDK_NAME = "ihp-sg13g2"


class SetupError(RuntimeError):
    """Raised for a missing tool, a missing/wrong PDK or a malformed input."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set: export PDK_ROOT to the folder that holds "
                         f"'{PDK_NAME}' (the IHP SG13G2 open PDK).")
    kit = Path(root) / PDK_NAME
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SetupError(f"IHP kit not found: '{PDK_NAME}/libs.tech/ngspice/.spiceinit' is missing under "
                         "PDK_ROOT. Install the IHP SG13G2 open PDK there.")
    return Path(root)


def kit() -> Path:
    return pdk_root() / PDK_NAME


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise SetupError(f"required tool '{name}' is not on PATH: install {name}.")
    return path


def require(*tools: str) -> Path:
    """Check the kit and the named tools; return PDK_ROOT."""
    root = pdk_root()
    for t in tools:
        require_tool(t)
    return root


def tool_env() -> dict:
    """Environment for child tools: the machine may export PDK=sky130A, which
    silently breaks the IHP .spiceinit; force the IHP kit."""
    e = dict(os.environ)
    e["PDK_ROOT"] = str(pdk_root())
    e["PDK"] = PDK_NAME
    e["KLAYOUT_PATH"] = str(kit() / "libs.tech" / "klayout")
    # parallel benches run one ngspice per core: keep each single-threaded
    e.setdefault("OMP_NUM_THREADS", "1")
    e.setdefault("OMP_WAIT_POLICY", "passive")   # idle OpenMP threads must not spin on shared cores
    return e


def jobs() -> int:
    """Parallel simulator processes.  Measured here: up to 4 concurrent
    ngspice runs scale; 8 on an 8-core machine ran 40x slower per run."""
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 2
    return max(1, min(n, 4))
