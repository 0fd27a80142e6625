"""Our line and ground rules: a small rule deck in klayout.db, run beside the kit's DRC (issue 8).

The kit's DRC knows widths and spaces; it does not know that a TopMetal2 strip is our coplanar line, that the line
model (lumnet/cpw.py) assumes a gap s and a ground strip g either side, via walls down to a slotted Metal1 plane,
and that LVS reads the line's length from its TopMetal2.res (134/29) marker. These rules hold the drawing to that
model, line by line, from the layout's sidecar (layout/stage.py, `lines`: name, W_um, L_um, points_um = the
centreline stubs included):

    LN.marker    one marker piece per line: the merged 134/29 polygons; each sidecar line has exactly one piece, each
                 piece belongs to one line, and the piece is the line's marker (inside the W + 1 um band along the
                 recorded centreline, the stubs left out, and covering it).
    LN.xsection  the drawn cross-section is the model's (CrossSection(w_um=W), s 8, g 12): the signal TopMetal2 covers
                 the W band, no TopMetal2 in the gap zone (the W + 2s band less the W band), the ground zone (the
                 W + 2s + 2g band less the W + 2s band) TopMetal2, all but its outer GROUND_LOSS_MAX_UM; along the
                 body, END_UM short of each end.
    LN.walls     both via walls at every level (TopVia2, TopVia1, Via4 .. Via1): no stretch of a wall with no via
                 longer than WALL_GAP_PITCHES of that level's pitch (layout/tline.py WallSpec); and the Metal1 plane
                 under the cross-section (its slots under the ground strips aside) with no opening larger than the
                 slot width (WallSpec.slot_um: the Slt.c.M1 openings where planes merge). Along the body, END_UM
                 short of each end, and WallSpec.end_margin_um + one pitch either side of a wall's bend corner.
    LN.length    the marker's length (area / width of each piece, the centreline of a Manhattan path) is the sidecar's
                 L_um and, when given, the L that LVS extracted, within LENGTH_TOL_UM; the signal drawn between the
                 two stubs (the recorded centreline less a stub at each end, TopMetal2 all along) is that long too.
    LN.nofill    nofill markers (<layer>/23 on Activ, GatPoly, Metal1..Metal5, TopMetal1, TopMetal2) cover the block's
                 bounding box: the kit's filler macros (sg13g2_filler_*.lym) then put no fill into or over the lines.

    res = linerules.check("build/stage/layout/stage.gds", "stage", sidecar, lvs_L_um={"Tla": 86.5, ...})
    res.clean, res.errors -> {"LN.walls": 2}, res.messages, res.summary()

    python -m lumnet.linerules build/stage/layout/stage.gds build/stage/layout/stage.json [--cell stage]
        exit 0 clean, 1 on a violation, 2 on bad input (one message)

The geometry runs in a Python with klayout.db (the kit's, kit.python_exe()); from any other Python check() runs
itself there and reads the result back.
"""
from __future__ import annotations

import argparse
import json
import math
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, kit

RULES = ("LN.marker", "LN.xsection", "LN.walls", "LN.length", "LN.nofill")

# Zones at the line ends where stubs and neighbours join, measured from each marker end into the body (um):
# a neighbour's signal may start at the marker end itself (a tee joins between two markers, layout/stage.py), and
# its own gap s clears our ground strips (and the walls under them) up to s into our body; the walls then keep
# WallSpec.end_margin_um (2.5 um) from where their strips stop. END_UM = s + end_margin = 8 + 2.5 um. A body
# shorter than 2 * END_UM is not checked by LN.xsection / LN.walls (said in Result.notes).
END_UM = 10.5
# A layout may declare a longer zone at one end (sidecar line `end_zones_um`: [start, end], null for END_UM; and
# `end_zone_why`) where a neighbour beside the junction reaches further into the line's footprint; the rules take
# it up to the cross-section's half-width (W/2 + s + g, beyond that it is no junction but a line without its
# cross-section: LN.xsection fails) and print it as a note.
# LN.xsection: the outer GROUND_LOSS_MAX_UM of each ground strip may be missing (a strip shared with a line beside
# ours is narrower, Te and Tla in the stage: 10.27 um). g 12 -> 10 um raises Z0 by 0.23 % (w = 6) / 0.28 % (w = 10)
# at 140 GHz (lumnet.cpw), less than LVS's own 1 % tolerance on W moves it (0.26 / 0.34 %).
GROUND_LOSS_MAX_UM = 2.0
# LN.walls: the longest stretch of a wall with no via, in pitches of that level (centre to centre). The wall is
# drawn at one pitch (WallSpec); one via missing leaves 2 pitches, two in a row 3: the wall's inductance to the
# plane starts to show, and a whole level missing can no longer hide behind one stray via.
WALL_GAP_PITCHES = 2.5
# LN.length: marker length against L_um and the LVS L. Two steps of the 5 nm drawing grid (a marker end each);
# 0.01 um of a 100 um line is 1e-4 of its phase.
LENGTH_TOL_UM = 0.01
NOFILL_DATATYPE = 23
NOFILL_LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
                 "TopMetal1": 126, "TopMetal2": 134}
