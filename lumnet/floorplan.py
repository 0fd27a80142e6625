"""Core area of a block from a floor-plan estimate, before its layout exists (the LNA's stretch row, issue 7).

    area_mm2, parts = floorplan.core_area_mm2(netlist_text)     # parts: {kind: mm2}, summing to area_mm2
    .venv/bin/python -m lumnet.floorplan lna                   # the LNA as drawn now, with its breakdown

What it counts: every device of the block's flattened netlist (its first .subckt that no other one calls, or the
given `top`) with a footprint, summed, divided by a packing factor:
  - a line (cpw_w<W>, l): (l + 2 x 2 um drawn stubs) x pitch, pitch = w + 2 gaps + 2 ground strips of our
    cross-section (lumnet/cpw.py: 6 + 2 x 8 + 2 x 12 = 46 um for w = 6): its own ground strips, shared with none;
  - a cmim (w, l): (w + 2 s)(l + 2 s), s = the line's gap (8 um): the plate with its TopMetal2 pad and the gap the
    ground keeps from it (the stage's cap skirts, 3.6 um, sit inside that gap);
  - a cascode core (an HBT named Q1, with the Q2 of its cell): the stage's drawn core, the bounding box of the
    via stacks on Q1 and Q2 (layout/stage.py's sidecar), grown by s each side;
  - a bias row (an HBT named Qr, with the Rref, Rbr, Rb, Rt and Rbo of its cell): the stage's row, resized: as
    wide as Rbo (lying along its bottom) plus the stage's margin, as high as the longest resistor of the row plus
    the stage's margin; any other rppd (the LNA's Rer, Re1) adds (w + 2.5 um)(l + 3 um), the row's pitch;
  - via stacks: nothing (inside the device, pad or plate they stand on);
  - the packing factor PACKING: the part of a drawn block that these footprints cover, measured on the one
    layout we have (the stage: its footprints by these rules over its drawn bounding box, 0.80 when written,
    tests/test_lna_estimate.py holds the rules against the stage's drawn area). The rest is routing, bends,
    spacing and the block's rim.
Limits: a three-stage chain is packed like the stage (no measurement of that yet); lines are counted straight
with their own ground strips (neighbouring lines that share a strip are covered by the packing factor); bends
and tees are not counted apart; pads are not in the core. The stage's drawn parts (core, bias row) come from
running layout/stage.py (KLayout and the kit's PCells) on the stage's netlist: a netlist with no HBT needs no kit.
"""
from __future__ import annotations

import functools
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import BUILD, ROOT
from .cpw import STUB_UM, CrossSection
from .spice import logical_lines, spice_value
from .viastack import MODEL_RE as VIA_RE

PACKING = 0.80            # footprints / drawn bounding box, measured on the stage (module docstring)
S_UM = CrossSection().s_um
ROW = ("rref", "rbr", "rb", "rt")            # the bias row's standing resistors (Rbo lies along its bottom)
RES_PITCH_UM, RES_HEADS_UM = 2.5, 3.0       # another rppd: (w + pitch)(l + heads), layout/stage.py's row
PARTS = ("lines", "cmim", "cascode cores", "bias rows", "other rppd", "packing")
STRETCH_MM2 = 0.15        # the statement of work's stretch row for the LNA's core area (printed, gates nothing)


class FloorplanError(ValueError):
    """A netlist the floor plan cannot count (names the element and what is wrong)."""


def _flatten(text: str, top: str | None = None) -> list[tuple[str, str, str, dict]]:
    """(cell path, instance name, model, params) of every X element under the top .subckt, lower case."""
    subs: dict[str, list] = {}
    order: list[str] = []
    cur = None
    loose = []
    raw = {}
    for ln, s in logical_lines(text):
        raw[ln] = s.split()[0]
        t = s.lower().split()
        if t[0] == ".subckt" and len(t) > 1:
            cur = subs[t[1]] = []
            order.append(t[1])
        elif t[0] == ".ends":
            cur = None
        elif not t[0].startswith("."):
            (cur if cur is not None else loose).append((ln, t))
    called = {[x for x in t[1:] if "=" not in x][-1] for body in subs.values() for _, t in body
              if t[0].startswith("x") and len(t) > 1}
    if top is None:
        roots = [n for n in order if n not in called]
        if not roots and not loose:
            raise FloorplanError("no .subckt and no element in the netlist")
        top = roots[0] if roots else None
    elif top.lower() not in subs:
        raise FloorplanError(f"no .subckt {top} in the netlist")
    out = []

    def walk(body, prefix, depth):
        if depth > 20:
            raise FloorplanError("subcircuits nested deeper than 20 (a loop?)")
        for ln, t in body:
            if not t[0].startswith("x"):
                raise FloorplanError(f"line {ln}: element {raw[ln]} is not a device or cell call (X...): no footprint")
            pos = [x for x in t[1:] if "=" not in x]
            prm = dict(x.split("=", 1) for x in t[1:] if "=" in x)
            model = pos[-1] if pos else ""
            if model in subs:
                walk(subs[model], f"{prefix}{t[0]}.", depth + 1)
            else:
                out.append((prefix, t[0][1:], model, prm))
    walk(subs[top.lower()] if top else loose, "", 0)
    return out


def _um(prm: dict, k: str, where: str) -> float:
    try:
        return spice_value(prm[k]) * 1e6
    except (KeyError, ValueError):
        raise FloorplanError(f"{where}: no numeric {k}=") from None


def _union(boxes: list[list[float]]) -> list[float]:
    return [min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)]


