"""The datasheet writer (lumnet/datasheet.py) on synthetic reports: the LNA's (7 corners, two views, MC, Friis) and
the stage's. No ngspice: the curves are analytic S-parameters over 60-220 GHz."""
from __future__ import annotations

import math

import matplotlib.colors
import numpy as np
import pytest

from lumnet import BUILD, datasheet, measure, signoff, spec, unmet

CORNERS = ["typ", "hbt_bcs", "hbt_wcs", "cap_bcs", "cap_wcs", "res_bcs", "res_wcs"]
VIEWS = ["schematic", "annotated"]
# the paper's silicon (the figures), attached only while spec/lna.toml holds no [moonshot] of its own
MOONSHOT = {"s21_140": (">=", 23.0), "f3db_lo": ("<=", 105.0), "f3db_hi": (">=", 175.0), "nf_band": ("<=", 6.5)}
GAIN_DB = {"typ": 0.0, "hbt_bcs": 1.5, "hbt_wcs": -2.0, "cap_bcs": 0.3, "cap_wcs": -0.3, "res_bcs": 0.5,
           "res_wcs": -0.5}
SHIFT = {"cap_bcs": 1.03, "cap_wcs": 0.97}
F_SP = np.arange(60e9, 220e9 + 1, 1e9)          # 161 points, 140 GHz on the grid


def _sparams(f, corner, view):
    """A two-pole band-pass amplifier around 140 GHz: gain by corner, the annotated view 0.7 dB down, 2 % lower."""
    f0 = 140e9 * SHIFT.get(corner, 1.0) * (0.98 if view == "annotated" else 1.0)
    x = f / f0
    u = 3.0 * (x - 1 / x)
    g = 10 ** ((21.0 + GAIN_DB[corner] - (0.7 if view == "annotated" else 0.0)) / 20)
    delay = np.exp(-2j * np.pi * f * 40e-12)
    s21 = g * delay / (1 + 1j * u) ** 2
    s11 = 0.08 + 0.9 * (1j * (x - 1 / x)) / (1 + 1j * (x - 1 / x))
    s22 = -0.12 + 0.85 * (1j * 1.3 * (x - 1 / x)) / (1 + 1j * 1.3 * (x - 1 / x))
    s12 = 0.004 * delay / (1 + 1j * u)
    return s11, s21, s12, s22


def _compression(g_db):
    pin = np.arange(-40.0, 1.0, 2.0)
    psat = 10 ** (3.0 / 10)
    lin = 10 ** ((pin + g_db) / 10)
    pout = 10 * np.log10(lin / (1 + (lin / psat) ** 2) ** 0.5)
    return pin, pout


def _curve(corner, view, table):
    s11, s21, s12, s22 = _sparams(F_SP, corner, view)
    f_st = np.linspace(1e9, 300e9, 300)
    mu = measure.mu_stability(*_sparams(f_st, corner, view))
    g = measure.db(s21)
    nf = 5.6 + 0.4 * (corner == "hbt_wcs") + 0.2 * (view == "annotated") + 3.0 * ((F_SP - 140e9) / 60e9) ** 2
    fn = np.linspace(125e9, 155e9, 31)
    nfn = np.interp(fn, F_SP, nf) + 0.05
    pin, pout = _compression(measure.at(F_SP, g, 140e9))
    lo, hi = measure.bandwidth_3db(F_SP, g)
    d = {"f_hz": F_SP, "s11": s11, "s21": s21, "s12": s12, "s22": s22, "nf_db": nf, "f_noise_hz": fn,
         "nf_noise_db": nfn, "f_stab_hz": f_st, "mu": mu, "pin_dbm": pin, "pout_dbm": pout,
         "op1db_140": measure.p1db_out(pin, pout), "pin_1db_dbm": measure.p1db_in(pin, pout),
         "pdc": 46.0 + GAIN_DB[corner], "icc_ma": 23.0, "ic_ma": {"1": 6.5, "2": 7.5, "3": 8.5},
         "vce": {"x1.xcas1.xq2": 1.2}, "vce_max": 1.2,
         "s21_140": measure.at(F_SP, g, 140e9), "f3db_lo": lo / 1e9, "f3db_hi": hi / 1e9, "bw3db": (hi - lo) / 1e9,
         "frac_bw": 100 * (hi - lo) / (hi + lo) * 2, "ripple": float(np.ptp(measure.band(F_SP, g, 125e9, 155e9))),
         "s11_band": measure.worst_in_band(F_SP, measure.db(s11), 125e9, 155e9),
         "nf_band": float(nfn.max()), "mu_min": float(mu.min()), "core_area": 0.19}
    for r in table.rows:                               # a row added to the table later: a value just inside its limit
        d.setdefault(r.id, r.limit + (0.1 if r.op.startswith(">") else -0.1))
    return d


