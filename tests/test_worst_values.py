"""Every worst, least or greatest value that is judged or reported, on small unequal inputs given in both orders:
each test fails when min and max change places (or when a NaN, the value that could not be measured, stops being the
worst). No kit: each test calls the function that computes the value, with hand-made inputs.

    NF over the band (worst = highest)         measure.worst_in_band (benches.run_sp, run_noise: nf_band, s11_band)
    S21 over the band (least) and flatness     measure.least_in_band, measure.flatness_db
    mu over 1-300 GHz (lowest, and where)      measure.least (benches.run_stab: mu_min, mu_min_f_ghz)
    the highest Vce                            benches.highest (benches.run_op: vce_max)
    the band edges (lower = least frequency)   measure.bandwidth_3db, benches.band_edges
    the band's cover (least S21 over the band) measure.band_cover_db, benches.band_cover (also
                                               tests/test_band_cover.py: two dips in both orders)
    the moonshot's worst corner                signoff.moonshot (worst by margin, both senses)
    the views' worst corner                    signoff.format_views
    the datasheet's worst columns              datasheet.worst, section_summary, section_moonshot, write_stage
    the MC min and max                         benches.mc_stage_result, benches.mc_result (S21 min, NF max,
                                               PDC max, mean + 3 sigma)
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from lumnet import benches, datasheet, measure, signoff, spec

NAN = float("nan")
F_BAND = np.array([125e9, 135e9, 145e9, 155e9])
ORDERS = [pytest.param(False, id="as-given"), pytest.param(True, id="reversed")]


def _order(values, reverse: bool):
    return list(values)[::-1] if reverse else list(values)


# --------------------------------------------------------------------------------------------- over a band
@pytest.mark.parametrize("reverse", ORDERS)
def test_nf_over_the_band_is_the_highest(reverse):
    nf = _order([5.0, 7.5, 6.0, 5.5], reverse)
    assert measure.worst_in_band(F_BAND, nf, 125e9, 155e9) == 7.5
    # a point outside the band does not count, whatever its value
    f = np.append(F_BAND, 170e9)
    assert measure.worst_in_band(f, nf + [9.0], 125e9, 155e9) == 7.5
    assert math.isnan(measure.worst_in_band(F_BAND, _order([5.0, NAN, 6.0, 5.5], reverse), 125e9, 155e9))


@pytest.mark.parametrize("reverse", ORDERS)
def test_s21_over_the_band_least_and_flatness(reverse):
    g = _order([8.0, 10.0, 9.0, 7.0], reverse)
    assert measure.least_in_band(F_BAND, g, 125e9, 155e9) == 7.0
    # peak over the whole sweep (12 dB at 170 GHz, outside the band) minus the least inside it
    f = np.append(F_BAND, 170e9)
    assert measure.flatness_db(f, g + [12.0], 125e9, 155e9) == pytest.approx(5.0)
    assert measure.flatness_db(F_BAND, g, 125e9, 155e9) == pytest.approx(3.0)


@pytest.mark.parametrize("reverse", ORDERS)
def test_bench_band_rows_use_the_worst_point(reverse, monkeypatch, tmp_path):
    """benches.run_sp on a planted sp.dat: nf_band the highest NF in 125-155 GHz, s11_band the highest S11, s21_flat
    the peak less the least in-band S21; the points in either order along the band."""
    f = np.linspace(100e9, 180e9, 9)                           # 100, 110, ..., 180 GHz: 130-150 GHz in the band
    nf_sim = np.array([3.0, 3.0, 3.0, 6.0, 4.0, 5.0, 3.0, 9.0, 9.0])
    s11_db = np.array([-5.0, -5.0, -5.0, -12.0, -11.0, -14.0, -13.0, -2.0, -2.0])
    s21 = np.array([1.0, 2.0, 2.0, 3.0, 4.0, 3.5, 2.5, 1.0, 0.5])
    if reverse:         # the same values mirrored about 140 GHz: the worst points change frequency, not value
        nf_sim, s11_db, s21 = nf_sim[::-1], s11_db[::-1], s21[::-1]
    _planted_sp(monkeypatch, tmp_path, f, s11_db, s21, nf_sim)
    out = benches.run_sp("stage", None, "typ", tmp_path / "run", sweep=dict(points=9, f1=100e9, f2=180e9))
    assert out["nf_band"] == pytest.approx(float(measure.nf_ieee_db(6.0)))
    assert out["s11_band"] == pytest.approx(-11.0)
    assert out["s21_flat"] == pytest.approx(4.0 - 3.0)             # in band: 3.0, 4.0, 3.5 dB (or reversed)
    assert out["ripple"] == pytest.approx(4.0 - 3.0)
    # band_cover: the least S21 over 125-155 GHz (interpolated at the ends: 2.5 dB at 125, or at 155 reversed)
    # against peak - 3 dB; the greatest would give 4.0 - 1.0
    assert out["band_cover"] == pytest.approx(2.5 - (4.0 - 3.0))
    assert out["band_cover_at"] == pytest.approx(155.0 if reverse else 125.0)


def _planted_sp(monkeypatch, tmp_path, f, s11_db, s21_db, nf_sim):
    """ngspice.run replaced: the deck is not run, its sp.dat holds the given curves (S12, S22 small) in wrdata's
    layout: f, re, im for each S-parameter, then f, NF and f, NFmin."""
    from lumnet import ngspice
    rows = []
    for k in range(len(f)):
        row = []
        for mag_db in (s11_db, s21_db, np.full_like(f, -40.0), np.full_like(f, -15.0)):
            row += [f[k], 10 ** (mag_db[k] / 20), 0.0]
        row += [f[k], nf_sim[k], f[k], nf_sim[k]]
        rows.append(row)
    data = np.array(rows)

    def fake_run(text, folder, name="deck.sp", files=None):
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "sp.dat", data)
        return ngspice.Run(folder / name, folder, "")
    monkeypatch.setattr(benches, "render", lambda *a, **k: "* planted\n")
    monkeypatch.setattr(ngspice, "run", fake_run)


# --------------------------------------------------------------------------------------------- mu over 1-300 GHz
@pytest.mark.parametrize("reverse", ORDERS)
def test_mu_is_the_lowest_and_where_it_sits(reverse):
    f = np.array([1e9, 100e9, 200e9, 300e9])
    mu = _order([1.8, 1.05, 2.5, 3.0], reverse)
    low, at = measure.least(f, mu)
    assert low == 1.05
    assert at == (200e9 if reverse else 100e9)
    low, at = measure.least(f, _order([1.8, NAN, 2.5, 3.0], reverse))
    assert math.isnan(low) and at == (200e9 if reverse else 100e9)


# --------------------------------------------------------------------------------------------- the highest Vce
@pytest.mark.parametrize("reverse", ORDERS)
def test_highest_vce(reverse):
    vce = dict(_order([("xq1", 0.85), ("xq2", 1.35), ("xqr", 0.7)], reverse))
    assert benches.highest(vce) == 1.35
    with_nan = dict(_order([("xq1", 0.85), ("xq2", NAN)], reverse))
    assert math.isnan(benches.highest(with_nan))            # Python's max() would keep 0.85 in one of the orders
    with pytest.raises(ValueError, match="no HBT"):
        benches.highest({})


# --------------------------------------------------------------------------------------------- band edges
@pytest.mark.parametrize("mirror", ORDERS)
def test_band_edges_lower_is_the_least_frequency(mirror):
    """An S21 with its -3 dB points at 120 and 165 GHz (or, mirrored about 140 GHz, at 115 and 160): the lower edge
    is the lesser frequency, the upper the greater, whichever side falls faster."""
    f = np.linspace(60e9, 220e9, 1601)
    lo_true, hi_true = (115e9, 160e9) if mirror else (120e9, 165e9)
    pk = 135e9 if mirror else 145e9
    # piecewise-linear in f: 20 dB peak, falling 3 dB to each edge
    g = np.where(f <= pk, 20 - 3 * (pk - f) / (pk - lo_true), 20 - 3 * (f - pk) / (hi_true - pk))
    lo, hi = measure.bandwidth_3db(f, g)
    assert lo == pytest.approx(lo_true, abs=1e6) and hi == pytest.approx(hi_true, abs=1e6)
    e = benches.band_edges(f, g)
    assert e["f3db_lo"] == pytest.approx(lo_true / 1e9, abs=1e-3)
    assert e["f3db_hi"] == pytest.approx(hi_true / 1e9, abs=1e-3)
    assert e["bw3db"] == pytest.approx((hi_true - lo_true) / 1e9, abs=1e-3)
    # an edge the sweep does not reach reads NaN on purpose (a figure that fails its row), the other stays
    cut = f >= 130e9 if not mirror else f <= 150e9
    e = benches.band_edges(f[cut], g[cut])
    assert math.isnan(e["f3db_lo"] if not mirror else e["f3db_hi"])
    assert e["f3db_hi" if not mirror else "f3db_lo"] == pytest.approx((hi_true if not mirror else lo_true) / 1e9,
                                                                      abs=1e-3)


# --------------------------------------------------------------------------------------------- the moonshot
def _table(rows, moonshot):
    return spec.Table("x", ["typ", "hbt_wcs"], ["schematic", "annotated"], rows, moonshot=moonshot)


@pytest.mark.parametrize("reverse", ORDERS)
def test_moonshot_worst_corner_both_senses(reverse):
    """signoff.moonshot: the worst corner by margin: the lowest S21 (>=), the highest NF (<=), per view; a NaN is
    the worst of all."""
    s21 = spec.Row("x", "s21_140", "s21", "dB", ">=", 18.0, "b")
    nf = spec.Row("x", "nf_band", "nf", "dB", "<=", 8.0, "b")
    t = _table([s21, nf], {"s21_140": (">=", 23.0), "nf_band": ("<=", 6.5)})
    vals = {"s21_140": [("typ", 24.0), ("hbt_wcs", 21.0)], "nf_band": [("typ", 6.0), ("hbt_wcs", 7.2)]}
    figs = [spec.Figure(r, c, "schematic", v) for r in (s21, nf) for c, v in _order(vals[r.id], reverse)]
    got = {(rid, view): (corner, value, ok) for rid, view, corner, value, _, ok in signoff.moonshot(figs, t)}
    assert got[("s21_140", "schematic")] == ("hbt_wcs", 21.0, False)
    assert got[("nf_band", "schematic")] == ("hbt_wcs", 7.2, False)
    # both met at every corner: the worst is still the least S21 and the greatest NF, and it is reached
    vals = {"s21_140": [("typ", 25.0), ("hbt_wcs", 23.5)], "nf_band": [("typ", 5.0), ("hbt_wcs", 6.4)]}
    figs = [spec.Figure(r, c, "annotated", v) for r in (s21, nf) for c, v in _order(vals[r.id], reverse)]
    got = {(rid, view): (corner, value, ok) for rid, view, corner, value, _, ok in signoff.moonshot(figs, t)}
    assert got[("s21_140", "annotated")] == ("hbt_wcs", 23.5, True)
    assert got[("nf_band", "annotated")] == ("hbt_wcs", 6.4, True)
    figs = [spec.Figure(s21, c, "schematic", v) for c, v in _order([("typ", 24.0), ("hbt_wcs", NAN)], reverse)]
    (rid, view, corner, value, _, ok), = signoff.moonshot(figs, t)
    assert corner == "hbt_wcs" and math.isnan(value) and not ok


@pytest.mark.parametrize("reverse", ORDERS)
def test_views_side_by_side_worst_corner_both_senses(reverse):
    """signoff.format_views: per view typ and the worst corner: the least S21, the greatest NF."""
    s21 = spec.Row("x", "s21_140", "s21", "dB", ">=", 18.0, "b")
    nf = spec.Row("x", "nf_band", "nf", "dB", "<=", 8.0, "b")
    t = spec.Table("x", ["typ", "hbt_bcs", "hbt_wcs"], ["schematic"], [s21, nf])
    vals = {"s21_140": [("typ", 22.0), ("hbt_bcs", 24.0), ("hbt_wcs", 20.5)],
            "nf_band": [("typ", 6.0), ("hbt_bcs", 7.1), ("hbt_wcs", 6.6)]}
    figs = [spec.Figure(r, c, "schematic", v) for r in (s21, nf) for c, v in _order(vals[r.id], reverse)]
    text = signoff.format_views(figs, t)
    line = {ln.split()[0]: ln for ln in text.splitlines()[2:]}
    assert line["s21_140"].split()[1:5] == ["22.00", "/", "20.50", "hbt_wcs"]
    assert line["nf_band"].split()[1:5] == ["6.00", "/", "7.10", "hbt_bcs"]


# --------------------------------------------------------------------------------------------- the datasheet
@pytest.mark.parametrize("reverse", ORDERS)
def test_datasheet_worst_both_senses(reverse):
    hi_good = dict(_order([("typ", 21.0), ("hbt_wcs", 18.5), ("cap_bcs", 22.0)], reverse))
    lo_good = dict(_order([("typ", 6.0), ("hbt_wcs", 7.4), ("cap_bcs", 5.0)], reverse))
    assert datasheet.worst(hi_good, ">=") == ("hbt_wcs", 18.5)
    assert datasheet.worst(hi_good, ">") == ("hbt_wcs", 18.5)
    assert datasheet.worst(lo_good, "<=") == ("hbt_wcs", 7.4)
    assert datasheet.worst(lo_good, "<") == ("hbt_wcs", 7.4)
    for missing in (NAN, None):                      # a NaN, or a figure without a value: the worst corner
        c, v = datasheet.worst(dict(_order([("typ", 21.0), ("hbt_wcs", missing)], reverse)), ">=")
        assert c == "hbt_wcs" and math.isnan(v)
    assert datasheet.worst({}, ">=") is None


def _rep(block, rows_vals: dict, views=("schematic",)):
    rep = signoff.Report(block)
    for (row, view), cv in rows_vals.items():
        rep.figures += [spec.Figure(row, c, view, v) for c, v in cv]
    return rep


@pytest.mark.parametrize("reverse", ORDERS)
def test_datasheet_summary_and_moonshot_columns(reverse):
    """The LNA datasheet's 'worst corner per view' and moonshot columns: the least S21, the greatest NF; a NaN corner
    is shown as that corner, n/a."""
    s21 = spec.Row("lna", "s21_140", "S21", "dB", ">=", 18.0, "b")
    nf = spec.Row("lna", "nf_band", "NF", "dB", "<=", 8.0, "b")
    t = spec.Table("lna", ["typ", "hbt_wcs"], ["schematic"], [s21, nf],
                   moonshot={"s21_140": (">=", 23.0), "nf_band": ("<=", 6.5)})
    rep = _rep("lna", {(s21, "schematic"): _order([("typ", 21.0), ("hbt_wcs", 19.0)], reverse),
                       (nf, "schematic"): _order([("typ", 6.2), ("hbt_wcs", 7.7)], reverse)})
    text = "\n".join(datasheet.section_summary(rep, t, ["schematic"]))
    assert "| s21_140 |" in text and "19.00 (hbt_wcs)" in text and "21.00" not in text
    assert "7.70 (hbt_wcs)" in text and "6.20" not in text
    moon = "\n".join(datasheet.section_moonshot(rep, t, ["schematic"]))
    assert "19.00 (hbt_wcs)" in moon and "7.70 (hbt_wcs)" in moon
    for missing in (NAN, None):
        rep = _rep("lna", {(s21, "schematic"): _order([("typ", 21.0), ("hbt_wcs", missing)], reverse),
                           (nf, "schematic"): _order([("typ", 6.2), ("hbt_wcs", 7.7)], reverse)})
        text = "\n".join(datasheet.section_summary(rep, t, ["schematic"]))
        line = next(ln for ln in text.splitlines() if ln.startswith("| s21_140 |"))
        assert "n/a (hbt_wcs)" in line and line.endswith("| NO |"), line


@pytest.mark.parametrize("reverse", ORDERS)
def test_stage_datasheet_worst_column(reverse, tmp_path):
    """The stage datasheet's 'worst case over corners' column (datasheet.write_stage): the least S21, the greatest
    DC power, on every view; a NaN corner shows as n/a (Python's min/max would keep or drop it by its place)."""
    from test_datasheet import stage_report
    table = spec.load("stage")
    s21, pdc = table.row("s21_140"), table.row("pdc")
    vals = {s21: [("typ", s21.limit + 2.0), ("hbt_wcs", s21.limit + 0.5), ("hbt_bcs", s21.limit + 3.0)],
            pdc: [("typ", pdc.limit - 3.0), ("hbt_bcs", pdc.limit - 1.0), ("hbt_wcs", pdc.limit - 4.0)]}

    def table_line(vals, out):
        rep = stage_report()
        rep.figures = [f for f in rep.figures if f.row not in vals]
        rep.figures += [spec.Figure(r, c, v, x) for r, cv in vals.items() for v in table.views
                        for c, x in _order(cv, reverse)]
        text = datasheet.write(rep, out=out).read_text()
        return {r.id: next(ln for ln in text.splitlines() if ln.startswith(f"| {r.id} |")).split(" | ")[4:-1]
                for r in vals}
    got = table_line(vals, tmp_path / "a" / "ds.md")
    assert got["s21_140"] == [f"{s21.limit + 0.5:.2f}"] * len(table.views)
    assert got["pdc"] == [f"{pdc.limit - 1.0:.2f}"] * len(table.views)
    vals[s21] = vals[s21][:1] + [("hbt_wcs", NAN)]
    got = table_line(vals, tmp_path / "b" / "ds.md")
    assert got["s21_140"] == ["n/a"] * len(table.views)


# --------------------------------------------------------------------------------------------- the Monte Carlo
def _lna_mc(reverse, **change):
    n = 4
    base = dict(icc=[0.020, 0.024, 0.022, 0.021], ic={"1": [5.6e-3, 5.7e-3, 5.5e-3, 5.9e-3]},
                s21=[22.0, 19.5, 23.0, 21.0], nf=[6.4, 6.9, 6.2, 6.5])
    base.update(change)
    rev = (lambda v: v[::-1]) if reverse else (lambda v: v)
    return benches.mc_stage_result(n, 1, rev(base["icc"]), {k: rev(v) for k, v in base["ic"].items()},
                                   rev(base["s21"]), rev(base["nf"]))


@pytest.mark.parametrize("reverse", ORDERS)
def test_mc_min_max_and_three_sigma(reverse):
    r = _lna_mc(reverse)
    assert r["mc_s21_140_min"] == 19.5
    assert r["mc_nf_140_max"] == 6.9
    assert r["mc_pdc_max"] == pytest.approx(2.0 * 0.024 * 1e3)
    pdc = 2.0 * np.array([0.020, 0.024, 0.022, 0.021]) * 1e3
    assert r["mc_pdc_3sigma"] == pytest.approx(pdc.mean() + 3 * pdc.std(ddof=1))
    assert r["mc_pdc_3sigma"] > r["mc_pdc_max"] > pdc.mean()          # + 3 sigma, not - 3 sigma
    ic = np.array([5.6e-3, 5.7e-3, 5.5e-3, 5.9e-3])
    assert r["mc_ic1_sigma"] == pytest.approx(100 * ic.std(ddof=1) / ic.mean())


@pytest.mark.parametrize("reverse", ORDERS)
def test_mc_nan_run_is_the_worst(reverse):
    r = _lna_mc(reverse, s21=[22.0, NAN, 23.0, 21.0], nf=[6.4, 6.9, NAN, 6.5])
    assert math.isnan(r["mc_s21_140_min"]) and math.isnan(r["mc_nf_140_max"])
    assert r["nan_runs"]["s21_140"] == [2 if reverse else 1] and r["nan_runs"]["nf_140"] == [1 if reverse else 2]
    assert not math.isnan(r["mc_pdc_max"])                       # the other figures stand on their own runs


@pytest.mark.parametrize("reverse", ORDERS)
def test_stage_mc_min_max(reverse):
    icc = _order([7.0e-3, 8.0e-3, 7.5e-3], reverse)
    s21 = _order([7.5, 6.2, 7.0], reverse)
    r = benches.mc_result(3, 1, icc, _order([1.0e-3, 1.1e-3, 0.9e-3], reverse), s21)
    assert r["mc_pdc_max"] == pytest.approx(16.0) and r["mc_s21_140_min"] == 6.2
