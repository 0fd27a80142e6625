"""THE unmet list (spec/unmet.toml) and the statement of work's inventory (spec/inventory.toml): the list holds every
binding figure not met and every item not built; the release check refuses while it holds a line and when it cannot
be read; a listed figure names its worst corner and its fresh value. No kit needed."""
from __future__ import annotations

import math
import re

import pytest

from lumnet import ROOT, spec, unmet
from lumnet.__main__ import main

SOW = " ".join((ROOT / "tests" / "fixtures" / "statement-of-work.md").read_text().split())
TABLES = spec.tables()
LNA = next(t for t in TABLES if t.name == "lna")
NAN = float("nan")

HEAD = "[list]\ncount = {n}\n"
FIG = '[[figure]]\nrow = "lna:nf_band"\nview = "schematic"\ncorner = "hbt_wcs"\nvalue = 8.62\nwhy = "w"\n'
ITEM = '[[item]]\nid = "lab2.grader"\nwhy = "w"\n'
FAULT = '[[fault]]\nblock = "stage"\nname = "gap_narrow_ts2"\ncheck = "rules"\nwhy = "w"\n'


def _write(tmp_path, text: str, name: str = "unmet.toml"):
    p = tmp_path / name
    p.write_text(text)
    return p


# --------------------------------------------------------------------------------------------- the committed files
def test_committed_list_reads_and_agrees_with_the_inventory_and_the_tables():
    lst = unmet.load()
    assert len(lst) > 0
    assert unmet.errors(lst, unmet.inventory(), TABLES) == []


def test_every_inventory_item_cites_the_statement_of_work():
    for it in unmet.inventory().values():
        assert " ".join(it.sow.split()) in SOW, f"{it.id}: {it.sow!r} is not the statement of work's words"


def test_every_check_of_the_inventory_exists():
    """An item leaves the unmet list only when the test that exercises it exists (and the suite runs it)."""
    for it in unmet.inventory().values():
        if not it.check:
            continue
        f, _, name = it.check.partition("::")
        path = ROOT / f
        assert path.exists(), f"{it.id}: no file {f}"
        assert re.search(rf"^def {re.escape(name)}\(", path.read_text(), re.M), f"{it.id}: no test {name} in {f}"


def test_the_list_holds_what_is_not_built_yet():
    """What the statement of work asks and the project does not have yet stands on the list as an item: labs 2-4,
    the LNA's layout with its DRC, LVS and extraction, its four planted layout faults, the hand-over views, the
    mixer lab and the receiver-chain bench."""
    items = {x.id for x in unmet.load().items}
    for want in ("lab2.template", "lab2.reference", "lab2.grader", "lab2.class_grading", "lab3.grader",
                 "lab4.grader", "lna.layout", "lna.drc", "lna.lvs", "lna.extracted", "lna.fault.nx_half_stage2_layout",
                 "lna.fault.cs_half_layout", "lna.fault.choke_cut", "lna.fault.tm2_space", "lna.symbol", "lna.lef",
                 "lna.veriloga", "lna.veriloga_match", "mixer.lab", "mixer.conversion_gain", "mixer.iip3",
                 "mixer.lo_rf_isolation", "rx.chain_bench", "milestone1"):
        assert want in items, want
    assert not (ROOT / "labs" / "02_lna").exists() or "lab2.template" not in items


def test_the_nf_misses_stand_with_their_values():
    figs = {f.key: f for f in unmet.load().figures}
    for view in ("schematic", "annotated"):
        f = figs[f"lna:nf_band@{view}"]
        assert f.corner == "hbt_wcs" and f.value > LNA.row("nf_band").limit
    ex = [f for f in figs.values() if f.view == "extracted"]
    assert {f.row for f in ex} == {r.key for r in LNA.rows + LNA.mc_rows if r.binding}
    assert all(f.value is None and f.corner == "all" for f in ex)


def test_release_check_refuses_while_the_list_holds_a_line(capsys):
    assert main(["release-check"]) == 1
    out = capsys.readouterr().out
    assert re.search(r"release refused: the unmet list holds \d+ lines", out)
    assert f"unmet list: {len(unmet.load())} lines" in out


