"""Our grounded coplanar line on TopMetal2, drawn with klayout.db.

    signal      TopMetal2 134/0, width w, along the centreline
    grounds     TopMetal2 134/0, width g each, at gap s either side
    walls       TopVia2 / TopMetal1 / TopVia1 / Metal5 / Via4 / Metal4 / ... / Via1 stitching each ground
                strip down to the Metal1 plane (one wall per strip, along its outer part)
    plane       Metal1 8/0 under the whole cross-section, with two longitudinal slots under the ground strips
                (bridged every `bridge_pitch_um`): Slt.c.M1 allows no Metal1 wider than 30 um without a slit,
                and the cross-section is 44-50 um wide
    marker      TopMetal2.res 134/29 over the signal body: the kit LVS extracts `res_topmetal2` (L, W);
                the signal stubs (stub_um, default lumnet.cpw.STUB_UM) at both ends stay outside it, to connect
                to; the line model (cpw.lib, parameter stub) counts them: l + 2*stub
    labels      optional, TopMetal2 text 134/25 (pins a, b on the stubs, gnd on a ground strip)

Use as a module (`from layout.tline import draw_line`) inside any Python that has klayout.db, or from the
command line:

    $PYTHON_EXE layout/tline.py --out build/x.gds --points "0,0;120,0;120,80" --w 6
    klayout -zz -r layout/tline.py -rd out=build/x.gds -rd points="0,0;120,0;120,80" -rd w=6

The centreline is a polyline in um made of horizontal and vertical runs (90-degree bends only, and only for
w <= lumnet.cpw.BEND_W_MAX_UM: the line model cannot follow a bend in a wider line).
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

_ROOT = Path(__file__).resolve().parent.parent
if str(_ROOT) not in sys.path:
    sys.path.insert(0, str(_ROOT))

from lumnet.cpw import BEND_W_MAX_UM, STUB_UM, CrossSection  # noqa: E402  (geometry only)

# ---------------------------------------------------------------- layers (sg13g2.map / layers_definitions.lvs)
LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2), "TopMetal2.text": (134, 25), "TopMetal2.res": (134, 29),
}
GRID_UM = 0.005          # kit off-grid check: 5 nm
SLIT_FREE_MAX_UM = 30.0  # Slt.c.*: max. metal width without a slit
MARKER_OVERHANG_UM = 0.5  # the 134/29 marker reaches this far past the signal edges (far from the ground strips)


class LineError(ValueError):
    """Bad input to draw_line (names the point or value)."""


@dataclass(frozen=True)
class WallSpec:
    """Dimensions of the via wall and the slotted Metal1 plane (um). Defaults are DRC-clean, see README."""
    plane_overlap_um: float = 1.0    # central Metal1 stripe reaches this far under each ground strip
    slot_um: float = 1.0             # longitudinal Metal1 slot (>= M1.f 0.6 wide-metal space)
    bridge_pitch_um: float = 20.0    # Metal1 bridges across each slot, every ...
    bridge_len_um: float = 2.0
    strip_um: float = 3.0            # Metal2..Metal5, TopMetal1 strips of the wall (TM1.a 1.64)
    tv2_um: float = 0.9              # TV2.a
    tv2_pitch_um: float = 2.0        # TV2.b 1.06 space -> 1.1
    tv1_um: float = 0.42             # TV1.a
    tv1_pitch_um: float = 1.0        # TV1.b 0.42 -> 0.58
    tv1_rows_um: tuple = (-0.42, 0.42)   # across-offsets of the TV1 rows (space 0.42)
    via_um: float = 0.19             # V1.a, Vn.a
    via_pitch_um: float = 0.8        # V1.b/Vn.b 0.22 -> 0.61
    via_rows_um: tuple = (-0.4, 0.4)     # 2 rows: V*.b1 (arrays >3x3) never applies
    end_margin_um: float = 2.5       # no via closer than this to a strip end or bend corner (along the run)


@dataclass
class LineResult:
    """What a block layout needs to join this line to its neighbours (all in um)."""
    start: tuple[float, float]
    end: tuple[float, float]
    start_dir: tuple[int, int]       # unit vector pointing out of the line at `start`
    end_dir: tuple[int, int]         # unit vector pointing out of the line at `end`
    length_um: float                 # full centreline length, stubs included
    res_length_um: float             # length under the 134/29 marker: the L that LVS extracts
    width_um: float                  # signal width: the W that LVS extracts
    stub_um: float
    ground_outline: list = field(default_factory=list)   # TM2 ground strips (list of db.DPolygon)
    footprint: list = field(default_factory=list)        # Metal1 plane outline before slotting (db.DPolygon)
    n_vias: int = 0


# ---------------------------------------------------------------- geometry helpers
def _snap(v: float) -> float:
    return round(v / GRID_UM) * GRID_UM


def _check_grid(name: str, v: float) -> None:
    # half-widths must land on the 5 nm grid too
    if abs(v / (2 * GRID_UM) - round(v / (2 * GRID_UM))) > 1e-6:
        raise LineError(f"{name}={v} um: must be a multiple of {2 * GRID_UM} um (half of it on the 5 nm grid)")


def _dirs(pts):
    out = []
    for i in range(len(pts) - 1):
        (x0, y0), (x1, y1) = pts[i], pts[i + 1]
        dx, dy = x1 - x0, y1 - y0
        ln = math.hypot(dx, dy)
        out.append((round(dx / ln), round(dy / ln)))
    return out


def _offset(pts, dirs, d):
    """Polyline offset by d to the left (90-degree corners only)."""
    q = []
    for i, (x, y) in enumerate(pts):
        nx = ny = 0.0
        if i > 0:
            ux, uy = dirs[i - 1]
            nx += -uy
            ny += ux
        if i < len(pts) - 1:
            ux, uy = dirs[i]
            nx += -uy
            ny += ux
        q.append((x + d * nx, y + d * ny))
    return q


def _path_region(layout: db.Layout, pts, width: float) -> db.Region:
    dp = db.DPath([db.DPoint(x, y) for x, y in pts], width)
    return db.Region(dp.to_itype(layout.dbu).polygon())


def _validate(points, xs: CrossSection, stub_um: float):
    if len(points) < 2:
        raise LineError("centreline needs at least 2 points")
    pts = []
    for i, p in enumerate(points):
        try:
            x, y = float(p[0]), float(p[1])
        except (TypeError, ValueError, IndexError):
            raise LineError(f"point {i}: {p!r} is not an (x, y) pair in um") from None
        if abs(_snap(x) - x) > 1e-9 or abs(_snap(y) - y) > 1e-9:
            raise LineError(f"point {i}: ({x}, {y}) is off the 5 nm grid")
        pts.append((_snap(x), _snap(y)))
    for name in ("w_um", "s_um", "g_um"):
        _check_grid(name, getattr(xs, name))
    _check_grid("stub_um", stub_um)
    if xs.w_um < 2.0 or xs.g_um < 2.0:
        raise LineError(f"w={xs.w_um}, g={xs.g_um}: TopMetal2 minimum width is 2.0 um (TM2.a)")
    if xs.s_um < 2.0:
        raise LineError(f"s={xs.s_um}: TopMetal2 minimum space is 2.0 um (TM2.b)")
    if xs.ground_plane != "Metal1":
        raise LineError(f"ground_plane={xs.ground_plane!r}: only 'Metal1' is drawn")
    if stub_um < 1.0:
        raise LineError(f"stub_um={stub_um}: leave at least 1 um of signal outside the marker")
    dirs = []
    for i in range(len(pts) - 1):
        (x0, y0), (x1, y1) = pts[i], pts[i + 1]
        if (x0 != x1) and (y0 != y1):
            raise LineError(f"segment {i} ({x0},{y0})->({x1},{y1}) is not horizontal or vertical")
        if x0 == x1 and y0 == y1:
            raise LineError(f"points {i} and {i + 1} coincide at ({x0},{y0})")
    dirs = _dirs(pts)
    if len(pts) > 2 and xs.w_um > BEND_W_MAX_UM:
        raise LineError(f"w={xs.w_um}: a line wider than {BEND_W_MAX_UM} um must be straight: the line model takes "
                        f"a bend as its centreline length, which holds only up to w = {BEND_W_MAX_UM} um at 200 GHz "
                        f"(circuits/tline/README.md, bends and tees)")
    for i in range(len(dirs) - 1):
        if dirs[i] == dirs[i + 1]:
            raise LineError(f"point {i + 1} {pts[i + 1]} is not a bend (collinear runs): drop it")
        if dirs[i] == (-dirs[i + 1][0], -dirs[i + 1][1]):
            raise LineError(f"point {i + 1} {pts[i + 1]}: the line folds back on itself")
    seglen = [abs(pts[i + 1][0] - pts[i][0]) + abs(pts[i + 1][1] - pts[i][1]) for i in range(len(pts) - 1)]
    tw = xs.total_width_um
    for i, ln in enumerate(seglen):
        inner = 0 < i < len(seglen) - 1
        need = tw if inner else tw / 2 + stub_um
        if len(seglen) == 1:
            need = 2 * stub_um + 1.0
        if ln < need - 1e-9:
            raise LineError(f"segment {i} {pts[i]}->{pts[i + 1]} is {ln} um long; needs >= {need} um "
                            f"(a run between bends >= the cross-section width {tw} um; an end run >= half of it + stub)")
    return pts, dirs, seglen


def _trim(pts, dirs, a: float, b: float):
    """The polyline with `a` removed at the start and `b` at the end."""
    q = list(pts)
    (x, y), (ux, uy) = q[0], dirs[0]
    q[0] = (x + a * ux, y + a * uy)
    (x, y), (ux, uy) = q[-1], dirs[-1]
    q[-1] = (x - b * ux, y - b * uy)
    return q


def _sub(pts, u0: float, u1: float):
    """The part of a Manhattan polyline between centreline distances u0 and u1 (empty when u1 <= u0)."""
    if u1 - u0 <= 1e-9:
        return []
    out, u = [], 0.0
    for i in range(len(pts) - 1):
        (x0, y0), (x1, y1) = pts[i], pts[i + 1]
        ln = abs(x1 - x0) + abs(y1 - y0)
        dx, dy = (x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0)
        a, b = max(u0 - u, 0.0), min(u1 - u, ln)
        if b >= a and b >= 0 and a <= ln:
            p, q = (x0 + a * dx, y0 + a * dy), (x0 + b * dx, y0 + b * dy)
            if not out:
                out.append(p)
            if q != out[-1]:
                out.append(q)
        u += ln
    return out if len(out) > 1 else []


def _along(pts, dirs, u: float):
    """Point and direction at centreline distance u."""
    for i in range(len(pts) - 1):
        ln = abs(pts[i + 1][0] - pts[i][0]) + abs(pts[i + 1][1] - pts[i][1])
        if u <= ln or i == len(pts) - 2:
            ux, uy = dirs[i]
            return (pts[i][0] + u * ux, pts[i][1] + u * uy), (ux, uy)
        u -= ln
    raise AssertionError


def _box(layout, cx, cy, hx, hy) -> db.Box:
    dbu = layout.dbu
    g = round(GRID_UM / dbu)
    cxi = round(cx / dbu / g) * g
    cyi = round(cy / dbu / g) * g
    hxi, hyi = round(hx / dbu), round(hy / dbu)
    return db.Box(cxi - hxi, cyi - hyi, cxi + hxi, cyi + hyi)


def _via_rows(layout, region_pts, dirs_o, size, pitch, rows, margin):
    """Via boxes along an offset polyline: rows at across-offsets `rows`, `pitch` along, `margin` from
    each end and each bend corner."""
    boxes = []
    for i in range(len(region_pts) - 1):
        (x0, y0), (x1, y1) = region_pts[i], region_pts[i + 1]
        ux, uy = dirs_o[i]
        ln = abs(x1 - x0) + abs(y1 - y0)
        usable = ln - 2 * margin
        if usable < 0:
            continue
        n = int(math.floor(usable / pitch + 1e-9)) + 1
        first = margin + (usable - (n - 1) * pitch) / 2
        nx, ny = -uy, ux
        for k in range(n):
            u = first + k * pitch
            for r in rows:
                cx = x0 + u * ux + r * nx
                cy = y0 + u * uy + r * ny
                boxes.append(_box(layout, cx, cy, size / 2, size / 2))
    return boxes


# ---------------------------------------------------------------- the primitive
def draw_line(cell: db.Cell, points, xs: CrossSection = CrossSection(), *, stub_um: float = STUB_UM,
              wall: WallSpec = WallSpec(), labels: tuple | None = None, pin_shapes: bool = False) -> LineResult:
    """Draw one line into `cell` along the centreline `points` ((x, y) in um).

    labels: (name_a, name_b, name_gnd) puts TopMetal2 text labels (134/25) on the start stub, the end stub
            and the left ground strip; None draws none (a line inside a block gets its labels from the block).
    pin_shapes: also draw TopMetal2.pin (134/2) boxes on the two stubs (for extraction tools wanting them).
    """
    layout = cell.layout()
    pts, dirs, seglen = _validate(points, xs, stub_um)
    L = sum(seglen)
    li = {k: layout.layer(*v) for k, v in LAYERS.items()}
    w, s, g = xs.w_um, xs.s_um, xs.g_um
    a = w / 2 + s                      # inner edge of a ground strip, from the centreline
    tw = xs.total_width_um
    e, t = wall.plane_overlap_um, wall.slot_um
    centre_stripe = w + 2 * s + 2 * e
    outer_stripe = g - e - t
    if centre_stripe >= SLIT_FREE_MAX_UM - 0.5:
        raise LineError(f"w={w}, s={s}: the Metal1 stripe under signal and gaps would be {centre_stripe} um "
                        f"wide; Slt.c.M1 needs < {SLIT_FREE_MAX_UM} um")
    if outer_stripe < wall.strip_um or g >= SLIT_FREE_MAX_UM:
        raise LineError(f"g={g}: ground strip too narrow for the wall ({wall.strip_um} um + slot) or wider "
                        f"than {SLIT_FREE_MAX_UM} um (Slt.c.TM2)")

    # signal
    sig = _path_region(layout, pts, w)
    cell.shapes(li["TopMetal2"]).insert(sig)

    # ground strips
    gnd = db.Region()
    for side in (+1, -1):
        gnd += _path_region(layout, _offset(pts, dirs, side * (a + g / 2)), g)
    gnd.merge()
    cell.shapes(li["TopMetal2"]).insert(gnd)

    # marker over the signal body, stubs left out
    body = _trim(pts, dirs, stub_um, stub_um)
    marker = _path_region(layout, body, w + 2 * MARKER_OVERHANG_UM)
    res_length = L - 2 * stub_um
    cell.shapes(li["TopMetal2.res"]).insert(marker)

    # Metal1 plane with two bridged longitudinal slots under the ground strips
    plane = _path_region(layout, pts, tw)
    footprint = [p.to_dtype(layout.dbu) for p in plane.each()]
    slots = db.Region()
    bridges = db.Region()
    for side in (+1, -1):
        opts = _offset(pts, dirs, side * (a + e + t / 2))
        slots += _path_region(layout, opts, t)
    # bridges along the centreline, away from bends (a slot must run round a bend: no 30x30 um metal there)
    u0 = 0.0
    for i, ln in enumerate(seglen):
        lo = u0 + (tw / 2 + wall.bridge_len_um if i > 0 else wall.bridge_pitch_um / 2)
        hi = u0 + ln - (tw / 2 + wall.bridge_len_um if i < len(seglen) - 1 else wall.bridge_pitch_um / 2)
        u = lo
        while u <= hi + 1e-9:
            (cx, cy), (ux, uy) = _along(pts, dirs, min(u, L))
            hx = wall.bridge_len_um / 2 if ux else tw / 2 + 1
            hy = wall.bridge_len_um / 2 if uy else tw / 2 + 1
            bridges.insert(_box(layout, cx, cy, hx, hy))
            u += wall.bridge_pitch_um
        u0 += ln
    plane -= (slots - bridges)
    cell.shapes(li["Metal1"]).insert(plane)

    # via walls: centred on the outer Metal1 stripe of each ground strip
    r_wall = a + e + t + outer_stripe / 2
    n_vias = 0
    stack = [("Via1", "via"), ("Via2", "via"), ("Via3", "via"), ("Via4", "via"), ("TopVia1", "tv1"),
             ("TopVia2", "tv2")]
    for side in (+1, -1):
        wpts = _offset(pts, dirs, side * r_wall)
        wdirs = _dirs(wpts)
        strip = _path_region(layout, wpts, wall.strip_um)
        for m in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
            cell.shapes(li[m]).insert(strip)
        for lname, kind in stack:
            if kind == "via":
                boxes = _via_rows(layout, wpts, wdirs, wall.via_um, wall.via_pitch_um, wall.via_rows_um,
                                  wall.end_margin_um)
            elif kind == "tv1":
                boxes = _via_rows(layout, wpts, wdirs, wall.tv1_um, wall.tv1_pitch_um, wall.tv1_rows_um,
                                  wall.end_margin_um)
            else:
                boxes = _via_rows(layout, wpts, wdirs, wall.tv2_um, wall.tv2_pitch_um, (0.0,),
                                  wall.end_margin_um)
            shp = cell.shapes(li[lname])
            for b in boxes:
                shp.insert(b)
            n_vias += len(boxes)

    # labels / pins on the stubs and the left ground strip
    (sx, sy), (ex, ey) = pts[0], pts[-1]
    d0, d1 = dirs[0], dirs[-1]
    la = (sx + d0[0] * stub_um / 2, sy + d0[1] * stub_um / 2)
    lb = (ex - d1[0] * stub_um / 2, ey - d1[1] * stub_um / 2)
    if labels is not None:
        na, nb, ng = labels
        tl = li["TopMetal2.text"]
        cell.shapes(tl).insert(db.DText(na, db.DTrans(db.DVector(*la))))
        cell.shapes(tl).insert(db.DText(nb, db.DTrans(db.DVector(*lb))))
        gx, gy = _offset(pts, dirs, a + g / 2)[0]
        gx, gy = gx + d0[0] * stub_um / 2, gy + d0[1] * stub_um / 2
        cell.shapes(tl).insert(db.DText(ng, db.DTrans(db.DVector(gx, gy))))
    if pin_shapes:
        for (px, py), (ux, uy) in ((pts[0], d0), (pts[-1], (-d1[0], -d1[1]))):
            cx, cy = px + ux * stub_um / 2, py + uy * stub_um / 2
            hx = stub_um / 2 if ux else w / 2
            hy = stub_um / 2 if uy else w / 2
            cell.shapes(li["TopMetal2.pin"]).insert(_box(layout, cx, cy, hx, hy))

    return LineResult(start=pts[0], end=pts[-1], start_dir=(-d0[0], -d0[1]), end_dir=d1, length_um=L,
                      res_length_um=res_length, width_um=w, stub_um=stub_um,
                      ground_outline=[p.to_dtype(layout.dbu) for p in gnd.each()], footprint=footprint,
                      n_vias=n_vias)


def write_line_gds(out: str | Path, points, xs: CrossSection = CrossSection(), *, cell_name: str = "tline",
                   **kw) -> LineResult:
    """A GDS holding one top cell with one line (dbu 1 nm)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    res = draw_line(top, points, xs, **kw)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return res


