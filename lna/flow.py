"""The LNA main job: characterise -> fit -> size -> first cut -> report.
Prints a timing table; any SetupError/SimulationError stops with a clear
message and exit code 2 (nothing is copied into lna/ then)."""
from __future__ import annotations

import argparse
import shutil
import sys
import time
from pathlib import Path

from orla import conditions, env
from orla.ngspice import SimulationError

HERE = Path(__file__).parent


BUILD = Path("build/lna")


def _ok(rc, what):
    if rc:
        raise env.SetupError(f"{what} failed (exit {rc})")


def stages(n_mc: int | None):
    from lna import benches, characterise, check, datasheet, environment, fit, schematic, signoff_flow, sizing, first_cut
    import json

    def sch():
        schematic.write(json.loads((BUILD / "sizes.json").read_text()), BUILD / "xschem" / "lna.sch")

    def sign_off():
        rc = signoff_flow.main(["--sizes", str(BUILD / "sizes.json"), "--sch", str(BUILD / "xschem/lna.sch"),
                                "--out", str(BUILD / "signoff"), "--compare-rc"])
        if rc == 2:
            raise env.SetupError("sign-off: a tool did not produce its result")
        return rc

    def post_worst():
        """The extracted view at each row's worst condition of the schematic
        view (the benches above): every row re-checked there."""
        res = json.loads((BUILD / "benches/results.json").read_text())
        r = signoff_flow.post_worst(json.loads((BUILD / "sizes.json").read_text()), BUILD / "signoff",
                                    res["worst"], BUILD / "post_worst")
        print("post-layout at each row's worst condition:", "PASS" if r["check"]["pass"] else "FAIL")
        return 0 if r["check"]["pass"] else 1

    def chip_environment():
        """The chip environment (orla/conditions.yaml environment) on the
        schematic view and on the extracted view with wiring inductance:
        stability over the environment's ranges, the spec rows at its
        nominal point (lna/environment.py).  Not stable somewhere: exit 1,
        every such point a listed miss.  The sizes are this run's (the
        schematic view's R_dmp and C_dmp meet the supply bondwire here), not
        the committed ones, which the run replaces only when it publishes."""
        rc = environment.main(["--sizes", str(BUILD / "sizes.json"), "--signoff", str(BUILD / "signoff"),
                               "--out", str(BUILD / "environment")])
        if rc == 2:
            raise env.SetupError("chip environment: a bench did not produce its figure")
        return rc

    def spec_check():
        rc = check.main(["--results", str(BUILD / "benches/results.json"),
                         "--area", str(BUILD / "signoff/area.json"), "--out", str(BUILD / "check.json")])
        if rc == 2:
            raise env.SetupError("specification check: a bench did not produce its figure")
        return rc

    def bench_runs():
        return _ok(benches.main(["--sizes", str(BUILD / "sizes.json"), "--sch", str(BUILD / "xschem/lna.sch"),
                                 "--job", "main", "--out", str(BUILD / "benches")] +
                                (["--mc", str(n_mc)] if n_mc is not None else [])), "benches")

    def benches_and_sign_off():
        """The schematic view's benches and the sign-off need only the sizes
        and the schematic: side by side, the sign-off's single-threaded
        extractions use the slots the benches leave (orla/env.py caps both)."""
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(2) as ex:
            fb, fs = ex.submit(bench_runs), ex.submit(sign_off)
            fb.result()
            return fs.result()

    return [("characterise", lambda: characterise.main([])),
            ("fit", lambda: fit.main([])),
            ("size", lambda: sizing.main([])),
            ("first cut", lambda: first_cut.main([])),
            ("schematic", sch),
            ("benches + sign-off", benches_and_sign_off),
            ("post-layout at the worst conditions", post_worst),
            ("chip environment", chip_environment),
            ("spec check", spec_check),
            ("datasheet", lambda: datasheet.write(BUILD / "benches/results.json", BUILD / "sizes.json",
                                                  BUILD / "signoff/area.json", BUILD / "datasheet",
                                                  BUILD / "signoff", BUILD / "post_worst/post_worst.json",
                                                  BUILD / "environment/environment_results.json"))]


def publish(build=BUILD):
    """Copy the reports, small views and figures next to the block."""
    fig = HERE / "figures"
    fig.mkdir(exist_ok=True)
    ds = build / "datasheet"
    shutil.copy(ds / "datasheet.md", HERE / "datasheet.md")
    shutil.copy(ds / "datasheet_results.json", HERE / "datasheet_results.json")
    for p in (ds / "figures").glob("*.png"):
        shutil.copy(p, fig / p.name)
    (HERE / "s2p").mkdir(exist_ok=True)
    for c in conditions.named_spec_corners():
        shutil.copy(build / "benches/s2p" / f"lna_{c}.s2p", HERE / "s2p" / f"lna_{c}.s2p")
        shutil.copy(build / "signoff/s2p" / f"lna_post_{c}.s2p", HERE / "s2p" / f"lna_post_{c}.s2p")
    shutil.copy(build / "xschem/lna.sch", HERE / "xschem/lna.sch")
    shutil.copy(build / "signoff/layout.png", fig / "layout.png")
    shutil.copy(build / "first_cut.md", HERE / "milestone1_report.md")
    shutil.copy(build / "first_cut.json", HERE / "milestone1_results.json")
    shutil.copy(build / "sizes.json", HERE / "sizes.json")
    for f in ("environment.md", "environment_results.json"):
        shutil.copy(build / "environment" / f, HERE / f)
    for f in ("environment_mu.png", "environment_mu_f.png"):
        shutil.copy(build / "environment" / f, fig / f)
    shutil.copy(build / "char" / "pucel_fit.png", fig / "pucel_fit.png")
    shutil.copy(build / "first_cut_sparams.png", fig / "first_cut_sparams.png")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-publish", action="store_true", help="leave lna/ untouched")
    ap.add_argument("--mc", type=int, default=None,
                    help="Monte Carlo samples at tt (default: orla/conditions.yaml, main job)")
    ap.add_argument("--until", default=None, help="stop after this stage (e.g. 'first cut')")
    ap.add_argument("--from", dest="start", default=None,
                    help="start at this stage; the earlier stages' results must be in build/lna already")
    a = ap.parse_args(argv)
    times = []
    spec_rc = 0
    try:
        env.require("ngspice", "klayout", "xschem")
        st = stages(a.mc)
        names = [n for n, _ in st]
        for opt in (a.start, a.until):
            if opt is not None and opt not in names:
                raise env.SetupError(f"no stage '{opt}' (stages: {', '.join(names)})")
        if a.start:
            st = st[names.index(a.start):]
        for name, fn in st:
            t0 = time.time()
            rc = fn()
            if name in ("spec check", "benches + sign-off", "post-layout at the worst conditions",
                        "chip environment"):
                spec_rc = spec_rc or rc
            times.append((name, time.time() - t0))
            if name == a.until:
                break
    except (env.SetupError, SimulationError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if not a.no_publish and a.until is None:          # publish only what a run to the end wrote
        publish()
    print("\n| stage | seconds |\n|---|---|")
    for n, t in times:
        print(f"| {n} | {t:.1f} |")
    if spec_rc:
        print("the design misses its specification (see the check above)", file=sys.stderr)
    return 1 if spec_rc else 0


if __name__ == "__main__":
    sys.exit(main())
