"""Our line and ground rules: a small rule deck in klayout.db, run beside the kit's DRC (issues 8 and 13).

The kit's DRC knows widths and spaces; it does not know that a TopMetal2 strip is our coplanar line, that the line
model (lumnet/cpw.py, circuits/tline/README.md) assumes a gap s and a ground strip g either side, via walls down to a
slotted Metal1 plane at a set distance behind the gap, and that LVS reads the line's length from its TopMetal2.res
(134/29) marker. These rules hold the drawing to that model, line by line, over the WHOLE body of every line (the
centreline between its two stubs), short lines included, from the layout's sidecar (layout/stage.py, `lines`: name,
W_um, L_um, points_um = the centreline, stubs included):

    LN.marker    one marker piece per line: the merged 134/29 polygons; each sidecar line has exactly one piece, each
                 piece belongs to one line, the piece lies in the W + 1 um band along the body and covers the body's
                 centreline (all but LENGTH_TOL_UM of it).
    LN.xsection  the drawn cross-section is the model's (CrossSection(w_um=W), s 8, g 12), on each side of the signal
                 (left and right of the direction of travel) and over the whole body:
                 signal  TopMetal2 over the W band, all but GAP_TOL_UM at each edge;
                 gap     no TopMetal2 from W/2 + GAP_TOL_UM to W/2 + s - GAP_TOL_UM (a gap 8 um exact to GAP_TOL_UM);
                 ground  TopMetal2 from W/2 + s + GAP_TOL_UM out to W/2 + s + g - GROUND_LOSS_MAX_UM;
                 lower   no metal (LOWER_LEVELS: Metal2 .. Metal5, the MIM plate, TopMetal1) between the signal's
                         TopMetal2 and the Metal1 plane, across the line from its centreline out to the walls'
                         inner faces less WALL_POS_TOL_UM (W/2 + s + 5.0 um): the model has the plane 9.73 um below
                         the signal and nothing in between. One message per piece of such metal, naming its levels,
                         what it lies under (signal, gap, ground strip inside the wall, side) and where.
    LN.walls     on each side, at every level (TopVia2, TopVia1, Via4 .. Via1), over the whole body:
                 stitch     no stretch of the wall with no via longer than WALL_GAP_PITCHES of that level's pitch
                            (centre to centre; layout/tline.py WallSpec), counting only the vias at the wall's place:
                            centres within WALL_POS_TOL_UM of one of the level's drawn rows (a via of another line's
                            wall crossing ours counts where it lies in our wall's 3 um strip);
                 place      no via of the level nearer the signal than WALL_POS_TOL_UM inside its drawn inner row:
                            none under the gap, none between the gap edge and the wall (unless on another line's
                            wall crossing ours);
                 plane      the Metal1 plane under the cross-section, with no opening larger than the slot width
                            (WallSpec.slot_um) besides the lines' own slots.
    LN.length    the marker's length (area / width of each piece, the centreline of a Manhattan path) is the sidecar's
                 L_um and, when given, the L that LVS extracted, within LENGTH_TOL_UM; the signal drawn between the
                 two stubs (the recorded centreline less a stub at each end, TopMetal2 all along) is that long too.
    LN.nofill    nofill markers (<layer>/23 on Activ, GatPoly, Metal1..Metal5, TopMetal1, TopMetal2) cover the block's
                 bounding box exactly or more: the kit's filler macros then put no fill into or over the lines.

What is left out of the ground and wall terms, and of the lower region behind the gap edge, and nothing else (the
signal, the gap and the marker are checked over the whole body, always; the lower region under the signal and the
gaps too, but for a declared zone):
- at a junction, another sidecar line's own signal and gaps (its W + 2s band, stubs included) where they cross our
  ground strip within END_UM of our marker end (a tee: the side line's gap must cross the through line's ground
  strip), and our walls END_UM-wide from there (WallSpec.end_margin_um past that band);
- a zone that the layout declares at a line end (sidecar `end_zones_um`: [start, end], null for none, with
  `end_zone_why`), where a pad at the line's end cuts its ground strips and walls; at most the cross-section's
  half-width W/2 + s + g;
- for the wall stitch only: WallSpec.end_margin_um + one pitch either side of a wall's bend corner;
- for the lower region behind our gap edge only: another line's wall (its metal strip +- WALL_POS_TOL_UM) crossing
  ours, as its vias are for the wall's place term.
A line whose ground strip or wall on one side is left out over its whole body, or whose declared zones cover its
whole body, fails (it cannot be checked: it is not the model's line there). Every left-out part is printed in
Result.notes and Result.coverage says, per line and side, how many um of each term were checked.

Limits and why:
- GAP_TOL_UM 0.04 um (8 steps of the 5 nm grid): a gap off by 0.04 um on both sides moves Z0 by 0.16-0.18 % at
  140 GHz (lumnet.cpw, w = 10 / 6 / 4 um), less than LVS's own 1 % tolerance on W moves it (0.21-0.34 %); one side
  only moves it by half that. The signal's edges take the same tolerance, as the gap's inner edges; W itself is held
  by LVS (1 %, signoff/lumnet.lvs).
- GROUND_LOSS_MAX_UM 2 um: the outer 2 um of a ground strip may be missing (a strip shared with a line beside ours is
  narrower, 10.27 um in the stage). g 12 -> 10 um raises Z0 by 0.23 % (w = 6) / 0.28 % (w = 10) at 140 GHz.
- WALL_GAP_PITCHES 2.5: the wall is drawn at one pitch; one via position missing leaves 2 pitches (passes), two in a
  row 3 pitches (fails): 2.0 um at Via1..Via4 (pitch 0.8), 2.5 um at TopVia1 (1.0), 5.0 um at TopVia2 (2.0).
- WALL_POS_TOL_UM 0.5 um: the model takes the lower region closed by the walls, their inner faces 5.5 um behind the
  gap edge (layout/tline.py: the wall centred 7 um behind the gap edge, 3 um wide, its via rows 7 -+ 0.4 um at
  Via1..Via4, 7 -+ 0.42 at TopVia1, 7 at TopVia2; circuits/tline/README.md, Limits, walls): the field there has
  fallen to exp(-pi 5.5/9.73) = 0.17 of its aperture value and the faces' energy is exp(-2 pi 5.5/9.73) = 0.03 of
  that region's share, which is why the walls are left out of the closed form. Inwards, a via 0.5 um nearer the
  signal than its level's inner row raises that energy by exp(2 pi 0.5/9.73) = 1.38 (0.03 -> 0.04: the README's
  "well below 1 % of C" still holds); 1 um by 1.9: a wall moved inwards by more than 0.5 um fails at every level.
  Outwards nothing in the model changes until the wall leaves the part of the ground strip that is always there
  (g - GROUND_LOSS_MAX_UM = 10 um; the outer face is at 8.5 um: 1.5 um of room); the stitch term counts only vias
  within 0.5 um of a drawn row, so a level fails once none of its vias is left there: a wall moved outwards past
  0.5 um at TopVia2 (one row), past 1.3 um at Via1..Via4 and 1.34 um at TopVia1 (two rows 0.8 / 0.84 um apart), each
  before the 1.5 um. Vias farther out than the wall (a cap's ground ring beside a line) are no fault: the wall closes
  the region before them. Either row of a two-row level counts (the stage keeps one TopVia1 row where its via
  spacing wants it).
- the lower region: no metal at all (no tolerance on its size) nearer the centreline than the walls' inner faces
  less WALL_POS_TOL_UM, the walls' own tolerance (a wall's metal strip moved inwards by more than 0.5 um fails here
  as its vias fail the wall's place term). What metal there does: with ground 2.8 um below the signal (the kit's
  TopVia2 height, TopMetal2 bottom less TopMetal1 top) instead of 9.73 um, lumnet.cpw's closed form gives, for w = 6
  um, C' 0.101 -> 0.156 fF/um and Z0 59.5 -> 40.1 ohm (`CrossSection(w_um=6).model(dataclasses.replace(
  Stack.from_itf(), h_um=2.8))`, .c_f_m and .z0_qs_ohm, lumnet/cpw.py as at commit b5a74eb); the extracted view
  cannot show it (pex.extraction_copy removes the line body's TopMetal2, and the line is re-modelled from LVS's L
  and W): this term is what holds the drawing to that model.
- LENGTH_TOL_UM 0.01 um: two steps of the 5 nm grid (a marker end each); 1e-4 of a 100 um line's phase.
- LN.nofill: no tolerance (the block is covered or not).

    res = linerules.check("build/stage/layout/stage.gds", "stage", "build/stage/layout/stage.json",
                          lvs_L_um={"Tla": 86.5, ...})      # the sidecar as a file (messages name it) or a dict
    res.clean, res.errors -> {"LN.walls": 2}, res.messages, res.notes, res.coverage, res.summary()

    python -m lumnet.linerules build/stage/layout/stage.gds build/stage/layout/stage.json [--cell stage]
        exit 0 clean, 1 on a violation, 2 when the rules cannot run (one message naming the file and what is missing)

A check that cannot run fails: a missing GDS or cell, a sidecar that is missing, not JSON, without lines or with a
line that cannot be read (points, W, L, stub), a layer the rules read that the cell does not have (LineRulesError,
naming the file and line); a probe that cannot be made (a line whose body is left out on one side) is a violation.

The geometry runs in a Python with klayout.db (the kit's, kit.python_exe()); from any other Python check() runs
itself there and reads the result back.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, kit

RULES = ("LN.marker", "LN.xsection", "LN.walls", "LN.length", "LN.nofill")

# A junction's reach into our line, from each marker end (um): a neighbour's signal may start at our marker end (a
# tee joins between two markers, layout/stage.py), its own gap s then crosses our ground strip up to s into our
# body, and our wall keeps WallSpec.end_margin_um (2.5 um) from where its strip stops: END_UM = s + end_margin.
# Only a neighbour line's band is left out there, only in the ground and wall terms (see the docstring).
END_UM = 10.5
GAP_TOL_UM = 0.04
GROUND_LOSS_MAX_UM = 2.0
WALL_GAP_PITCHES = 2.5
WALL_POS_TOL_UM = 0.5
LENGTH_TOL_UM = 0.01
NOFILL_DATATYPE = 23
NOFILL_LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
                 "TopMetal1": 126, "TopMetal2": 134}
WALL_LEVELS = ("TopVia2", "TopVia1", "Via4", "Via3", "Via2", "Via1")
# the layers every rule run reads; a cell without one of them cannot be checked
NEEDED_LAYERS = ("TopMetal2", "TopMetal2.res", "Metal1") + WALL_LEVELS
# the metal levels between the signal's TopMetal2 and the Metal1 plane (LN.xsection's lower region); the MIM plate
# (36/0, the kit's MIM.drawing) lies between Metal5 and TopMetal1
LOWER_LEVELS = ("Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1")
MIM_LAYER = (36, 0)
SIDES = (("left", +1), ("right", -1))     # of the direction of travel along the recorded centreline
WORKER_TIMEOUT_S = 600


class LineRulesError(ValueError):
    """The rules cannot run: a missing or unreadable GDS or sidecar, no such cell, a sidecar without lines or with a
    line that cannot be read, a layer the rules read missing from the cell. The message names the file."""


@dataclass
class Result:
    gds: str
    cell: str
    errors: dict = field(default_factory=dict)        # rule -> violations (rules with violations only)
    messages: list = field(default_factory=list)      # one per violation: rule, line, where (um), measured vs wanted
    notes: list = field(default_factory=list)         # what was left out of a term, where, and why
    lines: list = field(default_factory=list)         # line names checked
    coverage: dict = field(default_factory=dict)      # line -> what was checked (um of body per term and side)
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return not self.errors and bool(self.lines)

    @property
    def total(self) -> int:
        return sum(self.errors.values())

    def summary(self) -> str:
        if self.clean:
            return f"line rules clean ({len(self.lines)} lines, {len(RULES)} rules, {self.seconds:.1f} s)"
        if not self.lines:
            return "line rules: no line checked"
        return "line rule violations: " + ", ".join(f"{k}: {v}" for k, v in sorted(self.errors.items())) + \
            "; " + "; ".join(self.messages[:6])

    def as_dict(self) -> dict:
        return {"gds": self.gds, "cell": self.cell, "errors": self.errors, "messages": self.messages,
                "notes": self.notes, "lines": self.lines, "coverage": self.coverage, "seconds": self.seconds}

    @classmethod
    def from_dict(cls, d: dict) -> "Result":
        return cls(**{k: d[k] for k in ("gds", "cell", "errors", "messages", "notes", "lines", "coverage",
                                         "seconds")})

    def add(self, rule: str, msg: str) -> None:
        self.errors[rule] = self.errors.get(rule, 0) + 1
        self.messages.append(f"{rule}: {msg}")


# ============================================================================================ input
def read_sidecar(path: str | Path, what: str = "sidecar") -> dict:
    """The layout's JSON sidecar (or another JSON input, `what`); LineRulesError naming the file (and line) when it
    is missing or not JSON."""
    path = Path(path)
    if not path.is_file():
        raise LineRulesError(f"{path}: {what} not found")
    try:
        text = path.read_text()
        return json.loads(text)
    except json.JSONDecodeError as exc:
        raise LineRulesError(f"{path}:{exc.lineno}:{exc.colno}: not valid JSON ({exc.msg})") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise LineRulesError(f"{path}: not readable ({exc})") from None


def _num(v, where: str, positive: bool = False) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise LineRulesError(f"{where}: {v!r} is not a number")
    if positive and v <= 0:
        raise LineRulesError(f"{where}: {v!r} is not positive")
    return float(v)


def _entry_line(text: str | None, name: str) -> str:
    """':<n>' with the line of the file where the sidecar line `name` is named, when the file's text is known."""
    if not text:
        return ""
    m = re.search(r'"name"\s*:\s*"' + re.escape(name) + '"', text)
    return f":{text.count(chr(10), 0, m.start()) + 1}" if m else ""


