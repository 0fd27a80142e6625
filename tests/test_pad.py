"""Tests of the GSG probe pad (lumnet/pad.py, circuits/pad, layout/pad.py); circuits/pad/README.md has the numbers.

What holds the model:
- bounds: the plain parallel plate eps_lo A/h is a strict lower bound (C is monotone in the permittivity); the
  plate-plus-fringe form of Sakurai & Tamaru (1983) with the oxide everywhere (the air over the opening counted
  as oxide, the isolated pad's fringe on all four edges plus the coupling to the ground pads) lies above.
- the second, independent closed form like for like: THE model with every dielectric eps_lo against Sakurai &
  Tamaru in the same homogeneous oxide: THE lies 0..15 % below (found -6.9 %: Sakurai-Tamaru's isolated-line
  ground term keeps the fringe that the ground pads beside the pad take over). A factor 2 on the section's C',
  the ends left out, or the fringes left out (plate only) fall outside.
- the end capacitance's microstrip (Hammerstad & Jensen 1980) equals scikit-rf's implementation of it.
- the SPICE pi against the distributed section (the open stub behind the contact, the line to the chip edge, the
  two ends) at 100-200 GHz within 0.005 in S for contacts 0, 15, 40 um; the shunt C alone is 0.05 off in S at
  140 GHz (why L stays in the model).
- ngspice .ac of the generated subcircuit gives C (1 GHz, c open) and R, L (140 GHz, c shorted) back.
- xschem: the symbol netlists in simulation mode (and simulates to the model's S) and vanishes in LVS mode
  (lvs_ignore=open) with the rest of the cell intact; a net wired to p stops xschem's LVS netlisting.
- layout: the drawn pad, read back from its GDS, is PadGeometry's boxes; the kit's full DRC deck: zero errors;
  two planted faults (faults/pad/: a TopVia2 under the opening, the shield 6.5 um beyond the pads), each a script
  that edits a copy of the clean pad's GDS, are caught by Pad.kR and Pad.fR_M1.
"""
from __future__ import annotations

import dataclasses
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, drc, faults, kit, ngspice, pad, xschem
from lumnet.pad import PadError, PadGeometry

CASES = Path(__file__).parent / "cases"
OUT = BUILD / "test_pad"
G = pad.GEOMETRY
ST_TOL = (-15.0, 0.0)      # THE (oxide) against Sakurai-Tamaru (oxide), % : accepted band, with its sign


@pytest.fixture(scope="module")
def model():
    nokit(kit.ITF)
    return pad.PadModel()


# ============================================================================================== geometry
def test_geometry_numbers():
    """The course's pad: 30 x 40 um openings at 50 um pitch; TopMetal2 2.1 um beyond them (Pas.c): signal
    34.2 x 44.2 um; ground pads with a 5 um rim on the signal side: 37.1 um wide; gap 12.9 um; the probe contact
    line 15 um into the opening, 27.1 um from the chip edge."""
    assert (G.sig_w_um, G.length_um, G.gnd_w_um) == pytest.approx((34.2, 44.2, 37.1))
    assert G.gap_um == pytest.approx(12.9)
    assert G.gnd_y_um == pytest.approx((30.0, 67.1))
    assert (G.behind_um, G.front_um) == pytest.approx((17.1, 27.1))
    assert G.pitch_um - G.open_w_um >= pad.PAD_BR_MIN_UM
    # the wall sits in the rim, clear of both the ground pad's edge and its opening
    wi, wo = G.wall_y_um
    assert G.gnd_y_um[0] < wi and wo < G.pitch_um - G.open_w_um / 2


@pytest.mark.parametrize("field, inside, past, rule", [
    ("open_w_um", 30.0, 29.99, "Pad.aR"),
    ("open_l_um", 30.0, 29.99, "Pad.aR"),
    ("encl_um", 2.1, 2.09, "Pas.c"),
    ("margin_um", 7.0, 6.99, "Pad.fR"),
    ("contact_um", 40.0, 40.01, "inside the opening"),
    ("pitch_um", 42.1, 42.09, "stated for 5..20"),        # gap 5.0 / 4.99 um
    ("rim_um", 5.0, 4.99, "clear"),
    ("wall_um", 3.7, 3.69, "Pad.gR"),
])
def test_geometry_limits(field, inside, past, rule):
    kw = {field: inside}
    if field == "wall_um":
        kw["rim_um"] = 5.0
    PadGeometry(**kw).check()
    with pytest.raises(PadError, match=re.escape(rule)):
        PadGeometry(**dict(kw, **{field: past})).check()


