"""Command line: python -m lumnet signoff [block] | estimate [block] | viastacks [block] | mc [block] | unmet | release-check
                 | centre [block] | grade LAB DIR... | student-kit LAB | lab-report LAB"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import BUILD, kit, spec, unmet
from .centre import CentreError
from .grade import GradeError
from .passive import LabError


def _signoff(block: str, mp: int) -> int:
    from . import datasheet, faults, layout, signoff
    rep = signoff.run(block, mp=mp)
    png = None
    if rep.level == "layout":
        png = BUILD / f"datasheet-{block}" / "layout.png"
        try:
            png.parent.mkdir(parents=True, exist_ok=True)
            layout.render_png(rep.layout["gds"], png, block)
        except Exception as e:  # a picture is not a sign-off step: say so and go on
            print(f"layout picture not made: {e}")
            png = None
    ds = datasheet.write(rep, png)
    table = spec.load(block)
    print(spec.format_table(rep.figures))
    if len({f.view for f in rep.figures}) > 1:
        print(signoff.format_views(rep.figures, table))
    for line in format_mc(rep.mc):
        print(line)
    if table.moonshot:
        print(signoff.format_moonshot(rep.figures, table))
    if rep.drives():
        print("the bias under drive (gating nothing; the model's vce_max is 1.6 V at DC):")
        print(signoff.format_drive(rep.drives()))
    if rep.level == "layout":
        print(f"DRC errors: {rep.drc.get('errors')}   LVS match: {rep.lvs.get('match')}   "
              f"line rules: {rep.linerules.get('summary')}")
        for s in rep.viastacks.get("off_record", []):
            print(f"via stack off the generator's record: {s}")
    for e in rep.estimate.get("errors", []):
        print(f"layout estimate: {e}")
    listed = faults.misses(block)[0]
    for f in rep.faults:
        print(f"fault {f['fault']:<17} {f['check']:<9} {faults.state(block, f, listed)}: {f['detail'][:120]}")
    print(unmet.text())
    errs = unmet.signoff_errors(rep.figures, table)
    for e in errs:
        print("UNMET LIST ERROR:", e)
    print(f"datasheet: {ds}\nsummary: {BUILD / 'signoff' / (block + '.json')}\ntimes (s): {rep.seconds}")
    bad = signoff.verdict(rep, errs)
    for b in bad:
        print("SIGN-OFF FAILS:", b)
    return 1 if bad else 0


def _check_errors() -> tuple[type, ...]:
    """The errors of a check that could not run (a tool, a file, a report section): each names what is missing."""
    from . import drc, estimate, layout, linerules, lvs, ngspice, pex, viastack, xschem
    return (drc.DrcError, estimate.EstimateError, layout.LayoutError, linerules.LineRulesError, lvs.LvsError,
            ngspice.SimError, pex.PexError, viastack.ViaStackError, xschem.NetlistError)


def format_mc(mc: dict) -> list[str]:
    """One line per view of the Monte Carlo: each stage's mirror current (mean, sigma) and the worst figures."""
    out = []
    for view, m in mc.items():
        head = f"MC {view}: {m['runs']} runs seed {m['seed']}:"
        if isinstance(m.get("ic_mean_ma"), dict):
            cur = "; ".join(f"stage {k} mirror {m['ic_mean_ma'][k]:.3f} mA sigma {m['mc_ic' + k + '_sigma']:.2f} %"
                            for k in sorted(m["ic_mean_ma"]))
            out.append(f"{head} {cur}; PDC max {m['mc_pdc_max']:.2f} mW, mean + 3 sigma {m['mc_pdc_3sigma']:.2f} mW;"
                       f" S21(140) min {m['mc_s21_140_min']:.2f} dB; NF(140) max {m['mc_nf_140_max']:.2f} dB")
        else:
            out.append(f"{head} mirror current mean {m['ic_mean_ma']:.3f} mA sigma {m['ic_sigma_ma']:.3f} mA; "
                       f"PDC max {m['mc_pdc_max']:.2f} mW; S21 min {m['mc_s21_140_min']:.2f} dB")
    return out