def test_unmet_command_prints_the_whole_list_with_its_count(capsys):
    assert main(["unmet"]) == 0
    out = capsys.readouterr().out
    lst = unmet.load()
    assert f"unmet list: {len(lst)} lines" in out
    for f in lst.figures:
        assert f.key in out
    for x in lst.items:
        assert x.id in out


# --------------------------------------------------------------------------------------------- the release check's edges
def _inventory_all_built(tmp_path, monkeypatch):
    inv = _write(tmp_path, '[[item]]\nid = "x.one"\nuse_case = 1\nwhat = "w"\nsow = "s"\n'
                           'check = "tests/test_unmet.py::test_release_check_passes_on_count_zero"\n', "inventory.toml")
    monkeypatch.setattr(unmet, "INVENTORY", inv)


def test_release_check_passes_on_count_zero(tmp_path, monkeypatch):
    _inventory_all_built(tmp_path, monkeypatch)
    status, text = unmet.release_check(_write(tmp_path, HEAD.format(n=0)))
    assert status == 0 and "empty" in text


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    ("", "empty"),
    ("\n  \n", "empty"),
    ("[list\ncount = 0\n", "does not parse"),
    ("count = 0\n", "unknown section(s) ['count']"),
    ("[list]\nn = 0\n", "no `[list] count = N`"),
    ("[list]\ncount = \"0\"\n", "no `[list] count = N`"),
    ("[list]\ncount = 1\n", "count = 1 but the list holds 0 lines"),
    (HEAD.format(n=0) + FIG, "count = 0 but the list holds 1 lines"),
    (HEAD.format(n=1) + FIG.replace("value = 8.62", "value = nan"), "not a finite number"),
    (HEAD.format(n=1) + FIG.replace("value = 8.62", 'value = "high"'), "a number, or"),
    (HEAD.format(n=1) + FIG.replace("value = 8.62", 'value = "not measured"'), 'corner = "all"'),
    (HEAD.format(n=1) + FIG.replace('why = "w"', 'why = ""'), "lacks why"),
    (HEAD.format(n=1) + FIG.replace('view = "schematic"\n', ""), "lacks view"),
    (HEAD.format(n=1) + FIG.replace("lna:nf_band", "nf_band"), "is not table:id"),
    (HEAD.format(n=2) + FIG + FIG, "listed twice"),
    (HEAD.format(n=1) + ITEM.replace('why = "w"\n', ""), "lacks why"),
    (HEAD.format(n=1) + FAULT.replace('check = "rules"\n', ""), "lacks check"),
    (HEAD.format(n=0) + "[[unmet]]\nrow = \"lna:s21_140\"\nwhy = \"old form\"\n", "unknown section"),
])
def test_release_check_fails_on_a_list_it_cannot_read(tmp_path, monkeypatch, text, words):
    _inventory_all_built(tmp_path, monkeypatch)
    p = tmp_path / "unmet.toml"
    if text is not None:
        p.write_text(text)
    status, out = unmet.release_check(p)
    assert status == 1 and words in out and str(p) in out, out
    with pytest.raises(unmet.UnmetError, match=re.escape(words)):
        unmet.load(p)


def test_release_check_fails_on_one_line_of_each_kind(tmp_path, monkeypatch):
    _inventory_all_built(tmp_path, monkeypatch)
    for body in (FIG, FAULT):
        status, out = unmet.release_check(_write(tmp_path, HEAD.format(n=1) + body))
        assert status == 1 and "release refused: the unmet list holds 1 lines" in out, out
    status, out = unmet.release_check(_write(tmp_path, HEAD.format(n=1) + ITEM))
    assert status == 1 and "item lab2.grader: not in inventory.toml" in out


