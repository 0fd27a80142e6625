"""Sign off a block: the spec table on the schematic and the extracted view at every corner, the fixed-seed Monte
Carlo, DRC, LVS, extraction, planted faults; one summary at build/signoff/<block>.json.

    python -m lumnet signoff stage
"""
from __future__ import annotations

import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import (BUILD, ROOT, benches, cpw, drc, estimate, faults, layout, linerules, lvs, ngspice, pex, spec,
               unmet, viacount, viastack, xschem)

CIRCUITS = ROOT / "circuits"
def run_floorplan(block: str, view: benches.View, corner: str, folder: Path) -> dict:
    """The core area from the floor-plan estimate (lumnet/floorplan.py) until the block has a layout."""
    from . import floorplan
    area, parts = floorplan.core_area_mm2(view.dut.read_text())
    return {"core_area": area, "core_area_parts": parts}


BENCH_OF = {"sp": benches.run_sp, "noise": benches.run_noise, "op": benches.run_op, "tran": benches.run_tran,
            "stab": benches.run_stab, "floorplan": run_floorplan}
ONCE = {"floorplan"}          # benches whose figure does not depend on the corner: measured at typ only


@dataclass
class Report:
    block: str
    level: str = "layout"            # "layout": signed off through DRC, LVS, extraction; "schematic": no layout yet
    figures: list[spec.Figure] = field(default_factory=list)
    curves: dict = field(default_factory=dict)          # (view, corner) -> raw bench data for plots
    mc: dict = field(default_factory=dict)              # view -> MC summary
    drc: dict = field(default_factory=dict)
    lvs: dict = field(default_factory=dict)
    extraction: dict = field(default_factory=dict)
    faults: list[dict] = field(default_factory=list)
    layout: dict = field(default_factory=dict)
    estimate: dict = field(default_factory=dict)        # the committed layout estimate against a fresh extraction
    viastacks: dict = field(default_factory=dict)       # the schematic's via stacks against a fresh layout's
    linerules: dict = field(default_factory=dict)       # our line and ground rules on the layout (lumnet/linerules)
    friis: dict = field(default_factory=dict)           # view -> corner -> lumnet.friis.compare (multi-stage blocks)
    errors: list = field(default_factory=list)          # other checks of the sign-off that failed (each fails it)
    seconds: dict = field(default_factory=dict)

    def drives(self) -> dict:
        """The bias under drive per 'view/corner' (benches.run_drive), for the JSON and the printout."""
        return {f"{v}/{c}": d["drive"] for (v, c), d in sorted(self.curves.items()) if "drive" in d}

    def as_dict(self) -> dict:
        return {"block": self.block, "level": self.level, "drc": self.drc, "lvs": self.lvs, "extraction": self.extraction,
                "layout": self.layout, "estimate": self.estimate, "viastacks": self.viastacks,
                "linerules": self.linerules,
                "table": [f.as_dict() for f in self.figures],
                "drive": self.drives(),
                "mc": self.mc, "faults": self.faults, "friis": _friis_summary(self.friis), "errors": self.errors,
                "seconds": self.seconds}


# --------------------------------------------------------------------------------------------- views
def schematic_view(block: str, folder: Path, dut_text: str | None = None, name: str | None = None,
                   annotate: bool | None = None) -> benches.View:
    """The block netlisted from its xschem schematic (or a given DUT text: a fault variant), in its bench, with the
    committed layout estimate (lumnet/estimate.py) when `annotate` (default: when the block has one). Named for
    what it is: `annotated` (the schematic plus its layout estimate) when an estimate is attached, `schematic`
    when none is."""
    folder = Path(folder)
    sch = CIRCUITS / block / f"{block}.sch"
    dut = xschem.netlist(sch, folder / "sch")
    if dut_text is not None:
        dut.write_text(dut_text)
    if annotate is None:
        annotate = estimate.path(block).exists()
    est = estimate.read(block) if annotate else None
    return _view(block, name or ("annotated" if est else "schematic"), dut, folder, est)


class DutError(ValueError):
    """A DUT netlist that cannot sit in the block's bench (missing subckt, wrong pins)."""


def symbol_pins(block: str) -> list[str]:
    """The block's pins in the order of its xschem symbol (sim_pinnumber): lvs.symbol_ports, one reader for both."""
    return lvs.symbol_ports(CIRCUITS / block / f"{block}.sym")


