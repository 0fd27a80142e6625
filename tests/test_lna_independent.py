"""Each figure of the LNA's table, as the sign-off reports it (signoff.measure_view on the flow's own benches, the
short forms of benches/lna/settings.toml), against an independent simulation: another analysis, or a finer or
longer one. Tight enough to catch a factor of 2, a swapped edge or sense, and min taken for max; where a figure's
two readings would agree anyway (a curve flat over the band), the test first shows that they differ.

Views and corners: the schematic view at typ, hbt_wcs and hbt_bcs, the annotated view (schematic + layout
estimate) at typ. The long .tran runs (P1dB) at typ on the schematic view only: the short form alone costs ~35 s of
one core per corner, and the file keeps under ~90 s on 2 cores (LUMNET_JOBS=2).

- s21_140, s11_band, ripple and the S21/S11 curves (60-220 GHz) from .sp against a plain .ac between 50 ohm
  resistors (no port sources; S21 = 2 v(p2)/v(s), S11 = 2 v(p1)/v(s) - 1): curves within 0.05 dB (S21) and
  0.1 dB (S11), each figure within the same; s11_band is the band's worst (highest) S11, not its best.
- band_cover (the least S21 from 125 to 155 GHz, on to the peak, above peak - 3 dB) from the .sp against the plain .ac
  curve (within 0.05 dB); at its thinnest (annotated view, hbt_bcs: 0.0055 dB) against a plain .ac on a 10 MHz grid
  (no higher, and within 0.002 dB).
- f3db_lo, f3db_hi, bw3db, frac_bw from the 1 GHz sweep against finer .sp runs (0.1 GHz steps) around the peak and
  ±3 GHz around each edge: edges and width within 0.2 GHz, frac_bw within 0.25 %; the edges lie either side of the
  peak with S21 rising through peak - 3 dB at the lower one and falling at the upper one (either side of the peak,
  not necessarily of 140 GHz: whether the band covers 125-155 GHz is the design's, judged by the rows themselves).
- nf_band from the 7-point .noise (125-155 GHz) against the .sp NF at the same 7 frequencies (each point and the
  worst within 0.05 dB) and against a 31-point .noise (worst within 0.1 dB). Found: NF rises monotonically over
  the band at every corner and view measured, its worst point is 155 GHz, on both grids: the coarse figure equals
  the fine one.
- op1db_140 from the short form (15 periods, T/25, 3 dB steps) against a settled run (40 periods, T/50, the
  small-signal point and 1 dB steps around the compression: 40 periods are within 0.02 dB of 60 and 100 at
  -22 dBm input): within 0.5 dB; the small-signal gain of the short form within 0.2 dB of .sp S21(140), of the
  settled run within 0.1 dB; the output P1dB is the input one plus the small-signal gain less 1 dB.
- pdc, ic1..3 (each stage's mirror-driven Q1), ic*_dev, vce and vce_max from .op against a .tran with no drive
  (5 periods, averaged over the last 3): power as V*I of the supply within 0.5 %, each stage's current within
  0.02 % (stage 1 carries 0.08 % less than stages 2 and 3, so stages 1 and 2 exchanged would show; 2 and 3 agree
  to 3e-6 and cannot be told apart), ic*_dev within 0.1 %-point, every HBT's Vce (its nodes found from the
  netlist here, not by the flow's walk) within 5 mV; the stage devices the table names are the common-emitter HBTs
  (of each cascode's two, the lower emitter).
- mu_min from the 300-point sweep against mu from two plain .ac runs (S11, S21 driven from port 1; S22, S12 from
  port 2) over the same points, and against finer .sp sweeps (0.01 GHz) around the global minimum and the deepest
  inner local minimum: within 1e-3.
- the Monte Carlo bench on the nominal sections (mismatch=False): every run alike and equal to .op (power within
  0.1 %, each stage's current within 0.02 %) and to .sp at 140 GHz (S21, NF within 0.05 dB); and its spread,
  worst and mean + 3 sigma (benches.mc_stage_result) on known arrays.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import nokit
from lumnet import BUILD, benches, kit, measure, ngspice, signoff, spec

RUN = BUILD / "test_lna_independent"
CASES = [("schematic", "typ"), ("schematic", "hbt_wcs"), ("schematic", "hbt_bcs"), ("annotated", "typ")]
TABLE_BENCHES = ("sp", "noise", "op", "stab")
DESIGN = spec.load("lna").design


def _pool(fn, items):
    with ThreadPoolExecutor(max_workers=ngspice.jobs()) as ex:
        return list(ex.map(fn, items))


@pytest.fixture(scope="module")
def views():
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    return {"schematic": signoff.schematic_view("lna", RUN / "schematic_view", annotate=False, name="schematic"),
            "annotated": signoff.schematic_view("lna", RUN / "annotated_view", annotate=True, name="annotated")}


@pytest.fixture(scope="module")
def table(views):
    """The table's figures as the sign-off reports them, (row, view, corner) -> value, and each bench's data."""
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    figs, curves = {}, {}
    for name in views:
        corners = [c for v, c in CASES if v == name]
        f, c = signoff.measure_view("lna", views[name], corners, RUN / "table", bench_names=TABLE_BENCHES,
                                    drive=False)
        figs.update({(x.row.id, x.view, x.corner): x.value for x in f})
        curves.update(c)
    return figs, curves


# ============================================================================================== plain .ac


@pytest.mark.parametrize("vname, corner", CASES)
def test_s21_s11_against_plain_ac(views, table, vname, corner):
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    figs, curves = table
    cv = curves[(vname, corner)]
    sw = benches.settings("lna")["sp"]
    ac = benches.run_plain_ac(views[vname], corner, "p1", sw["f1"], sw["f2"], sw["points"], RUN / vname / corner / "ac")
    assert np.allclose(ac["f"], cv["f_hz"])
    f, s21, s11 = ac["f"], measure.db(2 * ac["p2"]), measure.db(2 * ac["p1"] - 1)
    assert np.max(np.abs(s21 - measure.db(cv["s21"]))) < 0.05
    assert np.max(np.abs(s11 - measure.db(cv["s11"]))) < 0.1
    assert figs[("s21_140", vname, corner)] == pytest.approx(measure.at(f, s21, benches.F0), abs=0.05)
    band11, band21 = measure.band(f, s11, *benches.BAND), measure.band(f, s21, *benches.BAND)
    assert np.ptp(band11) > 0.2                      # the band's best S11 is not its worst: min for max would show
    assert figs[("s11_band", vname, corner)] == pytest.approx(band11.max(), abs=0.1)
    assert figs[("ripple", vname, corner)] == pytest.approx(np.ptp(band21), abs=0.05)
    # band_cover: the least S21 from 125 to 155 GHz (on to the peak) above peak - 3 dB, computed here from the .ac
    # curve; the stretch's greatest S21 sits 0.2 dB or more above its least (0.5-0.6 dB here), so max taken for min
    # would show against the 0.05 dB tolerance
    k = int(np.argmax(s21))
    hull = (f >= min(benches.BAND[0], f[k])) & (f <= max(benches.BAND[1], f[k]))
    assert np.ptp(s21[hull]) > 0.2
    assert figs[("band_cover", vname, corner)] == pytest.approx(s21[hull].min() - (s21[k] - 3.0), abs=0.05)


def test_band_cover_at_its_thinnest_against_a_10_mhz_ac(views):
    """The thinnest cover of the table (annotated view, hbt_bcs: 0.0055 dB on the 1 GHz sweep) against a plain .ac
    on a 10 MHz grid over 120-170 GHz (the peak and the band): the fine figure is no higher than the sweep's (the
    fine grid holds the sweep's points) and within 0.002 dB of it, under half the figure: a factor of 2 shows."""
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    view, corner = views["annotated"], "hbt_bcs"
    fig = benches.run_sp("lna", view, corner, RUN / "annotated" / corner / "cover_sp")
    ac = benches.run_plain_ac(view, corner, "p1", 120e9, 170e9, 5001, RUN / "annotated" / corner / "cover_ac")
    f, s21 = ac["f"], measure.db(2 * ac["p2"])
    g = measure.db(fig["s21"])
    assert 120e9 < fig["f_hz"][int(np.argmax(g))] < 170e9          # the sweep's peak lies in the fine window
    k = int(np.argmax(s21))
    hull = (f >= min(125e9, f[k])) & (f <= max(155e9, f[k]))
    fine = float(s21[hull].min() - (s21[k] - 3.0))
    assert 0 < fig["band_cover"] < 0.02, fig["band_cover"]
    assert fine <= fig["band_cover"] + 2e-4 and fig["band_cover"] - fine < 0.002, (fig["band_cover"], fine)
    assert abs(f[hull][int(np.argmin(s21[hull]))] / 1e9 - fig["band_cover_at"]) < 1.0