# ---------------------------------------------------------------- command line / klayout -r
def parse_points(text: str):
    pts = []
    for i, item in enumerate(p for p in text.replace(" ", "").split(";") if p):
        try:
            x, y = item.split(",")
            pts.append((float(x), float(y)))
        except ValueError:
            raise LineError(f"--points item {i} {item!r}: expected 'x,y'") from None
    return pts


def main(argv=None) -> int:
    import argparse
    import json
    ap = argparse.ArgumentParser(description="Draw one LUMNET coplanar line into a GDS.")
    ap.add_argument("--out", required=True)
    ap.add_argument("--cell", default="tline")
    ap.add_argument("--points", required=True, help="centreline 'x,y;x,y;...' in um")
    ap.add_argument("--w", type=float, default=CrossSection().w_um)
    ap.add_argument("--s", type=float, default=CrossSection().s_um)
    ap.add_argument("--g", type=float, default=CrossSection().g_um)
    ap.add_argument("--stub", type=float, default=STUB_UM)
    ap.add_argument("--labels", default="", help="'a,b,gnd' (empty: no labels)")
    ap.add_argument("--pin_shapes", action="store_true")
    args = ap.parse_args(argv)
    try:
        xs = CrossSection(w_um=args.w, s_um=args.s, g_um=args.g)
        labels = tuple(args.labels.split(",")) if args.labels else None
        if labels is not None and len(labels) != 3:
            raise LineError(f"--labels {args.labels!r}: expected three names 'a,b,gnd'")
        res = write_line_gds(args.out, parse_points(args.points), xs, cell_name=args.cell, stub_um=args.stub,
                             labels=labels, pin_shapes=args.pin_shapes)
    except LineError as exc:
        print(f"tline: error: {exc}", file=sys.stderr)
        return 2
    print(json.dumps({"out": str(args.out), "cell": args.cell, "length_um": res.length_um,
                      "res_length_um": res.res_length_um, "width_um": res.width_um, "start": res.start,
                      "end": res.end, "n_vias": res.n_vias}))
    return 0


def _klayout_rd_argv():
    """Turn `klayout -rd key=value` globals into argv for main()."""
    g = globals()
    argv = []
    for k in ("out", "cell", "points", "w", "s", "g", "stub", "labels"):
        if k in g and isinstance(g[k], str):
            argv += [f"--{k}", g[k]]
    return argv


if __name__ == "__main__":
    _rd = _klayout_rd_argv()
    sys.exit(main(_rd if _rd else sys.argv[1:]))
