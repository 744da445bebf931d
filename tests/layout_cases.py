"""Synthetic layouts and netlists for tests/test_gates_layout.py, and the rule
values read from the kit's own DRC/LVS deck files ($PDK_ROOT at run time).

Every cell is drawn with klayout.db (the repo venv's PyPI klayout package)
and the kit's SG13_dev PCells; coordinates are in um on a 1 nm database unit.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from orla.env import kit
from orla.pcells import klayout_db

# layers (GDS layer, datatype) of IHP SG13G2
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, METAL1_TXT, METAL1_SLIT = (8, 0), (8, 25), (8, 24)
TM1, TM1_PIN, TM1_TXT = (126, 0), (126, 2), (126, 25)
IND_PIN, IND_TXT = (27, 2), (27, 25)


class Cell:
    """One top cell in a fresh sg13g2 layout."""

    def __init__(self, name: str = "top"):
        self.db = klayout_db()
        self.ly = self.db.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.name = name
        self.top = self.ly.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.ly.layer(*layer)).insert(
            self.db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, s, x, y):
        self.top.shapes(self.ly.layer(*layer)).insert(self.db.DText(s, self.db.DTrans(self.db.DVector(x, y))))

    def pcell(self, name, params, x=0.0, y=0.0):
        c = self.ly.create_cell(name, "SG13_dev", params)
        self.top.insert(self.db.DCellInstArray(c.cell_index(), self.db.DTrans(self.db.DVector(x, y))))
        return c

    def write(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(path))
        return path


# ============================================================ deck values
def drc_dir() -> Path:
    return kit() / "libs.tech" / "klayout" / "tech" / "drc"


def lvs_dir() -> Path:
    return kit() / "libs.tech" / "klayout" / "tech" / "lvs"


def drc_rule_value(key: str, deck: Path) -> float:
    """Value of `drc_rules['<key>']` as the DRC deck gets it.

    `ihp-sg13g2.drc` (get_drc_values) merges the tech JSON
    (`python/sg13g2_pycell_lib/sg13g2_tech_mod.json`) with
    `rule_decks/sg13g2_tech_default.json` by `tech.merge(default)`, so the
    default file's value wins when both hold the key.  Asserts the rule file
    `deck` really reads that key."""
    text = Path(deck).read_text()
    assert f"drc_rules['{key}']" in text, f"{deck.name} no longer reads drc_rules['{key}']"
    default = json.loads((drc_dir() / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    if key in default:
        return float(default[key])
    tech = json.loads((kit() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
                      .read_text())["drc_rules"]
    return float(tech[key])


def m1_space_rule() -> tuple[str, float]:
    """('M1.b', minimum Metal1 space) from beol/5_16_metal1.drc: the rule is
    `metal1_drw.space(drc_rules['M1_b'].um)` output as 'M1.b'."""
    deck = drc_dir() / "rule_decks" / "beol" / "5_16_metal1.drc"
    text = deck.read_text()
    assert re.search(r"m1_b_value\s*=\s*drc_rules\['M1_b'\]", text), "M1.b no longer reads M1_b"
    assert re.search(r"metal1_drw\.space\(m1_b_value\.um", text), "M1.b is no longer a Metal1 space check"
    assert "output('M1.b'" in text
    return "M1.b", drc_rule_value("M1_b", deck)


def metal_rules() -> dict:
    """Spacing and width rules of Metal1, Metal2 and TopMetal1 as the DRC
    deck applies them, {rule: um}, each asserted to be the plain
    `<layer>.space(value)` / `.width(value)` check of its rule file:
    M1.b/M1.a (beol/5_16_metal1.drc), M2.b/M2.a (beol/5_17_metaln.drc, the
    Metal(n) loop from Metal2), TM1.b/TM1.a (beol/5_22_topmetal1.drc)."""
    beol = drc_dir() / "rule_decks" / "beol"
    out = {}
    m1 = (beol / "5_16_metal1.drc").read_text()
    mn = (beol / "5_17_metaln.drc").read_text()
    tm1 = (beol / "5_22_topmetal1.drc").read_text()
    assert re.search(r"m1_a_value\s*=\s*drc_rules\['M1_a'\]", m1) and "metal1_drw.width(m1_a_value.um" in m1
    assert "mets_lay = [metal2_drw" in mn and "metal_start_index = 2" in mn
    assert re.search(r"mn_b_l = met_lay\.space\(mn_b_value\.um", mn) and "mn_b_value = drc_rules['Mn_b']" in mn
    assert re.search(r"mn_a_l = met_lay\.width\(mn_a_value\.um", mn) and "mn_a_value = drc_rules['Mn_a']" in mn
    assert "tm1_b_l = topmetal1_drw.space(tm1_b_value.um" in tm1 and "tm1_b_value = drc_rules['TM1_b']" in tm1
    assert "tm1_a_l = topmetal1_drw.width(tm1_a_value.um" in tm1 and "tm1_a_value = drc_rules['TM1_a']" in tm1
    out["M1.b"] = m1_space_rule()[1]
    out["M1.a"] = drc_rule_value("M1_a", beol / "5_16_metal1.drc")
    out["M2.b"] = drc_rule_value("Mn_b", beol / "5_17_metaln.drc")
    out["M2.a"] = drc_rule_value("Mn_a", beol / "5_17_metaln.drc")
    out["TM1.b"] = drc_rule_value("TM1_b", beol / "5_22_topmetal1.drc")
    out["TM1.a"] = drc_rule_value("TM1_a", beol / "5_22_topmetal1.drc")
    return out


def slit_density_rule() -> dict:
    """Slt.i (density.drc): every Metal plate that survives
    `met.sized(-Slt_i_w/2).sized(Slt_i_w/2)` (i.e. is wider than Slt_i_w in
    both directions) and holds Metal:slit shapes must have a slit/plate area
    ratio of at least Slt_i (antenna_check with ratio 1/Slt_i).  Rule name for
    Metal1: 'Slt.i_M1'."""
    deck = drc_dir() / "rule_decks" / "density.drc"
    text = deck.read_text()
    assert "slt_i_l1 = met.sized(-slt_i_w_sz).sized(slt_i_w_sz)" in text, "Slt.i plate selection changed"
    assert "slt_i_w_sz = 0.5 * slt_i_w.um" in text
    assert 'output("Slt.i_#{met_abbrev}"' in text
    return {"rule": "Slt.i_M1", "plate_um": drc_rule_value("Slt_i_w", deck),
            "min_density": drc_rule_value("Slt_i", deck)}


def slit_width_rules() -> dict:
    """Slit rules of sg13g2_maximal.drc (main run) a slit shape must obey:
    Slt.a.M1 minimum Metal1:slit width and Slt.f.M1 Metal1 enclosure of it."""
    text = (drc_dir() / "rule_decks" / "sg13g2_maximal.drc").read_text()
    a = re.search(r'Metal1_slit_not_pad\.ext_width\(([\d.]+)\.um\)\s*\nend\.\(\)\.output\("Slt\.a\.M1"', text)
    f = re.search(r'Metal1_slit_not_pad\.ext_enclosed\(Metal1, ([\d.]+)\.um\)\s*\nend\.\(\)\.output\("Slt\.f\.M1"',
                  text)
    assert a and f, "Slt.a.M1 / Slt.f.M1 not found in sg13g2_maximal.drc"
    return {"min_width_um": float(a.group(1)), "enclosure_um": float(f.group(1))}


def slit_required_rule() -> dict:
    """Slt.c.M1 (sg13g2_maximal.drc, main run, counted under `slit` by
    run_drc): Metal1 not covered by Metal1:slit that survives sizing by
    -a then -b um is flagged: 'Max. Metal1 width without requiring a slit
    = 2(a+b)'."""
    text = (drc_dir() / "rule_decks" / "sg13g2_maximal.drc").read_text()
    m = re.search(r"m1mitSlots = sltc_M1\.ext_not\(Metal1_slit\)\s*\n\s*m1_L1 = m1mitSlots\.sized\(-([\d.]+)\.um, "
                  r"acute_limit\)\s*\n\s*m1_L2 = m1_L1\.sized\(-([\d.]+)\.um, acute_limit\)\s*\n\s*m1_L2\.sized\("
                  r"([\d.]+)\.um, acute_limit\)\s*\nend\.\(\)\.output\(\"Slt\.c\.M1\", \"Max\. Metal1 width without "
                  r"requiring a slit = ([\d.]+)\"\)", text)
    assert m, "Slt.c.M1 not found in the expected form in sg13g2_maximal.drc"
    a, b, c, stated = map(float, m.groups())
    assert a + b == c, "Slt.c.M1 sizing no longer symmetric"
    assert abs(2 * (a + b) - stated) < 1e-9, "Slt.c.M1 sizing disagrees with its message"
    return {"rule": "Slt.c.M1", "max_width_um": 2 * (a + b)}


