"""The spec tables as data held against the statement of work (tests/fixtures/statement-of-work.md) and the kit's
model files, and THE unmet list's rules (no kit needed, except the model files: `nokit` without them). A limit never
changes: every row of the statement of work's table holds its figure, unit and sense exactly, and a table with one
row eased or tightened (of either sense) fails here."""
from __future__ import annotations

import re

import pytest

from conftest import nokit
from lumnet import ROOT, benches, kit, signoff, spec, unmet


def test_tables_load_and_sow_rows_exist():
    t = {x.name: x for x in spec.tables()}
    assert {"stage", "lna"} <= set(t)
    lna = {r.id: r for r in t["lna"].rows}
    # every row of the statement of work's LNA table, binding and stretch, with its figure
    for rid, op, lim, binding in [("s21_140", ">=", 18, True), ("bw3db", ">=", 30, True), ("nf_band", "<=", 8, True),
                                  ("s11_band", "<=", -10, True), ("op1db_140", ">=", -5, True),
                                  ("pdc", "<=", 60, True), ("frac_bw", ">=", 30, False), ("ripple", "<", 1, False),
                                  ("core_area", "<=", 0.15, False)]:
        r = lna[rid]
        assert (r.op, r.limit, r.binding) == (op, lim, binding), rid
        assert r.source
    for tb in t.values():
        assert set(tb.corners) == {"typ", "hbt_bcs", "hbt_wcs", "cap_bcs", "cap_wcs", "res_bcs", "res_wcs"}


def test_every_listed_row_exists_and_is_binding():
    rows = {r.key: r for t in spec.tables() for r in t.rows + t.mc_rows}
    for f in unmet.load().figures:
        assert f.row in rows and rows[f.row].binding, f.key


def _t():
    r1 = spec.Row("x", "a", "a", "dB", ">=", 6.0, "ours")
    r2 = spec.Row("x", "b", "b", "dB", "<=", -10.0, "ours")
    r3 = spec.Row("x", "c", "c", "%", ">=", 30.0, "ours", binding=False)
    return spec.Table("x", ["typ"], ["schematic"], [r1, r2, r3]), r1, r2, r3


def test_unmet_rules():
    t, r1, r2, r3 = _t()
    ok = [spec.Figure(r1, "typ", "schematic", 7.0), spec.Figure(r2, "typ", "schematic", -12.0)]
    assert spec.unmet_errors(ok, [t], {}) == []
    miss = [spec.Figure(r1, "typ", "schematic", 5.0), spec.Figure(r2, "typ", "schematic", -12.0)]
    assert "x:a@schematic" in spec.unmet_errors(miss, [t], {})[0]    # a miss not on the list fails
    assert spec.unmet_errors(miss, [t], {"x:a": "why"}) == []        # listed: fine
    assert "now met" in spec.unmet_errors(ok, [t], {"x:a": "why"})[0]  # listed but met: fails
    assert "x:b" in " ".join(spec.unmet_errors(ok[:1], [t], {}))     # never measured = not met
    # a stretch row gates nothing
    assert spec.unmet_errors(ok + [spec.Figure(r3, "typ", "schematic", 1.0)], [t], {}) == []


def test_margin_and_nan():
    _, r1, r2, _ = _t()
    assert r1.margin(7.5) == pytest.approx(1.5) and r2.margin(-12) == pytest.approx(2)
    assert not r1.passes(float("nan")) and not r1.passes(None)


def test_bad_spec_file_names_file_and_row(tmp_path, monkeypatch):
    (tmp_path / "bad.toml").write_text('[[row]]\nid = "x"\nwhat = "x"\nunit = "dB"\nop = "=>"\nlimit = 1\nsource = "b"\n')
    monkeypatch.setattr(spec, "SPEC", tmp_path)
    with pytest.raises(spec.SpecError, match=r"bad.toml row 1: op '=>'"):
        spec.load("bad")


