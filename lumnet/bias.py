"""The bias cell of one cascode stage (circuits/bias, issue 7): its bench, the runs that measure it, and the hand
analysis of its mismatch that those runs are held against.

The cell (circuits/bias/bias.sch): a mirror Qr (npn13G2 Nx=1, at a third of Q1's current density) -> Q1
(Nx=5, in the bench) with emitter degeneration on both sides (Rer; Re1 on Q1's DC emitter return `es`, bypassed at
RF by Ce), the base ballast Rbr / Rb, and the common-base base from the divider Rt / Rbo. The bench
(circuits/bias/tb_bias.sch) places it with the stage's cascode on 2.0 V: Q1, Q2 (Nx=4), the lines Tsh, Tser, Te
and the stage's via stacks at Q1 and Q2.

Hand analysis (circuits/bias/README.md): with V' = n V_T + I r_E (a device's terminal dVbe/dlnIc, its own
emitter resistance included) and D1 = V'1 + (everything Q1's emitter current sees: its stack, Te, Re1) I1 +
Rb Ib1 (the base ballast, a degeneration of Rb/beta), the relative change of Ic(Q1) per relative change of

    Q1's area:    S_Q1 = V'1 / D1
    Qr's area:    S_Qr = -(V'r / D1) / (1 + Zr / Rref),    Zr = (V'r + Ir Rer + Ibr Rbr) / Ir
    Re1:          -I1 Re1 / D1          Rer:  +(Ir Rer / D1) / (1 + Zr/Rref)
    Rref:         -(Zr Ir / D1) / (1 + Zr/Rref)
    Rb:           -(Ib1 Rb) / D1        Rbr:  +(Ibr Rbr / D1) / (1 + Zr/Rref)

and sigma(Ic1)/Ic1 = sqrt(sum (S_i sigma_i)^2), sigma_i from the kit's mismatch sections (HBT area: 10 %, every
device; rppd: smm_rsh / sqrt(w l), smm_w / (w sqrt(l)), smm_l / (l sqrt(w)), the kit's r3_cmc parameters).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import ROOT, benches, kit, ngspice, xschem

CELL = ROOT / "circuits" / "bias"
SIGMA_LIMIT_PCT = 5.0      # issue 7: the mirror current's one-sigma spread in the kit's mismatch Monte Carlo
VCC = 2.0
KT_Q = 1.380649e-23 * 300.15 / 1.602176634e-19     # V_T at the simulator's 27 C
CE = "XQ1"                 # the mirror's driven device (in the bench)

# bench probes: name -> ngspice expression (bench nets are named in tb_bias.sch; xbias1.* are the cell's nets)
_Q = "@q.{}.qnpn13g2[{}]"
PROBES = {
    "ic1": _Q.format("xq1", "ic"), "ib1": _Q.format("xq1", "ib"),
    "icr": _Q.format("xbias1.xqr", "ic"), "ibr": _Q.format("xbias1.xqr", "ib"),
    "ic2": _Q.format("xq2", "ic"), "ib2": _Q.format("xq2", "ib"),
    "icc": "-i(vcc)", "vr": "v(xbias1.r)", "vrbr": "v(xbias1.rbr)", "ver": "v(xbias1.er)", "vb": "v(vb)",
    "vq1b": "v(q1b)", "vq1e": "v(q1e)", "ve1": "v(e1)", "ves": "v(es)", "vm": "v(m)", "vq2c": "v(q2c)",
    "vcas": "v(vcas)",
}


# --------------------------------------------------------------------------------------------- kit numbers
@dataclass(frozen=True)
class KitModel:
    """What the hand analysis takes from the kit's model files (read, not retyped)."""
    nf: float                  # npn13G2 forward emission coefficient
    re_nx4_ohm: float          # its emitter resistance at Nx=4 (re = this * 4/Nx)
    sigma_area: float          # one-sigma relative area mismatch of every npn13G2 (agauss(1, s, 1))
    xis: float                 # temperature exponent of IS
    ea_v: float                # activation energy of IS (V)
    tnf: float                 # temperature coefficient of nf (1/K)
    xre: float                 # temperature exponent of re
    rth_nx4: float             # thermal resistance at Nx=4 (K/W; rth = this * (4/Nx)**rth_exp)
    rth_exp: float
    smm_rsh_pct: float         # rppd: relative sigma of rsh for 1 um^2 (%)
    smm_w_um: float            # rppd: sigma of w (um)
    smm_l_um: float            # rppd: sigma of l (um)

    def re_ohm(self, nx: int) -> float:
        return self.re_nx4_ohm * 4 / nx

    def rth(self, nx: int) -> float:
        return self.rth_nx4 * (4 / nx) ** self.rth_exp

    def vt_eff(self, ic: float, nx: int) -> float:
        """V' = n V_T + Ic re: the terminal dVbe/d ln Ic of an npn13G2 (electrothermal, measured within 3 %)."""
        return self.nf * KT_Q + ic * self.re_ohm(nx)

    def dvbe_dt(self, vbe_terminal: float, ic: float, nx: int) -> float:
        """dVbe/dT at fixed Ic (V/K) of the terminal Vbe: the junction's (Vj (1 + tnf T) - xis V_T - ea) / T
        with Vj = Vbe - Ic re, plus the emitter resistance's Ic re xre / T."""
        t = KT_Q / (1.380649e-23 / 1.602176634e-19)
        vj = vbe_terminal - ic * self.re_ohm(nx)
        return (vj * (1 + self.tnf * t) - self.xis * KT_Q - self.ea_v) / t + ic * self.re_ohm(nx) * self.xre / t