def sidecar_lines(side: dict, where: str = "sidecar", text: str | None = None) -> list[dict]:
    """The sidecar's lines, checked for what the rules read: name, W_um, L_um, points_um (>= 2 (x, y) in um, runs
    horizontal or vertical), stub_um, end_zones_um. `where` names the file in every message; `text` (the file's
    text) lets a message name the file's line too. An empty set of lines is an error: nothing would be checked."""
    if not isinstance(side, dict):
        raise LineRulesError(f"{where}: not a JSON object")
    if "lines" not in side:
        raise LineRulesError(f"{where}: no 'lines' list: the line rules have nothing to check")
    lines = side["lines"]
    if not isinstance(lines, list):
        raise LineRulesError(f"{where}: 'lines' is not a list")
    if not lines:
        raise LineRulesError(f"{where}: 'lines' is empty: an empty set of lines is not a pass")
    out, names = [], set()
    for i, ln in enumerate(lines):
        w = f"{where}: lines[{i}]"
        if not isinstance(ln, dict):
            raise LineRulesError(f"{w}: not an object")
        name = ln.get("name")
        if not isinstance(name, str) or not name:
            raise LineRulesError(f"{w}: no 'name'")
        w = f"{where}{_entry_line(text, name)}: lines[{i}] (line {name})"
        if name in names:
            raise LineRulesError(f"{w}: line named twice")
        names.add(name)
        for k in ("W_um", "L_um"):
            if k not in ln:
                raise LineRulesError(f"{w}: no '{k}'")
        pts = ln.get("points_um")
        if not isinstance(pts, list) or len(pts) < 2:
            raise LineRulesError(f"{w}: 'points_um' {pts!r} needs at least 2 (x, y) points")
        P = []
        for j, p in enumerate(pts):
            if not isinstance(p, (list, tuple)) or len(p) != 2:
                raise LineRulesError(f"{w}: points_um[{j}] {p!r} is not an (x, y) pair")
            P.append((_num(p[0], f"{w}: points_um[{j}]"), _num(p[1], f"{w}: points_um[{j}]")))
        for j in range(len(P) - 1):
            (x0, y0), (x1, y1) = P[j], P[j + 1]
            if (abs(x1 - x0) > 1e-9 and abs(y1 - y0) > 1e-9) or (abs(x1 - x0) < 1e-9 and abs(y1 - y0) < 1e-9):
                raise LineRulesError(f"{w}: points_um[{j}]->[{j + 1}] {P[j]}->{P[j + 1]} is not a horizontal or "
                                     f"vertical run")
        stub = _num(ln.get("stub_um", _stub_default()), f"{w}: stub_um")
        zones = ln.get("end_zones_um")
        if zones is not None:
            if not isinstance(zones, (list, tuple)) or len(zones) != 2:
                raise LineRulesError(f"{w}: 'end_zones_um' {zones!r} is not [start, end] (um or null)")
            zones = [None if z is None else _num(z, f"{w}: end_zones_um") for z in zones]
        W, L = _num(ln["W_um"], f"{w}: W_um", True), _num(ln["L_um"], f"{w}: L_um", True)
        total = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(P, P[1:]))
        if total - 2 * stub <= 1e-9:
            raise LineRulesError(f"{w}: centreline {total:g} um is not longer than its two stubs ({stub:g} um "
                                 f"each): no body to check")
        out.append({"name": name, "W": W, "L": L, "points": P, "stub": stub, "end_zones": zones,
                    "end_zone_why": ln.get("end_zone_why"), "where": w})
    return out


