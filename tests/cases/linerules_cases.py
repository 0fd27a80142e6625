"""Synthetic cases for lumnet/linerules.py: one line drawn with layout/tline.draw_line, then one edit per case, each
just inside (passes) or just past (fails) a rule's limit. Run in a Python with klayout.db (kit.python_exe()):

    python tests/cases/linerules_cases.py <out folder>      -> one <case>.gds + <case>.json each, and an index on stdout

The line: centreline (0,0) -> (150,0) -> (150,100), w = 6 um (s 8, g 12), 2 um stubs: marker L = 246 um. On its first
run the left ground strip spans y = 11 .. 23 um and the left wall runs at y = 18 um.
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
NAME = "T1"
W = 6.0
POINTS = [(0.0, 0.0), (150.0, 0.0), (150.0, 100.0)]
L = 246.0
NOFILL = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
WALL_Y = 18.0             # left wall of the first run
GROUND_OUT = 23.0         # outer edge of the left ground strip on the first run
GAP_EDGE = 11.0           # inner edge of that strip (w/2 + s)


def _box(x0, y0, x1, y1) -> db.Region:
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(0.001))


class Case:
    def __init__(self, points=POINTS, **opts):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(CELL)
        self.points = [list(p) for p in points]
        self.res = draw_line(self.top, points, CrossSection(w_um=W), **opts)
        self.nofill = dict(NOFILL)
        self.L = L

    def li(self, name):
        return self.ly.layer(*LAYERS[name])

    def region(self, name) -> db.Region:
        r = db.Region(self.top.begin_shapes_rec(self.li(name)))
        return r

    def replace(self, name, reg: db.Region):
        self.top.shapes(self.li(name)).clear()
        self.top.shapes(self.li(name)).insert(reg)

    def add(self, name, reg: db.Region):
        self.top.shapes(self.li(name)).insert(reg)

    def cut(self, name, reg: db.Region):
        self.replace(name, self.region(name).merged() - reg)

    def drop_vias(self, level: str, first: int, count: int):
        """Remove `count` consecutive via positions (every row) of `level` on the left wall of the first run,
        starting with the `first`-th position at x >= 60 um."""
        vias = self.region(level)
        xs = sorted({round(p.bbox().center().x * 0.001, 3) for p in vias.each()
                     if abs(p.bbox().center().y * 0.001 - WALL_Y) < 1.0 and p.bbox().center().x * 0.001 >= 60.0})
        gone = xs[first:first + count]
        keep = db.Region()
        for p in vias.each():
            c = p.bbox().center()
            if abs(c.y * 0.001 - WALL_Y) < 1.0 and round(c.x * 0.001, 3) in gone:
                continue
            keep.insert(p)
        self.replace(level, keep)
        return gone

    def write(self, folder: Path, name: str) -> dict:
        bb = self.top.bbox()
        for lname, layer in self.nofill.items():
            self.top.shapes(self.ly.layer(layer, 23)).insert(bb)
        gds, side = folder / f"{name}.gds", folder / f"{name}.json"
        self.ly.write(str(gds))
        d = bb.to_dtype(self.ly.dbu)
        sidecar = {"cell": CELL, "bbox_um": [d.left, d.bottom, d.right, d.top],
                   "lines": [{"name": NAME, "nets": ["a", "b"], "L_um": self.L, "W_um": W, "points_um": self.points,
                              "drawn_marker_um": self.res.res_length_um}]}
        side.write_text(json.dumps(sidecar, indent=1))
        return {"gds": str(gds), "sidecar": str(side)}


def build(folder: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    wall = WallSpec()

    out["ok"] = Case().write(folder, "ok")

    # LN.xsection: the gap 0.1 um narrow (a TopMetal2 strip on the ground's inner edge) vs a strip inside the ground
    out["gap_narrow_0p1"] = Case(narrow_gap=(50.0, 120.0, +1, 0.1)).write(folder, "gap_narrow_0p1")
    c = Case()
    c.add("TopMetal2", _box(50.0, GAP_EDGE, 120.0, GAP_EDGE + 0.1))
    out["gap_exact"] = c.write(folder, "gap_exact")
    # LN.xsection: the ground strip's outer 2.0 um gone (allowed) vs 2.1 um
    for tag, loss in (("ground_loss_2p0", 2.0), ("ground_loss_2p1", 2.1)):
        c = Case()
        c.cut("TopMetal2", _box(50.0, GROUND_OUT - loss, 120.0, GROUND_OUT + 1.0))
        out[tag] = c.write(folder, tag)
    # LN.xsection: a 0.1 um notch in the signal
    c = Case()
    c.cut("TopMetal2", _box(60.0, W / 2 - 0.1, 70.0, W / 2))
    out["signal_notch_0p1"] = c.write(folder, "signal_notch_0p1")

    # LN.walls: one level missing over 3 pitches (2 via positions in a row) vs a single missing via
    for level in ("TopVia2", "TopVia1", "Via1"):
        for tag, n in (("gap1", 1), ("gap3", 2)):
            c = Case()
            c.drop_vias(level, 5, n)
            out[f"walls_{level}_{tag}"] = c.write(folder, f"walls_{level}_{tag}")
    # LN.walls: a Metal1 opening under the signal of the slot's size (allowed) vs 0.2 um larger
    for tag, h in (("plane_hole_1p0", wall.slot_um), ("plane_hole_1p2", wall.slot_um + 0.2)):
        c = Case()
        c.cut("Metal1", _box(80.0, -h / 2, 80.0 + h, h / 2))
        out[tag] = c.write(folder, tag)

    # LN.marker: the marker split in two (5 um gap) vs one piece (ok); a marker piece of no line
    out["marker_split"] = Case(marker_gap=(100.0, 5.0)).write(folder, "marker_split")
    c = Case()
    c.add("TopMetal2.res", _box(60.0, 40.0, 70.0, 47.0))
    out["marker_orphan"] = c.write(folder, "marker_orphan")

    # LN.length: drawn 0.015 um long (past 0.01) vs 0.005 um long, the sidecar's L_um 246 both times
    for tag, dl in (("length_long_0p015", 0.015), ("length_long_0p005", 0.005)):
        c = Case(points=[(0.0, 0.0), (150.0, 0.0), (150.0, 100.0 + dl)])
        out[tag] = c.write(folder, tag)

    # LN.nofill: Metal3's nofill missing vs all present (ok)
    c = Case()
    del c.nofill["Metal3"]
    out["nofill_no_metal3"] = c.write(folder, "nofill_no_metal3")
    return out


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: linerules_cases.py <out folder>", file=sys.stderr)
        sys.exit(2)
    print("LINERULES_CASES " + json.dumps(build(Path(sys.argv[1]))))
