"""The band row's cover of 125-155 GHz in dB of S21 (lumnet.measure.band_cover_db, benches.band_cover, the LNA's row
band_cover): how near the -3 dB band around the peak is to splitting, where the edges' distance from 125 and 155 GHz
says nothing of it. No kit: hand-made curves, and case c-3 (the LNA's own S21 on the annotated view at hbt_bcs, and
the same curve 0.02 dB lower over 128-135 GHz: tests/fixtures/cases/c-3).

- case c-3: the first curve covers the band by 0.0055 dB (a pass, its margin so printed), the second does not (the
  lower edge jumps to 133.09 GHz, and both the edge row and the cover row fail);
- the gate at its limit: a dip 0.01 dB above peak - 3 dB passes, 0.01 dB below fails, at each end of the band and
  between them; the stretch from the band to a peak outside it counts (a dip there splits the band too);
- the least of two dips of unequal depth, in both orders (min for max would show);
- the cover's verdict equals the edge rows' verdict on every one of 400 seeded random curves (it says nothing the
  edges do not: it says how near);
- NaN, an empty sweep and a sweep that misses part of the band: NaN or an error, never a number.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from lumnet import ROOT, benches, measure, spec

CASE = ROOT / "tests" / "fixtures" / "cases" / "c-3"
SHARED = ROOT.parent / "shared" / "cases" / "c-3"
LNA = spec.load("lna")
COVER, LO, HI, BW = (LNA.row(r) for r in ("band_cover", "f3db_lo", "f3db_hi", "bw3db"))


def _csv(name: str) -> tuple[np.ndarray, np.ndarray]:
    d = np.loadtxt(CASE / name, delimiter=",", comments="#", skiprows=2)
    return d[:, 0], d[:, 1]


def _figs(f, g) -> dict:
    return benches.band_edges(f, g) | benches.band_cover(f, g)


# --------------------------------------------------------------------------------------------- case c-3
def test_case_c3_is_the_shared_case():
    for name in ("README.md", "s21_lna_annotated_hbt_bcs.csv", "s21_dip_0p02db_deeper.csv"):
        assert (CASE / name).exists(), f"{CASE / name}: the case's file is missing"
        if SHARED.exists():
            assert (CASE / name).read_bytes() == (SHARED / name).read_bytes(), f"{CASE / name}: copy it again"


def test_case_c3_the_lna_curve_covers_by_five_thousandths_of_a_db():
    f, g = _csv("s21_lna_annotated_hbt_bcs.csv")
    d = _figs(f, g)
    assert d["band_cover"] == pytest.approx(30.9709 - (33.9654 - 3.0), abs=2e-4)       # +0.0055 dB
    assert d["band_cover_at"] == pytest.approx(131.0)
    assert COVER.passes(d["band_cover"]) and COVER.margin(d["band_cover"]) < 0.01
    assert "0.0055" in spec.format_table([spec.Figure(COVER, "hbt_bcs", "annotated", d["band_cover"])])
    # the edges pass with their 32 GHz: the cover row, not the edges' GHz, says how near the band is to splitting
    assert LO.passes(d["f3db_lo"]) and LO.margin(d["f3db_lo"]) > 30


def test_case_c3_the_dip_0p02_db_deeper_splits_the_band():
    f, g = _csv("s21_dip_0p02db_deeper.csv")
    d = _figs(f, g)
    assert d["f3db_lo"] == pytest.approx(133.09, abs=0.01)
    assert d["band_cover"] == pytest.approx(0.0055 - 0.02, abs=2e-4) and d["band_cover_at"] == pytest.approx(131.0)
    assert not COVER.passes(d["band_cover"]) and not LO.passes(d["f3db_lo"])
    assert BW.passes(d["bw3db"])             # still 30 GHz wide, but not over 125-155 GHz


# --------------------------------------------------------------------------------------------- at the limit
F = np.linspace(60e9, 220e9, 161)


def _curve(dip_ghz: float, depth: float, peak_ghz: float = 140.0, width: float = 60.0) -> np.ndarray:
    """A broad band (peak 20 dB at peak_ghz, -3 dB some 40+ GHz either side) with a 2 GHz-wide dip at dip_ghz whose
    floor sits `depth` dB above peak - 3 dB (negative: below)."""
    g = 20.0 - 3.0 * ((F / 1e9 - peak_ghz) / width) ** 2
    floor = 17.0 + depth
    g = np.where(np.abs(F / 1e9 - dip_ghz) <= 1.0, np.minimum(g, floor), g)
    return g


@pytest.mark.parametrize("dip", [125.0, 133.0, 155.0])
@pytest.mark.parametrize("depth, ok", [(0.01, True), (-0.01, False)])
def test_a_dip_just_above_or_below_the_level(dip, depth, ok):
    d = _figs(F, _curve(dip, depth))
    assert d["band_cover"] == pytest.approx(depth, abs=1e-9) and d["band_cover_at"] == pytest.approx(dip, abs=1.0)
    assert COVER.passes(d["band_cover"]) is ok
    assert (LO.passes(d["f3db_lo"]) and HI.passes(d["f3db_hi"])) is ok


@pytest.mark.parametrize("depth, ok", [(0.01, True), (-0.01, False)])
def test_the_stretch_between_the_band_and_a_peak_outside_it_counts(depth, ok):
    """Peak at 168 GHz, the dip at 161 GHz: outside 125-155 GHz, between the band and the peak."""
    g = _curve(161.0, depth, peak_ghz=168.0, width=80.0)
    d = _figs(F, g)
    assert d["band_cover"] == pytest.approx(depth, abs=1e-9) and d["band_cover_at"] == pytest.approx(161.0, abs=1.0)
    assert COVER.passes(d["band_cover"]) is ok and LO.passes(d["f3db_lo"]) is ok
    # the same dip beyond the peak (at 175 GHz) is outside the stretch and does not count
    d2 = _figs(F, _curve(175.0, depth, peak_ghz=168.0, width=80.0))
    assert d2["band_cover"] > 0.5


@pytest.mark.parametrize("reverse", [False, True], ids=["deeper-low", "deeper-high"])
def test_the_least_of_two_dips_in_both_orders(reverse):
    a, b = (128.0, 0.8), (150.0, 0.3)
    if reverse:
        a, b = (128.0, 0.3), (150.0, 0.8)
    g = np.minimum(_curve(a[0], a[1]), _curve(b[0], b[1]))
    d = _figs(F, g)
    assert d["band_cover"] == pytest.approx(0.3, abs=1e-9)
    assert d["band_cover_at"] == pytest.approx(128.0 if reverse else 150.0, abs=1.0)


def test_the_cover_verdict_is_the_edges_verdict_on_random_curves():
    """400 seeded curves: a band with both edges inside the sweep (an edge off the sweep reads NaN and fails its
    row, whatever the cover), a peak anywhere in 110-170 GHz, one to three dips of random depth and place. The cover
    passes exactly when both edge rows pass."""
    rng = np.random.default_rng(20261217)
    seen = {True: 0, False: 0}
    for _ in range(400):
        g = _curve(60.0, 5.0, peak_ghz=rng.uniform(110, 170), width=rng.uniform(20, 45))
        for _ in range(int(rng.integers(1, 4))):
            g = np.minimum(g, _curve(rng.uniform(100, 180), rng.uniform(-0.5, 0.5), width=1e9))
        d = _figs(F, g)
        assert not (math.isnan(d["f3db_lo"]) or math.isnan(d["f3db_hi"])), d
        edges = LO.passes(d["f3db_lo"]) and HI.passes(d["f3db_hi"])
        assert COVER.passes(d["band_cover"]) is edges, d
        seen[edges] += 1
    assert min(seen.values()) > 50, seen                # both verdicts are exercised


# --------------------------------------------------------------------------------------------- nothing to measure
def test_nan_empty_or_short_sweeps_are_never_a_number():
    g = _curve(140.0, 1.0)
    g[30] = math.nan
    assert math.isnan(benches.band_cover(F, g)["band_cover"])
    assert not COVER.passes(benches.band_cover(F, g)["band_cover"])
    with pytest.raises(measure.EmptySweep):
        benches.band_cover([], [])
    short = F < 150e9
    with pytest.raises(ValueError, match="does not cover the band"):
        benches.band_cover(F[short], _curve(140.0, 1.0)[short])