# --------------------------------------------------------------------------------------------- the tables against the statement of work
SOW_FILE = ROOT / "tests" / "fixtures" / "statement-of-work.md"
SHARED_SOW = ROOT.parent / "shared" / "brief" / "statement-of-work.md"
TABLES = {t.name: t for t in spec.tables()}
LNA = {r.id: r for r in TABLES["lna"].rows}
STAGE = TABLES["stage"]
ST = {r.id: r for r in STAGE.rows + STAGE.mc_rows}

# The statement of work's table, read off it by hand: id -> (sense, limit, unit, binding).
# Stretch rows state no sense: a fractional bandwidth is held from below, a core area from above.
LNA_SOW = {
    "s21_140": (">=", 18.0, "dB", True),       # S21 of at least 18 dB at 140 GHz
    "bw3db": (">=", 30.0, "GHz", True),        # -3 dB band of at least 30 GHz covering 125 to 155 GHz
    "f3db_lo": ("<=", 125.0, "GHz", True),     # ... covering 125 (its lower edge at or below 125 GHz)
    "f3db_hi": (">=", 155.0, "GHz", True),     # ... to 155 GHz (its upper edge at or above 155 GHz)
    "band_cover": (">=", 0.0, "dB", True),     # ... covering: S21 at or above peak - 3 dB from 125 to 155 GHz
    "nf_band": ("<=", 8.0, "dB", True),        # NF from .noise of at most 8 dB across that band
    "s11_band": ("<=", -10.0, "dB", True),     # S11 of at most -10 dB across that band
    "op1db_140": (">=", -5.0, "dBm", True),    # output P1dB of at least -5 dBm at 140 GHz
    "pdc": ("<=", 60.0, "mW", True),           # DC power of at most 60 mW
    "frac_bw": (">=", 30.0, "%", False),       # stretch: fractional bandwidth of 30%
    "ripple": ("<", 1.0, "dB", False),         # stretch: in-band ripple under 1 dB
    "core_area": ("<=", 0.15, "mm2", False),   # stretch: core area of 0.15 mm2
}
SENSE_WORDS = {"at least": ">=", "at most": "<=", "under": "<"}

# The stage's budget (issue 2): a third of the LNA's gain (in dB: three equal stages add) and power, the LNA's
# band, S11, NF and P1dB, and no HBT above the model's vce_max: id -> (sense, limit, unit, from the LNA table).
STAGE_BUDGET = {
    "s21_140": (">=", 6.0, "dB", LNA["s21_140"].limit / 3),
    "s21_flat": ("<=", 3.0, "dB", 3.0),                       # the -3 dB band: S21 within 3 dB over 125-155 GHz
    "s11_band": ("<=", -10.0, "dB", LNA["s11_band"].limit),
    "nf_band": ("<=", 8.0, "dB", LNA["nf_band"].limit),
    "nf_140_noise": ("<=", 8.0, "dB", LNA["nf_band"].limit),
    "op1db_140": (">=", -5.0, "dBm", LNA["op1db_140"].limit),
    "pdc": ("<=", 20.0, "mW", LNA["pdc"].limit / 3),
    "vce_max": ("<=", 1.6, "V", 1.6),                         # the npn13G2 model card's vce_max
    "mu_min": (">=", 1.0, "", 1.0),                           # ours: unconditional stability, 1-300 GHz
}
# the statement of work's figure each stage row prints beside its own
STAGE_SOW_FIGURE = {"s21_140": "18 dB", "s21_flat": "-3 dB", "s11_band": "-10 dB", "nf_band": "8 dB",
                      "nf_140_noise": "8 dB", "op1db_140": "-5 dBm", "pdc": "60 mW", "vce_max": "vce_max",
                      "mu_min": "mu >= 1 from 1 to 300 GHz"}
MC_ROWS = {"mc_pdc_max": ("<=", "pdc", "mW"), "mc_s21_140_min": (">=", "s21_140", "dB")}

