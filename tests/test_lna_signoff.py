"""Sign-off of `lna` at schematic level: the statement of work's table and our rows on the schematic and annotated views
at all 7 corners, the fixed-seed Monte Carlo on both, the committed layout estimate against a fresh prediction, the
three planted faults, the milestone.

The whole flow runs once per session (lumnet.signoff.run("lna")); each test reads one part of its report. The LNA's
extracted view does not exist yet: its rows stand on the unmet list, one key per row and view.
"""
from __future__ import annotations

import json
import math

import pytest

from conftest import nokit
from lumnet import BUILD, kit, measure, spec, unmet

TABLE = spec.load("lna")
UNMET = unmet.load()
LISTED = UNMET.figure_keys()


@pytest.fixture(scope="session")
def report(request):
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    from lumnet import datasheet, signoff
    rep = signoff.run("lna")
    request.config._lumnet_lna_ran = True
    datasheet.write(rep)
    return rep


def _figs(rep, view):
    return [f for f in rep.figures if f.view == view]


@pytest.mark.parametrize("view", TABLE.measured_views)
def test_every_row_measured_at_every_corner(report, view):
    got = {(f.row.id, f.corner) for f in _figs(report, view)}
    want = {(r.id, c) for r in TABLE.rows if r.bench != "floorplan" for c in TABLE.corners}
    want |= {(r.id, "typ") for r in TABLE.rows if r.bench == "floorplan"}
    want |= {(r.id, "mc") for r in TABLE.mc_rows}
    assert want <= got, f"{view}: not measured: {sorted(want - got)}"


@pytest.mark.parametrize("view", TABLE.measured_views)
def test_table_met_or_listed(report, view):
    bad = spec.unlisted_misses(report.figures, view, LISTED)
    assert not bad, "misses not on spec/unmet.toml:\n" + spec.format_table(bad)


def test_unmet_list_says_exactly_what_is_not_met(report):
    """Every miss listed, nothing listed that is met, each listed figure at its worst corner with its fresh value."""
    errs = unmet.signoff_errors(report.figures, TABLE, UNMET)
    assert not errs, "\n".join(errs)


def test_every_listed_key_names_a_view_of_the_lna():
    """Nothing of the stage is listed; every LNA key names one view; the extracted view (no layout yet) holds every
    binding row."""
    for k in LISTED:
        assert k.startswith("lna:") and "@" in k and k.split("@")[1] in TABLE.views, k
    binding = {r.key for r in TABLE.rows + TABLE.mc_rows if r.binding}
    assert {k.split("@")[0] for k in LISTED if k.endswith("@extracted")} == binding


def test_every_value_is_a_number(report):
    bad = [f for f in report.figures if f.value is None or math.isnan(f.value)]
    assert not bad, spec.format_table(bad)


def test_band_edges_found_inside_the_sweep(report):
    """The -3 dB band comes from a sweep wide enough to find both edges (60-220 GHz): each edge inside it, lower
    below 140 GHz, upper above, the width their difference."""
    for (view, corner), d in report.curves.items():
        f = d["f_hz"] / 1e9
        assert f[0] <= 60 and f[-1] >= 220
        assert f[0] < d["f3db_lo"] < 140 < d["f3db_hi"] < f[-1], (view, corner, d["f3db_lo"], d["f3db_hi"])
        assert d["bw3db"] == pytest.approx(d["f3db_hi"] - d["f3db_lo"])


def test_noise_crosscheck_sp_vs_noise(report):
    """.noise over the band agrees with the .sp noise figure at the same frequencies (same source, same
    temperature, IEEE both): the row's figure from .noise, the curve from .sp."""
    for (view, corner), d in report.curves.items():
        nf_sp = [measure.at(d["f_hz"], d["nf_db"], f) for f in d["f_noise_hz"]]
        assert max(abs(a - b) for a, b in zip(nf_sp, d["nf_noise_db"])) < 0.05, (view, corner)


def test_stage_currents_against_the_design_values(report):
    for (view, corner), d in report.curves.items():
        for k, ic in d["ic_ma"].items():
            dev = abs(ic / TABLE.design["ic_ma"][k] - 1) * 100
            assert d[f"ic{k}_dev"] == pytest.approx(dev), (view, corner, k)


