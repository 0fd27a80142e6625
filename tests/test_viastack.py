"""Via stacks (lumnet/viastack.py, circuits/viastack): R against a hand sum of the ITF's per-via resistances, L against
independent numbers (a quadrature of the filament formula, the long-bar limit, the stack via by via), ngspice's .ac
of the generated subcircuits gives R and L back, xschem netlists the symbol in both modes (a short in LVS), the
stage layout records its stacks without changing, and the schematic and extracted netlists carry them."""
from __future__ import annotations

import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from conftest import nokit
from lumnet import BUILD, ROOT, estimate, kit, ngspice, signoff, viastack, xschem
from lumnet.viastack import Stack, ViaStackError

CASES = Path(__file__).parent / "cases"
OUT = BUILD / "test_viastack"
MU0 = 4e-7 * math.pi
SIDE = json.loads((CASES / "viastack_stage_side.json").read_text())
# an excerpt of an extraction (its origin at its top): the fixed input of the insertion test
PEX = (CASES / "viastack_stage_pex_excerpt.spice").read_text()
SCH = (CASES / "viastack_stage.spice").read_text()        # the schematic netlist PEX and SIDE were drawn from
PINS = ["in", "out", "vcc", "vbo", "gnd"]
# the stage's stacks that reach a device pin from TopMetal2 or a cap plate (circuits/viastack/README.md)
STAGE_STACKS = ["Q1.E", "Q1.B", "Q2.C", "Q2.B", "Cin.c0", "Cin.c1", "Cvb.c0", "Cs.c0", "Cs.c1", "Cvcc.c0",
                "Cvbo.c0", "Qr.E", "Rbo.M"]


def _stacks(side=SIDE) -> dict[str, Stack]:
    return {s.name: s for s in viastack.required(side)}


# --------------------------------------------------------------------------------------------- the ITF
def test_itf_heights_match_the_kits_3d_view():
    """Via heights from the ITF (conductor on the top of the dielectric listed after it) against the z values of the
    kit's own 2.5D view (tech/d25/sg13g2_beol.lyd25), an independent file: Via2..TopVia2 to 0.01 um; Via1 is
    0.50 um in the ITF, 0.54 um in the lyd25 (the ITF puts Metal1 0.04 um higher; README)."""
    it = viastack.itf()
    d25 = kit.path("libs.tech/klayout/tech/d25/sg13g2_beol.lyd25")
    if not d25.exists():
        raise kit.NoKit(f"nokit: {d25} not found")
    z = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
         re.finditer(r'z\(\w+,\s*name:"(\w+)",\s*zstart:\s*([\d.]+),\s*height:\s*([\d.]+)', d25.read_text())}
    for lv in viastack.LEVELS[1:]:
        assert it.via_height_um(lv) == pytest.approx(z[lv][1], abs=0.01), lv
    assert it.via_height_um("Via1") == pytest.approx(0.50, abs=1e-9) and z["Via1"][1] == pytest.approx(0.54)
    # Metal2 top to TopMetal2 bottom, as the lyd25 stacks it
    assert it.height_um("Metal2", "TopMetal2") == pytest.approx(z["TopMetal2"][0] - sum(z["Metal2"]), abs=0.01)


def test_bad_itf_names_file_and_line(tmp_path):
    bad = CASES / "viastack_bad.itf"
    with pytest.raises(ViaStackError, match=r"viastack_bad\.itf:22: VIA Via1 joins Metal2 and Metal3"):
        viastack.itf(bad)
    short = tmp_path / "no_topvia1.itf"
    short.write_text("\n".join(ln for ln in bad.read_text().splitlines() if not ln.startswith("VIA Via1")))
    with pytest.raises(ViaStackError, match=r"no_topvia1\.itf:1: VIA Via1 not in the ITF"):
        viastack.itf(short)