def kit_model() -> KitModel:
    models = kit.path(kit.MODELS)
    kit.require(kit.MODELS)
    hbt = (models / "sg13g2_hbt_mod_mismatch.lib").read_text(errors="replace")
    res = (models / "resistors_mod_mismatch.lib").read_text(errors="replace")
    card = hbt[hbt.index(".subckt npn13G2 "):hbt.index(".ends npn13G2")]
    rppd = res[res.index(".subckt rppd "):res.index(".ends rppd")]

    def num(pat: str, text: str, what: str) -> float:
        m = re.search(pat, text, re.M | re.I)
        if not m:
            raise ValueError(f"{models}: cannot read {what} (pattern {pat!r})")
        return float(m.group(1))
    return KitModel(
        nf=num(r"^\+\s*nf\s*=\s*([0-9.eE+-]+)", card, "npn13G2 nf"),
        re_nx4_ohm=num(r"^\+\s*re\s*=\s*'([0-9.eE+-]+)\*\(4/Nx\)", card, "npn13G2 re"),
        sigma_area=num(r"qarea='agauss\(1,\s*([0-9.]+),", card, "npn13G2 area mismatch"),
        xis=num(r"^\+\s*xis\s*=\s*([0-9.eE+-]+)", card, "npn13G2 xis"),
        ea_v=num(r"^\+\s*ea\s*=\s*([0-9.eE+-]+)", card, "npn13G2 ea"),
        tnf=num(r"^\+\s*tnf\s*=\s*([0-9.eE+-]+)", card, "npn13G2 tnf"),
        xre=num(r"^\+\s*xre\s*=\s*([0-9.eE+-]+)", card, "npn13G2 xre"),
        rth_nx4=num(r"^\+\s*rth\s*=\s*'1\*selft\*([0-9.eE+-]+)\*", card, "npn13G2 rth"),
        rth_exp=num(r"^\+\s*rth\s*=\s*'.*\(4/Nx\)\*\*([0-9.]+)'", card, "npn13G2 rth exponent"),
        smm_rsh_pct=num(r"^\+\s*smm_rsh\s*=\s*([0-9.eE+-]+)", rppd, "rppd smm_rsh"),
        smm_w_um=num(r"^\+\s*smm_w\s*=\s*([0-9.eE+-]+)", rppd, "rppd smm_w"),
        smm_l_um=num(r"^\+\s*smm_l\s*=\s*([0-9.eE+-]+)", rppd, "rppd smm_l"))


RSH_TYP = 260.0            # rppd sheet resistance at res_typ (cornerRES.lib), ohm/sq
RZ_OHM_UM = 35.0           # rppd head resistance (rzspec), ohm um per head
DW_UM = 0.012              # rppd effective width offset (fitted to the kit model within 1 % for w >= 1 um)


def rsh_rppd(section: str) -> float:
    """rppd sheet resistance (ohm/sq) of one section of the kit's cornerRES.lib (res_typ, res_bcs, res_wcs)."""
    kit.require(kit.MODELS)
    f = kit.path(kit.MODELS) / "cornerRES.lib"
    m = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", f.read_text(errors="replace"), re.M | re.S | re.I)
    r = m and re.search(r"^\s*\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)", m.group(1), re.M)
    if not r:
        raise ValueError(f"{f}: no rsh_rppd in section {section}")
    return float(r.group(1))


def rppd_ohm(w_um: float, l_um: float, rsh: float = RSH_TYP) -> float:
    """rppd resistance, hand form: body rsh l / w' plus two heads 35 ohm um / w'."""
    we = w_um + DW_UM
    return rsh * l_um / we + 2 * RZ_OHM_UM / we