def _stub_default() -> float:
    from .cpw import STUB_UM
    return STUB_UM


# ============================================================================================ check
def check(gds: str | Path, cell: str, sidecar: dict | str | Path, lvs_L_um: dict | None = None) -> Result:
    """Run every rule on `cell` of `gds` (flattened) with the lines of the layout's `sidecar` (the JSON file, whose
    name the messages then carry, or its dict). lvs_L_um: {line name: L in um that LVS extracted} (e.g.
    {n: LvsResult.layout_params(n)["L"]}), held against the marker too. LineRulesError when the rules cannot run
    (names the file); kit.NoKit when no Python with klayout.db is there."""
    gds = Path(gds)
    if isinstance(sidecar, (str, Path)):
        where, text = str(sidecar), Path(sidecar).read_text() if Path(sidecar).is_file() else None
        sidecar = read_sidecar(sidecar)
    else:
        where, text = f"the sidecar of {gds}", None
    if not gds.is_file():
        raise LineRulesError(f"{gds}: GDS not found")
    sidecar_lines(sidecar, where, text)
    if lvs_L_um is not None:
        if not isinstance(lvs_L_um, dict):
            raise LineRulesError("lvs_L_um: not a {line name: L um} mapping")
        for k, v in lvs_L_um.items():
            _num(v, f"lvs_L_um[{k!r}]")
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        return _check_in_kit(gds, cell, sidecar, lvs_L_um, where)
    return _check_here(gds, cell, sidecar, lvs_L_um, where)