# ============================================================================================== -3 dB edges
def _crossings(f, g, level):
    """Frequencies where g crosses level, linear in between, and the sense (+1 rising, -1 falling)."""
    out = []
    for i in range(len(g) - 1):
        a, b = g[i] - level, g[i + 1] - level
        if (a < 0) != (b < 0):
            out.append((float(f[i] + (f[i + 1] - f[i]) * a / (a - b)), 1 if b > a else -1))
    return out


@pytest.mark.parametrize("vname, corner", CASES)
def test_band_edges_against_finer_sweeps(views, table, vname, corner):
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    figs, curves = table
    cv = curves[(vname, corner)]
    g = measure.db(cv["s21"])
    f_pk = float(cv["f_hz"][int(np.argmax(g))])
    lo, hi = figs[("f3db_lo", vname, corner)], figs[("f3db_hi", vname, corner)]
    assert not (math.isnan(lo) or math.isnan(hi)), (lo, hi)
    windows = {"peak": (f_pk - 2e9, f_pk + 2e9), "lo": (lo * 1e9 - 3e9, lo * 1e9 + 3e9),
               "hi": (hi * 1e9 - 3e9, hi * 1e9 + 3e9)}

    def fine(item):
        key, (f1, f2) = item
        text = benches.render("lna", "sp", views[vname], corner, points=int(round((f2 - f1) / 0.1e9)) + 1, f1=f1, f2=f2)
        d = ngspice.run(text, RUN / vname / corner / f"edge_{key}").dat("sp.dat")
        return key, (d[:, 0], measure.db(d[:, 4] + 1j * d[:, 5]))     # s_2_1: columns 4, 5
    sweeps = dict(_pool(fine, windows.items()))
    level = float(sweeps["peak"][1].max()) - 3.0
    assert sweeps["peak"][1].max() >= g.max()                       # the fine peak is the peak, not a side lobe
    edge = {}
    for key, sense in (("lo", 1), ("hi", -1)):
        xs = _crossings(*sweeps[key], level)
        assert xs, f"{key}: no crossing of {level:.2f} dB within ±3 GHz of {figs[(f'f3db_{key}', vname, corner)]}"
        f_x, s = min(xs, key=lambda x: abs(x[0] / 1e9 - figs[(f"f3db_{key}", vname, corner)]))
        assert s == sense, f"{key}: S21 {'falls' if s < 0 else 'rises'} through the -3 dB level"
        edge[key] = f_x / 1e9
    assert lo < f_pk / 1e9 < hi
    assert lo == pytest.approx(edge["lo"], abs=0.2) and hi == pytest.approx(edge["hi"], abs=0.2)
    bw = edge["hi"] - edge["lo"]
    assert figs[("bw3db", vname, corner)] == pytest.approx(bw, abs=0.2)
    assert figs[("frac_bw", vname, corner)] == pytest.approx(100 * bw / ((edge["hi"] + edge["lo"]) / 2), abs=0.25)


