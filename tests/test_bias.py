"""Issue 7: the bias cell of one cascode stage (circuits/bias), in its bench with the stage's cascode on 2.0 V.

- THE gate: the mirror current's one-sigma spread in the kit's mismatch Monte Carlo (spec/stage.toml [mc]: run
  count and seed) at most 5 %; the gate just inside and just past its limit, and the stage's mirror as it was
  before issue 7 (no emitter degeneration) failing it;
- the hand analysis (lumnet/bias.py, circuits/bias/README.md) against the simulator: each HBT's area
  sensitivity against `alter` of that area, with and without degeneration; the sigma's rise when degeneration is
  removed against the hand ratio (200-run MCs, the same draws); the fixed-seed 20-run sigma against a 200-run
  MC and the hand sigma; the rppd values and spreads the hand takes against the kit model; the res corners and
  the self-heating shift of the mirror ratio against their hand estimates;
- the lines: Q1's current does not depend on the line model's dielectric (Tsh and Tser as ideal DC shorts, a
  lossier dielectric: within 0.1 %), while a DC-conducting dielectric (the model before its fix, planted) and Te's
  metal resistance are seen, the latter as the hand says;
- the corners: Q1's current at typical within 2 % of the cell's 5.65 mA and within 12 % of it at all 7;
- the power: mean + 3 sigma of the bench's DC power under the stage's row (20 mW);
- the cell: kit devices and our via stacks only, every bias node decoupled by a cmim;
- the RF cost: the stage's own netlist with the cell adopted (Re1 || Ce at the end of Te) against the stage as
  drawn: S21 and NF at 140 GHz within a stated allowance, unconditionally stable (mu >= 1) at typ and hbt_bcs.
"""
from __future__ import annotations

import math
import re

import numpy as np
import pytest

from conftest import nokit
from lumnet import BUILD, benches, bias, cpw, kit, measure, signoff, spec, xschem

RUN = BUILD / "test_bias"
MC = spec.load("stage").mc
PDC_LIMIT_MW = spec.load("stage").row("pdc").limit
I1_TYP_MA = 5.65            # Q1's current the cell is centred on (circuits/bias/README.md: the NF row binds)
TYP_TOL = 0.02              # the cell holds it at typical within 2 %
CORNER_TOL = 0.12           # and within 12 % at every corner (hand: res corners +8 / -7 %, HBT corners +-6 %)
SENS_TOL = 0.10             # hand area sensitivities against alter: 10 % of the simulated value
LONG_RUNS = 200             # the longer MC the 20-run figure is held against


@pytest.fixture(scope="module")
def view():
    nokit(kit.SPICEINIT, kit.XSCHEMRC, kit.MODELS, tools=("ngspice", "xschem"))
    return bias.view(RUN / "view")


@pytest.fixture(scope="module")
def old(view):
    """The stage's mirror as drawn before issue 7: no emitter degeneration (same instances, same draws)."""
    return bias.view(RUN / "old", dut_text=bias.degeneration_removed(view.dut.read_text()), name="old")


@pytest.fixture(scope="module")
def op(view):
    return bias.run_op(view, "typ", RUN / "typ" / "op")


@pytest.fixture(scope="module")
def long_mc(view, old):
    return {"cell": bias.run_mc(view, RUN / "mc_long", LONG_RUNS, MC["seed"]),
            "old": bias.run_mc(old, RUN / "mc_long_old", LONG_RUNS, MC["seed"])}


# --------------------------------------------------------------------------------------------- the gate
def test_mc_sigma_at_most_5_percent_fixed_seed(view):
    """THE gate of issue 7, with the run count and the seed of spec/stage.toml [mc]."""
    assert (MC["runs"], MC["seed"]) == (20, 20261216)
    m = bias.run_mc(view, RUN / "mc", MC["runs"], MC["seed"])
    assert m["runs"] == MC["runs"] and len(m["ic_ma"]) == MC["runs"]
    assert bias.gate(m["sigma_pct"]), f"mirror current sigma {m['sigma_pct']:.2f} % > {bias.SIGMA_LIMIT_PCT} %"
    assert m["ic_mean_ma"] == pytest.approx(I1_TYP_MA, rel=0.03)
    # reproducible: the same seed gives the same runs
    again = bias.run_mc(view, RUN / "mc_again", MC["runs"], MC["seed"])
    assert np.array_equal(again["ic_ma"], m["ic_ma"])


