"""Planted faults (lumnet/faults.py, faults/): deliberate test bugs, each a file applied to a copy, never a switch.

- every fault file of every folder (faults/stage, lna, pad, tline) has its header (what it is, what it breaks, its
  check, rule, expected message, line) and applies to a copy: a patch to a copy of the generator, a script to a
  copy of the drawn GDS, a netlist edit to a copy of the netlist; the product files are unchanged afterwards, and
  layout/ and lumnet/ hold no fault switch (the hook's pattern finds nothing);
- each drawn stage variant differs from the clean layout where the fault says, and each line-rule fault is caught
  by its rule on its line or stands on the unmet list as a [[fault]] (and then is not caught);
- the failure paths: a patch that does not apply, a file without its header (or with a bad key), a script that
  fails or crashes: a failure naming the file, never a pass; a NaN or missing figure is no catch, nor a miss the
  clean design has too; an LVS mismatch without the expected message, a rule on another line, a DRC report without
  the rule: no catch; the verdict fails on an unlisted miss, on a listed miss that is caught, on a fault that could
  not run, and on a missing or garbled unmet list.
"""
from __future__ import annotations

import hashlib
import json
import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, faults, kit, spec, unmet

OUT = BUILD / "test_faults"
BLOCKS = ("stage", "lna", "pad", "tline")
ALL = [(b, p.name) for b in BLOCKS for p in faults.files(b)]
HOOK = re.compile(r"rd fault=|self\.fault\b|\bfault: *str|narrow_gap|wall_vias|marker_gap|via_in_opening|short_margin")
PRODUCT = ("layout", "lumnet", "circuits", "faults", "spec", "signoff")


def _tree_hash() -> dict:
    out = {}
    for sub in PRODUCT:
        for p in sorted((ROOT / sub).rglob("*")):
            if p.is_file() and "__pycache__" not in p.parts:
                out[str(p.relative_to(ROOT))] = hashlib.sha256(p.read_bytes()).hexdigest()
    return out


@pytest.fixture(scope="module")
def before():
    """The product files as they are before any fault of this module is applied."""
    return _tree_hash()


# ============================================================================================ every fault file
@pytest.mark.parametrize("block,name", ALL)
def test_fault_file_has_its_header(block, name):
    p = ROOT / "faults" / block / name
    first = p.read_text().splitlines()[0]
    assert first.startswith(faults.HEADER) and len(first) > len(faults.HEADER) + 10, first
    f = faults.read(p)
    assert f.name == p.stem and f.check in faults.CHECKS and f.what and f.breaks
    if f.check in ("drc", "rules"):
        assert f.rule
    if f.check == "rules":
        assert f.line
    if f.check == "lvs":
        assert f.expect and re.compile(f.expect)


def test_the_lists_are_the_files_in_sorted_order():
    for b in ("stage", "lna"):
        assert [f.name for f in faults.FAULTS_OF[b]] == sorted(p.stem for p in (ROOT / "faults" / b).iterdir()
                                                               if p.suffix in faults.KINDS)
    assert [f.name for f in faults.FAULTS] == [f.name for f in faults.FAULTS_OF["stage"]]
    # the stage's eleven of the layout sign-off, the three short-line escapes an audit found; the LNA's three
    assert {f.name for f in faults.FAULTS} == {
        "nx_half", "cs_half", "cs_half_drawn", "choke_cut", "tm2_space", "short", "q1e_thin", "q1_nx_drawn",
        "gap_narrow", "wall_cut", "marker_split", "ts2_wall_cut", "ts2_gap_narrow", "tlb_wall_in"}
    assert {f.name for f in faults.LNA_FAULTS} == {"nx_half_stage2", "cs_half_mn3", "rref_half_stage2"}
    by = {f.name: f for f in faults.FAULTS}
    assert (by["ts2_wall_cut"].rule, by["ts2_wall_cut"].line) == ("LN.walls", "Ts2")
    assert (by["ts2_gap_narrow"].rule, by["ts2_gap_narrow"].line) == ("LN.xsection", "Ts2")
    assert by["tlb_wall_in"].line == "Tlb" and by["tlb_wall_in"].rule in ("LN.walls", "LN.xsection")


