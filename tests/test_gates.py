"""Every gate of the sign-off, just inside its limit (passes) and just past it (fails), on each side and of each
kind: a spec row of each sense, the DRC count, the LVS verdict, the layout-estimate tolerance, the Monte Carlo rows,
the unmet list, and the sign-off's exit status that gathers them (lumnet.signoff.verdict). No kit needed: each
gate is the function the sign-off itself calls, fed with values or with the committed inputs in tests/cases/."""
from __future__ import annotations

import json

import math
import re
from pathlib import Path

import pytest

from lumnet import ROOT, benches, drc, estimate, lvs, signoff, spec, unmet

CASES = ROOT / "tests" / "cases"
NAN = float("nan")
TABLES = spec.tables()
ALL_ROWS = [r for t in TABLES for r in t.rows + t.mc_rows]


def _eps(limit: float) -> float:
    """'Just' past or inside a limit: a millionth of it (of 1 for small limits)."""
    return 1e-6 * max(1.0, abs(limit))


# --------------------------------------------------------------------------------------------- spec rows
def _row(op: str, limit: float) -> spec.Row:
    return spec.Row("x", "r", "r", "dB", op, limit, "ours: a test row")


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
    (tmp_path / "bad.toml").write_text('[[row]]\nid = "x"\nwhat = "x"\nunit = "dB"\nop = "=="\nlimit = 1\nsource = "b"\n')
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


# a match is what the comparer says for every item, never the absence of a complaint (issue 13: "skipped" items
# were counted as matched, and pins with one side only said 'match')
def _xref_with(kind: str, status: str, side: str = "both") -> dict:
    """match_xref.out (tline_bend, every pair matched) with its first `kind` item (nets, devices, pins, circuits)
    given `status`; side 'layout' / 'schematic' keeps that side only."""
    x = lvs.read_xref((CASES / "lvs" / "match_xref.out").read_text())
    c = x["circuits"][0]
    if kind == "circuits":
        c["status"] = status
        return x
    item = c[kind][0]
    item[2] = status
    if side == "layout":
        item[1] = None
    elif side == "schematic":
        item[0] = None
    return x


@pytest.mark.parametrize("kind", ["nets", "devices", "pins"])
@pytest.mark.parametrize("status, says", [("skipped", "skipped by the comparer"),
                                          ("undecided", "undecided"),
                                          ("status 7", "unknown status 'status 7'"),
                                          ("nomatch", None)])
def test_lvs_item_not_a_match_fails(kind, status, says):
    """One item of the cross-reference that is not a match, every other item matched and the log saying match."""
    match, mism = lvs.verdict(True, _xref_with(kind, status), [], "tline_bend")
    assert match is False and len(mism) == 1, mism
    item = {"nets": "net a / A", "devices": "device $1/1", "pins": "pin a / A"}[kind]
    assert item in mism[0], mism
    assert says is None or says in mism[0], mism


def test_lvs_ambiguous_net_fails():
    match, mism = lvs.verdict(True, _xref_with("nets", "warning"), [], "tline_bend")
    assert match is False and mism == ["tline_bend: net a / A: ambiguous (matched with a warning)"]


@pytest.mark.parametrize("kind, name", [("nets", "net"), ("pins", "pin"), ("devices", "device")])
@pytest.mark.parametrize("side", ["layout", "schematic"])
def test_lvs_one_sided_item_fails_whatever_its_status(kind, name, side):
    """A pin with one side only came out of KLayout with the status 'match' (length199_xref.out): unmatched."""
    match, mism = lvs.verdict(True, _xref_with(kind, "match", side), [], "tline_bend")
    assert match is False
    if kind == "devices":
        assert any(("extra in layout" if side == "layout" else "missing in layout") in m for m in mism), mism
    else:
        assert any(f"{name} " in m and f"unmatched ({side} only)" in m for m in mism), mism


def test_lvs_skipped_subcircuit_and_circuit_fail():
    x = _xref_with("circuits", "match")
    x["circuits"][0]["subcircuits"] = [["x1", "X1", "skipped"]]
    assert lvs.verdict(True, x, [], "tline_bend") == (
        False, ["tline_bend: subcircuit x1 / X1: skipped by the comparer (not compared)"])
    match, mism = lvs.verdict(True, _xref_with("circuits", "skipped"), [], "tline_bend")
    assert match is False
    assert mism == ["circuit tline_bend: skipped by the comparer (not compared), with no single item flagged"]