def rppd_body_share(w_um: float, l_um: float) -> float:
    """The share of an rppd's value in its body (rsh l / w'): the part the res corners and rsh mismatch move."""
    return RSH_TYP * l_um / (w_um + DW_UM) / rppd_ohm(w_um, l_um)


def rppd_sigma(w_um: float, l_um: float, km: KitModel) -> float:
    """One-sigma relative mismatch of an rppd (fraction), the kit's r3_cmc form: rsh by area, w and l edges."""
    body = rppd_body_share(w_um, l_um)
    s2 = ((km.smm_rsh_pct / 100 * body) ** 2 / (w_um * l_um) + (km.smm_w_um / w_um) ** 2 / l_um
          + (km.smm_l_um / l_um * body) ** 2 / w_um)
    return math.sqrt(s2)


# --------------------------------------------------------------------------------------------- the cell
def sizes(cell_text: str) -> dict[str, tuple[float, float]]:
    """(w, l) in um of every rppd of the cell netlist, by instance name without the X (Rref, Re1, ...)."""
    out = {}
    for ln in cell_text.splitlines():
        t = ln.split()
        if len(t) > 4 and t[0][0] in "xX" and t[4] == "rppd":
            w = float(re.search(r"\bw=([0-9.eE+-]+)", ln).group(1)) * 1e6
            l_ = float(re.search(r"\bl=([0-9.eE+-]+)", ln).group(1)) * 1e6
            out[t[0][1:]] = (w, l_)
    return out


# each sizing of the cell and the Nx of the Q1 it drives in the LNA (the bench's Q1 is set to it): stage 1 at its
# noise current, stages 2 and 3 (bias_gain) nearer the density of peak fT
CELLS = {"bias": 5, "bias_gain": 4}


def view(folder: Path, dut_text: str | None = None, name: str = "schematic", cell: str = "bias") -> benches.View:
    """The cell netlisted from bias.sch (or `cell`.sch, a sizing of the same drawing, placed in the bench as
    `bias`; or a given .subckt bias text: a variant) in its bench tb_bias.sch."""
    folder = Path(folder)
    dut = xschem.netlist(CELL / "bias.sch", folder / "sch")
    if cell != "bias":
        # the sizing's own netlist orders its pins as drawn (it has no symbol of its own): bias.sym's order
        head = re.search(r"^\.subckt bias\s.*$", dut.read_text(), re.M | re.I).group(0)
        other = xschem.netlist(CELL / f"{cell}.sch", folder / f"sch_{cell}").read_text()
        m = re.search(rf"^\.subckt {cell}\s.*$", other, re.M | re.I)
        if m is None or sorted(m.group(0).split()[2:]) != sorted(head.split()[2:]):
            raise ValueError(f"{CELL / f'{cell}.sch'}: not a sizing of bias.sch (pins {m and m.group(0).split()[2:]})")
        dut.write_text(other[:m.start()] + head + other[m.end():])
    if dut_text is not None:
        dut.write_text(dut_text)
    tb = xschem.netlist(CELL / "tb_bias.sch", folder / "tb", block=False)
    body = folder / "tb" / "bench.spice"
    text = benches.bench_body(tb.read_text(), "bias")
    if CELLS.get(cell, 5) != 5:
        text = re.sub(r"^(XQ1\s.*\bnpn13G2\s+Nx=)\d+", rf"\g<1>{CELLS[cell]}", text, count=1, flags=re.M)
    body.write_text(text)
    return benches.View(name, dut.resolve(), body.resolve(), CE, benches.hbts(body.read_text()))