def check_pins(block: str, dut: Path) -> None:
    text = Path(dut).read_text()
    for i, ln in enumerate(text.splitlines(), 1):
        t = ln.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == block:
            want = symbol_pins(block)
            if t[2:] != want:
                raise DutError(f"{dut}:{i}: .subckt {block} has pins {' '.join(t[2:])}; the symbol "
                               f"{block}.sym wants {' '.join(want)} (in this order)")
            return
    raise DutError(f"{dut}: no '.subckt {block}' in the netlist")


def _view(block: str, name: str, dut: Path, folder: Path, est: dict | None = None) -> benches.View:
    check_pins(block, dut)
    tb = xschem.netlist(CIRCUITS / block / f"tb_{block}.sch", folder / "tb", block=False)
    body = folder / "tb" / "bench.spice"
    dut_text = dut.read_text()
    text = benches.bench_body(tb.read_text(), block, dut_text)
    if est:
        text += estimate.spice(est, estimate.dut_pins(dut_text, block), estimate.instance_pins(text))
    body.write_text(text)
    table = spec.load(block)
    if table.design.get("stages"):          # a multi-stage block: every HBT by its path, each stage's mirror named
        return benches.View(name, dut.resolve(), body.resolve(), "", benches.hbts_hier(dut_text, block))
    hb = benches.hbts(dut_text)
    return benches.View(name, dut.resolve(), body.resolve(), mirror_device(dut_text, hb, table.mc), hb)


def mirror_device(dut_text: str, hbts: list[benches.Hbt], mc: dict) -> str:
    """The HBT the bias mirror drives: the one whose emitter sits on terminal a of the named line (through its via
    stack, if the netlist has one: read with the stacks shorted)."""
    dut_text = viastack.collapse(dut_text)
    line = mc["mirror_emitter_line"]
    net = None
    for ln in dut_text.splitlines():
        t = ln.split()
        if t and t[0].lower() == "x" + line.lower():
            net = t[1]
    if net is None:
        raise ValueError(f"no line X{line} in the netlist: cannot find the mirror's driven HBT")
    for ln in dut_text.splitlines():
        t = ln.split()
        if len(t) > 5 and t[5].lower() == "npn13g2" and t[3] == net:
            return t[0]
    raise ValueError(f"no npn13G2 has its emitter on net {net} (line X{line})")


# --------------------------------------------------------------------------------------------- figures
def measure_view(block: str, view: benches.View, corners: list[str], folder: Path,
                 bench_names: tuple[str, ...] | None = None, drive: bool = True) -> tuple[list[spec.Figure], dict]:
    """Every row's bench at every corner (a corner-free bench such as the floor plan at typ only), each row's
    figure from its own bench; then, where the stage compresses and `drive` is on, the bias under drive at its
    P1dB input (benches.run_drive: printed beside the DC Vce row, gating nothing)."""
    table = spec.load(block)
    if bench_names is None:
        bench_names = tuple(dict.fromkeys(r.bench for r in table.rows if r.bench))
    tasks = [(c, b) for c in corners for b in bench_names if b not in ONCE or c == corners[0]]

    def one(task):
        c, b = task
        return task, BENCH_OF[b](block, view, c, Path(folder) / view.name / c / b)

    with ThreadPoolExecutor(max_workers=ngspice.jobs()) as pool:
        # the long .tran decks first, so that the short runs fill the cores beside them
        results = dict(pool.map(one, sorted(tasks, key=lambda t: t[1] != "tran")))
        pins = {c: results[(c, "tran")].get("pin_1db_dbm") for c in corners if (c, "tran") in results}
        todo = [c for c, p in pins.items() if drive and p is not None and not math.isnan(p)]
        drives = dict(zip(todo, pool.map(
            lambda c: benches.run_drive(block, view, c, Path(folder) / view.name / c / "drive", pins[c]), todo)))
    figures, curves = [], {}
    for c in corners:
        data = {}
        for b in bench_names:
            data.update(results.get((c, b), {}))
        if c in drives:
            data["drive"] = drives[c]
        curves[(view.name, c)] = data
        for r in table.rows:
            if r.bench in bench_names and (c, r.bench) in results:
                figures.append(spec.Figure(r, c, view.name, results[(c, r.bench)].get(r.id)))
    return figures, curves