def _mc(view, table, rng):
    n = 20
    ic = {k: m * (1 + 0.03 * rng.standard_normal(n)) for k, m in (("1", 6.5), ("2", 7.5), ("3", 8.5))}
    pdc = 2.0 * (sum(ic.values()) + 1.5)
    s21 = 21.0 - (0.7 if view == "annotated" else 0.0) + 0.3 * rng.standard_normal(n)
    nf = 5.9 + 0.1 * rng.standard_normal(n)
    res = {"runs": n, "seed": 20261216, "pdc_mw": pdc, "ic_ma": ic, "s21_140_db": s21, "nf_140_db": nf,
           "mc_pdc_max": float(pdc.max()), "mc_pdc_3sigma": float(pdc.mean() + 3 * pdc.std(ddof=1)),
           "mc_s21_140_min": float(s21.min()), "mc_nf_140_max": float(nf.max()),
           "ic_mean_ma": {k: float(v.mean()) for k, v in ic.items()}}
    for k, v in ic.items():
        res[f"mc_ic{k}_sigma"] = float(100 * v.std(ddof=1) / v.mean())
    for r in table.mc_rows:
        res.setdefault(r.id, r.limit)
    return res


# rep.friis: corner -> each stage at 140 GHz as lumnet.friis.stages() gives it, a hand figure beside
FRIIS = {c: [{"name": f"stage {i}", "what": f"CAS{i} + MN{i + 2}", "f_hz": 140e9, "ga_db": 7.0 + i / 3,
              "nf_db": 5.2 + i / 10, "term": t, "share_pct": p, "nfmin_db": 4.9, "rn_ohm": 20.0, "gamma_s": 0.2j,
              "gamma_opt": 0.3, "gamma_out": 0.1, "hand_ga_db": 7.2, "hand_nf_db": 5.0}
             for i, (t, p) in enumerate([(2.3, 91.0), (0.2, 7.9), (0.03, 1.1)], 1)]
         for c in CORNERS}


def lna_report() -> signoff.Report:
    table = spec.load("lna")
    rng = np.random.default_rng(7)
    rep = signoff.Report("lna")
    for v in VIEWS:
        for c in CORNERS:
            d = _curve(c, v, table)
            rep.curves[(v, c)] = d
            rep.figures += [spec.Figure(r, c, v, d[r.id]) for r in table.rows]
        rep.mc[v] = _mc(v, table, rng)
        rep.figures += [spec.Figure(r, "mc", v, rep.mc[v][r.id]) for r in table.mc_rows]
    rep.friis = FRIIS
    return rep


def _with_moonshot(load):
    def loaded(name):
        t = load(name)
        if name == "lna" and not getattr(t, "moonshot", None):
            t.moonshot = dict(MOONSHOT)
        return t
    return loaded


@pytest.fixture(scope="module")
def lna_table():
    """spec.load with the moonshot attached while spec/lna.toml has none of its own."""
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(spec, "load", _with_moonshot(spec.load))
        yield spec.load("lna")


@pytest.fixture(scope="module")
def written(lna_table, tmp_path_factory):
    """The LNA's datasheet written once, with our own Friis table whatever lumnet/friis.py there is."""
    out = tmp_path_factory.mktemp("lna") / "datasheet.md"
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(datasheet, "_friis_module", lambda: None)
        rep = lna_report()
        yield rep, datasheet.write(rep, out=out), out.parent / "datasheet"


SECTIONS = ["# Datasheet: `lna`", "## Specification, worst corner per view", "## Moonshot", "## Stretch rows",
            "## Unmet list", "## Milestone", "## S-parameters over the corners", "## Noise figure over the corners",
            "## S11 and S22 on the Smith chart", "## Stability: mu over 1-300 GHz", "## Compression at 140 GHz",
            "## Monte Carlo", "## Per-stage gain and noise contribution (Friis)", "## Touchstone",
            "## Specification table, every row at every corner and view"]


def test_default_paths():
    assert datasheet.path("lna") == BUILD / "datasheet.md"
    assert datasheet.path("stage") == BUILD / "datasheet-stage.md"