def test_lvs_nothing_compared_fails():
    """A top circuit with no device pair, and a cross-reference with no circuit for the top cell."""
    x = _xref_with("circuits", "match")
    x["circuits"][0]["devices"] = []
    match, mism = lvs.verdict(True, x, [], "tline_bend")
    assert match is False and mism == ["layout cell tline_bend: nothing compared - no device pair in the top circuit"]
    x = _xref_with("circuits", "match")
    x["circuits"][0]["layout"] = x["circuits"][0]["schematic"] = "other"
    match, mism = lvs.verdict(True, x, [], "tline_bend")
    assert match is False and "no circuit pair for the top cell" in mism[0]


def test_lvs_pin_pairs_by_name():
    """The comparer paired the layout's pin a with the schematic's B (nets swapped to follow two swapped ports):
    the message names both pins, spelled as the .subckt line spells them."""
    x = _xref_with("circuits", "match")
    x["circuits"][0]["pins"] = [["a", "B", "match"], ["b", "A", "match"]]
    match, mism = lvs.verdict(True, x, [], "tline_bend", sch_ports=["a", "b", "gnd"])
    assert match is False
    assert mism == ["tline_bend: pin a (layout) pairs with b (schematic)",
                    "tline_bend: pin b (layout) pairs with a (schematic)"]
    # the same names in another case are the same pin, as KLayout compares them
    x["circuits"][0]["pins"] = [["A", "a", "match"], ["b", "B", "match"]]
    assert lvs.verdict(True, x, [], "tline_bend") == (True, [])


def test_lvs_port_order():
    sym = ["in", "out", "vcc", "vbo", "gnd"]
    assert lvs.port_order_messages("stage", sym, "s.spice:2", sym, "the symbol") == []
    assert lvs.port_order_messages("stage", ["IN", "out", "vcc", "vbo", "gnd"], "s.spice:2", sym, "the symbol") == []
    swapped = ["out", "in", "vcc", "vbo", "gnd"]
    assert lvs.port_order_messages("stage", swapped, "s.spice:2", sym, "the symbol") == [
        "stage: pin in (layout) pairs with out (schematic): port 1 of the .subckt line (s.spice:2) is out, where "
        "the symbol has in",
        "stage: pin out (layout) pairs with in (schematic): port 2 of the .subckt line (s.spice:2) is in, where "
        "the symbol has out"]
    extra = lvs.port_order_messages("stage", sym + ["x"], "s.spice:2", sym, "the symbol")
    assert extra == ["stage: port 6 of the .subckt line (s.spice:2) is x, where the symbol has no pin (it has 5)"]
    short = lvs.port_order_messages("stage", sym[:4], "s.spice:2", sym, "the symbol")
    assert short == ["stage: pin gnd of the symbol (place 5) is not on the .subckt line (s.spice:2: 4 ports)"]
    # the order of the port list matters even when the body is unchanged (KLayout never sees it): verdict fails
    match, mism = lvs.verdict(True, _xref_with("circuits", "match"), [], "tline_bend",
                              port_order=lvs.port_order_messages("tline_bend", ["b", "a", "gnd"], "t:1",
                                                                 ["a", "b", "gnd"], "the symbol"))
    assert match is False and mism[0].startswith("tline_bend: pin a (layout) pairs with b (schematic): port 1")


def test_lvs_subckt_ports():
    text = "* x\n.subckt stage in out\n+ vcc vbo gnd w=1u\nR1 in out 1k\n.ends\n"
    assert lvs.subckt_ports(text, "stage", "s.spice") == (["in", "out", "vcc", "vbo", "gnd"], 2)
    assert lvs.subckt_ports(".SUBCKT Stage a b params: w=1\n.ends\n", "stage") == (["a", "b"], 1)
    with pytest.raises(lvs.LvsError, match=r"s\.spice: no '\.subckt stage'"):
        lvs.subckt_ports(".subckt other a b\n.ends\n", "stage", "s.spice")