def test_no_fault_switch_in_the_product():
    """The hook's pattern over layout/ and lumnet/ finds nothing (README and code alike)."""
    hits = []
    for sub in ("layout", "lumnet"):
        for p in sorted((ROOT / sub).rglob("*")):
            if p.is_file() and p.suffix in (".py", ".md") and "__pycache__" not in p.parts:
                for i, ln in enumerate(p.read_text().splitlines(), 1):
                    if HOOK.search(ln):
                        hits.append(f"{p.relative_to(ROOT)}:{i}: {ln.strip()}")
    assert not hits, "\n".join(hits)


def test_misses_list_reads_and_names_real_faults():
    for b in ("stage", "lna"):
        listed, errs = faults.misses(b)
        assert not errs, errs
        names = {f.name: f for f in faults.FAULTS_OF[b]}
        for n, e in listed.items():
            assert n in names and names[n].check == e["check"], (b, n)


# ============================================================================================ applied to copies
@pytest.mark.parametrize("block,name", [(b, n) for b, n in ALL if n.endswith(".patch")])
def test_patch_applies_to_a_copy_only(block, name, before):
    f = faults.read(ROOT / "faults" / block / name)
    src = faults.patched_copy(f, OUT / "copies" / f.name)
    changed = [str(p.relative_to(src)) for p in sorted(src.rglob("*"))
               if p.is_file() and (ROOT / p.relative_to(src)).is_file()
               and p.read_bytes() != (ROOT / p.relative_to(src)).read_bytes()]
    assert changed == faults.patch_paths(f.path.read_text()), changed
    assert all("DELIBERATE TEST BUG" in (src / c).read_text() for c in changed)
    assert _tree_hash() == before


@pytest.mark.parametrize("block,name", [(b, n) for b, n in ALL if n.endswith(".toml")])
def test_netlist_edit_changes_a_copy_of_the_netlist(block, name):
    nokit(kit.XSCHEMRC, tools=("xschem",))
    from lumnet import estimate, signoff
    f = faults.read(ROOT / "faults" / block / name)
    view = signoff.schematic_view(block, OUT / "views" / block, annotate=False)
    text = view.dut.read_text()
    new = faults.apply(text, block, f) if f.check == "spec" else \
        estimate.redrawn(text, estimate.parse_draw(f.draw))
    assert new != text and view.dut.read_text() == text
    dev = (f.device.split("/")[-1] if f.device else "XQ1")
    assert any(ln.split()[0] == dev for ln in new.splitlines() if ln.split())


@pytest.fixture(scope="module")
def stage_drawn(before):
    """The clean stage, drawn once from its simulation netlist."""
    nokit(kit.XSCHEMRC, kit.KLAYOUT_TECH, tools=("xschem", "klayout"), python=True)
    from lumnet import layout, signoff
    view = signoff.schematic_view("stage", OUT / "stage_view")
    gds, side = layout.build(view.dut, OUT / "stage_clean")
    return view, gds, side


_XOR = r"""
import json, sys
import klayout.db as db
la, lb = db.Layout(), db.Layout()
la.read(sys.argv[1]); lb.read(sys.argv[2])
ta, tb = la.top_cell(), lb.top_cell()
keys = {(ly.get_info(li).layer, ly.get_info(li).datatype) for ly in (la, lb) for li in ly.layer_indexes()}
out = {}
for l, d in sorted(keys):
    x = db.Region(ta.begin_shapes_rec(la.layer(l, d))) ^ db.Region(tb.begin_shapes_rec(lb.layer(l, d)))
    if not x.is_empty():
        out[f"{l}/{d}"] = x.area() * la.dbu ** 2
print("OK " + json.dumps(out))
"""