# corner name -> (cornerHBT, cornerCAP, cornerRES) section: typical, then the fast (bcs) and slow (wcs) section of
# one library at a time, the others typical
CORNERS = {
    "typ": ("hbt_typ", "cap_typ", "res_typ"),
    "hbt_bcs": ("hbt_bcs", "cap_typ", "res_typ"), "hbt_wcs": ("hbt_wcs", "cap_typ", "res_typ"),
    "cap_bcs": ("hbt_typ", "cap_bcs", "res_typ"), "cap_wcs": ("hbt_typ", "cap_wcs", "res_typ"),
    "res_bcs": ("hbt_typ", "cap_typ", "res_bcs"), "res_wcs": ("hbt_typ", "cap_typ", "res_wcs"),
}
LIB_FILES = ("cornerHBT.lib", "cornerCAP.lib", "cornerRES.lib")
MC_SEED, MC_RUNS = 20261216, 20


def _sow() -> str:
    return SOW_FILE.read_text()


def _sow_lists() -> tuple[list[str], list[str]]:
    """The statement of work's binding rows (its bullet list) and stretch rows (its 'Stretch rows:' sentence)."""
    text = _sow()
    a, b = text.index("The binding table"), text.index("Stretch rows:")
    binding = [ln[2:].strip() for ln in text[a:b].splitlines() if ln.startswith("- ")]
    sentence = text[b + len("Stretch rows:"):text.index("Acceptance:", b)].strip().rstrip(".")
    return binding, [s.strip() for s in sentence.split(",")]


def test_sow_fixture_is_the_statement_of_work():
    text = _sow()
    assert "Statement of work" in text and "IHP SG13G2" in text
    if SHARED_SOW.exists():
        assert text == SHARED_SOW.read_text(), f"{SOW_FILE} differs from {SHARED_SOW}: copy it again"


# the band item is held as four rows: its width, both edges and its cover of 125-155 GHz in dB of S21 (how near the
# band is to splitting); every other item as one row
BAND_ROWS = {"bw3db", "f3db_lo", "f3db_hi", "band_cover"}
# the rows of our own that every amplifier carries, each saying so in its source ("ours: ...")
OWN_ROWS = {"mu_min", "vce_max", "ic1_dev", "ic2_dev", "ic3_dev"}
LNA_MC_ROWS = {"mc_ic1_sigma": ("<=", 5.0, "%"), "mc_ic2_sigma": ("<=", 5.0, "%"), "mc_ic3_sigma": ("<=", 5.0, "%"),
               "mc_pdc_max": ("<=", 60.0, "mW"), "mc_pdc_3sigma": ("<=", 60.0, "mW"),
               "mc_s21_140_min": (">=", 18.0, "dB"), "mc_nf_140_max": ("<=", 8.0, "dB")}
SOW_CITE = re.compile(r'^statement of work, use case 2(?:, stretch row)?: "([^"]+)"')


def _quote(r: spec.Row) -> str:
    """The statement of work's words a row cites (its source: 'statement of work, use case 2: "..."')."""
    m = SOW_CITE.match(r.source)
    return m.group(1) if m else ""


def sow_errors(rows: list[spec.Row], text: str) -> list[str]:
    """Each row of the statement of work's table (LNA_SOW) against the statement itself: the words it cites stand
    in the statement, its limit, unit, sense and binding are the statement's, and the number and sense its words
    state are the row's. A row missing, eased or tightened (either sense) is an error naming the row."""
    errs, have = [], {r.id: r for r in rows}
    flat = " ".join(text.split())
    for rid, (op, lim, unit, binding) in LNA_SOW.items():
        r = have.get(rid)
        if r is None:
            errs.append(f"{rid}: missing")
            continue
        q = _quote(r)
        if not q or " ".join(q.split()) not in flat:
            errs.append(f"{rid}: source {r.source!r} does not cite the statement of work's words")
        if (r.op, r.limit, r.unit, r.binding) != (op, lim, unit, binding):
            errs.append(f"{rid}: {r.op} {r.limit:g} {r.unit} (binding {r.binding}) where the statement of work says "
                        f"{op} {lim:g} {unit} (binding {binding})")
        if rid in ("f3db_lo", "f3db_hi"):
            if f"covering 125 to 155 {r.unit}" not in q or f"{r.limit:g}" not in q:
                errs.append(f"{rid}: {r.limit:g} {r.unit} is not the edge its words state")
            if r.op != {"f3db_lo": "<=", "f3db_hi": ">="}[rid]:      # covering: lower edge below, upper above
                errs.append(f"{rid}: sense {r.op} does not cover the band")
            continue
        if rid == "band_cover":
            # the band around the peak covers 125-155 GHz: S21 stays at or above peak - 3 dB there (dB of S21)
            if "-3 dB band" not in q or "covering 125 to 155 GHz" not in q or (r.op, r.limit, r.unit) != (">=", 0.0,
                                                                                                      "dB"):
                errs.append(f"{rid}: {r.op} {r.limit:g} {r.unit} is not S21 at or above the -3 dB level over the "
                            "band its words state")
            continue
        if f"{r.limit:g} {r.unit}" not in q and f"{r.limit:g}{r.unit}" not in q:
            errs.append(f"{rid}: {r.limit:g} {r.unit} is not the figure its words state ({q!r})")
        for words, sense in SENSE_WORDS.items():
            if f" {words} " in f" {q} " and r.op != sense:
                errs.append(f"{rid}: the statement says '{words}', the row holds {r.op}")
    return errs