def stage_parts(side: dict) -> dict:
    """The stage's drawn core and bias row from its layout sidecar (layout/stage.py): the core's w x h (um, with
    the gap s each side) and the bias row's margins beyond Rbo's length (x) and the row's longest resistor (y)."""
    st = side["stacks"]
    core = _union([b for s in st if s.get("device") in ("Q1", "Q2") for b in s["metal_box_um"].values() if b])
    dev = side["devices"]
    row = [dev[n]["bbox_um"] for n in ("Rref", "Rbr", "Rb", "Rt", "Rbo")]
    row += [b for s in st if s.get("device") == "Qr" for b in s["metal_box_um"].values() if b]
    bias = _union(row)
    longest = max(dev[n]["l_um"] for n in ("Rref", "Rbr", "Rb", "Rt"))
    return {"core_um": (core[2] - core[0] + 2 * S_UM, core[3] - core[1] + 2 * S_UM),
            "bias_dx_um": (bias[2] - bias[0]) - dev["Rbo"]["l_um"],
            "bias_dy_um": (bias[3] - bias[1]) - longest,
            "drawn_mm2": side["area_mm2"]}


@functools.lru_cache(maxsize=1)
def _stage_side() -> dict:
    from . import layout, xschem
    folder = BUILD / "floorplan" / "stage"
    dut = xschem.netlist(ROOT / "circuits" / "stage" / "stage.sch", folder / "sch")
    return layout.build(dut, folder / "layout", "stage")[1]


def core_area_mm2(netlist_text: str, top: str | None = None, side: dict | None = None,
                  packing: float = PACKING) -> tuple[float, dict[str, float]]:
    """(core area in mm2, {part: mm2}) of the block in `netlist_text` (module docstring: what it counts). The parts
    (PARTS) sum to the area; `side`: the stage's layout sidecar (drawn when needed and not given)."""
    devs = _flatten(netlist_text, top)
    parts = defaultdict(float)
    cells: dict[str, dict[str, tuple]] = defaultdict(dict)
    for cell, name, model, prm in devs:
        cells[cell][name] = (model, prm)
    sp = None

    def stage():
        nonlocal sp
        if sp is None:
            sp = stage_parts(side if side is not None else _stage_side())
        return sp
    for cell, name, model, prm in devs:
        where = f"{cell}x{name} ({model})"
        m = re.fullmatch(r"cpw_w(\d+)(?:p(\d+))?", model)
        if m:
            w = float(m.group(1) + ("." + m.group(2) if m.group(2) else ""))
            parts["lines"] += (_um(prm, "l", where) + 2 * STUB_UM) * CrossSection(w_um=w).total_width_um
        elif VIA_RE.fullmatch(model):
            continue
        elif model == "cap_cmim":
            parts["cmim"] += (_um(prm, "w", where) + 2 * S_UM) * (_um(prm, "l", where) + 2 * S_UM)
        elif model == "npn13g2":
            own = cells[cell]
            if name == "q1":
                if own.get("q2", ("",))[0] != "npn13g2":
                    raise FloorplanError(f"{where}: a cascode core is Q1 with a Q2 in its cell; {cell or 'top'} has no Q2")
                w, h = stage()["core_um"]
                parts["cascode cores"] += w * h
            elif name == "q2":
                if "q1" not in own:
                    raise FloorplanError(f"{where}: Q2 without a Q1 in its cell: no cascode core to count it in")
            elif name == "qr":
                if "rbo" not in own:
                    raise FloorplanError(f"{where}: a bias row is Qr with an Rbo along its bottom; none in {cell or 'top'}")
                rbo = _um(own["rbo"][1], "l", f"{cell}xrbo")
                row = [_um(own[r][1], "l", f"{cell}x{r}") for r in ROW if r in own]
                if not row:
                    raise FloorplanError(f"{where}: no Rref, Rbr, Rb or Rt in its cell: not the stage's bias row")
                parts["bias rows"] += (rbo + stage()["bias_dx_um"]) * (max(row) + stage()["bias_dy_um"])
            else:
                raise FloorplanError(f"{where}: no footprint for an HBT named {name} (known: Q1/Q2 cascode core, "
                                     "Qr bias row, as in the stage)")
        elif model == "rppd":
            if (name in ROW or name == "rbo") and "qr" in cells[cell]:
                continue                     # inside its bias row
            parts["other rppd"] += (_um(prm, "w", where) + RES_PITCH_UM) * (_um(prm, "l", where) + RES_HEADS_UM)
        else:
            raise FloorplanError(f"{where}: no footprint rule for model {model}")
    covered = sum(parts.values())
    out = {k: parts.get(k, 0.0) * 1e-6 for k in PARTS}
    out["packing"] = covered * (1 / packing - 1) * 1e-6
    return sum(out.values()), out


def format_breakdown(area: float, parts: dict[str, float]) -> str:
    lines = [f"  {k:<14} {v:8.4f} mm2  {v / area:5.1%}" for k, v in parts.items()]
    return "\n".join(lines + [f"  {'core area':<14} {area:8.4f} mm2  (stretch row {STRETCH_MM2} mm2, printed, "
                                                      f"gates nothing; packing {PACKING:.2f})"])


def _main(argv: list[str]) -> int:
    from . import kit, xschem
    block = argv[0] if argv else "lna"
    try:
        text = xschem.netlist(ROOT / "circuits" / block / f"{block}.sch", BUILD / "floorplan" / block).read_text()
        area, parts = core_area_mm2(text, block)
    except (FloorplanError, xschem.NetlistError, kit.NoKit) as e:
        print(f"error: {e}")
        return 2
    print(f"{block}: core area from the floor-plan estimate (lumnet/floorplan.py)")
    print(format_breakdown(area, parts))
    return 0


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