def test_gate_just_inside_and_just_past():
    lim = bias.SIGMA_LIMIT_PCT
    assert lim == 5.0
    assert bias.gate(lim) and bias.gate(lim - 1e-6)
    assert not bias.gate(lim + 1e-6) and not bias.gate(math.nan)
    assert bias.sigma_pct([1.0, 1.1, 0.9]) == pytest.approx(10.0)          # sample sigma (n - 1), % of the mean


def test_gate_fails_the_mirror_without_degeneration(old):
    """The planted case past the limit: the stage's mirror as drawn (no degeneration) spreads about 10 %."""
    m = bias.run_mc(old, RUN / "mc_old", MC["runs"], MC["seed"])
    assert not bias.gate(m["sigma_pct"]), f"the undegenerated mirror passed with {m['sigma_pct']:.2f} %"


# --------------------------------------------------------------------------------------------- hand analysis
def test_kit_numbers_the_hand_reads():
    nokit(kit.MODELS)
    km = bias.kit_model()
    assert km.sigma_area == 0.1                      # kit-facts: 10 % on area for every npn13G2
    assert (km.xis, km.ea_v, km.tnf, km.xre) == (2.3, 1.056, 0.00015, -0.42)
    assert km.rth(5) == pytest.approx(3.26e3 * 0.8 ** 0.9)
    assert (km.nf, km.re_nx4_ohm) == (1.018, 7.13)
    assert (km.smm_rsh_pct, km.smm_w_um, km.smm_l_um) == (1.5, 0.01, 0.01)
    # V' = n V_T + I re against the terminal V' measured on a single device (circuits/bias/README.md)
    assert km.vt_eff(5.7e-3, 5) == pytest.approx(58.7e-3, rel=0.03)
    assert km.vt_eff(0.3e-3, 1) == pytest.approx(35.3e-3, rel=0.03)


@pytest.mark.parametrize("which", ["cell", "old"])
def test_hand_area_sensitivity_against_alter(which, view, old):
    v = view if which == "cell" else old
    o = bias.run_op(v, "typ", RUN / which / "op_sens")
    sim = bias.run_sens(v, RUN / which / "sens")
    h = bias.hand(o, v.dut.read_text())
    for dev in ("Q1", "Qr"):
        assert h["S"][dev] == pytest.approx(sim[dev], rel=SENS_TOL), (which, dev, h["S"][dev], sim[dev])
    assert abs(sim["Q2"]) < 0.02                     # the cascode device does not set the current


def test_sigma_rises_without_degeneration_as_the_hand_says(view, old, long_mc):
    """The same draws (same instances, same seed), 200 runs each: the sigma ratio against the hand ratio."""
    h = bias.hand(bias.run_op(view, "typ", RUN / "cell" / "op_h"), view.dut.read_text())
    ho = bias.hand(bias.run_op(old, "typ", RUN / "old" / "op_h"), old.dut.read_text())
    ratio_sim = long_mc["old"]["sigma_pct"] / long_mc["cell"]["sigma_pct"]
    ratio_hand = ho["sigma_pct"] / h["sigma_pct"]
    assert ratio_hand > 2.5
    assert ratio_sim == pytest.approx(ratio_hand, rel=0.12)
    # each 200-run sigma against its hand sigma (sampling: 5 % one sigma at 200 runs)
    assert long_mc["cell"]["sigma_pct"] == pytest.approx(h["sigma_pct"], rel=0.15)
    assert long_mc["old"]["sigma_pct"] == pytest.approx(ho["sigma_pct"], rel=0.15)


def test_fixed_seed_sigma_against_the_longer_run(view, long_mc):
    """The 20-run figure against the 200-run one: inside the 99 % band of a 19-degree chi-square (x0.60..x1.43)."""
    m = bias.run_mc(view, RUN / "mc", MC["runs"], MC["seed"])
    r = m["sigma_pct"] / long_mc["cell"]["sigma_pct"]
    assert 0.60 < r < 1.43, r
    assert m["ic_mean_ma"] == pytest.approx(long_mc["cell"]["ic_mean_ma"], rel=0.02)


def test_rppd_values_and_spread_the_hand_takes(view):
    """Hand rppd value (body + heads) and mismatch (the kit's r3_cmc form) against the kit model, per size."""
    sz = bias.sizes(view.dut.read_text())
    assert set(sz) == {"Rref", "Rbr", "Rer", "Rb", "Rt", "Rbo", "Re1"}
    nom = bias.run_rppd(sz, RUN / "rppd_nom", 1, 1, mismatch=False)
    mc = bias.run_rppd(sz, RUN / "rppd_mc", 400, 7)
    km = bias.kit_model()
    for n, (w, l_) in sz.items():
        assert bias.rppd_ohm(w, l_) == pytest.approx(nom[n][0], rel=0.005), n
        assert bias.rppd_sigma(w, l_, km) == pytest.approx(mc[n].std(ddof=1) / mc[n].mean(), rel=0.2), n