def test_lna_rows_are_the_statement_of_works_rows():
    """Every row of the statement of work's table stands in spec/lna.toml citing its words verbatim, binding as the
    bullet list, stretch as the stretch sentence: one row per item (the band item: its width and both edges), none
    more, none less; besides them only our own rows, each saying it is ours."""
    binding, stretch = _sow_lists()
    assert len(binding) == 6 and len(stretch) == 3
    rows = TABLES["lna"].rows
    sow_rows = [r for r in rows if not r.ours]
    assert len(sow_rows) == len(binding) + len(stretch) + len(BAND_ROWS) - 1
    for items, is_binding in ((binding, True), (stretch, False)):
        for item in items:
            hits = {r.id for r in sow_rows if _quote(r) and item.startswith(_quote(r))}
            assert len(hits) == 1 or hits == BAND_ROWS, f"statement of work item '{item}': rows {hits}"
            for h in hits:
                assert LNA[h].binding is is_binding, f"{h}: marked {'stretch' if is_binding else 'binding'}"
    assert {r.id for r in rows if r.ours} == OWN_ROWS
    for rid in OWN_ROWS:
        assert LNA[rid].binding and LNA[rid].source.startswith("ours: "), rid
    assert {r.id for r in rows} == set(LNA_SOW) | OWN_ROWS


def test_every_row_says_whose_it_is():
    """A row cites the statement of work (use case 2) or says it is ours; no row speaks of 'the brief' or an
    issue."""
    for t in TABLES.values():
        for r in t.rows + t.mc_rows:
            assert r.ours or SOW_CITE.match(r.source), f"{r.key}: source {r.source!r}"
            assert "brief" not in r.source.lower() and "issue" not in r.source.lower(), r.key
    text = (ROOT / "spec" / "lna.toml").read_text() + (ROOT / "spec" / "stage.toml").read_text()
    assert "brief" not in text.lower()


def test_lna_mc_rows_and_design_values():
    t = TABLES["lna"]
    assert {r.id: (r.op, r.limit, r.unit) for r in t.mc_rows} == LNA_MC_ROWS
    assert all(r.binding for r in t.mc_rows)
    assert t.mc["seed"] == MC_SEED and t.mc["runs"] == MC_RUNS and t.mc["corners"] == ["typ"]
    assert LNA_MC_ROWS["mc_pdc_max"][1] == LNA["pdc"].limit and LNA_MC_ROWS["mc_s21_140_min"][1] == LNA["s21_140"].limit
    assert LNA_MC_ROWS["mc_nf_140_max"][1] == LNA["nf_band"].limit
    assert {r.id for r in t.mc_rows if r.ours} == {"mc_ic1_sigma", "mc_ic2_sigma", "mc_ic3_sigma", "mc_pdc_3sigma"}
    assert sorted(t.design["stages"]) == ["1", "2", "3"] and sorted(t.design["ic_ma"]) == ["1", "2", "3"]
    assert t.views == ["schematic", "annotated", "extracted"] and t.measured_views == ["schematic", "annotated"]
    assert set(t.moonshot) == {"s21_140", "f3db_lo", "f3db_hi", "nf_band"}
    assert t.moonshot["s21_140"] == (">=", 23.0) and t.moonshot["nf_band"] == ("<=", 6.5)
    assert t.moonshot["f3db_lo"] == ("<=", 105.0) and t.moonshot["f3db_hi"] == (">=", 175.0)