def monte_carlo(block: str, view: benches.View, folder: Path) -> tuple[list[spec.Figure], dict]:
    table = spec.load(block)
    mc = table.mc
    res = benches.run_mc(block, view, Path(folder) / view.name / "mc", runs=int(mc["runs"]), seed=int(mc["seed"]))
    return mc_figures(table, res, view.name), res


def mc_figures(table: spec.Table, res: dict, view: str) -> list[spec.Figure]:
    """Each Monte Carlo row of the table held against its figure of the MC result (benches.mc_result)."""
    return [spec.Figure(r, "mc", view, res[r.id]) for r in table.mc_rows]


# --------------------------------------------------------------------------------------------- layout side
def redrawn_extraction(block: str, draw, folder: Path, mp: int = 1):
    """The block's layout drawn with some devices at other sizes (`draw`: estimate.parse_draw's ((Q1, nx, 4), ...)),
    checked with the kit's DRC and LVS against the schematic so edited, and extracted: (its estimate
    {(a, b): farad}, the layout sign-off); the estimate None when DRC or LVS fails. EstimateError when the block
    has no such device."""
    folder = Path(folder)
    v0 = schematic_view(block, folder / "schematic_view")
    view = schematic_view(block, folder / "schematic_view", dut_text=estimate.redrawn(v0.dut.read_text(), draw))

    def edit(text: str) -> str:
        return estimate.redrawn(text, draw, lvs=True)
    edit(xschem.lvs_netlist(CIRCUITS / block / f"{block}.sch", folder / "lvs_probe").read_text())
    lay = layout_signoff(block, folder, view, mp, lvs_edit=edit)
    if lay["drc"].total or not lay["lvs"].match or "estimate_fresh" not in lay:
        return None, lay
    return estimate.read(block, lay["estimate_fresh"]), lay


def layout_signoff(block: str, folder: Path, sch_view: benches.View, mp: int = 1, lvs_edit=None,
                   gds_edit=None) -> dict:
    """Layout from the schematic's sizes, kit DRC, LVS against the schematic, extraction -> the extracted view.
    `lvs_edit` (text -> text): the same edit on the LVS netlist that the view's DUT carries (a redrawn size).
    `gds_edit` ((gds, side) -> gds): an edit of the drawn GDS before any check (a planted layout fault)."""
    folder = Path(folder)
    t0 = time.time()
    gds, side = layout.build(sch_view.dut, folder / "layout")
    if gds_edit is not None:
        gds = gds_edit(gds, side)
    lvs_sch = xschem.lvs_netlist(CIRCUITS / block / f"{block}.sch", folder / "lvs_sch")
    if lvs_edit is not None:
        lvs_sch.write_text(lvs_edit(lvs_sch.read_text()))
    with ThreadPoolExecutor(max_workers=2) as pool:
        fd = pool.submit(drc.run, gds, block, mp=mp, run_dir=folder / "drc")
        fl = pool.submit(lvs.run, gds, block, lvs_sch, run_dir=folder / "lvs")
        d, v = fd.result(), fl.result()
    t1 = time.time()
    out = {"gds": gds, "sidecar": side, "drc": d, "lvs": v, "lvs_sch": lvs_sch,
           "seconds": {"layout_drc_lvs": round(t1 - t0, 1)}}
    # the via stacks: the schematic carries the ones the layout draws (counts, footprint), shorted in its LVS netlist;
    # what the extracted view gets is each stack as counted in the GDS (lumnet/viacount.py), not the generator's record
    sch_text = sch_view.dut.read_text()
    recorded = viastack.required(side)
    stacks = viacount.counted(gds, block, side)
    out["viastacks"] = [st.describe() for st in stacks]
    out["viastacks_off_record"] = viacount.differences(stacks, recorded)
    out["viastack_errors"] = viastack.compare(sch_text, stacks, str(sch_view.dut)) + \
        viastack.lvs_shorts(sch_text, lvs_sch.read_text(), str(lvs_sch))
    # our line and ground rules beside the kit's DRC: each line as its model assumes it, its marker one piece of the
    # length LVS extracts (when LVS paired the lines), walls at every level, nofill over the block
    lvs_L = {}
    if v.match:
        lvs_L = {ln["name"]: float(v.layout_params(ln["name"])["L"]) for ln in side["lines"]}
    out["linerules"] = linerules.check(gds, block, side, lvs_L_um=lvs_L or None)
    if not v.match:
        return out
    # each line end gets a label of its own (<line>_a, <line>_b); ends on one net merge in the extraction
    lines, ends = [], []
    for ln in side["lines"]:
        prm = v.layout_params(ln["name"])
        a, b = f"{ln['name']}_a", f"{ln['name']}_b"
        # an end on the ground is ground metal, not a signal stub (layout/stage.py): half a stub per such end
        on_gnd = sum(n == "gnd" for n in ln.get("nets", []))
        lines.append(pex.Line(ln["name"], a, b, float(prm["L"]), float(prm["W"]),
                              None if not on_gnd else cpw.STUB_UM * (2 - on_gnd) / 2))
        ends += [(x, y, net) for (x, y), net in zip(ln["ends_um"], (a, b))]
    pins = _pins(sch_view.dut.read_text(), block)
    text, run = pex.extract(gds, block, block, pins, lines, ends, "gnd", folder / "pex", threads=1)
    dut = folder / "pex" / f"{block}.pex.spice"
    # each stack back between its device pin and the extracted net, with the layout's counts
    names, pairs = estimate.match(text, side["lines"], pins, sch_text)
    text = viastack.insert(text, stacks, pairs, names)
    dut.write_text(text)
    out["extracted_view"] = _view(block, "extracted", dut, folder / "pex_view")
    fresh = estimate.from_extraction(text, side["lines"], pins, sch_text)
    out["estimate_fresh"] = estimate.write(block, fresh, f"the extraction {dut.relative_to(ROOT)}",
                                           folder / "layout_estimate.toml")
    committed = estimate.read(block) if estimate.path(block).exists() else {}
    out["estimate_errors"] = estimate.compare(committed, fresh) if committed else \
        [f"{estimate.path(block)}: no layout estimate (make one with `python -m lumnet estimate {block}`)"]
    out["pex"] = {"netlist": str(dut), "seconds": round(run.seconds, 1) if hasattr(run, "seconds") else None,
                  "lines": [ln.__dict__ for ln in lines]}
    out["seconds"]["extraction"] = round(time.time() - t1, 1)
    return out


