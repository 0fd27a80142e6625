"""Our line and ground rules (lumnet/linerules.py, issue 8): the clean stage passes every rule with the kit DRC still
clean; each line-rule fault of faults/stage/ (gap_narrow, wall_cut, marker_split: deliberate test bugs drawn by
faults.layout_variant) keeps the kit DRC clean and LVS matching, and is caught by its rule; and per rule a
synthetic line (tests/cases/linerules_cases.py) just past its limit fails and just inside passes. The command
line exits 0 / 1 / 2 with one message on bad input."""
from __future__ import annotations

import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, drc, kit, linerules, ngspice

OUT = BUILD / "test_linerules"
CASES = ROOT / "tests" / "cases"
# each planted fault and the rules that must catch it (and no other rule)
FAULT_RULES = {"gap_narrow": {"LN.xsection"}, "wall_cut": {"LN.walls"}, "marker_split": {"LN.marker", "LN.length"}}
VARIANTS = ("clean",) + tuple(FAULT_RULES)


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


def test_clean_stage_passes_every_rule(stage):
    res = _stage_check(stage, "clean")
    assert res.clean, "\n".join(res.messages)
    assert set(res.lines) == {ln["name"] for ln in stage["clean"][1]["lines"]}


def test_kit_drc_clean_with_nofill_and_every_fault(stage_drc):
    for v, d in stage_drc.items():
        assert not drc.gate(d.total, len(d.categories)), f"{v}: {d.summary()}"


@pytest.mark.parametrize("fault", list(FAULT_RULES))
def test_fault_caught_by_its_rule(stage, fault):
    gds, side = stage[fault]
    res = _stage_check(stage, fault)
    assert set(res.errors) == FAULT_RULES[fault], "\n".join(res.messages)
    line = side["fault_line"]
    assert all(f"line {line}" in m for m in res.messages), res.messages
    x0, y0, x1, y1 = side["fault_at_um"]
    assert x1 > x0 and y1 > y0


def test_gap_narrow_measures_the_gap(stage):
    res = _stage_check(stage, "gap_narrow")
    assert "gap 5.00 um, wanted gap s = 8 um" in res.messages[0], res.messages


def test_wall_cut_misses_every_level_on_both_walls(stage):
    res = _stage_check(stage, "wall_cut")
    for side in ("left", "right"):
        for level in linerules.WALL_LEVELS:
            assert any(f"{side} wall" in m and f"no {level} " in m for m in res.messages), (side, level)


def test_marker_split_fools_lvs_not_the_rules(stage):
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