def without_selfheating(v: benches.View, folder: Path) -> benches.View:
    """The same view with selft=0 on every npn13G2 (the kit's switch for the thermal network)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = []
    for p in (v.dut, v.bench):
        text = re.sub(r"^(X\S+\s+(?:\S+\s+){4}npn13G2\b.*)$", r"\1 selft=0", p.read_text(), flags=re.M | re.I)
        q = folder / (p.stem + "_noselft.spice")
        q.write_text(text)
        out.append(q.resolve())
    return benches.View(v.name + "_noselft", out[0], out[1], v.ce, v.hbts)


def _parse(stdout: str, deck: Path, pat: str, n: int | None = None) -> list[tuple[str, ...]]:
    got = re.findall(pat, stdout, re.M)
    if not got or (n is not None and len(got) != n):
        raise ngspice.SimError(f"{deck}: the bias bench reported {len(got)} of {n or 'its'} results")
    return got


def run_op(v: benches.View, corner: str, folder: Path) -> dict:
    """Operating point: every probe (A, V), and the DC power of the stage (bench) and of the cell."""
    r = ngspice.run(benches.render("bias", "op", v, corner, probes=list(PROBES.items())), folder)
    d = {k: float(x) for k, x in _parse(r.stdout, r.deck, r"^bias (\w+) ([0-9.eE+-]+)", len(PROBES))}
    d["pdc_stage_mw"] = VCC * d["icc"] * 1e3
    d["pdc_cell_mw"] = VCC * (d["icc"] - d["ic2"]) * 1e3        # what the cell draws: mirror, divider, bases
    d["vce1"] = d["vm"] - d["vq1e"]
    d["vce2"] = d["vq2c"] - d["vm"]
    d["vcer"] = d["vr"] - d["ver"]
    return d


def run_sens(v: benches.View, folder: Path, d: float = 0.01) -> dict:
    """d ln Ic(Q1) / d ln area of Q1, Qr, Q2 at the nominal sections (alter of the instance area)."""
    devs = [("Q1", "@q.xq1.qnpn13g2"), ("Qr", "@q.xbias1.xqr.qnpn13g2"), ("Q2", "@q.xq2.qnpn13g2")]
    r = ngspice.run(benches.render("bias", "sens", v, "typ", d=d, ic=PROBES["ic1"], devices=devs), folder)
    i0 = float(_parse(r.stdout, r.deck, r"^sens0 ([0-9.eE+-]+)", 1)[0])
    got = dict(_parse(r.stdout, r.deck, r"^sens (\w+) ([0-9.eE+-]+)", len(devs)))
    return {k: (float(x) / i0 - 1) / d for k, x in got.items()}


def run_mc(v: benches.View, folder: Path, runs: int, seed: int, corner: str = "typ") -> dict:
    """The fixed-seed Monte Carlo of the kit's mismatch sections: Ic(Q1) and the supply current per run."""
    r = ngspice.run(benches.render("bias", "mc", v, corner, mismatch=True, runs=runs, seed=seed,
                                   ic=PROBES["ic1"]), folder)
    got = _parse(r.stdout, r.deck, r"^mcrun (\d+) ic ([0-9.eE+-]+) icc ([0-9.eE+-]+)", runs)
    ic = np.array([float(g[1]) for g in got])
    icc = np.array([float(g[2]) for g in got])
    pdc = VCC * icc * 1e3
    return {"runs": runs, "seed": seed, "ic_ma": ic * 1e3, "pdc_mw": pdc,
            "ic_mean_ma": float(ic.mean() * 1e3), "sigma_pct": sigma_pct(ic),
            "pdc_mean_mw": float(pdc.mean()), "pdc_sigma_mw": float(pdc.std(ddof=1)),
            "pdc_max_mw": float(pdc.max())}


def sigma_pct(ic) -> float:
    """One-sigma spread of the mirror current over the runs, % of its mean (sample sigma, n - 1)."""
    ic = np.asarray(ic, float)
    return float(100 * ic.std(ddof=1) / ic.mean())


def gate(sigma: float, limit: float = SIGMA_LIMIT_PCT) -> bool:
    """Issue 7's gate: the MC sigma of the mirror current at most the limit (a NaN fails)."""
    return not math.isnan(sigma) and sigma <= limit


