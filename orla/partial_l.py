"""Partial inductance of straight conductor segments: the Greenhouse method.

H. M. Greenhouse, "Design of planar rectangular microelectronic inductors",
IEEE Trans. Parts, Hybrids and Packaging 10(2), 1974: the inductance of a
conductor path is the sum of the self-inductances of its straight segments
and of the mutual inductances of every pair of segments, positive where the
currents run the same way and negative where they run opposite.  The terms
(F. W. Grover, "Inductance Calculations", 1946, and A. E. Ruehli, "Inductance
calculations in a complex integrated circuit environment", IBM J. Res. Dev.
16(5), 1972):

  * self-inductance of a straight bar of length l and rectangular section
    w x t (Grover; Greenhouse eq. 4):
        L = mu0 l / (2 pi) [ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)]
  * mutual inductance of two parallel filaments at distance rho, each along
    the common axis from p to q (Grover's offset parallel filaments, written
    with G(z) = z asinh(z / rho) - sqrt(z^2 + rho^2), G'' = 1/sqrt(z^2+rho^2)):
        M = mu0 / (4 pi) [G(q2 - p1) - G(q2 - q1) - G(p2 - p1) + G(p2 - q1)]
    with rho the geometric mean distance (GMD) of the two bars' sections
    where they are close (Greenhouse's correction), the centre distance where
    they are far apart;
  * two filaments at an angle (the octagon's 45 and 135 degree pairs, the
    crossings): Neumann's integral M = mu0 / (4 pi) u1.u2 int int dl1 dl2 / r,
    the inner integral in closed form (the potential of a straight segment:
    ln((r_b + t_b) / (r_a + t_a))), the outer one by Gauss-Legendre;
    perpendicular pairs have none.

Lengths in metres, inductances in henries.  Segments are given as arrays
start a (n, 3), end b (n, 3), section width w (n,) and thickness t (n,); the
section's width lies in the plane z = const, perpendicular to the segment.
"""
from __future__ import annotations

import math

import numpy as np

MU0 = 4e-7 * math.pi
K_M = MU0 / (4 * math.pi)            # 1e-7 H/m
PARALLEL_COS = 1 - 1e-9              # |u1.u2| above this: parallel
PERP_COS = 1e-9                      # |u1.u2| below this: perpendicular (no mutual)
GMD_NEAR = 4.0                       # exact GMD where rho < GMD_NEAR x the larger section size
GAUSS_N = 16                         # Gauss-Legendre points along a filament (inclined pairs)
GMD_GAUSS_N = 6                      # points per side of a section (exact GMD)


def bar_self_h(l_m, w_m, t_m):
    """Self partial inductance of a straight rectangular bar (Grover)."""
    l, wt = np.asarray(l_m, float), np.asarray(w_m, float) + np.asarray(t_m, float)
    return MU0 * l / (2 * math.pi) * (np.log(2 * l / wt) + 0.50049 + wt / (3 * l))


def _g(z, rho):
    return z * np.arcsinh(z / rho) - np.sqrt(z * z + rho * rho)


def _g0(z):
    """G(z) as rho -> 0 less its ln(rho) term (which cancels in the sum of
    two filaments on one line that do not overlap)."""
    a = np.abs(z)
    return np.where(a > 0, a * np.log(2 * np.where(a > 0, a, 1.0)) - a, 0.0)


def parallel_filaments_h(p1, q1, p2, q2, rho):
    """Mutual inductance of two parallel filaments at distance rho, each
    spanning [p, q] along the common axis (same direction of current).  On
    one line (rho = 0) they must not overlap: the limit of the same sum."""
    p1, q1, p2, q2, rho = np.broadcast_arrays(*(np.asarray(v, float) for v in (p1, q1, p2, q2, rho)))
    on_line = rho <= 0
    if np.any(on_line & (np.minimum(q1, q2) - np.maximum(p1, p2) > 1e-15)):
        raise ValueError("two filaments on one line overlap")
    r = np.where(on_line, 1.0, rho)
    far = K_M * (_g(q2 - p1, r) - _g(q2 - q1, r) - _g(p2 - p1, r) + _g(p2 - q1, r))
    line = K_M * (_g0(q2 - p1) - _g0(q2 - q1) - _g0(p2 - p1) + _g0(p2 - q1))
    return np.where(on_line, line, far)


