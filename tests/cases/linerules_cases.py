"""Planted cases for lumnet/linerules.py (deliberate test bugs). Each case draws the same clean layout with
layout/tline.draw_line (no fault option: the product has no fault switch) and then edits the drawn shapes of that
copy here, in this script: every edit below is a deliberate test bug, just inside (the rules must pass it) or just past
(they must fail it) one term of one rule, on one line while the other line stays as drawn. Run in a Python with
klayout.db (kit.python_exe()):

    python tests/cases/linerules_cases.py lines <out folder>
        -> one <case>.gds + <case>.json per case (the two-line layout's and the tee's), and an index on stdout
           (LINERULES_CASES {...})
    python tests/cases/linerules_cases.py stage <stage.gds> <stage.json> <out folder>
        -> edited copies of a drawn stage (LINERULES_STAGE {...}): the three escapes of issue 13 on its short lines
    python tests/cases/linerules_cases.py listed <stage.gds> <stage.json> <out folder>
        -> edited copies of a drawn stage (LINERULES_LISTED {...}): a gap strip and a wall moved in, on each line
           whose findings stand on the unmet list (the clean-layout gate must fail on each)
    python tests/cases/linerules_cases.py routes <stage.gds> <stage.json> <out folder>
        -> edited copies of a drawn stage (LINERULES_ROUTES {...}): a Metal5 route crossing under each line

The layout ("line" cell): two lines of w = 6 um (s 8, g 12), 2 um stubs, nofill over the block:
    T1  long and bent: centreline (0,0) -> (150,0) -> (150,100), marker L = 246 um; on its first run the left
        (+y) ground strip spans y = 11 .. 23 um and the left wall's drawn rows sit at y = 17.6 / 18.0 / 18.4 um
        (Via1..Via4 at 18 -+ 0.4, TopVia1 at 18 -+ 0.42, TopVia2 at 18);
    T2  short and straight: centreline (0,200) -> (13,200), marker L = 9 um (a body under the 21 um that the rules
        used to leave unchecked: like the stage's Tser 9, Ts1 13, Ts2 16.5, Tlb 4.5 um); walls at y = 200 -+ 18.
Left and right are taken along the direction of travel (both lines start along +x: left is +y).

The tee ("line" cell too): through lines A (0,0) -> (98.5,0) and B (101.5,0) -> (160,0), side line C (100,3) ->
(100,80), joined as layout/stage.py joins lines (signals and the junction patch kept, grounds merged and kept s from
every signal, wall vias under the ground less 1 um); its cases edit the joined shapes at the edge of what the rules
leave out at a junction.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from layout.tline import LAYERS, WallSpec, draw_line  # noqa: E402
from lumnet.cpw import CrossSection  # noqa: E402

CELL = "line"
W = 6.0
S, G = CrossSection().s_um, CrossSection().g_um
A = W / 2 + S                       # gap edge from the centreline (11 um)
R_WALL = 18.0                       # wall centre from the centreline (layout/tline.py: A + 1 + 1 + (12 - 2) / 2)
LINES = {
    "T1": {"points": [(0.0, 0.0), (150.0, 0.0), (150.0, 100.0)], "L": 246.0, "y0": 0.0, "span": (40.0, 110.0)},
    "T2": {"points": [(0.0, 200.0), (13.0, 200.0)], "L": 9.0, "y0": 200.0, "span": (-1.0, 14.0)},
}
NOFILL = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
VIA_LEVELS = ("TopVia2", "TopVia1", "Via4", "Via3", "Via2", "Via1")
WALL_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
# the levels between the signal's TopMetal2 and the Metal1 plane (lumnet/linerules.py LOWER_LEVELS); MIM is not in
# layout/tline.py's LAYERS
LOWER = {"MIM": (36, 0)}
LOWER_LEVELS = ("Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1")
REACH = R_WALL - WallSpec().strip_um / 2 - 0.5      # the lower region's reach: the walls' inner faces less 0.5 um
DBU = 0.001


def _box(x0, y0, x1, y1) -> db.Region:
    return db.Region(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).to_itype(DBU))


def _level(level: str):
    """(size, pitch) of a wall level (WallSpec)."""
    w = WallSpec()
    if level == "TopVia2":
        return w.tv2_um, w.tv2_pitch_um
    if level == "TopVia1":
        return w.tv1_um, w.tv1_pitch_um
    return w.via_um, w.via_pitch_um


class Case:
    """The clean layout, drawn by draw_line; the edit methods below plant one deliberate test bug each."""

    def __init__(self, ends: dict | None = None):
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self.top = self.ly.create_cell(CELL)
        self.points, self.L, self.drawn = {}, {}, {}
        for name, spec in LINES.items():
            pts = [tuple(p) for p in spec["points"]]
            if ends and name in ends:                       # a line drawn longer or shorter than its L_um
                (x, y) = pts[-1]
                dx, dy = ends[name]
                pts[-1] = (round(x + dx, 3), round(y + dy, 3))
            self.points[name] = [list(p) for p in pts]
            self.L[name] = spec["L"]
            self.drawn[name] = draw_line(self.top, pts, CrossSection(w_um=W)).res_length_um
        self.nofill = {k: None for k in NOFILL}             # None: the block's bounding box
        self.zones = {}

    # ------------------------------------------------------------------ shape access
    def li(self, name):
        return self.ly.layer(*LAYERS[name])

    def region(self, name) -> db.Region:
        return db.Region(self.top.begin_shapes_rec(self.li(name)))

    def replace(self, name, reg: db.Region):
        self.top.shapes(self.li(name)).clear()
        self.top.shapes(self.li(name)).insert(reg)

    def add(self, name, reg: db.Region):
        self.top.shapes(self.li(name)).insert(reg)

    def add_level(self, name, reg: db.Region):
        """Add shapes on a metal level between TopMetal2 and Metal1 (the MIM plate too, 36/0)."""
        self.top.shapes(self.ly.layer(*LOWER.get(name, LAYERS.get(name)))).insert(reg)

    def cut(self, name, reg: db.Region):
        self.replace(name, self.region(name).merged() - reg)

    # ------------------------------------------------------------------ edits (deliberate test bugs)
    def wall_vias(self, line: str, level: str, side: int = +1):
        """(x of each via column, the via boxes) of one level on one wall of a line's first run."""
        y = LINES[line]["y0"] + side * R_WALL
        x0, x1 = LINES[line]["span"] if line == "T2" else (2.0, 147.5)
        cols = {}
        for p in self.region(level).each():
            c = p.bbox().center()
            cx, cy = c.x * DBU, c.y * DBU
            if abs(cy - y) < 1.0 and x0 <= cx <= x1:
                cols.setdefault(round(cx, 3), []).append(p.bbox())
        return dict(sorted(cols.items()))

    def stretch(self, line: str, level: str, D: float, side: int = +1, at: float | None = None):
        """Deliberate test bug: one level of one wall gets a via-free stretch of D um centre to centre (all rows):
        the via columns after the one at x >= `at` are removed up to D, and one column is put at D."""
        cols = self.wall_vias(line, level, side)
        xs = list(cols)
        at = (LINES[line]["span"][0] + 20.0) if at is None and line == "T1" else at
        i0 = 0 if at is None else next(i for i, x in enumerate(xs) if x >= at)
        x0 = xs[i0]
        size, _ = _level(level)
        gone = [x for x in xs if x0 < x <= x0 + D + size + 0.1]
        keep = db.Region()
        for p in self.region(level).each():
            c = p.bbox().center()
            if round(c.x * DBU, 3) in gone and abs(c.y * DBU - (LINES[line]["y0"] + side * R_WALL)) < 1.0:
                continue
            keep.insert(p)
        for b in cols[x0]:                                   # the new column at x0 + D (every row of this level)
            keep.insert(b.moved(round(D / DBU), 0))
        self.replace(level, keep)
        return x0, x0 + D

    def move_wall(self, line: str, d: float, side: int = +1):
        """Deliberate test bug: one wall of a line's first run (its vias at every level and its Metal2..TopMetal1
        strip) moved across by d um: d < 0 towards the signal (inwards), d > 0 away from it (outwards)."""
        y0 = LINES[line]["y0"] + side * R_WALL
        xa, xb = LINES[line]["span"]
        sel = _box(xa, y0 - 1.6, xb, y0 + 1.6)
        dy = round(side * d / DBU)
        for name in VIA_LEVELS:
            keep = db.Region()
            for p in self.region(name).each():
                c = p.bbox().center()
                if xa <= c.x * DBU <= xb and abs(c.y * DBU - y0) < 1.0:
                    keep.insert(p.moved(0, dy))
                else:
                    keep.insert(p)
            self.replace(name, keep)
        for name in WALL_METALS:
            m = self.region(name).merged()
            self.replace(name, (m - sel) + (m & sel).moved(0, dy))

    def move_vias(self, line: str, d: float, xa: float, xb: float, side: int = +1):
        """Deliberate test bug: the wall's vias (every level) between x = xa and xb moved across by d um (d < 0:
        towards the signal), the wall's metal left in place."""
        y0 = LINES[line]["y0"] + side * R_WALL
        dy = round(side * d / DBU)
        for name in VIA_LEVELS:
            keep = db.Region()
            for p in self.region(name).each():
                c = p.bbox().center()
                hit = xa <= c.x * DBU <= xb and abs(c.y * DBU - y0) < 1.0
                keep.insert(p.moved(0, dy) if hit else p)
            self.replace(name, keep)

    def write(self, folder: Path, name: str) -> dict:
        bb = self.top.bbox().to_dtype(DBU)
        for lname, layer in NOFILL.items():
            if lname not in self.nofill:
                continue
            short = self.nofill[lname] or 0.0               # a nofill short of the block's right edge by `short`
            self.top.shapes(self.ly.layer(layer, 23)).insert(
                db.DBox(bb.left, bb.bottom, bb.right - short, bb.top).to_itype(DBU))
        gds, side = folder / f"{name}.gds", folder / f"{name}.json"
        self.ly.write(str(gds))
        lines = []
        for n in LINES:
            rec = {"name": n, "nets": [f"{n}_a", f"{n}_b"], "L_um": self.L[n], "W_um": W, "points_um": self.points[n],
                   "drawn_marker_um": self.drawn[n]}
            if n in self.zones:
                rec["end_zones_um"], rec["end_zone_why"] = self.zones[n], "a test"
            lines.append(rec)
        sidecar = {"cell": CELL, "bbox_um": [bb.left, bb.bottom, bb.right, bb.top], "lines": lines}
        side.write_text(json.dumps(sidecar, indent=1))
        return {"gds": str(gds), "sidecar": str(side)}