def _xor_layers(a: Path, b: Path) -> dict:
    """{layer: XOR area in um2} of the top cells of two GDS files (in the kit's Python)."""
    p = subprocess.run([kit.python_exe(), "-c", _XOR, str(a), str(b)], capture_output=True, text=True,
                       env=kit.env(), timeout=300)
    line = [ln for ln in p.stdout.splitlines() if ln.startswith("OK ")]
    assert p.returncode == 0 and line, p.stdout + p.stderr
    return json.loads(line[0][3:])


# what each GDS script of the stage changes: the layers its XOR against the clean layout may touch (and must)
SCRIPT_LAYERS = {
    "choke_cut": {"134/0"}, "tm2_space": {"134/0"}, "gap_narrow": {"134/0"}, "ts2_gap_narrow": {"134/0"},
    "q1e_thin": {"29/0", "49/0", "66/0", "125/0", "133/0"},
    "wall_cut": {"19/0", "29/0", "49/0", "66/0", "125/0", "133/0"},
    "ts2_wall_cut": {"19/0", "29/0", "49/0", "66/0", "125/0", "133/0"},
    "tlb_wall_in": {"19/0", "29/0", "49/0", "66/0", "125/0", "133/0", "10/0", "30/0", "50/0", "67/0", "126/0"},
}


@pytest.mark.parametrize("name", sorted(SCRIPT_LAYERS))
def test_stage_script_edits_a_copy_where_it_says(stage_drawn, name):
    view, gds, side = stage_drawn
    raw = gds.read_bytes()
    f = faults.find("stage", name)
    out = OUT / "scripts" / name / "stage.gds"
    rep = faults.edit_gds(f.path, gds, side, out, "stage")
    assert gds.read_bytes() == raw, "the drawn GDS itself was written"
    assert set(_xor_layers(gds, out)) == SCRIPT_LAYERS[name], rep
    if f.check == "rules":
        assert rep["line"] == f.line


def test_script_report_says_what_it_did(stage_drawn):
    view, gds, side = stage_drawn
    rep = faults.edit_gds(faults.find("stage", "ts2_gap_narrow").path, gds, side, OUT / "s" / "g.gds", "stage")
    assert rep["gap_um"] == pytest.approx(5.0) and rep["length_um"] == pytest.approx(
        next(ln["L_um"] for ln in side["lines"] if ln["name"] == "Ts2"))
    rep = faults.edit_gds(faults.find("stage", "tlb_wall_in").path, gds, side, OUT / "s" / "t.gds", "stage")
    assert math.hypot(*rep["moved_um"]) == pytest.approx(2.0) and min(rep["vias"].values()) > 0
    rep = faults.edit_gds(faults.find("stage", "ts2_wall_cut").path, gds, side, OUT / "s" / "w.gds", "stage")
    assert len(rep["removed"]) == 12 and min(rep["removed"].values()) > 0       # both walls, six levels


@pytest.mark.parametrize("block,name", [(b, n) for b, n in ALL if b in ("pad", "tline")])
def test_pad_and_line_scripts_edit_a_copy(block, name, before):
    """The line and pad faults of the test suites: each edits a copy of the clean drawing, which stays as drawn."""
    nokit(python=True)
    folder = OUT / "drawings" / block
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "clean.gds"
    if block == "pad":
        cell, side = "gsg_pad", {}
        cmd = [str(ROOT / "layout" / "pad.py"), "--out", str(gds), "--cell", cell]
    else:
        cell, pts = "tline_bend", [[0.0, 0.0], [120.0, 0.0], [120.0, 80.0]]
        side = {"lines": [{"name": cell, "W_um": 6.0, "points_um": pts}]}
        cmd = [str(ROOT / "layout" / "tline.py"), "--out", str(gds), "--cell", cell, "--w", "6",
               "--points", ";".join(f"{x},{y}" for x, y in pts)]
    p = subprocess.run([kit.python_exe(), *cmd], capture_output=True, text=True, env=kit.env(), timeout=300)
    assert p.returncode == 0, p.stderr
    raw = gds.read_bytes()
    out = folder / Path(name).stem / f"{cell}.gds"
    faults.edit_gds(faults.find(block, Path(name).stem).path, gds, side, out, cell)
    assert gds.read_bytes() == raw and _xor_layers(gds, out)
    assert _tree_hash() == before


