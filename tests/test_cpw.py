"""Tests of the coplanar line model (lumnet/cpw.py), its SPICE library and its xschem symbol.

What holds the model (circuits/tline/README.md gives the numbers and the reasons):
- Heinrich's own closed forms on his own line (no backing, air above and in the slots): our conductor loss by
  Wheeler's rule equals his skin-effect eq. (4) with F_Lc, F_Lg (eqs. 17, 18, written out below from the paper,
  independently of the module) to 1e-6; our capacitance equals his eq. (1) within 1.5 % (we split the thickness
  at the mid-plane, 2 dF(t/2), where his eq. (1) puts dF(t) in the upper half space).
- the second, independent closed form (SlotModel: the slot as a parallel-plate capacitor) on the kit stack at
  140 GHz: it leaves out the fringe at the slot corners, so it must have less C, more L, higher Z0 and more R
  than THE model, by no more than that corner term allows: 7 % on C', 6 % on L' and Z0, 1.5 % on eps_eff,
  13 % on R', 7 % on dB/mm (the corner term is 4.3 / 3.2 / 2.2 % of C_vac for w = 4 / 6 / 10; R' doubles it
  because Wheeler's rule differentiates it). A factor 2 in Heinrich's thickness term (or none at all) breaks
  these bounds.
- the other authors' closed form of the same cross-section (GuptaModel: Ghione & Naldi's maps, Gupta, Garg, Bahl,
  Bhartia's thickness correction, Owyang-Wu/Frankel conductor loss; the project's model before issue 6, which it
  reproduces to 0.5 % from the committed table): at t/s = 0.375 Gupta's correction (made for t << s) widens the
  strip instead of adding the sidewall field and recovers only 68-85 % of Heinrich's thickness capacitance, and
  its loss is a thin-strip formula, so Gupta must read Z0, L', eps_eff, R' and dB/mm high and C' low, by less
  than 15 % (Z0), 17 % (L'), 4.5 % (eps_eff), 15 % (C'), 40 % (R'), 27 % (dB/mm). With t -> 0 the two meet
  (1 %): the disagreement is the thickness treatment. Doubling, halving or dropping Heinrich's term breaks it.
- the audit's figures (issue 6, an outside 2-D quasi-static solution): the old model was 10-18 % high in Z0,
  12-19 % high in L', 7-13 % low in C', 19-30 % high in loss. Applied to the old model's committed numbers
  these give bands for the 2-D solution; THE model must lie in them widened by 5 % (the magnetic-wall split of
  the partial-capacitance method leaves C a few % low, README).
- planted faults: Heinrich's thickness term doubled, halved or left out must break the second-closed-form
  bounds, the Gupta bounds and the audit bands, at every width; each gate has its just-inside and just-past cases.
- scikit-rf only where its assumptions hold: thin strips (t -> 0), air above. Its CPW(has_metal_backside=True)
  has infinitely wide grounds: with g = inf we agree to 0.2 %, with g = 12 um within 3 % (Z0) / 2 % (eps_eff),
  both higher.
- sanity: C rises and L, Z0 and R fall as the strips get thicker; t -> 0 gives the classic conformal map.
- ngspice .sp of the 100 um subcircuit against the distributed model: 0.1 dB and 2 degrees on S21 and S11;
  the stub parameter: l=100u stub=2u is l=104u stub=0 (to 1e-9), and stub defaults to the layout's stub.
- bends and tees: the bound on their excess reactance (README) at 200 GHz is below 0.05 of the line impedance
  for every width allowed to bend (layout/tline.py refuses a bend in a wider line).
"""
from __future__ import annotations

import dataclasses
import math
import re
import shutil
import subprocess
import warnings
from pathlib import Path

import numpy as np
import pytest

from lumnet import BUILD, ROOT, cpw, kit, ngspice

F140 = 140e9
SP_F = np.linspace(100e9, 180e9, 81)


@pytest.fixture(scope="module")
def stack(request):
    st = cpw.Stack.from_itf()
    request.config._lumnet_cpw_ran = True        # the terminal summary prints the closed forms side by side
    return st


def _skrf_cpw(cs, st, f_hz, t_m=None):
    import skrf
    from skrf.media import CPW
    freq = skrf.Frequency.from_f(np.atleast_1d(f_hz), unit="Hz")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")   # t < 3 skin depths: only its loss part warns
        m = CPW(frequency=freq, w=cs.w_um * 1e-6, s=cs.s_um * 1e-6, h=st.h_um * 1e-6, ep_r=st.eps_lo,
                t=t_m, rho=st.rho_ohm_m, tand=0.0, has_metal_backside=True)
    z0 = float(np.real(np.broadcast_to(m.z0_characteristic, freq.f.shape)[0]))
    eps = float(np.real(np.broadcast_to(m.ep_reff_f, freq.f.shape)[0]))
    return z0, eps


# ------------------------------------------------------------------ stack from the ITF
def test_stack_read_from_itf(stack):
    assert stack.source.endswith("sg13g2_typ.itf")
    assert 5.0 < stack.h_um < 15.0          # Metal1 top to TopMetal2 bottom: microns of oxide
    assert stack.t_um > 1.0 and stack.rpsq_ohm > 0
    assert math.isclose(stack.rho_ohm_m, stack.rpsq_ohm * stack.t_um * 1e-6)
    assert 1.0 < stack.eps_lo < 10.0 and stack.eps_gap >= 1.0
    assert all(e > 1.0 for _, e in stack.upper)
    # the Metal1 plane: thinner, higher sheet resistance than TopMetal2
    assert 0 < stack.t_gnd_um < stack.t_um and stack.rho_plane_ohm_m > stack.rho_ohm_m