def run_rppd(resistors: dict[str, tuple[float, float]], folder: Path, runs: int, seed: int,
             mismatch: bool = True) -> dict[str, np.ndarray]:
    """Each rppd size alone on 1 V (res_typ or res_typ_mismatch): its resistance (ohm) per run."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(benches.BENCHES)), undefined=jinja2.StrictUndefined)
    rs = [(n, f"{w:g}", f"{l_:g}") for n, (w, l_) in resistors.items()]
    text = env.get_template("bias/rppd.sp.j2").render(
        title="bias rppd", corner="typ", libs=[("cornerRES.lib", "res_typ" + ("_mismatch" if mismatch else ""))],
        resistors=rs, runs=runs, seed=seed, mismatch=mismatch)
    r = ngspice.run(text, folder)
    got = _parse(r.stdout, r.deck, r"^rppd (\w+) (\d+) ([0-9.eE+-]+)", runs * len(rs))
    return {n: np.array([float(g[2]) for g in got if g[0] == n]) for n, _, _ in rs}


# --------------------------------------------------------------------------------------------- hand analysis
def hand(op: dict, cell_text: str, km: KitModel | None = None, nx1: int = 5) -> dict:
    """The hand sensitivities and the predicted MC sigma (%) at an operating point (run_op's probes): currents and
    node voltages from the op, resistor values from their sizes (rppd_ohm), device numbers from the kit."""
    km = km or kit_model()
    sz = sizes(cell_text)
    R = {k: rppd_ohm(*wl) for k, wl in sz.items()}
    i1, ir, ib1, ibr = op["ic1"], op["icr"], op["ib1"], op["ibr"]
    nxr = int(re.search(r"^XQr\s.*\bNx=(\d+)", cell_text, re.M).group(1))
    vt1, vtr = km.vt_eff(i1, nx1), km.vt_eff(ir, nxr)
    i_rb = (op["vr"] - op["vb"]) / R["Rb"]                     # Q1's base current (nothing else leaves vb)
    d1 = vt1 + op["vq1e"] + ib1 * R["Rb"]                      # Q1's loop: emitter drop (all of it) + Rb/beta
    zr = (vtr + op["ver"] + ibr * R["Rbr"]) / ir
    k = 1 + zr / R["Rref"]
    s = {"Q1": vt1 / d1, "Qr": -(vtr / d1) / k, "Q2": 0.0}
    i_e1 = i1 + ib1
    rs = {"Rref": -(zr * ir / d1) / k, "Rer": (op["ver"] / d1) / k, "Rbr": (ibr * R["Rbr"] / d1) / k,
          "Rb": -(i_rb * R["Rb"]) / d1}
    if "Re1" in R:
        rs["Re1"] = -(i_e1 * R["Re1"]) / d1
    for n in shorted(cell_text):                               # a resistor shorted in a variant has no say
        rs.pop(n, None)
    var_hbt = km.sigma_area ** 2 * (s["Q1"] ** 2 + s["Qr"] ** 2)
    var_res = sum((rs[n] * rppd_sigma(*sz[n], km)) ** 2 for n in rs)
    return {"S": s, "S_res": rs, "vt1": vt1, "vtr": vtr, "d1": d1, "zr": zr, "k_ref": k, "i_rb": i_rb,
            "sigma_hbt_pct": 100 * math.sqrt(var_hbt), "sigma_res_pct": 100 * math.sqrt(var_res),
            "sigma_pct": 100 * math.sqrt(var_hbt + var_res)}


def res_corner_exponent(op: dict, cell_text: str, km: KitModel | None = None) -> float:
    """d ln Ic1 / d ln rsh: each resistor's sensitivity times its body share (the heads do not move with rsh).
    The res corners change rsh only (cornerRES.lib: 234 / 286 against 260 ohm/sq), so Ic1 there is about
    Ic1(typ) (rsh / 260) ** this."""
    sz = sizes(cell_text)
    return sum(s * rppd_body_share(*sz[n]) for n, s in hand(op, cell_text, km)["S_res"].items())


def selfheating_shift(op: dict, cell_text: str, km: KitModel | None = None, nx1: int = 5) -> float:
    """Hand estimate of how much self-heating raises Ic1/Icr: each device's temperature rise rth Ic Vce moves its
    Vbe by dVbe/dT; Q1's lower Vbe, less Qr's, over Q1's loop D1."""
    km = km or kit_model()
    nxr = int(re.search(r"^XQr\s.*\bNx=(\d+)", cell_text, re.M).group(1))
    dt1 = km.rth(nx1) * op["ic1"] * op["vce1"]
    dtr = km.rth(nxr) * op["icr"] * op["vcer"]
    dv1 = km.dvbe_dt(op["vq1b"] - op["vq1e"], op["ic1"], nx1) * dt1
    dvr = km.dvbe_dt(op["vrbr"] - op["ver"], op["icr"], nxr) * dtr
    return -(dv1 - dvr) / hand(op, cell_text, km, nx1)["d1"]


def line_dc_ohm(bench_text: str, inst: str) -> float:
    """DC resistance of one of the bench's lines (instance name, e.g. XTe): the line model's r0pm (the skin
    branches are shorted by their L at DC) times the length it models, l + 2 stub."""
    m = re.search(rf"^{inst}\s+\S+\s+\S+\s+\S+\s+(\S+)\s+l=([0-9.eE+-]+)u\s+stub=([0-9.eE+-]+)u", bench_text, re.M)
    if not m:
        raise ValueError(f"no line {inst} with l= and stub= in the bench")
    lib = benches.CPW_LIB.read_text()
    sub = lib[lib.index(f".subckt {m.group(1)} "):]
    r0pm = float(re.search(r"\br0pm=([0-9.eE+-]+)", sub).group(1))
    return r0pm * (float(m.group(2)) + 2 * float(m.group(3))) * 1e-6


def emitter_line_shift(op: dict, cell_text: str, bench_text: str, km: KitModel | None = None) -> float:
    """Hand estimate of how much Ic1 rises when Q1's emitter line Te is replaced by an ideal short: its DC metal
    resistance leaves Q1's loop, I_E R_Te / D1 (the lines' dielectric has no DC path: it moves nothing)."""
    return (op["ic1"] + op["ib1"]) * line_dc_ohm(bench_text, "XTe") / hand(op, cell_text, km)["d1"]


BIAS_LINES = ("XTsh", "XTser")     # the lines Q1's base current comes through (from vb)


def lines_shorted(v: benches.View, folder: Path, lines: tuple[str, ...] = BIAS_LINES) -> benches.View:
    """The same view with the bench's named lines each replaced by an ideal DC short (a 0 V source between its
    ends): what the cell would see from a line whose dielectric conducts nothing and whose metal has no
    resistance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = v.bench.read_text()
    for inst in lines:
        text, n = re.subn(rf"^{inst}\s+(\S+)\s+(\S+)\s.*$", rf"V{inst[1:]}_short \1 \2 0", text, flags=re.M)
        if n != 1:
            raise ValueError(f"{v.bench}: no line {inst} to replace")
    out = folder / "bench_lines_shorted.spice"
    out.write_text(text)
    return benches.View(v.name + "_shorted", v.dut, out.resolve(), v.ce, v.hbts)


def shorted(cell_text: str) -> set[str]:
    """rppd instances (names without X) that a 0 V source in the netlist shorts."""
    pairs = {frozenset(t[1:3]) for t in (ln.split() for ln in cell_text.splitlines())
             if len(t) > 3 and t[0][0] in "vV" and t[3] == "0"}
    return {t[0][1:] for t in (ln.split() for ln in cell_text.splitlines())
            if len(t) > 4 and t[0][0] in "xX" and t[4] == "rppd" and frozenset(t[1:3]) in pairs}


# --------------------------------------------------------------------------------------------- variants
def degeneration_removed(cell_text: str) -> str:
    """The cell as the stage's mirror is drawn (circuits/stage/stage.sch): no emitter resistors (Rer and Re1 each
    shorted by a 0 V source: every instance stays, so the MC draws the same numbers in the same order), Qr near
    Q1's current density (Rref 1 x 3.0 um, Rbr 1 x 38 um), Rb 1 x 7.5 um, the divider Rt 0.5 x 8 um."""
    old = {"Rref": (1, 3.0), "Rbr": (1, 38), "Rb": (1, 7.5), "Rt": (0.5, 8)}
    out = []
    for ln in cell_text.splitlines():
        t = ln.split()
        if t and t[0][0] in "xX" and t[0][1:] in old:
            w, l_ = old[t[0][1:]]
            ln = re.sub(r"\bw=\S+", f"w={w}e-6", re.sub(r"\bl=\S+", f"l={l_}e-6", ln))
        out.append(ln)
        if t and t[0] in ("XRer", "XRe1"):
            out.append(f"Vshort_{t[0][1:]} {t[1]} {t[2]} 0")
    return "\n".join(out) + "\n"