@pytest.mark.parametrize("name", ["cs_half_drawn", "short", "marker_split", "q1_nx_drawn"])
def test_drawn_variant_differs_from_the_clean_layout(stage_drawn, name, before):
    view, gds, side = stage_drawn
    vg, vside = faults.layout_variant("stage", name, view.dut, OUT / "variants" / name)
    assert vg != gds and _xor_layers(gds, vg), name
    if name == "short":
        assert vside["fault_at_um"]
    if name == "marker_split":
        assert vside["fault_line"] == "Tl2"
    assert _tree_hash() == before


@pytest.mark.parametrize("name", ["gap_narrow", "wall_cut", "marker_split", "ts2_wall_cut", "ts2_gap_narrow",
                                  "tlb_wall_in"])
def test_line_rule_fault_caught_or_listed(stage_drawn, name):
    """Each line-rule fault is caught by its rule on its line, or stands on the unmet list and is not caught."""
    view, _, _ = stage_drawn
    f = faults.find("stage", name)
    caught, detail = faults.run_one("stage", view, f, OUT / "rules" / name)
    listed = faults.misses("stage")[0]
    assert caught == (name not in listed), f"{name}: caught={caught}, listed={name in listed}: {detail}"
    if caught:
        assert detail.startswith(f.rule) and f"line {f.line}" in detail, detail


def test_product_unchanged_after_every_fault(before, stage_drawn):
    """After the patches, scripts and netlist edits above: no product file changed, none left behind."""
    for b in ("stage", "lna"):
        for f in faults.FAULTS_OF[b]:
            if f.kind == ".patch":
                faults.patched_copy(f, OUT / "again" / f.name)
    assert _tree_hash() == before


# ============================================================================================ failure paths
def _write(tmp_path: Path, name: str, text: str) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


GOOD_HEAD = "# DELIBERATE TEST BUG: a test of the fault reader\n# breaks: nothing real\n"


def test_patch_that_does_not_apply_fails_naming_the_file(tmp_path):
    real = (ROOT / "faults" / "stage" / "short.patch").read_text()
    broken = real.replace("            g.wire(\"Metal2\", net_of[k]", "            g.wire(\"Metal9\", net_of[k]", 1)
    assert broken != real
    p = _write(tmp_path, "stale.patch", broken)
    f = faults.read(p)
    with pytest.raises(faults.FaultError, match=r"stale\.patch: the patch does not apply to a copy of layout/stage"):
        faults.patched_copy(f, tmp_path / "copy")
    outside = _write(tmp_path, "outside.patch", GOOD_HEAD + "# check: lvs\n# expect: x\n--- a/../x.py\n+++ b/../x.py\n"
                     "@@ -1 +1 @@\n-a\n+b\n")
    with pytest.raises(faults.FaultError, match=r"outside\.patch: '\.\./x\.py' lies outside the copy"):
        faults.patched_copy(faults.read(outside), tmp_path / "copy2")