def test_committed_lna_table_is_the_statement_of_works():
    assert sow_errors(TABLES["lna"].rows, _sow()) == []


@pytest.mark.parametrize("rid", list(LNA_SOW))
@pytest.mark.parametrize("way", ["eased", "tightened"])
def test_a_row_eased_or_tightened_fails(rid, way):
    """Each row of the statement of work's table moved by one unit of its own sense: eased (a lower S21 limit, a
    higher NF limit) and tightened. Both fail, naming the row: a limit never changes."""
    r = LNA[rid]
    step = -1.0 if (r.op.startswith(">")) == (way == "eased") else 1.0
    rows = [x if x.id != rid else spec.Row(x.table, x.id, x.what, x.unit, x.op, x.limit + step, x.source, x.binding,
                                           x.bench) for x in TABLES["lna"].rows]
    errs = sow_errors(rows, _sow())
    assert errs and all(e.startswith(f"{rid}:") for e in errs), errs


@pytest.mark.parametrize("old, new", [("limit = 8.0", "limit = 10.0"), ('op = "<="\nlimit = 8.0', 'op = ">="\nlimit = 8.0')])
def test_nf_row_at_10_db_or_of_the_wrong_sense_fails(tmp_path, monkeypatch, old, new):
    """The NF row as a spec file with 10 dB (the revision of the first milestone, withdrawn), and with its sense
    turned: the table reads, and the check against the statement of work fails on nf_band."""
    text = (ROOT / "spec" / "lna.toml").read_text()
    i = text.index('id = "nf_band"')
    j = text.index(old, i)
    assert j - i < 300
    (tmp_path / "lna.toml").write_text(text[:j] + new + text[j + len(old):])
    monkeypatch.setattr(spec, "SPEC", tmp_path)
    errs = sow_errors(spec.load("lna").rows, _sow())
    assert [e.split(":")[0] for e in errs] == ["nf_band"] * len(errs) and errs, errs


def test_a_source_that_is_not_the_statements_words_fails():
    rows = [x if x.id != "s21_140" else spec.Row(x.table, x.id, x.what, x.unit, x.op, x.limit,
                                                 'statement of work, use case 2: "S21 of at least 18 dB at 150 GHz"')
            for x in TABLES["lna"].rows]
    assert [e.split(":")[0] for e in sow_errors(rows, _sow())] == ["s21_140"]
    assert sow_errors([r for r in TABLES["lna"].rows if r.id != "pdc"], _sow()) == ["pdc: missing"]


def test_lna_band_and_frequency_are_the_statement_of_works():
    text = _sow()
    assert "covering 125 to 155 GHz" in text and "at 140 GHz" in text
    assert benches.BAND == (125e9, 155e9) and benches.F0 == 140e9
    assert benches.BAND == (LNA["f3db_lo"].limit * 1e9, LNA["f3db_hi"].limit * 1e9)   # band_cover's band


def test_stage_rows_are_the_budget():
    assert set(ST) == set(STAGE_BUDGET) | set(MC_ROWS), "a stage row added or dropped: give it a budget here"
    for rid, (op, lim, unit, derived) in STAGE_BUDGET.items():
        r = ST[rid]
        assert (r.op, r.unit, r.binding) == (op, unit, True), rid
        assert r.limit == pytest.approx(lim, abs=1e-12) and lim == pytest.approx(derived, abs=1e-12), rid
        assert r.ours, f"{rid}: the stage's budget is ours"
        assert STAGE_SOW_FIGURE[rid] in r.source, f"{rid}: the statement of work's figure is not printed beside it"