def test_itf_errors_name_file_and_line(tmp_path):
    bad = tmp_path / "bad.itf"
    bad.write_text("DIELECTRIC air {THICKNESS=5.0 ER=1.0}\nCONDUCTOR TopMetal2 {THICKNESS=x RPSQ=0.01}\n")
    with pytest.raises(cpw.ItfError, match=r"bad\.itf:2:"):
        cpw.Stack.from_itf(bad)
    nom1 = tmp_path / "nom1.itf"
    nom1.write_text("DIELECTRIC air {THICKNESS=5.0 ER=1.0}\nCONDUCTOR TopMetal2 {THICKNESS=3 RPSQ=0.01}\n"
                    "DIELECTRIC ox {THICKNESS=9 ER=4.1}\n")
    with pytest.raises(cpw.ItfError, match=r"nom1\.itf:1: conductor Metal1"):
        cpw.Stack.from_itf(nom1)


# ------------------------------------------------------------------ Heinrich's closed forms on his own line
def _heinrich_pc(a, b):
    """Heinrich 1993, Appendix A.2 (written out here from the paper, independently of lumnet.cpw)."""
    from scipy.special import ellipe, ellipk
    k0 = a / b
    kp, ep = float(ellipk(1 - k0 * k0)), float(ellipe(1 - k0 * k0))
    pc0 = b / (2 * a * kp ** 2)
    pc1 = 1 + math.log(8 * math.pi * a / (a + b)) + a / (a + b) * math.log(b / a)
    pc2 = pc1 - 2 * a / b * kp ** 2
    pc3 = 2 * b * b / (a * (b + a)) * ep / kp
    pc4 = (b - a) / (b + a) * (math.log(8 * math.pi * a / (a + b)) + a / b)
    pc5 = (b - a) / (b + a) * math.log(3)
    pc6 = (b - a) / (b + a) * math.log(24 * math.pi * b * (a + b) / (b - a) ** 2) - b / (b + a) * math.log(b / a)
    return pc0, pc1, pc2, pc3, pc4, pc5, pc6


def _heinrich_f(t, a, b):
    """Heinrich eq. (1): capacitance factor of one half space with a strip of thickness t (infinite grounds)."""
    from scipy.special import ellipk
    k0 = a / b
    s = b - a
    pc0, pc1, pc2, *_ = _heinrich_pc(a, b)
    q = float(ellipk(k0 * k0) / ellipk(1 - k0 * k0))
    x = t / s
    if t <= s / 2:
        return q + pc0 * (x * (pc1 - math.log(2 * x)) + x * x * (1 - 1.5 * pc2 + pc2 * math.log(2 * x)))
    return q + pc0 / 8 * (pc2 + 2) + x


def _heinrich_fl(th, a, b):
    """Heinrich eqs. (17), (18): F_Lc + F_Lg (1/um) for half thickness th."""
    s = b - a
    pc0, pc1, pc2, pc3, pc4, pc5, pc6 = _heinrich_pc(a, b)
    if th <= s / 2:
        lg, x = math.log(2 * th / s), th / s
        flc = pc0 / s * (1 / (a + b) * (math.pi * b + b * math.log(8 * math.pi * a / (a + b))
                                        - (b - a) * math.log((b - a) / (b + a)) - b * lg)
                         + x * (pc1 * pc3 - pc2 - b / a * pc4 + pc5 + (pc2 - pc3 + b / a - 1 - pc5) * lg)
                         + x * x * (pc3 * (1 - 1.5 * pc1) + 1.5 * pc1 - 2 * pc2 + 1 + 1.5 * b / a * pc4
                                    - b / a * (b - a) / (b + a) + (2 * pc2 + pc1 * (pc3 - 1) - b / a * pc4) * lg))
        flg = pc0 / s * (1 / (a + b) * (math.pi * a + a * math.log(8 * math.pi * b / (b - a))
                                        + b * math.log((b - a) / (b + a)) - a * lg)
                         + x * (a / b * pc1 * pc3 + (1 - a / b) * pc1 - pc2 - pc4 - pc5
                                + (-a / b * pc3 + pc2 + a / b - 1 + pc5) * lg)
                         + x * x * (a / b * pc3 * (1 - 1.5 * pc1) + 1.5 * a / b * pc1 - 2 * pc2 + 2 - a / b
                                    + 1.5 * pc4 - (b - a) / (b + a) + (2 * pc2 + a / b * pc1 * (pc3 - 1) - pc4) * lg))
    else:
        flc = 1 / (2 * s) + th / s ** 2 + pc0 / s * (math.pi * b / (a + b) + pc6 / 2 + (
            -pc1 + pc3 * (pc1 + 2) - b / a * pc4 - 2 * (a * a + b * b) / (a * (a + b))) / 8)
        flg = 1 / (2 * s) + th / s ** 2 + pc0 / s * (math.pi * a / (a + b) - pc6 / 2 + (
            -a / b * pc1 + a / b * pc3 * (pc1 + 2) - pc4 - 2 * (a * a + b * b) / (b * (a + b))) / 8)
    return flc + flg


def _heinrich_line(w, s, t, eps_r=1.0, rho=3.3e-8):
    """Heinrich's own line: infinite grounds, no backing (h -> very far), air above and in the slots."""
    cs = cpw.CrossSection(w_um=w, s_um=s, g_um=math.inf)
    return cpw.LineModel(cs, cpw.air_stack(1e6, eps_r, t, rho))


