"""The LNA main job: characterise -> fit -> size -> first cut -> report.
Prints a timing table; any SetupError/SimulationError stops with a clear
message and exit code 2 (nothing is copied into lna/ then)."""
from __future__ import annotations

import argparse
import shutil
import sys
import time
from pathlib import Path

from orla import env
from orla.ngspice import SimulationError

HERE = Path(__file__).parent


def stages(short: bool):
    from lna import characterise, fit, sizing, first_cut
    return [("characterise", lambda: characterise.main(["--short"] if short else [])),
            ("fit", lambda: fit.main([])),
            ("size", lambda: sizing.main([])),
            ("first cut", lambda: first_cut.main([]))]


def publish(build=Path("build/lna")):
    """Copy the milestone report and its figures next to the block."""
    fig = HERE / "figures"
    fig.mkdir(exist_ok=True)
    shutil.copy(build / "first_cut.md", HERE / "milestone1_report.md")
    shutil.copy(build / "first_cut.json", HERE / "milestone1_results.json")
    shutil.copy(build / "char" / "pucel_fit.png", fig / "pucel_fit.png")
    shutil.copy(build / "first_cut_sparams.png", fig / "first_cut_sparams.png")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-publish", action="store_true", help="leave lna/ untouched")
    a = ap.parse_args(argv)
    times = []
    try:
        env.require("ngspice", "klayout", "xschem")
        for name, fn in stages(False):
            t0 = time.time()
            fn()
            times.append((name, time.time() - t0))
    except (env.SetupError, SimulationError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if not a.no_publish:
        publish()
    print("\n| stage | seconds |\n|---|---|")
    for n, t in times:
        print(f"| {n} | {t:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
