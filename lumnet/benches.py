"""The ngspice benches of a block: render the jinja2 control decks in benches/<block>/, run them, measure.

A bench run needs three netlists: the DUT view (a .subckt from xschem or from extraction), the bench body
(xschem's netlist of the test bench with the DUT's own subckt cut out) and our line library.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import ROOT, measure, ngspice

BENCHES = ROOT / "benches"
CPW_LIB = ROOT / "circuits" / "tline" / "cpw.lib"

# Corner name -> (cornerHBT, cornerCAP, cornerRES) sections: typical, and the fast (bcs) and slow (wcs) section of
# one library at a time with the others typical (7 runs).
CORNERS = {"typ": ("hbt_typ", "cap_typ", "res_typ")}
for _lib, _i in (("hbt", 0), ("cap", 1), ("res", 2)):
    for _s in ("bcs", "wcs"):
        _c = ["hbt_typ", "cap_typ", "res_typ"]
        _c[_i] = f"{_lib}_{_s}"
        CORNERS[f"{_lib}_{_s}"] = tuple(_c)
LIB_FILES = ("cornerHBT.lib", "cornerCAP.lib", "cornerRES.lib")


def libs(corner: str, mismatch: bool = False) -> list[tuple[str, str]]:
    if corner not in CORNERS:
        raise KeyError(f"unknown corner '{corner}': one of {', '.join(CORNERS)}")
    return [(f, s + ("_mismatch" if mismatch else "")) for f, s in zip(LIB_FILES, CORNERS[corner])]


@dataclass
class Hbt:
    """One npn13G2 of the DUT: its device path for ngspice's @-vectors, and its c, b, e nets."""
    name: str
    nx: int
    c: str = ""
    b: str = ""
    e: str = ""

    def vec(self, param: str, top: str = "x1") -> str:
        return f"@q.{top}.{self.name.lower()}.qnpn13g2[{param}]"


def hbts(dut_netlist: str) -> list[Hbt]:
    out = []
    for ln in dut_netlist.splitlines():
        t = ln.split()
        if len(t) > 5 and t[0][0] in "xX" and t[5].lower() == "npn13g2":
            m = re.search(r"\bnx=(\d+)", ln, re.I)
            out.append(Hbt(t[0], int(m.group(1)) if m else 1, t[1], t[2], t[3]))
    return out


def hbts_hier(dut_netlist: str, top: str) -> list[Hbt]:
    """Every npn13G2 under the .subckt `top`, walked through its subcircuits: name is the instance path below the
    top (xcas1.xq1), nets are named as ngspice names them seen from the top (a pin of the top keeps its name, an
    inner net is xcas1.m)."""
    subs: dict[str, tuple[list[str], list[list[str]]]] = {}
    cur = None
    for ln in dut_netlist.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = subs.setdefault(t[1].lower(), ([x for x in t[2:] if "=" not in x], []))
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None and t[0][0] in "xX":
            cur[1].append(t)
    if top.lower() not in subs:
        raise ValueError(f"no .subckt {top} in the netlist")
    out: list[Hbt] = []

    def walk(name: str, nets: dict[str, str], path: str) -> None:
        pins, insts = subs[name]
        for t in insts:
            pos = [x for x in t[1:] if "=" not in x]
            model, nodes = pos[-1].lower(), pos[:-1]
            mapped = [nets.get(n, f"{path}{n}") for n in nodes]
            if model == "npn13g2":
                m = re.search(r"\bnx=(\d+)", " ".join(t), re.I)
                out.append(Hbt(f"{path}{t[0]}".lower(), int(m.group(1)) if m else 1, *mapped[:3]))
            elif model in subs:
                walk(model, dict(zip(subs[model][0], mapped)), f"{path}{t[0].lower()}.")

    walk(top.lower(), {p: p for p in subs[top.lower()][0]}, "")
    return out


def node_voltage(dut_netlist: str, bench: str, net: str, top: str = "x1") -> str:
    """ngspice expression for the voltage of a DUT net seen from the bench ('' for ground)."""
    pins = next(ln.split()[2:] for ln in dut_netlist.splitlines() if ln.lower().startswith(".subckt"))
    if net not in pins:
        return f"v({top}.{net})"
    inst = next(ln.split() for ln in bench.splitlines() if ln.split() and ln.split()[0].lower() == top)
    outer = inst[1 + pins.index(net)]
    return "" if outer in ("0", "gnd", "GND") else f"v({outer})"