@pytest.mark.parametrize("w,s,t", [(4, 8, 3), (6, 8, 3), (10, 8, 3), (10, 8, 0.5), (20, 10, 2), (6, 8, 10)])
def test_loss_is_heinrich_eq4(w, s, t):
    """Skin-effect R: Wheeler's rule on our closed-form L_ext equals Heinrich's eq. (4),
    R = sqrt(omega mu0 / 2 kappa) (F_Lc + F_Lg) / (4 F0^2), F0 = F(t/2), on his line (t/2 > s/2 included)."""
    m = _heinrich_line(w, s, t)
    a, b = w / 2, w / 2 + s
    f0 = _heinrich_f(t / 2, a, b)
    rs = math.sqrt(math.pi * F140 * cpw.MU0 * m.stack.rho_ohm_m)
    want = rs * _heinrich_fl(t / 2, a, b) * 1e6 / (4 * f0 * f0)
    assert float(m.r_skin_ohm_m(F140)) == pytest.approx(want, rel=1e-6)
    # and his external inductance mu0 / (4 F0)
    assert m.l_ext_h_m == pytest.approx(cpw.MU0 / (4 * f0), rel=1e-9)


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
@pytest.mark.parametrize("eps_r", [4.1, 12.9])
def test_capacitance_is_heinrich_eq1(w, eps_r):
    """On his line (substrate below, air above and in the slot) our C is his eq. (1) within 1.5 %, never below:
    the difference is the fringe at the strips' bottom corners, 2 dF(t/2) - dF(t), which our mid-plane split
    counts and his eq. (1) (strip standing on the substrate) leaves out: 1.0 % at w = 4, eps_r = 4.1."""
    t, s = 3.0, 8.0
    m = _heinrich_line(w, s, t, eps_r=eps_r)
    a, b = w / 2, w / 2 + s
    want = 2 * cpw.EPS0 * (_heinrich_f(t, a, b) + eps_r * _heinrich_f(1e-12, a, b))
    assert want <= m.c_f_m < 1.015 * want


def test_heinrich_branches_join():
    a, b = 3.0, 11.0
    s = b - a
    assert cpw.heinrich_dF(0.0, a, b) == 0.0
    lo, hi = cpw.heinrich_dF(s / 2 - 1e-7, a, b), cpw.heinrich_dF(s / 2 + 1e-7, a, b)
    assert lo == pytest.approx(hi, abs=1e-6)
    slope_lo = (cpw.heinrich_dF(s / 2 - 1e-4, a, b) - cpw.heinrich_dF(s / 2 - 2e-4, a, b)) / 1e-4
    assert slope_lo * s == pytest.approx(1.0, rel=1e-3)        # joins the parallel-plate slope 1/s
    with pytest.raises(ValueError, match="heinrich_dF"):
        cpw.heinrich_dF(-1.0, a, b)


# ------------------------------------------------------------------ thickness: sanity and thin limit
@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_thicker_strips_more_c_less_l_and_loss(stack, w):
    ms = [cpw.LineModel(cpw.SECTIONS[w], dataclasses.replace(stack, t_um=t)) for t in (0.5, 1, 2, 3, 4, 6)]
    c = [m.c_f_m for m in ms]
    lx = [m.l_ext_h_m for m in ms]
    z = [m.z0_qs_ohm for m in ms]
    r = [float(m.r_skin_ohm_m(F140)) for m in ms]
    assert all(x < y for x, y in zip(c, c[1:]))
    assert all(x > y for x, y in zip(lx, lx[1:]))
    assert all(x > y for x, y in zip(z, z[1:]))
    assert all(x > y for x, y in zip(r, r[1:]))


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_thin_limit_is_classic_map(stack, w):
    """t -> 0: the conductor-backed, finite-ground conformal map with no thickness term."""
    m = cpw.LineModel(cpw.SECTIONS[w], dataclasses.replace(stack, t_um=1e-4))
    g = m._geom
    classic = 2 * cpw.EPS0 * (g["eps_up"] * g["q_up"] + stack.eps_lo * g["q_lo"])
    assert m.c_f_m == pytest.approx(classic, rel=2e-4)
    assert m.c_vac_f_m == pytest.approx(2 * cpw.EPS0 * (g["q_up"] + g["q_lo"]), rel=2e-4)


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_matches_skrf_thin_strips(stack, w):
    """scikit-rf's CPW (Ghione & Naldi backed map, air above, infinite grounds) in the thin-strip limit."""
    cs = cpw.SECTIONS[w]
    air = cpw.air_stack(stack.h_um, stack.eps_lo, 1e-4, stack.rho_ohm_m)
    z_sk, e_sk = _skrf_cpw(cs, stack, F140)
    ours = cs.model(air)
    # our 12 um ground strips: +1.2..+1.8 % Z0, +1.0..+1.6 % eps_eff (less upper-half-space field)
    assert 1.0 < ours.z0_qs_ohm / z_sk < 1.03
    assert 1.0 < ours.eps_eff_qs / e_sk < 1.02
    inf_g = dataclasses.replace(cs, g_um=math.inf).model(air)
    assert inf_g.z0_qs_ohm == pytest.approx(z_sk, rel=0.002)
    assert inf_g.eps_eff_qs == pytest.approx(e_sk, rel=0.002)


