"""Load and validate lna/spec.yaml; a malformed spec stops with a clear error."""
from __future__ import annotations

from pathlib import Path

import yaml

from orla.env import SetupError

SPEC_PATH = Path(__file__).with_name("spec.yaml")
REQUIRED_ROWS = ("s11", "gain", "nf", "s12", "iip3", "supply_current", "area")


def load_spec(path=SPEC_PATH) -> dict:
    try:
        doc = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SetupError(f"spec {path}: cannot read ({e})") from e
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), dict):
        raise SetupError(f"spec {path}: no 'rows' mapping")
    rows = doc["rows"]
    for name in REQUIRED_ROWS:
        if name not in rows:
            raise SetupError(f"spec {path}: row '{name}' is missing")
    for name, r in rows.items():
        for k in ("unit", "kind", "brief", "limit"):
            if k not in r:
                raise SetupError(f"spec {path}: row '{name}' lacks '{k}'")
        if r["kind"] not in ("min", "max"):
            raise SetupError(f"spec {path}: row '{name}' kind must be min or max, not {r['kind']!r}")
        for k in ("brief", "limit"):
            if isinstance(r[k], bool) or not isinstance(r[k], (int, float)):
                raise SetupError(f"spec {path}: row '{name}' {k} must be a number, not {r[k]!r}")
        if r["limit"] != r["brief"] and not str(r.get("reason", "")).strip():
            raise SetupError(f"spec {path}: row '{name}' limit differs from the brief without a reason")
    return rows


def load_checks(path=SPEC_PATH) -> dict:
    """The spec file's extra `checks` (limits every result must meet)."""
    doc = yaml.safe_load(Path(path).read_text())
    checks = doc.get("checks") or {}
    for name, r in checks.items():
        if r.get("kind") not in ("min", "max") or isinstance(r.get("limit"), bool) \
                or not isinstance(r.get("limit"), (int, float)):
            raise SetupError(f"spec {path}: check '{name}' needs kind min/max and a numeric limit")
    return checks
