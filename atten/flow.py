"""The attenuator main job: size -> schematic -> chain benches (the whole
condition space of orla/conditions.yaml, Monte Carlo at tt and at each row's
worst condition, IIP3 per setting, the noise-cascade check) -> co-simulated bench (register + chain, one transient)
-> datasheet -> publish into atten/.  Everything is generated under
build/atten/; publish copies datasheet.md, its figures, sizes.json and the
xschem schematic next to the block.  A SetupError/SimulationError stops with
exit code 2 and nothing is published; a spec or co-sim failure gives exit 1
(published all the same, the datasheet says FAIL).

Run: python -m atten.flow [--mc N] [--no-publish]"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

from orla import env
from orla.ngspice import SimulationError
from orla.signoff import SignoffError

HERE = Path(__file__).parent
ROOT = HERE.parent
BUILD = ROOT / "build" / "atten"


def stages(n_mc: int, build: Path = BUILD):
    from atten import bench, cosim_bench, datasheet, schematic, signoff, sizing
    sizes, sch = build / "sizes.json", build / "xschem" / "atten.sch"
    state = {}

    def size():
        if sizing.main(["--out", str(sizes)]):
            raise env.SetupError("sizing failed")

    def sch_():
        schematic.write(json.loads(sizes.read_text()), sch)

    def benches():
        r = bench.run(build / "bench", sch=sch, job="main", n_mc=n_mc, iip3=True)
        print(bench.table(r))
        state["spec"] = r["check"]["pass"]
        state["noise_cascade"] = bool((r.get("noise_cascade") or {}).get("pass"))

    def cosim():
        r = cosim_bench.run(build / "cosim" / "bench", sch=sch)
        print(cosim_bench.table(r))
        state["cosim"] = r["pass"]

    def layout_signoff():
        r = signoff.run(json.loads(sizes.read_text()), sch, build / "signoff_run")
        print(signoff.summary(r))
        state["signoff"] = r["pass"]

    def sheet():
        datasheet.write(build / "bench" / "results.json", build / "cosim" / "bench" / "results.json",
                        sizes, build / "datasheet", signoff_dir=build / "signoff_run")

    return [("size", size), ("schematic", sch_), ("chain benches", benches), ("co-sim bench", cosim),
            ("layout sign-off", layout_signoff), ("datasheet", sheet)], state


def publish(build: Path = BUILD):
    """Copy the datasheet, its figures, the sizes and the schematic into atten/."""
    ds = build / "datasheet"
    fig = HERE / "figures"
    fig.mkdir(exist_ok=True)
    shutil.copy(ds / "datasheet.md", HERE / "datasheet.md")
    shutil.copy(ds / "datasheet_results.json", HERE / "datasheet_results.json")
    for p in (ds / "figures").glob("*.png"):
        shutil.copy(p, fig / p.name)
    shutil.copy(build / "sizes.json", HERE / "sizes.json")
    (HERE / "xschem").mkdir(exist_ok=True)
    shutil.copy(build / "xschem" / "atten.sch", HERE / "xschem" / "atten.sch")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-publish", action="store_true", help="leave atten/ untouched")
    ap.add_argument("--mc", type=int, default=None,
                    help="Monte Carlo samples at tt (default: orla/conditions.yaml, main job)")
    a = ap.parse_args(argv)
    times = []
    try:
        env.require("ngspice", "xschem", "verilator")
        st, state = stages(a.mc)
        for name, fn in st:
            t0 = time.time()
            fn()
            times.append((name, time.time() - t0))
    except (env.SetupError, SimulationError, ValueError, OSError, SignoffError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if not a.no_publish:
        publish()
    print("\n| stage | seconds |\n|---|---|")
    for n, t in times:
        print(f"| {n} | {t:.1f} |")
    ok = state.get("spec") and state.get("noise_cascade") and state.get("cosim") and state.get("signoff")
    if not ok:
        print(f"FAIL: spec {'PASS' if state.get('spec') else 'FAIL'}, "
              f"noise cascade {'PASS' if state.get('noise_cascade') else 'FAIL'}, "
              f"co-sim {'PASS' if state.get('cosim') else 'FAIL'}, "
              f"layout sign-off {'PASS' if state.get('signoff') else 'FAIL'}", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