def vce_expr(view: "View", h: Hbt) -> str:
    dut, bench = view.dut.read_text(), view.bench.read_text()
    c, e = node_voltage(dut, bench, h.c), node_voltage(dut, bench, h.e)
    return f"{c or '0'}{'-' + e if e else ''}"


def bench_body(tb_netlist: str, dut: str, dut_text: str = "") -> str:
    """xschem's bench netlist without its .end and without the DUT's own .subckt, nor any other .subckt or
    .include that the DUT's netlist (dut_text) defines: the view supplies them."""
    own = {dut.lower()} | {ln.split()[1].lower() for ln in dut_text.splitlines()
                           if ln.strip().lower().startswith(".subckt") and len(ln.split()) > 1}
    incs = {ln.strip() for ln in dut_text.splitlines() if ln.strip().lower().startswith(".include")}
    out, skip = [], False
    for ln in tb_netlist.splitlines():
        low = ln.strip().lower()
        if ln.strip() in incs:
            continue
        if low.startswith(".subckt") and low.split()[1] in own:
            skip = True
        if not skip and low not in (".end",) and not low.startswith("**.ends"):
            out.append(ln)
        if skip and low.startswith(".ends"):
            skip = False
    return "\n".join(out) + "\n"


@dataclass
class View:
    """A netlist of the DUT (schematic or extracted) and the bench it sits in."""
    name: str
    dut: Path          # file with .subckt <block>
    bench: Path        # bench body (no DUT subckt, no .end)
    ce: str            # instance name of the common-emitter HBT (the mirror's driven device)
    hbts: list[Hbt] = field(default_factory=list)


_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCHES)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)

# short form of every bench
SP = dict(points=81, f1=100e9, f2=180e9)
F0 = 140e9
T0 = 1 / F0
TRAN = dict(tstep=T0 / 25, tstop=15 * T0)   # 0.06 dB from T/50 over 40 periods, 10x faster
STAB = dict(points=300, f1=1e9, f2=300e9)   # stability: Edwards-Sinsky mu over 1-300 GHz
DRIVE_PERIODS = 300                          # the bias under drive: one .tran this long at the P1dB drive
SETTLED_PERIODS = 20                         # the last periods, averaged (peak Vce, supply current, CB base)
PIN_DBM = (-30, -20, -16, -13, -10, -8, -6, -4, -2, 0)  # port available power sweep for P1dB
BAND = (125e9, 155e9)


def settings(block: str) -> dict:
    """benches/<block>/settings.toml (the sweeps of the block's benches), empty when the block keeps the defaults."""
    import tomllib
    p = BENCHES / block / "settings.toml"
    try:
        return tomllib.loads(p.read_text()) if p.exists() else {}
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"{p}: {e}") from None


def render(block: str, bench: str, view: View, corner: str, mismatch: bool = False, **kw) -> str:
    tpl = _ENV.get_template(f"{block}/{bench}.sp.j2")
    return tpl.render(title=f"{block} {bench}", view=view.name, corner=corner, libs=libs(corner, mismatch),
                      cpw_lib=CPW_LIB, dut=view.dut, bench=view.bench, **kw)


def _amp(pin_dbm: float) -> float:
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def run_sp(block: str, view: View, corner: str, folder: Path, sweep: dict | None = None) -> dict:
    sw = sweep or settings(block).get("sp", SP)
    r = ngspice.run(render(block, "sp", view, corner, **sw), folder)
    d = r.dat("sp.dat", rows=int(sw["points"]), columns=14)     # f, 4 x (re, im), NF (x, y) ...
    f = d[:, 0]
    s = {k: d[:, 1 + 3 * i] + 1j * d[:, 2 + 3 * i] for i, k in enumerate(("s11", "s21", "s12", "s22"))}
    nf = measure.nf_ieee_db(d[:, 13])          # ngspice refers NF to 300.15 K: the IEEE figure refers to 290 K
    s21 = measure.db(s["s21"])
    out = {"f_hz": f, **s, "nf_db": nf, "nf_sim_db": d[:, 13],
           "s21_140": measure.at(f, s21, F0),
           "s21_flat": measure.flatness_db(f, s21, *BAND),
           "s11_band": measure.worst_in_band(f, measure.db(s["s11"]), *BAND),
           "nf_band": measure.worst_in_band(f, nf, *BAND),
           "ripple": float(np.ptp(measure.band(f, s21, *BAND)))}
    out.update(band_edges(f, s21))
    out.update(band_cover(f, s21))
    return out


