"""Shared code of the deliberate test bugs that edit a drawn GDS (the scripts faults/<block>/*.py). This file is no
fault itself: the fault lists are the files inside faults/<block>/, and this one lies outside every block's folder.

Each script runs in the kit's Python (klayout.db), started by lumnet/faults.py as

    $PYTHON_EXE faults/<block>/<name>.py '{"gds": IN, "out": OUT, "side": SIDECAR.json, "cell": TOP}'

It reads the drawn GDS (IN), edits the top cell in memory, writes the result to OUT (a copy in the fault's own run
folder; IN is never written), and prints one line `OK <json>` (what it edited, and where, in um) or `ERR <why>`
with exit status 3. Things are located from the layout's sidecar record (lines: name, W_um, points_um; stacks:
via boxes), with the cross-section and wall dimensions the line primitive draws (lumnet.cpw.CrossSection,
layout/tline.py WallSpec). Each edit first checks that the layout is what the fault's header says it changes (a
gap of s, vias in the wall at every level, ...) and refuses otherwise, so that the header never describes a layout
the script did not find.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from layout.tline import WallSpec, _box, _dirs, _offset, _path_region, _sub  # noqa: E402  (geometry only)
from lumnet.cpw import CrossSection  # noqa: E402

VIAS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
        "TopVia2": (133, 0)}
WALL_METALS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
LAYERS = dict(VIAS, **WALL_METALS, Metal1=(8, 0), TopMetal2=(134, 0), Passiv=(9, 0))


def fail(why: str) -> None:
    print(f"ERR {why}")
    sys.exit(3)


class Job:
    """The GDS to edit, its top cell and its sidecar (from the one JSON argument)."""

    def __init__(self, argv: list[str]):
        if len(argv) != 2:
            fail("usage: <script> '{\"gds\": in, \"out\": out, \"side\": sidecar.json, \"cell\": top}'")
        a = json.loads(argv[1])
        self.gds, self.out, self.cell = a["gds"], a["out"], a["cell"]
        if Path(self.out).resolve() == Path(self.gds).resolve():
            fail(f"{self.gds}: the edit writes a copy, never its input")
        self.side = json.loads(Path(a["side"]).read_text()) if a.get("side") else {}
        self.ly = db.Layout()
        self.ly.read(self.gds)
        self.top = self.ly.cell(self.cell)
        if self.top is None:
            fail(f"{self.gds}: no cell {self.cell}")
        self.dbu = self.ly.dbu

    def li(self, name: str) -> int:
        return self.ly.layer(*LAYERS[name])

    def region(self, name: str) -> db.Region:
        """The top cell's own shapes on a layer (not its sub-cells: the kit's PCells), merged."""
        return db.Region(self.top.shapes(self.li(name))).merged()

    def replace(self, name: str, reg: db.Region) -> None:
        shapes = self.top.shapes(self.li(name))
        shapes.clear()
        shapes.insert(reg.merged())

    def line(self, name: str) -> dict:
        for ln in self.side.get("lines", []):
            if ln["name"] == name:
                return ln
        names = ", ".join(x["name"] for x in self.side.get("lines", []))
        fail(f"sidecar of {self.gds}: no line {name} (lines: {names})")

    def um(self, box: db.Box) -> list:
        b = box.to_dtype(self.dbu)
        return [round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)]

    def done(self, payload: dict) -> None:
        Path(self.out).parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(self.out)
        print("OK " + json.dumps(payload))


# ------------------------------------------------------------------------------------------- line geometry
def points(ln: dict) -> list:
    return [(float(x), float(y)) for x, y in ln["points_um"]]


def wall_offset_um(w_um: float) -> float:
    """Distance of a wall's centre from the line's centreline (layout/tline.py draw_line)."""
    xs, wall = CrossSection(w_um=w_um), WallSpec()
    e, t = wall.plane_overlap_um, wall.slot_um
    return w_um / 2 + xs.s_um + e + t + (xs.g_um - e - t) / 2


def wall_band(job: Job, ln: dict, side: int, width_um: float | None = None) -> db.Region:
    """The strip a wall of line `ln` is drawn in (side +1: left of the direction of drawing, -1: right)."""
    pts = points(ln)
    return _path_region(job.ly, _offset(pts, _dirs(pts), side * wall_offset_um(float(ln["W_um"]))),
                        width_um or WallSpec().strip_um)


def centres_in(job: Job, layer: str, target: db.Region) -> list:
    """The shapes of a via layer (top cell) whose centre lies inside `target`."""
    by_centre = {}
    for s in job.top.shapes(job.li(layer)).each_touching(target.bbox()):
        c = s.bbox().center()
        by_centre.setdefault((c.x, c.y), []).append(s)
    dots = db.Region()
    for x, y in by_centre:
        dots.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
    inside = {(p.bbox().center().x, p.bbox().center().y) for p in dots.inside(target).each()}
    return [s for c in sorted(inside) for s in by_centre[c]]


def other_walls(job: Job, name: str) -> db.Region:
    """Every other line's wall strips and every recorded via stack's via boxes (kept when a fault edits a wall)."""
    reg = db.Region()
    for ln in job.side.get("lines", []):
        if ln["name"] != name:
            for side in (+1, -1):
                reg += wall_band(job, ln, side)
    for st in job.side.get("stacks", []):
        for b in st.get("via_box_um", {}).values():
            if b:
                reg.insert(db.DBox(*b).to_itype(job.dbu))
    return reg.merged()


def remove_wall_vias(job: Job, name: str) -> dict:
    """Erase every via (Via1 .. TopVia2) of both walls of line `name`, except where another line's wall or a
    recorded stack crosses it; refuses when a wall holds no via at some level to begin with."""
    ln = job.line(name)
    keep = other_walls(job, name)
    removed = {}
    for side, label in ((+1, "left"), (-1, "right")):
        target = wall_band(job, ln, side) - keep
        for lv in VIAS:
            shapes = centres_in(job, lv, target)
            if not shapes:
                fail(f"{job.gds}: line {name}'s {label} wall has no {lv} to remove: not the layout this fault is "
                     f"written for")
            for s in shapes:
                job.top.shapes(job.li(lv)).erase(s)
            removed[f"{label} {lv}"] = len(shapes)
    fp = _path_region(job.ly, points(ln), CrossSection(w_um=float(ln["W_um"])).total_width_um)
    return {"line": name, "at_um": job.um(fp.bbox()), "removed": removed}


def narrow_gap(job: Job, name: str, side: int, width_um: float, u0_um: float, u1_um: float) -> dict:
    """A TopMetal2 strip `width_um` wide on the inner edge of one ground strip of line `name` (side +1: left of
    the direction of drawing), from centreline distance u0 to u1 (the stubs counted): the gap there is s - width.
    Refuses unless the gap is free of TopMetal2 there and the ground strip's inner edge is TopMetal2 along at least
    half of it (the strip then joins the ground: near a line's end a neighbour's keep-out may have cut the edge)."""
    ln = job.line(name)
    pts = points(ln)
    xs = CrossSection(w_um=float(ln["W_um"]))
    a = xs.w_um / 2 + xs.s_um
    part = _sub(pts, u0_um, u1_um)
    if not part:
        fail(f"{job.gds}: line {name}: no centreline between {u0_um} and {u1_um} um")
    d = _dirs(part)
    strip = _path_region(job.ly, _offset(part, d, side * (a - width_um / 2)), width_um)
    gap = _path_region(job.ly, _offset(part, d, side * (xs.w_um / 2 + xs.s_um / 2)), xs.s_um)
    edge = _path_region(job.ly, _offset(part, d, side * (a + 0.5)), 1.0)
    tm2 = job.region("TopMetal2")
    if not (gap & tm2).is_empty():
        fail(f"{job.gds}: line {name}: TopMetal2 already in the gap at {job.um((gap & tm2).bbox())} um: the gap is "
             f"not s = {xs.s_um:g} um there")
    joined = (edge & tm2).area() / max(edge.area(), 1)
    if joined < 0.5:
        fail(f"{job.gds}: line {name}: the ground strip's inner edge is TopMetal2 along {100 * joined:.0f} % of "
             f"{job.um(edge.bbox())} um: no ground to widen there")
    job.top.shapes(job.li("TopMetal2")).insert(strip)
    return {"line": name, "at_um": job.um(strip.bbox()), "gap_um": xs.s_um - width_um, "length_um": u1_um - u0_um,
            "joined_to_ground": round(joined, 3)}


def longest_run_middle(ln: dict, length_um: float) -> tuple[float, float]:
    """(u0, u1): `length_um` of centreline in the middle of the line's longest run."""
    pts = points(ln)
    seg = [abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(pts, pts[1:])]
    i = max(range(len(seg)), key=lambda k: seg[k])
    if seg[i] < length_um:
        fail(f"line {ln['name']}: its longest run ({seg[i]} um) is shorter than {length_um} um")
    u0 = round((sum(seg[:i]) + (seg[i] - length_um) / 2) / 0.005) * 0.005
    return u0, u0 + length_um


