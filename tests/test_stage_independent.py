"""Each figure the stage's sign-off reports, against an independent simulation (another analysis, or a longer and
finer one), tight enough to catch a factor of 2, a swapped edge or sense, and min taken for max:

- S21 and S11 from .sp against a plain .ac between 50 ohm resistors (no port sources);
- mu over 1-300 GHz from .sp against mu from the two-port S-parameters of two plain .ac runs;
- NF from .sp (IEEE, 290 K) against .noise at three band frequencies;
- output P1dB from the short .tran against a settled one (200 periods, T/50, 1 dB power steps around the
  compression) at typ and hbt_wcs;
- DC power from .op against the supply's V times I averaged over the last periods of a small-signal .tran.
"""
from __future__ import annotations

import re

import numpy as np
import pytest

from conftest import nokit
from lumnet import BUILD, benches, kit, measure, ngspice, signoff

RUN = BUILD / "test_stage_independent"


@pytest.fixture(scope="module")
def view():
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    return signoff.schematic_view("stage", RUN / "view")


@pytest.mark.parametrize("corner", ["typ", "hbt_wcs"])
def test_sp_against_plain_ac(view, corner):
    sp = benches.run_sp("stage", view, corner, RUN / corner / "sp")
    ac = benches.run_plain_ac(view, corner, "p1", benches.SP["f1"], benches.SP["f2"], benches.SP["points"], RUN / corner / "ac1")
    assert np.allclose(ac["f"], sp["f_hz"])
    s21, s11 = 2 * ac["p2"], 2 * ac["p1"] - 1
    assert np.max(np.abs(measure.db(s21) - measure.db(sp["s21"]))) < 0.05
    assert np.max(np.abs(measure.db(s11) - measure.db(sp["s11"]))) < 0.1
    # the band figures the table reports, from the .ac curves
    f = ac["f"]
    assert measure.at(f, measure.db(s21), benches.F0) == pytest.approx(sp["s21_140"], abs=0.05)
    assert measure.worst_in_band(f, measure.db(s11), *benches.BAND) == pytest.approx(sp["s11_band"], abs=0.1)
    assert measure.flatness_db(f, measure.db(s21), *benches.BAND) == pytest.approx(sp["s21_flat"], abs=0.05)


def test_mu_against_two_plain_ac_runs(view):
    st = benches.run_stab("stage", view, "typ", RUN / "typ" / "stab")
    a = benches.run_plain_ac(view, "typ", "p1", benches.STAB["f1"], benches.STAB["f2"], benches.STAB["points"], RUN / "mu1")
    b = benches.run_plain_ac(view, "typ", "p2", benches.STAB["f1"], benches.STAB["f2"], benches.STAB["points"], RUN / "mu2")
    s11, s21 = 2 * a["p1"] - 1, 2 * a["p2"]
    s22, s12 = 2 * b["p2"] - 1, 2 * b["p1"]
    mu = measure.mu_stability(s11, s12, s21, s22)
    assert np.allclose(a["f"], st["f_stab_hz"])
    assert np.max(np.abs(mu - st["mu"])) < 0.01
    assert float(mu.min()) == pytest.approx(st["mu_min"], abs=0.005)


def test_nf_sp_against_noise_in_the_band(view):
    sp = benches.run_sp("stage", view, "typ", RUN / "typ" / "sp")
    for f0 in (125e9, 140e9, 155e9):
        r = ngspice.run(benches.render("stage", "noise", view, "typ", f0=f0), RUN / "typ" / f"noise{f0 / 1e9:.0f}")
        nf_noise = float(measure.nf_from_input_noise(r.dat("noise.dat")[0, 1]))
        assert measure.at(sp["f_hz"], sp["nf_db"], f0) == pytest.approx(nf_noise, abs=0.05), f0
    # and the IEEE figure is the circuit-temperature one raised, as it must be for a noisy two-port
    assert np.all(sp["nf_db"] > sp["nf_sim_db"])