def _span(line: str):
    """The span of a line's first run that an edit covers: 30 um of T1 away from its ends and bend, T2's whole body."""
    return (60.0, 90.0) if line == "T1" else (2.0, 11.0)


def build(folder: Path) -> dict:
    """Every case: {name: {"gds", "sidecar"}}. The tests (tests/test_linerules.py, LIMITS) hold what each must give."""
    folder.mkdir(parents=True, exist_ok=True)
    out = {}

    def done(c: Case, name: str):
        out[name] = c.write(folder, name)

    done(Case(), "ok")
    tol = 0.04          # linerules.GAP_TOL_UM: the cases sit 0.005 um either side of it
    for line in LINES:
        y0 = LINES[line]["y0"]
        xa, xb = _span(line)
        for side, sgn in (("left", +1), ("right", -1)):
            # LN.xsection gap narrowed from the ground side: a TopMetal2 strip on the ground strip's inner edge
            for tag, w in (("in", tol - 0.005), ("past", tol + 0.005)):
                c = Case()
                c.add("TopMetal2", _box(xa, y0 + sgn * A, xb, y0 + sgn * (A - w)))   # deliberate test bug
                done(c, f"{line}_gap_narrow_{side}_{tag}")
            # LN.xsection gap widened: the ground strip's inner edge pulled back
            for tag, w in (("in", tol - 0.005), ("past", tol + 0.005)):
                c = Case()
                c.cut("TopMetal2", _box(xa, y0 + sgn * A, xb, y0 + sgn * (A + w)))   # deliberate test bug
                done(c, f"{line}_gap_wide_{side}_{tag}")
            # LN.xsection gap narrowed from the signal side: the signal's edge widened
            for tag, w in (("in", tol - 0.005), ("past", tol + 0.005)):
                c = Case()
                c.add("TopMetal2", _box(xa, y0 + sgn * W / 2, xb, y0 + sgn * (W / 2 + w)))   # deliberate test bug
                done(c, f"{line}_signal_wide_{side}_{tag}")
        # the escape on Ts2: the gap narrowed from 8 to 5 um over the whole body (T1: over 30 um)
        c = Case()
        c.add("TopMetal2", _box(xa, y0 + A - 3.0, xb, y0 + A))                       # deliberate test bug
        done(c, f"{line}_gap_5um")
        # LN.xsection: the ground strip's outer 2.0 um gone (allowed) vs 2.1 um
        for tag, loss in (("in", 2.0), ("past", 2.1)):
            c = Case()
            c.cut("TopMetal2", _box(xa, y0 + A + G - loss, xb, y0 + A + G + 1.0))     # deliberate test bug
            done(c, f"{line}_ground_loss_{tag}")
        # LN.xsection: a 0.1 um notch in the signal's edge (past the 0.04 um tolerance)
        c = Case()
        c.cut("TopMetal2", _box(xa, y0 + W / 2 - 0.1, xa + 5.0, y0 + W / 2))          # deliberate test bug
        done(c, f"{line}_signal_notch")
        # LN.walls stitch, one level of the left wall only, the others whole: a stretch 0.01 um past / inside
        # WALL_GAP_PITCHES (2.5) pitches, centre to centre
        for level in VIA_LEVELS:
            _, pitch = _level(level)
            for tag, dD in (("in", -0.01), ("past", +0.01)):
                c = Case()
                c.stretch(line, level, 2.5 * pitch + dD)                                # deliberate test bug
                done(c, f"{line}_walls_{level}_{tag}")
        # the escape on Ts2: no wall via at any level on either wall (T1: over its first run)
        c = Case()
        for level in VIA_LEVELS:
            for sgn in (+1, -1):
                cols = c.wall_vias(line, level, sgn)
                gone = db.Region()
                for bs in cols.values():
                    for b in bs:
                        gone.insert(b)
                c.replace(level, c.region(level) - gone)                                # deliberate test bug
        done(c, f"{line}_walls_none")
        # LN.walls place: the left wall moved across (inwards d < 0, outwards d > 0)
        for tag, d in (("in_0p45", -0.45), ("in_0p55", -0.55), ("in_2", -2.0),
                       ("out_0p45", 0.45), ("out_0p55", 0.55), ("out_1p25", 1.25), ("out_1p35", 1.35),
                       ("out_2", 2.0)):
            c = Case()
            c.move_wall(line, d)                                                        # deliberate test bug
            done(c, f"{line}_wall_{tag}")
        # LN.walls plane: a Metal1 opening under the signal of the slot's size (allowed) vs 0.2 um larger
        for tag, h in (("in", WallSpec().slot_um), ("past", WallSpec().slot_um + 0.2)):
            c = Case()
            xm = (xa + xb) / 2
            c.cut("Metal1", _box(xm, y0 - h / 2, xm + h, y0 + h / 2))                   # deliberate test bug
            done(c, f"{line}_plane_hole_{tag}")
        # LN.marker: the marker split in two by a 1 um gap in the middle of the body
        c = Case()
        xm = (xa + xb) / 2
        c.cut("TopMetal2.res", _box(xm - 0.5, y0 - 10.0, xm + 0.5, y0 + 10.0))         # deliberate test bug
        done(c, f"{line}_marker_split")
        # LN.length: the whole line drawn short / long of its L_um (the sidecar records the drawn centreline)
        for tag, dl in (("short_in", -0.005), ("short_past", -0.02), ("long_in", 0.005), ("long_past", 0.02)):
            end = (0.0, dl) if line == "T1" else (dl, 0.0)
            done(Case(ends={line: end}), f"{line}_length_{tag}")                        # deliberate test bug
        # LN.length (and LN.marker): the marker alone cut short at the line's end
        for tag, dl in (("in", 0.005), ("past", 0.02)):
            c = Case()
            ex, ey = LINES[line]["points"][-1]
            if line == "T1":        # its end runs +y: the marker ends at y = 100 - 2 (stub)
                c.cut("TopMetal2.res", _box(ex - 5.0, ey - 2.0 - dl, ex + 5.0, ey))     # deliberate test bug
            else:
                c.cut("TopMetal2.res", _box(ex - 2.0 - dl, ey - 5.0, ex, ey + 5.0))     # deliberate test bug
            done(c, f"{line}_marker_short_{tag}")
        # LN.xsection, the lower region: metal between the signal's TopMetal2 and the Metal1 plane. A plate across the
        # cross-section out to the walls' centres, 3 um along, on one level at a time
        for level in LOWER_LEVELS:
            c = Case()
            c.add_level(level, _box(xa, y0 - R_WALL, xa + 3.0, y0 + R_WALL))            # deliberate test bug
            done(c, f"{line}_lower_{level}")
        for side, sgn in (("left", +1), ("right", -1)):
            # the wall's TopMetal1 strip widened towards the signal: its inner edge 0.01 um behind / past the reach
            for tag, d in (("in", 0.01), ("past", -0.01)):
                c = Case()
                c.add_level("TopMetal1", _box(xa, y0 + sgn * (REACH + d), xb, y0 + sgn * (R_WALL - 1.0)))  # test bug
                done(c, f"{line}_lower_{side}_{tag}")
            # a 1 um Metal5 square in the middle of the gap
            c = Case()
            c.add_level("Metal5", _box(xa + 1.0, y0 + sgn * (W / 2 + 3.5), xa + 2.0, y0 + sgn * (W / 2 + 4.5)))
            done(c, f"{line}_lower_gap_{side}")                                         # deliberate test bug
        # a 1 um MIM square under the signal's centre
        c = Case()
        c.add_level("MIM", _box(xa + 1.0, y0 - 0.5, xa + 2.0, y0 + 0.5))               # deliberate test bug
        done(c, f"{line}_lower_signal")
        # a declared zone of 4 um at the start: a plate under the signal ending 0.1 um inside / past it
        for tag, d in (("in", -0.1), ("past", 0.1)):
            c = Case()
            c.zones[line] = [4.0, None]
            c.add_level("Metal4", _box(2.0, y0 - 2.0, 6.0 + d, y0 + 2.0))                # deliberate test bug
            done(c, f"{line}_lower_zone_{tag}")
        # the declared end zones: one that leaves body to check, and two that together cover the whole body
        c = Case()
        c.zones[line] = [4.0, None]
        done(c, f"{line}_zone_start_4")
        c = Case()
        if line == "T2":        # 4.5 + 5 um of a 9 um body
            c.zones[line] = [4.5, 5.0]
            done(c, f"{line}_zones_cover")
        else:                   # longer than the cross-section's half-width W/2 + s + g = 23 um
            c.zones[line] = [23.5, None]
            done(c, f"{line}_zone_over_half")

    # the greatest value a message reports, on unequal inputs in both orders: two Via2 stretches on T1's left wall
    # (2.41 and 3.21 um), and two spans of its wall's vias moved inwards (0.6 and 1.0 um): the message names the
    # longer stretch and the nearer via whichever comes first along the line
    for tag, first, second in (("ab", 2.41, 3.21), ("ba", 3.21, 2.41)):
        c = Case()
        c.stretch("T1", "Via2", first, at=50.0)                                         # deliberate test bug
        c.stretch("T1", "Via2", second, at=80.0)                                        # deliberate test bug
        done(c, f"T1_walls_two_stretches_{tag}")
    for tag, first, second in (("ab", -0.6, -1.0), ("ba", -1.0, -0.6)):
        c = Case()
        c.move_vias("T1", first, 50.0, 60.0)                                            # deliberate test bug
        c.move_vias("T1", second, 80.0, 90.0)                                           # deliberate test bug
        done(c, f"T1_wall_two_moves_{tag}")

    # LN.marker: a marker piece of no line
    c = Case()
    c.add("TopMetal2.res", _box(60.0, 40.0, 70.0, 47.0))                                # deliberate test bug
    done(c, "marker_orphan")
    # LN.nofill: one layer's nofill short of the block by 0.01 um while the others cover; one layer's missing
    c = Case()
    c.nofill["Metal3"] = 0.01                                                           # deliberate test bug
    done(c, "nofill_metal3_short")
    c = Case()
    c.nofill["TopMetal1"] = 0.01                                                        # deliberate test bug
    done(c, "nofill_topmetal1_short")
    c = Case()
    del c.nofill["Metal3"]                                                              # deliberate test bug
    done(c, "nofill_no_metal3")
    # input that the rules cannot read: a layer they need gone from the cell
    c = Case()
    c.replace("Via3", db.Region())                                                      # deliberate test bug
    done(c, "no_via3_layer")
    return out