def test_stage_mc_rows():
    for rid, (op, row, unit) in MC_ROWS.items():
        r = ST[rid]
        assert (r.op, r.unit, r.binding) == (op, unit, True), rid
        assert r.limit == ST[row].limit, f"{rid}: the MC holds {row}'s limit in every run"
    assert {x.id for x in STAGE.mc_rows} == set(MC_ROWS)


def test_monte_carlo_seed_and_runs():
    assert STAGE.mc["seed"] == MC_SEED and STAGE.mc["runs"] == MC_RUNS and STAGE.mc["corners"] == ["typ"]
    assert f"{MC_RUNS}-run fixed-seed Monte Carlo" in _sow()


def test_monte_carlo_deck_uses_seed_runs_and_mismatch_sections(tmp_path):
    view = benches.View("schematic", tmp_path / "dut.spice", tmp_path / "bench.spice", "XQ1")
    deck = benches.render("stage", "mc", view, "typ", mismatch=True, runs=MC_RUNS, seed=MC_SEED, ic="0",
                          points=9, f1=100e9, f2=180e9)
    assert re.search(rf"^setseed {MC_SEED}$", deck, re.M) and re.search(rf"^while run < {MC_RUNS}$", deck, re.M)
    assert deck.index("setseed") < deck.index("mc_source")
    for f, s in zip(LIB_FILES, CORNERS["typ"]):
        assert f".lib {f} {s}_mismatch\n" in deck


def test_signoff_runs_the_mc_with_the_tables_seed_and_runs(monkeypatch, tmp_path):
    got = {}

    def fake(block, view, folder, runs, seed, corner="typ"):
        got.update(runs=runs, seed=seed, corner=corner)
        return benches.mc_result(runs, seed, [0.005] * runs, [1e-3 + 1e-6 * i for i in range(runs)], [7.0] * runs)
    monkeypatch.setattr(benches, "run_mc", fake)
    view = benches.View("schematic", tmp_path / "dut.spice", tmp_path / "bench.spice", "XQ1")
    figs, res = signoff.monte_carlo("stage", view, tmp_path)
    assert got == {"runs": MC_RUNS, "seed": MC_SEED, "corner": "typ"}
    assert {f.row.id for f in figs} == set(MC_ROWS) and all(f.corner == "mc" and f.ok for f in figs)


def test_corner_names_and_sections():
    assert benches.CORNERS == CORNERS and benches.LIB_FILES == LIB_FILES
    for t in TABLES.values():
        assert t.corners == list(CORNERS), t.name
        assert t.views == ["schematic", "annotated", "extracted"], t.name
        assert t.gated_views == {"stage": ["annotated", "extracted"],
                                 "lna": ["schematic", "annotated", "extracted"]}[t.name], t.name
    for c, secs in CORNERS.items():
        assert benches.libs(c) == list(zip(LIB_FILES, secs))
        assert benches.libs(c, mismatch=True) == [(f, s + "_mismatch") for f, s in zip(LIB_FILES, secs)]
    with pytest.raises(KeyError, match="unknown corner 'nokit_fast'"):
        benches.libs("nokit_fast")
    text = _sow()
    assert "typical and at the fast and slow cornerHBT, cornerCAP and cornerRES corners" in text


def _sections(lib: str) -> dict[str, str]:
    """.LIB name ... .ENDL name sections of a kit model file: name -> body."""
    text = (kit.path(kit.MODELS) / lib).read_text(errors="replace")
    return {m.group(1).lower(): m.group(2) for m in
            re.finditer(r"^\.lib\s+(\S+)\s*$(.*?)^\.endl\s+\1\s*$", text, re.I | re.M | re.S)}


def _param(body: str, name: str) -> float:
    m = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", body, re.M)
    assert m, name
    v = 1.0
    for x in m.group(1).split("*"):
        v *= float(x)
    return v