@pytest.mark.parametrize("text, why", [
    ("# a fault without its header\n# check: lvs\n", r"nohead\.py:1: no deliberate-test-bug header"),
    ("", r"nohead\.py:1: no deliberate-test-bug header"),
    ("# DELIBERATE TEST BUG:   \n# breaks: x\n# check: drc\n# rule: TM2.b\n", r"nohead\.py:1: no deliberate-test-bug"),
    ("# DELIBERATE TEST BUG: x\n# check: drc\n# rule: TM2.b\n", r"nohead\.py: the header has no '# breaks"),
    (GOOD_HEAD, r"nohead\.py: the header has no '# check"),
    (GOOD_HEAD + "# check: spice\n", r"check 'spice' is none of"),
    (GOOD_HEAD + "# check: drc\n", r"names the rule that must fire"),
    (GOOD_HEAD + "# check: rules\n# rule: LN.walls\n", r"names the line it is on"),
    (GOOD_HEAD + "# check: lvs\n", r"names the message LVS must give"),
    (GOOD_HEAD + "# check: lvs\n# expect: (\n", r"is not a regular expression"),
    (GOOD_HEAD + "# check: spec\n", r"a spec fault is a netlist edit in a \.toml file"),
    (GOOD_HEAD + "# check: drc\n# rule: TM2.b\n# check: lvs\n", r"nohead\.py:5: 'check' twice"),
])
def test_fault_file_without_its_header_fails_naming_the_file(tmp_path, text, why):
    with pytest.raises(faults.FaultError, match=why):
        faults.read(_write(tmp_path, "nohead.py", text))


@pytest.mark.parametrize("text, why", [
    (GOOD_HEAD + "# check: spec\ndevice = \"XQ1\"\n", r"a netlist edit wants device"),
    (GOOD_HEAD + "# check: spec\ndevice = \"XQ1\"\nscale = { Nx = nan }\n", r"a netlist edit wants device"),
    (GOOD_HEAD + "# check: spec\ndevice = \"XQ1\"\nscale = { Nx = 0.5 }\nhalf = 1\n", r"unknown key\(s\) half"),
    (GOOD_HEAD + "# check: lvs\n# expect: x\ndevice = \"XQ1\"\nscale = { Nx = 0.5 }\n", r"draw = "),
    (GOOD_HEAD + "# check: spec\ndevice = = 1\n", r"not TOML"),
])
def test_bad_data_fault_fails_naming_the_file(tmp_path, text, why):
    with pytest.raises(faults.FaultError, match=r"bad\.toml.*" + why):
        faults.read(_write(tmp_path, "bad.toml", text))


def test_other_files_in_a_fault_folder_fail(tmp_path, monkeypatch):
    (tmp_path / "blk").mkdir()
    _write(tmp_path / "blk", "notes.txt", "x")
    monkeypatch.setattr(faults, "FOLDER", tmp_path)
    with pytest.raises(faults.FaultError, match=r"notes\.txt: not a fault file"):
        faults.files("blk")
    with pytest.raises(faults.FaultError, match=r"no fault folder for block 'none'"):
        faults.files("none")


@pytest.mark.parametrize("body, why", [
    ("print('ERR the layout is not what this fault is for'); raise SystemExit(3)",
     r"broken\.py: the GDS edit failed: the layout is not what this fault is for"),
    ("raise RuntimeError('a crash in the script')", r"broken\.py: the GDS edit failed: RuntimeError: a crash"),
    ("print('OK {}')", r"broken\.py: the GDS edit failed"),                 # says OK, writes nothing
    ("pass", r"broken\.py: the GDS edit failed: exit status 0, nothing printed"),
])
def test_script_that_fails_fails_naming_the_file(tmp_path, body, why):
    nokit(python=True)
    s = _write(tmp_path, "broken.py", GOOD_HEAD + "# check: drc\n# rule: TM2.b\n" + body + "\n")
    gds = _write(tmp_path, "in.gds", "not read")
    with pytest.raises(faults.FaultError, match=why):
        faults.edit_gds(s, gds, {}, tmp_path / "out" / "x.gds", "top")
    with pytest.raises(faults.FaultError, match=r"writes a copy, never the drawn GDS"):
        faults.edit_gds(s, gds, {}, gds, "top")


