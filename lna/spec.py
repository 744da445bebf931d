"""Load and validate lna/spec.yaml through the one checker (orla/spec.py); a
malformed spec stops with a clear error."""
from __future__ import annotations

from pathlib import Path

from orla import spec as spec_mod

SPEC_PATH = Path(__file__).with_name("spec.yaml")
REQUIRED_ROWS = ("s11", "gain", "nf", "s12", "iip3", "supply_current", "area")
REQUIRED_CHECKS = ("rollett_k_min", "delta_max", "vds_margin")


def load_spec(path=SPEC_PATH) -> dict:
    """The specification rows as {name: orla.spec.Limit}."""
    return spec_mod.load(path, "rows", REQUIRED_ROWS, block_fields=("conditions",))


def load_checks(path=SPEC_PATH) -> dict:
    """The spec file's extra `checks` (limits every result must meet)."""
    return spec_mod.load(path, "checks", REQUIRED_CHECKS)