# ------------------------------------------------------------------ the other two closed forms and the audit
KEYS = ("Z0", "eps_eff", "L", "C", "R", "dB")     # cpw.figures: |Z0| ohm, eps_eff, L' pH/um, C' fF/um, R' ohm/mm, dB/mm
# accepted disagreement of THE model from another form: {figure: (max |100 (THE/other - 1)| %, its sign)}
# the second closed form (parallel-plate slot): see the module docstring
SECOND_TOL = {"Z0": (6.0, -1), "eps_eff": (1.5, +1), "L": (6.0, -1), "C": (7.0, +1), "R": (13.0, -1),
              "dB": (7.0, -1)}
# the other authors' form (Ghione-Naldi + Gupta et al.; measured -12.8 / -3.5 / -14.3 / +12.6 / -32.8 / -22.3 % at
# w = 4, the largest): Gupta's correction, made for t << s, widens the strip instead of adding the sidewall field
# and recovers only 68 / 75 / 85 % (w = 4 / 6 / 10) of Heinrich's thickness capacitance (35 / 31 / 26 % of THE's
# C'), so Gupta reads C' low, L' and Z0 high; its eps_eff weighs the sidewall against the upper half space alone
# (made for the unbacked line), so it reads eps_eff high; its loss is Owyang-Wu/Frankel, a thin-strip formula
# for the unbacked line (no sidewalls, no backing), so it reads R' and dB/mm high. README: the reasons in full.
GUPTA_TOL = {"Z0": (15.0, -1), "eps_eff": (4.5, -1), "L": (17.0, -1), "C": (15.0, +1), "R": (40.0, -1),
             "dB": (27.0, -1)}


def _figures(m, f=F140):
    return dict(zip(KEYS, cpw.figures(m, f)))


def _tol_misses(ours: dict, other: dict, tol: dict, label: str) -> list:
    """Where `ours` breaks the accepted disagreement `tol` with `other` (empty: it holds): each figure must
    differ on its side (a sign) and by less than its size."""
    out = []
    for k, (size, sign) in tol.items():
        d = 100 * (ours[k] / other[k] - 1)
        if not (sign * d > 0 and abs(d) < size):
            out.append(f"{k}: {ours[k]:.4g} vs {label} {other[k]:.4g}: {d:+.1f} % (accepted 0..{sign * size:+g} %)")
    return out


def _second_misses(model, stack, w):
    """Where `model` breaks the accepted disagreement with the second closed form (empty: it holds)."""
    return _tol_misses(_figures(model(cpw.SECTIONS[w], stack)), _figures(cpw.SlotModel(cpw.SECTIONS[w], stack)),
                       SECOND_TOL, "second")


def _gupta_misses(model, stack, w):
    """Where `model` breaks the accepted disagreement with the other authors' form (empty: it holds)."""
    return _tol_misses(_figures(model(cpw.SECTIONS[w], stack)), _figures(cpw.GuptaModel(cpw.SECTIONS[w], stack)),
                       GUPTA_TOL, "Gupta")


class _Doubled(cpw.LineModel):
    """Planted fault: Heinrich's thickness term counted twice."""
    def _slot(self, a, b, t):
        return 2 * super()._slot(a, b, t)


class _Halved(cpw.LineModel):
    """Planted fault: half of Heinrich's thickness term."""
    def _slot(self, a, b, t):
        return 0.5 * super()._slot(a, b, t)


class _Thin(cpw.LineModel):
    """Planted fault: no thickness term at all (the thin-strip map)."""
    def _slot(self, a, b, t):
        return 0.0


PLANTED = (_Doubled, _Halved, _Thin)


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_against_second_closed_form(stack, w):
    assert _second_misses(cpw.LineModel, stack, w) == []


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
@pytest.mark.parametrize("planted", PLANTED, ids=lambda c: c.__name__)
def test_second_closed_form_catches_planted(stack, w, planted):
    assert _second_misses(planted, stack, w)


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_against_gupta_closed_form(stack, w):
    """THE model against the other authors' closed form of the same cross-section (Ghione & Naldi maps, Gupta et
    al.'s thickness correction, Owyang-Wu/Frankel loss): Gupta reads Z0, L', eps_eff and the loss high and C' low,
    each by less than GUPTA_TOL (the comment above it and the README give the reasons)."""
    assert _gupta_misses(cpw.LineModel, stack, w) == []


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
@pytest.mark.parametrize("planted", PLANTED, ids=lambda c: c.__name__)
def test_gupta_closed_form_catches_planted(stack, w, planted):
    """Doubling Heinrich's thickness term takes C' 31-52 % above Gupta's and Z0, L' 22-33 % below (past the size)
    and eps_eff above (past the sign); halving or dropping it puts C' below Gupta's and Z0 above (past the sign)."""
    assert _gupta_misses(planted, stack, w)


@pytest.mark.parametrize("tol", [SECOND_TOL, GUPTA_TOL], ids=["second", "gupta"])
@pytest.mark.parametrize("k", KEYS)
def test_tolerance_gate_edges(tol, k):
    """Each figure of each gate just inside and just past its size, and just inside and just past its sign;
    the other figures sit mid-band."""
    ref = dict.fromkeys(KEYS, 1.0)
    mid = {j: 1 + s * size / 200 for j, (size, s) in tol.items()}
    size, sign = tol[k]
    for d, ok in ((0.99 * size, True), (1.01 * size, False), (0.01, True), (-0.01, False)):
        ours = dict(mid, **{k: 1 + sign * d / 100})
        assert (_tol_misses(ours, ref, tol, "ref") == []) is ok, (k, d)