@pytest.mark.parametrize("corner", ["typ", "hbt_wcs"])
def test_p1db_short_against_settled(view, corner):
    short = benches.run_tran("stage", view, corner, RUN / corner / "tran")
    # 1 dB steps (the short form's are 2 dB) through the compression, around the short form's P1dB input, and a
    # small-signal point for the reference gain: each a deck of its own, 200 periods at T/50
    p1 = round(short["pin_1db_dbm"])
    pins = (-20,) + tuple(p1 + k for k in (-2, -1, 0, 1, 2))
    settled = benches.run_tran("stage", view, corner, RUN / corner / "tran_settled", pin_dbm=pins,
                               tstep=benches.T0 / 50, tstop=200 * benches.T0, decks=len(pins))
    # the short form sees the bias as it is at DC; over 200 periods the bias network (Rb Cvb, the cascode divider
    # with Ccas: ~1 ns) settles under the rectified currents. The short form may read up to 0.6 dB low
    # (conservative for a >= row) but never more than 0.3 dB high.
    assert -0.6 <= short["op1db_140"] - settled["op1db_140"] <= 0.3, (short["op1db_140"], settled["op1db_140"])
    # the small-signal gain of both against .sp
    sp = benches.run_sp("stage", view, corner, RUN / corner / "sp")
    for t in (short, settled):
        assert t["pout_dbm"][0] - t["pin_dbm"][0] == pytest.approx(sp["s21_140"], abs=0.1)


def test_dc_power_against_tran_average(view):
    op = benches.run_op("stage", view, "typ", RUN / "typ" / "op")
    d = ngspice.run(benches.render("stage", "drive", view, "typ", amplitude=f"{benches._amp(-30):.6g}", f0=benches.F0,
                                   tstep=benches.T0 / 25, tstop=100 * benches.T0, t_early=(0.0, 10 * benches.T0),
                                   t_late=(90 * benches.T0, 100 * benches.T0), vce=[], vcb=benches._drive_probes(view)["vcb"]),
                    RUN / "typ" / "pdc_tran")
    icc_late = float(re.search(r"^drive icc_late ([0-9.eE+-]+)", d.stdout, re.M).group(1))
    pdc_tran = 2.0 * -icc_late * 1e3
    assert pdc_tran == pytest.approx(op["pdc"], rel=0.005)


def test_dc_vce_against_tran_average(view):
    """Every HBT's DC Vce from .op against its Vce averaged over the last periods of a small-signal .tran."""
    op = benches.run_op("stage", view, "typ", RUN / "typ" / "op")
    probes = benches._drive_probes(view)["vce"]
    libs = "\n".join(f".lib {lib} {sec}" for lib, sec in benches.libs("typ"))
    t0 = benches.T0
    meas = "\n".join(f"let v{i} = {e}\nmeas tran a{i} AVG v{i} from={90 * t0} to={100 * t0}\necho \"avg {n} $&a{i}\""
                     for i, (n, e) in enumerate(probes))
    deck = (f"* stage Vce, small-signal tran\n{libs}\n.include {benches.CPW_LIB}\n.include {view.dut}\n"
            f".include {view.bench}\n.control\nalterparam vin_amp = {benches._amp(-30):.6g}\nreset\n"
            f"tran {t0 / 25} {100 * t0} 0 {t0 / 25}\n{meas}\n.endc\n.end\n")
    out = ngspice.run(deck, RUN / "typ" / "vce_tran").stdout
    avg = {n: float(v) for n, v in re.findall(r"^avg (\S+) ([0-9.eE+-]+)", out, re.M)}
    assert set(avg) == set(op["vce"])
    for n, v in op["vce"].items():
        assert avg[n] == pytest.approx(v, abs=0.005), n
    assert max(avg.values()) == pytest.approx(op["vce_max"], abs=0.005)


def test_mc_bench_on_the_nominal_sections_gives_the_op_and_sp_figures(view):
    """The Monte Carlo bench's own measurements (supply current per run, S21 at 140 GHz from its 9-point sweep),
    with the nominal sections instead of the mismatch ones: every run alike, equal to .op and to the 81-point .sp."""
    mc = benches.run_mc("stage", view, RUN / "typ" / "mc_nominal", runs=3, seed=1, mismatch=False)
    op = benches.run_op("stage", view, "typ", RUN / "typ" / "op")
    sp = benches.run_sp("stage", view, "typ", RUN / "typ" / "sp")
    assert np.ptp(mc["pdc_mw"]) < 1e-6 and np.ptp(mc["s21_140_db"]) < 1e-6
    assert mc["mc_pdc_max"] == pytest.approx(op["pdc"], rel=1e-4)
    assert mc["mc_s21_140_min"] == pytest.approx(sp["s21_140"], abs=0.15)    # 10 GHz points, linear in dB
    assert mc["ic_mean_ma"] == pytest.approx(op["ic_ce_ma"], rel=1e-4)