# --------------------------------------------------------------------------------------------- R
def test_r_is_the_hand_sum_of_the_itf_rpv():
    """Q1's emitter stack: 57 vias on each of Via2..Via4, 9 TopVia1, 4 TopVia2 -> 3*9/57 + 2.2/9 + 1.1/4 ohm, with the
    RPV read here from the ITF text by its own pattern."""
    kit.require(kit.ITF)
    text = kit.path(kit.ITF).read_text()
    rpv = {m.group(1): float(m.group(2)) for m in re.finditer(r"VIA\s+(\w+)\s*\{[^}]*RPV=([\d.]+)", text)}
    st = _stacks()["Q1.E"]
    assert st.vias == {"Via2": 57, "Via3": 57, "Via4": 57, "TopVia1": 9, "TopVia2": 4}
    hand = 3 * rpv["Via2"] / 57 + rpv["TopVia1"] / 9 + rpv["TopVia2"] / 4
    assert st.r_ohm() == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(0.993, abs=0.001)           # the README's number


# --------------------------------------------------------------------------------------------- L
def _filament(l, d):
    """Grover: mutual inductance of two parallel filaments of length l at distance d, side by side (H, um in)."""
    return MU0 * l / (2 * math.pi) * (math.asinh(l / d) - math.sqrt(1 + (d / l) ** 2) + d / l) * 1e-6


def _quadrature(w, t, h):
    """Uniform current: L = mean of the filament formula over pairs of points of the cross-section; the difference
    of two uniform points on [0, w] has the triangular density (w - |u|) / w^2."""
    f = lambda v, u: (w - u) * (t - v) * _filament(h, math.hypot(u, v))   # noqa: E731
    val, err = integrate.dblquad(f, 0, w, 0, t, epsabs=0, epsrel=1e-10)
    return 4 * val / (w * t) ** 2


@pytest.mark.parametrize("w, t, h", [(7.87, 0.94, 8.74), (5.17, 3.38, 9.73), (1.42, 1.42, 4.93), (20.9, 20.9, 2.8),
                                     (0.83, 4.96, 5.65)])
def test_bar_inductance_against_quadrature(w, t, h):
    assert viastack.bar_l_h(w, t, h) == pytest.approx(_quadrature(w, t, h), rel=1e-6)


def test_bar_inductance_long_limit():
    """A square bar 200 x longer than wide against the long-bar limit (mu0 l / 2 pi)(ln(2l/g) - 1 + d/l) with the
    exact geometric mean distance g = 0.44705 a and arithmetic mean distance d = 0.52141 a of a square (Grover),
    error O((a/l)^2); Grover's everyday formula ln(2l/(w+t)) + 1/2 + 0.2235 (w+t)/l within 0.05 %."""
    a, h = 1.0, 200.0
    g = a * math.exp(math.log(math.sqrt(2)) - 1 / 6 * math.log(2) + 2 / 3 * math.pi / 2 - 25 / 12)
    assert g == pytest.approx(0.44705, abs=1e-5)
    d = a * (2 + math.sqrt(2) + 5 * math.log(1 + math.sqrt(2))) / 15
    limit = MU0 * h / (2 * math.pi) * (math.log(2 * h / g) - 1 + d / h) * 1e-6
    assert viastack.bar_l_h(a, a, h) == pytest.approx(limit, rel=1e-5)
    grover = MU0 * h / (2 * math.pi) * (math.log(2 * h / (2 * a)) + 0.5 + 0.2235 * 2 * a / h) * 1e-6
    assert viastack.bar_l_h(a, a, h) == pytest.approx(grover, rel=5e-4)


def test_mutual_inductance_identities():
    """One bar split in two: L = L1 + L2 + 2 M12 (offset along the current); two thin bars far apart: Grover's
    filament formula (offset across it)."""
    a, b = (0, 0, 0, 2, 1, 3), (0, 0, 3, 2, 1, 8)
    whole = viastack.mutual_h((0, 0, 0, 2, 1, 8), (0, 0, 0, 2, 1, 8))
    assert whole == pytest.approx(viastack.mutual_h(a, a) + viastack.mutual_h(b, b) + 2 * viastack.mutual_h(a, b),
                                  rel=1e-9)
    far = viastack.mutual_h((0, 0, 0, 0.1, 0.1, 10), (30, 0, 0, 30.1, 0.1, 10))
    assert far == pytest.approx(_filament(10, 30), rel=1e-4)