def test_self_heating_shift_of_the_ratio_as_the_hand_says(view, op):
    """Q1 runs 12 K hot, Qr (a third of the density) 3.5 K: Q1's Vbe sits lower by dVbe/dT x 12 K, Qr's by
    dVbe/dT x 3.5 K; the ratio Ic1/Icr rises by the difference over D1. Held within 40 % of the hand figure."""
    noself = bias.run_op(bias.without_selfheating(view, RUN / "noselft"), "typ", RUN / "noselft" / "op")
    shift_sim = (op["ic1"] / op["icr"]) / (noself["ic1"] / noself["icr"]) - 1
    shift_hand = bias.selfheating_shift(op, view.dut.read_text())
    assert shift_sim > 0 and shift_hand > 0
    assert shift_sim == pytest.approx(shift_hand, rel=0.4)
    # and it lowers Q1's area sensitivity (a hotter device has the lower terminal V')
    sens = bias.run_sens(view, RUN / "sens_self")
    sens_cold = bias.run_sens(bias.without_selfheating(view, RUN / "noselft_sens"), RUN / "noselft" / "sens")
    assert sens["Q1"] < sens_cold["Q1"]


LINE_TOL = 1e-3             # Q1's current with or without our lines' dielectric: 0.1 %


def _dc_leaky(lib_text: str) -> str:
    """Our line model as it was before its fix (planted): the 140 GHz dielectric conductance G' as a DC path to g,
    put at the two ends of every line (G' (l + 2 stub) / 2 each)."""
    return re.sub(r"^(\.ends (cpw_\S+))$", r".param gdc={gpm*(l+2*stub)}\n"
                  r"RDCa a g {2/gdc}\nRDCb b g {2/gdc}\n\1", lib_text, flags=re.M)


def test_q1_current_does_not_depend_on_the_lines_dielectric(view, op, tmp_path, monkeypatch):
    """Our line model's dielectric loss has a blocking capacitance of its own (circuits/tline): no DC
    path, so nothing but Q1's base current leaves vb. Q1's current with the bias lines Tsh and Tser replaced by
    ideal DC shorts equals the one with our lines within 0.1 %, and so does it with a dielectric 100 times
    lossier. Past the limit, each of its kind: the model before its fix (planted: about 23 uA to ground through
    Tsh and Tser, taken from the reference) and Te's metal resistance in Q1's loop, which an ideal short removes
    (hand: I_E R_Te / D1, +0.27 %)."""
    cell = view.dut.read_text()
    short = bias.run_op(bias.lines_shorted(view, RUN / "lines" / "shorted"), "typ", RUN / "lines" / "shorted" / "op")
    assert abs(short["ic1"] / op["ic1"] - 1) < LINE_TOL
    assert abs(short["icr"] / op["icr"] - 1) < LINE_TOL
    # the current through Rb is Q1's base current (hand value of Rb: 0.5 %)
    assert bias.hand(op, cell)["i_rb"] == pytest.approx(op["ib1"], rel=0.01)
    libs = {"lossy": re.sub(r"\bgpm=([0-9.eE+-]+)", lambda m: f"gpm={100 * float(m.group(1)):.6e}",
                            benches.CPW_LIB.read_text()),
            "leaky": _dc_leaky(benches.CPW_LIB.read_text())}
    ic = {}
    for name, text in libs.items():
        lib = tmp_path / f"cpw_{name}.lib"
        lib.write_text(text)
        with monkeypatch.context() as mp:
            mp.setattr(benches, "CPW_LIB", lib)
            ic[name] = bias.run_op(view, "typ", RUN / "lines" / name)["ic1"]
    assert ic["lossy"] == pytest.approx(op["ic1"], rel=1e-6)
    assert ic["leaky"] / short["ic1"] - 1 < -0.05                       # the old model's leak: about -10 %
    te = bias.run_op(bias.lines_shorted(view, RUN / "lines" / "te", bias.BIAS_LINES + ("XTe",)), "typ",
                     RUN / "lines" / "te" / "op")
    shift = te["ic1"] / op["ic1"] - 1
    assert shift > LINE_TOL
    assert shift == pytest.approx(bias.emitter_line_shift(op, cell, view.bench.read_text()), rel=0.1)
    with pytest.raises(ValueError, match="XTnone"):
        bias.lines_shorted(view, RUN / "lines" / "none", ("XTnone",))