def lvs_inductor_tolerance() -> dict:
    """{parameter: (absolute, relative)} of the `inductor` device class:
    GeneralNTerminalExtractor('inductor', 2) (rule_decks/ind_extraction.lvs)
    registers DeviceCustomInd for names starting with 'ind'
    (custom_extractor.lvs), whose equal_parameters hold the tolerances
    (custom_devices.lvs)."""
    ext = (lvs_dir() / "rule_decks" / "ind_extraction.lvs").read_text()
    assert "GeneralNTerminalExtractor.new('inductor', 2)" in ext, "inductor2 extraction changed"
    cx = (lvs_dir() / "rule_decks" / "custom_extractor.lvs").read_text()
    assert re.search(r"name\.downcase\.start_with\?\('ind'\)\s*\n\s*@reg_dev = DeviceCustomInd\.new", cx), \
        "the inductor class is no longer DeviceCustomInd"
    tol = lvs_tolerances().get("DeviceCustomInd", {})
    assert {"w", "s", "d"} <= set(tol), f"DeviceCustomInd tolerances changed: {tol}"
    return tol


def lvs_tolerances() -> dict:
    """Every parameter tolerance the LVS deck sets, per device class:
    {class name: {parameter: (absolute, relative)}} from the
    `RBA::EqualDeviceParameters::new(parameter_id('p'), abs, rel)` lines of
    all *.lvs files (comments stripped).  A `tolerance(...)` call of the LVS
    script language would set one too: its presence is returned under the
    key 'tolerance()'."""
    out: dict = {}
    for f in sorted(lvs_dir().rglob("*.lvs")):
        cls = None
        for line in f.read_text().splitlines():
            code = line.split("#", 1)[0]
            m = re.match(r"\s*class\s+(\w+)", code)
            if m:
                cls = m.group(1)
            for p, a, r in re.findall(r"EqualDeviceParameters::new\(parameter_id\('(\w+)'\),\s*([\d.eE+-]+),"
                                      r"\s*([\d.eE+-]+)\)", code):
                out.setdefault(cls, {})[p] = (float(a), float(r))
            if re.search(r"(^|[^\w.])tolerance\s*\(", code):
                out.setdefault("tolerance()", {})[f.name] = code.strip()
    return out


