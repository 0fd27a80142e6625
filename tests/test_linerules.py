"""Our line and ground rules (lumnet/linerules.py) on the stage: every one of its 9 lines checked over its whole body
(the short ones too: Tser, Ts1, Ts2, Tlb); the clean stage's own findings are exactly the ones the unmet list holds;
the kit DRC still clean; each line-rule fault of faults/stage/ (gap_narrow, wall_cut, marker_split: deliberate test
bugs drawn by faults.layout_variant) keeps the kit DRC clean and LVS matching and is caught by its rule on its line;
and the three escapes that an audit found on the short lines (every wall via of Ts2 gone, Ts2's gap narrowed from 8
to 5 um, Tlb's wall moved 2 um inwards), planted as edits of a copy of the drawn stage
(tests/cases/linerules_cases.py stage), are caught. The single items at each limit, the garbled inputs and the
command line: tests/test_linerules_edges.py."""
from __future__ import annotations

import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, drc, kit, linerules, ngspice

OUT = BUILD / "test_linerules"
CASES = ROOT / "tests" / "cases"
# each planted fault and the rules that must catch it (and no other rule)
FAULT_RULES = {"gap_narrow": {"LN.xsection"}, "wall_cut": {"LN.walls"}, "marker_split": {"LN.marker", "LN.length"}}
VARIANTS = ("clean",) + tuple(FAULT_RULES)
STAGE_LINES = ("Te", "Tser", "Tsh", "Tla", "Ts1", "Ts2", "Tlb", "Tl1", "Tl2")
SHORT = ("Tser", "Ts1", "Ts2", "Tlb")         # bodies of 9, 13, 16.5, 4.5 um: the rules used to leave them out


# ============================================================================================ the stage
@pytest.fixture(scope="module")
def stage():
    """The stage drawn once per variant: {variant: (gds, sidecar)}."""
    nokit(kit.XSCHEMRC, kit.KLAYOUT_TECH, tools=("xschem", "klayout"), python=True)
    from lumnet import faults, layout, signoff
    view = signoff.schematic_view("stage", OUT / "view")
    out = {v: layout.build(view.dut, OUT / v) if v == "clean" else faults.layout_variant("stage", v, view.dut, OUT / v)
           for v in VARIANTS}
    out["_view"] = view
    return out


@pytest.fixture(scope="module")
def stage_drc(stage):
    """The kit's full DRC on every variant (at most 2 at a time)."""
    nokit(kit.DRC_SCRIPT, tools=("klayout",), python=True)
    with ThreadPoolExecutor(max_workers=min(2, ngspice.jobs())) as pool:
        runs = {v: pool.submit(drc.run, stage[v][0], "stage", mp=1, run_dir=OUT / v / "drc") for v in VARIANTS}
        return {v: f.result() for v, f in runs.items()}


def _stage_check(stage, variant, lvs_L=None):
    gds, side = stage[variant]
    return linerules.check(gds, "stage", side, lvs_L)


@pytest.fixture(scope="module")
def clean(stage):
    return _stage_check(stage, "clean")


def _new(res, clean):
    """The messages of a planted copy that the clean stage does not give (word for word)."""
    return [m for m in res.messages if m not in set(clean.messages)]


def _kind(m: str) -> str:
    """A message with its numbers taken out: what fails where (rule, line, side, term, level), not by how much."""
    return re.sub(r"-?\d+(\.\d+)?", "#", m)


def _new_kinds(res, clean):
    """The messages of a planted copy of a kind the clean stage does not give (a fault variant redraws the stage:
    the clean stage's own findings may move or change their numbers, they are not new)."""
    kinds = {_kind(m) for m in clean.messages}
    return [m for m in res.messages if _kind(m) not in kinds]


def test_clean_stage_passes_every_rule(clean, stage):
    """The clean stage passes every rule but the findings the unmet list holds for it, message for message (where,
    and by how much): a listed miss that does not fail CI (the stage was drawn before the rules checked every line);
    each gone message or new one fails (the sign-off's gate, unmet.finding_errors). Every line of the stage is
    checked."""
    from collections import Counter

    from lumnet import signoff, unmet
    assert set(clean.lines) == {ln["name"] for ln in stage["clean"][1]["lines"]} == set(STAGE_LINES)
    lst = unmet.load()
    assert Counter(clean.messages) == Counter(lst.finding_messages("stage", "rules")), "\n".join(clean.messages)
    assert unmet.finding_errors("stage", "rules", signoff.linerules_record(clean)["findings"], lst) == []
    listed = set(lst.findings_of("stage", "rules"))
    assert unmet.finding_keys(clean.messages) == listed
    assert {line for _, line in listed} < set(STAGE_LINES) and "Te" not in {line for _, line in listed}


