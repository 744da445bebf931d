"""kpex 2.5D with two shortcuts in its RC mode's capacitance distribution:
kpex's netlist, in a tenth of the time.

Runs under klayout-pex's own Python (build/kpex_venv, orla/signoff.py
setup_kpex_venv) in place of its `kpex` entry point, with kpex's command
line:

    <kpex venv>/bin/python orla/kpex_fast.py extract --pdk ihp-sg13g2 ... --mode RC ...

Where kpex 0.6.12's RC mode spends its time (LNA core, profiled here): it
distributes every capacitance over the nodes of the resistor networks
(`ExtractionResults.summarize`, pure Python), and does so three times over
the same results, for its netlist CSV, for the netlist expansion and for
the RC netlist check (kpex_cli.py run_kpex_2_5d_engine).  Inside one
distribution, 96 % of the time is `Area.clipped_to_cell`: the part of an
area nearest to one node site, found by clipping the area's contours with
the bisector half-plane of every other candidate site, one after the other
(Sutherland-Hodgman, kpex's `clip`); an area under a wide net has
thousands of candidate sites, so this is quadratic: 1.0e8 clips on the LNA
core.

The two shortcuts:
  1. One distribution per run: the three calls read the same finished
     results and none of their readers changes the summary, so the first
     call's summary is handed to the other two (exact: the same objects).
  2. In `clipped_to_cell`, the other sites are taken nearest first, and the
     clipping stops at the first site more than twice the contour's reach
     (its farthest point from the site) away: that bisector, and every
     later one, lies beyond the contour and cuts nothing.  Each contour is
     clipped on its own by kpex's `clip`, as in kpex's loop.  The part is
     the same region; in floating point its corners come from clips in
     another order, so its area may differ from kpex's in the last bits.
     kpex writes six significant digits: on the LNA core and on CI's test
     cell the netlists are identical.
Nothing else of kpex changes.  The main job extracts the LNA with plain
`kpex` too and requires the two netlists to be identical but for kpex's
date line (lna/signoff_flow.py); tests/test_signoff_tools.py does the same
on a small cell in CI, and fails a planted copy of this file.

Imports nothing of the project: klayout-pex's Python has only its own
packages (numpy among them, through matplotlib)."""
import sys

import numpy as np
from klayout_pex.rcx25 import capacitance_distributor as _cd
from klayout_pex.rcx25 import extraction_results as _er

# --------------------------------------------------------------- 1. one summary per run
_summarize = _er.ExtractionResults.summarize
_summaries = {}      # id(results) -> (results, summary): the results kept alive, so the id stays theirs


def summarize_once(self):
    hit = _summaries.get(id(self))
    if hit is None:
        hit = _summaries[id(self)] = (self, _summarize(self))
    return hit[1]


# --------------------------------------------------------------- 2. the nearest sites first
_sites_xy = {}       # id(sites) -> (sites, origin, xs, ys): the candidates' coordinates, once per area


def _xy(sites, origin):
    hit = _sites_xy.get(id(sites))
    if hit is None or hit[0] is not sites or hit[1] != (origin.x, origin.y):
        if len(_sites_xy) > 64:
            _sites_xy.clear()
        hit = (sites, (origin.x, origin.y),
               np.array([s.x - origin.x for s in sites], dtype=np.float64),
               np.array([s.y - origin.y for s in sites], dtype=np.float64))
        _sites_xy[id(sites)] = hit
    return hit[2], hit[3]


def _reach2(contour, sx, sy):
    """Squared distance from the site to the farthest point of the contour."""
    return max((x - sx) * (x - sx) + (y - sy) * (y - sy) for x, y in contour)


def clipped_to_cell(self, sites, index, origin):
    """kpex's Area.clipped_to_cell (capacitance_distributor.py): the part of
    the area nearer to sites[index] than to every other site, each contour
    clipped by kpex's `clip` with the bisector half-plane of the other
    sites, nearest site first, until the next site is more than twice the
    contour's reach away (its bisector, and every later one, then lies
    beyond the contour and cuts nothing)."""
    ox, oy = _xy(sites, origin)
    sx, sy = sites[index].x - origin.x, sites[index].y - origin.y
    d2 = (ox - sx) * (ox - sx) + (oy - sy) * (oy - sy)
    order = np.argsort(d2, kind="stable")
    kept = []
    for contour, sign in self.contours:
        cur = contour
        reach2 = _reach2(cur, sx, sy)
        for j in order:
            if j == index:
                continue
            if d2[j] > 4.0 * reach2:
                break
            o = sites[j]
            ojx, ojy = o.x - origin.x, o.y - origin.y
            # kpex: |x - s|^2 <= |x - o|^2  <=>  (o - s).x <= (|o|^2 - |s|^2) / 2
            nx, ny, c = ojx - sx, ojy - sy, (ojx * ojx + ojy * ojy - sx * sx - sy * sy) / 2.0
            cut = _cd.clip(cur, nx, ny, c)
            if len(cut) < 3:
                cur = None
                break
            if cut != cur:
                cur = cut
                reach2 = _reach2(cur, sx, sy)
        if cur is not None:
            kept.append((cur, sign))
    return _cd.Area(kept)


_er.ExtractionResults.summarize = summarize_once
_cd.Area.clipped_to_cell = clipped_to_cell

if __name__ == "__main__":
    from klayout_pex.__main__ import main
    sys.argv[0] = "kpex"
    sys.exit(main())
