"""Our ground-signal-ground probe pad on TopMetal2, drawn with klayout.db from lumnet.pad.PadGeometry (the numbers
the pad model uses; nothing is re-stated here).

    pads        TopMetal2 134/0 and dfpad 41/0: signal pad centred on y = 0, ground pads at +-pitch; the chip-side
                edge of all three at x = 0, the probe comes from -x
    openings    Passiv 9/0 (the passivation opening where the probe tips land), `encl` inside each pad on every
                side except the ground pads' signal side (there `rim`, which carries the via wall)
    shield      Metal1 8/0, one plane under all three pads, `margin` beyond them
    walls       under each ground pad's rim, outside its opening: strips Metal2..TopMetal1 and Via1..TopVia2 rows
                (sizes and pitches of layout/tline.py's WallSpec), tying the ground pad to the shield next to the gap
    labels      optional TopMetal2 text 134/25: the signal name on the signal pad's chip-side rim, the ground name
                on each ground pad's rim

Use as a module (`from layout.pad import draw_pad`) in any Python that has klayout.db, or from the command line:

    $PYTHON_EXE layout/pad.py --out build/pad.gds [--cell gsg_pad] [--labels sig,gnd] [--pitch 50] [--contact 15]

The command line writes the GDS, reads it back and prints (JSON) what was drawn, measured from the file: per layer
the merged shapes as boxes (x0, y0, x1, y1) in um, whether each is a rectangle, and the via count. A bad value
(a rule the geometry breaks, lumnet.pad.PadError) is one line on stderr and exit 2.
"""
from __future__ import annotations

import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

_ROOT = Path(__file__).resolve().parent.parent
if str(_ROOT) not in sys.path:
    sys.path.insert(0, str(_ROOT))

from layout.tline import LAYERS as _TLINE_LAYERS, WallSpec, _via_rows  # noqa: E402
from lumnet.pad import GEOMETRY, PadError, PadGeometry  # noqa: E402  (geometry only: no scipy needed)

LAYERS = dict(_TLINE_LAYERS, Passiv=(9, 0), dfpad=(41, 0))
WALL_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
WALL_VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
MEASURED = ("TopMetal2", "dfpad", "Passiv", "Metal1") + WALL_METALS


@dataclass
class PadResult:
    """What a block needs to join the pad (um): the signal's chip-side edge and the ground pads' chip-side edges."""
    chip_edge_x: float
    signal_y: tuple[float, float]
    ground_y: list = field(default_factory=list)      # [(y0, y1), (y0, y1)]
    n_vias: int = 0


def _dbox(layout: db.Layout, b) -> db.Box:
    x0, y0, x1, y1 = b
    return db.DBox(x0, y0, x1, y1).to_itype(layout.dbu)