def test_every_section_and_plot(written):
    rep, md, pics = written
    text = md.read_text()
    for s in SECTIONS:
        assert s in text, f"no section {s!r}"
    for name in ("sparams.png", "nf.png", "smith.png", "mu.png", "compression.png", "mc.png"):
        p = pics / name
        assert p.exists() and p.stat().st_size > 20000, f"{p} not written"
        assert f"(datasheet/{name})" in text, f"{name} not linked"


def test_touchstone_reads_back(written):
    import skrf
    rep, md, pics = written
    for v in VIEWS:
        p = pics / f"lna_typ_{v}.s2p"
        assert p.exists() and f"(datasheet/{p.name})" in md.read_text()
        ntw = skrf.Network(str(p))
        d = rep.curves[(v, "typ")]
        k = int(np.argmin(abs(ntw.f - 140e9)))
        assert ntw.f[k] == pytest.approx(140e9) and ntw.z0[k, 0] == pytest.approx(50.0)
        assert abs(ntw.s_db[k, 1, 0] - measure.at(d["f_hz"], measure.db(d["s21"]), 140e9)) < 1e-6
        assert np.allclose(ntw.s[:, 0, 1], d["s12"], rtol=1e-9, atol=1e-15)     # S12 not swapped with S21


def test_moonshot_and_stretch_rows_printed(written, lna_table):
    rep, md, _ = written
    text = md.read_text()
    moon = text.split("## Moonshot")[1].split("\n## ")[0]
    for rid, (op, lim) in datasheet._moonshot(lna_table).items():
        assert f"| {rid} | {op} {lim:g}" in moon, f"moonshot {rid} not printed"
    assert "not yet" in moon                      # S21 >= 23 dB is out of reach of the synthetic 22.5 dB
    stretch = text.split("## Stretch rows")[1].split("\n## ")[0]
    rows = [r for r in lna_table.rows + lna_table.mc_rows if not r.binding]
    assert rows
    for r in rows:
        assert f"| {r.id} | {r.what} | {r.op} {r.limit:g} {r.unit}" in stretch
    assert "| core_area |" in stretch and "| no |" in stretch      # 0.19 mm2 > 0.15 mm2: printed, not met


def test_unmet_list_and_tables_printed(written):
    rep, md, _ = written
    text = md.read_text()
    for line in unmet.format_list(unmet.load()).splitlines():
        assert line in text
    tab = text.split("## Specification table, every row at every corner and view")[1]
    assert "annotated - schematic" in tab
    s21 = {(f.corner, f.view): f.value for f in rep.figures if f.row.id == "s21_140"}
    line = next(ln for ln in tab.splitlines() if ln.startswith("| s21_140 | hbt_wcs |"))
    assert f"{s21[('hbt_wcs', 'annotated')] - s21[('hbt_wcs', 'schematic')]:+.2f}" in line
    assert line.count("PASS") + line.count("FAIL") == 2
    assert spec.format_table(rep.figures) in text                   # the long form, as CI prints it
    assert "## Milestone" in text


def test_friis_table_and_not_computed(written):
    rep, md, _ = written
    fr = md.read_text().split("## Per-stage gain")[1].split("\n## ")[0]
    assert "| typ | stage 1 | 7.33 | 5.30 | 2.300 | 91.0 |" in fr and "hand_nf_db" in fr
    assert f"| typ | total (Friis) | | {10 * math.log10(1 + 2.53):.2f} |" in fr
    bare = signoff.Report("lna")
    assert "not computed" in "\n".join(datasheet.section_friis(bare))


def test_friis_with_the_friis_module_if_any(lna_table, tmp_path):
    """Whatever lumnet/friis.py there is (its format_table, or ours when it is absent or fails on these stages,
    saying so): every corner's stages printed."""
    fr = "\n".join(datasheet.section_friis(lna_report()))
    assert "not computed" not in fr
    for c in CORNERS:
        assert c in fr
    assert fr.count("stage 3") >= len(CORNERS)


def test_one_colour_per_corner_in_every_plot(lna_table, tmp_path):
    rep = lna_report()
    want = {c: matplotlib.colors.to_hex(datasheet.corner_colour(c)) for c in CORNERS}
    assert len(set(want.values())) == len(CORNERS)
    for name, fn in datasheet.LNA_PLOTS.items():
        used = fn(rep, tmp_path / name)
        assert used, f"{name}: no corner drawn"
        for c, col in used.items():
            assert col == want[c], f"{name}: corner {c} drawn in {col}, not {want[c]}"
        if name != "mc.png":                                        # the MC runs at typ only
            assert set(used) == set(CORNERS), f"{name}: corners missing {set(CORNERS) - set(used)}"
    assert datasheet.corner_colour("ss_new") == datasheet.corner_colour("ss_new")