def test_clean_stage_every_line_checked_over_its_body(clean, stage):
    """No line is skipped: the signal and both gaps of each line are checked over its whole body; its ground strips and
    walls over the body less what a neighbour's band or a declared zone takes (each said in a note), and a side left
    out over the whole body is a violation naming the line (never a silent skip)."""
    for ln in stage["clean"][1]["lines"]:
        name, body = ln["name"], ln["L_um"]
        cov = clean.coverage[name]
        assert cov["body_um"] == pytest.approx(body) and cov["signal_um"] == pytest.approx(body, abs=1e-3), cov
        for side in ("left", "right"):
            assert cov["gap_um"][side] > 0, (name, cov)
            if cov["ground_um"][side] == 0:
                assert any(m.startswith(f"LN.xsection: line {name}: its {side} ground strip cannot be checked")
                           for m in clean.messages), (name, side, clean.messages)
            if any(v == 0 for v in cov["walls_um"][side].values()):
                assert any(m.startswith(f"LN.walls: line {name} {side} wall:") and "cannot be checked" in m
                           for m in clean.messages), (name, side, clean.messages)
    for name in SHORT:
        assert not any(f"line {name} not checked" in n for n in clean.notes), clean.notes
        assert sum(clean.coverage[name]["ground_um"].values()) > 0, clean.coverage[name]


def test_kit_drc_clean_with_nofill_and_every_fault(stage_drc):
    for v, d in stage_drc.items():
        assert not drc.gate(d.total, len(d.categories)), f"{v}: {d.summary()}"


@pytest.mark.parametrize("fault", list(FAULT_RULES))
def test_fault_caught_by_its_rule(stage, clean, fault):
    gds, side = stage[fault]
    res = _stage_check(stage, fault)
    line = side["fault_line"]
    new = _new(res, clean)
    for rule in FAULT_RULES[fault]:
        assert any(m.startswith(rule) and f"line {line}" in m for m in new), (rule, new)
    kinds = _new_kinds(res, clean)
    assert {m.split(":")[0] for m in kinds} == FAULT_RULES[fault], kinds
    assert all(f"line {line}" in m for m in kinds), kinds
    x0, y0, x1, y1 = side["fault_at_um"]
    assert x1 > x0 and y1 > y0


def test_gap_narrow_measures_the_gap(stage, clean):
    new = _new(_stage_check(stage, "gap_narrow"), clean)
    assert any("gap 5.000 um, wanted s = 8 um +- 0.04" in m for m in new), new


def test_wall_cut_misses_every_level_on_both_walls(stage, clean):
    new = _new(_stage_check(stage, "wall_cut"), clean)
    for side in ("left", "right"):
        for level in linerules.WALL_LEVELS:
            assert any(f"{side} wall" in m and f"no {level} at the wall's place" in m for m in new), (side, level)


def test_marker_split_fools_lvs_not_the_rules(stage, clean):
    """LVS joins the two marker pieces in series and extracts the schematic's L: it matches. The rules see the
    signal drawn 25 % longer than the marker, also with the LVS L given."""
    nokit(kit.LVS_DECK, tools=("klayout", "xschem"), python=True)
    from lumnet import lvs, signoff, xschem
    gds, side = stage["marker_split"]
    sch = xschem.lvs_netlist(signoff.CIRCUITS / "stage" / "stage.sch", OUT / "lvs_sch")
    v = lvs.run(gds, "stage", sch, run_dir=OUT / "marker_split" / "lvs")
    assert v.match, v.summary()
    lvs_L = {ln["name"]: float(v.layout_params(ln["name"])["L"]) for ln in side["lines"]}
    line = side["fault_line"]
    want = next(ln["L_um"] for ln in side["lines"] if ln["name"] == line)
    assert lvs_L[line] == pytest.approx(want, abs=linerules.LENGTH_TOL_UM)
    res = _stage_check(stage, "marker_split", lvs_L)
    assert any(m.startswith("LN.length") and f"signal drawn {1.25 * want:.3f} um" in m for m in res.messages), \
        res.messages