# ============================================================================================ a tee
TEE = {"A": [(0.0, 0.0), (98.5, 0.0)],            # through line, stops 1.5 um short of the tee at x = 100
       "B": [(101.5, 0.0), (160.0, 0.0)],         # through line on the other side
       "C": [(100.0, 3.0), (100.0, 80.0)]}        # side line, from A's and B's signal edge up
TEE_D = [(50.0, 3.0), (50.0, 60.0)]               # a line whose band crosses A in the middle of A's body


def tee(folder: Path, name: str, with_d: bool = False, edit=None) -> dict:
    """A tee of three lines joined as a block joins them (layout/stage.py): each drawn by draw_line, the signals
    (and the 3 um junction patch between A and B) kept, the ground strips merged and kept s = 8 um from every
    signal, the wall vias kept under that ground less 1 um, the Metal1 planes merged. `edit(layers)` then plants
    a deliberate test bug in the joined shapes ({layer name: Region})."""
    ly = db.Layout()
    ly.dbu = DBU
    top = ly.create_cell(CELL)
    lines = dict(TEE, **({"D": TEE_D} if with_d else {}))
    raw = {n: db.Region() for n in LAYERS}
    sig = _box(98.5, -W / 2, 101.5, W / 2)
    recs = []
    for n, pts in lines.items():
        sc = ly.create_cell(f"_{n}")
        r = draw_line(sc, pts, CrossSection(w_um=W))
        for lname in LAYERS:
            raw[lname].insert(sc.begin_shapes_rec(ly.layer(*LAYERS[lname])))
        sig += db.Region(db.DPath([db.DPoint(*p) for p in pts], W).to_itype(DBU).polygon())
        recs.append({"name": n, "nets": [f"{n}_a", f"{n}_b"], "L_um": r.res_length_um, "W_um": W,
                     "points_um": [list(p) for p in pts]})
        ly.delete_cell(sc.cell_index())
    sig.merge()
    ground = (raw["TopMetal2"] - sig.sized(round(S / DBU))).merged()
    under = ground.sized(round(-1.0 / DBU))
    out = {"TopMetal2": (sig + ground).merged(), "TopMetal2.res": raw["TopMetal2.res"].merged(),
           "Metal1": raw["Metal1"].merged()}
    for m in WALL_METALS:
        out[m] = (raw[m] & ground).merged()
    for v in VIA_LEVELS:
        out[v] = raw[v].inside(under)
    if edit is not None:
        edit(out)
    for lname, reg in out.items():
        top.shapes(ly.layer(*LAYERS[lname])).insert(reg)
    bb = top.bbox()
    for layer in NOFILL.values():
        top.shapes(ly.layer(layer, 23)).insert(bb)
    gds, side = folder / f"{name}.gds", folder / f"{name}.json"
    ly.write(str(gds))
    side.write_text(json.dumps({"cell": CELL, "lines": recs}, indent=1))
    return {"gds": str(gds), "sidecar": str(side)}


