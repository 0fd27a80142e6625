"""Planted faults: variants built by the flow, each of which a named check must catch.

Schematic-side faults edit the DUT netlist and must make the spec table miss at one of its corners; layout-side
faults are drawn by layout/stage.py (-rd fault=...) and must make LVS mismatch or DRC report the rule; a layout
fault checked on the `extracted` view is an edit of the drawn GDS (a via stack thinned: lumnet/viacount.py) that
the table must catch after extraction (R and L of the stacks as counted in the GDS).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import benches, drc, layout, lvs, signoff, spec, xschem


@dataclass(frozen=True)
class Fault:
    name: str
    what: str
    check: str                  # "spec", "lvs", "drc", "rules" (lumnet/linerules.py) or "extracted"
    device: str = ""            # schematic instance it edits (spec faults); the stack it thins (extracted faults)
    scale: dict | None = None   # parameter -> factor (spec faults)
    rule: str = ""              # DRC rule (drc faults) or line rule (rules faults) that must fire
    redraw: str = ""            # lvs faults: the layout drawn from the netlist with these sizes (`Q1:nx=4`) ...
    expect: str = ""            # ... and the message the check must give first (it names what differs)


FAULTS = (
    Fault("nx_half", "Nx of the common-emitter HBT halved", "spec", device="XQ1", scale={"Nx": 0.5}),
    Fault("cs_half", "coupling cap CS at half its area (schematic)", "spec", device="XCs",
          scale={"w": 1 / math.sqrt(2), "l": 1 / math.sqrt(2)}),
    Fault("cs_half", "coupling cap CS drawn at half its area", "lvs"),
    Fault("choke_cut", "supply choke line Tl1 cut in the layout", "lvs"),
    Fault("tm2_space", "TopMetal2 spacing cut to 1.0 um", "drc", rule="TM2.b"),
    Fault("short", "two nets shorted in the layout", "lvs"),
    Fault("q1e_thin", "Q1's emitter via stack thinned to one via per level in the GDS", "extracted",
          device="Q1.E"),
    Fault("q1_nx_drawn", "Q1 drawn at Nx=4 against the schematic's 5: LVS names the parameter", "lvs",
          redraw="Q1:nx=4", expect="device Q1: Nx 4 (layout) vs 5 (schematic)"),
    Fault("gap_narrow", "line Tsh's gap narrowed from 8 to 5 um over 64 um of its length", "rules",
          rule="LN.xsection"),
    Fault("wall_cut", "every wall via of line Tl1 removed, at every level, both walls", "rules", rule="LN.walls"),
    Fault("marker_split", "line Tl2 drawn 25 % long, its marker split so that LVS reads the schematic's L", "rules",
          rule="LN.marker"),
)

# The LNA's schematic faults (issue 7), each to be caught by its table: a device path goes through the hierarchy
# (CAS2/Q1: the instance Q1 in the subcircuit that CAS2 uses; that subcircuit is copied for CAS2 alone).
LNA_FAULTS = (
    Fault("nx_half_stage2", "stage 2's common-emitter HBT (CAS2.Q1) at half its emitter multiplicity (gain)", "spec",
          device="XCAS2/XQ1", scale={"Nx": 0.5}),
    Fault("cs_half_mn3", "MN3's coupling cap CS at half its area (band)", "spec", device="XMN3/XCs",
          scale={"w": 1 / math.sqrt(2), "l": 1 / math.sqrt(2)}),
    Fault("rref_half_stage2", "stage 2's mirror reference resistor Rref at half its value, w doubled (power)", "spec",
          device="XBIAS2/XRref", scale={"w": 2.0}),
)
FAULTS_OF = {"stage": FAULTS, "lna": LNA_FAULTS}


def _subckt(text: str, name: str) -> re.Match:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {name} in the netlist")
    return m


def edit_path(dut_text: str, top: str, path: list[str], scale: dict) -> str:
    """Scale parameters of the device at `path` below .subckt `top` (e.g. ["XCAS2", "XQ1"]): the subcircuit the
    first instance uses is copied under a name of its own, edited there, and that instance alone points to it."""
    if len(path) == 1:
        m = _subckt(dut_text, top)
        return dut_text[:m.start()] + edit(m.group(0), path[0], scale).rstrip("\n") + dut_text[m.end():]
    m = _subckt(dut_text, top)
    body = m.group(0)
    line = next((ln for ln in body.splitlines() if ln.split() and ln.split()[0] == path[0]), None)
    if line is None:
        raise ValueError(f"no instance {path[0]} in .subckt {top}")
    pos = [x for x in line.split() if "=" not in x]
    cell, new = pos[-1], f"{pos[-1]}_{path[0].lower()}"
    copy = re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{new}", _subckt(dut_text, cell).group(0),
                  flags=re.I)
    copy = edit_path(copy, new, path[1:], scale)
    pos_i = line.split().index(cell)
    t = line.split()
    t[pos_i] = new
    body = body.replace(line, " ".join(t))
    return dut_text[:m.start()] + body + dut_text[m.end():] + "\n" + copy + "\n"


def edit(dut_text: str, device: str, scale: dict) -> str:
    """Scale parameters of one instance line of a netlist (Nx stays an integer)."""
    out, hit = [], False
    for ln in dut_text.splitlines():
        t = ln.split()
        if t and t[0] == device:
            hit = True
            for k, f in scale.items():
                m = re.search(rf"\b{k}=([0-9.eE+-]+)", ln)
                if not m:
                    raise ValueError(f"{device} has no parameter {k}")
                v = float(m.group(1)) * f
                new = str(max(1, round(v))) if k == "Nx" else f"{v:.4g}"
                ln = ln[:m.start(1)] + new + ln[m.end(1):]
        out.append(ln)
    if not hit:
        raise ValueError(f"no instance {device} in the netlist")
    return "\n".join(out) + "\n"


def apply(dut_text: str, block: str, f: Fault) -> str:
    """The fault's variant of a DUT netlist (a flat device name, or a path through the hierarchy)."""
    if "/" in f.device:
        return edit_path(dut_text, block, f.device.split("/"), f.scale)
    return edit(dut_text, f.device, f.scale)


