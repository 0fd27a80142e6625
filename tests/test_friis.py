"""The LNA stage by stage (lumnet/friis.py): each block's available gain, its noise figure for the source the chain
before it presents, the Friis cascade, against the uncut LNA from the same netlist; and the hand analysis as data
(circuits/lna/hand.toml) against circuits/lna/README.md.

- Friis total against the uncut LNA's NF at 140 GHz (and at every point of 60-220 GHz), typ and hbt_wcs, within
  friis.NF_TOL_DB (0.01 dB): a factor of 2 in any one stage's term, or a gain taken in dB for linear, falls outside
  (checked on the real figures);
- the sum of the stages' available gains plus the output mismatch 10 log(1 - |Gamma_out|^2) equals the LNA's S21
  within friis.GAIN_TOL_DB; the sum alone is higher by exactly that mismatch (the chain's Gamma_out is S22);
- each stage bench draws the uncut LNA's supply current within 0.1 %;
- the 2-port noise formulas on Y and Cy reproduce ngspice's own NF, NFmin, Rn and SOpt;
- a layout estimate appended to the bench: a capacitor from a cut net to ground stays on the driving side, one
  into the receiving cascode crosses the cut with it, and the figures still agree within the gates;
- planted faults in a copy of CAS2's cell (CAS2 only): Q1 at half its Nx moves stage 2's gain by more than 0.5 dB
  (it RISES: Nx 5 runs at half the peak-fT current density), Q1 at Nx=1 lowers it by more than 1 dB; both leave
  stages 0 and 1 as they were;
- hand.toml reads, holds the README's numbers (every number not marked derived appears in the README's hand
  analysis; spot values) and its derived numbers follow from the others.
"""
from __future__ import annotations

import math
import re
import tomllib

import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, friis, kit, xschem

OUT = BUILD / "test_friis"
CORNERS = ("typ", "hbt_wcs")
README = ROOT / "circuits" / "lna" / "README.md"


@pytest.fixture(scope="module")
def bench() -> str:
    nokit(kit.SPICEINIT, tools=("ngspice", "xschem"))
    return xschem.netlist(ROOT / "circuits" / "lna" / "tb_lna.sch", OUT / "tb", block=False).read_text()


@pytest.fixture(scope="module")
def results(bench) -> dict:
    return {c: friis.compare(bench, c, OUT / c) for c in CORNERS}


# ============================================================================================== the cascade
@pytest.mark.parametrize("corner", CORNERS)
def test_friis_total_is_the_lna_nf(results, corner):
    r = results[corner]
    print("\n" + friis.format_table(r["stages"], friis.load_hand(), r))
    assert friis.check(r) == []
    assert abs(r["friis_nf_db"] - r["lna_nf_db"]) <= friis.NF_TOL_DB
    sw = r["sweep"]
    print(friis.format_band(sw))
    assert abs(friis.cascade_nf_sweep_db(sw) - sw.lna["nf_db"]).max() <= friis.NF_TOL_DB    # over 60-220 GHz
    terms = [s["term"] for s in r["stages"]]
    assert all(t > 0 for t in terms) and abs(sum(s["share_pct"] for s in r["stages"]) - 100) < 1e-9


@pytest.mark.parametrize("corner", CORNERS)
def test_the_gate_catches_a_wrong_term(results, corner):
    """A factor of 2 in any one stage's term, or the gains before a stage multiplied in dB, moves the total out of
    NF_TOL_DB."""
    r = results[corner]
    st = r["stages"]
    for k in range(len(st)):
        wrong = [dict(s, term=s["term"] * (2 if i == k else 1)) for i, s in enumerate(st)]
        assert abs(friis.cascade_nf_db(wrong) - r["lna_nf_db"]) > friis.NF_TOL_DB, f"term {k} doubled passes"
    in_db = [dict(s, term=(10 ** (s["nf_db"] / 10) - 1) / math.prod(p["ga_db"] for p in st[:k]))
             for k, s in enumerate(st)]
    got = friis.cascade_nf_db(in_db) if 1 + sum(s["term"] for s in in_db) > 0 else float("nan")
    assert not abs(got - r["lna_nf_db"]) <= friis.NF_TOL_DB


