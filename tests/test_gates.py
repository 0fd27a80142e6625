"""Every gate of the sign-off, just inside its limit (passes) and just past it (fails), on each side and of each
kind: a spec row of each sense, the DRC count, the LVS verdict, the layout-estimate tolerance, the Monte Carlo rows,
the unmet list, and the sign-off's exit status that gathers them (lumnet.signoff.verdict). No kit needed: each
gate is the function the sign-off itself calls, fed with values or with the committed inputs in tests/cases/."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from lumnet import ROOT, benches, drc, estimate, lvs, signoff, spec

CASES = ROOT / "tests" / "cases"
NAN = float("nan")
TABLES = spec.tables()
ALL_ROWS = [r for t in TABLES for r in t.rows + t.mc_rows]


def _eps(limit: float) -> float:
    """'Just' past or inside a limit: a millionth of it (of 1 for small limits)."""
    return 1e-6 * max(1.0, abs(limit))


# --------------------------------------------------------------------------------------------- spec rows
def _row(op: str, limit: float) -> spec.Row:
    return spec.Row("x", "r", "r", "dB", op, limit, "brief")


@pytest.mark.parametrize("op, limit, inside, past, at_limit", [
    (">=", 6.0, 6.01, 5.99, True),
    ("<=", -10.0, -10.01, -9.99, True),
    (">", 30.0, 30.01, 29.99, False),
    ("<", 1.0, 0.99, 1.01, False),
])
def test_row_sense(op, limit, inside, past, at_limit):
    r = _row(op, limit)
    assert r.passes(inside) and r.margin(inside) > 0
    assert not r.passes(past) and r.margin(past) < 0
    assert r.passes(limit) is at_limit and r.margin(limit) == 0
    assert not r.passes(NAN) and not r.passes(None)
    assert math.isnan(r.margin(NAN)) and math.isnan(r.margin(None))


@pytest.mark.parametrize("r", ALL_ROWS, ids=lambda r: r.key)
def test_every_table_row_just_inside_and_just_past(r):
    """Each row of spec/*.toml as its Figure holds it: just inside passes, just past fails, NaN and None fail."""
    up = r.op.startswith(">")
    e = _eps(r.limit)
    inside, past = (r.limit + e, r.limit - e) if up else (r.limit - e, r.limit + e)
    fig = lambda v: spec.Figure(r, "typ", "schematic", v)            # noqa: E731
    assert fig(inside).ok, f"{r.key}: {inside} should pass {r.op} {r.limit}"
    assert not fig(past).ok, f"{r.key}: {past} should fail {r.op} {r.limit}"
    assert fig(r.limit).ok is (r.op in (">=", "<="))
    assert not fig(NAN).ok and not fig(None).ok
    d = fig(r.limit - 0.01 if up else r.limit + 0.01).as_dict()       # as the summary JSON records it
    assert d["pass"] is False and d["margin"] < 0


def test_unknown_sense_is_refused(tmp_path, monkeypatch):
    (tmp_path / "bad.toml").write_text('[[row]]\nid = "x"\nwhat = "x"\nunit = "dB"\nop = "=="\nlimit = 1\nbrief = "b"\n')
    monkeypatch.setattr(spec, "SPEC", tmp_path)
    with pytest.raises(spec.SpecError, match=r"bad.toml row 1: op '=='"):
        spec.load("bad")


# --------------------------------------------------------------------------------------------- DRC count
def test_drc_gate_count():
    n = drc.FULL_DECK_RULES + 1                 # the fewest rules a full-deck report may list
    assert drc.gate(0, n) == []
    assert drc.gate(0, 862) == []               # the stage's full deck
    assert drc.gate(1, n) and "1 errors" in drc.gate(1, n)[0]
    assert drc.gate(None, n)                    # no count is no pass
    # a deck that checked too few rules fails even with zero errors
    assert drc.gate(0, drc.FULL_DECK_RULES) and "rules checked" in drc.gate(0, drc.FULL_DECK_RULES)[0]
    assert drc.gate(0, 0)


def test_drc_report_counts():
    """The kit report as drc.run reads it: 0 items is 0 errors, 1 item is 1 error."""
    e0, cats = drc.parse_lyrdb(CASES / "drc" / "clean.lyrdb")
    e1, _ = drc.parse_lyrdb(CASES / "drc" / "one_error.lyrdb")
    assert sum(e0.values()) == 0 and sum(e1.values()) == 1 and e1 == {"TM2.b": 1}
    assert drc.decks_missing(cats) == []
    many = cats + [f"rule{i}" for i in range(drc.FULL_DECK_RULES + 1 - len(cats))]
    assert drc.gate(sum(e0.values()), len(many)) == []
    assert drc.gate(sum(e1.values()), len(many))
    # these reports list 36 rules (the probes): however clean, they did not check the block with the full deck
    assert drc.gate(sum(e0.values()), len(cats))


def test_drc_deck_that_did_not_run():
    _, cats = drc.parse_lyrdb(CASES / "drc" / "no_extra_deck.lyrdb")
    assert drc.decks_missing(cats) == ["Slt.c.M1"]                        # full deck: the extra deck is missing
    assert drc.decks_missing(cats, tables=("topmetal2",)) == []          # a one-table run asked for no extra deck
    assert drc.decks_missing([], tables=("topmetal2",)) == ["TM2.a"]


def test_drc_unreadable_report_raises(tmp_path):
    with pytest.raises(drc.DrcError, match="not found"):
        drc.parse_lyrdb(tmp_path / "none.lyrdb")
    (tmp_path / "bad.lyrdb").write_text("<report-database><categories>")
    with pytest.raises(drc.DrcError, match="not readable XML"):
        drc.parse_lyrdb(tmp_path / "bad.lyrdb")


# --------------------------------------------------------------------------------------------- LVS verdict
def _lvs(log: str, xref: str, lvsdb: str | None = None) -> tuple[bool, list[str]]:
    says = lvs.log_verdict((CASES / "lvs" / log).read_text())
    x = lvs.read_xref((CASES / "lvs" / xref).read_text())
    entries = lvs._log_entries(CASES / "lvs" / lvsdb) if lvsdb else []
    return lvs.verdict(says, x, entries, "tline_bend")


def test_lvs_log_verdict():
    assert lvs.log_verdict((CASES / "lvs" / "match.out").read_text()) is True
    # the deck exits 0 on a mismatch: the verdict line is what tells
    assert lvs.log_verdict((CASES / "lvs" / "nomatch.out").read_text()) is False
    assert lvs.log_verdict((CASES / "lvs" / "noverdict.out").read_text()) is None
    both = (CASES / "lvs" / "match.out").read_text() + (CASES / "lvs" / "nomatch.out").read_text()
    assert lvs.log_verdict(both) is None


def test_lvs_match_passes():
    match, mism = _lvs("match.out", "match_xref.out")
    assert match is True and mism == []


def test_lvs_mismatch_fails():
    match, mism = _lvs("nomatch.out", "length199_xref.out", "length199_lvsdb.txt")
    assert match is False
    text = "\n".join(mism)
    assert "RES_TOPMETAL2" in text and "L=199" in text and "missing in layout" in text
    assert "Net a is not matching any net from reference netlist" in text


def test_lvs_cut_line_fails():
    match, mism = _lvs("nomatch.out", "cut_xref.out")
    assert match is False and "nothing compared" in mism[0]


def test_lvs_log_match_but_xref_mismatch_fails():
    """Belt and braces: a log that says match does not pass over a cross-reference or a comparer error."""
    assert _lvs("match.out", "length199_xref.out")[0] is False
    assert _lvs("match.out", "match_xref.out", "length199_lvsdb.txt")[0] is False
    assert _lvs("match.out", "cut_xref.out")[0] is False


def test_lvs_log_mismatch_with_nothing_flagged_fails():
    match, mism = _lvs("nomatch.out", "match_xref.out")
    assert match is False and "no single item flagged" in mism[0]


def test_lvs_warning_alone_passes():
    entries = lvs._log_entries(CASES / "lvs" / "warning_lvsdb.txt")
    assert entries and entries[0].startswith("warning: ")
    assert _lvs("match.out", "match_xref.out", "warning_lvsdb.txt") == (True, [])


def test_lvs_xref_line_missing():
    assert lvs.read_xref("klayout printed something else\n") is None


# --------------------------------------------------------------------------------------------- layout estimate
FF = 1e-15


def _cmp(committed_ff: float, fresh_ff: float, net: str = "c2") -> list[str]:
    return estimate.compare({(net, "gnd"): committed_ff * FF}, {(net, "gnd"): fresh_ff * FF})


def test_estimate_tolerance_is_as_stated():
    assert (estimate.TOL_REL, estimate.TOL_ABS_FF) == (0.15, 0.5)
    head = estimate.path("stage").read_text()
    assert "15%" in head and "0.5 fF" in head


@pytest.mark.parametrize("fresh", [10.0, 20.0])
def test_estimate_relative_edge(fresh):
    """Above 3.33 fF the 15 % is the larger allowance: just inside passes, just outside fails, both sides."""
    tol = 0.15 * fresh
    assert tol > 0.5
    for d in (+1, -1):
        assert _cmp(fresh + d * (tol - 0.001), fresh) == []
        assert _cmp(fresh + d * (tol + 0.001), fresh), f"{fresh} fF {d * (tol + 0.001):+.3f} fF should fail"


@pytest.mark.parametrize("fresh", [0.0, 1.0, 3.0])
def test_estimate_absolute_edge(fresh):
    """Below 3.33 fF the 0.5 fF is the larger allowance: just inside passes, just outside fails, both sides."""
    for d in (+1, -1):
        c = fresh + d * 0.499
        if c >= 0:
            assert _cmp(c, fresh) == []
        c = fresh + d * 0.501
        if c >= 0:
            assert _cmp(c, fresh)


def test_estimate_fails_only_past_both_allowances():
    """15 % OR 0.5 fF, whichever is larger (lumnet/estimate.py): past one allowance alone still passes."""
    assert _cmp(2.4, 2.0) == []      # 0.4 fF = 20 %: past 15 %, inside 0.5 fF
    assert _cmp(11.0, 10.0) == []    # 1.0 fF = 10 %: past 0.5 fF, inside 15 %
    assert _cmp(11.6, 10.0)          # 1.6 fF = 16 %: past both


def test_estimate_relative_to_the_fresh_extraction():
    # 1.6 fF is 16 % of the extraction's 10 fF (fails) though 13.8 % of the committed 11.6 fF
    assert _cmp(11.6, 10.0)
    assert _cmp(10.0, 11.6) == []    # 1.6 fF is 13.8 % of the extraction's 11.6 fF


def test_estimate_net_on_one_side_only():
    assert estimate.compare({}, {("n1", "gnd"): 0.499 * FF}) == []
    assert estimate.compare({}, {("n1", "gnd"): 0.501 * FF})
    assert estimate.compare({("n1", "gnd"): 0.501 * FF}, {})


def test_estimate_the_allowance_itself_passes():
    """'more than 0.5 fF off' fails: exactly 0.5 fF passes (a net the committed estimate lacks: exact in floats)."""
    assert estimate.compare({("n1", "gnd"): estimate.TOL_ABS_FF * FF}, {}) == []
    assert estimate.compare({}, {("n1", "gnd"): estimate.TOL_ABS_FF * FF}) == []


def test_estimate_per_net_totals_coupling_counts_on_both_nets():
    fresh = {("c2", "m"): 2.0 * FF, ("c2", "gnd"): 1.0 * FF}
    # the same C on c2 split differently passes; m losing its coupling C (2 fF) fails on m only
    assert estimate.compare({("c2", "m"): 1.0 * FF, ("c2", "gnd"): 2.0 * FF, ("m", "gnd"): 1.0 * FF}, fresh) == []
    errs = estimate.compare({("c2", "gnd"): 3.0 * FF}, fresh)
    assert len(errs) == 1 and errs[0].startswith("net m:")


def test_estimate_committed_file_holds_against_itself():
    caps = estimate.read("stage")
    assert estimate.compare(caps, caps) == []
    worst = max(estimate.per_net(caps).items(), key=lambda x: x[1])
    bumped = dict(caps)
    key = next(k for k in caps if worst[0] in k and "gnd" in k)
    bumped[key] += (0.15 * worst[1] + 0.001 * FF)
    assert estimate.compare(bumped, caps)


# --------------------------------------------------------------------------------------------- Monte Carlo rows
STAGE = spec.load("stage")
RUNS = int(STAGE.mc["runs"])


def _mc(pdc_mw: list[float], s21_db: list[float]) -> dict[str, bool]:
    icc = [p / 2.0 / 1e3 for p in pdc_mw]             # supply current at 2.0 V
    res = benches.mc_result(RUNS, int(STAGE.mc["seed"]), icc, [1e-3 + 1e-6 * i for i in range(RUNS)], s21_db)
    return {f.row.id: f.ok for f in signoff.mc_figures(STAGE, res, "schematic")}


def test_mc_rows_are_the_sign_off_limits():
    assert (STAGE.row("mc_pdc_max").op, STAGE.row("mc_pdc_max").limit) == ("<=", 20.0)
    assert (STAGE.row("mc_s21_140_min").op, STAGE.row("mc_s21_140_min").limit) == (">=", 6.0)


def test_mc_pdc_worst_run():
    ok_s21 = [7.0] * RUNS
    assert _mc([15.0] * (RUNS - 1) + [19.99], ok_s21)["mc_pdc_max"]
    assert _mc([15.0] * (RUNS - 1) + [20.0], ok_s21)["mc_pdc_max"]         # the limit itself: <= passes
    # one run of 20 just past the limit fails the row (the mean, 15.3 mW, would pass: max, not mean)
    assert not _mc([15.0] * (RUNS - 1) + [20.01], ok_s21)["mc_pdc_max"]
    assert not _mc([20.01] + [15.0] * (RUNS - 1), ok_s21)["mc_pdc_max"]
    assert not _mc([15.0] * (RUNS - 1) + [NAN], ok_s21)["mc_pdc_max"]


def test_mc_s21_worst_run():
    ok_p = [15.0] * RUNS
    assert _mc(ok_p, [7.0] * (RUNS - 1) + [6.01])["mc_s21_140_min"]
    assert _mc(ok_p, [7.0] * (RUNS - 1) + [6.0])["mc_s21_140_min"]         # the limit itself: >= passes
    # one run just under 6 dB fails (the max, 7 dB, or the mean would pass: min, not max)
    assert not _mc(ok_p, [7.0] * (RUNS - 1) + [5.99])["mc_s21_140_min"]
    assert not _mc(ok_p, [5.99] + [7.0] * (RUNS - 1))["mc_s21_140_min"]
    assert not _mc(ok_p, [7.0] * (RUNS - 1) + [NAN])["mc_s21_140_min"]


def test_mc_rows_independent():
    assert _mc([20.01] * RUNS, [7.0] * RUNS) == {"mc_pdc_max": False, "mc_s21_140_min": True}
    assert _mc([15.0] * RUNS, [5.99] * RUNS) == {"mc_pdc_max": True, "mc_s21_140_min": False}


def test_mc_short_run_count_fails():
    """A Monte Carlo with fewer runs than the table's `runs` is no MC of the table: an error naming what is short."""
    with pytest.raises(benches.ngspice.SimError, match=rf"mc/deck\.sp: {RUNS - 1} of {RUNS} runs hold s21_140"):
        benches.mc_result(RUNS, 1, [7.5e-3] * RUNS, [1e-3] * RUNS, [7.0] * (RUNS - 1), source="mc/deck.sp")


# the LNA's MC rows (benches.mc_stage_result, signoff.mc_figures): planted single-item cases
LNA = spec.load("lna")
LNA_RUNS = int(LNA.mc["runs"])
LNA_STAGES = sorted(LNA.design["stages"])


def _lna_mc(runs: int = LNA_RUNS, nan: tuple[str, int] | None = None, short: str | None = None) -> dict:
    """Good runs (46 mW, S21 22 dB, NF 6.5 dB, each mirror within 1 % of its design current) with one figure NaN in
    one run, or one figure short of one run."""
    fig = {"icc": [0.023] * runs, "s21": [22.0] * runs, "nf": [6.5] * runs}
    fig |= {f"ic{k}": [float(LNA.design["ic_ma"][k]) * 1e-3 * (1 + 0.01 * (i % 3 - 1)) for i in range(runs)]
            for k in LNA_STAGES}
    if nan:
        fig[nan[0]][nan[1]] = NAN
    if short:
        fig[short] = fig[short][:-1]
    res = benches.mc_stage_result(runs, int(LNA.mc["seed"]), fig["icc"], {k: fig[f"ic{k}"] for k in LNA_STAGES},
                                  fig["s21"], fig["nf"], source="mc/deck.sp")
    return {f.row.id: f.ok for f in signoff.mc_figures(LNA, res, "schematic")}


LNA_NAN_FAILS = {"icc": {"mc_pdc_max", "mc_pdc_3sigma"}, "s21": {"mc_s21_140_min"}, "nf": {"mc_nf_140_max"},
                 **{f"ic{k}": {f"mc_ic{k}_sigma"} for k in LNA_STAGES}}


def test_lna_mc_rows_good_runs_pass():
    assert LNA_RUNS == 20 and set(_lna_mc()) == {r.id for r in LNA.mc_rows}
    assert all(_lna_mc().values())


@pytest.mark.parametrize("figure", sorted(LNA_NAN_FAILS))
@pytest.mark.parametrize("run", [0, 7, LNA_RUNS - 1])
def test_lna_mc_one_nan_run_fails_its_rows_alone(figure, run):
    """19 good runs and one whose figure is NaN (first, middle or last): the rows that figure enters fail, the
    others pass."""
    got = _lna_mc(nan=(figure, run))
    assert {rid for rid, ok in got.items() if not ok} == LNA_NAN_FAILS[figure]


@pytest.mark.parametrize("figure", sorted(LNA_NAN_FAILS))
def test_lna_mc_19_runs_of_20_fail(figure):
    """One figure with 19 runs of the table's 20: the MC fails, naming the deck, the count and the figure."""
    name = {"icc": "supply_current", "s21": "s21_140", "nf": "nf_140"}.get(figure, f"stage {figure[2:]} mirror current")
    with pytest.raises(benches.ngspice.SimError, match=rf"mc/deck\.sp: {LNA_RUNS - 1} of {LNA_RUNS} runs hold {name}"):
        _lna_mc(short=figure)


# --------------------------------------------------------------------------------------------- unmet list
def _ut():
    a = spec.Row("x", "a", "a", "dB", ">=", 6.0, "brief")
    b = spec.Row("x", "b", "b", "mW", "<=", 20.0, "brief")
    s = spec.Row("x", "s", "s", "%", ">=", 30.0, "brief", binding=False)
    return spec.Table("x", ["typ", "hbt_wcs"], ["schematic"], [a, b, s]), a, b, s


def _figs(a_vals, b_vals, s_val=None):
    t, a, b, s = _ut()
    out = [spec.Figure(a, c, "schematic", v) for c, v in zip(t.corners, a_vals)]
    out += [spec.Figure(b, c, "schematic", v) for c, v in zip(t.corners, b_vals)]
    if s_val is not None:
        out.append(spec.Figure(s, "typ", "schematic", s_val))
    return t, out


def test_unmet_met_and_not_listed_passes():
    t, f = _figs([6.0, 6.01], [20.0, 19.99])
    assert spec.unmet_errors(f, [t], {}) == []


def test_unmet_missed_and_listed_passes():
    t, f = _figs([6.0, 5.99], [20.0, 19.99])            # a misses at one corner only, just
    assert spec.unmet_errors(f, [t], {"x:a": "why"}) == []


def test_unmet_missed_not_listed_fails():
    t, f = _figs([6.0, 5.99], [20.0, 19.99])
    errs = spec.unmet_errors(f, [t], {})
    assert len(errs) == 1 and errs[0].startswith("x:a@schematic:") and "not on" in errs[0]
    t, f = _figs([6.0, 6.0], [20.01, 19.99])
    assert [e.split(":")[1] for e in spec.unmet_errors(f, [t], {})] == ["b@schematic"]


def test_unmet_listed_but_met_fails():
    t, f = _figs([6.0, 6.01], [20.0, 19.99])
    errs = spec.unmet_errors(f, [t], {"x:b": "why"})
    assert len(errs) == 1 and errs[0].startswith("x:b:") and "now met" in errs[0]


def test_unmet_unknown_key_fails():
    t, f = _figs([6.0, 6.01], [20.0, 19.99])
    errs = spec.unmet_errors(f, [t], {"x:nokit_row": "why"})
    assert len(errs) == 1 and "no such row" in errs[0]


def test_unmet_not_measured_is_missed():
    t, f = _figs([6.0, 6.01], [])
    assert [e.split(":")[1] for e in spec.unmet_errors(f, [t], {})] == ["b@schematic"]
    t, f = _figs([6.0, NAN], [20.0, 19.99])                 # a NaN figure is a miss too
    assert [e.split(":")[1] for e in spec.unmet_errors(f, [t], {})] == ["a@schematic"]


def _two_views():
    t, a, b, s = _ut()
    t = spec.Table("x", ["typ"], ["schematic", "extracted"], [a, b, s], measured_views=["schematic"])
    return t, a, b


def test_unmet_per_view_listed_view_passes_and_other_view_fails():
    """A row listed for one view: a miss on that view is fine, a miss on another view is not, and a listed view
    that is met is an error of its own."""
    t, a, b = _two_views()
    f = [spec.Figure(a, "typ", "schematic", 6.0), spec.Figure(b, "typ", "schematic", 20.0)]     # extracted: not run
    listed = {"x:a@extracted": "no layout", "x:b@extracted": "no layout"}
    assert spec.unmet_errors(f, [t], listed) == []
    f2 = [spec.Figure(a, "typ", "schematic", 5.99), spec.Figure(b, "typ", "schematic", 20.0)]   # just past, schematic
    assert spec.unmet_errors(f2, [t], listed) == [f"x:a@schematic: binding row missed and not on {spec.UNMET.name}"]
    f3 = f + [spec.Figure(a, "typ", "extracted", 6.0), spec.Figure(b, "typ", "extracted", 20.0)]   # now met
    assert sorted(e.split(":")[1] for e in spec.unmet_errors(f3, [t], listed)) == ["a@extracted", "b@extracted"]
    assert "no such row" in spec.unmet_errors(f, [t], {**listed, "x:a@nokit_view": "why"})[0]


def test_unmet_keys_of_other_tables_are_theirs():
    t, f = _figs([6.0, 6.01], [20.0, 19.99])
    assert spec.unmet_errors(f, [t], {"y:a@schematic": "another block's row"}) == []


def test_unmet_stretch_row_gates_nothing():
    t, f = _figs([6.0, 6.01], [20.0, 19.99], s_val=1.0)
    assert spec.unmet_errors(f, [t], {}) == []


def test_committed_unmet_list_against_real_tables():
    """The committed list: each key a binding row of spec/ on one of its table's views; as it stands the LNA's
    extracted view (no LNA layout yet) is missed on every binding row, and nothing of the stage is listed."""
    rows = {r.key: r for r in ALL_ROWS}
    listed = spec.unmet()
    views = {t.name: t.views for t in TABLES}
    for k in listed:
        row, _, view = k.partition("@")
        assert row in rows and rows[row].binding and view in views[row.split(":")[0]], k
    # met-everything figures for the stage alone: nothing of the stage is missed, nothing of it listed
    figs = [spec.Figure(r, c, v, r.limit) for r in STAGE.rows for c in STAGE.corners for v in STAGE.views]
    figs += [spec.Figure(r, "mc", v, r.limit) for r in STAGE.mc_rows for v in STAGE.views]
    assert spec.missed(figs, [STAGE]) == set()
    assert spec.unmet_errors(figs, [STAGE], listed) == []
    # one stage figure just past its limit, not listed: the sign-off must fail
    r = STAGE.row("pdc")
    bad = figs + [spec.Figure(r, "hbt_bcs", "extracted", r.limit + _eps(r.limit))]
    assert spec.unmet_errors(bad, [STAGE], listed) == [
        f"stage:pdc@extracted: binding row missed and not on {spec.UNMET.name}"]
    # the LNA met on its measured views: exactly its extracted rows are missed, and the list holds each of them
    lna = next(t for t in TABLES if t.name == "lna")
    lf = [spec.Figure(r, c, v, r.limit) for r in lna.rows for c in lna.corners for v in lna.measured_views]
    lf += [spec.Figure(r, "mc", v, r.limit) for r in lna.mc_rows for v in lna.measured_views]
    assert spec.missed(lf, [lna]) == {k for k in listed if k.startswith("lna:") and k.endswith("@extracted")}


# --------------------------------------------------------------------------------------------- the exit status
def _rep(**kw) -> signoff.Report:
    rep = signoff.Report("stage", drc={"errors": 0, "rules_checked": 862}, lvs={"match": True},
                         estimate={"committed": "layout_estimate.toml", "fresh": "fresh.toml", "errors": []},
                         linerules={"clean": True, "errors": {}, "messages": [], "summary": "line rules clean"},
                         faults=[{"fault": "nx_half", "check": "spec", "caught": True, "detail": "s21_140 missed"},
                                 {"fault": "tm2_space", "check": "drc", "caught": True, "detail": "TM2.b: 1"}])
    for k, v in kw.items():
        setattr(rep, k, v)
    return rep


def test_signoff_verdict_passes_when_every_gate_passes():
    assert signoff.verdict(_rep(), []) == []


def test_schematic_level_verdict_needs_no_layout_but_its_faults_and_estimate():
    """A block signed off at schematic level (the LNA before its layout): no DRC or LVS to hold, but its planted
    faults and its layout estimate (a prediction) are."""
    rep = _rep(level="schematic", drc={}, lvs={})
    assert signoff.verdict(rep, []) == []
    assert "planted fault" in " ".join(signoff.verdict(_rep(level="schematic", drc={}, lvs={}, faults=[
        {"fault": "cs_half_mn3", "check": "spec", "caught": False, "detail": "met"}]), []))
    assert "layout estimate" in " ".join(signoff.verdict(_rep(level="schematic", drc={}, lvs={}, estimate={}), []))


@pytest.mark.parametrize("rep, errs, why", [
    (_rep(), ["stage:pdc@annotated: binding row missed and not on unmet.toml"], "stage:pdc"),
    (_rep(faults=[]), [], "planted faults: none ran"),
    (_rep(drc={"errors": 1, "rules_checked": 862}), [], "DRC: 1 errors"),
    (_rep(drc={"errors": 0, "rules_checked": drc.FULL_DECK_RULES}), [], "rules checked"),
    (_rep(drc={}), [], "DRC"),
    (_rep(lvs={"match": False}), [], "LVS"),
    (_rep(lvs={}), [], "LVS"),
    (_rep(faults=[{"fault": "short", "check": "lvs", "caught": False, "detail": "LVS match"}]), [],
     "planted fault short"),
    (_rep(estimate={"committed": "c", "fresh": "f", "errors": ["net c2: estimate 4.00 fF, extraction 5.00 fF"]}), [],
     "layout estimate: net c2"),
    (_rep(estimate={}), [], "no fresh extraction"),
    (_rep(linerules={"clean": False, "errors": {"LN.walls": 1}, "messages": ["LN.walls: line Tl1 ..."],
                     "summary": "line rule violations: LN.walls: 1"}), [], "line rules: line rule violations: LN.walls"),
    (_rep(linerules={}), [], "line rules: not run"),
])
def test_signoff_verdict_fails_on_each_gate(rep, errs, why):
    bad = signoff.verdict(rep, errs)
    assert bad and why in " ".join(bad)


def test_main_exit_status_is_the_verdict(monkeypatch, capsys):
    """python -m lumnet signoff exits 1 on any failed gate and 0 when all pass (the flow itself replaced)."""
    from lumnet import __main__ as cli
    from lumnet import datasheet, layout

    mc = {"runs": RUNS, "seed": STAGE.mc["seed"], "ic_mean_ma": 1.0, "ic_sigma_ma": 0.1, "mc_pdc_max": 15.0,
          "mc_s21_140_min": 7.0}
    figs = [spec.Figure(r, c, v, r.limit) for r in STAGE.rows for c in STAGE.corners for v in STAGE.views]
    figs += [spec.Figure(r, "mc", v, r.limit) for r in STAGE.mc_rows for v in STAGE.views]
    state = {}

    def fake_run(block, mp=1):
        rep = _rep(**state)
        rep.figures, rep.mc, rep.layout = list(figs), {"schematic": mc}, {"gds": "none.gds"}
        return rep
    monkeypatch.setattr(signoff, "run", fake_run)
    monkeypatch.setattr(layout, "render_png", lambda *a, **k: None)
    monkeypatch.setattr(datasheet, "write", lambda *a, **k: Path("datasheet.md"))
    assert cli._signoff("stage", 1) == 0
    state["drc"] = {"errors": 1, "rules_checked": 862}
    assert cli._signoff("stage", 1) == 1
    state.clear()
    state["lvs"] = {"match": False}
    assert cli._signoff("stage", 1) == 1
    capsys.readouterr()


# ------------------------------------------------------------------ gated views (issue 8: three views, two gate)
def test_ungated_view_is_printed_not_gated(tmp_path, monkeypatch):
    """The stage measures schematic, annotated and extracted and gates the last two: a miss on the schematic view
    is no unmet-list error, the same miss on the annotated view is one; listing the schematic view is an unknown
    key; a gated view that is not a view of the table is refused naming the file."""
    assert STAGE.views == ["schematic", "annotated", "extracted"]
    assert STAGE.gated_views == ["annotated", "extracted"]
    figs = [spec.Figure(r, c, v, r.limit) for r in STAGE.rows for c in STAGE.corners for v in STAGE.views]
    figs += [spec.Figure(r, "mc", v, r.limit) for r in STAGE.mc_rows for v in STAGE.views]
    r = STAGE.row("s21_140")
    below = r.limit - _eps(r.limit)
    sch_miss = figs + [spec.Figure(r, "hbt_wcs", "schematic", below)]
    assert spec.unmet_errors(sch_miss, [STAGE], {}) == []
    ann_miss = figs + [spec.Figure(r, "hbt_wcs", "annotated", below)]
    assert spec.unmet_errors(ann_miss, [STAGE], {}) == ["stage:s21_140@annotated: binding row missed and not on unmet.toml"]
    assert spec.unmet_errors(figs, [STAGE], {"stage:s21_140@schematic": "w"}) == [
        "stage:s21_140@schematic: on unmet.toml but no such row in spec/"]
    text = (ROOT / "spec" / "stage.toml").read_text().replace('gated_views = ["annotated", "extracted"]',
                                                              'gated_views = ["annotated", "nokit_view"]')
    (tmp_path / "stage.toml").write_text(text)
    monkeypatch.setattr(spec, "SPEC", tmp_path)
    with pytest.raises(spec.SpecError, match=r"stage.toml: gated_views \['nokit_view'\] are not among views"):
        spec.load("stage")


def test_views_side_by_side_print_each_step():
    """signoff.format_views: typ and the worst corner per view, then annotated - schematic and extracted - annotated
    at typ and the largest over the corners, for figures built by hand; the ungated view marked with *."""
    r = STAGE.row("s21_140")
    val = {"schematic": {"typ": 5.0, "hbt_wcs": 4.0}, "annotated": {"typ": 8.0, "hbt_wcs": 6.5},
           "extracted": {"typ": 7.9, "hbt_wcs": 6.0}}
    figs = [spec.Figure(r, c, v, x) for v, d in val.items() for c, x in d.items()]
    text = signoff.format_views(figs, STAGE)
    head = text.splitlines()[1]
    assert "schematic*" in head and "annotated*" not in head and "extracted*" not in head
    line = next(ln for ln in text.splitlines() if ln.startswith("s21_140"))
    nums = [float(x) for x in re.findall(r"[-+]?\d+\.\d+", line)]
    # per view typ / worst; then ann-sch typ (+3.0) / max (+3.0 at typ, +2.5 at hbt_wcs); ext-ann typ -0.1 / max -0.5
    assert nums == [5.0, 4.0, 8.0, 6.5, 7.9, 6.0, 3.0, 3.0, -0.1, -0.5], line
    assert "hbt_wcs" in line