def band_cover(f_hz, s21_db) -> dict:
    """How near the -3 dB band around the peak is to no longer covering BAND (125-155 GHz), in dB of S21
    (measure.band_cover_db): `band_cover`, the lowest S21 from the band's start to its end (and on to the peak)
    above peak - 3 dB, and where that lowest point sits (GHz). The edges' distance from 125 and 155 GHz does not
    say this: a dip inside the band that nearly splits it leaves both edges far outside."""
    m, where = measure.band_cover_db(f_hz, s21_db, *BAND)
    return {"band_cover": m, "band_cover_at": where / 1e9}


def band_edges(f_hz, s21_db) -> dict:
    """The -3 dB band around the S21 peak (GHz): its edges, width and width over centre (%). An edge the sweep
    does not reach is NaN (a figure that cannot pass), never the sweep's end."""
    f_hz, g = np.asarray(f_hz), np.asarray(s21_db)
    lo, hi = measure.bandwidth_3db(f_hz, g)
    k = int(np.argmax(g))
    if lo <= f_hz[0] and g[0] >= g[k] - 3.0:
        lo = math.nan
    if hi >= f_hz[-1] and g[-1] >= g[k] - 3.0:
        hi = math.nan
    bw = hi - lo
    return {"f3db_lo": lo / 1e9, "f3db_hi": hi / 1e9, "bw3db": bw / 1e9, "frac_bw": 100 * bw / ((hi + lo) / 2)}


def run_noise(block: str, view: View, corner: str, folder: Path) -> dict:
    """.noise with the 50 ohm port as the source (IEEE NF, T0 = 290 K): at 140 GHz, or over the band when the
    block's settings give one (its worst point is the row nf_band)."""
    sw = settings(block).get("noise")
    if not sw:
        r = ngspice.run(render(block, "noise", view, corner, f0=F0), folder)
        return {"nf_140_noise": float(measure.nf_from_input_noise(r.dat("noise.dat", columns=2)[0, 1]))}
    r = ngspice.run(render(block, "noise", view, corner, **sw), folder)
    d = r.dat("noise.dat", rows=int(sw["points"]), columns=2)
    f, nf = d[:, 0], measure.nf_from_input_noise(d[:, 1])
    return {"f_noise_hz": f, "nf_noise_db": nf, "nf_band": measure.worst_in_band(f, nf, *BAND),
            "nf_140_noise": measure.at(f, nf, F0)}


def run_stab(block: str, view: View, corner: str, folder: Path) -> dict:
    """Edwards-Sinsky mu over 1-300 GHz: the lowest value and where it sits."""
    sw = settings(block).get("stab", STAB)
    r = ngspice.run(render(block, "stab", view, corner, **sw), folder)
    d = r.dat("stab.dat", rows=int(sw["points"]), columns=12)
    f = d[:, 0]
    s = [d[:, 1 + 3 * i] + 1j * d[:, 2 + 3 * i] for i in range(4)]
    mu = measure.mu_stability(*s)
    mu_min, f_min = measure.least(f, mu)
    return {"f_stab_hz": f, "mu": mu, "mu_min": mu_min, "mu_min_f_ghz": f_min / 1e9}


def cascode_base(view: View) -> Hbt:
    """The common-base HBT: its emitter is another HBT's collector."""
    cs = {h.c for h in view.hbts}
    cb = [h for h in view.hbts if h.e in cs]
    if len(cb) != 1:
        raise ValueError(f"{view.dut}: {len(cb)} HBTs have their emitter on another's collector, not one")
    return cb[0]


def _vce_probes(view: View) -> dict:
    return {"vce": [(h.name, vce_expr(view, h)) for h in view.hbts]}


def _drive_probes(view: View) -> dict:
    dut, bench = view.dut.read_text(), view.bench.read_text()
    return {"vce": [(h.name, vce_expr(view, h)) for h in view.hbts],
            "vcb": node_voltage(dut, bench, cascode_base(view).b) or "0"}