def lvs_nmos_extractor() -> str:
    """The extractor the LVS deck uses for sg13_lv_nmos (rule_decks/mos_extraction.lvs)."""
    text = (lvs_dir() / "rule_decks" / "mos_extraction.lvs").read_text()
    m = re.search(r"extract_devices\((\w+)\('sg13_lv_nmos'\)", text)
    assert m, "sg13_lv_nmos extraction not found in mos_extraction.lvs"
    return m.group(1)


def drc_grid_um() -> float:
    """Manufacturing grid of the DRC deck's off-grid checks
    (rule_decks/geometry/3_1_offgrid.drc: `GRID = 5.nm`)."""
    text = (drc_dir() / "rule_decks" / "geometry" / "3_1_offgrid.drc").read_text()
    m = re.search(r"^\s*GRID\s*=\s*([\d.]+)\.nm", text, re.M)
    assert m, "GRID not found in 3_1_offgrid.drc"
    return float(m.group(1)) * 1e-3


def extracted_inductors(cir: Path) -> list[dict]:
    """The inductor devices of an LVS run's *_extracted.cir:
    [{'w': um, 's': um, 'd': um, 'nr_r': n}, ...]."""
    out = []
    for line in Path(cir).read_text().splitlines():
        tok = line.split()
        if len(tok) > 4 and tok[4].lower() == "inductor":
            par = dict(t.split("=", 1) for t in tok[5:] if "=" in t)
            num = lambda v: float(v[:-1]) if v.endswith("u") else float(v) * 1e6
            out.append({"w": num(par["w"]), "s": num(par["s"]), "d": num(par["d"]), "nr_r": float(par["nr_r"])})
    return out


def ind_match_bounds(d_layout: float, rel: float, absolute: float = 0.0) -> tuple[float, float]:
    """Schematic d that still matches the layout's d under KLayout's
    EqualDeviceParameters rule: |d_sch - d_lay| <= absolute + rel * (|d_sch| + |d_lay|) / 2
    (db::compare_parameters uses the mean of both values)."""
    lo = (d_layout * (1 - rel / 2) - absolute) / (1 + rel / 2)
    hi = (d_layout * (1 + rel / 2) + absolute) / (1 - rel / 2)
    return lo, hi


# ============================================================ DRC cells
def drc_cell(path: Path, m1_space: float, dens_plate: float, plain_plate: float, slit_w: float) -> Path:
    """Cell 'top' with three independent Metal1 structures, each at or past
    one rule, tens of um apart (no wide-metal spacing rule sees two of them):

    * two 0.50 x 0.50 um Metal1 squares `m1_space` apart (M1.b); each is
      legal by itself (M1.a width 0.16, M1.d area 0.09) and their parallel
      run (0.5 um) is below M1.e's 1 um, so only M1.b applies;
    * a square Metal1 plate `dens_plate` wide with one centred
      `slit_w` x `slit_w` Metal1:slit square (8/24) (Slt.i: slit density
      0.6 %, far below 6 %, so the plate size alone decides);
    * a square Metal1 plate `plain_plate` wide with no slit (Slt.c.M1)."""
    c = Cell("top")
    c.box(METAL1, 0.0, 0.0, 0.5, 0.5)
    c.box(METAL1, 0.5 + m1_space, 0.0, 1.0 + m1_space, 0.5)
    x0 = 20.0
    c.box(METAL1, x0, 0.0, x0 + dens_plate, dens_plate)
    cx, cy = x0 + dens_plate / 2, dens_plate / 2
    c.box(METAL1_SLIT, cx - slit_w / 2, cy - slit_w / 2, cx + slit_w / 2, cy + slit_w / 2)
    x1 = x0 + dens_plate + 20.0
    c.box(METAL1, x1, 0.0, x1 + plain_plate, plain_plate)
    return c.write(path)