def test_corner_sections_in_the_kit():
    """Each section a corner maps to, and its _mismatch twin the MC reads, is in the installed kit's model file;
    the fast (bcs) section is the fast one: shorter HBT transit time, smaller MIM and rppd values."""
    nokit(*(f"{kit.MODELS}/{f}" for f in LIB_FILES))
    for i, f in enumerate(LIB_FILES):
        have = _sections(f)
        want = {secs[i] for secs in CORNERS.values()}
        assert len(want) == 3
        for s in want:
            assert s in have and s + "_mismatch" in have, f"{f}: no section {s} (or {s}_mismatch)"
    for f, prefix, param in (("cornerHBT.lib", "hbt", "vbic_tf"), ("cornerCAP.lib", "cap", "cap_carea"),
                             ("cornerRES.lib", "res", "rsh_rppd")):
        have = _sections(f)
        bcs, typ, wcs = (_param(have[f"{prefix}_{k}"], param) for k in ("bcs", "typ", "wcs"))
        assert bcs < typ < wcs, f"{f}: {param} bcs {bcs} typ {typ} wcs {wcs}"


def test_vce_max_is_the_model_cards():
    nokit(f"{kit.MODELS}/sg13g2_hbt_mod.lib")
    text = (kit.path(kit.MODELS) / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    m = re.search(r"^\.subckt\s+npn13G2\s.*?^\.ends\s+npn13G2\s*$", text, re.M | re.S)
    assert m, "no .subckt npn13G2 in sg13g2_hbt_mod.lib"
    vals = {float(v) for v in re.findall(r"^\+\s*vce_max\s*=\s*(\S+)", m.group(0), re.M)}
    assert vals == {ST["vce_max"].limit}


def test_supply_is_the_statement_of_works():
    """The statement of work's 2.0 V supply is the one the MC's power figure is taken at (P = 2.0 V * supply current)."""
    assert "It runs at 2.0 V" in _sow() and "2.0 V" in ST["pdc"].what
    res = benches.mc_result(2, MC_SEED, [0.004, 0.005], [1e-3, 1.1e-3], [7.0, 7.5])
    assert res["mc_pdc_max"] == pytest.approx(10.0) and res["mc_s21_140_min"] == 7.0


def test_non_numeric_limit_names_file_and_row(tmp_path, monkeypatch):
    (tmp_path / "bad.toml").write_text('[[row]]\nid = "x"\nwhat = "x"\nunit = "dB"\nop = ">="\nlimit = "six"\n'
                                       'source = "b"\n')
    monkeypatch.setattr(spec, "SPEC", tmp_path)
    with pytest.raises(spec.SpecError, match=r"bad.toml row 1: limit 'six' is not a number"):
        spec.load("bad")


# the first milestone: each binding row's hand analysis, every row confirmed; a limit never changes
def test_milestone_confirms_every_row_and_revises_none():
    t = TABLES["lna"]
    assert t.milestone["date"] and t.milestone["hand_analysis"]
    for r in t.rows + t.mc_rows:
        if r.binding:
            assert t.milestone["rows"][r.id] == {"status": "confirmed", "why": t.milestone["rows"][r.id]["why"]}, r.id
            assert t.milestone["rows"][r.id]["why"], r.id
    assert not hasattr(spec, "revision_ok") and "brief_limit" not in spec.Row.__dataclass_fields__


@pytest.mark.parametrize("old, new", [
    ('nf_band = { status = "confirmed",', 'nf_band = { status = "revised", brief_limit = 8.0,'),
    ('nf_band = { status = "confirmed",', 'nf_band = { status = "revised",'),
    ('nf_band = { status = "confirmed",', 'nf_band = { status = "confirmed", brief_limit = 8.0,'),
    ('nf_band = { status = "confirmed",', 'nf_band = { status = "maybe",'),
    ('nf_band = { status = "confirmed",', 'nokit_row = { status = "confirmed",'),
])
def test_a_milestone_that_revises_is_refused(tmp_path, monkeypatch, old, new):
    """A milestone row other than confirmed-with-its-why (a revision, a figure beside the limit, another status, an
    unknown row) is refused, naming the file and the row."""
    text = (ROOT / "spec" / "lna.toml").read_text()
    assert old in text
    (tmp_path / "lna.toml").write_text(text.replace(old, new))
    monkeypatch.setattr(spec, "SPEC", tmp_path)
    row = new.split()[0]
    with pytest.raises(spec.SpecError, match=rf"lna.toml: milestone row {row}"):
        spec.load("lna")