# --------------------------------------------------------------------------------------------- corners, power
def test_corners_q1_current_window(view):
    ic = {c: bias.run_op(view, c, RUN / c / "op")["ic1"] * 1e3 for c in benches.CORNERS}
    assert ic["typ"] == pytest.approx(I1_TYP_MA, rel=TYP_TOL)
    for c, i in ic.items():
        assert abs(i / I1_TYP_MA - 1) < CORNER_TOL, (c, i)
    # hand: the res corners change rsh only (cornerRES.lib); Ic1 ~ rsh ** (sum of the resistors' sensitivities,
    # each times its body share): about rsh^-0.74
    x = bias.res_corner_exponent(bias.run_op(view, "typ", RUN / "typ" / "op_res"), view.dut.read_text())
    assert -0.9 < x < -0.6
    rsh = {c: bias.rsh_rppd(c) for c in ("res_typ", "res_bcs", "res_wcs")}
    assert (rsh["res_bcs"], rsh["res_typ"], rsh["res_wcs"]) == (234.0, 260.0, 286.0)
    for c in ("res_bcs", "res_wcs"):
        assert ic[c] / ic["typ"] == pytest.approx((rsh[c] / rsh["res_typ"]) ** x, rel=0.01), c
    assert ic["hbt_bcs"] > ic["typ"] > ic["hbt_wcs"]
    assert ic["cap_bcs"] == pytest.approx(ic["typ"], rel=1e-6) and ic["cap_wcs"] == pytest.approx(ic["typ"], rel=1e-6)


def test_power_mean_plus_three_sigma_under_the_limit(view, op):
    assert op["pdc_stage_mw"] == pytest.approx(2.0 * op["icc"] * 1e3)
    assert 0.5 < op["pdc_cell_mw"] < 1.5                       # reference 0.35 mA, divider, bases
    assert op["vce1"] == pytest.approx(0.82, abs=0.01) and 0.95 < op["vce2"] < 1.6
    m = bias.run_mc(view, RUN / "mc", MC["runs"], MC["seed"])
    assert m["pdc_mean_mw"] + 3 * m["pdc_sigma_mw"] < PDC_LIMIT_MW
    assert m["pdc_max_mw"] < PDC_LIMIT_MW


# --------------------------------------------------------------------------------------------- the cell
def test_cell_holds_kit_devices_and_our_stacks_only(view):
    text = view.dut.read_text()
    body = text[text.index(".subckt bias"):text.index(".ends")]
    kinds = {}
    for ln in body.splitlines()[1:]:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        assert t[0][0] in "xX", f"ideal element in the cell: {ln}"
        model = next((x for x in t[1:] if x in ("npn13G2", "rppd", "cap_cmim") or x.startswith("via_")), None)
        assert model, f"not a kit device nor our via stack: {ln}"
        kinds.setdefault("via" if model.startswith("via_") else model, []).append(t[0])
    assert set(kinds) <= {"npn13G2", "rppd", "cap_cmim", "via"}
    assert len(kinds["npn13G2"]) == 1 and len(kinds["cap_cmim"]) == 3
    # every bias node decoupled by a cmim (through its via stack): vb, vcas, es
    collapsed = bias_nets_to_caps(text)
    for net in ("vb", "vcas", "es"):
        assert net in collapsed, f"{net} has no cmim to gnd"


def bias_nets_to_caps(text: str) -> set[str]:
    """Nets of the cell with a cap_cmim to gnd, through at most one via stack."""
    via = {}
    caps = set()
    for ln in text.splitlines():
        t = ln.split()
        if len(t) > 3 and t[3].startswith("via_"):
            via[t[2]] = t[1]
            via[t[1]] = t[2]
    for ln in text.splitlines():
        t = ln.split()
        if len(t) > 3 and t[3] == "cap_cmim":
            a, b = t[1], t[2]
            if b == "gnd" or via.get(b) == "gnd":
                caps.update({a, via.get(a, a)})
    return caps