STAGE_BIAS = ("XRref", "XQr", "XRbr", "XRb", "XCvb", "XVCvbc0", "XRt", "XRbo", "XVRboM", "XCcas", "XVQrE")


def adopt(stage_text: str, cell_text: str) -> str:
    """The stage's netlist with its bias replaced by the cell's elements (flat, the cell's own instance names;
    its unnamed nets prefixed bias_) and Te's far end moved from gnd to es: what circuits/bias/README.md
    proposes for circuits/stage/stage.sch. Refuses a stage that already has the cell."""
    if re.search(r"^XRe1\s", stage_text, re.M):
        raise ValueError("the stage netlist already holds the bias cell (XRe1)")
    body = []
    inside = False
    for ln in cell_text.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            inside = True
            continue
        if t and t[0].lower() == ".ends":
            inside = False
        if inside and t and t[0][0] in "xXvV":
            body.append(re.sub(r"\bnet(\d+)\b", r"bias_net\1", ln))
    out, done = [], False
    for ln in stage_text.splitlines():
        t = ln.split()
        if t and t[0] in STAGE_BIAS:
            continue
        if t and t[0] == "XTe":
            if t[2] != "gnd":
                raise ValueError(f"Te's far end is {t[2]}, not gnd: not the stage this cell was designed for")
            t[2] = "es"
            ln = " ".join(t)
        if t and t[0].lower() == ".ends" and not done:
            out.extend(body)
            done = True
        out.append(ln)
    if not done:
        raise ValueError("no .ends in the stage netlist")
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------------------------- report
SEEDS = tuple(range(1, 11))        # the 10 other seeds the README reports beside the fixed one


