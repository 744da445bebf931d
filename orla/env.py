"""Tool and PDK checks, and how every tool process is run.

Every flow entry point calls `require()` first so a missing tool or kit
stops with a message that names what is missing.

Every simulator and sign-off process (ngspice, xschem, KLayout DRC/LVS,
kpex, Verilator, Icarus) is started by `run_tool()`:
  * with `tool_env()`: the IHP kit forced, and one thread per run forced
    (OMP_NUM_THREADS=1 and OMP_THREAD_LIMIT=1 whatever the caller inherited:
    the kit's OSDI models and ngspice are OpenMP code, and two runs sharing
    two cores otherwise spin, one run's two threads trade every load);
  * inside one of `slots()` machine-wide slots (`slot()`: a lock file per
    slot in one folder of the system's temporary directory, so pytest, the
    background sign-off, the main job and a second clone all count against
    the same cap; a process that dies releases its slot with its file);
  * without a wall-clock limit: a result is never decided by how long a run
    took.  What bounds a run is counted: ngspice's iteration limits and
    sweep points (`orla/ngspice.py`), retry counts, sample counts; a tool
    that hangs is bounded by CI's own job limit.
Tools that take a thread count get `threads()`."""
from __future__ import annotations

import contextlib
import fcntl
import os
import shutil
import subprocess
import tempfile
import time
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
    """Environment for child tools: the machine may export a PDK naming another kit, which
    silently breaks the IHP .spiceinit; force the IHP kit."""
    e = dict(os.environ)
    e["PDK_ROOT"] = str(pdk_root())
    e["PDK"] = PDK_NAME
    e["KLAYOUT_PATH"] = str(kit() / "libs.tech" / "klayout")
    # one thread per run, forced: an inherited OMP_NUM_THREADS must not win
    n = str(threads())
    e["OMP_NUM_THREADS"] = n
    e["OPENBLAS_NUM_THREADS"] = n                # numpy inside kpex's Python
    e["OMP_WAIT_POLICY"] = "passive"             # idle OpenMP threads must not spin on shared cores
    # ngspice asks OpenMP for a team of its own size whatever OMP_NUM_THREADS
    # says: without a thread limit every run starts a second thread, and the
    # two hand each device load to each other through futexes (a two-tone of
    # the LNA's schematic: 120k context switches, 2.0 s; with the limit none,
    # 0.57 s, the same waveform bit for bit; measured here on one core)
    e["OMP_THREAD_LIMIT"] = n
    return e


THREADS_PER_RUN = 1
MAX_SLOTS = 4          # measured here: up to 4 concurrent ngspice runs scale on 8 cores


def threads() -> int:
    """Threads one tool run may use (ngspice's OpenMP, KLayout DRC's
    `threads`, Verilator's build): one; the machine's cores are shared out
    as slots, one run each.  kpex's count is a condition of the extraction
    (orla/conditions.yaml extraction.threads), checked there to be within
    this."""
    return THREADS_PER_RUN


def cores() -> int:
    """Cores this process may run on (its affinity mask, e.g. `taskset`)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def slots() -> int:
    """Machine-wide cap on concurrent simulator and sign-off processes: one
    per core, at most MAX_SLOTS."""
    return max(1, min(cores(), MAX_SLOTS))


def jobs() -> int:
    """Worker threads of a Python pool of tool runs: as many as there are
    slots (the slots, not the pool, cap the processes)."""
    return slots()


def slot_dir() -> Path:
    """The folder of the slot lock files: one per user on the machine
    ($ORLA_SLOT_DIR overrides it, for a test that needs a cap of its own)."""
    d = Path(os.environ.get("ORLA_SLOT_DIR") or Path(tempfile.gettempdir()) / f"orla-slots-{os.getuid()}")
    d.mkdir(parents=True, exist_ok=True)
    return d


POLL_S = 0.005         # how often the waiting run looks for a free slot (not a limit)


@contextlib.contextmanager
def slot(n: int | None = None):
    """Hold one of the machine's `slots()` while the body runs.  A slot is an
    exclusive flock on `slot_dir()/slot<k>`; the kernel drops it when the
    holder's file is closed or its process dies, so no slot is ever leaked.
    Waits without limit until one is free.

    Fair between processes: a run that finds no free slot waits inside a
    turnstile (a blocking flock on `slot_dir()/turnstile`), and every run
    passes the turnstile before it takes a slot.  A pool that frees a slot
    and at once wants another therefore queues behind the run already
    waiting (the background sign-off behind pytest's pools, or the other
    way round) instead of taking the slot back before the waiter looks."""
    n = n or slots()
    d = slot_dir()
    with open(d / "turnstile", "a") as turn:
        fcntl.flock(turn, fcntl.LOCK_EX)
        held = None
        while held is None:
            for k in range(n):
                f = open(d / f"slot{k}", "a")
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    f.close()
                    continue
                held = (k, f)
                break
            else:
                time.sleep(POLL_S)
        fcntl.flock(turn, fcntl.LOCK_UN)
    k, f = held
    try:
        yield k
    finally:
        fcntl.flock(f, fcntl.LOCK_UN)
        f.close()


def run_tool(cmd: list, cwd, log: Path | None = None, merge_stderr: bool = False) -> subprocess.CompletedProcess:
    """Run one simulator or sign-off process: `tool_env()`, inside
    a machine-wide slot, no wall-clock limit.  stdout and stderr are captured
    (merged into stdout with merge_stderr); `log` gets them too."""
    with slot():
        p = subprocess.run([str(c) for c in cmd], cwd=cwd, env=tool_env(), text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT if merge_stderr else subprocess.PIPE)
    if log is not None:
        Path(log).write_text(p.stdout + (p.stderr or ""))
    return p


def run_record(command: str) -> dict:
    """What names a run in a document: the command (paths inside the
    repository made relative to it), the repository's commit (with
    "+changes" when the tracked files differ from it), the cores this
    process may use and the date (UTC)."""
    import datetime
    root = Path(__file__).resolve().parents[1]
    command = command.replace(f"{root}{os.sep}", "").replace(str(root), ".")
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True).stdout.strip()
    except OSError:
        commit, dirty = "unknown", ""
    return {"command": command, "commit": commit + ("+changes" if dirty else ""), "cores": cores(),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")}