# the old model's committed figures at 140 GHz (circuits/tline/README.md at 6bb1099, before issue 6):
# |Z0(140 GHz)| ohm (from 76.52 - 2.14j etc.), eps_eff(140 GHz), L' pH/um (ext + int), C' fF/um, R' ohm/mm, dB/mm
OLD_140 = {4.0: dict(Z0=76.55, eps_eff=3.561, L=0.481, C=0.0823, R=24.50, dB=1.435),
           6.0: dict(Z0=67.07, eps_eff=3.516, L=0.419, C=0.0933, R=18.43, dB=1.238),
           10.0: dict(Z0=55.24, eps_eff=3.497, L=0.344, C=0.1129, R=13.05, dB=1.071)}
OLD_REL = 0.005


def _old_misses(figs: dict, w) -> list:
    return [f"{k}: {figs[k]:.4g} vs committed {v:.4g}" for k, v in OLD_140[w].items()
            if abs(figs[k] / v - 1) > OLD_REL]


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_gupta_is_the_previous_model(stack, w):
    """GuptaModel reproduces the previous model's committed numbers to 0.5 %: it is the other authors' form as
    the project used it, not a new invention. Neither THE model nor the second form does."""
    assert _old_misses(_figures(cpw.GuptaModel(cpw.SECTIONS[w], stack)), w) == []
    assert _old_misses(_figures(cpw.LineModel(cpw.SECTIONS[w], stack)), w)
    assert _old_misses(_figures(cpw.SlotModel(cpw.SECTIONS[w], stack)), w)
    # the 0.5 % gate, just inside and just past, on each side
    for k, v in OLD_140[w].items():
        for f, ok in ((1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)):
            assert (_old_misses(dict(OLD_140[w], **{k: v * f}), w) == []) is ok, (k, f)


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_gupta_meets_the_model_on_thin_strips(stack, w):
    """The disagreement is the thickness treatment and nothing else: on the kit stack with t -> 0 (0.05 um) both
    reduce to the same conformal maps (C', L_ext, Z0, eps_eff within 1 %; the loss not: Frankel's formula is
    the unbacked line's), and the C' gap grows with t all the way to the 3 um of TopMetal2."""
    gap = []
    for t in (0.05, 0.3, 1.0, 2.0, stack.t_um):
        st = dataclasses.replace(stack, t_um=t)
        m, g = cpw.LineModel(cpw.SECTIONS[w], st), cpw.GuptaModel(cpw.SECTIONS[w], st)
        gap.append(m.c_f_m / g.c_f_m - 1)
        if t == 0.05:
            assert m.c_f_m == pytest.approx(g.c_f_m, rel=0.01)
            assert m.l_ext_h_m == pytest.approx(g.l_ext_h_m, rel=0.01)
            assert m.z0_qs_ohm == pytest.approx(g.z0_qs_ohm, rel=0.01)
            assert m.eps_eff_qs == pytest.approx(g.eps_eff_qs, rel=0.01)
    assert all(0 < x < y for x, y in zip(gap, gap[1:])), gap


def test_compare_rows_print_all_three(stack):
    rows = cpw.compare_rows(F140, stack)
    names = [name for name, _, _ in cpw.FORMS] + ["diff from slot %", "diff from Gupta %"]
    assert [(r[0], r[1]) for r in rows] == [(w, n) for w in cpw.WIDTHS_UM for n in names]
    for w, cs in cpw.SECTIONS.items():
        by = {r[1]: r[2:] for r in rows if r[0] == w}
        for name, cls, short in cpw.FORMS:
            assert by[name] == pytest.approx(cpw.figures(cls(cs, stack), F140), rel=1e-12)
        assert by["Heinrich (THE model)"][0] == pytest.approx(abs(complex(cs.z0_ohm(F140, stack))))
        for other in ("slot", "Gupta"):
            name = next(n for n, _, s in cpw.FORMS if s == other)
            want = [100 * (x / y - 1) for x, y in zip(by["Heinrich (THE model)"], by[name])]
            assert by[f"diff from {other} %"] == pytest.approx(want, rel=1e-12)
    text = cpw.format_compare(rows)
    assert "Ghione-Naldi + Gupta" in text and "diff from Gupta %" in text and len(text.splitlines()) == len(rows) + 1


# issue 6: the old model against an independent 2-D quasi-static solution (the audit's figures, not ours)
AUDIT = {"Z0": (1.10, 1.18), "L": (1.12, 1.19), "C": (1 - 0.13, 1 - 0.07), "dB": (1.19, 1.30)}
AUDIT_SLACK = 0.05


def _audit_misses(model, stack, w):
    ours = _figures(model(cpw.SECTIONS[w], stack))
    old = OLD_140[w]
    out = []
    for k, (r_lo, r_hi) in AUDIT.items():
        lo, hi = old[k] / r_hi, old[k] / r_lo        # where the 2-D solution lies, by the audit's ratios
        if not lo * (1 - AUDIT_SLACK) < ours[k] < hi * (1 + AUDIT_SLACK):
            out.append(f"{k}: {ours[k]:.4g} outside the audit band [{lo:.4g}, {hi:.4g}] +- {100 * AUDIT_SLACK:g} %")
    return out


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_against_audit_bands(stack, w):
    assert _audit_misses(cpw.LineModel, stack, w) == []
    # and the step from the old model goes the audit's way: less Z0, L and loss, more C
    ours, old = _figures(cpw.LineModel(cpw.SECTIONS[w], stack)), OLD_140[w]
    assert ours["Z0"] < old["Z0"] and ours["L"] < old["L"] and ours["dB"] < old["dB"] and ours["C"] > old["C"]


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
@pytest.mark.parametrize("planted", PLANTED, ids=lambda c: c.__name__)
def test_audit_bands_catch_planted(stack, w, planted):
    """The bands (wide: the audit gives ranges over the three widths) still reject a doubled, halved or missing
    thickness term. They cannot tell THE model from the second closed form: that is the second test's job."""
    assert _audit_misses(planted, stack, w)