def test_lvs_symbol_ports(tmp_path):
    assert lvs.symbol_ports(ROOT / "circuits" / "stage" / "stage.sym") == ["in", "out", "vcc", "vbo", "gnd"]
    # sim_pinnumber, not the file's order (circuits/bias/bias.sym writes vcas before vb)
    assert lvs.symbol_ports(ROOT / "circuits" / "bias" / "bias.sym") == ["vcc", "vb", "vcas", "es", "gnd"]
    assert lvs.block_ports("stage")[0] == ["in", "out", "vcc", "vbo", "gnd"]
    order, why = lvs.block_ports("tline_bend")
    assert order is None and "tline_bend: it is no block of circuits/" in why
    with pytest.raises(lvs.LvsError, match="none.sym: the block's symbol is missing"):
        lvs.symbol_ports(tmp_path / "none.sym")
    (tmp_path / "nopin.sym").write_text("v {xschem version=3.4.5}\nK {type=subcircuit}\n")
    with pytest.raises(lvs.LvsError, match="nopin.sym: no pin"):
        lvs.symbol_ports(tmp_path / "nopin.sym")
    (tmp_path / "half.sym").write_text("B 5 0 0 1 1 {name=a dir=inout sim_pinnumber=1}\nB 5 0 0 1 1 {name=b}\n")
    with pytest.raises(lvs.LvsError, match="half.sym: some pins have sim_pinnumber and some not"):
        lvs.symbol_ports(tmp_path / "half.sym")
    (tmp_path / "twice.sym").write_text("B 5 0 0 1 1 {name=a sim_pinnumber=1}\nB 5 0 0 1 1 {name=b sim_pinnumber=1}\n")
    with pytest.raises(lvs.LvsError, match="twice.sym: a sim_pinnumber given twice"):
        lvs.symbol_ports(tmp_path / "twice.sym")


def test_lvs_xref_line_missing_or_garbled():
    with pytest.raises(lvs.LvsError, match="x.lvsdb: no LUMNET_XREF line"):
        lvs.read_xref("klayout printed something else\n", "x.lvsdb")
    line = (CASES / "lvs" / "match_xref.out").read_text().strip()
    with pytest.raises(lvs.LvsError, match="x.lvsdb: the LUMNET_XREF line does not parse"):
        lvs.read_xref(line[:-40] + "\n", "x.lvsdb")
    with pytest.raises(lvs.LvsError, match="x.lvsdb: 2 LUMNET_XREF line"):
        lvs.read_xref(line + "\n" + line + "\n", "x.lvsdb")
    with pytest.raises(lvs.LvsError, match="x.lvsdb: circuit tline_bend: an item of pins is not"):
        lvs.read_xref(line.replace('"pins": [["a", "A", "match"]', '"pins": [["a", "A"]'), "x.lvsdb")
    with pytest.raises(lvs.LvsError, match="x.lvsdb: the .lvsdb holds no cross-reference section"):
        lvs.read_xref("LUMNET_NO_XREF\n", "x.lvsdb")


def _run_folder(tmp_path: Path, out: str = "match.out") -> tuple[Path, Path, Path]:
    """A run folder as lvs.run leaves it, from the committed cases: (.lvsdb, output, schematic netlist)."""
    d = tmp_path / "lvs"
    d.mkdir(parents=True)
    lvsdb, log = d / "tline_bend.lvsdb", d / "lumnet_lvs.out"
    lvsdb.write_text("#%lvsdb-klayout\n")
    (d / "tline_bend_extracted.cir").write_text(".subckt tline_bend a b gnd\n.ends\n")
    log.write_text((CASES / "lvs" / out).read_text())
    return lvsdb, log, CASES / "tline_bend.spice"


def test_lvs_parse_missing_or_garbled_input(tmp_path):
    """Each fails naming the file and what is missing, before any reading of the .lvsdb (no kit needed)."""
    lvsdb, log, sch = _run_folder(tmp_path)
    lvsdb.unlink()
    with pytest.raises(lvs.LvsError, match=re.escape(f"{lvsdb}: the LVS report (.lvsdb) is missing")):
        lvs.parse(lvsdb, log, "tline_bend", sch)
    lvsdb.write_text("")
    with pytest.raises(lvs.LvsError, match=re.escape(f"{lvsdb}: the LVS report (.lvsdb) is empty")):
        lvs.parse(lvsdb, log, "tline_bend", sch)
    lvsdb.write_text("#%lvsdb-klayout\n")
    log.write_text((CASES / "lvs" / "noverdict.out").read_text())
    with pytest.raises(lvs.LvsError, match=re.escape(f"{log}: no verdict")):
        lvs.parse(lvsdb, log, "tline_bend", sch)
    log.write_text((CASES / "lvs" / "match.out").read_text().replace("LUMNET: res_topmetal2", "res_topmetal2"))
    with pytest.raises(lvs.LvsError, match=re.escape(f"{log}: signoff/lumnet.lvs did not say its res_topmetal2")):
        lvs.parse(lvsdb, log, "tline_bend", sch)
    log.unlink()
    with pytest.raises(lvs.LvsError, match=re.escape(f"{log}: the LVS output is missing")):
        lvs.parse(lvsdb, log, "tline_bend", sch)