WORKER_TIMEOUT_S = 600


class LineRulesError(ValueError):
    """Bad input: a missing or unreadable GDS or sidecar, no such cell, a sidecar without what the rules need."""


@dataclass
class Result:
    gds: str
    cell: str
    errors: dict = field(default_factory=dict)        # rule -> violations (rules with violations only)
    messages: list = field(default_factory=list)      # one per violation: rule, line, where (um), measured vs wanted
    notes: list = field(default_factory=list)         # what was not checked, and why
    lines: list = field(default_factory=list)         # line names checked
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return not self.errors

    @property
    def total(self) -> int:
        return sum(self.errors.values())

    def summary(self) -> str:
        if self.clean:
            return f"line rules clean ({len(self.lines)} lines, {len(RULES)} rules, {self.seconds:.1f} s)"
        return "line rule violations: " + ", ".join(f"{k}: {v}" for k, v in sorted(self.errors.items())) + \
            "; " + "; ".join(self.messages[:6])

    def as_dict(self) -> dict:
        return {"gds": self.gds, "cell": self.cell, "errors": self.errors, "messages": self.messages,
                "notes": self.notes, "lines": self.lines, "seconds": self.seconds}

    @classmethod
    def from_dict(cls, d: dict) -> "Result":
        return cls(**{k: d[k] for k in ("gds", "cell", "errors", "messages", "notes", "lines", "seconds")})

    def add(self, rule: str, msg: str) -> None:
        self.errors[rule] = self.errors.get(rule, 0) + 1
        self.messages.append(f"{rule}: {msg}")


