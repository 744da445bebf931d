"""Pucel noise-coefficient fit, as in Chiu & Lu (reference paper, eq. 1):

    R_opt = sqrt( (R_g+R_s)^2 + ((R_g+R_s) g_m + K_r) / (K_g w^2 C_gs^2) )

Rearranged:  y = [R_opt^2 - (R_g+R_s)^2] w^2 C_gs^2  =  x / K_g + K_r / K_g,
with x = (R_g+R_s) g_m.  So K_g = 1/slope and K_r = intercept * K_g."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass
class PucelFit:
    k_g: float
    k_r: float
    slope: float
    intercept: float
    r2: float
    n: int

    def as_dict(self):
        return {"K_g": self.k_g, "K_r": self.k_r, "slope": self.slope,
                "intercept": self.intercept, "r2": self.r2, "n_points": self.n}


def xy(r_par_ohm, gm_s, cgs_f, ropt_ohm, f_hz):
    """The paper's plot axes from per-point device data."""
    w = 2 * np.pi * np.asarray(f_hz, float)
    r = np.asarray(r_par_ohm, float)
    x = r * np.asarray(gm_s, float)
    y = (np.asarray(ropt_ohm, float) ** 2 - r ** 2) * w ** 2 * np.asarray(cgs_f, float) ** 2
    return x, y


def fit(x, y) -> PucelFit:
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 3:
        raise ValueError("Pucel fit needs at least 3 points")
    slope, intercept = np.polyfit(x, y, 1)
    if slope <= 0:
        raise ValueError(f"Pucel fit slope {slope:.3g} <= 0: K_g would be negative; data unusable")
    resid = y - (slope * x + intercept)
    r2 = 1 - np.sum(resid ** 2) / np.sum((y - y.mean()) ** 2)
    k_g = 1.0 / slope
    return PucelFit(k_g=k_g, k_r=intercept * k_g, slope=slope, intercept=intercept, r2=r2, n=x.size)


def ropt(k_g, k_r, r_par_ohm, gm_s, cgs_f, f_hz):
    """Equation (1)."""
    w = 2 * np.pi * f_hz
    r = np.asarray(r_par_ohm, float)
    return np.sqrt(r ** 2 + (r * np.asarray(gm_s) + k_r) / (k_g * w ** 2 * np.asarray(cgs_f) ** 2))