def test_monte_carlo_fixed_seed_per_stage(report):
    for view in TABLE.measured_views:
        m = report.mc[view]
        assert m["runs"] == TABLE.mc["runs"] and m["seed"] == TABLE.mc["seed"]
        for k in ("1", "2", "3"):
            assert len(m["ic_ma"][k]) == m["runs"] and m["ic_sigma_ma"][k] > 0, "MC drew no mismatch"
        assert len(set(m["pdc_mw"])) == m["runs"], "every run should draw anew"


def test_layout_estimate_is_the_current_prediction(report):
    """The annotated view's estimate, predicted from the stage's extraction, is the one a fresh prediction gives
    for today's sizes (else `python -m lumnet estimate lna` and commit circuits/lna/layout_estimate.toml)."""
    assert report.estimate, "no fresh prediction to hold the estimate against"
    assert not report.estimate["errors"], "\n".join(report.estimate["errors"])


def test_annotated_differs_from_schematic(report):
    """The two views are not one view under two names: the estimate moves S21 somewhere in the band."""
    a, s = report.curves[("annotated", "typ")], report.curves[("schematic", "typ")]
    assert max(abs(measure.db(a["s21"]) - measure.db(s["s21"]))) > 0.2


@pytest.mark.parametrize("name", ["nx_half_stage2", "cs_half_mn3", "rref_half_stage2"])
def test_planted_fault_caught(report, name):
    f = next(x for x in report.faults if x["fault"] == name)
    assert f["caught"], f"planted fault {f['fault']} ({f['what']}) not caught by {f['check']}: {f['detail']}"


def test_fault_caught_by_the_row_it_should_move(report):
    """Each fault shows where it should: gain for the halved Nx, the band or the match for CS, the stage current
    for Rref."""
    want = {"nx_half_stage2": ("s21_140",), "cs_half_mn3": ("s21_140", "f3db_lo", "f3db_hi", "bw3db", "band_cover",
                                                                "s11_band"),
            "rref_half_stage2": ("ic2_dev",)}
    for f in report.faults:
        assert any(r in f["detail"] for r in want[f["fault"]]), (f["fault"], f["detail"])


def test_signoff_verdict(report):
    from lumnet import signoff
    bad = signoff.verdict(report, unmet.signoff_errors(report.figures, TABLE, UNMET))
    assert not bad, bad


def test_summary_json(report):
    d = json.loads((BUILD / "signoff" / "lna.json").read_text())
    assert d["level"] == "schematic" and d["block"] == "lna"
    rows = {(x["row"], x["corner"], x["view"]) for x in d["table"]}
    assert len(rows) == len(d["table"])
    assert {x["view"] for x in d["table"]} == set(TABLE.measured_views)
    assert d["mc"]["schematic"]["seed"] == TABLE.mc["seed"]
    assert not d["unmet_errors"]
    assert (BUILD / "datasheet.md").exists()


def test_milestone_confirms_every_row_and_is_not_reached_while_a_row_misses():
    """spec/lna.toml's [milestone] keeps each binding row's hand analysis, every row confirmed (a limit never
    changes). The first milestone itself (use cases 1 and 2 at schematic level) is reached only when no binding row
    of the schematic or annotated view stands on the unmet list and lab 2 is built: until then it stands there too."""
    ms = TABLE.milestone
    assert ms.get("date") and ms.get("hand_analysis"), "no milestone record in spec/lna.toml"
    for r in TABLE.rows + TABLE.mc_rows:
        if r.binding:
            m = ms["rows"].get(r.id)
            assert m and m.get("status") == "confirmed" and m.get("why"), f"{r.id}: no confirmed hand analysis"
    open_rows = [k for k in LISTED if not k.endswith("@extracted")]
    if open_rows or "lab2.grader" in {x.id for x in UNMET.items}:
        assert "milestone1" in {x.id for x in UNMET.items}, f"the milestone is not reached ({open_rows}) yet not listed"