def test_run_all_records_a_bad_file_as_a_failure(tmp_path, monkeypatch):
    """A file without its header and a patch that does not apply: failures naming the file, the rest still runs;
    the verdict fails on both, whatever the misses list says."""
    (tmp_path / "blk").mkdir()
    _write(tmp_path / "blk", "a_nohead.py", "# no header\n")
    _write(tmp_path / "blk", "b_stale.patch", GOOD_HEAD + "# check: lvs\n# expect: x\n--- a/layout/stage.py\n"
           "+++ b/layout/stage.py\n@@ -1,1 +1,1 @@\n-no such line in stage.py\n+x\n")
    monkeypatch.setattr(faults, "FOLDER", tmp_path)
    monkeypatch.setattr(unmet, "UNMET", _unmet(tmp_path, ("blk", "a_nohead", "drc")))
    res = faults.run_all("blk", SimpleNamespace(dut=tmp_path / "none.spice", name="schematic"), tmp_path / "run")
    assert [r["fault"] for r in res] == ["a_nohead", "b_stale"]
    assert not any(r["caught"] for r in res)
    assert "a_nohead.py:1: no deliberate-test-bug header" in res[0]["error"]
    assert "b_stale.patch: the patch does not apply" in res[1]["error"]
    bad = faults.verdict("blk", res)
    assert any("planted fault a_nohead: " in b for b in bad) and any("planted fault b_stale: " in b for b in bad)
    assert (tmp_path / "run" / "b_stale").is_dir()


# ---------------------------------------------------------------------------------------------- what is a catch
def _rows():
    t = spec.load("stage")
    hi = next(r for r in t.rows if r.binding and r.op.startswith(">"))
    lo = next(r for r in t.rows if r.binding and r.op.startswith("<"))
    return hi, lo


def _eps(r):
    return max(abs(r.limit) * 1e-3, 1e-3)


@pytest.mark.parametrize("bad", [math.nan, None])
def test_nan_or_missing_figure_is_not_a_catch(bad):
    hi, lo = _rows()
    clean = [spec.Figure(hi, "typ", "annotated", hi.limit + 1), spec.Figure(lo, "typ", "annotated", lo.limit - 1)]
    for r in (hi, lo):
        figs = [spec.Figure(r, "typ", "fault_x", bad)]
        hits, detail = faults.table_catches(figs, clean)
        assert hits == [] and f"no figure, not a catch: {r.id} at typ" in detail, detail


def test_figure_just_past_its_limit_is_a_catch_on_each_side():
    hi, lo = _rows()
    clean = [spec.Figure(r, c, "annotated", r.limit + (1 if r is hi else -1)) for r in (hi, lo) for c in ("typ", "x")]
    for r, past, inside in ((hi, hi.limit - _eps(hi), hi.limit + _eps(hi)), (lo, lo.limit + _eps(lo),
                                                                              lo.limit - _eps(lo))):
        hits, _ = faults.table_catches([spec.Figure(r, "typ", "f", past), spec.Figure(r, "x", "f", inside)], clean)
        assert [(h.row.id, h.corner) for h in hits] == [(r.id, "typ")]
        hits, _ = faults.table_catches([spec.Figure(r, "typ", "f", inside)], clean)
        assert hits == []


def test_a_miss_the_clean_design_has_too_is_not_a_catch():
    hi, _ = _rows()
    past = hi.limit - 1
    clean_miss = [spec.Figure(hi, "typ", "annotated", hi.limit - 0.5)]
    hits, detail = faults.table_catches([spec.Figure(hi, "typ", "f", past)], clean_miss)
    assert hits == [] and "missed by the clean design too, not a catch" in detail
    hits, detail = faults.table_catches([spec.Figure(hi, "typ", "f", past)], [])       # no clean figure to hold
    assert hits == [] and "no clean figure" in detail
    nan_clean = [spec.Figure(hi, "typ", "annotated", math.nan)]
    assert faults.table_catches([spec.Figure(hi, "typ", "f", past)], nan_clean)[0] == []