def _check_in_kit(gds: Path, cell: str, sidecar: dict, lvs_L_um: dict | None, where: str) -> Result:
    """check() in the kit's Python (it has klayout.db): the job on stdin, the result as one JSON line."""
    job = json.dumps({"gds": str(Path(gds).resolve()), "cell": cell, "sidecar": sidecar, "lvs_L_um": lvs_L_um,
                      "where": where})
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


def _check_here(gds: Path, cell: str, sidecar: dict, lvs_L_um: dict | None, where: str) -> Result:
    t0 = time.time()
    res = Result(gds=str(gds), cell=cell)
    lay = Layers(gds, cell)
    lines = [Line(ln, lay) for ln in sidecar_lines(sidecar, where)]
    for ln in lines:
        ln.excuse(lines, res)
    res.lines = [ln.name for ln in lines]
    pieces = rule_marker(res, lay, lines)
    rule_xsection(res, lay, lines)
    rule_walls(res, lay, lines)
    rule_length(res, lay, lines, pieces, lvs_L_um)
    rule_nofill(res, lay)
    res.coverage = {ln.name: ln.coverage for ln in lines}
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
        self.gds = gds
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
        for name in NEEDED_LAYERS:
            if self.named(name, merged=False).is_empty():
                l, d = LAYERS[name]
                raise LineRulesError(f"{gds}: cell '{cell}' has nothing on {name} ({l}/{d}): the line rules read it "
                                     f"({'LN.walls' if name in WALL_LEVELS else 'every line'}) and cannot run")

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

    def lower(self, level: str) -> "db.Region":
        """A metal level between the signal's TopMetal2 and the Metal1 plane (LOWER_LEVELS)."""
        return self.region(*(MIM_LAYER if level == "MIM" else self.LAYERS[level]))

    def block_box(self) -> "db.Box":
        """Bounding box of everything drawn in the cell except the nofill markers themselves."""
        bb = db.Box()
        for li in self.ly.layer_indexes():
            if self.ly.get_info(li).datatype != NOFILL_DATATYPE:
                bb += self.top.bbox_per_layer(li)
        return bb

    def path(self, pts, width: float) -> "db.Region":
        if len(pts) < 2 or width <= 0:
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

    def dots(self, vias: "db.Region") -> "db.Region":
        """A 2 x 2 dbu box at the centre of each via."""
        out = db.Region()
        for p in vias.each():
            c = p.bbox().center()
            out.insert(db.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))
        return out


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


def _wall_level(wall, level: str):
    """(via size, pitch, drawn row offsets across the wall) of a wall level (layout/tline.py WallSpec)."""
    if level == "TopVia2":
        return wall.tv2_um, wall.tv2_pitch_um, (0.0,)
    if level == "TopVia1":
        return wall.tv1_um, wall.tv1_pitch_um, tuple(wall.tv1_rows_um)
    return wall.via_um, wall.via_pitch_um, tuple(wall.via_rows_um)