def spec_caught(block: str, sch: benches.View, f: Fault, folder: Path) -> tuple[bool, str]:
    """The fault variant of the schematic through the table's S-parameter and DC rows at every corner of the
    table, on the view it is planted in (the schematic, or the annotated view where that is the first gated one):
    caught when a binding row misses at some corner."""
    text = apply(sch.dut.read_text(), block, f)
    view = signoff.schematic_view(block, folder, dut_text=text, name=f"fault_{f.name}",
                                  annotate=sch.name != "schematic")
    figs, _ = signoff.measure_view(block, view, spec.load(block).corners, folder / "sim", bench_names=("sp", "op"))
    bad = [x for x in figs if x.row.binding and not x.ok]
    return bool(bad), ", ".join(f"{x.row.id}={x.value:.2f} {x.row.unit} at {x.corner} (limit {x.row.op} "
                                f"{x.row.limit:g})" for x in bad) or "every row still met at every corner"


def extracted_caught(block: str, sch: benches.View, f: Fault, folder: Path, mp: int) -> tuple[bool, str]:
    """The layout with the fault's edit of the drawn GDS, checked and extracted as the sign-off does; caught when
    the table's S-parameter and DC rows miss on the extracted view at some corner."""
    from . import viacount
    folder = Path(folder)
    lay = signoff.layout_signoff(block, folder, sch, mp, gds_edit=lambda gds, side: viacount.thin(
        gds, folder / "thin" / Path(gds).name, block, side, f.device))
    if "extracted_view" not in lay:
        return False, f"no extracted view (DRC {lay['drc'].summary()}; {lay['lvs'].summary()})"
    figs, _ = signoff.measure_view(block, lay["extracted_view"], spec.load(block).corners, folder / "sim",
                                   bench_names=("sp", "op"))
    bad = [x for x in figs if x.row.binding and not x.ok]
    drawn = "; ".join(lay.get("viastacks_off_record", [])) or "no stack off the generator's record"
    misses = ", ".join(f"{x.row.id}={x.value:.2f} {x.row.unit} at {x.corner} (limit {x.row.op} {x.row.limit:g})"
                       for x in bad)
    return bool(bad), f"[{drawn}] " + (misses or "every row still met at every corner")


def layout_caught(block: str, sch: benches.View, f: Fault, folder: Path, mp: int) -> tuple[bool, str]:
    if f.check == "extracted":
        return extracted_caught(block, sch, f, folder, mp)
    if f.redraw:
        from . import estimate
        dut = Path(folder) / "redrawn" / "dut.spice"
        dut.parent.mkdir(parents=True, exist_ok=True)
        dut.write_text(estimate.redrawn(sch.dut.read_text(), estimate.parse_draw(f.redraw)))
        gds, side = layout.build(dut, folder / "layout")
    else:
        gds, side = layout.build(sch.dut, folder / "layout", fault=f.name)
    if f.check == "drc":
        d = drc.run(gds, block, mp=mp, run_dir=folder / "drc")
        hit = d.errors.get(f.rule, 0)
        return hit > 0, d.summary()
    if f.check == "rules":
        from . import linerules
        r = linerules.check(gds, block, side)
        hit = [m for m in r.messages if m.startswith(f.rule)]
        return r.errors.get(f.rule, 0) > 0, "; ".join(hit[:3]) or r.summary()
    lvs_sch = xschem.lvs_netlist(signoff.CIRCUITS / block / f"{block}.sch", folder / "lvs_sch")
    v = lvs.run(gds, block, lvs_sch, run_dir=folder / "lvs")
    if f.expect:
        first = v.mismatches[0] if v.mismatches else ""
        return (not v.match) and f.expect in first, v.summary() + ("" if f.expect in first else
                                                                  f" [the first message does not say '{f.expect}']")
    return not v.match, v.summary()


def run_all(block: str, sch: benches.View, folder: Path, mp: int = 1) -> list[dict]:
    out = []
    for f in FAULTS_OF.get(block, FAULTS):
        sub = Path(folder) / f"{f.name}_{f.check}"
        if f.check == "spec":
            caught, detail = spec_caught(block, sch, f, sub)
        else:
            caught, detail = layout_caught(block, sch, f, sub, mp)
        out.append({"fault": f.name, "what": f.what, "check": f.check, "caught": caught, "detail": detail[:600]})
    return out