def _fault(**kw):
    base = dict(name="x", what="w", check="lvs", expect=r"device Q1: Nx", rule="LN.walls", line="Ts2")
    return faults.Fault(**(base | kw))


def test_lvs_catch_needs_no_match_and_the_expected_message():
    f = _fault()
    v = SimpleNamespace(match=False, summary=lambda: "LVS NO MATCH",
                        mismatches=["stage: net $4 / B1: mismatch", "stage: device Q1: Nx 4 (layout) vs 5"])
    assert faults.lvs_catch(f, v)[0]
    v.mismatches = ["stage: net $4 / B1: mismatch"]
    caught, detail = faults.lvs_catch(f, v)
    assert not caught and "no message matches" in detail
    v.match, v.mismatches = True, ["stage: device Q1: Nx 4 (layout) vs 5"]
    assert not faults.lvs_catch(f, v)[0]


def test_rules_catch_needs_the_rule_on_the_faults_line():
    f = _fault(check="rules")
    r = SimpleNamespace(messages=["LN.walls: line Ts1 left wall: a 8 um stretch with no Via1",
                                  "LN.xsection: line Ts2: TopMetal2 in the gap"], summary=lambda: "violations")
    caught, detail = faults.rules_catch(f, r)
    assert not caught and "no new LN.walls on line Ts2" in detail
    r.messages.append("LN.walls: line Ts2 right wall: a 16 um stretch with no Via1")
    caught, detail = faults.rules_catch(f, r)
    assert caught and detail.startswith("LN.walls: line Ts2 ")
    r.messages = ["LN.walls: line Ts22 left wall: ..."]           # another line whose name starts alike
    assert not faults.rules_catch(f, r)[0]


def test_rules_catch_is_a_finding_the_clean_layout_does_not_give():
    """The clean stage has findings of its own (on the unmet list): a fault's message of the same kind (the same
    rule, line, side and term, other numbers) is no catch; one of another kind is."""
    f = _fault(check="rules")
    clean = ["LN.walls: line Ts2 left wall: a 8.90 um stretch with no Via3 at the wall's place"]
    r = SimpleNamespace(messages=["LN.walls: line Ts2 left wall: a 12.40 um stretch with no Via3 at the wall's place"],
                        summary=lambda: "violations")
    caught, detail = faults.rules_catch(f, r, clean)
    assert not caught and "no new LN.walls on line Ts2" in detail
    assert faults.rules_catch(f, r, [])[0]
    r.messages.append("LN.walls: line Ts2 right wall: no Via3 at the wall's place over the 16.50 um checked")
    caught, detail = faults.rules_catch(f, r, clean)
    assert caught and detail.startswith("LN.walls: line Ts2 right wall: no Via3")


def test_drc_catch_needs_the_rule_counted():
    f = _fault(check="drc", rule="TM2.b")
    d = SimpleNamespace(errors={"TM2.a": 3}, summary=lambda: "DRC errors: TM2.a: 3")
    assert not faults.drc_catch(f, d)[0]
    d.errors = {"TM2.b": 1}
    assert faults.drc_catch(f, d)[0]
    d.errors = {"TM2.b": 0}
    assert not faults.drc_catch(f, d)[0]


# ---------------------------------------------------------------------------------------------- the verdict
@pytest.fixture
def blk(tmp_path, monkeypatch):
    """A fault folder with three files and a misses list naming one of them (fault b, check rules)."""
    (tmp_path / "blk").mkdir()
    for n in ("a", "b", "c"):
        _write(tmp_path / "blk", f"{n}.py", GOOD_HEAD + "# check: rules\n# rule: LN.walls\n# line: T\n")
    monkeypatch.setattr(faults, "FOLDER", tmp_path)
    monkeypatch.setattr(unmet, "UNMET", _unmet(tmp_path, ("blk", "b", "rules")))
    return tmp_path