class Line:
    """One sidecar line and the zones the rules look at, built along its recorded centreline (the stubs included;
    the body is the centreline between the stubs)."""

    def __init__(self, ln: dict, lay: Layers):
        from layout.tline import _offset, _sub
        from .cpw import CrossSection
        self._offset, self._sub = _offset, _sub
        self.name, self.W, self.L, self.pts, self.stub = ln["name"], ln["W"], ln["L"], ln["points"], ln["stub"]
        self.where_in_sidecar = ln["where"]
        self.lay = lay
        self.xs = CrossSection(w_um=self.W)
        s, g, W = self.xs.s_um, self.xs.g_um, self.W
        self.s, self.g = s, g
        self.a = W / 2 + s                                          # gap edge, from the centreline
        self.total = sum(_seglen(self.pts))
        self.body_len = self.total - 2 * self.stub
        self.body = _sub(self.pts, self.stub, self.total - self.stub)
        if not self.body:
            raise LineRulesError(f"{self.where_in_sidecar}: no body between the stubs to check")
        self.thin = lay.path(self.body, THIN_UM)
        self.band = lay.path(self.body, W + 2 * lay.overhang)     # where the marker goes (layout/tline.py)
        self.tw = self.xs.total_width_um
        self.half = W / 2 + s + g
        wall = lay.wall
        self.r_wall = self.a + wall.plane_overlap_um + wall.slot_um + \
            (g - wall.plane_overlap_um - wall.slot_um) / 2           # wall centre, from the centreline (tline.py)
        self.footprint = lay.path(self.pts, self.tw)
        self.own_band = lay.path(self.pts, W + 2 * s)               # signal and gaps, stubs included
        slots = db.Region()
        for sign in (+1, -1):
            slots += lay.path(self.offset(self.pts, sign * (self.a + wall.plane_overlap_um + wall.slot_um / 2)),
                              wall.slot_um)
        self.slots = slots
        self.zone_errors, self.zone_notes, self.declared = [], [], []
        zones = list(ln.get("end_zones") or (None, None))
        for k, z in enumerate(zones):
            end = ("start", "end")[k]
            if z is None or z <= 0:
                self.declared.append(0.0)
                continue
            if z > self.half:
                self.zone_errors.append(f"line {self.name}: {end} zone {z:g} um declared by the layout, longer than "
                                        f"the cross-section's half-width {self.half:g} um: taken as {self.half:g} um")
                z = self.half
            self.declared.append(z)
            self.zone_notes.append(f"line {self.name}: {end} zone {z:g} um of the body left out of the ground and "
                                   f"wall terms (declared by the layout: {ln.get('end_zone_why') or 'no reason given'})")
        self.coverage = {"body_um": round(self.body_len, 3)}

    # ------------------------------------------------------------------ helpers
    def offset(self, pts, d: float):
        return self._offset(pts, _dirs(pts), d)

    def side_band(self, lo: float, hi: float, sign: int, pts=None) -> "db.Region":
        """The band between offsets lo and hi (um from the centreline) on one side, along the body (flat ends)."""
        pts = self.body if pts is None else pts
        return self.lay.path(self.offset(pts, sign * (lo + hi) / 2), hi - lo)

    def end_window(self, k: int, reach: float) -> "db.Region":
        """The cross-section (and 1 um more either side) over `reach` um of body from marker end k (0 start, 1 end)."""
        if reach <= 0:
            return db.Region()
        u0, u1 = (self.stub, self.stub + reach) if k == 0 else (self.total - self.stub - reach,
                                                              self.total - self.stub)
        part = self._sub(self.pts, max(u0, self.stub), min(u1, self.total - self.stub))
        return self.lay.path(part, self.tw + 2.0) if part else db.Region()

    def wall_band(self, level: str, sign: int, pts=None) -> "db.Region":
        """Where the via centres of a wall level may sit: the drawn rows +- WALL_POS_TOL_UM."""
        _, _, rows = _wall_level(self.lay.wall, level)
        return self.side_band(self.r_wall + min(rows) - WALL_POS_TOL_UM, self.r_wall + max(rows) + WALL_POS_TOL_UM,
                              sign, pts)

    def across_along(self, box: "db.Box"):
        """(across extent, along extent) of a box, from the nearest run."""
        d = box.to_dtype(self.lay.dbu)
        (dx, dy), _ = _nearest(self.pts, d.center().x, d.center().y)
        return (d.height(), d.width()) if dx else (d.width(), d.height())

    def signed_offsets(self, box: "db.Box"):
        """(least, greatest) offset of a box's corners across the nearest run, left of the direction of travel
        positive."""
        d = box.to_dtype(self.lay.dbu)
        (dx, dy), (px, py) = _nearest(self.pts, d.center().x, d.center().y)
        v = [(x - px) * -dy + (y - py) * dx for x in (d.left, d.right) for y in (d.bottom, d.top)]
        return min(v), max(v)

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

    # ------------------------------------------------------------------ what is left out
    def excuse(self, lines: list["Line"], res: Result) -> None:
        """The parts of the body left out of the ground and wall terms: the declared end zones, and where another
        line's signal and gaps cross our ground within END_UM of a marker end (walls: END_UM past that band)."""
        lay = self.lay
        declared = db.Region()
        for k, z in enumerate(self.declared):
            declared += self.end_window(k, z)
        near_ends = self.end_window(0, END_UM) + self.end_window(1, END_UM)
        grd, wal = db.Region(), db.Region()
        for other in lines:
            if other is self:
                continue
            cross = other.own_band & near_ends
            if cross.is_empty():
                continue
            grd += cross
            wal += other.own_band.sized(round(lay.wall.end_margin_um / lay.dbu)) & near_ends
            res.notes.append(f"line {self.name}: line {other.name}'s signal and gaps cross the cross-section at "
                             f"{lay.where(cross)}: left out of the ground term there, and of the walls "
                             f"{lay.wall.end_margin_um:g} um further")
        res.notes += self.zone_notes
        self.declared_zone = declared.merged()
        self.ex_ground = (grd + declared).merged()
        self.ex_walls = (wal + declared).merged()
        self.others = [o for o in lines if o is not self]