@pytest.mark.parametrize("drop_at_end, edge_found", [(3.01, True), (2.99, False)])
def test_band_edges_an_edge_beyond_the_sweep_is_nan(drop_at_end, edge_found):
    """The upper edge where the sweep's last point lies just below (found) or just above (NaN) peak - 3 dB."""
    f = np.linspace(100e9, 180e9, 81)
    g = 20.0 - drop_at_end * ((f - 120e9) / 60e9) ** 2
    g[:10] = 20.0 - 10.0                                   # the lower edge well inside
    e = benches.band_edges(f, g)
    assert 109 < e["f3db_lo"] < 110
    assert (not math.isnan(e["f3db_hi"])) is edge_found
    if edge_found:
        assert e["f3db_hi"] == pytest.approx(120 + 60 * math.sqrt(3 / 3.01), abs=0.02)   # 179.90
        assert e["bw3db"] == pytest.approx(e["f3db_hi"] - e["f3db_lo"])
    else:
        assert math.isnan(e["bw3db"])


# ============================================================================================== noise
@pytest.mark.parametrize("vname, corner", CASES)
def test_nf_band_against_sp_and_a_finer_noise(views, table, vname, corner):
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    figs, curves = table
    cv = curves[(vname, corner)]
    f7, nf7 = cv["f_noise_hz"], cv["nf_noise_db"]
    assert len(f7) == 7 and f7[0] == pytest.approx(125e9) and f7[-1] == pytest.approx(155e9)
    nf_sp = np.array([measure.at(cv["f_hz"], cv["nf_db"], x) for x in f7])     # 125, 130, ... on the 1 GHz grid
    assert np.max(np.abs(nf_sp - nf7)) < 0.05
    nf_band = figs[("nf_band", vname, corner)]
    assert nf_band == pytest.approx(nf_sp.max(), abs=0.05)
    assert np.ptp(nf_sp) > 0.2                             # the band's best NF is not its worst
    r = ngspice.run(benches.render("lna", "noise", views[vname], corner, points=31, f1=125e9, f2=155e9),
                    RUN / vname / corner / "noise31")
    d = r.dat("noise.dat")
    nf31 = measure.nf_from_input_noise(d[:, 1])
    assert len(nf31) == 31
    assert nf_band == pytest.approx(float(nf31.max()), abs=0.1), \
        f"worst of 31 points {nf31.max():.3f} dB at {d[int(np.argmax(nf31)), 0] / 1e9:g} GHz"