def test_release_check_command_on_a_missing_list(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(unmet, "UNMET", tmp_path / "unmet.toml")
    assert main(["release-check"]) == 1
    assert "missing" in capsys.readouterr().out
    assert main(["unmet"]) == 2
    assert "missing" in capsys.readouterr().out


# --------------------------------------------------------------------------------------------- list against inventory
def _inv(**checks):
    return {k: unmet.Item(k, "1", "w", "s", c) for k, c in checks.items()}


def test_an_unbuilt_item_must_be_listed_and_a_built_one_must_not():
    lst = unmet.UnmetList([], [unmet.ItemLine("a", "w")], [], spec.UNMET)
    assert unmet.errors(lst, _inv(a=""), TABLES) == []
    assert "has no check and is not on" in unmet.errors(lst, _inv(a="", b=""), TABLES)[0]
    assert "listed, yet inventory.toml names its check" in unmet.errors(lst, _inv(a="t.py::t"), TABLES)[0]
    assert "not in inventory.toml" in unmet.errors(lst, {}, TABLES)[0]


@pytest.mark.parametrize("row, view, corner, words", [
    ("lna:nokit_row", "schematic", "typ", "no such row"),
    ("lna:frac_bw", "schematic", "typ", "a stretch row gates nothing"),
    ("lna:s21_140", "nokit_view", "typ", "view nokit_view is not among"),
    ("lna:s21_140", "schematic", "nokit_fast", "corner nokit_fast is not among"),
])
def test_a_listed_figure_must_name_a_binding_row_view_and_corner(row, view, corner, words):
    lst = unmet.UnmetList([unmet.FigureLine(row, view, corner, 1.0, "w")], [], [], spec.UNMET)
    errs = unmet.errors(lst, {}, TABLES)
    assert len(errs) == 1 and words in errs[0], errs


# --------------------------------------------------------------------------------------------- listed figures against fresh ones
R = spec.Row("x", "nf", "nf", "dB", "<=", 8.0, "ours: test")
T = spec.Table("x", ["typ", "hbt_bcs", "hbt_wcs"], ["schematic"], [R])


def _figs(vals):
    return [spec.Figure(R, c, "schematic", v) for c, v in zip(T.corners, vals)]


def _line(corner, value):
    return unmet.FigureLine("x:nf", "schematic", corner, value, "w")


def test_listed_figure_at_its_worst_corner_and_value_passes():
    assert spec.listed_figure_errors(_figs([7.0, 7.5, 8.62]), [T], [_line("hbt_wcs", 8.62)]) == []
    # within VALUE_TOL on each side passes, just past it fails
    assert spec.listed_figure_errors(_figs([7.0, 7.5, 8.62]), [T], [_line("hbt_wcs", 8.62 + 0.099)]) == []
    assert spec.listed_figure_errors(_figs([7.0, 7.5, 8.62]), [T], [_line("hbt_wcs", 8.62 - 0.099)]) == []
    for v in (8.62 + 0.101, 8.62 - 0.101):
        errs = spec.listed_figure_errors(_figs([7.0, 7.5, 8.62]), [T], [_line("hbt_wcs", v)])
        assert len(errs) == 1 and "write the fresh figure" in errs[0]


@pytest.mark.parametrize("vals, worst_corner", [([8.1, 8.5, 9.0], "hbt_wcs"), ([9.0, 8.5, 8.1], "typ"),
                                                ([8.5, 9.0, 8.1], "hbt_bcs")])
def test_listed_corner_must_be_the_worst_in_any_order(vals, worst_corner):
    """Three corners that all miss, the worst one in each place: only the greatest NF (the least margin) is the
    listed corner; a least-NF corner listed fails (min for max)."""
    best_corner = T.corners[vals.index(min(vals))]
    assert spec.listed_figure_errors(_figs(vals), [T], [_line(worst_corner, max(vals))]) == []
    errs = spec.listed_figure_errors(_figs(vals), [T], [_line(best_corner, min(vals))])
    assert len(errs) == 1 and f"the worst corner is {worst_corner}" in errs[0]


def test_worst_is_the_least_margin_for_both_senses_and_both_orders():
    up = spec.Row("x", "g", "g", "dB", ">=", 18.0, "ours: test")
    for order in ((17.0, 19.0), (19.0, 17.0)):
        f = [spec.Figure(up, c, "schematic", v) for c, v in zip(("a", "b"), order)]
        assert spec.worst(f).value == 17.0
        f = [spec.Figure(R, c, "schematic", v) for c, v in zip(("a", "b"), order)]
        assert spec.worst(f).value == 19.0
    f = [spec.Figure(R, "a", "schematic", 9.0), spec.Figure(R, "b", "schematic", NAN)]
    assert math.isnan(spec.worst(f).value) and math.isnan(spec.worst(f[::-1]).value)


def test_not_measured_line_against_a_measured_view_fails():
    assert spec.listed_figure_errors([], [T], [_line("all", None)]) == []
    errs = spec.listed_figure_errors(_figs([7.0, 7.5, 8.62]), [T], [_line("all", None)])
    assert len(errs) == 1 and "as not measured, but measured now" in errs[0]
    errs = spec.listed_figure_errors([], [T], [_line("hbt_wcs", 8.62)])
    assert len(errs) == 1 and "but not measured" in errs[0]


def test_a_listed_figure_now_met_fails_through_unmet_errors():
    figs = _figs([7.0, 7.5, 7.9])
    errs = spec.unmet_errors(figs, [T], {"x:nf@schematic": "w"})
    assert len(errs) == 1 and "now met" in errs[0]


def test_lines_of_other_tables_are_theirs():
    other = unmet.FigureLine("y:nf", "schematic", "typ", 1.0, "w")
    assert spec.listed_figure_errors(_figs([7.0, 7.5, 8.62]), [T], [other]) == []


def test_fault_lines_of_one_block():
    lst = unmet.load(None)
    assert isinstance(lst.fault_misses("stage"), dict)
    one = unmet.UnmetList([], [], [unmet.FaultLine("stage", "a", "rules", "w"),
                                   unmet.FaultLine("lna", "b", "spec", "w")], spec.UNMET)
    assert one.fault_misses("stage") == {"a": "w"} and one.fault_misses("lna") == {"b": "w"}


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    ("", "empty"),
    ("[[item]\n", "does not parse"),
    ("x = 1\n", "no items"),
    ('[[item]]\nid = "a"\nuse_case = 1\nwhat = "w"\n', "lacks sow"),
    ('[[item]]\nid = "a"\nuse_case = 1\nwhat = "w"\nsow = "s"\n[[item]]\nid = "a"\nuse_case = 1\nwhat = "w"\nsow = "s"\n',
     "id a twice"),
])
def test_an_inventory_it_cannot_read_fails(tmp_path, monkeypatch, text, words):
    p = tmp_path / "inventory.toml"
    if text is not None:
        p.write_text(text)
    with pytest.raises(unmet.UnmetError, match=re.escape(words)):
        unmet.inventory(p)
    monkeypatch.setattr(unmet, "INVENTORY", p)
    status, out = unmet.release_check(_write(tmp_path, HEAD.format(n=0)))
    assert status == 1 and words in out