def test_adopt_refuses_a_stage_that_has_the_cell_or_another_te():
    cell = ".subckt bias vcc vb vcas es gnd\nXRe1 net3 gnd gnd rppd w=20e-6 l=1.5e-6 m=1 b=0\n.ends\n"
    stage = (".subckt stage in out vcc vbo gnd\nXTe e1 gnd gnd cpw_w10 l=62.5u stub=1u\n"
             "XRref vcc r gnd rppd w=1e-6 l=2e-6\n.ends\n")
    out = bias.adopt(stage, cell)
    assert "XTe e1 es gnd" in out and "XRref" not in out and "XRe1 bias_net3 gnd" in out
    with pytest.raises(ValueError, match="already"):
        bias.adopt(out, cell)
    with pytest.raises(ValueError, match="far end"):
        bias.adopt(stage.replace("XTe e1 gnd", "XTe e1 x"), cell)


# --------------------------------------------------------------------------------------------- RF cost
@pytest.fixture(scope="module")
def stage_views(view):
    """The stage as drawn; with the cell adopted at the stage's own decoupling (Cvb 10, Ccas 12 um: the emitter
    resistor's cost alone); with the cell adopted as it is (Cvb 16, Ccas 30 um, the LNA's)."""
    stage = xschem.netlist(signoff.CIRCUITS / "stage" / "stage.sch", RUN / "stage" / "orig").read_text()
    cell = view.dut.read_text()
    return {"drawn": signoff.schematic_view("stage", RUN / "stage" / "drawn"),
            "adopted": signoff.schematic_view("stage", RUN / "stage" / "adopted",
                                              dut_text=bias.adopt(stage, _stage_decoupling(cell))),
            "adopted_lna": signoff.schematic_view("stage", RUN / "stage" / "adopted_lna",
                                                  dut_text=bias.adopt(stage, cell))}


def _stage_decoupling(cell: str) -> str:
    """The cell with the stage's Cvb and Ccas (10 x 10, 12 x 12 um)."""
    for dev, side in (("Cvb", 10), ("Ccas", 12)):
        cell, n = re.subn(rf"^(X{dev}\s.*?\bw=)\S+(\s+l=)\S+", rf"\g<1>{side}e-6\g<2>{side}e-6", cell, flags=re.M)
        assert n == 1, dev
    return cell


@pytest.mark.parametrize("corner", ["typ", "hbt_wcs"])
def test_rf_cost_of_the_dc_emitter_resistor(stage_views, view, corner):
    """The stage with the cell adopted carries the cell bench's Q1 current (the bench is the stage's DC circuit);
    its emitter returns through Re1 || Ce. S21(140) within 0.5 dB, NF(140) within 0.1 dB (IEEE) of the stage as
    drawn (README: S21 +0.01 / -0.13 dB, NF(140) from .noise -0.01 / -0.01 dB; the stage as drawn runs 6.34 mA
    against the cell's 5.65 mA, and at equal current the cell costs S21 +0.16 / +0.02 dB, NF +0.04 / +0.04 dB)."""
    r = {k: benches.run_sp("stage", v, corner, RUN / "stage" / k / corner / "sp") for k, v in stage_views.items()}
    o = {k: benches.run_op("stage", v, corner, RUN / "stage" / k / corner / "op") for k, v in stage_views.items()}
    cell = bias.run_op(view, corner, RUN / "stage" / "cell" / corner / "op")
    assert o["adopted"]["ic_ce_ma"] == pytest.approx(cell["ic1"] * 1e3, rel=0.005)
    if corner == "typ":
        assert o["adopted"]["ic_ce_ma"] == pytest.approx(I1_TYP_MA, rel=TYP_TOL)
    nf = {k: measure.at(x["f_hz"], x["nf_db"], benches.F0) for k, x in r.items()}
    assert abs(r["adopted"]["s21_140"] - r["drawn"]["s21_140"]) < 0.5
    assert abs(nf["adopted"] - nf["drawn"]) < 0.1
    # the grown CB-base decoupling (circuits/lna/README.md: +1.2-1.6 dB in the LNA at hbt_wcs) shows in one stage too
    assert 0.2 < r["adopted_lna"]["s21_140"] - r["adopted"]["s21_140"] < 1.5


@pytest.mark.parametrize("corner", ["typ", "hbt_bcs"])
def test_adopted_stage_unconditionally_stable(stage_views, corner):
    """The bypassed emitter resistor is capacitive below ~20 GHz (README): mu >= 1 over 1-300 GHz still, with the
    stage's decoupling and with the LNA's larger Cvb and Ccas."""
    for k in ("adopted", "adopted_lna"):
        st = benches.run_stab("stage", stage_views[k], corner, RUN / "stage" / k / corner / "stab")
        assert st["mu_min"] >= 1.0, (k, st["mu_min"], st["mu_min_f_ghz"])