def run_op(block: str, view: View, corner: str, folder: Path) -> dict:
    """DC power, every HBT's Vce, and the mirror-driven HBT's collector current: one (the stage) or one per stage
    (a table with [design] stages: each against its design value, |Ic/Ic_design - 1| in %)."""
    from . import spec
    design = spec.load(block).design
    vecs = [vce_expr(view, h) for h in view.hbts]
    if design.get("stages"):
        stages = sorted(design["stages"])
        ics = [f"@q.x1.{design['stages'][k].lower()}.qnpn13g2[ic]" for k in stages]
        r = ngspice.run(render(block, "op", view, corner, vecs=vecs, ics=ics), folder)
        d = r.dat("op.dat", rows=1, columns=2 * (1 + len(stages) + len(vecs))).ravel()[1::2]
        icc, ic = -d[0], {k: float(d[1 + i]) * 1e3 for i, k in enumerate(stages)}
        vce = {h.name: float(d[1 + len(stages) + i]) for i, h in enumerate(view.hbts)}
        out = {"pdc": 2.0 * icc * 1e3, "icc_ma": icc * 1e3, "ic_ma": ic, "vce": vce, "vce_max": highest(vce)}
        for k in stages:
            out[f"ic{k}_dev"] = abs(ic[k] / float(design["ic_ma"][k]) - 1) * 100
        return out
    text = render(block, "op", view, corner, vecs=vecs, ce=next(h for h in view.hbts if h.name == view.ce))
    r = ngspice.run(text, folder)
    d = r.dat("op.dat", rows=1, columns=2 * (2 + len(vecs))).ravel()[1::2]
    icc, ic_ce = -d[0], d[1]
    vce = {h.name: float(d[2 + i]) for i, h in enumerate(view.hbts)}
    return {"pdc": 2.0 * icc * 1e3, "icc_ma": icc * 1e3, "ic_ce_ma": ic_ce * 1e3, "vce": vce,
            "vce_max": highest(vce)}


def highest(values: dict[str, float]) -> float:
    """The highest of the values (the highest Vce of any HBT); NaN when any value is NaN (a figure that cannot
    pass), whatever its place; ValueError when there are none."""
    if not values:
        raise ValueError("no values: no HBT measured")
    return float(np.max(np.asarray(list(values.values()), float)))


_FOURIER = re.compile(r"^\s*1\s+1\.4e\+11\s+([0-9.eE+-]+)", re.M)


def run_tran(block: str, view: View, corner: str, folder: Path, pin_dbm=None, tstep: float | None = None,
             tstop: float | None = None, decks: int = 1) -> dict:
    """Output P1dB from a .tran per port amplitude (Fourier of the last period), and at each amplitude the peak
    instantaneous Vce of every HBT over the last period; the peaks at the P1dB drive are interpolated in Pin.
    `decks` > 1 splits the amplitudes over that many decks run side by side (each its own folder)."""
    sw = settings(block).get("tran", {})
    pin_dbm = pin_dbm if pin_dbm is not None else tuple(sw.get("pin_dbm", PIN_DBM))
    tstep = tstep if tstep is not None else (T0 / sw["steps_per_period"] if sw else TRAN["tstep"])
    tstop = tstop if tstop is not None else (sw["periods"] * T0 if sw else TRAN["tstop"])
    amps = [_amp(p) for p in pin_dbm]
    pr = _vce_probes(view)
    parts = [list(range(len(amps)))[i::decks] for i in range(decks)]
    runs = ngspice.run_many([(render(block, "tran", view, corner, amplitudes=[f"{amps[k]:.6g}" for k in idx], f0=F0,
                                     tstep=tstep, tstop=tstop, t_from=tstop - T0, vce=pr["vce"]),
                              Path(folder) / (f"part{i}" if decks > 1 else ""), "deck.sp")
                             for i, idx in enumerate(parts) if idx])
    mags, peaks = [math.nan] * len(amps), {name: [math.nan] * len(amps) for name, _ in pr["vce"]}
    for idx, r in zip([p for p in parts if p], runs):
        got = [float(m) for m in _FOURIER.findall(r.stdout)]
        if len(got) != len(idx):
            raise ngspice.SimError(f"{r.deck}: {len(got)} Fourier results for {len(idx)} amplitudes")
        for k, m in zip(idx, got):
            mags[k] = m
        for name, _ in pr["vce"]:
            pk = [float(x) for x in re.findall(rf"^vcepk {re.escape(name)} ([0-9.eE+-]+)\s*$", r.stdout, re.M)]
            if len(pk) != len(idx):
                raise ngspice.SimError(f"{r.deck}: {len(pk)} peak Vce results of {name} for {len(idx)} amplitudes")
            for k, v in zip(idx, pk):
                peaks[name][k] = v
    pin = np.array(pin_dbm, float)
    pout = measure.load_dbm(np.array(mags))
    p1 = measure.p1db_out(pin, pout)
    peaks = {n: np.array(v) for n, v in peaks.items()}
    out = {"pin_dbm": pin, "pout_dbm": pout, "op1db_140": p1, "vce_peak_v": peaks}
    if not math.isnan(p1):
        pin_1db = measure.p1db_in(pin, pout)
        out["pin_1db_dbm"] = pin_1db
        out["vce_peak_at_p1db"] = {n: float(np.interp(pin_1db, pin, v)) for n, v in peaks.items() if len(v) == len(pin)}
    return out