def _pins(dut_text: str, block: str) -> list[str]:
    for ln in dut_text.splitlines():
        t = ln.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == block:
            return t[2:]
    raise ValueError(f"no .subckt {block} in the DUT netlist")


# --------------------------------------------------------------------------------------------- the whole job
def has_layout(block: str) -> bool:
    return (ROOT / "layout" / f"{block}.py").exists()


def run_schematic(block: str, out: Path | None = None) -> Report:
    """A block without a layout yet (the LNA): the table on each measured view (schematic as drawn; annotated with
    the layout estimate predicted from the stage's extraction) at every corner, the fixed-seed Monte Carlo on each,
    the committed estimate against a fresh prediction, and the planted schematic faults."""
    folder = BUILD / block
    table = spec.load(block)
    rep = Report(block, level="schematic")
    t0 = time.time()
    views = {v: schematic_view(block, folder / f"{v}_view", annotate=(v == "annotated"), name=v)
             for v in table.measured_views}
    for name, view in views.items():
        t1 = time.time()
        figs, curves = measure_view(block, view, table.corners, folder / "sim", drive=False)
        mfigs, mres = monte_carlo(block, view, folder / "sim")
        rep.figures += figs + mfigs
        rep.curves.update(curves)
        rep.mc[name] = _mc_summary(mres)
        rep.seconds[name] = round(time.time() - t1, 1)
    if table.design.get("stages"):
        rep.friis, ferrs = friis_tables(block, views, folder / "friis")
        rep.errors += [f"Friis: {e}" for e in ferrs]
    if "annotated" in views:
        fresh = estimate.predict(block)
        path = estimate.write_prediction(block, fresh, folder / "layout_estimate.toml")
        rep.estimate = {"committed": str(estimate.path(block)), "fresh": str(path),
                        "errors": estimate.compare(estimate.read(block), fresh)}
    t2 = time.time()
    rep.faults = faults.run_all(block, views.get("schematic") or next(iter(views.values())), folder / "faults",
                                clean=rep.figures)
    rep.seconds["faults"] = round(time.time() - t2, 1)
    rep.seconds["total"] = round(time.time() - t0, 1)
    write(rep, out)
    return rep