def _estimate(block: str, mp: int, draw: str | None = None) -> int:
    """Draw, check and extract the layout; write its layout estimate beside the schematic. A block with no layout
    generator and a structure map (circuits/<block>/estimate_from_stage.toml): its estimate predicted instead.
    `draw` (`Q1:nx=4`): the layout drawn with that one device at another size, checked and extracted, its estimate
    written to circuits/<block>/drawn/ (what a prediction's `drawn:` law reads), the block's own left as it is."""
    import shutil
    from . import estimate, layout, signoff, xschem
    if estimate.map_path(block).exists() and not (layout.GENERATORS / f"{block}.py").exists():
        # no layout of this block yet: its estimate is predicted from the stage's extraction (estimate.predict)
        try:
            out = estimate.write_prediction(block, estimate.predict(block))
        except (estimate.EstimateError, xschem.NetlistError) as e:
            print(f"error: {e}")
            return 2
        print(f"wrote {out}: predicted from the stage's extraction, not extracted")
        for net, c in sorted(estimate.per_net(estimate.read(block)).items(), key=lambda x: -x[1]):
            print(f"  {net:<12} {c * 1e15:7.2f} fF")
        return 0
    if draw:
        try:
            d = estimate.parse_draw(draw)
            target = estimate.drawn_path(block, d)
            caps, lay = signoff.redrawn_extraction(block, d, BUILD / block / f"estimate_{target.stem}", mp)
        except estimate.EstimateError as e:
            print(f"error: {e}")
            return 2
        if caps is None:
            print(f"no estimate: DRC {lay['drc'].summary()}; {lay['lvs'].summary()}")
            return 1
        arg = ",".join(f"{x}:{k}={v:g}" for x, k, v in d)
        target = estimate.write(block, caps, "", target, header=[
            f"# Interconnect C (fF) of `{block}` DRAWN WITH {arg} (the signed-off {block}: layout_estimate.toml), on "
            "the schematic's nets.",
            f"# Written by `python -m lumnet estimate {block} --draw {arg}`: the layout drawn so, kit DRC clean, LVS "
            "matched, extracted.",
            "# Read by a prediction's `drawn:` law (circuits/lna/estimate_from_stage.toml); tests/test_lna_estimate.py "
            "holds it against a fresh extraction."])
    else:
        folder = BUILD / block / "estimate"
        lay = signoff.layout_signoff(block, folder, signoff.schematic_view(block, folder / "schematic_view"), mp)
        if lay["drc"].total or not lay["lvs"].match or "estimate_fresh" not in lay:
            print(f"no estimate: DRC {lay['drc'].summary()}; {lay['lvs'].summary()}")
            return 1
        target = estimate.path(block)
        shutil.copy(lay["estimate_fresh"], target)
        caps = estimate.read(block, target)
    print(f"wrote {target}: {len(caps)} capacitors")
    for net, c in sorted(estimate.per_net(caps).items(), key=lambda x: -x[1]):
        print(f"  {net:<8} {c * 1e15:7.2f} fF")
    return 0


