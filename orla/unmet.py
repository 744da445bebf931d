"""The UNMET list (the file `UNMET` at the repository root, YAML) and the items of the
requirements it is held against (orla/requirements.yaml).

    python -m orla.unmet          print the list ("UNMET: none" when empty)

`required()` enumerates every item CI must exercise or the list must hold:
every row of every block's spec file at each view the row names, every
attenuator setting at each view, every Monte Carlo run, every planted fault
the requirements name and every sign-off step of every block."""
from __future__ import annotations

import sys
from pathlib import Path

import yaml

from orla.env import SetupError

ROOT = Path(__file__).resolve().parents[1]
UNMET_PATH = ROOT / "UNMET"
REQUIREMENTS_PATH = Path(__file__).with_name("requirements.yaml")
FIELDS = ("id", "block", "what", "why", "closes")
# ids of items the requirements imply beyond what required() enumerates: a figure,
# a block, a condition (space) or a check, named after the prefix
FREE_PREFIXES = ("figure:", "block:", "condition:", "check:")
REQUIREMENTS_KEYS = ("specs", "views", "monte_carlo", "blocks", "signoff_steps", "faults")


def _yaml(path, what: str):
    """A YAML file's content; a missing or unparsable file is a SetupError
    naming `what` and the file."""
    try:
        return yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SetupError(f"{what} {path}: cannot read ({e})") from e


def load(path=UNMET_PATH, items=None) -> list[dict]:
    """The entries.  A malformed file is a SetupError naming the file and the
    entry: not YAML, no 'unmet' list, an entry that is not a mapping or
    lacks one of FIELDS (missing, empty or null), an id listed twice, or an
    id that is neither an item of the requirements (`items`, default required())
    nor one of FREE_PREFIXES followed by a name."""
    doc = _yaml(path, "UNMET list")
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
            v = e.get(f)
            if v is None or isinstance(v, (dict, list, bool)) or not str(v).strip():
                raise SetupError(f"{path}: entry {i} ({e.get('id', '?')}) lacks '{f}'")
        if not isinstance(e["id"], str):
            raise SetupError(f"{path}: entry {i} id {e['id']!r} is not a name")
        if e["id"] in seen:
            raise SetupError(f"{path}: '{e['id']}' is listed twice")
        seen.add(e["id"])
    known = required() if items is None else set(items)
    for i, e in enumerate(entries):
        free = any(e["id"].startswith(x) and len(e["id"]) > len(x) for x in FREE_PREFIXES)
        if e["id"] not in known and not free:
            raise SetupError(f"{path}: entry {i} id '{e['id']}' is neither an item of the requirements "
                             f"(orla/requirements.yaml) nor a {'/'.join(FREE_PREFIXES)} id")
    return entries


def requirements(path=REQUIREMENTS_PATH) -> dict:
    """orla/requirements.yaml; a missing or unparsable file, or one without a key
    of REQUIREMENTS_KEYS, is a SetupError naming it."""
    b = _yaml(path, "requirements")
    if not isinstance(b, dict):
        raise SetupError(f"requirements {path}: not a mapping")
    for k in REQUIREMENTS_KEYS:
        if not b.get(k):
            raise SetupError(f"requirements {path}: no '{k}'")
    return b


def required(root=ROOT, requirements_path=REQUIREMENTS_PATH) -> set[str]:
    """Every item of the requirements that CI exercises or UNMET lists.  A missing
    requirements or spec file (or one that cannot be read) is a SetupError naming
    it."""
    from orla import spec as spec_mod
    b = requirements(requirements_path)
    items = set()
    for block, rel in b["specs"].items():
        path = Path(root) / rel
        doc = _yaml(path, f"spec file of {block}")
        if not isinstance(doc, dict):
            raise SetupError(f"spec file of {block} {path}: not a mapping")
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


def coverage(items, covered, listed) -> dict:
    """The coverage rule of the required items: every item of `items` is
    exercised by a test (`covered`, {item: [test ids]} or a set) or listed
    in UNMET (`listed`, ids), never both, and a test covers only items of
    the requirements.  Returns {"neither": [...], "both": [...], "unknown": [...]}
    (sorted ids; all empty when the rule holds)."""
    items, covered, listed = set(items), set(covered), set(listed)
    return {"neither": sorted(items - covered - listed), "both": sorted(listed & covered),
            "unknown": sorted(covered - items)}


def text(entries: list[dict]) -> str:
    """The printed list ("UNMET: none" when empty); an entry without one of
    FIELDS is a SetupError naming it."""
    if not entries:
        return "UNMET: none"
    out = [f"UNMET: {len(entries)} item(s) not met or not built (file UNMET at the repository root)"]
    for i, e in enumerate(entries):
        lack = [f for f in FIELDS if not isinstance(e, dict) or e.get(f) is None or not str(e.get(f)).strip()]
        if lack:
            name = e.get("id", "?") if isinstance(e, dict) else repr(e)
            raise SetupError(f"UNMET entry {i} ({name}) lacks {lack}")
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
