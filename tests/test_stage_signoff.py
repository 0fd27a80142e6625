"""Sign-off of `stage`: the table on its three views (two gate) at all 7 corners, MC, DRC, LVS, extraction, faults.

The whole flow runs once per session (lumnet.signoff.run); each test reads one part of its report.
"""
from __future__ import annotations

import json
import math
from collections import Counter

import pytest

from conftest import nokit
from lumnet import BUILD, drc, kit, spec, unmet
from lumnet.faults import FAULTS

TABLE = spec.load("stage")
UNMET = unmet.load()
LISTED = UNMET.figure_keys()


@pytest.fixture(scope="session")
def report(request):
    nokit(kit.SPICEINIT, kit.XSCHEMRC, kit.DRC_SCRIPT, kit.LVS_DECK, tools=("ngspice", "xschem", "klayout"),
          python=True)
    from lumnet import datasheet, signoff
    rep = signoff.run("stage")
    request.config._lumnet_signoff_ran = request.config._lumnet_stage_ran = True
    datasheet.write(rep)
    return rep


def _figs(rep, view):
    return [f for f in rep.figures if f.view == view]


@pytest.mark.parametrize("view", TABLE.views)
def test_every_row_measured_at_every_corner(report, view):
    got = {(f.row.id, f.corner) for f in _figs(report, view)}
    want = {(r.id, c) for r in TABLE.rows for c in TABLE.corners} | {(r.id, "mc") for r in TABLE.mc_rows}
    assert want <= got, f"{view}: not measured: {sorted(want - got)}"


@pytest.mark.parametrize("view", TABLE.gated_views)
def test_table_met_or_listed(report, view):
    bad = spec.unlisted_misses(report.figures, view, LISTED)
    assert not bad, "misses not on spec/unmet.toml:\n" + spec.format_table(bad)


def test_unmet_list_says_exactly_what_is_not_met(report):
    errs = unmet.signoff_errors(report.figures, TABLE, UNMET)
    assert not errs, "\n".join(errs)


def test_noise_crosscheck_sp_vs_noise(report):
    """.noise at 140 GHz agrees with the .sp noise figure at 140 GHz (same source, same temperature)."""
    from lumnet import measure
    for (view, corner), d in report.curves.items():
        if "nf_db" in d and "nf_140_noise" in d:
            nf_sp = measure.at(d["f_hz"], d["nf_db"], 140e9)
            assert abs(nf_sp - d["nf_140_noise"]) < 0.1, f"{view} {corner}: sp {nf_sp:.3f} vs noise {d['nf_140_noise']:.3f}"


def test_monte_carlo_fixed_seed(report):
    for view in TABLE.views:
        m = report.mc[view]
        assert m["runs"] == TABLE.mc["runs"] and m["seed"] == TABLE.mc["seed"]
        assert len(m["ic_ma"]) == m["runs"] and m["ic_sigma_ma"] > 0, "MC drew no mismatch"


def test_monte_carlo_reproduces():
    """The same seed gives the same draws in two processes (the draw made when ngspice reads the deck comes
    before setseed: the bench re-draws every run, the first one included)."""
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    from lumnet import benches, signoff
    view = signoff.schematic_view("stage", BUILD / "test_mc" / "view")
    a, b = (benches.run_mc("stage", view, BUILD / "test_mc" / f"run{i}", runs=4, seed=7) for i in (1, 2))
    assert a["ic_ma"].tolist() == b["ic_ma"].tolist() and a["s21_140_db"].tolist() == b["s21_140_db"].tolist()
    assert len(set(a["ic_ma"].tolist())) == 4, "every run should draw anew"


def test_drc_zero(report):
    bad = drc.gate(report.drc["errors"], report.drc["rules_checked"])     # the sign-off's own DRC gate
    assert not bad, f"{bad}: {report.drc['by_rule']}"


def test_lvs_match(report):
    assert report.lvs["match"], report.lvs["mismatches"]


def test_layout_estimate_is_current(report):
    """The schematic view's layout estimate matches a fresh extraction of the layout (else run
    `python -m lumnet estimate stage` and commit circuits/stage/layout_estimate.toml)."""
    assert report.estimate, "no fresh extraction to hold the estimate against"
    assert not report.estimate["errors"], "\n".join(report.estimate["errors"])


def test_extracted_view_exists(report):
    assert "netlist" in report.extraction, report.extraction
    assert len(report.extraction["lines"]) > 0


@pytest.mark.parametrize("i", range(len(FAULTS)))
def test_planted_fault_caught(report, i):
    """Each planted fault of faults/stage/ ran and is caught by its check, or stands on the unmet list as a miss
    (a listed miss does not fail CI; it is never swapped for a fault that is caught)."""
    f = report.faults[i]
    assert (f["fault"], f["check"]) == (FAULTS[i].name, FAULTS[i].check)
    assert not f.get("error"), f["error"]
    listed = UNMET.fault_misses("stage")
    assert f["caught"] != (f["fault"] in listed), \
        f"planted fault {f['fault']} ({f['what']}): caught {f['caught']}, listed {f['fault'] in listed}: {f['detail']}"


def test_fault_verdict(report):
    from lumnet import faults
    assert faults.verdict("stage", report.faults) == []


def test_planted_faults_of_issue_8(report):
    """The layout faults an audit found passing everything before issue 8, each caught by the check named."""
    by = {(f["fault"], f["check"]): f for f in report.faults}
    thin = by[("q1e_thin", "extracted")]
    assert thin["caught"] and "s21_140" in thin["detail"] and "Q1.E" in thin["detail"], thin["detail"]
    nx = by[("q1_nx_drawn", "lvs")]
    assert nx["caught"] and nx["detail"].startswith("LVS NO MATCH: stage: device Q1: Nx 4 (layout) vs 5"), nx["detail"]
    for name, rule in (("gap_narrow", "LN.xsection"), ("wall_cut", "LN.walls"), ("marker_split", "LN.marker")):
        f = by[(name, "rules")]
        assert f["caught"] and f["detail"].startswith(rule), f["detail"]
    # the clean stage's own findings are exactly the ones the unmet list holds (the stage was drawn before the rules
    # checked every line: Tser, Tlb and the line ends at pads and caps; mended when the stage is redrawn)
    # (word for word: where, and by how much)
    got = Counter(report.linerules["findings"])
    assert got == Counter(UNMET.finding_messages("stage", "rules")), report.linerules["summary"]


def test_summary_json(report):
    d = json.loads((BUILD / "signoff" / "stage.json").read_text())
    assert d["drc"]["errors"] == report.drc["errors"] and d["lvs"]["match"] == report.lvs["match"]
    assert [(x["fault"], x["check"]) for x in d["faults"]] == [(f.name, f.check) for f in FAULTS]
    rows = {(x["row"], x["corner"], x["view"]) for x in d["table"]}
    assert len(rows) == len(d["table"])
    assert all(x["value"] is None or not math.isnan(x["value"]) for x in d["table"])
    assert d["mc"][TABLE.views[0]]["seed"] == TABLE.mc["seed"]
    assert (BUILD / "datasheet-stage.md").exists()