def run(block: str = "stage", out: Path | None = None, mp: int = 1) -> Report:
    if not has_layout(block):
        return run_schematic(block, out)
    folder = BUILD / block
    table = spec.load(block)
    rep = Report(block)
    t0 = time.time()
    sch = schematic_view(block, folder / "schematic_view")
    # the views before the layout's: the annotated one (the schematic plus its committed estimate: `sch`) and, where
    # the table names it, the schematic as drawn
    views = [sch] + ([schematic_view(block, folder / "plain_view", annotate=False)]
                     if "schematic" in table.views and sch.name != "schematic" else [])
    with ThreadPoolExecutor(max_workers=2) as pool:
        # the layout flow (DRC, LVS: klayout) runs beside the schematic simulations (ngspice)
        fut = pool.submit(layout_signoff, block, folder, sch, mp)
        for view in views:
            tv = time.time()
            figs, curves = measure_view(block, view, table.corners, folder / "sim")
            mfigs, mres = monte_carlo(block, view, folder / "sim")
            rep.figures += figs + mfigs
            rep.curves.update(curves)
            rep.mc[view.name] = _mc_summary(mres)
            rep.seconds[view.name] = round(time.time() - tv, 1)
        lay = fut.result()
    d, v = lay["drc"], lay["lvs"]
    rep.drc = {"errors": d.total, "by_rule": d.errors, "rules_checked": len(d.categories), "seconds": round(d.seconds, 1)}
    rep.lvs = {"match": v.match, "mismatches": v.mismatches[:40], "seconds": round(v.seconds, 1),
               "lvsdb": str(v.lvsdb), "notes": list(v.notes)}
    rep.layout = {k: lay["sidecar"].get(k) for k in ("bbox_um", "area_mm2")} | {"gds": str(lay["gds"])}
    rep.seconds.update(lay["seconds"])
    rep.viastacks = {"layout": lay.get("viastacks", []), "errors": lay.get("viastack_errors", []),
                     "off_record": lay.get("viastacks_off_record", [])}
    rep.linerules = linerules_record(lay["linerules"])
    if "estimate_fresh" in lay:
        rep.estimate = {"committed": str(estimate.path(block)), "fresh": str(lay["estimate_fresh"]),
                        "errors": lay["estimate_errors"]}
    if "extracted_view" in lay:
        t1 = time.time()
        ex = lay["extracted_view"]
        efigs, ecurves = measure_view(block, ex, table.corners, folder / "sim")
        emfigs, emres = monte_carlo(block, ex, folder / "sim")
        rep.figures += efigs + emfigs
        rep.curves.update(ecurves)
        rep.mc["extracted"] = _mc_summary(emres)
        rep.extraction = {"netlist": lay["pex"]["netlist"], "lines": lay["pex"]["lines"],
                          "what": "kpex 2.5D CC: ground and coupling C of the interconnect; kit devices as models; "
                                  "via stacks as R-L from the vias counted in the GDS (lumnet/viacount.py); "
                                  "lines re-modelled from the LVS-extracted L and W; no R of metal straps "
                                  "(signoff/EXTRACTION.md)",
                          "viastacks_off_record": lay.get("viastacks_off_record", [])}
        rep.seconds["extracted"] = round(time.time() - t1, 1)
    else:
        rep.extraction = {"error": "LVS did not match: no extracted view"}
    t2 = time.time()
    rep.faults = faults.run_all(block, sch, folder / "faults", mp=mp, clean=rep.figures)
    rep.seconds["faults"] = round(time.time() - t2, 1)
    rep.seconds["total"] = round(time.time() - t0, 1)
    write(rep, out)
    return rep


def linerules_record(lr: linerules.Result) -> dict:
    """What the sign-off keeps of the line rules on its layout (Report.linerules): the verdict holds `findings`,
    every message word for word, against the unmet list's (unmet.finding_errors); `messages` the first 40, printed."""
    return {"clean": lr.clean, "errors": lr.errors, "messages": lr.messages[:40], "summary": lr.summary(),
            "lines": list(lr.lines), "findings": list(lr.messages)}