def test_milestone_shows_each_rows_hand_analysis(lna_table):
    t = spec.load("lna")
    t.milestone = {"date": "first milestone", "rows": {"s21_140": {"status": "confirmed", "why": "hand analysis"}}}
    text = "\n".join(datasheet.section_milestone(t))
    assert "| s21_140 | >= 18 dB | confirmed |" in text and "hand analysis" in text
    assert "- date: first milestone" in text and "| pdc | <= 60 mW | not stated |" in text


def test_layout_picture_copied(tmp_path):
    import matplotlib.pyplot as plt
    png = tmp_path / "lay.png"
    plt.imsave(png, np.zeros((4, 4)))
    md = datasheet.write(stage_report(), png, tmp_path / "ds" / "datasheet-stage.md")
    assert (tmp_path / "ds" / "datasheet-stage" / "layout.png").exists()
    assert "(datasheet-stage/layout.png)" in md.read_text()
    assert datasheet._layout_picture(png, tmp_path) == ["## Layout", "", f"![layout]({tmp_path.name}/layout.png)", ""]


# --------------------------------------------------------------------------------------------- the stage
def stage_report() -> signoff.Report:
    table = spec.load("stage")
    rep = signoff.Report("stage")
    for v in table.views:
        for c in table.corners:
            s11, s21, s12, s22 = _sparams(F_SP, c, v)
            s21 = s21 / 10 ** (14 / 20)
            pin, pout = _compression(7.0)
            rep.curves[(v, c)] = {"f_hz": F_SP, "s11": s11, "s21": s21, "s12": s12, "s22": s22,
                                  "nf_db": 5 + ((F_SP - 140e9) / 60e9) ** 2, "pin_dbm": pin, "pout_dbm": pout}
            rep.figures += [spec.Figure(r, c, v, r.limit) for r in table.rows]
        rep.mc[v] = {"runs": 20, "seed": table.mc.get("seed", 1), "ic_ma": list(6.4 + 0.2 * np.sin(range(20))),
                     "pdc_mw": list(15 + np.cos(range(20))), "ic_mean_ma": 6.4, "ic_sigma_ma": 0.14,
                     "mc_pdc_max": 16.0, "mc_s21_140_min": 6.5}
        rep.figures += [spec.Figure(r, "mc", v, r.limit) for r in table.mc_rows]
    rep.drc, rep.lvs = {"errors": 0, "rules_checked": 862}, {"match": True}
    rep.layout = {"area_mm2": 0.05, "bbox_um": [200, 250]}
    rep.faults = [{"fault": "nx_half", "what": "emitter multiplicity halved", "check": "spec", "caught": True,
                   "detail": "s21_140 fails"}]
    return rep


def test_stage_datasheet(tmp_path):
    md = datasheet.write(stage_report(), out=tmp_path / "datasheet-stage.md")
    text = md.read_text()
    for s in ("# Datasheet: `stage`", "## Specification, worst case over corners", "## Monte Carlo", "## Sign-off",
              "## Plots", "## Full table"):
        assert s in text
    for name in ("sparams.png", "nf.png", "p1db.png", "mc.png"):
        assert (tmp_path / "datasheet-stage" / name).exists()
        assert f"(datasheet-stage/{name})" in text
    assert not (tmp_path / "datasheet").exists()


def test_stage_datasheet_passes_on_the_gated_views_only(tmp_path):
    """The stage's schematic view is printed, not gated: a miss there leaves the row's pass at yes (its column says
    so); the same miss on the annotated view makes it NO."""
    table = spec.load("stage")
    r = table.row("s21_140")
    for view, want in (("schematic", "yes"), ("annotated", "NO")):
        rep = stage_report()
        rep.figures.append(spec.Figure(r, "hbt_wcs", view, r.limit - 1.0))
        text = datasheet.write(rep, out=tmp_path / view / "datasheet-stage.md").read_text()
        line = next(ln for ln in text.splitlines() if ln.startswith("| s21_140 |"))
        assert line.endswith(f"| {want} |"), line
        assert "| schematic (printed, not gated) | annotated | extracted | pass |" in text