def cut_signal(job: Job, name: str, u_um: float, gap_um: float) -> dict:
    """`gap_um` of line `name`'s signal removed at centreline distance u (a box across the signal, W into each
    gap); refuses unless the box meets TopMetal2 only on the signal (W x gap)."""
    ln = job.line(name)
    pts = points(ln)
    w = float(ln["W_um"])
    u, seg = 0.0, None
    for a, b in zip(pts, pts[1:]):
        ln_um = abs(b[0] - a[0]) + abs(b[1] - a[1])
        if u_um <= u + ln_um:
            seg = (a, b, u_um - u)
            break
        u += ln_um
    if seg is None:
        fail(f"line {name}: u = {u_um} um is past its end")
    (x0, y0), (x1, y1), du = seg
    ux, uy = (x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0)
    cx, cy = x0 + du * ux, y0 + du * uy
    box = _box(job.ly, cx, cy, gap_um / 2 if ux else w, gap_um / 2 if uy else w)
    tm2 = job.region("TopMetal2")
    hit = tm2 & db.Region(box)
    want = round(w * gap_um / job.dbu ** 2)
    if abs(hit.area() - want) > 2 * round((w + gap_um) / job.dbu):
        fail(f"{job.gds}: line {name}: the cut at {job.um(box)} um meets {hit.area() * job.dbu ** 2:.3f} um2 of "
             f"TopMetal2, wanted the signal alone ({w * gap_um:.3f} um2)")
    job.replace("TopMetal2", tm2 - db.Region(box))
    return {"line": name, "at_um": job.um(box), "gap_um": gap_um}