# ============================================================================================== P1dB
def test_p1db_short_against_settled(views, table):
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    figs, _ = table
    view, corner = views["schematic"], "typ"
    short = benches.run_tran("lna", view, corner, RUN / "schematic" / corner / "tran", decks=2)
    sw = benches.settings("lna")["tran"]
    assert len(short["pin_dbm"]) == len(sw["pin_dbm"])
    g0 = short["pout_dbm"][0] - short["pin_dbm"][0]
    s21 = figs[("s21_140", "schematic", corner)]
    assert g0 == pytest.approx(s21, abs=0.2)
    assert short["op1db_140"] - short["pin_1db_dbm"] == pytest.approx(g0 - 1.0, abs=1e-6)
    p = round(short["pin_1db_dbm"])
    pins = (sw["pin_dbm"][0], p - 1, p, p + 1)
    settled = benches.run_tran("lna", view, corner, RUN / "schematic" / corner / "tran_settled", pin_dbm=pins,
                               tstep=benches.T0 / 50, tstop=40 * benches.T0, decks=2)
    assert pins[1] <= settled["pin_1db_dbm"] <= pins[-1], settled["pin_1db_dbm"]    # compressed between 1 dB steps
    assert settled["pout_dbm"][0] - settled["pin_dbm"][0] == pytest.approx(s21, abs=0.1)
    assert short["op1db_140"] == pytest.approx(settled["op1db_140"], abs=0.5), (short["op1db_140"],
                                                                                 settled["op1db_140"])