def test_geometry_off_grid_and_negative():
    with pytest.raises(PadError, match="5 nm grid"):
        PadGeometry(open_w_um=30.005).check()
    with pytest.raises(PadError, match=">= 0"):
        PadGeometry(contact_um=-1.0).check()


# ============================================================================================== the model
def test_parts_add_up(model):
    s = model.summary()["c_fF"]
    assert s["plate"] + s["lower_fringe"] + s["side"] + s["ends"] == pytest.approx(s["total"], rel=1e-12)
    # the plate is the ITF's: eps_lo A / h
    assert s["plate"] == pytest.approx(pad.parallel_plate_f(G, model.st) * 1e15, rel=1e-12)
    assert model.st.h_um == pytest.approx(9.73, abs=1e-9) and model.st.eps_lo == pytest.approx(4.1)


def test_capacitance_between_bounds(model):
    """parallel plate (strict lower bound) < THE < Sakurai-Tamaru in homogeneous oxide (upper estimate)."""
    c = model.c_pad_f
    lo = pad.parallel_plate_f(G, model.st)
    hi = pad.sakurai_tamaru_f(G, stack=model.st)["total"]
    assert lo < c < hi, (lo, c, hi)
    assert 9.5e-15 < c < 11e-15          # README: 10.20 fF
    assert c / lo == pytest.approx(1.81, abs=0.02)


def _st_misses(the_oxide_f: float, st_f: float) -> list:
    d = 100 * (the_oxide_f / st_f - 1)
    lo, hi = ST_TOL
    return [] if lo < d < hi else [f"THE in oxide {the_oxide_f * 1e15:.3f} fF vs Sakurai-Tamaru "
                                   f"{st_f * 1e15:.3f} fF: {d:+.1f} % (accepted {lo:+g}..{hi:+g} %)"]


def test_against_sakurai_tamaru(model):
    """Like for like (every dielectric eps_lo): THE 0..15 % below Sakurai-Tamaru (found -6.9 %)."""
    the = model.homogeneous().c_pad_f
    st = pad.sakurai_tamaru_f(G, stack=model.st)["total"]
    assert _st_misses(the, st) == []
    assert 100 * (the / st - 1) == pytest.approx(-6.9, abs=0.5)
    # inside the ranges Sakurai-Tamaru fitted (w/h, t/h >= 0.3, 0.5 < s/h < 10)
    r = pad.sakurai_tamaru_f(G, stack=model.st)["ranges"]
    assert r["w/h"] > 0.3 and r["t/h"] > 0.3 and 0.5 < r["s/h"] < 10


def _planted(model, kind):
    """THE (oxide) with a planted fault: C' doubled, the ends left out, or the plate alone (no fringe)."""
    h = model.homogeneous()
    cq, ce, ln = h.c_line_f_m, h.end["c_f"], G.length_um * 1e-6
    return {"double_section": 2 * cq * ln + 2 * ce, "no_ends": cq * ln,
            "plate_only": h.parts_f_m["plate"] * ln}[kind]


@pytest.mark.parametrize("kind", ["double_section", "no_ends", "plate_only"])
def test_sakurai_tamaru_catches_planted(model, kind):
    st = pad.sakurai_tamaru_f(G, stack=model.st)["total"]
    assert _st_misses(_planted(model, kind), st)


@pytest.mark.parametrize("d, ok", [(-14.9, True), (-15.1, False), (-0.1, True), (0.1, False)])
def test_sakurai_tamaru_gate_edges(d, ok):
    assert (_st_misses(1 + d / 100, 1.0) == []) is ok


def test_homogeneous_is_linear_in_eps(model):
    """With one dielectric everywhere C is eps times the vacuum value (the homogeneous path is consistent)."""
    a, b = model.homogeneous(4.1).c_pad_f, model.homogeneous(1.0).c_pad_f
    assert a == pytest.approx(4.1 * b, rel=2e-3)