def _drop_vias(out: dict, box: db.Region):
    """Deliberate test bug: every wall via (all levels) inside `box` removed."""
    for v in VIA_LEVELS:
        out[v] = out[v].outside(box)


def tees(folder: Path) -> dict:
    """The tee clean, and each with one deliberate test bug at the edge of what the rules leave out at a junction:
    A's end window is its last END_UM = 10.5 um of body (x 86 .. 96.5), C's band (signal and gaps) spans x 89 .. 111,
    A's upper wall runs at y = 18 and is left out from x = 86.5 on (C's band + 2.5 um)."""
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "tee_ok": tee(folder, "tee_ok"),
        # walls: A's upper wall vias gone from x = 87 (inside what is left out) / from x = 80 (past it)
        "tee_A_walls_in": tee(folder, "tee_A_walls_in", edit=lambda o: _drop_vias(o, _box(87.0, 15.0, 97.0, 21.0))),
        "tee_A_walls_past": tee(folder, "tee_A_walls_past",
                                edit=lambda o: _drop_vias(o, _box(80.0, 15.0, 97.0, 21.0))),
        # gap: never left out, in A's end window either: a 0.05 um TopMetal2 strip on A's upper gap edge at x 86.5-88.5
        "tee_A_gap_in_window": tee(folder, "tee_A_gap_in_window",
                                   edit=lambda o: o.update({"TopMetal2": (o["TopMetal2"] + _box(
                                       86.5, A - 0.05, 88.5, A)).merged()})),
        # ground: left out only inside C's band: A's upper ground cut at x 86.5 .. 88.5 (in its end window, outside
        # C's band) fails
        "tee_A_ground_outside_band": tee(folder, "tee_A_ground_outside_band",
                                         edit=lambda o: o.update({"TopMetal2": o["TopMetal2"] - _box(
                                             86.5, A, 88.5, A + 2.0)})),
        # the lower region: under A's signal never left out, in A's end window either: a Metal5 square at x 90 .. 92
        "tee_A_lower_signal_in_window": tee(folder, "tee_A_lower_signal_in_window",
                                            edit=lambda o: o.update({"Metal5": o["Metal5"] + _box(90.0, -1.0, 92.0,
                                                                                                  1.0)})),
        # behind A's upper gap edge, left out only where the walls are: TopMetal1 at x 86.6 .. 88.6 (C's band + 2.5 um
        # reaches x 86.5) passes, at x 84.5 .. 86.3 fails; y 11.5 .. 13 lies in C's own left-out start (A's band)
        "tee_A_lower_ground_in": tee(folder, "tee_A_lower_ground_in",
                                     edit=lambda o: o.update({"TopMetal1": o["TopMetal1"] + _box(86.6, 11.5, 88.6,
                                                                                                 13.0)})),
        "tee_A_lower_ground_past": tee(folder, "tee_A_lower_ground_past",
                                       edit=lambda o: o.update({"TopMetal1": o["TopMetal1"] + _box(84.5, 11.5, 86.3,
                                                                                                   13.0)})),
        # a line D whose band crosses A in the middle of A's body (x 39 .. 61): nothing is left out there
        "tee_with_d": tee(folder, "tee_with_d", with_d=True),
    }