# ============================================================================================ issue 13's escapes
def _stage_copies(stage, mode: str, folder: str) -> dict:
    """Edited copies of the clean stage written by tests/cases/linerules_cases.py <mode> (deliberate test bugs),
    as its index line gives them."""
    gds, _ = stage["clean"]
    p = subprocess.run([kit.python_exe(), str(CASES / "linerules_cases.py"), mode, str(gds),
                        str(gds.with_suffix(".json")), str(OUT / folder)], cwd=ROOT, env=kit.env(),
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    tag = f"LINERULES_{mode.upper()} "
    line = next(ln for ln in p.stdout.splitlines() if ln.startswith(tag))
    return json.loads(line[len(tag):])


@pytest.fixture(scope="module")
def escapes(stage):
    """Edited copies of the clean stage (deliberate test bugs, tests/cases/linerules_cases.py stage)."""
    return _stage_copies(stage, "stage", "escapes")


def _escape(stage, clean, escapes, name, also=()):
    """The new messages of an edited copy: each names the edited line (or one of `also`)."""
    e = escapes[name]
    res = linerules.check(e["gds"], "stage", stage["clean"][1])
    new = _new(res, clean)
    assert new, f"{name}: caught by no rule"
    assert all(any(f"line {n}" in m for n in (e["line"],) + also) for m in new), new
    return new


def test_escape_ts2_wall_vias_removed_at_every_level(stage, clean, escapes):
    # Tl2's left wall crosses Ts2's left wall strip at x = 176.35 um: the edit takes its vias there too
    new = _escape(stage, clean, escapes, "ts2_no_wall_vias", also=("Tl2",))
    for side in ("left", "right"):
        for level in linerules.WALL_LEVELS:
            assert any(m.startswith(f"LN.walls: line Ts2 {side} wall: no {level} at the wall's place") for m in new), \
                (side, level, new)


def test_escape_ts2_gap_narrowed_to_5um(stage, clean, escapes):
    new = _escape(stage, clean, escapes, "ts2_gap_5um")
    assert len(new) == 1 and new[0].startswith("LN.xsection: line Ts2: TopMetal2 in the right gap") and \
        "gap 5.000 um, wanted s = 8 um +- 0.04" in new[0], new


def test_escape_tlb_wall_moved_2um_inwards(stage, clean, escapes):
    new = _escape(stage, clean, escapes, "tlb_wall_in_2")
    for level in linerules.WALL_LEVELS:
        assert any(m.startswith(f"LN.walls: line Tlb right wall:") and f" {level} closer to the signal" in m
                   for m in new), (level, new)
    assert any("TopVia2 closer" in m and "centres 5.00 .. 5.00 um behind the gap edge" in m for m in new), new


# ============================================================================================ the clean-layout gate
# A new finding on a line whose rule already stands on the unmet list (for the line's pad and cap ends) fails the
# sign-off's gate like one on any other line: the list holds the clean layout's messages word for word.
C1 = ROOT / "tests" / "fixtures" / "cases" / "c-1"
SHARED_C1 = ROOT.parent / "shared" / "cases" / "c-1"
LISTED_LINES = ("Tser", "Tlb", "Tsh", "Tla", "Tl1", "Tl2")
# the line each copy's new messages name: the edited line, but for Tser's wall: in the middle of Tser's 9 um body its
# right wall is Tsh's (the rules check it as Tsh's right wall, and leave it out of Tser's as a neighbour's band)
NAMED = {f"{n}_{e}": n for n in LISTED_LINES for e in ("gap_strip", "wall_in")} | {"Tser_wall_in": "Tsh"}


def _gate(gds, side) -> list[str]:
    """The sign-off's clean-layout gate on a drawn stage: the line rules, recorded as the sign-off records them,
    against the committed unmet list."""
    from lumnet import signoff, unmet
    return unmet.finding_errors("stage", "rules", signoff.linerules_record(linerules.check(gds, "stage", side))
                                ["findings"])


def _same_as_shared(ours, shared, names):
    """A case's committed copy holds every file of the case, byte for byte the shared one's where that is here."""
    for name in names:
        assert (ours / name).exists(), f"{ours / name}: the case's file is missing"
        if shared.exists():
            assert (ours / name).read_bytes() == (shared / name).read_bytes(), f"{ours / name}: copy it again"


def _case_copy(stage, script, out):
    """A case's own script run on the drawn stage (its GDS and sidecar), writing the edited copy `out`."""
    gds, _ = stage["clean"]
    out.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run([kit.python_exe(), str(script), str(gds), str(gds.with_suffix(".json")), str(out)], cwd=ROOT,
                       env=kit.env(), capture_output=True, text=True, timeout=600)
    assert p.returncode == 0 and out.exists(), p.stdout + p.stderr
    return out


def test_case_c1_is_the_shared_case():
    _same_as_shared(C1, SHARED_C1, ("README.md", "tl2_gap_strip.py"))


def test_case_c1_a_gap_strip_on_tl2_fails_the_clean_layout_gate(stage):
    """Case c-1: Tl2's gap 5 um over 60 um of its longest run (the case's own script on a copy of the drawn stage).
    Tl2's LN.xsection stands on the list for its two ends; this finding is not one of them: the gate fails, naming
    the rule, the line and the message, and nothing else."""
    gds, side = stage["clean"]
    errs = _gate(_case_copy(stage, C1 / "tl2_gap_strip.py", OUT / "c1" / "stage_tl2_strip.gds"), side)
    assert len(errs) == 1, errs
    assert errs[0].startswith("rules: LN.xsection on line Tl2: a finding not on unmet.toml") and \
        "TopMetal2 in the right gap over 60.00 um" in errs[0] and "gap 5.000 um, wanted s = 8 um +- 0.04" in errs[0], errs
    assert _gate(gds, side) == []                       # the drawn stage itself passes


# Case c-4: a TopMetal1 ground plate under 30 um of Tl1 (the case's own script on a copy of the drawn stage). The
# line rules' lower-region term (LN.xsection) reports metal between a line's TopMetal2 and its Metal1 plane.
C4 = ROOT / "tests" / "fixtures" / "cases" / "c-4"
SHARED_C4 = ROOT.parent / "shared" / "cases" / "c-4"
LOWER_SAYS = "metal between the signal's TopMetal2 and the Metal1 plane"


def test_case_c4_is_the_shared_case():
    _same_as_shared(C4, SHARED_C4, ("README.md", "tl1_tm1_plate.py"))


def test_case_c4_a_plate_under_tl1_fails_the_clean_layout_gate(stage):
    """Case c-4: the plate spans Tl1's signal, both gaps and both walls over 30 um of its longest run. The gate fails
    on it: TopMetal1 under Tl1's signal, gaps and ground strips over 30.00 um (its corners also reach under the
    neighbours' lower regions at the tee: Tla's and Ts1's left gap, where they are said too); nothing else."""
    gds, side = stage["clean"]
    errs = _gate(_case_copy(stage, C4 / "tl1_tm1_plate.py", OUT / "c4" / "stage_tl1_plate.gds"), side)
    tl1 = [e for e in errs if e.startswith("rules: LN.xsection on line Tl1: a finding not on unmet.toml")]
    assert len(tl1) == 1, errs
    assert ("LN.xsection: line Tl1: TopMetal1 under the signal, both gaps and both ground strips inside the walls "
            "over 30.00 um at (125.55, 107.97)-(160.55, 137.97) um: " + LOWER_SAYS) in tl1[0], tl1
    assert all(e.startswith("rules: LN.xsection on line ") and ": a finding not on unmet.toml" in e and
               ": TopMetal1 under " in e and LOWER_SAYS in e for e in errs), errs
    assert {re.search(r"on line (\w+):", e).group(1) for e in errs} == {"Tl1", "Tla", "Ts1"}, errs
    assert _gate(gds, side) == []


@pytest.fixture(scope="module")
def route_copies(stage):
    """A Metal5 route crossing under each line of the stage (tests/cases/linerules_cases.py routes)."""
    return _stage_copies(stage, "routes", "routes")


@pytest.mark.parametrize("line", STAGE_LINES)
def test_a_route_under_any_line_fails_the_gate(stage, route_copies, line):
    """Other inputs of case c-4's kind: a Metal5 route 2 um wide crossing under the middle of each line's longest
    run, the short lines and Te (no listed finding) included: the gate fails, naming the line, Metal5 and where."""
    c = route_copies[f"{line}_m5_route"]
    errs = _gate(c["gds"], stage["clean"][1])
    mine = [e for e in errs if e.startswith(f"rules: LN.xsection on line {line}: a finding not on unmet.toml")]
    assert len(mine) == 1 and f"LN.xsection: line {line}: Metal5 under " in mine[0] and "over 2.00 um" in mine[0] \
        and LOWER_SAYS in mine[0], errs
    assert all(": Metal5 under " in e and LOWER_SAYS in e for e in errs), errs


@pytest.fixture(scope="module")
def listed_copies(stage):
    """A gap strip and a wall moved in on each line with listed findings (tests/cases/linerules_cases.py listed)."""
    return _stage_copies(stage, "listed", "listed")


@pytest.mark.parametrize("copy", sorted(NAMED))
def test_a_new_finding_on_a_listed_line_fails_the_gate(stage, listed_copies, copy):
    """Each copy: the gate fails with a message not on the list, of the copy's rule, naming the line it is on."""
    c = listed_copies[copy]
    errs = _gate(c["gds"], stage["clean"][1])
    new = [e for e in errs if ": a finding not on unmet.toml" in e]
    assert any(e.startswith(f"rules: {c['rule']} on line {NAMED[copy]}: ") for e in new), errs