def test_air_above_the_opening_is_a_small_effect(model):
    """THE uses the ITF's nitride over the whole pad; over the opening it is etched: air there instead moves C
    by -1.3 % (README: limits)."""
    air = dataclasses.replace(model, stack=dataclasses.replace(model.st, upper=()))
    assert 100 * (air.c_pad_f / model.c_pad_f - 1) == pytest.approx(-1.3, abs=0.3)


@pytest.mark.parametrize("w, h, t, er", [(34.2, 9.73, 3.0, 4.1), (10.0, 9.73, 3.0, 4.1), (100.0, 9.73, 0.5, 9.9),
                                         (5.0, 2.0, 0.1, 12.9)])
def test_hammerstad_jensen_equals_scikit_rf(w, h, t, er):
    from skrf.media.mline import MLine
    ml = MLine.__new__(MLine)
    z0, eps, _w = MLine.analyse_quasi_static(ml, er, w * 1e-6, h * 1e-6, t * 1e-6, "hammerstadjensen")
    ours = pad.hammerstad_jensen(w, h, t, er)
    assert ours[0] == pytest.approx(float(z0), rel=1e-9) and ours[1] == pytest.approx(float(eps), rel=1e-9)


def test_open_end_extension():
    """Hammerstad's dl is of the order of 0.4 h for a wide strip, and grows with the width towards its limit
    0.412 h (eps + 0.3)/(eps - 0.258)."""
    h, e = 9.73, 3.18
    dl = [pad.hammerstad_open_end_um(w, h, e) for w in (5.0, 34.2, 1000.0)]
    assert dl[0] < dl[1] < dl[2] < 0.412 * h * (e + 0.3) / (e - 0.258)
    assert dl[1] / h == pytest.approx(0.43, abs=0.01)


# ============================================================================================== pi vs distributed
def _s(abcd):
    import skrf
    return skrf.network.a2s(abcd, z0=50.0)


@pytest.mark.parametrize("contact", [0.0, 15.0, 40.0])
def test_pi_against_distributed(model, contact):
    f = np.linspace(100e9, 200e9, 11)
    d = np.abs(_s(model.abcd(f, contact)) - _s(model.abcd_pi(f, contact))).max()
    assert d < 0.005, d


def test_series_inductance_matters(model):
    """The pad as a shunt C alone is 0.049 off in S at 140 GHz (0.07 at 200 GHz): L stays in the model."""
    f = np.array([140e9])
    w = 2 * math.pi * f
    c = np.zeros((1, 2, 2), dtype=complex)
    c[:, 0, 0] = c[:, 1, 1] = 1
    c[:, 1, 0] = 1j * w * model.c_pad_f
    assert np.abs(_s(model.abcd(f)) - _s(c)).max() > 0.04
    p = model.pi()
    assert p["l_s"] * 1e12 == pytest.approx(5.34, abs=0.05) and p["r_s"] == pytest.approx(0.127, abs=0.005)
    assert p["c_b"] + p["c_p"] + p["c_c"] == pytest.approx(model.c_pad_f, rel=1e-12)


# ============================================================================================== SPICE library
def test_lib_is_generated_from_the_model(model):
    assert pad.lib_path().read_text() == pad.lib_text(model), \
        f"{pad.lib_path()} is stale: regenerate with `python -m lumnet.pad`"


def test_ngspice_gives_c_l_r_back(model):
    """gsg_pad driven by 1 A ac at p: with c open at 1 GHz, Z = 1/(j w C_pad) (to 1e-4: the stub and series
    inductances resonate above 1 THz); with c shorted at 140 GHz, Y = j w C(p) + Y(stub) + 1/(R + j w L). Also
    x=25u against the Python pi."""
    nokit(kit.SPICEINIT, tools=("ngspice",))
    deck = "\n".join([
        "gsg_pad: C, R, L back", f".include {pad.lib_path()}",
        "I1 0 p1 dc 0 ac 1", "X1 p1 c1 0 gsg_pad", "Rdc p1 0 1e15",   # c open (Rdc: a DC path, 1e-11 of wC)
        "I2 0 p2 dc 0 ac 1", "X2 p2 0 0 gsg_pad",                     # c shorted
        "I3 0 p3 dc 0 ac 1", "X3 p3 0 0 gsg_pad x=25u",
        ".control", "ac lin 1 1e9 1e9", "wrdata z1.dat v(p1)", "ac lin 1 140e9 140e9",
        "wrdata z140.dat v(p2) v(p3)", ".endc", ".end", ""])
    r = ngspice.run(deck, OUT / "ac")
    d1, d140 = r.dat("z1.dat"), r.dat("z140.dat")
    w1 = 2 * math.pi * 1e9
    z = d1[0, 1] + 1j * d1[0, 2]
    assert -1 / (w1 * z.imag) == pytest.approx(model.c_pad_f, rel=1e-4)
    w = 2 * math.pi * 140e9
    for col, x in ((1, None), (4, 25.0)):
        p = model.pi(x)
        y = 1 / (d140[0, col] + 1j * d140[0, col + 1])
        yb = 1 / (1j * w * p["l_b"] + 1 / (1j * w * p["c_b"]))
        zs = 1 / (y - 1j * w * p["c_p"] - yb)
        assert zs.real == pytest.approx(p["r_s"], rel=1e-4)
        assert zs.imag / w == pytest.approx(p["l_s"], rel=1e-4)