def _viastacks(block: str, write: bool = False) -> int:
    """Draw the layout from the schematic's sizes and print the via stacks it draws that the schematic must carry
    (net, device pin, metals, vias per level, footprint, R, L, the symbol's attributes), then the schematic's via
    instances held against them; exit 1 on a mismatch."""
    from . import layout, signoff, viastack, xschem
    folder = BUILD / block / "viastacks"
    try:
        dut = xschem.netlist(signoff.CIRCUITS / block / f"{block}.sch", folder / "sch")
        _, side = layout.build(dut, folder / "layout", block)
        stacks = viastack.required(side)
    except (xschem.NetlistError, layout.LayoutError, viastack.ViaStackError) as e:
        print(f"error: {e}")
        return 2
    it = viastack.itf()
    print(f"{'stack':<9}{'net':<6}{'metals':<22}{'vias per level (bottom up)':<52}{'w x l um':>13}{'h um':>6}"
          f"{'R ohm':>8}{'L pH':>7}")
    for st in stacks:
        print(f"{st.name:<9}{st.net:<6}{st.bottom + '->' + st.top:<22}{st.params():<52}"
              f"{f'{st.w_um:.2f} x {st.l_um:.2f}':>13}{st.h_um(it):>6.2f}{st.r_ohm(it):>8.3f}{st.l_h(it) * 1e12:>7.2f}")
    print("symbol attributes (circuits/viastack/via.sym; pin a on the net, pin b on the device pin, b unlabelled):")
    for st in stacks:
        print(f"  {st.device + '.' + st.terminal:<8} name=V{st.device}{st.terminal} {st.symbol_attrs()}")
    if write:
        sch = signoff.CIRCUITS / block / f"{block}.sch"
        missing = viastack.write_sch(sch, stacks)
        print(f"wrote the layout's stacks into {sch}" + (f"; draw these by hand: {', '.join(missing)}" if missing else ""))
        dut = xschem.netlist(sch, folder / "sch")
    errs = viastack.compare(dut.read_text(), stacks, str(dut))
    for e in errs:
        print("MISMATCH:", e)
    print(f"{len(stacks)} stacks; the schematic {'matches' if not errs else f'has {len(errs)} mismatches'}")
    return 1 if errs else 0


def _mc_seeds(block: str, seeds: list[int]) -> int:
    """The fixed-seed Monte Carlo again at other seeds (does the result hang on the seed?): one line per view and
    seed, the table's MC rows."""
    from . import signoff
    table = spec.load(block)
    folder = BUILD / block / "mc_seeds"
    views = [signoff.schematic_view(block, folder / f"{v}_view", annotate=(v == "annotated"), name=v)
             for v in table.measured_views]
    print(f"{'view':<11}{'seed':>10}  " + "  ".join(f"{r.id:>14}" for r in table.mc_rows))
    for v in views:
        for sd in seeds:
            res = signoff.benches.run_mc(block, v, folder / v.name / str(sd), runs=int(table.mc["runs"]), seed=sd)
            print(f"{v.name:<11}{sd:>10}  " + "  ".join(f"{res[r.id]:>14.2f}" for r in table.mc_rows), flush=True)
    return 0


def _grade(lab: str, dirs: list[str], out: str | None, plots: bool, verbose: bool) -> int:
    """Grade submission folders: a report per student, one CSV; exit 1 when any check fails."""
    from . import grade
    results = grade.grade_class(lab, [Path(d) for d in dirs], Path(out) if out else None, plots=plots)
    mod = grade.module(lab)
    for g in results:
        print(grade.summary(g))
        if verbose or len(results) == 1:
            print("\n".join(["  hand against .ac (bench; the full network beside):"] +
                            ["    " + ln.replace("\n", "\n    ") for ln in mod.comparisons(g)] +
                            ["  printed, gating nothing:"] + ["    " + ln for ln in g.printed]))
    where = Path(out) if out else grade.GRADES / lab
    rows = grade.read_csv(where / "class.csv", mod.CHECKS)
    kept = len(rows) - len(results)
    print(f"reports: {where}/<student>/report.md   class: {where / 'class.csv'} ({len(rows)} student{'s' if len(rows) != 1 else ''}: "
          f"{len(results)} graded now, {kept} kept from earlier calls into {where})")
    ok = sum(g.passed for g in results)
    print(f"{ok} of {len(results)} submissions pass every check")
    return 0 if ok == len(results) else 1


