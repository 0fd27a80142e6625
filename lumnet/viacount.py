"""The via stacks as drawn: counted in the GDS, not taken from the generator's record.

The layout generator records each stack it means to draw (sidecar `stacks`: levels, the box of each level's via
array, the counts). The extracted view must see the layout as it is: a stack thinned by hand, or drawn wrong by a
later generator, has to show in R and L. So each stack the schematic carries (viastack.required) is counted again
here, level by level, in the top cell of the GDS: the via shapes of that level inside the recorded box (shrunk by
1 nm, so that a neighbour's via touching the box edge is not counted). A stack's R then comes from the counted
vias (viastack.Stack.r_ohm: the ITF's RPV / n per level) and its L from the counted arrays' extents
(viastack.footprint: the bars of each level). A level with no via left is an open: refused, naming the stack.

    stacks = viacount.counted(gds, "stage", side)          # [viastack.Stack] with the GDS's counts

The GDS is read with the kit's Python (klayout.db), as lumnet/pex.py does: this module imports no klayout.
"""
from __future__ import annotations

import json
from pathlib import Path

from . import kit, viastack

LAYERS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
          "TopVia2": (133, 0)}

# Reads the via shapes of each stack level in the top cell; prints one JSON line.
_SCRIPT = r"""
import json, sys
import klayout.db as db
a = json.loads(sys.argv[1])
ly = db.Layout(); ly.read(a["gds"])
top = ly.cell(a["cell"])
if top is None:
    print("ERR no cell %s in %s" % (a["cell"], a["gds"])); sys.exit(3)
dbu = ly.dbu
out = {}
for st in a["stacks"]:
    got = {}
    for lv, box in st["boxes"].items():
        li = ly.layer(*a["layers"][lv])
        b = db.Box(int(round(box[0] / dbu)) + 1, int(round(box[1] / dbu)) + 1,
                   int(round(box[2] / dbu)) - 1, int(round(box[3] / dbu)) - 1)
        shapes = list(top.shapes(li).each_touching(b))
        bb = db.Box()
        for s in shapes:
            bb += s.bbox()
        got[lv] = {"n": len(shapes), "box": [bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu]
                   if shapes else None}
    out[st["name"]] = got
print("OK " + json.dumps(out))
"""


class ViaCountError(ValueError):
    """A GDS or a stack that cannot be counted (missing file or cell, a level with no via left)."""


def _run(gds: Path, cell: str, recs: list[dict]) -> dict:
    gds = Path(gds)
    if not gds.exists():
        raise ViaCountError(f"{gds}: GDS not found")
    args = {"gds": str(gds), "cell": cell, "layers": {k: list(v) for k, v in LAYERS.items()},
            "stacks": [{"name": r["name"], "boxes": {lv: r["via_box_um"][lv] for lv in r["vias"]}} for r in recs]}
    ok, why = kit.run_script(_SCRIPT, json.dumps(args))
    if ok is None:
        raise ViaCountError(f"{gds}: via count failed: {why}")
    return json.loads(ok)


def _records(side: dict) -> list[dict]:
    if "stacks" not in side:
        raise ViaCountError(f"layout sidecar {side.get('gds', '?')}: no stack records")
    return [r for r in side["stacks"] if viastack.is_required(r)]


def counted_records(gds: Path, cell: str, side: dict) -> list[dict]:
    """The sidecar's required stack records with the counts and via boxes found in the GDS."""
    recs = _records(side)
    got = _run(gds, cell, recs)
    out = []
    for r in recs:
        c = got[r["name"]]
        empty = [lv for lv, x in c.items() if x["n"] == 0]
        if empty:
            raise ViaCountError(f"{gds}: stack {r['name']} ({r.get('net')}): no via at {', '.join(empty)} in its "
                                f"box (an open)")
        out.append(dict(r, vias={lv: c[lv]["n"] for lv in r["vias"]},
                        via_box_um={lv: c[lv]["box"] for lv in r["vias"]}))
    return out


def counted(gds: Path, cell: str, side: dict) -> list[viastack.Stack]:
    """The stacks the schematic carries, each as drawn in the GDS (counts and arrays' extents)."""
    return [viastack.from_record(r) for r in counted_records(gds, cell, side)]


def differences(drawn: list[viastack.Stack], recorded: list[viastack.Stack]) -> list[str]:
    """Each stack whose counted vias differ from the generator's record: name, level, both counts, R both ways."""
    rec = {s.name: s for s in recorded}
    out = []
    for s in drawn:
        r = rec.get(s.name)
        if r is None:
            continue
        lv = [f"{k} {s.vias[k]} (record {r.vias[k]})" for k in s.vias if s.vias[k] != r.vias[k]]
        if lv:
            out.append(f"stack {s.name} ({s.net}) as drawn: {', '.join(lv)}: R {s.r_ohm():.2f} ohm "
                       f"(record {r.r_ohm():.2f}), L {s.l_h() * 1e12:.2f} pH (record {r.l_h() * 1e12:.2f})")
    return out