# ------------------------------------------------------------------ sanity
def test_inductance_rises_as_width_falls(stack):
    lp = [float(cpw.SECTIONS[w].rlgc(F140, stack)[1]) for w in sorted(cpw.WIDTHS_UM)]
    assert all(a > b for a, b in zip(lp, lp[1:]))
    cp = [float(cpw.SECTIONS[w].rlgc(F140, stack)[3]) for w in sorted(cpw.WIDTHS_UM)]
    assert all(a < b for a, b in zip(cp, cp[1:]))


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_resistance_dc_and_skin(stack, w):
    m = cpw.SECTIONS[w].model(stack)
    r = m.rlgc(np.array([0.0, 1e3, 1e9, F140, 200e9]))[0]
    assert r[0] == pytest.approx(m.r_dc_ohm_m, rel=1e-12)
    assert r[1] == pytest.approx(m.r_dc_ohm_m, rel=1e-6)
    assert np.all(np.diff(r) >= 0)
    assert r[3] > 3 * m.r_dc_ohm_m
    # skin-effect regime: R grows as sqrt(f) between 140 and 200 GHz (within the DC blend)
    assert r[4] / r[3] == pytest.approx(math.sqrt(200 / 140), rel=0.02)
    # the Metal1 plane carries part of the return current: a few % of R, not more
    w_tm2, w_pl = m.wheeler_per_m
    rs, rs_pl = (math.sqrt(math.pi * F140 * cpw.MU0 * rho) for rho in (stack.rho_ohm_m, stack.rho_plane_ohm_m))
    assert 0.01 < rs_pl * w_pl / (rs * w_tm2) < 0.15


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_lossless_limit(stack, w):
    lossless = dataclasses.replace(stack, rho_ohm_m=1e-30, rpsq_ohm=1e-30 / (stack.t_um * 1e-6),
                                   rho_gnd_ohm_m=1e-30)
    m = cpw.LineModel(cpw.SECTIONS[w], lossless, tan_d=0.0)
    r, l, g, c = m.rlgc(F140)
    assert float(r) < 1e-6 and float(g) == 0.0   # ohm/m: rho = 1e-30
    assert math.sqrt(l / c) == pytest.approx(m.z0_qs_ohm, rel=1e-9)
    assert cpw.C0 ** 2 * l * c == pytest.approx(m.eps_eff_qs, rel=1e-9)
    assert complex(m.z0_ohm(F140)) == pytest.approx(m.z0_qs_ohm, rel=1e-9)
    assert float(m.eps_eff(F140)) == pytest.approx(m.eps_eff_qs, rel=1e-9)
    assert float(m.alpha_db_per_mm(F140)) == pytest.approx(0.0, abs=1e-9)


def test_inductance_ph_and_network(stack):
    cs = cpw.SECTIONS[6.0]
    m = cs.model(stack)
    assert cs.inductance_ph(60.0, stack=stack) == pytest.approx(float(m.rlgc(F140)[1]) * 60e-6 * 1e12)
    net = cpw.network(cs, 100.0, SP_F, stack=stack)
    s = net.s
    assert np.allclose(s[:, 0, 1], s[:, 1, 0])                         # reciprocal
    assert np.all(np.abs(s[:, 0, 0]) ** 2 + np.abs(s[:, 1, 0]) ** 2 < 1)  # lossy
    beta = m.gamma_per_m(SP_F).imag
    # S21 phase of a 100 um line is -beta*l up to the (small) mismatch phase
    ph = np.unwrap(np.angle(s[:, 1, 0]))
    assert np.allclose(ph, -beta * 100e-6, atol=0.05)
    # stub_um lengthens the modelled line at both ends
    assert np.allclose(cpw.network(cs, 100.0, SP_F, stack=stack, stub_um=2.0).s,
                       cpw.network(cs, 104.0, SP_F, stack=stack).s)


def test_bad_inputs_are_clear_errors(stack):
    with pytest.raises(ValueError, match="frequency"):
        cpw.SECTIONS[6.0].rlgc(-1.0, stack)
    with pytest.raises(ValueError, match="widths"):
        cpw.CrossSection(w_um=0.0).model(stack).z0_qs_ohm


# ------------------------------------------------------------------ stubs, bends, tees
def test_stub_is_the_layouts():
    """cpw.STUB_UM is the stub of layout/tline.py (its default) and of layout/stage.py (STUB), and every line
    the stage draws passes that stub: then `cpw_wN l=<marker>` models the drawn centreline."""
    tline = (ROOT / "layout" / "tline.py").read_text()
    assert re.search(r"def draw_line\(cell[^\n]*stub_um: float = STUB_UM", tline)
    assert re.search(r"--stub\", type=float, default=STUB_UM", tline)
    stage = (ROOT / "layout" / "stage.py").read_text()
    (stub,) = re.findall(r"^STUB = ([0-9.]+)", stage, re.M)
    assert float(stub) == cpw.STUB_UM
    calls = re.findall(r"draw_line\(([^\n]*)\)", stage)
    assert calls and all("stub_um=STUB" in c for c in calls), calls