def gmd_rect(dy, dz, w1, t1, w2, t2, n: int = GMD_GAUSS_N):
    """Geometric mean distance of two rectangular sections w1 x t1 and
    w2 x t2 whose centres are dy (across the width) and dz (height) apart:
    exp of the mean of ln r over both sections, by Gauss-Legendre (each
    section n x n points).  Arrays broadcast."""
    x, wx = np.polynomial.legendre.leggauss(n)
    x, wx = x / 2, wx / 2                                # on [-1/2, 1/2], weights sum to 1
    dy, dz, w1, t1, w2, t2 = (np.asarray(v, float)[..., None, None, None, None] for v in (dy, dz, w1, t1, w2, t2))
    y1 = x[:, None, None, None] * w1
    z1 = x[None, :, None, None] * t1
    y2 = x[None, None, :, None] * w2
    z2 = x[None, None, None, :] * t2
    r2 = (dy + y2 - y1) ** 2 + (dz + z2 - z1) ** 2
    wts = wx[:, None, None, None] * wx[None, :, None, None] * wx[None, None, :, None] * wx[None, None, None, :]
    lnr = 0.5 * np.log(np.maximum(r2, 1e-36))
    return np.exp(np.sum(lnr * wts, axis=(-4, -3, -2, -1)))


def gmd_unique(dy, dz, w1, t1, w2, t2):
    """gmd_rect on the distinct configurations only (sections and offsets
    equal to 0.1 nm share one evaluation; a path's strips repeat a few)."""
    key = np.round(np.stack([np.abs(dy), np.abs(dz), w1, t1, w2, t2], axis=1) * 1e10).astype(np.int64)
    uniq, inv = np.unique(key, axis=0, return_inverse=True)
    u = uniq.astype(float) * 1e-10
    return gmd_rect(u[:, 0], u[:, 1], u[:, 2], u[:, 3], u[:, 4], u[:, 5])[inv.ravel()]


def _segment_potential(x, a, b, u):
    """int_a^b ds / |x - y(s)| along the straight segment a -> b (unit u),
    for points x (..., 3): ln((r_b + t_b) / (r_a + t_a)), t = (y - x).u,
    written without cancellation where t < 0."""
    def plus(p):
        d = p - x
        r = np.linalg.norm(d, axis=-1)
        t = np.sum(d * u, axis=-1)
        rho2 = np.maximum(r * r - t * t, 0.0)
        return np.where(t >= 0, r + t, rho2 / np.maximum(r - t, 1e-300))
    return np.log(np.maximum(plus(b), 1e-300) / np.maximum(plus(a), 1e-300))


def inclined_h(a1, b1, a2, b2, n: int = GAUSS_N):
    """Mutual inductance of two straight filaments at any angle (Neumann):
    arrays (m, 3) of starts and ends; returns (m,)."""
    a1, b1, a2, b2 = (np.atleast_2d(np.asarray(v, float)) for v in (a1, b1, a2, b2))
    l1 = np.linalg.norm(b1 - a1, axis=-1)
    l2 = np.linalg.norm(b2 - a2, axis=-1)
    u1 = (b1 - a1) / l1[:, None]
    u2 = (b2 - a2) / l2[:, None]
    x, wx = np.polynomial.legendre.leggauss(n)
    s = (x + 1) / 2                                       # on [0, 1]
    pts = a1[:, None, :] + s[None, :, None] * (b1 - a1)[:, None, :]
    pot = _segment_potential(pts, a2[:, None, :], b2[:, None, :], u2[:, None, :])
    integral = np.sum(pot * (wx / 2)[None, :], axis=1) * l1
    return K_M * np.sum(u1 * u2, axis=-1) * integral


def pair_mutual_h(a, b, w, t, i, j, exact_gmd: bool = True) -> np.ndarray:
    """Mutual partial inductance of the segment pairs (i[k], j[k]), i != j,
    the sign following the segments' directions a -> b (henries)."""
    i, j = np.asarray(i, int), np.asarray(j, int)
    d = b - a
    l = np.linalg.norm(d, axis=1)
    u = d / l[:, None]
    out = np.zeros(len(i))
    cos = np.sum(u[i] * u[j], axis=1)
    par = np.abs(cos) > PARALLEL_COS
    inc = (~par) & (np.abs(cos) > PERP_COS)
    if np.any(par):
        ii, jj = i[par], j[par]
        ui = u[ii]
        p1 = np.sum(a[ii] * ui, axis=1)
        q1 = np.sum(b[ii] * ui, axis=1)
        pa, pb = np.sum(a[jj] * ui, axis=1), np.sum(b[jj] * ui, axis=1)
        off = a[jj] - a[ii]
        perp = off - np.sum(off * ui, axis=1)[:, None] * ui
        dz = perp[:, 2]
        dy = np.hypot(perp[:, 0], perp[:, 1])           # across the widths (in the plane)
        rho = np.hypot(dy, dz)
        size = np.maximum.reduce([w[ii], t[ii], w[jj], t[jj]])
        near = rho < GMD_NEAR * size
        if exact_gmd and np.any(near):
            rho = rho.copy()
            rho[near] = gmd_unique(dy[near], dz[near], w[ii][near], t[ii][near], w[jj][near], t[jj][near])
        if np.any(rho <= 0):
            raise ValueError("two coincident filaments without a section")
        out[par] = np.sign(cos[par]) * parallel_filaments_h(p1, q1, np.minimum(pa, pb), np.maximum(pa, pb), rho)
    if np.any(inc):
        out[inc] = inclined_h(a[i[inc]], b[i[inc]], a[j[inc]], b[j[inc]])
    return out