# ============================================================================================== DC
def _flat_hbts(dut: str, bench: str, top: str = "x1") -> list[tuple[str, str, str, str]]:
    """(path below the top, c, b, e) of every npn13G2 under the bench's instance `top` of lna, node names as ngspice
    gives them (the bench's nets for the LNA's pins), read here from the netlists (not by benches.hbts_hier)."""
    subs, cur = {}, None
    for ln in dut.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            cur = subs[t[1].lower()] = ([x for x in t[2:] if "=" not in x], [])
        elif t and t[0].lower() == ".ends":
            cur = None
        elif t and cur is not None and t[0][0] in "xX":
            cur[1].append([x for x in t if "=" not in x])
    inst = next(ln.split() for ln in bench.splitlines() if ln.split() and ln.split()[0].lower() == top)
    out = []

    def walk(name, nets, path):
        for t in subs[name][1]:
            model, nodes = t[-1].lower(), [nets.get(n, f"{top}.{path}{n}") for n in t[1:-1]]
            if model == "npn13g2":
                out.append((f"{path}{t[0].lower()}", *nodes[:3]))
            elif model in subs:
                walk(model, dict(zip(subs[model][0], nodes)), f"{path}{t[0].lower()}.")
    walk("lna", dict(zip(subs["lna"][0], inst[1:5])), "")
    return out


def _v(node: str) -> str:
    return "0" if node == "0" else f"v({node})"


@pytest.mark.parametrize("vname, corner", CASES)
def test_dc_against_undriven_tran(views, table, vname, corner):
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    figs, curves = table
    op = curves[(vname, corner)]
    view = views[vname]
    hb = _flat_hbts(view.dut.read_text(), view.bench.read_text())
    assert len(hb) == 9
    # each stage's mirror-driven device as the table names it: below, checked to be the common-emitter HBT of CASk
    stage_dev = {k: DESIGN["stages"][k].lower() for k in DESIGN["stages"]}
    assert sorted(stage_dev) == ["1", "2", "3"]
    t0 = benches.T0
    libs = "\n".join(f".lib {lib} {sec}" for lib, sec in benches.libs(corner))
    ics = {k: f"@q.x1.{p}.qnpn13g2[ic]" for k, p in stage_dev.items()}
    span = f"from={2 * t0} to={5 * t0}"
    meas = ["let pw = v(vcc) * (-i(vcc))", f"meas tran pavg AVG pw {span}", 'echo "dc pdc $&pavg"']
    for k, v in ics.items():
        meas += [f"let ic{k} = {v}", f"meas tran ica{k} AVG ic{k} {span}", f'echo "dc ic{k} $&ica{k}"']
    for i, (name, c, b, e) in enumerate(hb):
        meas += [f"let vce{i} = {_v(c)} - {_v(e)}", f"meas tran vca{i} AVG vce{i} {span}",
                 f'echo "dc vce {name} $&vca{i}"', f"let ve{i} = {_v(e)} + 0", f"meas tran vea{i} AVG ve{i} {span}",
                 f'echo "dc ve {name} $&vea{i}"']
    deck = (f"* lna {view.name} {corner}: DC from an undriven .tran\n{libs}\n.include {benches.CPW_LIB}\n"
            f".include {view.dut}\n.include {view.bench}\n.control\nalterparam vin_amp = 0\nreset\n"
            f"save all {' '.join(ics.values())}\ntran {t0 / 25} {5 * t0} 0 {t0 / 25}\n" + "\n".join(meas)
            + "\n.endc\n.end\n")
    out = ngspice.run(deck, RUN / vname / corner / "dc_tran").stdout
    got = dict(re.findall(r"^dc (pdc|ic\d) ([0-9.eE+-]+)", out, re.M))
    vce = {n: float(v) for n, v in re.findall(r"^dc vce (\S+) ([0-9.eE+-]+)", out, re.M)}
    ve = {n: float(v) for n, v in re.findall(r"^dc ve (\S+) ([0-9.eE+-]+)", out, re.M)}
    for k, path in stage_dev.items():             # the CE device: of the cascode's two HBTs, the lower emitter
        pair = [n for n in ve if n.startswith(f"xcas{k}.")]
        assert len(pair) == 2 and min(pair, key=ve.get) == path, (k, {n: ve[n] for n in pair})
    assert figs[("pdc", vname, corner)] == pytest.approx(float(got["pdc"]) * 1e3, rel=0.005)
    for k in stage_dev:
        ic = float(got[f"ic{k}"]) * 1e3
        assert op["ic_ma"][k] == pytest.approx(ic, rel=2e-4), k
        dev = abs(ic / float(DESIGN["ic_ma"][k]) - 1) * 100
        assert figs[(f"ic{k}_dev", vname, corner)] == pytest.approx(dev, abs=0.1), k
    assert set(vce) == set(op["vce"]) and len(vce) == 9
    for n, v in vce.items():
        assert op["vce"][n] == pytest.approx(v, abs=0.005), n
    assert np.ptp(list(vce.values())) > 0.05               # the highest Vce is not the lowest
    assert figs[("vce_max", vname, corner)] == pytest.approx(max(vce.values()), abs=0.005)


