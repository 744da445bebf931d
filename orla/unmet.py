"""The UNMET list (the file `UNMET` at the repository root, YAML) and the items of the
brief it is held against (orla/brief.yaml).

    python -m orla.unmet          print the list ("UNMET: none" when empty)

`required()` enumerates every item CI must exercise or the list must hold:
every row of every block's spec file at each view the row names, every
attenuator setting at each view, every Monte Carlo run, every planted fault
the brief names and every sign-off step of every block."""
from __future__ import annotations

import sys
from pathlib import Path

import yaml

from orla.env import SetupError

ROOT = Path(__file__).resolve().parents[1]
UNMET_PATH = ROOT / "UNMET"
BRIEF_PATH = Path(__file__).with_name("brief.yaml")
FIELDS = ("id", "block", "what", "why", "closes")


def load(path=UNMET_PATH) -> list[dict]:
    """The entries; a malformed file is a SetupError naming the entry."""
    try:
        doc = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SetupError(f"{path}: cannot read ({e})") from e
    if not isinstance(doc, dict) or "unmet" not in doc:
        raise SetupError(f"{path}: no 'unmet' list")
    entries = doc["unmet"] or []
    if not isinstance(entries, list):
        raise SetupError(f"{path}: 'unmet' must be a list")
    seen = set()
    for i, e in enumerate(entries):
        if not isinstance(e, dict):
            raise SetupError(f"{path}: entry {i} is not a mapping")
        for f in FIELDS:
            if not str(e.get(f, "")).strip():
                raise SetupError(f"{path}: entry {i} ({e.get('id', '?')}) lacks '{f}'")
        if e["id"] in seen:
            raise SetupError(f"{path}: '{e['id']}' is listed twice")
        seen.add(e["id"])
    return entries


def brief(path=BRIEF_PATH) -> dict:
    return yaml.safe_load(Path(path).read_text())


def required(root=ROOT) -> set[str]:
    """Every item of the brief that CI exercises or UNMET lists."""
    from orla import spec as spec_mod
    b = brief()
    items = set()
    for block, rel in b["specs"].items():
        path = Path(root) / rel
        doc = yaml.safe_load(path.read_text())
        rows = {**spec_mod.load(path, "rows")}
        if doc.get("checks"):
            rows.update(spec_mod.load(path, "checks"))
        for name, lim in rows.items():
            for view in lim.views():
                if view not in b["views"]:
                    raise SetupError(f"{path}: row '{name}' names view '{view}', not one of {b['views']}")
                items.add(f"spec:{block}:{name}:{view}")
        for k, _ in enumerate(doc.get("settings_db") or []):
            for view in b["views"]:
                items.add(f"setting:{block}:{k}:{view}")
    for block, views in b["monte_carlo"].items():
        items |= {f"mc:{block}:{v}" for v in views}
    items |= {f"fault:{f}" for f in b["faults"]}
    items |= {f"signoff:{blk}:{s}" for blk in b["blocks"] for s in b["signoff_steps"]}
    return items


def text(entries: list[dict]) -> str:
    if not entries:
        return "UNMET: none"
    out = [f"UNMET: {len(entries)} item(s) not met or not built (file UNMET at the repository root)"]
    for e in entries:
        out.append(f"  - {e['id']} [{e['block']}]: {e['what']}")
        out.append(f"      why: {e['why']}")
        out.append(f"      closes: {e['closes']}")
    return "\n".join(out)


def main(argv=None) -> int:
    try:
        print(text(load()))
    except SetupError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