def test_lvs_parse_missing_extracted_or_subckt(tmp_path):
    lvsdb, log, sch = _run_folder(tmp_path)
    (lvsdb.parent / "tline_bend_extracted.cir").unlink()
    with pytest.raises(lvs.LvsError, match="tline_bend_extracted.cir: the extracted netlist is missing"):
        lvs.parse(lvsdb, log, "tline_bend", sch)
    lvsdb, log, _ = _run_folder(tmp_path / "b")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b gnd\n.ends\n")
    with pytest.raises(lvs.LvsError, match=re.escape(f"{other}: no '.subckt tline_bend'")):
        lvs.parse(lvsdb, log, "tline_bend", other)


def test_lvs_summary_names_the_report_and_what_was_not_held():
    r = lvs.LvsResult(gds=Path("x.gds"), cell="c", schematic=Path("x.spice"), run_dir=Path("."), match=False,
                      mismatches=["c: net a / A: skipped by the comparer (not compared)"], extracted=Path("x.cir"),
                      lvsdb=Path("run/x.lvsdb"), log=Path("x.log"), notes=["port order of c: why"])
    assert r.summary() == ("LVS NO MATCH: c: net a / A: skipped by the comparer (not compared) "
                           "[run/x.lvsdb; not held: port order of c: why]")
    r.match, r.mismatches = True, []
    assert r.summary() == "LVS match (0.0 s; not held: port order of c: why)"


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
    a = spec.Row("x", "a", "a", "dB", ">=", 6.0, "ours: a")
    b = spec.Row("x", "b", "b", "mW", "<=", 20.0, "ours: b")
    s = spec.Row("x", "s", "s", "%", ">=", 30.0, "ours: s", binding=False)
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
    listed = unmet.load().figure_keys()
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
EMPTY = unmet.UnmetList([], [], [], spec.UNMET)     # an unmet list that holds nothing


def _rep(**kw) -> signoff.Report:
    rep = signoff.Report("stage", drc={"errors": 0, "rules_checked": 862}, lvs={"match": True},
                         estimate={"committed": "layout_estimate.toml", "fresh": "fresh.toml", "errors": []},
                         linerules={"clean": True, "errors": {}, "messages": [], "summary": "line rules clean",
                                    "lines": ["Te", "Tl1"], "findings": []},
                         faults=[{"fault": "nx_half", "check": "spec", "caught": True, "detail": "s21_140 missed"},
                                 {"fault": "tm2_space", "check": "drc", "caught": True, "detail": "TM2.b: 1"}])
    for k, v in kw.items():
        setattr(rep, k, v)
    return rep


def test_signoff_verdict_passes_when_every_gate_passes():
    assert signoff.verdict(_rep(), [], EMPTY) == []


def test_schematic_level_verdict_needs_no_layout_but_its_faults_and_estimate():
    """A block signed off at schematic level (the LNA before its layout): no DRC or LVS to hold, but its planted
    faults and its layout estimate (a prediction) are."""
    rep = _rep(level="schematic", drc={}, lvs={})
    assert signoff.verdict(rep, [], EMPTY) == []
    assert "planted fault" in " ".join(signoff.verdict(_rep(level="schematic", drc={}, lvs={}, faults=[
        {"fault": "cs_half_mn3", "check": "spec", "caught": False, "detail": "met"}]), [], EMPTY))
    assert "layout estimate" in " ".join(signoff.verdict(_rep(level="schematic", drc={}, lvs={}, estimate={}), [],
                                                         EMPTY))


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
                     "summary": "line rule violations: LN.walls: 1", "lines": ["Tl1"],
                     "findings": ["LN.walls: line Tl1 ..."]}), [],
     "line rules: rules: LN.walls on line Tl1: a finding not on unmet.toml"),
    (_rep(linerules={"clean": False, "errors": {"LN.walls": 1}, "messages": ["LN.walls: line Tl1 ..."],
                     "summary": "line rule violations: LN.walls: 1", "lines": ["Tl1"]}), [],
     "line rules: not clean and no finding recorded"),
    (_rep(linerules={}), [], "line rules: no line checked (not run)"),
    (_rep(linerules={"clean": False, "lines": [], "summary": "line rules: no line checked"}), [], "no line checked"),
])
def test_signoff_verdict_fails_on_each_gate(rep, errs, why):
    bad = signoff.verdict(rep, errs, EMPTY)
    assert bad and why in " ".join(bad)