def run_drive(block: str, view: View, corner: str, folder: Path, pin_dbm: float) -> dict:
    """The bias under drive: DC, then one long .tran at the given input power. The supply current and the
    common-base base voltage averaged over the first and the last periods, and each HBT's peak Vce at the end."""
    pr = _drive_probes(view)
    tstop = DRIVE_PERIODS * T0
    r = ngspice.run(render(block, "drive", view, corner, amplitude=f"{_amp(pin_dbm):.6g}", f0=F0,
                           tstep=T0 / 25, tstop=tstop, t_early=(0.0, SETTLED_PERIODS * T0),
                           t_late=(tstop - SETTLED_PERIODS * T0, tstop), vce=pr["vce"], vcb=pr["vcb"]), folder)
    got = dict(re.findall(r"^drive (\S+) ([0-9.eE+-]+)", r.stdout, re.M))
    need = ["icc_dc", "vcb_dc", "icc_early", "icc_late", "vcb_early", "vcb_late"] + [f"pk_{n}" for n, _ in pr["vce"]]
    miss = [k for k in need if k not in got]
    if miss:
        raise ngspice.SimError(f"{r.deck}: the drive bench reported no {', '.join(miss)}")
    g = {k: float(v) for k, v in got.items()}
    return {"pin_dbm": pin_dbm, "periods": DRIVE_PERIODS,
            "icc_dc_ma": -g["icc_dc"] * 1e3, "icc_late_ma": -g["icc_late"] * 1e3, "icc_early_ma": -g["icc_early"] * 1e3,
            "icc_shift_pct": (g["icc_late"] / g["icc_dc"] - 1) * 100,
            "vcb_dc_v": g["vcb_dc"], "vcb_late_v": g["vcb_late"], "vcb_shift_mv": (g["vcb_late"] - g["vcb_dc"]) * 1e3,
            "vce_peak_v": {n: g[f"pk_{n}"] for n, _ in pr["vce"]}}


def run_mc(block: str, view: View, folder: Path, runs: int, seed: int, corner: str = "typ",
           mismatch: bool = True) -> dict:
    """The fixed-seed Monte Carlo (mismatch=False: the same bench on the nominal sections, every run alike)."""
    from . import spec
    design = spec.load(block).design
    if design.get("stages"):
        return _run_mc_stages(block, view, folder, runs, seed, corner, mismatch, design)
    ce = next(h for h in view.hbts if h.name == view.ce)
    text = render(block, "mc", view, corner, mismatch=mismatch, runs=runs, seed=seed, ic=ce.vec("ic"), points=9,
                  f1=100e9, f2=180e9)
    r = ngspice.run(text, folder)
    ops = re.findall(r"^mcrun (\d+) icc ([0-9.eE+-]+) ic ([0-9.eE+-]+)", r.stdout, re.M)
    sps = re.findall(r"^\"?mcsp (\d+) ([^\"\n]*)\"?\s*$", r.stdout, re.M)
    if len(ops) != runs or len(sps) != runs:
        raise ngspice.SimError(f"{r.deck}: {len(ops)}/{len(sps)} of {runs} Monte Carlo runs reported")
    icc = np.array([float(o[1]) for o in ops])
    ic = np.array([float(o[2]) for o in ops])
    f = np.linspace(100e9, 180e9, 9)
    s21 = np.array([measure.at(f, _mc_sweep(s, len(f), r.deck, "mcsp"), F0) for s in sps])
    return mc_result(runs, seed, icc, ic, s21, source=str(r.deck))