# ---------------------------------------------------------------------------------------------- the rules
def rule_marker(res: Result, lay: Layers, lines: list[Line]) -> dict:
    """LN.marker: each line has exactly one marker piece on its centreline (between the stubs), each piece belongs
    to exactly one line, lies in the line's marker band and covers its centreline from stub to stub (all but
    LENGTH_TOL_UM). Returns {line name: [piece Regions]} for LN.length."""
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
            g = ", ".join(f"{lay.length(db.Region(p)):.3f} um at {lay.where(p.bbox())}" for p in gaps.each())
            res.add("LN.marker", f"line {ln.name}: {len(ks)} marker pieces, wanted 1 (gaps: {g or 'none'})")
        elif lay.length(gaps) > LENGTH_TOL_UM + 1e-6:
            res.add("LN.marker", f"line {ln.name}: marker misses {lay.length(gaps):.3f} um of the centreline between "
                                 f"the stubs at {lay.where(gaps)}, wanted at most {LENGTH_TOL_UM:g}")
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


def _band_len(lay: Layers, reg: "db.Region", width: float) -> float:
    return round(lay.area(reg) / width, 3) if width > 0 else 0.0


def rule_xsection(res: Result, lay: Layers, lines: list[Line]) -> None:
    """LN.xsection: on each side, over the whole body: the signal W wide, the gap s (to GAP_TOL_UM) free of
    TopMetal2, the ground strip TopMetal2 from the gap edge out to g - GROUND_LOSS_MAX_UM (its excused parts
    aside). A side whose ground strip is left out over the whole body fails: it cannot be checked."""
    tm2 = lay.named("TopMetal2")
    tol = GAP_TOL_UM
    for ln in lines:
        for m in ln.zone_errors:
            res.add("LN.xsection", m)
        if sum(ln.declared) >= ln.body_len - 1e-9:
            res.add("LN.xsection", f"line {ln.name}: its declared end zones ({ln.declared[0]:g} + {ln.declared[1]:g} "
                                   f"um) cover its whole body ({ln.body_len:g} um): nothing of its ground strips and "
                                   f"walls is left to check")
        cov = ln.coverage
        core = ln.lay.path(ln.body, ln.W - 2 * tol)
        cov["signal_um"] = _band_len(lay, core, ln.W - 2 * tol)
        if core.is_empty():
            res.add("LN.xsection", f"line {ln.name}: its signal cannot be checked: W = {ln.W:g} um leaves no band "
                                   f"inside the {tol:g} um tolerance at each edge ({ln.where_in_sidecar})")
        for p in (core - tm2).each():
            across, along = ln.across_along(p.bbox())
            res.add("LN.xsection", f"line {ln.name}: signal TopMetal2 missing over {along:.2f} um at "
                                   f"{lay.where(p.bbox())}: drawn {max(ln.W - across, 0):.2f} um wide there, wanted "
                                   f"W = {ln.W:g} um (+- {2 * tol:g})")
        cov["gap_um"], cov["ground_um"] = {}, {}
        for side, sign in SIDES:
            gap = ln.side_band(ln.W / 2 + tol, ln.a - tol, sign)
            cov["gap_um"][side] = _band_len(lay, gap, ln.s - 2 * tol)
            if gap.is_empty():
                res.add("LN.xsection", f"line {ln.name}: its {side} gap cannot be checked (no probe along its body)")
            for p in (gap & tm2).each():
                near, far = ln.offsets(p.bbox())
                _, along = ln.across_along(p.bbox())
                if near <= ln.W / 2 + tol + 1e-6:
                    what = f"the signal {far - ln.W / 2:.3f} um wider there: gap {ln.a - far:.3f} um"
                    if far >= ln.a - tol - 1e-6:
                        what = "TopMetal2 across the whole gap"
                else:
                    what = f"gap {near - ln.W / 2:.3f} um"
                res.add("LN.xsection", f"line {ln.name}: TopMetal2 in the {side} gap over {along:.2f} um at "
                                       f"{lay.where(p.bbox())}: {what}, wanted s = {ln.s:g} um +- {tol:g} "
                                       f"(W = {ln.W:g} um)")
            inner, outer = ln.a + tol, ln.a + ln.g - GROUND_LOSS_MAX_UM
            zone = ln.side_band(inner, outer, sign)
            checked = zone - ln.ex_ground
            cov["ground_um"][side] = _band_len(lay, checked, outer - inner)
            if checked.is_empty():
                res.add("LN.xsection", f"line {ln.name}: its {side} ground strip cannot be checked: left out over "
                                       f"the whole body ({ln.body_len:g} um, {lay.where(zone)}; "
                                       f"{_why_out(res, ln.name)}): not the model's cross-section there")
                continue
            for p in (checked - tm2).each():
                near, far = ln.offsets(p.bbox())
                _, along = ln.across_along(p.bbox())
                if near <= inner + 1e-6 and far < outer - 1e-6:
                    what = f"gap {far - ln.W / 2:.3f} um there (ground starts {far - ln.a:.3f} um late)"
                elif near <= inner + 1e-6:
                    what = "no ground strip there"
                else:
                    what = f"ground strip open from {near - ln.a:.2f} to {far - ln.a:.2f} um behind the gap edge"
                res.add("LN.xsection", f"line {ln.name}: {side} ground strip not TopMetal2 over {along:.2f} um at "
                                       f"{lay.where(p.bbox())}: {what}, wanted TopMetal2 from s = {ln.s:g} um "
                                       f"(+- {tol:g}) to {ln.s + ln.g - GROUND_LOSS_MAX_UM:g} um from the signal edge")
        _lower_region(res, lay, ln)