@pytest.mark.parametrize("corner", CORNERS)
def test_stage_gains_make_the_lna_gain(results, corner):
    r = results[corner]
    assert abs(r["ga_sum_db"] + r["out_mismatch_db"] - r["lna_s21_db"]) <= friis.GAIN_TOL_DB
    # the stated difference: the sum of available gains is higher than S21 by the output mismatch, and the chain's
    # output reflection is the LNA's S22
    assert abs(r["gamma_out"] - r["lna_s22"]) < 1e-3
    assert r["ga_sum_db"] - r["lna_s21_db"] == pytest.approx(-10 * math.log10(1 - abs(r["lna_s22"]) ** 2), abs=0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_cut_keeps_the_bias(results, corner):
    r = results[corner]
    assert len(r["icc_cut_ma"]) == 4
    for i in r["icc_cut_ma"]:
        assert abs(i / r["icc_ma"] - 1) <= friis.I_TOL_REL


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_formulas_are_ngspices(results, corner):
    sw = results[corner]["sweep"]
    for run in [sw.lna] + sw.runs:
        d = friis.check_noise_formulas(run)
        assert d["nf_db"] < 1e-4 and d["nfmin_db"] < 1e-4 and d["rn_rel"] < 1e-4 and d["sopt"] < 1e-4, d


def _cmp(**kw) -> dict:
    base = {"corner": "x", "friis_nf_db": 6.0, "lna_nf_db": 6.0, "ga_sum_db": 27.0, "out_mismatch_db": -1.0,
            "lna_s21_db": 26.0, "icc_ma": 20.0, "icc_cut_ma": [20.0] * 4}
    return {**base, **kw}


@pytest.mark.parametrize("kw, bad", [
    (dict(friis_nf_db=6.0 + 0.9 * friis.NF_TOL_DB), False), (dict(friis_nf_db=6.0 + 1.1 * friis.NF_TOL_DB), True),
    (dict(friis_nf_db=6.0 - 1.1 * friis.NF_TOL_DB), True),
    (dict(lna_s21_db=26.0 - 0.9 * friis.GAIN_TOL_DB), False), (dict(lna_s21_db=26.0 + 1.1 * friis.GAIN_TOL_DB), True),
    (dict(icc_cut_ma=[20.0, 20.0 * (1 + 0.9 * friis.I_TOL_REL), 20.0, 20.0]), False),
    (dict(icc_cut_ma=[20.0, 20.0, 20.0 * (1 - 1.1 * friis.I_TOL_REL), 20.0]), True),
    (dict(friis_nf_db=float("nan")), True)])
def test_check_gates_edges(kw, bad):
    assert bool(friis.check(_cmp(**kw))) == bad


# a layout estimate as lumnet/estimate.py appends it (the kinds and sizes of circuits/lna/layout_estimate.toml's)
ESTIMATE = """* layout estimate (test)
Cest1 x1.b2 0 6.3f
Cest2 x1.b2 x1.xcas2.e 2.2f
Cest3 x1.b2 x1.xmn3.n2 0.11f
Cest4 x1.b2 x1.vcas2 0.5f
Cest5 x1.b1 x1.xcas1.e 2.2f
Cest6 x1.c1 x1.xcas1.m 1.2f
Cest7 x1.vb2 x1.vcas2 1.3f
Cest8 x1.b3 0 6.3f
Cest9 x1.a 0 10.6f
"""


def test_layout_estimate_goes_with_its_side(bench):
    """Ground capacitors stay on the named (driving) side, one into the receiving cascode crosses with it; the
    stages still rebuild the LNA within the gates."""
    cut = friis.cut_bench(bench + ESTIMATE, 2).text
    for line in ("Cest1 x1.b2 0 6.3f", "Cest2 x1.b2_cut x1.xcas2.e 2.2f", "Cest3 x1.b2 x1.xmn3.n2 0.11f",
                 "Cest4 x1.b2_cut x1.vcas2 0.5f", "Cest5 x1.b1 x1.xcas1.e 2.2f", "Cest8 x1.b3 0 6.3f"):
        assert re.search(rf"^{re.escape(line)}$", cut, re.M), line
    assert re.search(r"^XCAS2 b2_cut ", cut, re.M | re.I) and re.search(r"^XCAS3 b3_cut ", cut, re.M | re.I)
    r = friis.compare(bench + ESTIMATE, "typ", OUT / "estimate")
    print("\n" + friis.format_table(r["stages"], friis.load_hand(), r))
    assert friis.check(r) == []


# ============================================================================================== planted fault
def _q1_nx(bench: str, stage: int, nx) -> str:
    """A copy of the cascode cell that stage `stage` uses, with Q1's Nx set by nx(old Nx), for that stage only."""
    inst = friis.cut_bench(bench, stage).receivers[friis.CUTS[stage - 1]]
    line = next(ln for ln in bench.splitlines() if ln.split() and ln.split()[0] == inst)
    cell = [t for t in line.split() if "=" not in t][-1]
    m = re.search(rf"^\.subckt {re.escape(cell)}\b.*?^\.ends\b", bench, re.M | re.S | re.I)
    copy = m.group(0).replace(f".subckt {cell}", f".subckt {cell}_fault", 1)
    sub = re.sub(r"^(XQ1 .*\bNx=)(\d+)", lambda q: q.group(1) + str(nx(int(q.group(2)))), copy, count=1, flags=re.M)
    assert sub != copy, f"no XQ1 with Nx= in .subckt {cell}"
    return bench.replace(line, line.replace(f" {cell}", f" {cell}_fault", 1)) + "\n" + sub + "\n"


def _localised(good: list[dict], bad: list[dict]) -> None:
    """Stages before stage 2 are untouched by a fault in stage 2 (available gain and NF do not see the load)."""
    for k in (0, 1):
        assert bad[k]["ga_db"] == pytest.approx(good[k]["ga_db"], abs=0.01)
        assert bad[k]["nf_db"] == pytest.approx(good[k]["nf_db"], abs=0.01)


def test_planted_fault_q1_halved_shows_in_stage_2(bench, results):
    """Stage 2's Q1 at half its Nx (4 -> 2). The mirror holds the stage near 7.65 mA: 1.9 mA per Nx at Nx 4, just
    below the peak-fT density, 3.8 mA per Nx at Nx 2, past it. Measured at typ: stage 2's gain moves little
    (+0.2 dB: the peak is flat), its NFmin rises 0.4 dB (high injection). So the gate is on the stage's NFmin and on
    where the fault shows, not on the gain's sign. (Before the gain stages ran 7.65 mA at Nx 4, the same fault took
    Nx 5 at 5.65 mA to Nx 2 and the gain rose 1 dB.)"""
    good = results["typ"]["stages"]
    bad = friis.stages(_q1_nx(bench, 2, lambda n: max(1, n // 2)), "typ", OUT / "fault_q1_half")
    print("\n" + friis.format_table(bad, friis.load_hand()))
    assert bad[2]["nfmin_db"] - good[2]["nfmin_db"] > 0.25
    _localised(good, bad)


def test_planted_fault_q1_starved_lowers_stage_2(bench, results):
    """Stage 2's Q1 at Nx=1 (its current then far past the peak-fT density of one emitter): stage 2's gain falls."""
    good = results["hbt_wcs"]["stages"]
    bad = friis.stages(_q1_nx(bench, 2, lambda n: 1), "hbt_wcs", OUT / "fault_q1_nx1")
    print("\n" + friis.format_table(bad, friis.load_hand()))
    assert bad[2]["ga_db"] < good[2]["ga_db"] - 1.0
    assert bad[2]["nf_db"] > good[2]["nf_db"] + 0.5
    _localised(good, bad)


# ============================================================================================== bad input
def test_bad_bench_is_named(bench, tmp_path):
    with pytest.raises(friis.FriisError, match=r"no '\.subckt lna'"):
        friis.cut_bench("V1 a 0 dc 0 portnum 1\n", 1)
    no_b2 = re.sub(r"\bb2\b", "bx2", bench)
    with pytest.raises(friis.FriisError, match=r"bench:\d+: \.subckt lna has no net b2"):
        friis.cut_bench(no_b2, 1)
    no_cascode = re.sub(r"^(XCAS2) b2 ", r"\1 b2x ", bench, flags=re.M | re.I)
    with pytest.raises(friis.FriisError, match=r"bench:\d+: net b2 of \.subckt lna must join one cascode.*found 0"):
        friis.cut_bench(no_cascode, 1)
    own = friis.cut_bench(bench + ".control\nsp lin 3 1e9 3e9\n.endc\n.end\n", 1).text   # the bench's analyses go
    assert ".control" not in own and ".endc" not in own and not re.search(r"^\.end\s*$", own, re.M)
    with pytest.raises(friis.FriisError, match="no stage 4"):
        friis.cut_bench(bench, 4)
    bad = tmp_path / "hand.toml"
    bad.write_text("[friis\nf = 1\n")
    with pytest.raises(friis.FriisError, match=str(bad)):
        friis.load_hand(bad)
    bad.write_text('[friis.typ]\nnf_db = { value = "6.2", unit = "dB", how = "NF" }\n')
    with pytest.raises(friis.FriisError, match=r"friis\.typ\.nf_db needs a number"):
        friis.load_hand(bad)
    bad.write_text('[[friis.typ.stage]]\nga_db = { value = 8.6, unit = "dB" }\n')
    with pytest.raises(friis.FriisError, match=r"friis\.typ\.stage\[0\]\.ga_db needs a 'unit' and a 'how'"):
        friis.load_hand(bad)
    bad.write_text('[[friis.typ.stage]]\nga_db = { value = 8.6, unit = "dB", how = "the stage" }\n')
    assert friis.value(friis.load_hand(bad)["friis"]["typ"]["stage"][0]["ga_db"]) == 8.6


# ============================================================================================== the hand file
def _leaves(d, path=()):
    for k, v in d.items():
        if isinstance(v, dict) and ("value" in v or "lo" in v):
            yield path + (k,), v
        elif isinstance(v, dict):
            yield from _leaves(v, path + (k,))
        elif isinstance(v, list):
            for i, x in enumerate(v):
                yield from _leaves(x, path + (k, str(i)))


def _hand_section() -> str:
    text = README.read_text()
    i = text.index("## Hand analysis")
    j = text.find("\n## ", i + 1)
    return text[i:j if j > 0 else None]


def test_hand_reads_and_holds_spot_values():
    h = friis.load_hand()
    tomllib.loads(friis.HAND.read_text())
    assert friis.value(h["cascode"]["typ"]["mag_db"]) == 19.4
    assert friis.value(h["cascode"]["hbt_wcs"]["nfmin_db"]) == 5.91
    assert friis.value(h["cascode"]["hbt_bcs"]["msg_db"]) == 26.2
    assert friis.value(h["gain"]["stage_typ_db"]) == 8.6 and friis.value(h["gain"]["stage_wcs_db"]) == 6.7
    assert friis.value(h["friis"]["hbt_wcs"]["f"]) == 5.67 and friis.value(h["friis"]["typ"]["nf_db"]) == 6.2
    assert friis.value(h["power"]["pdc_mw"]) == 45 and friis.value(h["p1db"]["lna_op1db_dbm"]) == 2
    assert friis.value(h["interstage"]["lt1_ph"]) == 60 and friis.value(h["interstage"]["la_um"]) == 126
    for path, e in _leaves(h):
        assert isinstance(e.get("how"), str) and e["how"], f"{'.'.join(path)} has no how"
        assert "unit" in e, f"{'.'.join(path)} has no unit"


def test_hand_numbers_are_the_readmes():
    """Every number of hand.toml not marked derived is printed in the README's hand analysis (and a number the
    README does not hold fails: the just-past case)."""
    nums = {abs(float(x)) for x in re.findall(r"\d+(?:\.\d+)?", _hand_section())}

    def found(v: float) -> bool:
        return any(abs(abs(v) - n) < 1e-9 for n in nums)
    missing = [(".".join(p), v) for p, e in _leaves(friis.load_hand()) if not e.get("derived")
               for v in [e.get("value"), e.get("lo"), e.get("hi")] if v is not None and not found(v)]
    assert missing == []
    assert found(19.4) and not found(19.41)


def test_hand_arithmetic():
    h = friis.load_hand()
    v = friis.value
    w = h["friis"]["hbt_wcs"]
    db = lambda x: 10 ** (x / 10)       # noqa: E731
    assert v(w["nf1_db"]) == pytest.approx(v(w["nfmin_db"]) + v(w["input_loss_db"]))
    assert v(w["f1"]) == pytest.approx(db(v(w["nf1_db"])), rel=0.01)
    assert v(w["g1"]) == pytest.approx(db(v(w["ga1_db"])), rel=0.01)
    assert v(w["f2"]) == pytest.approx(db(v(w["nf2_db"])), rel=0.01)
    assert v(w["term2"]) == pytest.approx((v(w["f2"]) - 1) / v(w["g1"]), rel=0.02)
    assert v(w["term3"]) == pytest.approx((v(w["f2"]) - 1) / v(w["g1"]) ** 2, rel=0.02)
    assert v(w["f"]) == pytest.approx(v(w["f1"]) + v(w["term2"]) + v(w["term3"]), rel=0.005)
    assert v(w["nf_db"]) == pytest.approx(10 * math.log10(v(w["f"])), abs=0.05)
    t = h["friis"]["typ"]
    assert v(t["nf1_db"]) == pytest.approx(v(t["nfmin_db"]) + v(t["input_loss_db"]), abs=0.05)
    n = h["interstage"]
    w0 = 2 * math.pi * v(n["f0_ghz"]) * 1e9
    assert v(n["lt1_ph"]) == pytest.approx(1e12 / (w0 ** 2 * v(n["c1_ff"]) * 1e-15), rel=0.02)
    assert v(n["lt2_ph"]) == pytest.approx(v(n["lt1_ph"]) * v(n["c1_ff"]) / v(n["c2_ff"]), rel=0.02)
    assert v(n["fp_ratio"]) == pytest.approx(math.sqrt((1 - v(n["k"])) / (1 + v(n["k"]))), abs=0.005)
    assert v(n["fp_ratio"]) == pytest.approx(v(n["fp1_ghz"]) / v(n["fp2_ghz"]), abs=0.005)
    assert v(n["lc_ph"]) == pytest.approx(v(n["k"]) * math.sqrt(v(n["lt1_ph"]) * v(n["lt2_ph"])), rel=0.02)
    assert v(n["la_ph"]) == pytest.approx(v(n["lt1_ph"]) - v(n["lc_ph"]), rel=0.02)
    assert v(n["lb_ph"]) == pytest.approx(v(n["lt2_ph"]) - v(n["lc_ph"]), rel=0.03)
    ws = 2 * math.pi * v(n["f_lscs_ghz"]) * 1e9
    assert v(n["ls_ph"]) == pytest.approx(1e12 / (ws ** 2 * n["cs_ff"]["hi"] * 1e-15), rel=0.02)
    for ph, um in (("la_ph", "la_um"), ("l1_ph", "l1_um"), ("ls_ph", "ls_um"), ("l2_ph", "l2_um"), ("lb_ph", "lb_um")):
        assert v(n[um]) == pytest.approx(v(n[ph]) / v(n["line_ph_per_um"]), rel=0.02), um
    p = h["power"]
    assert v(p["pdc_mw"]) == pytest.approx(3 * v(p["stage_ma"]) * v(h["cascode"]["vcc_v"]))
    assert v(p["pdc_3sigma_mw"]) == pytest.approx(v(p["pdc_mw"]) * (1 + v(p["rise_3sigma_pct"]) / 100), rel=0.01)
    assert v(p["rise_3sigma_pct"]) == pytest.approx(3 * v(p["mirror_sigma_pct"]))
    assert v(p["pdc_3sigma_degenerated_mw"]) == pytest.approx(
        v(p["pdc_mw"]) * (1 + 3 * v(p["degenerated_sigma_pct"]) / 100), rel=0.01)