def verdict(rep: Report, unmet_errors: list[str], lst: unmet.UnmetList | None = None) -> list[str]:
    """Why the sign-off fails (empty: it passes): an unmet-list error (unmet.signoff_errors: a miss not on the list,
    a listed row now met or off its fresh figure, an unknown key), the DRC gate (drc.gate), LVS not matching, a line
    rule message on the clean layout that the list does not hold word for word, on a listed line too (or a listed
    one that is gone), a planted fault not
    caught that the list does not hold (or a listed one that is caught), the committed layout estimate off a fresh
    extraction (estimate.compare) or not held against one, the schematic's via stacks off the layout's
    (viastack.compare, viastack.lvs_shorts). `lst`: the unmet list (default: the committed one)."""
    lst = lst if lst is not None else unmet.load()
    out = list(unmet_errors)
    if rep.level == "layout":
        out += drc.gate(rep.drc.get("errors"), rep.drc.get("rules_checked", 0))
        if not rep.lvs.get("match"):
            out.append("LVS: layout and schematic do not match")
        lr = rep.linerules
        if not lr.get("lines"):
            out.append(f"line rules: no line checked ({lr.get('summary', 'not run')})")
        elif not lr.get("clean") and not lr.get("findings"):
            out.append(f"line rules: not clean and no finding recorded ({lr.get('summary')})")
        out += [f"line rules: {e}" for e in unmet.finding_errors(rep.block, "rules", list(lr.get("findings", [])),
                                                                 lst)]
    if not rep.faults:
        out.append("planted faults: none ran")
    out += faults.verdict(rep.block, rep.faults, lst)
    if not rep.estimate:
        out.append("layout estimate: no fresh extraction (or prediction) to hold the committed estimate against")
    out += [f"layout estimate: {e}" for e in rep.estimate.get("errors", [])]
    out += [f"via stacks: {e}" for e in rep.viastacks.get("errors", [])]
    out += list(rep.errors)
    return out


def format_views(figures: list[spec.Figure], table: spec.Table) -> str:
    """Each row on every view the sign-off measured, side by side: typ and the worst corner per view, then what
    each step between views moved (annotated - schematic: the layout estimate's C; extracted - annotated: the
    layout as extracted against its estimate: the stacks as counted, the lines' drawn lengths, C afresh), at typ
    and the largest over the corners. Views not gated (spec gated_views) are marked."""
    views = [v for v in table.views if any(f.view == v for f in figures)]
    by = {(f.row.id, f.corner, f.view): f.value for f in figures}
    steps = [(b, a) for a, b in zip(views, views[1:])]
    head = f"{'row':<14}" + "".join(f"{v + ('' if v in table.gated_views else '*'):>27}" for v in views) + \
        "".join(f"{b[:3] + '-' + a[:3] + ' typ / max':>24}" for b, a in steps)
    lines = ["the views side by side (typ / worst corner; * printed, not gated), and what each step moved:", head]
    for r in table.rows:
        cells = []
        for v in views:
            vals = [(c, by.get((r.id, c, v))) for c in table.corners]
            vals = [(c, x) for c, x in vals if x is not None and not math.isnan(x)]
            if not vals:
                cells.append(f"{'-':>27}")
                continue
            typ = dict(vals).get("typ", vals[0][1])
            worst = min(vals, key=lambda cx: r.margin(cx[1]))
            cells.append(f"{spec.num(typ):>10} / {spec.num(worst[1]):>7} {worst[0]:<7}")
        for b, a in steps:
            d = [(by.get((r.id, c, b)), by.get((r.id, c, a))) for c in table.corners]
            d = [x - y for x, y in d if x is not None and y is not None and not math.isnan(x) and not math.isnan(y)]
            dt = by.get((r.id, "typ", b)), by.get((r.id, "typ", a))
            typ = dt[0] - dt[1] if None not in dt and not any(math.isnan(x) for x in dt) else math.nan
            big = max(d, key=abs) if d else math.nan
            cells.append(f"{typ:>+14.2f} / {big:>+7.2f}")
        lines.append(f"{r.id:<14}" + "".join(cells))
    return "\n".join(lines)