def _touched(ln: "Line", lo: float, hi: float) -> str:
    """The parts of the cross-section a piece spans, from its signed offsets across the line (left positive)."""
    parts = []
    for name, a, b in (("the right ground strip inside its wall", -math.inf, -ln.a),
                       ("the right gap", -ln.a, -ln.W / 2), ("the signal", -ln.W / 2, ln.W / 2),
                       ("the left gap", ln.W / 2, ln.a), ("the left ground strip inside its wall", ln.a, math.inf)):
        if hi > a + 1e-6 and lo < b - 1e-6:
            parts.append(name)
    if len(parts) == 5:
        return "the signal, both gaps and both ground strips inside the walls"
    if parts == ["the right gap", "the signal", "the left gap"]:
        return "the signal and both gaps"
    return ", ".join(parts[:-1]) + (" and " if len(parts) > 1 else "") + parts[-1]


def _lower_region(res: Result, lay: "Layers", ln: "Line") -> None:
    """LN.xsection, the lower region: no metal (Metal2 .. Metal5, MIM, TopMetal1) between the signal's TopMetal2 and
    the Metal1 plane, across the line out to the walls' inner faces less WALL_POS_TOL_UM, over the whole body; the
    excused parts of the walls aside, and another line's wall (its strip +- WALL_POS_TOL_UM) crossing ours behind
    our gap edge."""
    wall = lay.wall
    inner = ln.r_wall - wall.strip_um / 2                      # the walls' inner faces, from the centreline
    reach = inner - WALL_POS_TOL_UM
    # under the signal and gaps only the declared zones are left out (as for the signal and gap terms); behind the
    # gap edge the walls' excused parts too (a neighbour's band at a junction)
    core = lay.path(ln.body, 2 * ln.a)
    zone = ((lay.path(ln.body, 2 * reach) - core) - ln.ex_walls) + (core - ln.declared_zone)
    ln.coverage["lower_um"] = _band_len(lay, zone, 2 * reach)
    if zone.is_empty():
        res.add("LN.xsection", f"line {ln.name}: its lower region cannot be checked: left out over the whole body "
                               f"({ln.body_len:g} um; {_why_out(res, ln.name)})")
        return
    theirs = db.Region()
    for o in ln.others:
        for _, osign in SIDES:
            theirs += o.side_band(o.r_wall - wall.strip_um / 2 - WALL_POS_TOL_UM,
                                  o.r_wall + wall.strip_um / 2 + WALL_POS_TOL_UM, osign, o.pts)
    theirs = theirs - core
    metal = {level: lay.lower(level) & zone for level in LOWER_LEVELS}
    found = db.Region()
    for r in metal.values():
        found += r
    for p in (found.merged() - theirs).each():
        piece = db.Region(p)
        levels = [lv for lv, r in metal.items() if not (r & piece).is_empty()]
        lo, hi = ln.signed_offsets(p.bbox())
        _, along = ln.across_along(p.bbox())
        near = 0.0 if lo < 0 < hi else min(abs(lo), abs(hi))
        res.add("LN.xsection", f"line {ln.name}: {', '.join(levels)} under {_touched(ln, lo, hi)} over {along:.2f} um "
                               f"at {lay.where(p.bbox())}: metal between the signal's TopMetal2 and the Metal1 plane, "
                               f"{near:.2f} um from the centreline, wanted none nearer than {reach:g} um (the walls' "
                               f"inner faces at {inner:g} um less {WALL_POS_TOL_UM:g}; the model: nothing between the "
                               f"signal and the plane)")


def _why_out(res: Result, name: str) -> str:
    why = [n.split(": ", 1)[1] for n in res.notes if n.startswith(f"line {name}: ")]
    return "; ".join(why) or "no reason recorded"