# ============================================================================================ synthetic cases
@pytest.fixture(scope="module")
def cases():
    nokit(python=True)
    p = subprocess.run([kit.python_exe(), str(CASES / "linerules_cases.py"), str(OUT / "cases")], cwd=ROOT,
                       env=kit.env(), capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stderr
    line = next(ln for ln in p.stdout.splitlines() if ln.startswith("LINERULES_CASES "))
    return json.loads(line[len("LINERULES_CASES "):])


def _check(cases, name, lvs_L=None):
    c = cases[name]
    return linerules.check(c["gds"], "line", json.loads(Path(c["sidecar"]).read_text()), lvs_L)


def test_synthetic_line_passes(cases):
    res = _check(cases, "ok")
    assert res.clean, res.messages
    assert not res.notes


# (case, the rule that must fire or None for a pass)
LIMITS = [
    ("gap_narrow_0p1", "LN.xsection"), ("gap_exact", None),
    ("ground_loss_2p1", "LN.xsection"), ("ground_loss_2p0", None),
    ("signal_notch_0p1", "LN.xsection"),
    ("walls_TopVia2_gap3", "LN.walls"), ("walls_TopVia2_gap1", None),
    ("walls_TopVia1_gap3", "LN.walls"), ("walls_TopVia1_gap1", None),
    ("walls_Via1_gap3", "LN.walls"), ("walls_Via1_gap1", None),
    ("plane_hole_1p2", "LN.walls"), ("plane_hole_1p0", None),
    ("marker_split", "LN.marker"), ("marker_orphan", "LN.marker"),
    ("length_long_0p015", "LN.length"), ("length_long_0p005", None),
    ("nofill_no_metal3", "LN.nofill"),
]


@pytest.mark.parametrize("name,rule", LIMITS)
def test_limit(cases, name, rule):
    res = _check(cases, name)
    if rule is None:
        assert res.clean, res.messages
    else:
        assert rule in res.errors, res.messages
        assert set(res.errors) <= {rule, "LN.length"}, res.messages   # a split marker is short too


def test_messages_name_rule_line_place_and_values(cases):
    m = _check(cases, "gap_narrow_0p1").messages
    assert m == ["LN.xsection: line T1: TopMetal2 in the gap over 70.00 um at (50.00, 10.90)-(120.00, 11.00) um: "
                 "gap 7.90 um, wanted gap s = 8 um (W = 6 um)"]
    m = _check(cases, "walls_TopVia2_gap3").messages
    assert len(m) == 1 and "a 6.00 um stretch with no TopVia2" in m[0] and "wanted at most 5 um" in m[0], m


def test_lvs_length_within_tolerance(cases):
    L = 246.0
    assert _check(cases, "ok", {"T1": L + 0.005}).clean
    res = _check(cases, "ok", {"T1": L + 0.015})
    assert set(res.errors) == {"LN.length"} and "LVS extracted L = 246.015 um" in res.messages[0], res.messages
    assert set(_check(cases, "ok", {}).errors) == {"LN.length"}     # LVS gave no L for the line


def test_declared_end_zone_capped_at_half_width(cases):
    c = cases["ok"]
    side = json.loads(Path(c["sidecar"]).read_text())
    side["lines"][0]["end_zones_um"] = [20.0, None]
    side["lines"][0]["end_zone_why"] = "a test"
    res = linerules.check(c["gds"], "line", side)
    assert res.clean and any("start zone 20 um (declared by the layout: a test)" in n for n in res.notes)
    side["lines"][0]["end_zones_um"] = [23.5, None]      # W/2 + s + g = 23 um
    res = linerules.check(c["gds"], "line", side)
    assert set(res.errors) == {"LN.xsection"} and "longer than the cross-section's half-width" in res.messages[0]


# ============================================================================================ command line
def _cli(*args):
    return subprocess.run([sys.executable, "-m", "lumnet.linerules", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_cli_exit_codes(cases, tmp_path):
    ok, bad = cases["ok"], cases["walls_Via1_gap3"]
    p = _cli(ok["gds"], ok["sidecar"], "--cell", "line")
    assert p.returncode == 0 and "line rules clean" in p.stdout, p.stdout + p.stderr
    p = _cli(bad["gds"], bad["sidecar"], "--cell", "line")
    assert p.returncode == 1 and "LN.walls: line T1 left wall" in p.stdout, p.stdout + p.stderr
    broken = tmp_path / "broken.json"
    broken.write_text('{\n "lines": [\n  {"name": "T1",,}\n ]\n}\n')
    nojson = tmp_path / "nolines.json"
    nojson.write_text('{"lines": [{"name": "T1", "W_um": 6, "L_um": 246}]}')
    for args, says in (((tmp_path / "none.gds", ok["sidecar"]), "none.gds: GDS not found"),
                       ((ok["gds"], tmp_path / "none.json"), "none.json: sidecar not found"),
                       ((ok["gds"], broken), "broken.json:3:17: not valid JSON"),
                       ((ok["gds"], nojson), "nolines.json: lines[0] (T1): 'points_um' needs at least 2 points"),
                       ((ok["gds"], ok["sidecar"], "--cell", "stage"), "no cell 'stage' (top cells: line)")):
        p = _cli(*args)
        assert p.returncode == 2, (args, p.stdout, p.stderr)
        assert says in p.stderr and "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