# ============================================================================================ stage copies
def _stage_line(side: dict, name: str) -> dict:
    return next(ln for ln in side["lines"] if ln["name"] == name)


def _body_box(ln: dict, lo: float, hi: float, sign: int, stub: float = 2.0) -> db.DBox:
    """The box between offsets lo and hi (um from the centreline) on one side of a straight horizontal line's body."""
    (x0, y), (x1, _) = ln["points_um"][0], ln["points_um"][-1]
    xa, xb = min(x0, x1) + stub, max(x0, x1) - stub
    s = sign if x1 > x0 else -sign                      # left of +x travel is +y
    return db.DBox(xa, y + s * lo, xb, y + s * hi)


def _flat_copy(gds: Path, cell: str):
    """A drawn layout read afresh, its top cell flattened: (layout, top cell, layer index by name)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    top.flatten(True)
    return ly, top, lambda n: ly.layer(*LAYERS[n])


def stage(gds: Path, sidef: Path, folder: Path) -> dict:
    """Edited copies of a drawn stage (deliberate test bugs), the escapes of issue 13 on its short lines:
    Ts2 with no wall via at any level on either wall, Ts2's left gap narrowed from 8 to 5 um over its body, Tlb's
    right wall (its only one: its left side lies in Tl2's gaps) moved 2 um towards the signal."""
    folder.mkdir(parents=True, exist_ok=True)
    side = json.loads(Path(sidef).read_text())
    out = {}
    for name in ("ts2_no_wall_vias", "ts2_gap_5um", "tlb_wall_in_2"):
        ly, top, li = _flat_copy(gds, side["cell"])

        if name == "ts2_no_wall_vias":
            ln = _stage_line(side, "Ts2")
            for sign in (+1, -1):
                box = db.Region(_body_box(ln, R_WALL - 1.5, R_WALL + 1.5, sign, stub=0.0).to_itype(ly.dbu))
                for level in VIA_LEVELS:
                    r = db.Region(top.shapes(li(level)))
                    top.shapes(li(level)).clear()
                    top.shapes(li(level)).insert(r.not_interacting(box))                   # deliberate test bug
            at = _body_box(ln, R_WALL - 1.5, R_WALL + 1.5, +1, stub=0.0)
        elif name == "ts2_gap_5um":
            ln = _stage_line(side, "Ts2")
            at = _body_box(ln, A - 3.0, A, -1)      # right of +x travel: below; Ts2's other side meets Tl2's gaps
            top.shapes(li("TopMetal2")).insert(at.to_itype(ly.dbu))                          # deliberate test bug
        else:
            ln = _stage_line(side, "Tlb")
            sel = _body_box(ln, R_WALL - 1.6, R_WALL + 1.6, -1, stub=0.0)
            box = db.Region(sel.to_itype(ly.dbu))
            (x0, _), (x1, _) = ln["points_um"][0], ln["points_um"][-1]
            dy = round((2.0 if x1 > x0 else -2.0) / ly.dbu)        # the right (-y) wall 2 um towards the signal
            for level in VIA_LEVELS + WALL_METALS:
                r = db.Region(top.shapes(li(level)))
                if level in VIA_LEVELS:
                    moved = r.inside(box)
                    rest = r - moved
                else:
                    moved = r & box
                    rest = r - box
                top.shapes(li(level)).clear()
                top.shapes(li(level)).insert(rest)
                top.shapes(li(level)).insert(moved.moved(0, dy))                          # deliberate test bug
            at = sel
        path = folder / f"{name}.gds"
        ly.write(str(path))
        out[name] = {"gds": str(path), "line": ln["name"], "at_um": [at.left, at.bottom, at.right, at.top]}
    return out


# the stage's lines whose findings stand on the unmet list (LN.walls and LN.xsection on each): a new finding on one of
# them must fail the sign-off's clean-layout gate like one on any other line
LISTED_LINES = ("Tser", "Tlb", "Tsh", "Tla", "Tl1", "Tl2")
MOVE_UM = 2.0                       # a wall moved this far towards the signal
STRIP_UM = 3.0                      # a TopMetal2 strip this wide in a gap, joined to the ground: the gap 8 -> 5 um


def _longest_run(ln: dict):
    """(start point, unit direction, length) of the line's longest straight run (its stubs included)."""
    pts = [tuple(map(float, p)) for p in ln["points_um"]]
    seg = max(zip(pts, pts[1:]), key=lambda ab: abs(ab[1][0] - ab[0][0]) + abs(ab[1][1] - ab[0][1]))
    (x0, y0), (x1, y1) = seg
    n = abs(x1 - x0) + abs(y1 - y0)
    return (x0, y0), ((x1 - x0) / n, (y1 - y0) / n), n


def _run_box(ln: dict, lo: float, hi: float, side: int, half: float) -> db.DBox:
    """The box between offsets lo and hi (um from the centreline) on one side (+1: left of the direction of drawing)
    of the middle 2 * half um of the line's longest run."""
    (x0, y0), (ux, uy), n = _longest_run(ln)
    mx, my = x0 + ux * n / 2, y0 + uy * n / 2
    nx, ny = -uy * side, ux * side                      # the side's normal
    xs = [mx - ux * half + nx * lo, mx + ux * half + nx * hi]
    ys = [my - uy * half + ny * lo, my + uy * half + ny * hi]
    return db.DBox(min(xs), min(ys), max(xs), max(ys))


def _half(ln: dict) -> float:
    """Half the stretch an edit covers: 30 um, or 45 % of the longest run's body (its stubs taken off) when shorter."""
    return min(30.0, 0.45 * (_longest_run(ln)[2] - 4.0))


def listed(gds: Path, sidef: Path, folder: Path) -> dict:
    """Edited copies of a drawn stage (deliberate test bugs), two per line whose findings stand on the unmet list
    (LISTED_LINES), each in the middle of the line's longest run, away from the pad and cap ends those findings
    are about: `<line>_gap_strip`, a 3 um TopMetal2 strip in one gap joined to that side's ground (the gap 5 um where
    the model wants 8), on the first side whose ground strip is drawn there (else on the first side whose gap is
    free); `<line>_wall_in`, one wall's metal
    strips and vias moved 2 um towards the signal there, on the first side whose wall holds vias at every level there
    (else at some level)."""
    folder.mkdir(parents=True, exist_ok=True)
    side_rec = json.loads(Path(sidef).read_text())
    out = {}
    for name in LISTED_LINES:
        ln = _stage_line(side_rec, name)
        a = ln["W_um"] / 2 + S                          # the gap's outer edge from the centreline
        r_wall = ln["W_um"] / 2 + S + 1 + 1 + (G - 2) / 2
        half = _half(ln)
        for edit in ("gap_strip", "wall_in"):
            ly, top, li = _flat_copy(gds, side_rec["cell"])

            def reg(n, box):
                return db.Region(top.shapes(li(n))) & db.Region(box.to_itype(ly.dbu))
            done = None
            # a gap strip goes on a side whose ground strip is drawn there (joined to it), else on a side whose gap
            # is free (Tser: no ground strip at s = 8 um on either side of its body, the pads' keep-outs)
            # a wall moved in: on a side whose wall holds vias at every level there, else at some level (Tser: its
            # right wall holds Via1 .. Via4 alone in the middle of its body, its left none)
            for sd, joined in ((+1, True), (-1, True), (+1, False), (-1, False)):
                if edit == "gap_strip":
                    gap, edge = _run_box(ln, ln["W_um"] / 2, a, sd, half), _run_box(ln, a, a + 1.0, sd, half)
                    if reg("TopMetal2", gap).is_empty() and (not joined or reg("TopMetal2", edge).area() >=
                                                             0.9 * edge.to_itype(ly.dbu).area()):
                        done = _run_box(ln, a - STRIP_UM, a + 0.5, sd, half)
                        top.shapes(li("TopMetal2")).insert(done.to_itype(ly.dbu))            # deliberate test bug
                        break
                else:
                    band = _run_box(ln, r_wall - 1.6, r_wall + 1.6, sd, half)
                    box = db.Region(band.to_itype(ly.dbu))
                    held = [db.Region(top.shapes(li(v))).inside(box).count() > 0 for v in VIA_LEVELS]
                    if not (all(held) if joined else any(held)):
                        continue
                    (_, _), (ux, uy), _ = _longest_run(ln)
                    nx, ny = -uy * sd, ux * sd
                    dx, dy = round(-nx * MOVE_UM / ly.dbu), round(-ny * MOVE_UM / ly.dbu)    # towards the signal
                    for level in VIA_LEVELS + WALL_METALS:
                        r = db.Region(top.shapes(li(level)))
                        moved = r.inside(box) if level in VIA_LEVELS else r & box
                        rest = r - moved if level in VIA_LEVELS else r - box
                        top.shapes(li(level)).clear()
                        top.shapes(li(level)).insert(rest)
                        top.shapes(li(level)).insert(moved.moved(dx, dy))                 # deliberate test bug
                    done = band
                    break
            if done is None:
                raise SystemExit(f"{gds}: line {name}: no side to {edit} in the middle of its longest run")
            path = folder / f"{name}_{edit}.gds"
            ly.write(str(path))
            out[f"{name}_{edit}"] = {"gds": str(path), "line": name, "edit": edit,
                                     "rule": "LN.xsection" if edit == "gap_strip" else "LN.walls",
                                     "at_um": [done.left, done.bottom, done.right, done.top]}
    return out


ROUTE_UM = 2.0                      # a Metal5 route this wide crossing under a line


def routes(gds: Path, sidef: Path, folder: Path) -> dict:
    """Edited copies of a drawn stage (deliberate test bugs), one per line of its sidecar: `<line>_m5_route`, a Metal5
    route 2 um wide crossing under the middle of the line's longest run, across its whole cross-section and past
    both walls (a supply or bias route drawn under a line): metal between the signal and the Metal1 plane."""
    folder.mkdir(parents=True, exist_ok=True)
    side_rec = json.loads(Path(sidef).read_text())
    out = {}
    for ln in side_rec["lines"]:
        name = ln["name"]
        reach = ln["W_um"] / 2 + S + G - 3.0            # past the walls' outer faces (W/2 + s + 8.5), inside the block
        box = _run_box(ln, -reach, reach, +1, ROUTE_UM / 2)
        ly, top, li = _flat_copy(gds, side_rec["cell"])
        top.shapes(li("Metal5")).insert(box.to_itype(ly.dbu))                                # deliberate test bug
        path = folder / f"{name}_m5_route.gds"
        ly.write(str(path))
        out[f"{name}_m5_route"] = {"gds": str(path), "line": name, "at_um": [box.left, box.bottom, box.right,
                                                                              box.top]}
    return out


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "lines":
        print("LINERULES_CASES " + json.dumps(dict(build(Path(sys.argv[2])), **tees(Path(sys.argv[2])))))
    elif len(sys.argv) == 5 and sys.argv[1] == "stage":
        print("LINERULES_STAGE " + json.dumps(stage(Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4]))))
    elif len(sys.argv) == 5 and sys.argv[1] == "listed":
        print("LINERULES_LISTED " + json.dumps(listed(Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4]))))
    elif len(sys.argv) == 5 and sys.argv[1] == "routes":
        print("LINERULES_ROUTES " + json.dumps(routes(Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4]))))
    else:
        print("usage: linerules_cases.py lines <out folder> | stage|listed|routes <stage.gds> <stage.json> "
              "<out folder>",
              file=sys.stderr)
        sys.exit(2)