def format_drive(drives: dict) -> str:
    """Beside the DC Vce row: each HBT's peak instantaneous Vce at the P1dB drive, and the bias shift under it."""
    lines = [f"{'view/corner':<22}{'Pin dBm':>8}  {'peak Vce at P1dB drive (V)':<40}{'Icc DC -> settled mA':>22}"
             f"{'CB base shift mV':>18}"]
    for key, d in drives.items():
        pk = " ".join(f"{n.lstrip('xX')} {v:.2f}" for n, v in d["vce_peak_v"].items())
        lines.append(f"{key:<22}{d['pin_dbm']:>8.1f}  {pk:<40}{d['icc_dc_ma']:>9.2f} -> {d['icc_late_ma']:.2f} "
                     f"({d['icc_shift_pct']:+.1f} %){d['vcb_shift_mv']:>+12.1f}")
    return "\n".join(lines)


def moonshot(figures: list[spec.Figure], table: spec.Table) -> list[tuple[str, str, str, float, tuple, bool]]:
    """The paper's silicon (the table's [moonshot]) against the worst corner of each view: (row, view, corner,
    value, (op, limit), reached). Printed, gating nothing."""
    out = []
    for rid, (op, lim) in table.moonshot.items():
        r = spec.Row(table.name, rid, rid, table.row(rid).unit, op, lim, "moonshot", binding=False)
        for view in dict.fromkeys(f.view for f in figures if f.corner != "mc"):
            vals = [f for f in figures if f.row.id == rid and f.view == view]
            if not vals:
                continue
            worst = min(vals, key=lambda f: r.margin(f.value) if not math.isnan(r.margin(f.value)) else -1e9)
            out.append((rid, view, worst.corner, worst.value, (op, lim), r.passes(worst.value)))
    return out


def format_moonshot(figures: list[spec.Figure], table: spec.Table) -> str:
    lines = ["the moonshot (what the paper reached in silicon; worst corner of each view; gating nothing):"]
    for rid, view, corner, v, (op, lim), ok in moonshot(figures, table):
        val = "n/a" if v is None or math.isnan(v) else f"{v:.2f}"
        lines.append(f"  {rid:<10} {view:<10} worst at {corner:<8} {val:>8}  {op} {lim:g} {table.row(rid).unit:<4}"
                     f" {'reached' if ok else 'not reached'}")
    return "\n".join(lines)


def _friis_summary(fr: dict) -> dict:
    """The per-stage Friis figures for the JSON (numbers only)."""
    keys = ("name", "ga_db", "nf_db", "nfmin_db", "term", "share_pct")
    return {v: {c: {"stages": [{k: x.get(k) for k in keys} for x in d["stages"]],
                    "friis_nf_db": d["friis_nf_db"], "lna_nf_db": d["lna_nf_db"]} for c, d in per.items()}
            for v, per in fr.items()}


FRIIS_CORNERS = ("typ", "hbt_wcs")     # the per-stage Friis table: typical and the corner that holds the NF row


def friis_tables(block: str, views: dict, folder: Path) -> tuple[dict, list[str]]:
    """Each stage's available gain, NF and Friis term (lumnet.friis) on each view at FRIIS_CORNERS, and what in it
    disagrees with the uncut block (friis.check: the cut stages must be the LNA)."""
    from . import friis
    out, errs = {}, []
    for name, v in views.items():
        text = v.dut.read_text() + "\n" + v.bench.read_text()
        out[name] = {}
        for c in FRIIS_CORNERS:
            r = friis.compare(text, c, Path(folder) / name / c)
            r.pop("sweep", None)
            out[name][c] = r
            errs += [f"{name} {c}: {e}" for e in friis.check(r)]
    return out, errs


def _mc_summary(res: dict) -> dict:
    return {k: (v.round(4).tolist() if isinstance(v, np.ndarray) else _mc_summary(v) if isinstance(v, dict) else v)
            for k, v in res.items()}


def write(rep: Report, out: Path | None = None) -> Path:
    out = Path(out or BUILD / "signoff" / f"{rep.block}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    d = rep.as_dict()
    lst = unmet.load()
    d["unmet"] = lst.figure_keys()
    d["unmet_errors"] = unmet.signoff_errors(rep.figures, spec.load(rep.block), lst)
    out.write_text(json.dumps(d, indent=1, default=_json_default))
    return out


def _json_default(o):
    if isinstance(o, Path):
        return str(o)
    if isinstance(o, np.generic):
        return o.item()
    if isinstance(o, float) and math.isnan(o):
        return None
    raise TypeError(f"not JSON: {type(o)}")