def test_contact_outside_the_opening_stops_ngspice():
    nokit(kit.SPICEINIT, tools=("ngspice",))
    deck = f"t\n.include {pad.lib_path()}\nI1 0 p dc 0 ac 1\nX1 p c 0 gsg_pad x=41u\n" \
           ".control\nac lin 1 1e9 1e9\nwrdata z.dat v(p)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, OUT / "x41")


# ============================================================================================== xschem
def test_xschem_bench_netlists_and_simulates(model):
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    net = xschem.netlist(CASES / "pad_bench.sch", OUT / "bench", block=False)
    text = net.read_text()
    assert "XP1 p1 p2 0 gsg_pad x=15u" in text.splitlines()
    assert f".include {pad.lib_path()}" in text
    r = ngspice.run(text, OUT / "bench_run", "pad_bench.spice")
    d = r.dat("s.dat")
    f = d[:, 0]
    s11, s21 = d[:, 1] + 1j * d[:, 2], d[:, 4] + 1j * d[:, 5]
    ref = _s(model.abcd_pi(f))
    assert np.abs(s11 - ref[:, 0, 0]).max() < 1e-4 and np.abs(s21 - ref[:, 1, 0]).max() < 1e-4


def test_xschem_lvs_leaves_the_pad_out():
    nokit(kit.XSCHEMRC, tools=("xschem",))
    sim = xschem.netlist(CASES / "pad_cell.sch", OUT / "cell_sim").read_text()
    assert re.search(r"^XP1 \S+ in gnd gsg_pad x=15u$", sim, re.M)
    lvs = xschem.lvs_netlist(CASES / "pad_cell.sch", OUT / "cell_lvs").read_text()
    assert "gsg_pad" not in lvs and "XP1" not in lvs
    assert "RT1 in out res_topmetal2 l=100u w=6u" in lvs.splitlines()
    assert re.search(r"^\.subckt pad_cell in out gnd$", lvs, re.M)


def test_xschem_lvs_refuses_a_net_on_p():
    """p exists only in simulation: a net wired to it has nothing left in the LVS netlist, and xschem says so."""
    nokit(kit.XSCHEMRC, tools=("xschem",))
    with pytest.raises(xschem.NetlistError, match=r"pad_cell_wired\.sch: .*undriven node: probe"):
        xschem.lvs_netlist(CASES / "pad_cell_wired.sch", OUT / "wired_lvs")


# ============================================================================================== layout
def _draw(name: str, *extra: str) -> tuple[Path, dict]:
    out = OUT / f"{name}.gds"
    p = subprocess.run([kit.python_exe(), str(ROOT / "layout" / "pad.py"), "--out", str(out), *extra],
                       capture_output=True, text=True, env=kit.env(), timeout=300)
    assert p.returncode == 0, p.stderr
    return out, json.loads(p.stdout.strip().splitlines()[-1])


@pytest.fixture(scope="module")
def layouts():
    nokit(kit.DRC_SCRIPT, tools=("klayout",), python=True)
    OUT.mkdir(parents=True, exist_ok=True)
    good, info = _draw("gsg_pad", "--labels", "sig,gnd")
    return {"good": good, "info": info}


def _boxes(info, layer):
    return [tuple(s["box"]) for s in info["layers"][layer]]


def _sorted(bs):
    return sorted((tuple(round(v, 4) for v in b) for b in bs), key=lambda b: (b[1], b[0]))