def _unmet(folder, *faults_listed) -> Path:
    """An unmet list that holds these planted faults as misses: (block, name, check) each."""
    body = "".join(f'[[fault]]\nblock = "{b}"\nname = "{n}"\ncheck = "{c}"\nwhy = "listed"\n' for b, n, c in faults_listed)
    return _write(folder, "unmet.toml", f"[list]\ncount = {len(faults_listed)}\n" + body)


def _res(**caught):
    return [{"fault": n, "check": "rules", "caught": c, "detail": "d"} for n, c in caught.items()]


def test_verdict_passes_caught_faults_and_listed_misses(blk):
    assert faults.verdict("blk", _res(a=True, b=False, c=True)) == []
    assert faults.state("blk", _res(b=False)[0]) == "MISSED (listed)"
    assert faults.state("blk", _res(a=False)[0]) == "MISSED"


def test_verdict_fails_on_an_unlisted_miss(blk):
    bad = faults.verdict("blk", _res(a=False, b=False, c=True))
    assert len(bad) == 1 and bad[0].startswith("planted fault a not caught by rules and not a listed miss")


def test_verdict_fails_on_a_listed_miss_that_is_caught(blk):
    bad = faults.verdict("blk", _res(a=True, b=True, c=True))
    assert bad == ["planted fault b is caught by rules now: take it off spec/unmet.toml"]


def test_verdict_fails_on_a_fault_that_could_not_run_listed_or_not(blk):
    res = _res(a=True, b=False, c=True)
    res[1]["error"] = "faults/blk/b.py: the GDS edit failed: ERR"
    bad = faults.verdict("blk", res)
    assert bad == ["planted fault b: faults/blk/b.py: the GDS edit failed: ERR"]


@pytest.mark.parametrize("text, why", [
    (None, "unmet.toml: missing"),
    ("[list\n", "unmet.toml: does not parse"),
    ('[list]\ncount = 1\n[[fault]]\nblock = "blk"\nname = "b"\ncheck = "rules"\n', "lacks why"),
    ('[list]\ncount = 1\n[[fault]]\nblock = "blk"\nname = "b"\ncheck = "drc"\nwhy = "x"\n',
     r"fault blk/b says check drc, the fault's is rules"),
    ('[list]\ncount = 2\n[[fault]]\nblock = "blk"\nname = "b"\ncheck = "rules"\nwhy = "x"\n'
     '[[fault]]\nblock = "blk"\nname = "z"\ncheck = "rules"\nwhy = "x"\n', r"fault blk/z names no fault file in faults/blk/"),
])
def test_verdict_fails_on_a_missing_or_garbled_misses_list(blk, text, why):
    if text is None:
        unmet.UNMET.unlink()
    else:
        unmet.UNMET.write_text(text)
    bad = faults.verdict("blk", _res(a=True, b=False, c=True))
    assert any(re.search(why, b) for b in bad), bad


def test_signoff_verdict_takes_the_fault_verdict():
    """lumnet.signoff.verdict carries faults.verdict: an unlisted miss of the stage fails the sign-off."""
    from lumnet import signoff
    rep = signoff.Report("stage", level="schematic", estimate={"errors": [], "committed": "c", "fresh": "f"},
                         faults=[{"fault": "nx_half", "check": "spec", "caught": False, "detail": "met"}])
    empty = unmet.UnmetList([], [], [], spec.UNMET)
    assert any(b.startswith("planted fault nx_half not caught by spec") for b in signoff.verdict(rep, [], empty))
    rep.faults[0]["caught"] = True
    assert not [b for b in signoff.verdict(rep, [], empty) if "planted fault" in b]


def teardown_module():
    shutil.rmtree(OUT / "copies", ignore_errors=True)