def test_signoff_of_an_unknown_block_is_one_line(capsys):
    assert main(["signoff", "nokit_block"]) == 2
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("error: ") and "nokit_block.toml: no such spec table" in out[0]


def test_a_check_that_cannot_run_is_one_line_and_exit_2(monkeypatch, capsys):
    from lumnet import lvs, signoff

    def boom(*a, **k):
        raise lvs.LvsError("build/x/stage.lvsdb: missing")
    monkeypatch.setattr(signoff, "run", boom)
    assert main(["signoff", "stage"]) == 2
    out = capsys.readouterr().out.strip().splitlines()
    assert out == ["error: LvsError: build/x/stage.lvsdb: missing"]


def test_a_listed_finding_or_fault_must_name_a_block_and_a_check():
    lst = unmet.UnmetList([], [], [unmet.FaultLine("nokit_block", "a", "rules", "w")], spec.UNMET,
                          [unmet.FindingLine("stage", "nokit_check", "LN.walls", "Tser", "w")])
    errs = unmet.errors(lst, {}, TABLES)
    assert any("no block nokit_block" in e for e in errs) and any("check 'nokit_check'" in e for e in errs)


def test_findings_of_one_block_and_check():
    lst = unmet.load()
    got = lst.findings_of("stage", "rules")
    assert ("LN.walls", "Tser") in got and ("LN.walls", "Tlb") in got
    assert lst.findings_of("lna", "rules") == {}