# ============================================================================================== mu
@pytest.mark.parametrize("vname, corner", [("schematic", "typ"), ("schematic", "hbt_wcs"), ("annotated", "typ")])
def test_mu_against_plain_ac_and_finer_sweeps(views, table, vname, corner):
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    figs, curves = table
    cv = curves[(vname, corner)]
    view = views[vname]
    sw = benches.settings("lna")["stab"]
    f, mu = cv["f_stab_hz"], cv["mu"]
    assert len(f) == sw["points"] == 300
    k = int(np.argmin(mu))
    inner = [i for i in range(1, len(mu) - 1) if mu[i] <= mu[i - 1] and mu[i] <= mu[i + 1]]
    spots = [k] + ([min(inner, key=lambda i: mu[i])] if inner else [])
    jobs = [("ac", "p1"), ("ac", "p2")] + [("fine", i) for i in spots]

    def one(job):
        kind, x = job
        if kind == "ac":
            return benches.run_plain_ac(view, corner, x, sw["f1"], sw["f2"], sw["points"], RUN / vname / corner / f"mu_{x}")
        f1, f2 = max(sw["f1"], f[x] - 1e9), min(sw["f2"], f[x] + 1e9)
        d = ngspice.run(benches.render("lna", "stab", view, corner, points=int(round((f2 - f1) / 0.01e9)) + 1,
                                       f1=f1, f2=f2), RUN / vname / corner / f"mu_fine{x}").dat("stab.dat")
        s = [d[:, 1 + 3 * i] + 1j * d[:, 2 + 3 * i] for i in range(4)]
        return measure.mu_stability(*s)
    a, b, *fines = _pool(one, jobs)
    mu_ac = measure.mu_stability(2 * a["p1"] - 1, 2 * b["p1"], 2 * a["p2"], 2 * b["p2"] - 1)
    assert np.allclose(a["f"], f)
    assert np.max(np.abs(mu_ac - mu)) < 1e-3
    mu_min = figs[("mu_min", vname, corner)]
    assert mu_min == pytest.approx(float(mu_ac.min()), abs=1e-3)
    assert np.ptp(mu) > 0.1                                # the lowest mu is not the highest
    for i, m in zip(spots, fines):
        assert float(m.min()) == pytest.approx(float(mu[i]), abs=1e-3), f"near {f[i] / 1e9:g} GHz"
    assert mu_min == pytest.approx(min(float(m.min()) for m in fines), abs=1e-3)