def report(folder: Path, runs: int, seed: int, cell_name: str = "bias") -> str:
    """The figures of circuits/bias/README.md, measured again (python -m lumnet.bias [--cell bias_gain]): the
    cell in the bench, and (for `bias`) the stage's old mirror beside it."""
    folder = Path(folder)
    v = view(folder / "cell", cell=cell_name)
    cell = v.dut.read_text()
    old = view(folder / "old", dut_text=degeneration_removed(cell), name="old")
    km = kit_model()
    lines = []
    for name, vv in (("cell", v), ("old mirror", old))[:1 if cell_name != "bias" else 2]:
        o = run_op(vv, "typ", folder / name / "op")
        s = run_sens(vv, folder / name / "sens")
        h = hand(o, vv.dut.read_text(), km, CELLS[cell_name])
        rb, rbr = (rppd_ohm(*sizes(vv.dut.read_text())[n]) for n in ("Rb", "Rbr"))
        fixed = run_mc(vv, folder / name / f"mc{seed}", runs, seed)
        long_ = run_mc(vv, folder / name / f"mc{seed}_200", 200, seed)
        others = [run_mc(vv, folder / name / f"mc{s_}", runs, s_)["sigma_pct"] for s_ in SEEDS]
        lines += [f"{name}: Ic1 {o['ic1'] * 1e3:.3f} mA, Icr {o['icr'] * 1e3:.3f} mA, Vce1 {o['vce1']:.3f} V, "
                  f"Vce2 {o['vce2']:.3f} V, P stage {o['pdc_stage_mw']:.2f} mW, P cell {o['pdc_cell_mw']:.2f} mW",
                  f"  V'1 {h['vt1'] * 1e3:.1f} mV, V'r {h['vtr'] * 1e3:.1f} mV, D1 {h['d1'] * 1e3:.1f} mV, "
                  f"Zr {h['zr']:.0f} ohm, 1 + Zr/Rref {h['k_ref']:.3f}, Rb Ib1 {h['i_rb'] * rb * 1e3:.1f} mV, "
                  f"Rbr Ibr {o['ibr'] * rbr * 1e3:.1f} mV",
                  f"  area sensitivity Q1: hand {h['S']['Q1']:.3f} alter {s['Q1']:.3f}; Qr: hand {h['S']['Qr']:.3f} "
                  f"alter {s['Qr']:.3f}; Q2 alter {s['Q2']:.4f}",
                  "  resistor sensitivity (hand): " + ", ".join(f"{k} {x:+.3f}" for k, x in h["S_res"].items()),
                  f"  sigma hand {h['sigma_pct']:.2f} % (HBT {h['sigma_hbt_pct']:.2f}, rppd {h['sigma_res_pct']:.2f});"
                  f" MC {runs} runs seed {seed}: {fixed['sigma_pct']:.2f} % (mean {fixed['ic_mean_ma']:.3f} mA, "
                  f"P {fixed['pdc_mean_mw']:.2f} +- {fixed['pdc_sigma_mw']:.2f} mW, max {fixed['pdc_max_mw']:.2f}); "
                  f"200 runs: {long_['sigma_pct']:.2f} %",
                  "  other seeds " + ", ".join(f"{s_}: {x:.2f}" for s_, x in zip(SEEDS, others)) + " %"]
        if name == "cell":
            nosh = run_op(without_selfheating(vv, folder / "noselft"), "typ", folder / "noselft" / "op")
            shift = (o["ic1"] / o["icr"]) / (nosh["ic1"] / nosh["icr"]) - 1
            hand_shift = selfheating_shift(o, cell, km, CELLS[cell_name])
            lines.append(f"  self-heating raises Ic1/Icr by {100 * shift:.2f} % (hand {100 * hand_shift:.2f} %)")
            bl = run_op(lines_shorted(vv, folder / "shorted"), "typ", folder / "shorted" / "op")
            te = run_op(lines_shorted(vv, folder / "shorted_te", BIAS_LINES + ("XTe",)), "typ",
                        folder / "shorted_te" / "op")
            lines.append(f"  Tsh, Tser as ideal DC shorts: Ic1 {bl['ic1'] * 1e3:.4f} mA "
                         f"({100 * (bl['ic1'] / o['ic1'] - 1):+.4f} %); Te too: "
                         f"{100 * (te['ic1'] / o['ic1'] - 1):+.3f} % (hand, Te's metal "
                         f"{line_dc_ohm(vv.bench.read_text(), 'XTe'):.3f} ohm: "
                         f"{100 * emitter_line_shift(o, cell, vv.bench.read_text(), km):+.3f} %)")
            x = res_corner_exponent(o, cell, km)
            rsh = {c: rsh_rppd(c) for c in ("res_typ", "res_bcs", "res_wcs")}
            lines.append(f"  res corners by hand: Ic1 ~ (rsh/{rsh['res_typ']:g})^{x:.3f}: " + ", ".join(
                f"{c} (rsh {rsh[c]:g}) {100 * ((rsh[c] / rsh['res_typ']) ** x - 1):+.1f} %"
                for c in ("res_bcs", "res_wcs")))
            for c in benches.CORNERS:
                oc = run_op(vv, c, folder / name / c)
                lines.append(f"  {c:8s} Ic1 {oc['ic1'] * 1e3:.3f} mA ({100 * (oc['ic1'] / o['ic1'] - 1):+.1f} %), "
                             f"P stage {oc['pdc_stage_mw']:.2f} mW, Vce1 {oc['vce1']:.3f}, Vce2 {oc['vce2']:.3f}")
    return "\n".join(lines)