def _mc_sweep(line: tuple[str, str], points: int, deck: Path, what: str) -> list[float]:
    """One run's sweep as the MC deck echoes it ('mcsp <run> v1 v2 ...'): `points` numbers, or SimError."""
    try:
        vals = [float(x) for x in line[1].split()]
    except ValueError:
        raise ngspice.SimError(f"{deck}: {what} of run {line[0]} does not read as numbers: {line[1][:80]}") from None
    if len(vals) != points:
        raise ngspice.SimError(f"{deck}: {what} of run {line[0]} holds {len(vals)} points, the sweep {points}")
    return vals


def _mc_runs(runs: int, source: str, **figures) -> None:
    """Every figure of the MC holds one value per run, `runs` of them: a short MC is an error, never a smaller
    sample. (A run whose figure is NaN stays in: the row's worst value is then NaN, which fails the row.)"""
    for name, v in figures.items():
        n = np.asarray(v, float).size
        if n != runs:
            raise ngspice.SimError(f"{source or 'the Monte Carlo'}: {n} of {runs} runs hold {name}: a Monte Carlo "
                                   f"short of runs cannot be held against its rows")


def nan_runs(**figures) -> dict[str, list[int]]:
    """The runs (0-based) whose figure is NaN, per figure: what the printout names when a row reads NaN."""
    out = {}
    for name, v in figures.items():
        bad = np.flatnonzero(np.isnan(np.asarray(v, float)))
        if len(bad):
            out[name] = [int(k) for k in bad]
    return out


def mc_result(runs: int, seed: int, icc, ic, s21_140_db, source: str = "") -> dict:
    """The Monte Carlo's figures from its runs (supply current A, mirror current A, S21 at 140 GHz dB per run):
    the rows hold the worst run, the highest DC power from the 2.0 V supply and the lowest S21. Fewer values than
    `runs` raise SimError naming `source`; a NaN run makes the figures it enters NaN (a failed row)."""
    icc, ic, s21 = np.asarray(icc, float), np.asarray(ic, float), np.asarray(s21_140_db, float)
    _mc_runs(runs, source, supply_current=icc, mirror_current=ic, s21_140=s21)
    return {"runs": runs, "seed": seed, "pdc_mw": 2.0 * icc * 1e3, "ic_ma": ic * 1e3, "s21_140_db": s21,
            "nan_runs": nan_runs(supply_current=icc, mirror_current=ic, s21_140=s21),
            "mc_pdc_max": float(2.0 * icc.max() * 1e3), "mc_s21_140_min": float(s21.min()),
            "ic_mean_ma": float(ic.mean() * 1e3), "ic_sigma_ma": float(ic.std(ddof=1) * 1e3)}


def _run_mc_stages(block: str, view: View, folder: Path, runs: int, seed: int, corner: str, mismatch: bool,
                   design: dict) -> dict:
    """The Monte Carlo of a multi-stage block: each stage's mirror current, the supply current, S21 and NF at
    140 GHz per run."""
    stages = sorted(design["stages"])
    ics = [f"@q.x1.{design['stages'][k].lower()}.qnpn13g2[ic]" for k in stages]
    sw = settings(block).get("mc", dict(points=9, f1=100e9, f2=180e9))
    r = ngspice.run(render(block, "mc", view, corner, mismatch=mismatch, runs=runs, seed=seed, ics=ics, **sw), folder)
    ops = re.findall(r"^mcrun (\d+) icc (.*)$", r.stdout, re.M)
    sps = re.findall(r"^\"?mcsp (\d+) ([^\"\n]*)\"?\s*$", r.stdout, re.M)
    nfs = re.findall(r"^\"?mcnf (\d+) ([^\"\n]*)\"?\s*$", r.stdout, re.M)
    if not len(ops) == len(sps) == len(nfs) == runs:
        raise ngspice.SimError(f"{r.deck}: {len(ops)}/{len(sps)}/{len(nfs)} of {runs} Monte Carlo runs reported")
    vals = np.array([_mc_sweep(o, 1 + len(stages), r.deck, "mcrun") for o in ops])
    f = np.linspace(sw["f1"], sw["f2"], int(sw["points"]))
    s21 = np.array([measure.at(f, _mc_sweep(s, len(f), r.deck, "mcsp"), F0) for s in sps])
    nf = np.array([measure.at(f, measure.nf_ieee_db(_mc_sweep(n, len(f), r.deck, "mcnf")), F0) for n in nfs])
    return mc_stage_result(runs, seed, vals[:, 0], {k: vals[:, 1 + i] for i, k in enumerate(stages)}, s21, nf,
                           source=str(r.deck))