def test_bend_and_tee_bounds(stack):
    """README: a square 90-degree bend differs from its centreline length by at most one signal width, a tee
    arm by at most half of it; as a reactance against the line's own impedance that is beta*w and beta*w/2.
    Threshold 0.05 at 200 GHz (|Gamma| 0.025): widths up to BEND_W_MAX_UM may bend, all course widths may tee."""
    for w in cpw.WIDTHS_UM:
        beta = float(cpw.SECTIONS[w].model(stack).gamma_per_m(200e9).imag)
        bend = beta * w * 1e-6
        assert (bend < cpw.DISCONTINUITY_MAX) == (w <= cpw.BEND_W_MAX_UM), (w, bend)
        assert beta * w / 2 * 1e-6 < cpw.DISCONTINUITY_MAX


# ------------------------------------------------------------------ SPICE library
def test_lib_is_generated_and_current(stack):
    text = cpw.lib_text(stack)
    committed = cpw.lib_path().read_text()
    assert committed == text, "circuits/tline/cpw.lib is stale: run `python -m lumnet.cpw`"
    for cs in cpw.SECTIONS.values():
        assert f".subckt {cs.name} a b g l=100u stub={cpw.STUB_UM:g}u" in text
        assert cs.model(stack).ladder.fit_err < 0.02


def _sp_deck(cs, length: str, extra: str = "") -> str:
    return f"""* {cs.name} l={length}: S-parameters
.include {cpw.lib_path()}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
X1 p1 p2 0 {cs.name} l={length} {extra}
.control
sp lin {len(SP_F)} {SP_F[0]:g} {SP_F[-1]:g}
wrdata s11.dat s_1_1
wrdata s21.dat s_2_1
.endc
.end
"""


def _complex(run, name):
    d = run.dat(name)
    return d[:, 0], d[:, 1] + 1j * d[:, 2]


def _db(x):
    return 20 * np.log10(np.abs(x))


def _deg_diff(a, b):
    return np.abs((np.degrees(np.angle(a) - np.angle(b)) + 180) % 360 - 180)


@pytest.fixture(scope="module")
def spice_runs(stack):
    items = [(_sp_deck(cs, "100u"), BUILD / "test_cpw" / f"{cs.name}_100u", "deck.sp")
             for cs in cpw.SECTIONS.values()]
    cs = cpw.SECTIONS[6.0]
    items += [(_sp_deck(cs, "100u", "stub=2u"), BUILD / "test_cpw" / "stub_2u", "deck.sp"),
              (_sp_deck(cs, "104u", "stub=0"), BUILD / "test_cpw" / "l104_stub0", "deck.sp")]
    runs = ngspice.run_many(items)
    out = dict(zip(cpw.SECTIONS, runs))
    out["stub_2u"], out["l104_stub0"] = runs[-2:]
    return out


@pytest.mark.parametrize("w", cpw.WIDTHS_UM)
def test_ngspice_matches_model(stack, spice_runs, w):
    cs = cpw.SECTIONS[w]
    f, s11 = _complex(spice_runs[w], "s11.dat")
    _, s21 = _complex(spice_runs[w], "s21.dat")
    assert np.allclose(f, SP_F)
    # l=100u with the default stub: the line modelled is 100 + 2 * STUB_UM long
    net = cpw.network(cs, 100.0, f, stack=stack, stub_um=cpw.STUB_UM)
    lad = cpw.ladder_network(cs, 100.0 + 2 * cpw.STUB_UM, f, stack=stack)
    # the subcircuit is exactly the ladder
    assert np.max(np.abs(s21 - lad.s[:, 1, 0])) < 1e-4
    assert np.max(np.abs(s11 - lad.s[:, 0, 0])) < 1e-4
    # and the ladder is the distributed line within 0.1 dB / 2 degrees
    for sim, ref in ((s21, net.s[:, 1, 0]), (s11, net.s[:, 0, 0])):
        assert np.max(np.abs(_db(sim) - _db(ref))) < 0.1
        assert np.max(_deg_diff(sim, ref)) < 2.0
    # and it is not the line without its stubs (the check can see 4 um: 1.2-2.2 degrees at 100-180 GHz)
    bare = cpw.network(cs, 100.0, f, stack=stack)
    assert np.min(_deg_diff(s21, bare.s[:, 1, 0])) > 0.8


def test_ngspice_stub_parameter(spice_runs):
    """A 100 um line with stub=2u is a 104 um line with stub=0."""
    for name in ("s11.dat", "s21.dat"):
        _, a = _complex(spice_runs["stub_2u"], name)
        _, b = _complex(spice_runs["l104_stub0"], name)
        assert np.max(np.abs(a - b)) < 1e-9
    _, d = _complex(spice_runs[6.0], "s21.dat")          # and stub defaults to 2u
    _, a = _complex(spice_runs["stub_2u"], "s21.dat")
    assert np.max(np.abs(a - d)) < 1e-9


@pytest.mark.parametrize("length,extra", [(f"{cpw.L_MAX_UM + 100:g}u", ""), ("100u", "stub=-1u"),
                                          (f"{cpw.L_MAX_UM:g}u", "")])