def _listed(findings=(), faults=()):
    """An unmet list holding these findings, each (rule, line, messages)."""
    return unmet.UnmetList([], [], [unmet.FaultLine("stage", n, "rules", "w") for n in faults], spec.UNMET,
                           [unmet.FindingLine("stage", "rules", r, ln, "w", tuple(ms)) for r, ln, ms in findings])


def _lr(*messages):
    return {"clean": not messages, "lines": ["Tl1", "Tser", "Tl2"], "summary": "s", "findings": list(messages)}


# the clean layout's own messages, as the line rules word them (two on Tser, one on Tl2)
W_TSER = ("LN.walls: line Tser left wall: no Via3 at the wall's place over the 4.50 um checked, centred at "
          "(95.55, 46.45) um (0 Via3 there on this wall)")
X_TSER = ("LN.xsection: line Tser: left ground strip not TopMetal2 over 7.00 um at (88.59, 44.20)-(97.65, 51.20) um: "
          "gap 17.100 um there (ground starts 9.100 um late)")
X_TL2 = ("LN.xsection: line Tl2: left ground strip not TopMetal2 over 6.00 um at (188.35, 95.47)-(190.31, 101.47) um: "
         "no ground strip there")
# case c-1's new finding: on Tl2, whose LN.xsection already stands on the list for its ends
X_TL2_NEW = ("LN.xsection: line Tl2: TopMetal2 in the right gap over 60.00 um at (202.35, 115.97)-(205.31, 175.97) um: "
             "gap 5.000 um, wanted s = 8 um +- 0.04 (W = 6 um)")
LISTED = _listed([("LN.walls", "Tser", [W_TSER]), ("LN.xsection", "Tser", [X_TSER]), ("LN.xsection", "Tl2", [X_TL2])])


def test_verdict_line_rule_findings_against_the_list():
    """The clean layout's line-rule messages pass only when listed word for word. Fails: a new message on a line
    and rule that already stand on the list (case c-1); a listed message with one number changed (the finding
    moved or grew); a message given twice where it is listed once; one listed message gone (of three); a message
    of a line with nothing listed. Each error names the rule, the line and the message."""
    assert signoff.verdict(_rep(linerules=_lr(W_TSER, X_TSER, X_TL2)), [], LISTED) == []
    assert signoff.verdict(_rep(linerules=_lr(X_TL2, X_TSER, W_TSER)), [], LISTED) == []        # any order
    bad = signoff.verdict(_rep(linerules=_lr(W_TSER, X_TSER, X_TL2, X_TL2_NEW)), [], LISTED)
    assert bad == [f"line rules: rules: LN.xsection on line Tl2: a finding not on unmet.toml (the clean layout's "
                   f"findings stand there message by message): {X_TL2_NEW}"]
    grown = W_TSER.replace("4.50 um checked", "4.51 um checked")
    bad = signoff.verdict(_rep(linerules=_lr(grown, X_TSER, X_TL2)), [], LISTED)
    assert len(bad) == 2 and grown in bad[0] and "a finding not on" in bad[0], bad
    assert "LN.walls on line Tser: listed on unmet.toml but no longer found" in bad[1] and W_TSER in bad[1], bad
    bad = signoff.verdict(_rep(linerules=_lr(W_TSER, X_TSER, X_TL2, X_TL2)), [], LISTED)
    assert len(bad) == 1 and "LN.xsection on line Tl2: a finding not on" in bad[0], bad
    bad = signoff.verdict(_rep(linerules=_lr(W_TSER, X_TL2)), [], LISTED)
    assert bad == [f"line rules: rules: LN.xsection on line Tser: listed on unmet.toml but no longer found (take it "
                   f"off the list): {X_TSER}"]
    other = W_TSER.replace("line Tser", "line Tl1")
    bad = signoff.verdict(_rep(linerules=_lr(W_TSER, X_TSER, X_TL2, other)), [], LISTED)
    assert len(bad) == 1 and bad[0].startswith("line rules: rules: LN.walls on line Tl1: a finding not on"), bad
    bad = signoff.verdict(_rep(linerules=_lr()), [], LISTED)
    assert len(bad) == 3 and all("no longer found" in b for b in bad)
    lna = signoff.Report("lna", level="layout", drc=_rep().drc, lvs=_rep().lvs, estimate=_rep().estimate,
                         faults=_rep().faults, linerules=_lr())
    assert signoff.verdict(lna, [], LISTED) == []          # the stage's findings are the stage's