def draw_pad(cell: db.Cell, geom: PadGeometry = GEOMETRY, *, wall: WallSpec = WallSpec(),
             labels: tuple | None = None) -> PadResult:
    """Draw the GSG pad into `cell` (origin: the signal pad's chip-side edge centre)."""
    g = geom.check()
    layout = cell.layout()
    li = {k: layout.layer(*v) for k, v in LAYERS.items()}
    bx = g.boxes()
    for b in bx["signal"] + bx["ground"]:
        cell.shapes(li["TopMetal2"]).insert(_dbox(layout, b))
        cell.shapes(li["dfpad"]).insert(_dbox(layout, b))
    for b in bx["open_signal"] + bx["open_ground"]:
        cell.shapes(li["Passiv"]).insert(_dbox(layout, b))
    for b in bx["shield"]:
        cell.shapes(li["Metal1"]).insert(_dbox(layout, b))
    n_vias = 0
    for (x0, y0, x1, y1) in bx["wall"]:
        for m in WALL_METALS:
            cell.shapes(li[m]).insert(_dbox(layout, (x0, y0, x1, y1)))
        yc = (y0 + y1) / 2
        pts, dirs = [(x0, yc), (x1, yc)], [(1, 0)]
        for lname in WALL_VIAS:
            if lname == "TopVia1":
                boxes = _via_rows(layout, pts, dirs, wall.tv1_um, wall.tv1_pitch_um, wall.tv1_rows_um,
                                  wall.end_margin_um)
            elif lname == "TopVia2":
                boxes = _via_rows(layout, pts, dirs, wall.tv2_um, wall.tv2_pitch_um, (0.0,), wall.end_margin_um)
            else:
                boxes = _via_rows(layout, pts, dirs, wall.via_um, wall.via_pitch_um, wall.via_rows_um,
                                  wall.end_margin_um)
            for b in boxes:
                cell.shapes(li[lname]).insert(b)
            n_vias += len(boxes)
    if labels is not None:
        sig, gnd = labels
        tl = li["TopMetal2.text"]
        e = g.encl_um
        cell.shapes(tl).insert(db.DText(sig, db.DTrans(db.DVector(-e / 2, 0.0))))
        for (x0, y0, x1, y1) in bx["ground"]:
            cell.shapes(tl).insert(db.DText(gnd, db.DTrans(db.DVector(-e / 2, (y0 + y1) / 2))))
    return PadResult(chip_edge_x=0.0, signal_y=(bx["signal"][0][1], bx["signal"][0][3]),
                     ground_y=[(b[1], b[3]) for b in bx["ground"]], n_vias=n_vias)


def write_pad_gds(out: str | Path, geom: PadGeometry = GEOMETRY, *, cell_name: str = "gsg_pad",
                  labels: tuple | None = None) -> PadResult:
    """A GDS holding one top cell with the pad (dbu 1 nm)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    res = draw_pad(top, geom, labels=labels)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return res


def measure(gds: str | Path, cell_name: str) -> dict:
    """Read a GDS back and report, per layer, the merged shapes as boxes in um and whether each is a rectangle,
    and the via count per via layer."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise PadError(f"{gds}: no cell {cell_name!r}")
    out = {"layers": {}, "vias": {}}
    for name in MEASURED:
        idx = layout.find_layer(*LAYERS[name])
        shapes = []
        if idx is not None:
            reg = db.Region(cell.begin_shapes_rec(idx)).merged()
            for p in reg.each():
                b = p.bbox().to_dtype(layout.dbu)
                shapes.append({"box": [round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)],
                               "rect": p.is_box()})
        out["layers"][name] = sorted(shapes, key=lambda s: (s["box"][1], s["box"][0]))
    for name in WALL_VIAS:
        idx = layout.find_layer(*LAYERS[name])
        out["vias"][name] = 0 if idx is None else db.Region(cell.begin_shapes_rec(idx)).count()
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="Draw the LUMNET GSG probe pad into a GDS.")
    ap.add_argument("--out", required=True)
    ap.add_argument("--cell", default="gsg_pad")
    ap.add_argument("--labels", default="", help="'sig,gnd' (empty: no labels)")
    ap.add_argument("--contact", type=float, default=None, help="contact line (um into the opening)")
    ap.add_argument("--pitch", type=float, default=None, help="probe pitch (um)")
    args = ap.parse_args(argv)
    try:
        kw = {}
        if args.pitch is not None:
            kw["pitch_um"] = args.pitch
        if args.contact is not None:
            kw["contact_um"] = args.contact
        geom = PadGeometry(**kw)
        labels = tuple(args.labels.split(",")) if args.labels else None
        if labels is not None and len(labels) != 2:
            raise PadError(f"--labels {args.labels!r}: expected two names 'sig,gnd'")
        res = write_pad_gds(args.out, geom, cell_name=args.cell, labels=labels)
        meas = measure(args.out, args.cell)
    except PadError as exc:
        print(f"pad: error: {exc}", file=sys.stderr)
        return 2
    print(json.dumps({"out": str(args.out), "cell": args.cell, "n_vias": res.n_vias, **meas}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