TE_LONGER_UM = 74.5        # Te with the cell: 12 um longer gives back the match Ce's reactance takes (README)
EQUAL_CURRENT_RREF_UM = 3.45   # the stage's own Rref length that puts its Q1 at the cell's current (measured)


def stage_variants(folder: Path, cell_text: str) -> dict[str, str | None]:
    """The stage netlists the RF cost is read on (None: the stage as drawn): as drawn; as drawn with its Rref at
    the cell's current; the cell adopted; the cell adopted with Te TE_LONGER_UM long."""
    from . import signoff
    stage = xschem.netlist(signoff.CIRCUITS / "stage" / "stage.sch", Path(folder) / "orig").read_text()
    cell = adopt(stage, cell_text)
    return {"as drawn": None,
            f"drawn, Rref {EQUAL_CURRENT_RREF_UM:g} um": re.sub(r"^(XRref .*?\bl=)\S+",
                                                             rf"\g<1>{EQUAL_CURRENT_RREF_UM:g}e-6", stage, flags=re.M),
            "cell": cell,
            f"cell, Te {TE_LONGER_UM:g} um": re.sub(r"^(XTe .*?\bl=)\S+", rf"\g<1>{TE_LONGER_UM:g}u", cell, flags=re.M)}


def rf_cost(folder: Path, runs: int, seed: int) -> str:
    """The RF cost table of circuits/bias/README.md: every row of spec/stage.toml at the 7 corners on each stage
    variant (annotated view), typ and the worst corner; Q1's current; the stage's own MC (20 and 200 runs) as
    drawn and with the cell (python -m lumnet.bias --rf: about 6 minutes at two ngspice runs at a time)."""
    from . import signoff, spec
    folder = Path(folder)
    table = spec.load("stage")
    corners = list(benches.CORNERS)
    lines = []
    for k, (name, text) in enumerate(stage_variants(folder, view(folder / "cell").dut.read_text()).items()):
        sub = folder / f"v{k}"
        v = signoff.schematic_view("stage", sub, dut_text=text)
        figs, _ = signoff.measure_view("stage", v, corners, sub / "m", drive=False)
        ic = benches.run_op("stage", v, "typ", sub / "op")["ic_ce_ma"]
        lines.append(f"{name}: Ic(Q1) typ {ic:.3f} mA")
        for r in table.rows:
            vals = {f.corner: f.value for f in figs if f.row.id == r.id}
            worst = min(vals, key=lambda c: r.margin(vals[c]))
            nd = 4 if r.id == "mu_min" else 3
            lines.append(f"  {r.id:13s} typ {vals['typ']:8.{nd}f}  worst {vals[worst]:8.{nd}f} ({worst}) {r.unit}")
        if k in (0, 2):
            for n in (runs, 200):
                m = benches.run_mc("stage", v, sub / f"mc{n}", runs=n, seed=seed)
                p = m["pdc_mw"]
                lines.append(f"  MC {n} runs seed {seed}: sigma(Ic) {100 * m['ic_sigma_ma'] / m['ic_mean_ma']:.2f} % "
                             f"(mean {m['ic_mean_ma']:.3f} mA), P {p.mean():.2f} + 3 x {p.std(ddof=1):.2f} = "
                             f"{p.mean() + 3 * p.std(ddof=1):.2f} mW, max {m['mc_pdc_max']:.2f} mW, "
                             f"S21(140) min {m['mc_s21_140_min']:.2f} dB")
    return "\n".join(lines)


if __name__ == "__main__":
    import sys
    from . import BUILD, spec
    mc = spec.load("stage").mc
    args = sys.argv[1:]
    name = args[args.index("--cell") + 1] if "--cell" in args[:-1] else "bias"
    if name not in CELLS:
        sys.exit(f"lumnet.bias: no cell {name!r} (circuits/bias holds {', '.join(CELLS)})")
    print(report(BUILD / f"bias_report_{name}", mc["runs"], mc["seed"], name))
    if "--rf" in sys.argv[1:]:
        print(rf_cost(BUILD / "bias_rf", mc["runs"], mc["seed"]))