def test_ngspice_refuses_bad_length(stack, length, extra):
    """l + 2*stub above lmax, or a negative stub: ngspice stops on the subcircuit (named deck and line)."""
    cs = cpw.SECTIONS[6.0]
    kit.require(kit.SPICEINIT, tools=("ngspice",))
    with pytest.raises(ngspice.SimError, match=r"deck\.sp:\d+: ngspice could not parse"):
        ngspice.run(_sp_deck(cs, length, extra), BUILD / "test_cpw" / f"bad_{length}_{extra or 'x'}")


def test_ngspice_accepts_longest_line(stack):
    """Just inside the length check: l = lmax - 2*stub runs and is the distributed model of lmax."""
    cs = cpw.SECTIONS[6.0]
    kit.require(kit.SPICEINIT, tools=("ngspice",))
    run = ngspice.run(_sp_deck(cs, f"{cpw.L_MAX_UM - 2 * cpw.STUB_UM:g}u"), BUILD / "test_cpw" / "longest")
    f, s21 = _complex(run, "s21.dat")
    ref = cpw.network(cs, cpw.L_MAX_UM, f, stack=stack).s[:, 1, 0]
    assert np.max(np.abs(_db(s21) - _db(ref))) < 0.1 and np.max(_deg_diff(s21, ref)) < 2.0


def _xschem(out: Path, lvs: bool) -> str:
    kit.require(kit.XSCHEMRC, tools=("xschem",))
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    tcl = f"append XSCHEM_LIBRARY_PATH :{ROOT / 'circuits' / 'tline'}" + ("; set lvs_netlist 1" if lvs else "")
    sch = ROOT / "tests" / "cases" / "tline_bench.sch"
    cmd = ["xschem", "--rcfile", str(kit.path(kit.XSCHEMRC)), "--tcl", tcl, "-n", "-s", "-q", "-x",
           "-o", str(out), str(sch)]
    p = subprocess.run(cmd, cwd=out, env=kit.env(), capture_output=True, text=True, timeout=120)
    net = out / "tline_bench.spice"
    assert p.returncode == 0 and net.exists(), f"{sch}: xschem netlisting failed: {p.stdout}{p.stderr}"
    return net.read_text()


def test_xschem_symbol_spice_and_lvs(stack):
    spice = _xschem(BUILD / "test_cpw" / "xschem_sim", lvs=False)
    assert "XT1 p1 p2 0 cpw_w6 l=100u stub=2u" in spice.splitlines()
    lvs = _xschem(BUILD / "test_cpw" / "xschem_lvs", lvs=True)
    assert "RT1 p1 p2 res_topmetal2 l=100u w=6u" in lvs.splitlines()
    assert ".subckt tline_bench" in lvs
    # the schematic netlist simulates and gives the model's S21 (the marker length plus the default stubs)
    run = ngspice.run(spice, BUILD / "test_cpw" / "xschem_run", "tline_bench.spice")
    f, s21 = _complex(run, "s21.dat")
    ref = cpw.network(cpw.SECTIONS[6.0], 100.0, f, stack=stack, stub_um=cpw.STUB_UM).s[:, 1, 0]
    assert np.max(np.abs(_db(s21) - _db(ref))) < 0.1


def test_no_dc_path_to_ground():
    """The dielectric loss sits in series with the line's capacitance: an oxide conducts nothing at DC (a plain
    shunt G leaked 23 uA from the stage's base node through Tsh and Tser, half of Q1's bias)."""
    from conftest import nokit
    nokit(kit.SPICEINIT, tools=("ngspice",))
    deck = (f"* cpw dc leak\n.include {cpw.lib_path()}\nV1 a 0 dc 1\nX1 a b 0 cpw_w6 l=400u\nRb b 0 1e15\n"
            ".control\nop\nprint i(V1)\n.endc\n.end\n")
    out = ngspice.run(deck, BUILD / "test_cpw" / "dc_leak").stdout
    i = float(out.split("i(v1) = ")[1].split()[0])
    assert abs(i) < 1e-12, i


def test_ground_plate_under_the_line(stack):
    """The figure the line rules give for metal under a line (lumnet/linerules.py, the lower region): with ground
    2.8 um below the signal (TopVia2's height) instead of the Metal1 plane, w = 6 um: C' 0.101 -> 0.156 fF/um, Z0
    59.5 -> 40.1 ohm. Held against the parallel-plate term alone, eps0 eps_lo w (1/2.8 - 1/h), worked out here
    without the module: the closed form's rise lies within 15 % of it (a factor 2 either way, or the plate's C'
    taken for the plane's, breaks that)."""
    cs = cpw.CrossSection(w_um=6)
    plane = cs.model(stack)
    plate = cs.model(dataclasses.replace(stack, h_um=2.8))
    c0, c1 = plane.c_f_m * 1e9, plate.c_f_m * 1e9                  # fF/um
    assert c0 == pytest.approx(0.101, abs=0.0015) and c1 == pytest.approx(0.156, abs=0.0015), (c0, c1)
    assert plane.z0_qs_ohm == pytest.approx(59.5, abs=0.1) and plate.z0_qs_ohm == pytest.approx(40.1, abs=0.1)
    eps0 = 8.8541878128e-3                                          # fF/um
    rise = eps0 * stack.eps_lo * 6.0 * (1 / 2.8 - 1 / stack.h_um)
    assert rise == pytest.approx(0.055, abs=0.001), rise
    assert c1 - c0 == pytest.approx(rise, rel=0.15), (c1 - c0, rise)