def mutual_matrix(a, b, w, t, exact_gmd: bool = True) -> np.ndarray:
    """Partial inductance matrix of n segments (n x n, henries): bar
    self-inductance on the diagonal, Grover/Neumann mutual terms off it, the
    sign following the segments' directions a -> b."""
    a, b = np.asarray(a, float), np.asarray(b, float)
    w, t = np.asarray(w, float), np.asarray(t, float)
    n = len(a)
    l = np.linalg.norm(b - a, axis=1)
    if np.any(l <= 0):
        raise ValueError("a segment of zero length")
    m = np.zeros((n, n))
    m[np.diag_indices(n)] = bar_self_h(l, w, t)
    iu, ju = np.triu_indices(n, 1)
    m[iu, ju] = pair_mutual_h(a, b, w, t, iu, ju, exact_gmd)
    m[ju, iu] = m[iu, ju]
    return m


def segment_distance(a1, b1, a2, b2) -> np.ndarray:
    """Least distance between the 3-D segments a1b1 and a2b2 (arrays (m, 3))."""
    d1, d2, r = b1 - a1, b2 - a2, a1 - a2
    aa, ee = np.sum(d1 * d1, axis=1), np.sum(d2 * d2, axis=1)
    ff, cc, bb = np.sum(d2 * r, axis=1), np.sum(d1 * r, axis=1), np.sum(d1 * d2, axis=1)
    den = aa * ee - bb * bb
    s = np.where(den > 1e-30 * aa * ee, np.clip((bb * ff - cc * ee) / np.where(den > 0, den, 1), 0, 1), 0.0)
    tt = (bb * s + ff) / ee
    s = np.where(tt < 0, np.clip(-cc / aa, 0, 1), np.where(tt > 1, np.clip((bb - cc) / aa, 0, 1), s))
    tt = np.clip(tt, 0, 1)
    return np.linalg.norm(a1 + d1 * s[:, None] - (a2 + d2 * tt[:, None]), axis=1)


def path_inductance_h(a, b, w, t) -> float:
    """Greenhouse sum: every term of the partial inductance matrix."""
    return float(np.sum(mutual_matrix(a, b, w, t)))


def mutual_between_h(a1, b1, a2, b2) -> float:
    """Mutual inductance of two paths (filaments along their segments,
    currents a -> b in each): the sum over every pair of segments."""
    a1, b1, a2, b2 = (np.asarray(v, float) for v in (a1, b1, a2, b2))
    n1, n2 = len(a1), len(a2)
    ii, jj = np.meshgrid(np.arange(n1), np.arange(n2), indexing="ij")
    ii, jj = ii.ravel(), jj.ravel()
    u1 = (b1 - a1) / np.linalg.norm(b1 - a1, axis=1)[:, None]
    u2 = (b2 - a2) / np.linalg.norm(b2 - a2, axis=1)[:, None]
    cos = np.sum(u1[ii] * u2[jj], axis=1)
    tot = 0.0
    par = np.abs(cos) > PARALLEL_COS
    inc = (~par) & (np.abs(cos) > PERP_COS)
    i, j = ii[par], jj[par]
    if len(i):
        ui = u1[i]
        p1, q1 = np.sum(a1[i] * ui, axis=1), np.sum(b1[i] * ui, axis=1)
        pa, pb = np.sum(a2[j] * ui, axis=1), np.sum(b2[j] * ui, axis=1)
        off = a2[j] - a1[i]
        rho = np.linalg.norm(off - np.sum(off * ui, axis=1)[:, None] * ui, axis=1)
        rho = np.where(rho < 1e-12, 0.0, rho)              # on one line (1 pm)
        tot += float(np.sum(np.sign(cos[par]) * parallel_filaments_h(p1, q1, np.minimum(pa, pb),
                                                                      np.maximum(pa, pb), rho)))
    i, j = ii[inc], jj[inc]
    if len(i):
        tot += float(np.sum(inclined_h(a1[i], b1[i], a2[j], b2[j])))
    return tot