def _lab_report(lab: str) -> int:
    from . import grade
    mod = grade.module(lab)
    path = mod.write_reference_report()
    print(f"wrote {path}")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lumnet")
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("signoff", help="sign off a block, write build/signoff/<block>.json and build/datasheet.md")
    s.add_argument("block", nargs="?", default="stage")
    s.add_argument("--mp", type=int, default=1, help="run_drc.py --mp")
    e = sub.add_parser("estimate", help="extract the layout, write circuits/<block>/layout_estimate.toml")
    e.add_argument("block", nargs="?", default="stage")
    e.add_argument("--mp", type=int, default=1, help="run_drc.py --mp")
    e.add_argument("--draw", metavar="DEV:PARAM=VALUE[,...]", help="draw devices at other sizes (Q1:nx=4,Q2:nx=5) "
                   "and write that extraction to circuits/<block>/drawn/ (for an LNA prediction's drawn law)")
    vs = sub.add_parser("viastacks", help="the via stacks a fresh layout draws, against the schematic's")
    vs.add_argument("block", nargs="?", default="stage")
    vs.add_argument("--write", action="store_true", help="write the layout's counts into the schematic's via instances")
    sub.add_parser("unmet", help="print the unmet list with its count (and check it against the inventory)")
    sub.add_parser("release-check", help="fail while the unmet list holds a line, or cannot be read")
    c = sub.add_parser("centre", help="centre a block's sizes on its table (Nelder-Mead, counted evaluations)")
    c.add_argument("block", nargs="?", default="stage")
    c.add_argument("--evals", type=int, default=150, help="the evaluation budget (a count, not seconds)")
    c.add_argument("--write", action="store_true", help="write the centred sizes into the block's .sch")
    c.add_argument("--only", default="", help="comma-separated name prefixes: move only these sizes (lna/,net6/)")
    ms = sub.add_parser("mc", help="the block's Monte Carlo at other seeds (the table's MC rows per seed)")
    ms.add_argument("block", nargs="?", default="lna")
    ms.add_argument("--seeds", default="1,2,3,4,5,6,7,8,9,10", help="comma-separated seeds")
    g = sub.add_parser("grade", help="grade submission folders (or a class folder of them): reports and a CSV")
    g.add_argument("lab", help="the lab: passive")
    g.add_argument("dirs", nargs="+", help="submission folders, or folders holding one per student")
    g.add_argument("--out", help="where the reports and class.csv go (default build/grades/<lab>)")
    g.add_argument("--no-plots", action="store_true", help="reports without the plots")
    g.add_argument("-v", "--verbose", action="store_true", help="print each student's comparisons")
    k = sub.add_parser("student-kit", help="write build/student-kit/<lab>.tar.gz: the student's folder and the "
                                           "self-check, no reference")
    k.add_argument("lab")
    r = sub.add_parser("lab-report", help="grade the lab's reference and write its committed REPORT.md")
    r.add_argument("lab")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "centre":
            from . import centre
            r = centre.centre(a.block, a.evals, a.write, [o for o in a.only.split(",") if o] or None)
            print(centre.format_result(r))
            return 0
        if a.cmd == "mc":
            return _mc_seeds(a.block, [int(x) for x in a.seeds.split(",")])
        if a.cmd == "grade":
            return _grade(a.lab, a.dirs, a.out, not a.no_plots, a.verbose)
        if a.cmd == "student-kit":
            from . import grade
            print(f"wrote {grade.student_kit(a.lab)}")
            return 0
        if a.cmd == "lab-report":
            return _lab_report(a.lab)
        if a.cmd == "signoff":
            return _signoff(a.block, a.mp)
        if a.cmd == "estimate":
            return _estimate(a.block, a.mp, a.draw)
        if a.cmd == "viastacks":
            return _viastacks(a.block, a.write)
        if a.cmd == "unmet":
            lst = unmet.load()
            print(unmet.format_list(lst))
            errs = unmet.errors(lst, unmet.inventory(), spec.tables())
            for e in errs:
                print("UNMET LIST ERROR:", e)
            return 1 if errs else 0
        if a.cmd == "release-check":
            status, text = unmet.release_check()
            print(text)
            return status
    except kit.NoKit as e:
        print(e)
        return 2
    except (unmet.UnmetError, spec.SpecError) as e:     # a garbled list or table: one line naming the file
        print(f"error: {e}")
        return 2
    except _check_errors() as e:                         # a check that could not run: one line, never a pass
        print(f"error: {type(e).__name__}: {e}")
        return 2
    except (GradeError, LabError, CentreError) as e:      # a wrong lab, folder or lab file: one line, never a traceback
        print(f"error: {e}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