# ============================================================================================== Monte Carlo
def test_mc_bench_on_the_nominal_sections(views, table):
    """The MC bench's own measurements with the nominal sections: every run alike, equal to .op and .sp."""
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    figs, curves = table
    cv = curves[("schematic", "typ")]
    mc = benches.run_mc("lna", views["schematic"], RUN / "schematic" / "typ" / "mc_nominal", runs=3, seed=1,
                        mismatch=False)
    assert mc["runs"] == 3 and len(mc["pdc_mw"]) == 3
    for arr in [mc["pdc_mw"], mc["s21_140_db"], mc["nf_140_db"], *mc["ic_ma"].values()]:
        assert np.ptp(arr) < 1e-9
    assert mc["mc_pdc_max"] == pytest.approx(figs[("pdc", "schematic", "typ")], rel=1e-3)
    assert mc["mc_pdc_3sigma"] == pytest.approx(mc["mc_pdc_max"], rel=1e-9)
    assert set(mc["ic_ma"]) == set(cv["ic_ma"])
    for k in cv["ic_ma"]:
        assert mc["ic_mean_ma"][k] == pytest.approx(cv["ic_ma"][k], rel=2e-4), k
        assert mc[f"mc_ic{k}_sigma"] == pytest.approx(0.0, abs=1e-6)
    assert mc["mc_s21_140_min"] == pytest.approx(figs[("s21_140", "schematic", "typ")], abs=0.05)
    nf140 = measure.at(cv["f_hz"], cv["nf_db"], benches.F0)
    assert mc["mc_nf_140_max"] == pytest.approx(nf140, abs=0.05)
    assert mc["mc_nf_140_max"] == pytest.approx(cv["nf_140_noise"], abs=0.05)


def test_mc_stage_result_on_known_arrays():
    icc = np.array([18.0, 18.4, 17.8, 18.6]) * 1e-3          # A
    ic = {"1": np.array([5.0, 5.2, 5.4, 5.6]) * 1e-3, "2": np.array([5.6, 5.6, 5.7, 5.5]) * 1e-3,
          "3": np.array([6.0, 5.0, 5.5, 5.5]) * 1e-3}
    s21 = np.array([24.0, 22.5, 25.1, 23.9])
    nf = np.array([6.1, 6.6, 5.8, 6.0])
    r = benches.mc_stage_result(4, 7, icc, ic, s21, nf)
    # stage 1: mean 5.3 mA, std(ddof=1) = sqrt(0.2/3) = 0.2582 mA -> 4.872 %; std(ddof=0) would give 4.219 %
    assert r["mc_ic1_sigma"] == pytest.approx(100 * math.sqrt(0.2 / 3) / 5.3, rel=1e-9)
    for k, v in ic.items():
        assert r[f"mc_ic{k}_sigma"] == pytest.approx(100 * np.std(v, ddof=1) / np.mean(v), rel=1e-9)
        assert r["ic_mean_ma"][k] == pytest.approx(np.mean(v) * 1e3)
        assert r["ic_sigma_ma"][k] == pytest.approx(np.std(v, ddof=1) * 1e3)
        np.testing.assert_allclose(r["ic_ma"][k], v * 1e3)
    assert r["mc_ic3_sigma"] > r["mc_ic1_sigma"] > r["mc_ic2_sigma"]        # per stage, not swapped
    pdc = 2.0 * icc * 1e3
    assert r["mc_pdc_max"] == pytest.approx(37.2)                # the highest run, not the lowest (35.6)
    assert r["mc_pdc_3sigma"] == pytest.approx(pdc.mean() + 3 * pdc.std(ddof=1), rel=1e-12)
    assert r["mc_pdc_3sigma"] == pytest.approx(36.4 + 3 * math.sqrt(1.6 / 3), rel=1e-9)      # 38.59
    assert r["mc_s21_140_min"] == 22.5 and r["mc_nf_140_max"] == 6.6
    assert r["runs"] == 4 and r["seed"] == 7