def _finding_toml(*findings) -> str:
    """An unmet list of findings, each (line, why, messages or None): LN.xsection on the stage."""
    out = f"[list]\ncount = {len(findings)}\n"
    for line, why, msgs in findings:
        out += f'[[finding]]\nblock = "stage"\ncheck = "rules"\nrule = "LN.xsection"\nline = "{line}"\nwhy = "{why}"\n'
        if msgs is not None:
            out += f"messages = [{', '.join(json.dumps(m) for m in msgs)}]\n"
    return out


def test_a_listed_finding_holds_its_messages_word_for_word(tmp_path):
    """unmet.load: a finding without messages, with an empty list, or with a message of another rule or line is
    refused naming the file and the finding; so is a second finding of the same rule and line. (A message listed
    twice in one finding stands for a message the check gives twice.)"""
    p = tmp_path / "unmet.toml"
    p.write_text(_finding_toml(("Tser", "w", [X_TSER])))
    assert unmet.load(p).finding_messages("stage", "rules") == [X_TSER]
    for msgs, words in ((None, "finding 1: lacks messages"), ([], "finding 1: messages must be a list"),
                        ([X_TSER, W_TSER], "finding 1: message 2 is not of LN.xsection on line Tser"),
                        ([X_TL2], "finding 1: message 1 is not of LN.xsection on line Tser")):
        p.write_text(_finding_toml(("Tser", "w", msgs)))
        with pytest.raises(unmet.UnmetError, match=words):
            unmet.load(p)
    p.write_text(_finding_toml(("Tser", "w", [X_TSER]), ("Tser", "v", [X_TSER])))
    with pytest.raises(unmet.UnmetError, match="listed twice"):
        unmet.load(p)


def test_finding_keys_of_line_rule_messages():
    msgs = ["LN.walls: line Tl2 right wall: a 8.90 um stretch", "LN.xsection: line Tser: its left gap ...",
            "LN.marker: marker piece at (1, 2) belongs to no line", "LN.walls: line Tl2 left wall: 39 Via1"]
    assert unmet.finding_keys(msgs) == {("LN.walls", "Tl2"), ("LN.xsection", "Tser"), ("LN.marker", "")}
    assert unmet.finding_keys([]) == set()


def test_verdict_fault_misses_against_the_list():
    """A planted fault not caught passes only when the unmet list holds it; a listed one that is caught, or that did
    not run, fails (faults.verdict through signoff.verdict)."""
    caught = {"fault": "ts2_gap_narrow", "check": "rules", "caught": True, "detail": "LN.xsection"}
    missed = dict(caught, caught=False)
    base = _rep().faults
    assert signoff.verdict(_rep(faults=base + [missed]), [], _listed(faults=["ts2_gap_narrow"])) == []
    bad = signoff.verdict(_rep(faults=base + [missed]), [], EMPTY)
    assert len(bad) == 1 and bad[0].startswith("planted fault ts2_gap_narrow not caught by rules and not a listed miss")
    bad = signoff.verdict(_rep(faults=base + [caught]), [], _listed(faults=["ts2_gap_narrow"]))
    assert bad == ["planted fault ts2_gap_narrow is caught by rules now: take it off spec/unmet.toml"]
    bad = signoff.verdict(_rep(), [], _listed(faults=["ts2_gap_narrow"]))
    assert bad == ["spec/unmet.toml: fault stage/ts2_gap_narrow stands as a miss but did not run"]
    bad = signoff.verdict(_rep(), [], _listed(faults=["nokit_fault"]))
    assert bad == ["spec/unmet.toml: fault stage/nokit_fault names no fault file in faults/stage/"]