def rule_walls(res: Result, lay: Layers, lines: list[Line]) -> None:
    """LN.walls, on each side and at every level: the wall stitched with no via-free stretch longer than
    WALL_GAP_PITCHES pitches, counting the vias within WALL_POS_TOL_UM of the level's drawn rows (and another line's
    wall crossing ours), bend corners and the excused parts aside; no via of the level between the signal edge and the
    wall's place (under the gap, or a wall moved inwards); the Metal1 plane under the cross-section, the lines'
    slots aside."""
    wall = lay.wall
    m1 = lay.named("Metal1")
    all_slots = db.Region()
    for ln in lines:
        all_slots += ln.slots
    for level in WALL_LEVELS:
        size, pitch, rows = _wall_level(wall, level)
        limit = WALL_GAP_PITCHES * pitch
        vias_all = lay.named(level, merged=False)
        for ln in lines:
            vias = vias_all.interacting(ln.footprint)
            dots = lay.dots(vias)
            theirs = db.Region()
            for o in ln.others:
                for _, osign in SIDES:
                    theirs += o.wall_band(level, osign, o.pts)
            theirs.merge()
            for side, sign in SIDES:
                cov = ln.coverage.setdefault("walls_um", {}).setdefault(side, {})
                lo = ln.r_wall + min(rows) - WALL_POS_TOL_UM
                # place: no via of this level closer to the signal than the wall's place: under the gap (never),
                # or between the gap edge and the wall (unless on another line's wall crossing ours)
                under_gap = ln.side_band(ln.W / 2, ln.a, sign) - ln.ex_walls
                inward = ln.side_band(ln.a, lo, sign) - ln.ex_walls
                off = dots.inside(under_gap) + dots.inside(inward).outside(theirs)
                if not off.is_empty():
                    offs = sorted(ln.offsets(p.bbox())[0] - ln.a for p in off.each())
                    res.add("LN.walls", f"line {ln.name} {side} wall: {off.count()} {level} closer to the signal than "
                                        f"the wall's place, centres {offs[0]:.2f} .. {offs[-1]:.2f} um behind the gap "
                                        f"edge (negative: under the gap; {lay.where(off)}), wanted none closer than "
                                        f"{lo - ln.a:g} um (the drawn rows at "
                                        f"{', '.join(f'{ln.r_wall + r - ln.a:g}' for r in rows)} um less "
                                        f"{WALL_POS_TOL_UM:g}; the model's wall: inner face "
                                        f"{ln.r_wall - wall.strip_um / 2 - ln.a:g} um behind the gap edge)")
                # stitch: along the wall's place (its drawn rows +- WALL_POS_TOL_UM), the excused parts and the bend
                # corners aside; a via of another line's wall crossing ours counts where it lies in our wall's strip
                strip = ln.side_band(ln.r_wall - wall.strip_um / 2, ln.r_wall + wall.strip_um / 2, sign)
                counted = vias.interacting(dots.inside(ln.wall_band(level, sign))) + \
                    vias.interacting(dots.inside(strip).inside(theirs))
                wpts = ln.offset(ln.body, sign * ln.r_wall)
                corners = db.Region()
                for (x, y) in wpts[1:-1]:
                    corners += lay.box(x, y, wall.end_margin_um + pitch)
                probe = lay.path(wpts, THIN_UM) - ln.ex_walls - corners
                cov[level] = round(lay.length(probe), 3)
                if probe.is_empty():
                    res.add("LN.walls", f"line {ln.name} {side} wall: {level} cannot be checked: the wall is left out "
                                        f"over the whole body ({ln.body_len:g} um; {_why_out(res, ln.name)})")
                    continue
                reach = counted.sized(round((limit - size) / 2 / lay.dbu))
                bare = sorted(((lay.length(db.Region(p)), p) for p in (probe - reach).each()), key=lambda t: -t[0])
                if bare:
                    ln_, p = bare[0]
                    c = p.bbox().center().to_dtype(lay.dbu)
                    more = f"; {len(bare) - 1} more such stretches" if len(bare) > 1 else ""
                    place = (f"the wall's place: {lo - ln.a:g} .. "
                             f"{ln.r_wall + max(rows) + WALL_POS_TOL_UM - ln.a:g} um behind the gap edge")
                    if counted.is_empty():
                        what = f"no {level} at the wall's place over the {lay.length(probe):.2f} um checked"
                    else:
                        what = f"a {ln_ + limit:.2f} um stretch with no {level} at the wall's place"
                    res.add("LN.walls", f"line {ln.name} {side} wall: {what}, centred at ({c.x:.2f}, {c.y:.2f}) um "
                                        f"({counted.count()} {level} there on this wall{more}), wanted at most "
                                        f"{limit:g} um centre to centre ({WALL_GAP_PITCHES:g} pitches of {pitch:g} um; "
                                        f"{place})")
    hole = round(wall.slot_um / lay.dbu)
    for ln in lines:
        zone = lay.path(ln.body, ln.tw) - all_slots - ln.ex_walls
        miss = [p for p in (zone - m1).each() if p.bbox().width() > hole or p.bbox().height() > hole]
        ln.coverage["plane_um2"] = round(lay.area(zone), 1)
        if miss:
            big = max(miss, key=lambda p: p.area())
            bb = big.bbox().to_dtype(lay.dbu)
            res.add("LN.walls", f"line {ln.name}: Metal1 plane open under the cross-section at {lay.where(big.bbox())}"
                                f" ({bb.width():.2f} x {bb.height():.2f} um; {len(miss)} such opening"
                                f"{'s' if len(miss) > 1 else ''}), wanted none larger than {wall.slot_um:g} x "
                                f"{wall.slot_um:g} um besides the lines' slots")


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
        ln.coverage["marker_um"] = round(mk, 4)
        if abs(mk - ln.L) > tol + 1e-9:
            n = len(pieces.get(ln.name, []))
            res.add("LN.length", f"line {ln.name}: marker {mk:.3f} um long ({n} piece{'s' if n != 1 else ''}) "
                                 f"at {lay.where(ln.thin)}, wanted L_um = {ln.L:g} um +- {tol:g}")
        if lvs_L_um is not None:
            lv = lvs_L_um.get(ln.name)
            if lv is None:
                res.add("LN.length", f"line {ln.name}: LVS extracted no L for it, wanted {ln.L:g} um")
            elif abs(float(lv) - mk) > tol + 1e-9 or abs(float(lv) - ln.L) > tol + 1e-9:
                res.add("LN.length", f"line {ln.name}: LVS extracted L = {float(lv):.3f} um, the marker is "
                                     f"{mk:.3f} um, wanted L_um = {ln.L:g} um +- {tol:g}")
        if abs(ln.body_len - ln.L) > tol + 1e-9:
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
            res.add("LN.nofill", f"{name} nofill ({layer}/{NOFILL_DATATYPE}) leaves {lay.area(left):.4f} um2 of the "
                                 f"block uncovered at {lay.where(left)}, wanted 0")


# ============================================================================================ command line
def _worker() -> int:
    try:
        job = json.loads(sys.stdin.read())
        res = _check_here(Path(job["gds"]), job["cell"], job["sidecar"], job.get("lvs_L_um"),
                          job.get("where") or "sidecar")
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
        lvs_L = read_sidecar(args.lvs_L, "LVS lengths") if args.lvs_L else None
        res = check(args.gds, args.cell, args.sidecar, lvs_L)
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