def move_wall(job: Job, name: str, side: int, inward_um: float) -> dict:
    """Move one wall of a straight line `name` (its metal strips Metal2 .. TopMetal1 and its vias Via1 .. TopVia2,
    over the line's whole drawn length) `inward_um` towards the centreline. Refuses a bent line, and a wall that
    is not drawn (no metal or no via at some level in its strip)."""
    ln = job.line(name)
    pts = points(ln)
    if len(pts) != 2:
        fail(f"line {name}: {len(pts) - 2} bends; this edit moves the wall of a straight line")
    (ux, uy), = _dirs(pts)
    dx, dy = -side * (-uy) * inward_um, -side * ux * inward_um      # towards the centreline
    shift = db.Trans(db.Vector(round(dx / job.dbu), round(dy / job.dbu)))
    band = wall_band(job, ln, side)
    moved = {}
    for m in WALL_METALS:
        reg = job.region(m)
        piece = reg & band
        if piece.is_empty():
            fail(f"{job.gds}: line {name}: no {m} in the wall strip at {job.um(band.bbox())} um: no wall to move")
        job.replace(m, (reg - band) + piece.transformed(shift))
    for lv in VIAS:
        shapes = centres_in(job, lv, band)
        if not shapes:
            fail(f"{job.gds}: line {name}: no {lv} in the wall strip at {job.um(band.bbox())} um: no wall to move")
        layer = job.top.shapes(job.li(lv))
        boxes = [s.polygon.transformed(shift) for s in shapes]
        for s in shapes:
            layer.erase(s)
        for p in boxes:
            layer.insert(p)
        moved[lv] = len(shapes)
    return {"line": name, "at_um": job.um(band.bbox()), "moved_um": [dx, dy], "vias": moved}