# ============================================================================================ input
def read_sidecar(path: str | Path) -> dict:
    """The layout's JSON sidecar; LineRulesError naming the file (and line) when it is missing or not JSON."""
    path = Path(path)
    if not path.is_file():
        raise LineRulesError(f"{path}: sidecar not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise LineRulesError(f"{path}:{exc.lineno}:{exc.colno}: not valid JSON ({exc.msg})") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise LineRulesError(f"{path}: not readable ({exc})") from None


def _num(v, where: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise LineRulesError(f"{where}: {v!r} is not a number")
    return float(v)


def sidecar_lines(side: dict, where: str = "sidecar") -> list[dict]:
    """The sidecar's lines, checked for what the rules read: name, W_um, L_um, points_um (>= 2 (x, y) in um)."""
    if not isinstance(side, dict):
        raise LineRulesError(f"{where}: not a JSON object")
    lines = side.get("lines")
    if not isinstance(lines, list):
        raise LineRulesError(f"{where}: no 'lines' list")
    out, names = [], set()
    for i, ln in enumerate(lines):
        w = f"{where}: lines[{i}]"
        if not isinstance(ln, dict):
            raise LineRulesError(f"{w}: not an object")
        name = ln.get("name")
        if not isinstance(name, str) or not name:
            raise LineRulesError(f"{w}: no 'name'")
        w = f"{w} ({name})"
        if name in names:
            raise LineRulesError(f"{w}: line named twice")
        names.add(name)
        for k in ("W_um", "L_um"):
            if k not in ln:
                raise LineRulesError(f"{w}: no '{k}'")
        pts = ln.get("points_um")
        if not isinstance(pts, list) or len(pts) < 2:
            raise LineRulesError(f"{w}: 'points_um' needs at least 2 points")
        P = []
        for j, p in enumerate(pts):
            if not isinstance(p, (list, tuple)) or len(p) != 2:
                raise LineRulesError(f"{w}: points_um[{j}] {p!r} is not an (x, y) pair")
            P.append((_num(p[0], f"{w}: points_um[{j}]"), _num(p[1], f"{w}: points_um[{j}]")))
        for j in range(len(P) - 1):
            (x0, y0), (x1, y1) = P[j], P[j + 1]
            if (x0 != x1 and abs(y1 - y0) > 1e-9) or (abs(x1 - x0) < 1e-9 and abs(y1 - y0) < 1e-9):
                raise LineRulesError(f"{w}: points_um[{j}]->[{j + 1}] is not a horizontal or vertical run")
        stub = _num(ln.get("stub_um", _stub_default()), f"{w}: stub_um")
        zones = ln.get("end_zones_um")
        if zones is not None:
            if not isinstance(zones, (list, tuple)) or len(zones) != 2:
                raise LineRulesError(f"{w}: 'end_zones_um' {zones!r} is not [start, end] (um or null)")
            zones = [None if z is None else _num(z, f"{w}: end_zones_um") for z in zones]
        out.append({"name": name, "W": _num(ln["W_um"], f"{w}: W_um"), "L": _num(ln["L_um"], f"{w}: L_um"),
                    "points": P, "stub": stub, "end_zones": zones, "end_zone_why": ln.get("end_zone_why")})
    return out


def _stub_default() -> float:
    from .cpw import STUB_UM
    return STUB_UM


# ============================================================================================ check
def check(gds: str | Path, cell: str, sidecar: dict, lvs_L_um: dict | None = None) -> Result:
    """Run every rule on `cell` of `gds` (flattened) with the lines of the layout's `sidecar` (the dict).
    lvs_L_um: {line name: L in um that LVS extracted} (e.g. {n: LvsResult.layout_params(n)["L"]}), held against the
    marker too. LineRulesError on bad input; kit.NoKit when no Python with klayout.db is there."""
    gds = Path(gds)
    if not gds.is_file():
        raise LineRulesError(f"{gds}: GDS not found")
    sidecar_lines(sidecar)
    if lvs_L_um is not None:
        if not isinstance(lvs_L_um, dict):
            raise LineRulesError("lvs_L_um: not a {line name: L um} mapping")
        for k, v in lvs_L_um.items():
            _num(v, f"lvs_L_um[{k!r}]")
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        return _check_in_kit(gds, cell, sidecar, lvs_L_um)
    return _check_here(gds, cell, sidecar, lvs_L_um)


def _check_in_kit(gds: Path, cell: str, sidecar: dict, lvs_L_um: dict | None) -> Result:
    """check() in the kit's Python (it has klayout.db): the job on stdin, the result as one JSON line."""
    job = json.dumps({"gds": str(Path(gds).resolve()), "cell": cell, "sidecar": sidecar, "lvs_L_um": lvs_L_um})
    try:
        p = subprocess.run([kit.python_exe(), "-m", "lumnet.linerules", "--worker"], input=job, cwd=ROOT,
                           env=kit.env(), capture_output=True, text=True, timeout=WORKER_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"line rules on {gds}: did not finish in {WORKER_TIMEOUT_S} s") from None
    line = next((ln for ln in p.stdout.splitlines() if ln.startswith("LUMNET_LINERULES ")), None)
    if line is None:
        raise RuntimeError(f"line rules on {gds}: the worker in {kit.python_exe()} said nothing (exit "
                           f"{p.returncode}): {(p.stdout + p.stderr).strip()[-800:]}")
    d = json.loads(line[len("LUMNET_LINERULES "):])
    if "error" in d:
        raise LineRulesError(d["error"])
    return Result.from_dict(d)


def _check_here(gds: Path, cell: str, sidecar: dict, lvs_L_um: dict | None) -> Result:
    t0 = time.time()
    res = Result(gds=str(gds), cell=cell)
    lay = Layers(gds, cell)
    lines = [Line(ln, lay) for ln in sidecar_lines(sidecar)]
    res.lines = [ln.name for ln in lines]
    pieces = rule_marker(res, lay, lines)
    rule_xsection(res, lay, lines)
    rule_walls(res, lay, lines)
    rule_length(res, lay, lines, pieces, lvs_L_um)
    rule_nofill(res, lay)
    res.seconds = round(time.time() - t0, 2)
    return res


# ============================================================================================ geometry (klayout.db)
db = None          # klayout.db, imported by Layers (the module itself imports without it)
THIN_UM = 0.01     # width of the probe paths along a centreline or a wall (their area / THIN_UM is their length)


class Layers:
    """The cell flattened: one Region per layer the rules read."""

    def __init__(self, gds: Path, cell: str):
        global db
        import klayout.db as _db
        db = _db
        if str(ROOT) not in sys.path:
            sys.path.insert(0, str(ROOT))
        from layout.tline import LAYERS, MARKER_OVERHANG_UM, WallSpec
        from .cpw import CrossSection
        self.LAYERS, self.overhang, self.wall = LAYERS, MARKER_OVERHANG_UM, WallSpec()
        if abs(END_UM - (CrossSection().s_um + self.wall.end_margin_um)) > 1e-9:
            raise RuntimeError(f"linerules: END_UM {END_UM} is no longer s + WallSpec.end_margin_um "
                               f"({CrossSection().s_um} + {self.wall.end_margin_um}): restate it")
        self.ly = db.Layout()
        try:
            self.ly.read(str(gds))
        except RuntimeError as exc:
            raise LineRulesError(f"{gds}: not a readable GDS ({str(exc).splitlines()[0]})") from None
        if not self.ly.has_cell(cell):
            tops = sorted(self.ly.cell(i).name for i in self.ly.each_top_cell())
            raise LineRulesError(f"{gds}: no cell '{cell}' (top cells: {', '.join(tops) or 'none'})")
        self.top = self.ly.cell(cell)
        self.dbu = self.ly.dbu
        self._cache = {}

    def region(self, layer: int, datatype: int = 0, merged: bool = True) -> "db.Region":
        key = (layer, datatype, merged)
        if key not in self._cache:
            li = self.ly.find_layer(layer, datatype)
            r = db.Region()
            if li is not None:
                r.insert(self.top.begin_shapes_rec(li))
            self._cache[key] = r.merged() if merged else r
        return self._cache[key]

    def named(self, name: str, merged: bool = True) -> "db.Region":
        return self.region(*self.LAYERS[name], merged=merged)

    def block_box(self) -> "db.Box":
        """Bounding box of everything drawn in the cell except the nofill markers themselves."""
        bb = db.Box()
        for li in self.ly.layer_indexes():
            if self.ly.get_info(li).datatype != NOFILL_DATATYPE:
                bb += self.top.bbox_per_layer(li)
        return bb

    def path(self, pts, width: float) -> "db.Region":
        if len(pts) < 2:
            return db.Region()
        dp = db.DPath([db.DPoint(x, y) for x, y in pts], width)
        return db.Region(dp.to_itype(self.dbu).polygon())

    def box(self, cx: float, cy: float, h: float) -> "db.Region":
        return db.Region(db.DBox(cx - h, cy - h, cx + h, cy + h).to_itype(self.dbu))

    def where(self, b) -> str:
        b = b.bbox() if hasattr(b, "bbox") else b
        d = b.to_dtype(self.dbu)
        return f"({d.left:.2f}, {d.bottom:.2f})-({d.right:.2f}, {d.top:.2f}) um"

    def area(self, r) -> float:
        return r.area() * self.dbu * self.dbu

    def length(self, thin: "db.Region") -> float:
        """Length of a probe path (or a piece of one)."""
        return self.area(thin) / THIN_UM


def _dirs(pts):
    return [((x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0)) for (x0, y0), (x1, y1) in zip(pts, pts[1:])]


def _seglen(pts):
    return [abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(pts, pts[1:])]


def _nearest(pts, x: float, y: float):
    """(direction, point on the centreline) of the run of `pts` nearest to (x, y)."""
    best = None
    for (x0, y0), (x1, y1), d in zip(pts, pts[1:], _dirs(pts)):
        px = min(max(x, min(x0, x1)), max(x0, x1))
        py = min(max(y, min(y0, y1)), max(y0, y1))
        dist = math.hypot(x - px, y - py)
        if best is None or dist < best[0]:
            best = (dist, d, (px, py))
    return best[1], best[2]


class Line:
    """One sidecar line and the zones the rules look at, built along its recorded centreline (the stubs included;
    LN.marker holds the marker pieces against it)."""

    def __init__(self, ln: dict, lay: Layers):
        from layout.tline import _offset, _sub
        from .cpw import CrossSection
        self.name, self.W, self.L, self.pts, self.stub = ln["name"], ln["W"], ln["L"], ln["points"], ln["stub"]
        self.lay = lay
        self.xs = CrossSection(w_um=self.W)
        s, g, W = self.xs.s_um, self.xs.g_um, self.W
        self.s, self.g = s, g
        self.total = sum(_seglen(self.pts))
        self.body_len = self.total - 2 * self.stub
        if self.body_len <= 0:
            raise LineRulesError(f"sidecar line {self.name}: centreline {self.total} um is not longer than its two "
                                 f"stubs ({self.stub} um each)")
        body = _sub(self.pts, self.stub, self.total - self.stub)
        self.body = body
        self.thin = lay.path(body, THIN_UM)
        self.band = lay.path(body, W + 2 * lay.overhang)            # where the marker goes (layout/tline.py)
        tw = self.xs.total_width_um
        self.tw = tw
        half = W / 2 + s + g
        zones = list(ln.get("end_zones") or (None, None))
        self.zones, self.zone_notes, self.zone_errors = [], [], []
        for k, z in enumerate(zones):
            end = ("start", "end")[k]
            if z is None or z <= END_UM:
                self.zones.append(END_UM)
                continue
            if z > half:
                self.zone_errors.append(f"line {self.name}: {end} zone {z:g} um declared by the layout, longer than "
                                        f"the cross-section's half-width {half:g} um: taken as {half:g} um")
                z = half
            self.zones.append(z)
            self.zone_notes.append(f"line {self.name}: {end} zone {z:g} um (declared by the layout: "
                                   f"{ln.get('end_zone_why') or 'no reason given'}), {END_UM:g} um elsewhere")
        self.win_pts = _sub(self.pts, self.stub + self.zones[0], self.total - self.stub - self.zones[1])
        self.win = lay.path(self.win_pts, tw + 2.0) if self.win_pts else None
        self.sig = lay.path(self.pts, W)
        self.gap_zone = lay.path(self.pts, W + 2 * s) - self.sig
        self.gnd_zone = lay.path(self.pts, tw - 2 * GROUND_LOSS_MAX_UM) - lay.path(self.pts, W + 2 * s)
        wall = lay.wall
        a = W / 2 + s
        dirs = _dirs(self.pts)
        r_wall = a + wall.plane_overlap_um + wall.slot_um + (g - wall.plane_overlap_um - wall.slot_um) / 2
        self.walls = {}
        for side, label in ((+1, "left"), (-1, "right")):
            wpts = _offset(self.pts, dirs, side * r_wall)
            self.walls[label] = wpts
        slots = db.Region()
        for side in (+1, -1):
            slots += lay.path(_offset(self.pts, dirs, side * (a + wall.plane_overlap_um + wall.slot_um / 2)),
                              wall.slot_um)
        self.plane_zone = lay.path(self.pts, tw) - slots

    def across_along(self, box: "db.Box"):
        """(across extent, along extent, (dx, dy), centreline point) of a box, from the nearest run."""
        d = box.to_dtype(self.lay.dbu)
        (dx, dy), p = _nearest(self.pts, d.center().x, d.center().y)
        return (d.height(), d.width(), (dx, dy), p) if dx else (d.width(), d.height(), (dx, dy), p)

    def offsets(self, box: "db.Box"):
        """Distances of a box's near and far edge from the centreline, across the nearest run."""
        d = box.to_dtype(self.lay.dbu)
        (dx, dy), (px, py) = _nearest(self.pts, d.center().x, d.center().y)
        lo, hi = (d.bottom - py, d.top - py) if dx else (d.left - px, d.right - px)
        if lo >= 0:
            return lo, hi
        if hi <= 0:
            return -hi, -lo
        return 0.0, max(-lo, hi)


# ---------------------------------------------------------------------------------------------- the rules
def rule_marker(res: Result, lay: Layers, lines: list[Line]) -> dict:
    """LN.marker: each line has exactly one marker piece on its centreline (between the stubs), each piece belongs
    to exactly one line, lies in the line's marker band and covers its centreline from stub to stub. Returns
    {line name: [piece Regions]} for LN.length."""
    marker = lay.named("TopMetal2.res")
    pieces = [db.Region(p) for p in marker.each()]
    owners = {k: [] for k in range(len(pieces))}
    mine = {}
    for ln in lines:
        mine[ln.name] = [k for k, pc in enumerate(pieces) if not pc.interacting(ln.thin).is_empty()]
        for k in mine[ln.name]:
            owners[k].append(ln.name)
    for ln in lines:
        ks = mine[ln.name]
        gaps = ln.thin - marker
        if not ks:
            res.add("LN.marker", f"line {ln.name}: no TopMetal2.res marker on its centreline between the stubs "
                                 f"({lay.where(ln.thin)}): 0 pieces, wanted 1")
            continue
        if len(ks) > 1:
            g = ", ".join(f"{lay.length(db.Region(p)):.2f} um at {lay.where(p.bbox())}" for p in gaps.each())
            res.add("LN.marker", f"line {ln.name}: {len(ks)} marker pieces, wanted 1 (gaps: {g or 'none'})")
        elif not gaps.is_empty():
            res.add("LN.marker", f"line {ln.name}: marker misses {lay.length(gaps):.2f} um of the centreline between "
                                 f"the stubs at {lay.where(gaps)}, wanted 0")
        for k in ks:
            out = pieces[k] - ln.band
            if not out.is_empty() and len(owners[k]) == 1:
                res.add("LN.marker", f"line {ln.name}: marker reaches {lay.area(out):.2f} um2 outside its band (W + "
                                     f"{2 * lay.overhang:g} = {ln.W + 2 * lay.overhang:g} um wide, stub to stub) at "
                                     f"{lay.where(out)}, wanted 0")
    for k, names in owners.items():
        if not names:
            res.add("LN.marker", f"marker piece at {lay.where(pieces[k])} belongs to no line of the sidecar "
                                 f"(wanted one)")
        elif len(names) > 1:
            res.add("LN.marker", f"marker piece at {lay.where(pieces[k])} joins lines {', '.join(names)} "
                                 f"(wanted one line)")
    return {n: [pieces[k] for k in ks] for n, ks in mine.items()}


def rule_xsection(res: Result, lay: Layers, lines: list[Line]) -> None:
    """LN.xsection: signal W wide, gap s free of TopMetal2, ground strips g all TopMetal2, on the body."""
    tm2 = lay.named("TopMetal2")
    for ln in lines:
        res.notes += ln.zone_notes
        for m in ln.zone_errors:
            res.add("LN.xsection", m)
        if ln.win is None:
            res.notes.append(f"LN.xsection/LN.walls: line {ln.name} not checked: its body ({ln.body_len:g} um) is no "
                             f"longer than its two end zones ({sum(ln.zones):g} um)")
            continue
        for p in ((ln.sig & ln.win) - tm2).each():
            across, along, _, _ = ln.across_along(p.bbox())
            res.add("LN.xsection", f"line {ln.name}: signal TopMetal2 missing over {along:.2f} um at "
                                   f"{lay.where(p.bbox())}: drawn {max(ln.W - across, 0):.2f} um wide, wanted W = "
                                   f"{ln.W:g} um")
        for p in ((ln.gap_zone & ln.win) & tm2).each():
            near, far = ln.offsets(p.bbox())
            _, along, _, _ = ln.across_along(p.bbox())
            gap = max(near - ln.W / 2, 0.0)
            what = f"gap {gap:.2f} um" if gap > 0 else f"signal {2 * far:.2f} um wide"
            res.add("LN.xsection", f"line {ln.name}: TopMetal2 in the gap over {along:.2f} um at "
                                   f"{lay.where(p.bbox())}: {what}, wanted gap s = {ln.s:g} um (W = {ln.W:g} um)")
        for p in ((ln.gnd_zone & ln.win) - tm2).each():
            across, along, _, _ = ln.across_along(p.bbox())
            res.add("LN.xsection", f"line {ln.name}: ground strip not TopMetal2 over {along:.2f} x {across:.2f} um at "
                                   f"{lay.where(p.bbox())}: drawn g {max(ln.g - across, 0):.2f} um there, wanted "
                                   f"g = {ln.g:g} um TopMetal2 from the gap on (at least "
                                   f"{ln.g - GROUND_LOSS_MAX_UM:g})")


WALL_LEVELS = ("TopVia2", "TopVia1", "Via4", "Via3", "Via2", "Via1")


def _wall_level(wall, level: str):
    """(via size, pitch) of a wall level (layout/tline.py WallSpec)."""
    if level == "TopVia2":
        return wall.tv2_um, wall.tv2_pitch_um
    if level == "TopVia1":
        return wall.tv1_um, wall.tv1_pitch_um
    return wall.via_um, wall.via_pitch_um


def rule_walls(res: Result, lay: Layers, lines: list[Line]) -> None:
    """LN.walls: both walls stitched at every level, no via-free stretch longer than WALL_GAP_PITCHES pitches
    (ends and bend corners aside); the Metal1 plane under the cross-section, its slots aside."""
    wall = lay.wall
    m1 = lay.named("Metal1")
    for ln in lines:
        if ln.win is None:
            continue
        for side, wpts in ln.walls.items():
            strip = lay.path(wpts, wall.strip_um)
            probe_all = lay.path(wpts, THIN_UM) & ln.win
            for level in WALL_LEVELS:
                size, pitch = _wall_level(wall, level)
                limit = WALL_GAP_PITCHES * pitch
                corners = db.Region()
                for (x, y) in wpts[1:-1]:
                    corners += lay.box(x, y, wall.end_margin_um + pitch)
                probe = probe_all - corners
                if probe.is_empty():
                    continue
                vias = lay.named(level, merged=False).interacting(strip)
                reach = vias.sized(round((limit - size) / 2 / lay.dbu))
                bare = sorted(((lay.length(db.Region(p)), p) for p in (probe - reach).each()),
                              key=lambda t: -t[0])
                if bare:
                    ln_, p = bare[0]
                    c = p.bbox().center().to_dtype(lay.dbu)
                    more = f"; {len(bare) - 1} more such stretches" if len(bare) > 1 else ""
                    res.add("LN.walls", f"line {ln.name} {side} wall: a {ln_ + limit:.2f} um stretch with no {level} "
                                        f"centred at ({c.x:.2f}, {c.y:.2f}) um ({vias.count()} {level} on this wall"
                                        f"{more}), wanted at most {limit:g} um ({WALL_GAP_PITCHES:g} pitches of "
                                        f"{pitch:g} um)")
        hole = round(wall.slot_um / lay.dbu)
        miss = [p for p in ((ln.plane_zone & ln.win) - m1).each()
                if p.bbox().width() > hole or p.bbox().height() > hole]
        if miss:
            big = max(miss, key=lambda p: p.area())
            bb = big.bbox().to_dtype(lay.dbu)
            res.add("LN.walls", f"line {ln.name}: Metal1 plane open under the cross-section at {lay.where(big.bbox())}"
                                f" ({bb.width():.2f} x {bb.height():.2f} um; {len(miss)} such opening"
                                f"{'s' if len(miss) > 1 else ''}), wanted none "
                                f"larger than {wall.slot_um:g} x {wall.slot_um:g} um (the plane's slot width)")


def _piece_length(lay: Layers, pc: "db.Region", band_w: float) -> float:
    """Centreline length of a marker piece drawn as a Manhattan path: area = w L and perimeter = 2 L + 2 w, so w
    and L are the roots of x^2 - (P/2) x + A; the width is the root nearer the marker band's width."""
    a, per = lay.area(pc), pc.perimeter() * lay.dbu
    r = math.sqrt(max(per * per / 4 - 4 * a, 0.0))
    w = min(((per / 2 - r) / 2, (per / 2 + r) / 2), key=lambda x: abs(x - band_w))
    return a / w if w > 0 else 0.0


def rule_length(res: Result, lay: Layers, lines: list[Line], pieces: dict, lvs_L_um: dict | None) -> None:
    """LN.length: marker length = L_um (= the LVS L when given) within LENGTH_TOL_UM; the signal drawn between
    the stubs as long, TopMetal2 all along."""
    tm2 = lay.named("TopMetal2")
    tol = LENGTH_TOL_UM
    for ln in lines:
        mk = sum(_piece_length(lay, pc, ln.W + 2 * lay.overhang) for pc in pieces.get(ln.name, []))
        if abs(mk - ln.L) > tol:
            n = len(pieces.get(ln.name, []))
            res.add("LN.length", f"line {ln.name}: marker {mk:.3f} um long ({n} piece{'s' if n != 1 else ''}) "
                                 f"at {lay.where(ln.thin)}, wanted L_um = {ln.L:g} um +- {tol:g}")
        if lvs_L_um is not None:
            lv = lvs_L_um.get(ln.name)
            if lv is None:
                res.add("LN.length", f"line {ln.name}: LVS extracted no L for it, wanted {ln.L:g} um")
            elif abs(float(lv) - mk) > tol or abs(float(lv) - ln.L) > tol:
                res.add("LN.length", f"line {ln.name}: LVS extracted L = {float(lv):.3f} um, the marker is "
                                     f"{mk:.3f} um, wanted L_um = {ln.L:g} um +- {tol:g}")
        if abs(ln.body_len - ln.L) > tol:
            res.add("LN.length", f"line {ln.name}: signal drawn {ln.body_len:.3f} um between its stubs (centreline "
                                 f"{lay.where(ln.thin)}; the marker adds up to {mk:.3f} um), wanted L_um = "
                                 f"{ln.L:g} um +- {tol:g}")
        cut = ln.thin - tm2
        if not cut.is_empty():
            res.add("LN.length", f"line {ln.name}: signal TopMetal2 drawn along {ln.body_len - lay.length(cut):.3f} "
                                 f"um of the {ln.body_len:.3f} um between its stubs (open over "
                                 f"{lay.length(cut):.3f} um at {lay.where(cut)}), wanted all of it")


def rule_nofill(res: Result, lay: Layers) -> None:
    """LN.nofill: <layer>/23 over the whole block on every filled layer."""
    bb = lay.block_box()
    if bb.empty():
        res.add("LN.nofill", f"cell {lay.top.name} is empty: no block to cover")
        return
    block = db.Region(bb)
    for name, layer in NOFILL_LAYERS.items():
        nf = lay.region(layer, NOFILL_DATATYPE)
        left = block - nf
        if nf.is_empty():
            res.add("LN.nofill", f"{name} nofill ({layer}/{NOFILL_DATATYPE}) absent, wanted over the block "
                                 f"{lay.where(bb)}")
        elif not left.is_empty():
            res.add("LN.nofill", f"{name} nofill ({layer}/{NOFILL_DATATYPE}) leaves {lay.area(left):.2f} um2 of the "
                                 f"block uncovered at {lay.where(left)}, wanted 0")


# ============================================================================================ command line
def _worker() -> int:
    try:
        job = json.loads(sys.stdin.read())
        res = check(job["gds"], job["cell"], job["sidecar"], job.get("lvs_L_um"))
        print("LUMNET_LINERULES " + json.dumps(res.as_dict()))
    except LineRulesError as exc:
        print("LUMNET_LINERULES " + json.dumps({"error": str(exc)}))
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--worker"]:
        return _worker()
    ap = argparse.ArgumentParser(prog="python -m lumnet.linerules",
                                 description="Our line and ground rules (LN.*) on a block layout and its sidecar.")
    ap.add_argument("gds")
    ap.add_argument("sidecar", help="the layout's JSON sidecar (layout/stage.py)")
    ap.add_argument("--cell", default="stage")
    ap.add_argument("--lvs-L", dest="lvs_L", default=None,
                    help="JSON file {line name: L um} that LVS extracted (optional)")
    args = ap.parse_args(argv)
    try:
        side = read_sidecar(args.sidecar)
        sidecar_lines(side, where=str(args.sidecar))
        lvs_L = None
        if args.lvs_L:
            lvs_L = read_sidecar(args.lvs_L)
        res = check(args.gds, args.cell, side, lvs_L)
    except LineRulesError as exc:
        print(f"linerules: error: {exc}", file=sys.stderr)
        return 2
    except (kit.NoKit, RuntimeError, OSError) as exc:
        print(f"linerules: error: {exc}", file=sys.stderr)
        return 2
    for m in res.messages:
        print(m)
    for n in res.notes:
        print(f"note: {n}")
    print(res.summary() if res.clean else
          "line rule violations: " + ", ".join(f"{k}: {v}" for k, v in sorted(res.errors.items())))
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