# ============================================================ guard-ring cell
def guard_ring_cell(path: Path, gap_um: float = 0.0, net: str = "VSS", w_um: float = 2.0,
                    ng: int = 2, psd_gap_um: float = 0.0, open_side: bool = False, psd: bool = True,
                    contacts: bool = True, metal1: bool = True) -> Path:
    """Cell 'top': an nmos PCell (the M1 that guard_ring looks for, W and ng
    given) inside a closed p+ substrate ring drawn as lna/layout.py's
    guard_ring does (Activ + pSD + Cont + Metal1, 0.6 um wide, inner edge
    1.0 um from the device), its Metal1 labelled `net` (8/25).

    One layer of the ring broken at a time (every other layer closed):
    gap_um > 0 cuts the ring's Activ once, in the middle of the right side,
    `gap_um` wide; psd_gap_um > 0 cuts its pSD there the same way;
    open_side leaves the right side's Activ out; psd=False draws no pSD,
    contacts=False no Cont, metal1=False no Metal1 (the label stays).  The
    p+ ring (Activ and pSD) is then one open polygon, or none, or a closed
    one on no labelled net."""
    c = Cell("top")
    dev = c.pcell("nmos", {"w": f"{w_um}u", "l": "0.13u", "ng": str(ng)})
    bb = dev.dbbox()
    x1, y1, x2, y2 = bb.left - 1.0, bb.bottom - 1.0, bb.right + 1.0, bb.top + 1.0
    w = 0.6
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w), (x1 - w, y1, x1, y2)]
    ym = round((y1 + y2) / 2 / 0.005) * 0.005          # on the 5 nm grid
    if gap_um > 0:                       # right side in two pieces, gap from ym up
        sides += [(x2, y1, x2 + w, ym), (x2, ym + gap_um, x2 + w, y2)]
    elif not open_side:
        sides.append((x2, y1, x2 + w, y2))
    for s in sides:
        c.box(ACTIV, *s)
    # Metal1 and contacts: the closed ring in every case (only the diffusion is cut)
    if metal1:
        for s in ((x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w), (x1 - w, y1, x1, y2),
                  (x2, y1, x2 + w, y2)):
            c.box(METAL1, *s)
    if contacts:
        for (cx, cy) in ((x1 - w / 2, ym), ((x1 + x2) / 2, y1 - w / 2), ((x1 + x2) / 2, y2 + w / 2)):
            c.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    if psd:
        c.box(PSD, x1 - w - 0.1, y1 - w - 0.1, x2 + w + 0.1, y1 + 0.1)
        c.box(PSD, x1 - w - 0.1, y2 - 0.1, x2 + w + 0.1, y2 + w + 0.1)
        c.box(PSD, x1 - w - 0.1, y1 - w - 0.1, x1 + 0.1, y2 + w + 0.1)
        if psd_gap_um > 0:               # right side in two pieces, gap from ym up
            c.box(PSD, x2 - 0.1, y1 - w - 0.1, x2 + w + 0.1, ym)
            c.box(PSD, x2 - 0.1, ym + psd_gap_um, x2 + w + 0.1, y2 + w + 0.1)
        else:
            c.box(PSD, x2 - 0.1, y1 - w - 0.1, x2 + w + 0.1, y2 + w + 0.1)
    c.text(METAL1_TXT, net, x1 - w / 2, y1 - w / 2)
    return c.write(path)


def ptap_gap_um(gds: Path, cell: str = "top") -> tuple[int, float | None]:
    """(holes, gap): the number of holes of the p+ (Activ and pSD) shapes
    drawn in `cell` itself and the smallest space between them (um, None if
    no space below 1 um), read back from the GDS."""
    db = klayout_db()
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    ptap = (db.Region(top.shapes(ly.layer(*ACTIV))) & db.Region(top.shapes(ly.layer(*PSD)))).merged()
    holes = sum(p.holes() for p in ptap.each())
    pairs = ptap.space_check(int(round(1.0 / ly.dbu)))
    gap = min((ep.distance() for ep in pairs.each()), default=None)
    return holes, (gap * ly.dbu if gap is not None else None)