def _f(x, y, z):
    x, y, z = np.abs(x), np.abs(y), np.abs(z)
    r = np.sqrt(x * x + y * y + z * z)
    with np.errstate(all="ignore"):
        def xln(a, b, c):
            hy = np.hypot(b, c)
            return np.where(hy > 0, a * np.log((a + r) / np.where(hy > 0, hy, 1)), 0.0)

        def at(n, d):
            return np.where(d > 0, np.arctan(n / np.where(d > 0, d, 1)), 0.0)
        x2, y2, z2 = x * x, y * y, z * z
        return ((y2 * z2 / 4 - y2 * y2 / 24 - z2 * z2 / 24) * xln(x, y, z)
                + (x2 * z2 / 4 - x2 * x2 / 24 - z2 * z2 / 24) * xln(y, x, z)
                + (x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * xln(z, x, y)
                + (x2 * x2 + y2 * y2 + z2 * z2 - 3 * x2 * y2 - 3 * y2 * z2 - 3 * x2 * z2) * r / 60
                - x * y * z2 * z / 6 * at(x * y, z * r) - x * y2 * y * z / 6 * at(x * z, y * r)
                - x2 * x * y * z / 6 * at(y * z, x * r))


# via size and pitch as layout/stage.py draws the arrays (VIAS: size, size + space)
PITCH = {"Via1": (0.19, 0.48), "Via2": (0.19, 0.48), "Via3": (0.19, 0.48), "Via4": (0.19, 0.48),
         "TopVia1": (0.42, 0.92), "TopVia2": (0.9, 2.0)}


def _via_by_via_h(rec: dict) -> float:
    """The finer number: every via a bar of its own (current I/n at its level), the metals between the levels as
    the model's plates, L = sum of all partial mutual inductances (numpy, Hoer & Love's F)."""
    st, it = viastack.from_record(rec), viastack.itf()
    bars, wts = [], []
    z = it.z_bot_um[st.bottom] + it.t_um[st.bottom]
    for i, lv in enumerate(st.levels):
        h, (s, p) = it.via_height_um(lv), PITCH[lv]
        x0, y0, x1, y1 = rec["via_box_um"][lv]
        nx, ny = round((x1 - x0 - s) / p) + 1, round((y1 - y0 - s) / p) + 1
        assert nx * ny == st.vias[lv], (rec["name"], lv)
        for ix in range(nx):
            for iy in range(ny):
                bars.append((x0 + ix * p, y0 + iy * p, z, x0 + ix * p + s, y0 + iy * p + s, z + h))
                wts.append(1 / (nx * ny))
        z += h
        if i + 1 < len(st.levels):
            plate = next(sg for sg in st.segments if abs(sg[2] - z) < 1e-9)
            bars.append(plate)
            wts.append(1.0)
            z = plate[5]
    B = np.array(bars)
    A, C = B[:, None, :], B[None, :, :]
    d = [((A[..., k + 3] - C[..., k], 1), (A[..., k] - C[..., k + 3], 1), (A[..., k + 3] - C[..., k + 3], -1),
          (A[..., k] - C[..., k], -1)) for k in range(3)]
    tot = sum(sx * sy * sz * _f(X, Y, Z) for X, sx in d[0] for Y, sy in d[1] for Z, sz in d[2])
    area = (A[..., 3] - A[..., 0]) * (A[..., 4] - A[..., 1]) * (C[..., 3] - C[..., 0]) * (C[..., 4] - C[..., 1])
    w = np.array(wts)
    return float(w @ (tot / area) @ w) * 1e-13


@pytest.mark.parametrize("name", ["Q1.E", "Q1.B", "Q2.C", "Q2.B", "Cs.c0", "Cs.c1"])
def test_stack_inductance_against_via_by_via(name):
    """The model's one bar (height-weighted footprint) within 6 % of the stack drawn via by via (README table)."""
    rec = next(r for r in SIDE["stacks"] if r["name"] == name)
    st = viastack.from_record(rec)
    fine = _via_by_via_h(rec)
    assert st.l_h() == pytest.approx(fine, rel=0.06)
    assert st.l_segmented_h() == pytest.approx(fine, rel=0.06)


# --------------------------------------------------------------------------------------------- SPICE
def test_lib_is_generated_from_the_itf():
    assert viastack.LIB.read_text() == viastack.lib_text(), \
        f"{viastack.LIB} is stale: regenerate with `python -m lumnet.viastack`"


def test_ngspice_gives_r_and_l_back():
    """Each stage stack and one instance of every subcircuit of viastack.lib, driven by 1 A ac: Z = R + j w L at 1 and
    140 GHz, against the Python model."""
    stacks = list(_stacks().values())
    for i, bot in enumerate(viastack.METALS):
        for top in viastack.METALS[i + 1:]:
            lv = viastack.LEVELS[i:viastack.METALS.index(top)]
            stacks.append(Stack(bot, top, {v: 3 + k for k, v in enumerate(lv)}, 1.3 + 0.1 * i, 2.1,
                                name=viastack.model_name(bot, top)))
    lines = ["via stacks: Z = R + jwL", f".include {viastack.LIB}"]
    for k, st in enumerate(stacks):
        lines += [f"I{k} 0 n{k} dc 0 ac 1", st.card(f"X{k}", f"n{k}", "0")]
    vec = " ".join(f"v(n{k})" for k in range(len(stacks)))
    lines += [".control", "ac lin 1 1e9 1e9", f"wrdata z1.dat {vec}", "ac lin 1 140e9 140e9", f"wrdata z140.dat {vec}",
              ".endc", ".end"]
    r = ngspice.run("\n".join(lines) + "\n", OUT / "ac")
    for f, name in ((1e9, "z1.dat"), (140e9, "z140.dat")):
        d = r.dat(name)
        j = 0
        assert d[j, 0] == pytest.approx(f)
        for k, st in enumerate(stacks):
            z = d[j, 1 + 3 * k] + 1j * d[j, 2 + 3 * k]
            assert z.real == pytest.approx(st.r_ohm(), rel=1e-6), st.name
            assert z.imag / (2 * math.pi * f) == pytest.approx(st.l_h(), rel=1e-6), st.name


def test_missing_count_stops_ngspice():
    """An instance without the count of one of its levels: the subcircuit's default 0 makes R infinite and ngspice
    refuses the deck (never a silent short)."""
    deck = f"t\n.include {viastack.LIB}\nI1 0 n dc 0 ac 1\nX1 n 0 via_m5_tm2 topvia1=3 w_um=1 l_um=1\n" \
           ".control\nac lin 1 1e9 1e9\nwrdata z.dat v(n)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, OUT / "missing")


# --------------------------------------------------------------------------------------------- netlists
def test_instances_read_and_refused():
    text = (".subckt t a b gnd\nXV1 a n1 via_m2_tm2 via2=57 via3=57 via4=57 topvia1=9 topvia2=4 w_um=7.87 l_um=0.94\n"
            "XQ1 c b n1 gnd npn13G2 Nx=5\n.ends\n")
    (v,) = viastack.instances(text)
    assert (v.name, v.a, v.b, v.stack.model, v.stack.vias["TopVia2"]) == ("XV1", "a", "n1", "via_m2_tm2", 4)
    with pytest.raises(ViaStackError, match=r"x\.spice:2: via XV1 \(via_m2_tm2\) has no topvia1="):
        viastack.instances(text.replace(" topvia1=9", ""), "x.spice")
    with pytest.raises(ViaStackError, match=r"wants a positive via count"):
        Stack("Metal2", "TopMetal2", {"Via2": 1}, 1, 1)


def test_collapse_is_what_lvs_sees():
    """Stacks shorted: the device side takes the TopMetal2 side's name, a pin's name wins, chains merge."""
    text = (".subckt t e1 gnd\nXV1 e1 n1 via_m2_tm2 via2=1 via3=1 via4=1 topvia1=1 topvia2=1 w_um=1 l_um=1\n"
            "XV2 n2 n1 via_m1_m2 via1=2 w_um=1 l_um=1\nXQ1 c b n1 gnd npn13G2 Nx=5\nR1 n2 gnd 50\n.ends\n")
    out = viastack.collapse(text)
    assert "XQ1 c b e1 gnd npn13G2 Nx=5" in out and "R1 e1 gnd 50" in out and "via_" not in out
    assert viastack.merge_map([("x", "gnd")], {"gnd"}) == {"x": "gnd"}


@pytest.fixture(scope="module")
def cell_netlists():
    sim = xschem.netlist(CASES / "viastack_cell.sch", OUT / "cell" / "sim").read_text()
    lvs = xschem.lvs_netlist(CASES / "viastack_cell.sch", OUT / "cell" / "lvs").read_text()
    return sim, lvs


def test_xschem_netlists_the_symbol(cell_netlists):
    sim, _ = cell_netlists
    line = next(ln for ln in sim.splitlines() if ln.startswith("XVQ1E"))
    assert re.fullmatch(r"XVQ1E e1 (\S+) via_m2_tm2 via2=57 via3=57 via4=57 topvia1=9 topvia2=4 w_um=7.87 l_um=0.94",
                        line)
    dev = line.split()[2]
    assert f"XQ1 c b {dev} gnd npn13G2 Nx=5" in sim
    assert f".include {viastack.LIB}" in sim


def test_xschem_lvs_netlist_shorts_the_stack(cell_netlists):
    sim, lvs = cell_netlists
    assert "via_" not in lvs and re.search(r"^QQ1 c b e1 gnd npn13G2 .*Nx=5", lvs, re.M)
    assert viastack.lvs_shorts(sim, lvs) == []
    # xschem run without `set lvs_ignore 1` keeps the instance: caught
    assert viastack.lvs_shorts(sim, sim)


def test_labelled_device_side_is_refused():
    """A label on the via's device side: xschem cannot short two named nets and says so (an error, not an open)."""
    with pytest.raises(xschem.NetlistError, match=r"viastack_open\.sch: .*Instance pin shorted: qe - e1"):
        xschem.lvs_netlist(CASES / "viastack_open.sch", OUT / "open" / "lvs")


# --------------------------------------------------------------------------------------------- the stage layout
@pytest.fixture(scope="module")
def stage_layouts():
    """The stage drawn from its schematic netlist, and from the same netlist with the layout's stacks as via
    instances (what the schematic will hold)."""
    from lumnet import layout
    dut = xschem.netlist(ROOT / "circuits" / "stage" / "stage.sch", OUT / "stage" / "sch")
    plain = dut.read_text()
    plain = viastack.collapse(plain)          # the plan's netlist without stacks, whatever the schematic holds
    f0 = OUT / "stage" / "plain.spice"
    f0.write_text(plain)
    gds0, side0 = layout.build(f0, OUT / "stage" / "plain")
    with_vias = _draw_vias(plain, viastack.required(side0))
    f1 = OUT / "stage" / "vias.spice"
    f1.write_text(with_vias)
    gds1, side1 = layout.build(f1, OUT / "stage" / "vias")
    return (gds0, side0), (gds1, side1), with_vias


def _draw_vias(text: str, stacks: list[Stack]) -> str:
    """A netlist with each stack as the schematic will hold it: the device pin on a new node, the via between."""
    lines = text.splitlines()
    for st in stacks:
        i = next(k for k, ln in enumerate(lines) if ln.split() and ln.split()[0] == "X" + st.device)
        tok = lines[i].split()
        pos = [j for j, t in enumerate(tok[1:], 1) if "=" not in t]
        model = tok[pos[-1]].lower()
        k = viastack.PINS[model].index(st.terminal)
        tok[pos[k]] = f"d_{st.device}_{st.terminal}"
        lines[i] = " ".join(tok)
        end = next(k for k, ln in enumerate(lines) if ln.strip().lower().startswith(".ends"))
        lines.insert(end, st.card(f"XV{st.device}{st.terminal}", st.net, f"d_{st.device}_{st.terminal}"))
    return "\n".join(lines) + "\n"


def test_layout_records_the_stacks(stage_layouts):
    (_, side), _, _ = stage_layouts
    got = viastack.required(side)
    assert [s.name for s in got] == STAGE_STACKS
    names = {r["name"] for r in side["stacks"]}
    # recorded, not required
    assert {"Q1.C", "vb feed", "vcc feed", "Ccas.c1", "Cvb.c1", "Cvcc.c1", "Cvbo.c1"} <= names
    st = {s.name: s for s in got}
    assert st["Q1.E"].net == "e1" and st["Q1.B"].net == "b1" and st["Q2.B"].net == "vcas" and st["Qr.E"].net == "gnd"
    assert (st["Q1.E"].bottom, st["Q1.B"].bottom, st["Q2.B"].top, st["Cin.c0"].bottom) == \
        ("Metal2", "Metal1", "TopMetal1", "TopMetal1")


def test_via_instances_leave_the_layout_unchanged(stage_layouts):
    """Drawn from a netlist with the stacks as instances: same records, and a KLayout XOR of every layer is empty."""
    (gds0, side0), (gds1, side1), _ = stage_layouts
    assert side1["stacks"] == side0["stacks"]
    script = ("import sys\nimport klayout.db as db\na = db.Layout(); a.read(sys.argv[1]); b = db.Layout(); "
              "b.read(sys.argv[2])\nn = 0\nfor li in a.layer_infos():\n"
              "    ia, ib = a.find_layer(li), b.find_layer(li)\n"
              "    ra = db.Region(a.top_cell().begin_shapes_rec(ia))\n"
              "    rb = db.Region(b.top_cell().begin_shapes_rec(ib)) if ib is not None else db.Region()\n"
              "    n += (ra ^ rb).count()\nprint('XOR', len(a.layer_infos()), len(b.layer_infos()), n)\n")
    p = subprocess.run([kit.python_exe(), "-c", script, str(gds0), str(gds1)], capture_output=True, text=True,
                       timeout=300)
    m = re.search(r"XOR (\d+) (\d+) (\d+)", p.stdout)
    assert m, p.stdout + p.stderr
    assert m.group(1) == m.group(2) and int(m.group(3)) == 0


def test_schematic_compare_gates(stage_layouts):
    """The schematic's instances against the layout's stacks: a match passes; one count off, a footprint 0.01 um
    off, a missing and an extra instance, a via on the wrong net each fail naming the stack."""
    (_, side), _, with_vias = stage_layouts
    req = viastack.required(side)
    assert viastack.compare(with_vias, req) == []
    ok = "via2=57 via3=57 via4=57 topvia1=9 topvia2=4 w_um=7.87 l_um=0.94"
    assert ok in with_vias
    cases = {
        "via2=57 via3=57 via4=57 topvia1=8 topvia2=4 w_um=7.87 l_um=0.94": r"stack Q1\.E: XVQ1E via counts TopVia1 8 "
                                                                            r"\(layout 9\)",
        "via2=57 via3=57 via4=57 topvia1=9 topvia2=4 w_um=7.88 l_um=0.94":
            r"stack Q1\.E: XVQ1E footprint 7\.88 x 0\.94",
        "via2=57 via3=57 via4=57 topvia1=9 topvia2=4 w_um=7.874 l_um=0.94": None,     # inside the 0.006 um tolerance
    }
    for repl, want in cases.items():
        errs = viastack.compare(with_vias.replace(ok, repl), req)
        if want is None:
            assert errs == []
        else:
            assert len(errs) == 1 and re.match(want, errs[0]), errs
    no_q1e = "\n".join(ln for ln in with_vias.splitlines() if not ln.startswith("XVQ1E")).replace("d_Q1_E", "e1")
    errs = viastack.compare(no_q1e, req)
    assert len(errs) == 1 and errs[0].startswith("stack Q1.E (e1 Metal2->TopMetal2 on Q1.E): no via instance")
    extra = with_vias.replace("XQ2 ", "XVQ2S gnd d_Q2_S via_m1_m2 via1=4 w_um=1 l_um=1\nXQ2 ", 1)
    extra = re.sub(r"^(XQ2 \S+ \S+ \S+) gnd", r"\1 d_Q2_S", extra, flags=re.M)
    errs = viastack.compare(extra, req)
    assert errs == ["via XVQ2S on Q2.S (via_m1_m2): the layout draws no stack there"]
    wrong = with_vias.replace("XVQ1E e1 ", "XVQ1E m ")
    errs = viastack.compare(wrong, req)
    assert errs == ["stack Q1.E: XVQ1E joins Q1.E to net m, the layout to e1"]
    two = with_vias.replace("XQ2 d_Q2_C", "XQ2 d_Q1_E")
    errs = viastack.compare(two, req)
    assert len(errs) == 1 and "must hold one device pin and nothing else; it holds Q1.E, Q2.C" in errs[0]


# --------------------------------------------------------------------------------------------- extracted view
def test_insert_into_the_extracted_netlist():
    """Each stack between its device pin (a new node) and the extracted net, with the layout's counts; shorted again,
    the netlist is the extraction as it was."""
    names, pairs = estimate.match(PEX, SIDE["lines"], PINS, SCH)
    stacks = list(_stacks().values())
    out = viastack.insert(PEX, stacks, pairs, names)
    cards = viastack.instances(out)
    assert [c.name for c in cards] == ["XV" + s.device + s.terminal for s in stacks]
    q1 = next(ln for ln in out.splitlines() if ln.startswith("X_14 "))
    assert q1 == "X_14 pex_10 vs_Q1_B vs_Q1_E gnd npn13G2 Nx=5"
    assert "XVQ1E Te_a vs_Q1_E via_m2_tm2 via2=57 via3=57 via4=57 topvia1=9 topvia2=4 w_um=7.87 l_um=0.94" in out
    cin = next(ln for ln in out.splitlines() if ln.startswith("X_10 "))
    assert cin.startswith("X_10 vs_Cin_c0 vs_Cin_c1 cap_cmim")
    assert out.rstrip().endswith(f".include {viastack.LIB}")
    body = [ln for ln in viastack.collapse(out).splitlines() if ln and not ln.startswith((".include", "*"))]
    assert body == [ln for ln in PEX.splitlines() if ln and not ln.startswith("*")]
    with pytest.raises(ViaStackError, match="device Q1 not matched"):
        viastack.insert(PEX, stacks, {k: v for k, v in pairs.items() if v != "Q1"}, names)


@pytest.fixture(scope="module")
def fresh_extraction():
    """The stage extracted here and now, as the layout sign-off does it (signoff.layout_signoff, without its DRC):
    the layout from the schematic's netlist, LVS for each line's L and W, lumnet/pex.py `extract`. Returns the
    extracted subcircuit (no via stacks yet), the layout's sidecar and the schematic netlist."""
    from lumnet import cpw, layout, lvs, pex
    nokit(kit.SPICEINIT, kit.XSCHEMRC, kit.LVS_DECK, tools=("ngspice", "xschem", "klayout"), python=True)
    folder = OUT / "fresh"
    sch = ROOT / "circuits" / "stage" / "stage.sch"
    dut = xschem.netlist(sch, folder / "sch")
    gds, side = layout.build(dut, folder / "layout")
    v = lvs.run(gds, "stage", xschem.lvs_netlist(sch, folder / "lvs_sch"), run_dir=folder / "lvs")
    assert v.match, v.summary()
    lines, ends = [], []
    for ln in side["lines"]:
        prm, a, b = v.layout_params(ln["name"]), f"{ln['name']}_a", f"{ln['name']}_b"
        on_gnd = sum(n == "gnd" for n in ln.get("nets", []))     # an end on the ground: half a stub (signoff.py)
        lines.append(pex.Line(ln["name"], a, b, float(prm["L"]), float(prm["W"]),
                              None if not on_gnd else cpw.STUB_UM * (2 - on_gnd) / 2))
        ends += [(x, y, net) for (x, y), net in zip(ln["ends_um"], (a, b))]
    text, _ = pex.extract(gds, "stage", "stage", PINS, lines, ends, "gnd", folder / "pex", threads=1)
    return text, side, dut.read_text()


def test_extracted_view_with_stacks_simulates(fresh_extraction):
    """The stage extracted afresh, with its stacks, runs in the stage bench; the stacks cost gain at 140 GHz (Q1's
    emitter: about 1 ohm and 2.5 pH) but less than 1 dB."""
    from lumnet import benches
    pex_text, side, sch_text = fresh_extraction
    names, pairs = estimate.match(pex_text, side["lines"], PINS, sch_text)
    stacks = viastack.required(side)
    res = {}
    for tag, text in (("plain", pex_text), ("stacks", viastack.insert(pex_text, stacks, pairs, names))):
        f = OUT / "pex" / f"{tag}.spice"
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(text)
        view = signoff._view("stage", "extracted", f, OUT / "pex" / tag)
        res[tag] = benches.run_sp("stage", view, "typ", OUT / "pex" / tag / "sp")
    d = res["plain"]["s21_140"] - res["stacks"]["s21_140"]
    assert 0.02 < d < 1.0, d


def test_verdict_fails_on_a_stack_mismatch():
    rep = signoff.Report("stage", drc={"errors": 0, "rules_checked": 862}, lvs={"match": True},
                         estimate={"errors": []}, viastacks={"errors": ["stack Q1.E: no via instance"]})
    assert "via stacks: stack Q1.E: no via instance" in signoff.verdict(rep, [])