def test_drawn_pad_is_the_models(layouts, model):
    """Read back from the GDS: every layer's shapes are the rectangles PadGeometry defines, and the cross-section
    the model computes (w, s, g, length, h of the shield) is the drawn one."""
    info, bx = layouts["info"], G.boxes()
    assert all(s["rect"] for shapes in info["layers"].values() for s in shapes)
    want = {"TopMetal2": bx["signal"] + bx["ground"], "dfpad": bx["signal"] + bx["ground"],
            "Passiv": bx["open_signal"] + bx["open_ground"], "Metal1": bx["shield"]}
    for m in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        want[m] = bx["wall"]
    for layer, boxes in want.items():
        got, exp = _sorted(_boxes(info, layer)), _sorted(boxes)
        assert len(got) == len(exp) and np.allclose(got, exp, atol=1e-3, rtol=0), (layer, got, exp)
    sig = [b for b in _boxes(info, "TopMetal2") if b[1] < 0 < b[3]][0]
    gnd = [b for b in _boxes(info, "TopMetal2") if b[1] > 0][0]
    cs = model.section.cs
    assert sig[3] - sig[1] == pytest.approx(cs.w_um, abs=1e-3)
    assert gnd[1] - sig[3] == pytest.approx(cs.s_um, abs=1e-3)
    assert gnd[3] - gnd[1] == pytest.approx(cs.g_um, abs=1e-3)
    assert sig[2] - sig[0] == pytest.approx(G.length_um, abs=1e-3)
    opn = [b for b in _boxes(info, "Passiv") if b[1] < 0 < b[3]][0]
    assert (opn[2] - opn[0], opn[3] - opn[1]) == pytest.approx((G.open_l_um, G.open_w_um), abs=1e-3)
    sh = _boxes(info, "Metal1")[0]
    assert sh[2] == pytest.approx(G.margin_um) and sh[3] - gnd[3] == pytest.approx(G.margin_um)
    # every via level of both walls is drawn
    assert all(n > 0 for n in info["vias"].values()) and info["vias"]["TopVia2"] % 2 == 0


@pytest.mark.slow
def test_drc_clean_full_deck(layouts):
    res = drc.run(layouts["good"], "gsg_pad", mp=1, run_dir=OUT / "drc_good")
    assert res.clean, res.summary()
    # the pad rules ran on it (recommended ones included)
    for rule in ("Pad.aR", "Pad.bR", "Pad.kR", "Pad.gR", "Pad.fR_M1", "Pad.fR_TM2", "Pas.c", "Slt.c.M1", "TM2.b"):
        assert rule in res.categories, rule


def _planted_gds(layouts, name: str) -> tuple[Path, faults.Fault, dict]:
    """The clean pad's GDS edited by the deliberate test bug faults/pad/<name>.py, into a copy (and what the
    script says it edited)."""
    f = faults.find("pad", name)
    out = OUT / f"fault_{name}" / "gsg_pad.gds"
    return out, f, faults.edit_gds(f.path, layouts["good"], {}, out, "gsg_pad")


def test_drc_catches_a_via_under_the_opening(layouts):
    gds, f, _ = _planted_gds(layouts, "via_in_opening")
    assert f.check == "drc" and f.rule == "Pad.kR"
    res = drc.run(gds, "gsg_pad", mp=1, run_dir=OUT / "drc_via")
    assert res.errors.get("Pad.kR", 0) >= 1, res.summary()


def test_drc_catches_a_short_shield_margin(layouts):
    gds, f, edit = _planted_gds(layouts, "short_margin")
    assert f.check == "drc" and f.rule == "Pad.fR_M1"
    res = drc.run(gds, "gsg_pad", mp=1, tables=("pad",), run_dir=OUT / "drc_margin")
    assert res.errors.get("Pad.fR_M1", 0) >= 1, res.summary()
    assert edit["shield_um"][2] == pytest.approx(6.5, abs=1e-3)     # the shield 6.5 um past the pads' chip edge


def test_bad_geometry_is_one_clear_line(layouts):
    p = subprocess.run([kit.python_exe(), str(ROOT / "layout" / "pad.py"), "--out", str(OUT / "bad.gds"),
                        "--pitch", "42"], capture_output=True, text=True, env=kit.env(), timeout=120)
    assert p.returncode == 2
    assert "gap 4.900 um" in p.stderr and "Traceback" not in p.stderr