def thin_stack(job: Job, name: str) -> dict:
    """Leave one via per level (the lowest-left one) in the recorded via stack `name` (sidecar `stacks`): the vias
    of that level touching the recorded box shrunk by 1 nm (lumnet/viacount.py counts them the same way). Refuses
    a stack that is not recorded, and one that has a single via at every level already."""
    st = next((s for s in job.side.get("stacks", []) if s.get("name") == name), None)
    if st is None:
        fail(f"sidecar of {job.gds}: no stack {name} (stacks: "
             f"{', '.join(s.get('name', '?') for s in job.side.get('stacks', []))})")
    left = {}
    for lv, box in st["via_box_um"].items():
        if box is None:
            continue
        b = db.DBox(*box).to_itype(job.dbu)
        b = db.Box(b.left + 1, b.bottom + 1, b.right - 1, b.top - 1)
        layer = job.top.shapes(job.li(lv))
        shapes = sorted(layer.each_touching(b), key=lambda s: (s.bbox().left, s.bbox().bottom))
        for s in shapes[1:]:
            layer.erase(s)
        left[lv] = [len(shapes), min(len(shapes), 1)]
    if all(n <= 1 for n, _ in left.values()):
        fail(f"{job.gds}: stack {name} has one via per level already: nothing to thin")
    return {"stack": name, "vias_before_after": left}


def cut_ground(job: Job, pin: str, w_um: float, l_um: float, margin_um: float) -> dict:
    """A `w_um` x `l_um` opening in the TopMetal2 polygon under the sidecar's pin `pin` (the ground), at least
    `margin_um` from every other edge of it and outside every line's footprint (the sidecar's lines: their
    cross-section stays as drawn): centred on the lowest, then leftmost corner of the places where its centre may
    lie (that ground shrunk by the margin and by half the opening, across and along)."""
    box = job.side.get("pins", {}).get(pin, {}).get("box_um")
    if not box:
        fail(f"sidecar of {job.gds}: no pin {pin}")
    tm2 = job.region("TopMetal2")
    gnd = tm2.interacting(db.Region(db.DBox(*box).to_itype(job.dbu)))
    if gnd.count() != 1:
        fail(f"{job.gds}: {gnd.count()} TopMetal2 polygons under pin {pin}, wanted 1")
    m = round(margin_um / job.dbu)
    hw, hh = round(w_um / 2 / job.dbu), round(l_um / 2 / job.dbu)
    lines = db.Region()
    for ln in job.side.get("lines", []):
        lines += _path_region(job.ly, points(ln), CrossSection(w_um=float(ln["W_um"])).total_width_um)
    free = gnd - lines
    centres = free.sized(-m).sized(-hw, -hh, 2)
    pts = [pt for p in centres.each() for pt in p.each_point_hull()]
    if not pts:
        fail(f"{job.gds}: no room for a {w_um} x {l_um} um opening {margin_um} um inside the ground")
    c = min(pts, key=lambda pt: (pt.y, pt.x))
    c = db.Point((c.x // 5) * 5, (c.y // 5) * 5)
    hole = db.Region(db.Box(c.x - hw, c.y - hh, c.x + hw, c.y + hh))
    if hole.inside(free.sized(-m + 5)).is_empty():
        fail(f"{job.gds}: the opening at {job.um(hole.bbox())} um does not lie {margin_um} um inside the ground")
    job.replace("TopMetal2", tm2 - hole)
    return {"at_um": job.um(hole.bbox()), "opening_um": [w_um, l_um]}


def only_line(job: Job) -> dict:
    """The sidecar's one line (a test layout holding a single line)."""
    lines = job.side.get("lines", [])
    if len(lines) != 1:
        fail(f"sidecar of {job.gds}: {len(lines)} lines, wanted the one line of a line test layout")
    return lines[0]


def boxes(job: Job, name: str) -> list:
    """The merged shapes of a layer in the top cell, as boxes (refuses a shape that is not a rectangle)."""
    out = []
    for p in job.region(name).each():
        if not p.is_box():
            fail(f"{job.gds}: a {name} shape at {job.um(p.bbox())} um is not a rectangle")
        out.append(p.bbox())
    return out