def mc_stage_result(runs: int, seed: int, icc, ic: dict, s21_140_db, nf_140_db, source: str = "") -> dict:
    """The Monte Carlo's figures of a multi-stage block from its runs (supply current A, each stage's mirror
    current A, S21 and NF at 140 GHz dB): the rows hold each stage's spread (one sigma, % of its mean), the highest
    DC power, mean + 3 sigma of the power, the lowest S21 and the highest NF. Fewer values than `runs` raise
    SimError naming `source`; a NaN run makes the figures it enters NaN (a failed row)."""
    icc, s21, nf = (np.asarray(x, float) for x in (icc, s21_140_db, nf_140_db))
    _mc_runs(runs, source, supply_current=icc, s21_140=s21, nf_140=nf,
             **{f"stage {k} mirror current": v for k, v in ic.items()})
    pdc = 2.0 * icc * 1e3
    out = {"runs": runs, "seed": seed, "pdc_mw": pdc, "s21_140_db": s21, "nf_140_db": nf,
           "nan_runs": nan_runs(supply_current=icc, s21_140=s21, nf_140=nf,
                                **{f"stage {k} mirror current": v for k, v in ic.items()}),
           "ic_ma": {k: np.asarray(v, float) * 1e3 for k, v in ic.items()},
           "mc_pdc_max": float(pdc.max()), "mc_pdc_3sigma": float(pdc.mean() + 3 * pdc.std(ddof=1)),
           "mc_s21_140_min": float(s21.min()), "mc_nf_140_max": float(nf.max()),
           "ic_mean_ma": {k: float(np.mean(v) * 1e3) for k, v in ic.items()},
           "ic_sigma_ma": {k: float(np.std(v, ddof=1) * 1e3) for k, v in ic.items()}}
    for k, v in ic.items():
        v = np.asarray(v, float)
        out[f"mc_ic{k}_sigma"] = float(100 * v.std(ddof=1) / v.mean())
    return out


def run_plain_ac(view: View, corner: str, drive: str, f1: float, f2: float, points: int, folder: Path) -> dict:
    """The independent check of the S-parameter benches: the bench's two port sources replaced by a 1 V source behind
    50 ohm at `drive` (p1 or p2) and 50 ohm at the other port, then a plain .ac. Returns f and v(p1), v(p2)."""
    body = view.bench.read_text()
    body, n = re.subn(r"^V[12]\s+p[12]\s+0\s.*$", "", body, flags=re.M | re.I)
    if n != 2:
        raise ngspice.SimError(f"{view.bench}: {n} port sources found, not 2")
    other = "p2" if drive == "p1" else "p1"
    body += f"Vs s 0 dc 0 ac 1\nRs s {drive} 50\nRl {other} 0 50\n"
    folder = Path(folder)
    lib = "\n".join(f".lib {f} {sec}" for f, sec in libs(corner))
    deck = (f"* plain .ac, {view.name} {corner}, drive {drive}\n{lib}\n.include {CPW_LIB}\n.include {view.dut}\n"
            f".include {folder.resolve() / 'bench_ac.spice'}\n.control\nac lin {points} {f1} {f2}\n"
            f"wrdata ac.dat v(p1) v(p2)\n.endc\n.end\n")
    d = ngspice.run(deck, folder, files={"bench_ac.spice": body}).dat("ac.dat", rows=int(points), columns=6)
    return {"f": d[:, 0], "p1": d[:, 1] + 1j * d[:, 2], "p2": d[:, 4] + 1j * d[:, 5]}
