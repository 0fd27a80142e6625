"""The LNA's chain stage by stage: each block's available gain, its noise figure for the source the chain before it
really presents, and its Friis term, from the LNA's own bench cut into 2-ports (issue 7).

The blocks (port 1 is the input GSG pad's probe side, port 2 the output pad's):

    stage 0  in     port 1 -> b1   the input pad, Cin and its stacks, Tsh, Tser (MN1)
    stage 1  CAS1   b1 -> b2       CAS1 + MN3
    stage 2  CAS2   b2 -> b3       CAS2 + MN4
    stage 3  CAS3   b3 -> port 2   CAS3 + MN5 + the output pad

**The cut.** Each stage is simulated as a 2-port of its own, in a copy of the whole bench netlist (one ngspice run
per stage, and one of the uncut LNA beside them). The chain is cut at the stage's ends: the driving side of b1, b2,
b3 keeps the net's name (`b2`: MN3's end, with every layout-estimate capacitor from `x1.b2` to ground), the cascode
that receives it gets `b2_cut`; a bench element from the cut net to a net of that cascode (a layout-estimate
capacitor `x1.b2 x1.xcas2.e`, or one to its pins' nets c2, vcas2, es2) moves to `b2_cut` with it. A bench-only
ideal bias tee bridges each cut: an ideal 4 uH inductor between the halves carries the DC base current (1.5 Mohm at
60 GHz: open for RF), an ideal 4 nF capacitor couples the stage's half to a 50 ohm port (1 mohm at 60 GHz). The rest
of the chain stays on the far side of the inductors, so the bias point is the uncut LNA's (the supply current is
compared); a bench port that is not the stage's becomes its z0 resistor. One deck with all eight ports (three cuts)
gives the same figures but takes ngspice 45 about 0.17 s per frequency against 3 ms for a 2-port (checked): four
2-port decks are 10 times faster. What no cascade of 2-ports holds: coupling between stages outside the cuts, i.e.
through the shared bias cell (BIAS2 feeds MN3's L2 at vb2 and CAS2's vcas2); on the schematic it is below 1e-4 dB,
a 1.3 fF vb2-vcas2 capacitor of the layout estimate makes it 0.008 dB in gain (`check` holds it).

**The noise.** ngspice 45's `.sp ... 1` gives, beside S, Y and Z, the short-circuit noise current correlation
matrix `Cy_i_j` (A^2/Hz, one-sided: 4 k T Re(Y) for a resistor at the circuit's 27 C, checked) and, for a 2-port
only, NF, NFmin, Rn and SOpt (referred to 27 C, at 50 ohm). F at any other source needs the noise parameters: they
are computed here from the stage's Y and Cy (Hillbrand and Russer, IEEE CAS-23, 1976): the chain form
C_A = T Cy T^H with T = [[0, B], [1, D]] of the stage's ABCD matrix, then for a source admittance Ys the IEEE noise
figure (T0 = 290 K, the added noise as generated at 27 C)

    F(Ys) = 1 + (C_A[1,1] + 2 Re(Ys C_A[0,1]) + |Ys|^2 C_A[0,0]) / (4 k T0 Re(Ys)),

and Fmin, Rn, Yopt from the same C_A. Referred to 27 C, the same formulas reproduce ngspice's own NF, NFmin, Rn and
SOpt vectors of every run to 1e-5 dB (`check_noise_formulas`, held by the tests).

**The chain.** Stage k's source is the output reflection of stages 0..k-1 driven from 50 ohm (Gamma_s), its available
gain Ga_k = |S21|^2 (1 - |Gs|^2) / (|1 - S11 Gs|^2 (1 - |Gout|^2)), its F_k = F(Ys_k), and Friis (exact with
available gains and each F at its real source):

    F = F0 + (F1 - 1)/G0 + (F2 - 1)/(G0 G1) + (F3 - 1)/(G0 G1 G2);

term_k = (F_k - 1) / (G0 ... G_k-1), share_k = term_k / (F - 1). The product of the available gains times the output
mismatch (1 - |Gout_3|^2) is the LNA's transducer gain |S21|^2 in 50 ohm.

Use: `print(format_table(stages(bench_text, "hbt_wcs", folder), load_hand()))`; `compare` adds the uncut LNA and
`check` gates the agreement; `format_band(simulate(...))` gives the stages at the band edges.
"""
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ROOT, benches, measure, ngspice

HAND = ROOT / "circuits" / "lna" / "hand.toml"
DUT = "lna"
CUTS = ("b1", "b2", "b3")
STAGES = (("in", "pad + MN1 (Cin Tsh Tser)"), ("CAS1", "CAS1 + MN3"), ("CAS2", "CAS2 + MN4"),
          ("CAS3", "CAS3 + MN5 + pad"))
L_CUT_H = 4e-6
C_CUT_F = 4e-9
SWEEP = dict(points=161, f1=60e9, f2=220e9)      # 1 GHz steps: 140 GHz is a sweep point
# `check`'s gates. Cut right, the schematic's stages rebuild the uncut LNA to 1e-4 dB (the 4 uH across each cut is
# all that differs). With the layout estimate, capacitors between the bias nets of neighbouring stages (vb2 to vcas2:
# 1.3 fF) couple the stages outside the cuts, which no cascade of 2-ports holds: 0.0003 dB in NF, 0.008 dB in gain
# (typ). 0.01 dB in NF catches a factor of 2 in the smallest term of this LNA (stage 3 at typ: 0.04 dB) and any gain
# taken in dB for linear; 0.02 dB in gain catches a stage or the output mismatch left out.
NF_TOL_DB = 0.01        # Friis total against the uncut LNA's NF
GAIN_TOL_DB = 0.02      # sum of available gains + output mismatch against the uncut LNA's S21
I_TOL_REL = 1e-3        # each stage bench's supply current against the uncut LNA's
Z0 = 50.0
K = measure.K_BOLTZMANN
T0 = measure.T0_K
T_SIM = measure.T_SIM_K


class FriisError(ValueError):
    """A bench netlist that cannot be cut into the LNA's stages, or a hand file that does not read."""


# ============================================================================================== the netlist
def _logical(text: str) -> list[tuple[int, str]]:
    """(first physical line number, logical line) with '+' continuations joined; comments kept as they are."""
    out: list[tuple[int, str]] = []
    for i, raw in enumerate(text.splitlines(), 1):
        if raw.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + raw.lstrip()[1:].strip())
        else:
            out.append((i, raw))
    return out


def _positional(ln: str) -> list[str]:
    return [t for t in ln.split() if "=" not in t]


def _nodes(ln: str) -> list[str]:
    """The nodes of an element line (an X instance: every positional token between the name and the model)."""
    t = _positional(ln)
    if not t or t[0].startswith("*") or t[0].startswith("."):
        return []
    if t[0][0] in "xX":
        return t[1:-1]
    return t[1:3]


def _model(ln: str) -> str:
    t = _positional(ln)
    return t[-1].lower() if t and t[0][0] in "xX" else ""


def _subckts(lines: list[tuple[int, str]]) -> tuple[dict[str, list[tuple[int, str]]], list[tuple[int, str]]]:
    """The .subckt bodies by lower-case name, and the top-level lines."""
    subs: dict[str, list[tuple[int, str]]] = {}
    top: list[tuple[int, str]] = []
    cur = None
    for i, ln in lines:
        t = ln.split()
        key = t[0].lower() if t else ""
        if key == ".subckt" and len(t) > 1:
            cur = t[1].lower()
            subs[cur] = [(i, ln)]
        elif key.startswith(".ends") and cur is not None:
            subs[cur].append((i, ln))
            cur = None
        elif cur is not None:
            subs[cur].append((i, ln))
        else:
            top.append((i, ln))
    return subs, top


def _has_hbt(subs: dict, name: str, seen: frozenset = frozenset()) -> bool:
    if name in seen or name not in subs:
        return False
    for _, ln in subs[name]:
        m = _model(ln)
        if m == "npn13g2" or (m in subs and _has_hbt(subs, m, seen | {name})):
            return True
    return False


@dataclass
class Cut:
    """The bench cut around one stage: its 2-port deck body."""
    text: str                      # the whole netlist (no .end, no .control)
    stage: int
    inst: str                      # the bench's instance of the LNA (x1)
    receivers: dict[str, str] = field(default_factory=dict)   # cut net -> the cascode instance that receives it


def _port(ln: str) -> int | None:
    if ln.lstrip().startswith("*"):
        return None
    m = re.search(r"\bportnum\s*=?\s*(\d+)", ln, re.I)
    return int(m.group(1)) if m else None


def _z0(ln: str) -> float:
    m = re.search(r"\bz0\s*=?\s*([0-9.eE+-]+)", ln, re.I)
    return float(m.group(1)) if m else Z0


def cut_bench(bench_text: str, stage: int, name: str = "bench") -> Cut:
    """The bench as stage `stage`'s 2-port: the chain cut at the stage's ends (b1, b2, b3) and bridged by ideal
    bias tees, port 1 on the stage's input side and port 2 on its output side; a bench port that is not one of the
    stage's becomes its own z0 resistor (the same DC: 0 V behind z0)."""
    if stage not in range(len(STAGES)):
        raise FriisError(f"no stage {stage}: the stages are 0..{len(STAGES) - 1}")
    lines = _netlist_lines(bench_text)
    subs, top = _subckts(lines)
    if DUT not in subs:
        raise FriisError(f"{name}: no '.subckt {DUT}' in the netlist (the whole tb netlist of tb_lna.sch is needed)")
    insts = [(i, ln) for i, ln in top if _model(ln) == DUT]
    if len(insts) != 1:
        raise FriisError(f"{name}: {len(insts)} instances of {DUT} at the top level, not one")
    inst = _positional(insts[0][1])[0]
    ports = {_port(ln): (i, ln) for i, ln in top if _port(ln) is not None}
    if sorted(ports) != [1, 2] or any(not ln.split()[0].lower().startswith("v") for _, ln in ports.values()):
        raise FriisError(f"{name}: the bench must have the two port sources portnum 1 and 2, found "
                         f"{sorted(ports) or 'none'}")
    if not any(_positional(ln) and _positional(ln)[0].lower() == "vcc" for _, ln in top):
        raise FriisError(f"{name}: no supply source VCC at the top level")
    body = subs[DUT]
    pins = _positional(body[0][1])[2:]
    edits: dict[int, str] = {}
    receivers: dict[str, str] = {}
    for net in CUTS:
        on = [(i, ln) for i, ln in body[1:-1] if net in _nodes(ln)]
        rx = [(i, ln) for i, ln in on if _model(ln) in subs and _has_hbt(subs, _model(ln))]
        if not on:
            raise FriisError(f"{name}:{body[0][0]}: .subckt {DUT} has no net {net} (the stages are cut at "
                             f"{', '.join(CUTS)})")
        if len(rx) != 1 or len(on) < 2:
            raise FriisError(f"{name}:{(rx or on)[0][0]}: net {net} of .subckt {DUT} must join one cascode "
                             f"(an instance holding an npn13G2) to what drives it; found {len(rx)} cascodes and "
                             f"{len(on) - len(rx)} other elements")
        receivers[net] = rx[0][1].split()[0]
    # the cuts at this stage's ends: (net, which side is this stage's, port number)
    ends = ([(CUTS[stage - 1], "rx", 1)] if stage > 0 else []) + ([(CUTS[stage], "tx", 2)] if stage < len(CUTS) else [])
    keep = {1} if stage == 0 else {2} if stage == len(CUTS) else set()
    for n, (i, ln) in ports.items():
        if n not in keep:
            edits[i] = f"Rfriis_{ln.split()[0]} {' '.join(_nodes(ln))} {_z0(ln):g}"
    for net, _, _ in ends:
        i, ln = next((i, ln) for i, ln in body[1:-1] if ln.split()[0] == receivers[net])
        toks = ln.split()
        pos = [k for k, t in enumerate(toks) if "=" not in t]
        for k in pos[1:-1]:
            if toks[k] == net:
                toks[k] = f"{net}_cut"
        edits[i] = " ".join(toks)
        # a bench element (a layout-estimate capacitor) from the cut net to a net of the receiving cascode crosses
        # the cut: it goes with the receiving side
        rx_pins = {n.lower() for n in _nodes(ln)} - {net.lower(), "gnd", "0"} - {p.lower() for p in pins}
        rx_nets = {f"{inst}.{n}".lower() for n in rx_pins}
        rx_pre = f"{inst}.{receivers[net]}.".lower()
        here = f"{inst}.{net}".lower()
        for j, el in top:
            nodes = [n.lower() for n in _nodes(el)]
            if here in nodes and any(n in rx_nets or n.startswith(rx_pre) for n in nodes if n != here):
                et = edits.get(j, el).split()
                edits[j] = " ".join(f"{inst}.{net}_cut" if k in (1, 2) and t.lower() == here else t
                                    for k, t in enumerate(et))
    out = [edits.get(i, ln) for i, ln in lines]
    out.append(f"* lumnet.friis: stage {stage} ({STAGES[stage][1]}) as a 2-port: the chain cut at "
               f"{', '.join(n for n, _, _ in ends)}; bench-only ideal bias tees ({L_CUT_H * 1e6:g} uH across the cut, "
               f"{C_CUT_F * 1e9:g} nF to the stage's 50 ohm port)")
    for net, side, port in ends:
        a, b = f"{inst}.{net}", f"{inst}.{net}_cut"
        node = b if side == "rx" else a
        out += [f"Lfriis_{net} {a} {b} {L_CUT_H:g}", f"Cfriis_{net} {node} friis_{net} {C_CUT_F:g}",
                f"Vfriis_{net} friis_{net} 0 dc 0 ac 0 portnum {port} z0 {Z0:g}"]
    return Cut("\n".join(out) + "\n", stage, inst, receivers)


def _netlist_lines(bench_text: str) -> list[tuple[int, str]]:
    """The bench's logical lines without .end and without a .control block of its own (the decks bring theirs)."""
    out, control = [], False
    for i, ln in _logical(bench_text):
        low = ln.strip().lower()
        if low.startswith(".control"):
            control = True
        if not control and low != ".end":
            out.append((i, ln))
        if low.startswith(".endc"):
            control = False
    return out


def _strip(bench_text: str) -> str:
    return "\n".join(ln for _, ln in _netlist_lines(bench_text)) + "\n"


def _vec(kind: str, i: int, j: int) -> str:
    return f"{kind}_{i}_{j}"


def _deck(netlist: str, corner: str, title: str, vecs: list[str], sweep: dict) -> str:
    libs = "\n".join(f".lib {lib} {sec}" for lib, sec in benches.libs(corner))
    return (f"* {title}, corner {corner}\n{libs}\n.include {benches.CPW_LIB}\n{netlist}\n.control\nop\n"
            f"wrdata op.dat i(vcc)\nsp lin {sweep['points']} {sweep['f1']:g} {sweep['f2']:g} 1\n"
            f"wrdata sp.dat {' '.join(vecs)}\n.endc\n.end\n")


VECS = [_vec(k, i, j) for k in ("S", "Y", "Cy") for i in (1, 2) for j in (1, 2)] + ["NF", "NFmin", "Rn", "SOpt"]


def _columns(r: ngspice.Run, names: list[str], points: int) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    d = r.dat("sp.dat")
    if d.shape != (points, 3 * len(names)):
        raise ngspice.SimError(f"{r.deck}: sp.dat has {d.shape[0]} rows x {d.shape[1]} columns, expected "
                               f"{points} x {3 * len(names)}")
    return d[:, 0], {n: d[:, 1 + 3 * k] + 1j * d[:, 2 + 3 * k] for k, n in enumerate(names)}


def _icc(r: ngspice.Run) -> float:
    return float(-r.dat("op.dat").ravel()[1])


def _matrix(v: dict, kind: str, p: int, q: int) -> np.ndarray:
    """(n, 2, 2) from the vectors kind_p_p, kind_p_q, kind_q_p, kind_q_q."""
    return np.stack([np.stack([v[_vec(kind, p, p)], v[_vec(kind, p, q)]], -1),
                     np.stack([v[_vec(kind, q, p)], v[_vec(kind, q, q)]], -1)], -2)


# ============================================================================================== 2-port noise
def y_to_s(y: np.ndarray, z0: float = Z0) -> np.ndarray:
    e = np.eye(2)
    return (e - z0 * y) @ np.linalg.inv(e + z0 * y)


def chain_correlation(y: np.ndarray, cy: np.ndarray) -> np.ndarray:
    """C_A (input noise voltage and current, chain form) from the short-circuit current correlation Cy."""
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    b, d = -1 / y21, -y11 / y21
    t = np.zeros_like(y)
    t[..., 0, 1] = b
    t[..., 1, 0] = 1
    t[..., 1, 1] = d
    return t @ cy @ np.conj(np.swapaxes(t, -1, -2))


def noise_factor(ca: np.ndarray, ys, t0: float = T0) -> np.ndarray:
    """F for source admittance ys (noise referred to t0; 290 K: the IEEE figure)."""
    ys = np.asarray(ys, complex)
    num = ca[..., 1, 1].real + 2 * (ys * ca[..., 0, 1]).real + np.abs(ys) ** 2 * ca[..., 0, 0].real
    return 1 + num / (4 * K * t0 * ys.real)


def noise_params(ca: np.ndarray, t0: float = T0) -> dict:
    """Fmin, Rn (ohm), Yopt (S) and Gamma_opt (50 ohm) from C_A, referred to t0."""
    svv, svi, sii = ca[..., 0, 0].real, ca[..., 0, 1], ca[..., 1, 1].real
    bopt = svi.imag / svv
    gopt = np.sqrt(np.maximum(sii / svv - bopt ** 2, 0.0))
    fmin = 1 + 2 * (svi.real + gopt * svv) / (4 * K * t0)
    yopt = gopt + 1j * bopt
    return {"fmin": fmin, "rn": svv / (4 * K * t0), "yopt": yopt, "gopt": (1 / Z0 - yopt) / (1 / Z0 + yopt)}


def gamma_out(s: np.ndarray, gs) -> np.ndarray:
    return s[..., 1, 1] + s[..., 0, 1] * s[..., 1, 0] * gs / (1 - s[..., 0, 0] * gs)


def available_gain(s: np.ndarray, gs) -> np.ndarray:
    go = gamma_out(s, gs)
    return (np.abs(s[..., 1, 0]) ** 2 * (1 - np.abs(gs) ** 2)
            / (np.abs(1 - s[..., 0, 0] * gs) ** 2 * (1 - np.abs(go) ** 2)))


def chain(ys: list[np.ndarray], cys: list[np.ndarray]) -> list[dict]:
    """Each stage of a cascade of 2-ports (arrays over frequency) driven from 50 ohm: Gamma_s, Ga, F, Fmin,
    Gamma_opt, the Friis term and share."""
    gs = np.zeros(ys[0].shape[:-2], complex)
    g_before = np.ones(gs.shape)
    out = []
    for y, cy in zip(ys, cys):
        s = y_to_s(y)
        ca = chain_correlation(y, cy)
        f = noise_factor(ca, (1 - gs) / (1 + gs) / Z0)
        ga = available_gain(s, gs)
        npar = noise_params(ca)
        out.append({"s": s, "gamma_s": gs, "ga": ga, "f": f, "term": (f - 1) / g_before, **npar})
        g_before = g_before * ga
        gs = gamma_out(s, gs)
    total = sum(st["term"] for st in out)
    for st in out:
        st["share"] = st["term"] / total
        st["gamma_out"] = gamma_out(st["s"], st["gamma_s"])
    return out


def db10(x) -> np.ndarray:
    return 10 * np.log10(np.asarray(x, float))


# ============================================================================================== runs
def _two_port(r: ngspice.Run, points: int) -> tuple[np.ndarray, dict]:
    f, u = _columns(r, VECS, points)
    return f, {"s": _matrix(u, "S", 1, 2), "y": _matrix(u, "Y", 1, 2), "cy": _matrix(u, "Cy", 1, 2),
               "nf_sim_db": u["NF"].real, "nf_db": measure.nf_ieee_db(u["NF"].real), "nfmin_sim_db": u["NFmin"].real,
               "rn_sim": u["Rn"].real, "sopt": u["SOpt"], "icc_a": _icc(r)}


@dataclass
class Sweep:
    """The stages over the sweep (and, when run, the uncut LNA from the same netlist)."""
    corner: str
    f_hz: np.ndarray
    stages: list[dict]               # chain() per stage, arrays over f_hz
    runs: list[dict]                 # per stage deck: its 2-port data as _two_port gives it (icc_a: supply current)
    lna: dict | None = None          # uncut: the same


def simulate(bench_text: str, corner: str, folder: Path, uncut: bool = True, sweep: dict | None = None,
             name: str = "bench") -> Sweep:
    """One 2-port deck per stage (and the uncut LNA beside them), each in its own run folder under `folder`
    (stage0 .. stage3, uncut), at most ngspice.jobs() at a time."""
    sweep = dict(SWEEP, **(sweep or {}))
    folder = Path(folder)
    items = [(_deck(cut_bench(bench_text, k, name).text, corner, f"lna stage {k} as a 2-port (lumnet.friis)", VECS,
                    sweep), folder / f"stage{k}", "deck.sp") for k in range(len(STAGES))]
    if uncut:
        items.append((_deck(_strip(bench_text), corner, "lna uncut (lumnet.friis)", VECS, sweep), folder / "uncut",
                      "deck.sp"))
    got = [_two_port(r, sweep["points"]) for r in ngspice.run_many(items)]
    f = got[0][0]
    runs = [g for _, g in got]
    st = runs[:len(STAGES)]
    return Sweep(corner, f, chain([x["y"] for x in st], [x["cy"] for x in st]), st,
                 runs[len(STAGES)] if uncut else None)


def _index(f_hz: np.ndarray, f0: float) -> int:
    k = int(np.argmin(np.abs(f_hz - f0)))
    if abs(f_hz[k] - f0) > 1.0:
        raise ValueError(f"{f0 / 1e9:g} GHz is not a point of the sweep {f_hz[0] / 1e9:g}-{f_hz[-1] / 1e9:g} GHz")
    return k


def at(sw: Sweep, f_hz: float = 140e9) -> list[dict]:
    """The stages at one frequency of the sweep, as plain numbers."""
    k = _index(sw.f_hz, f_hz)
    out = []
    for (name, what), st in zip(STAGES, sw.stages):
        out.append({"name": name, "what": what, "corner": sw.corner, "f_hz": float(sw.f_hz[k]),
                    "ga_db": float(db10(st["ga"][k])), "nf_db": float(db10(st["f"][k])),
                    "term": float(st["term"][k]), "share_pct": float(100 * st["share"][k]),
                    "nfmin_db": float(db10(st["fmin"][k])), "rn_ohm": float(st["rn"][k]),
                    "gamma_s": complex(st["gamma_s"][k]), "gamma_opt": complex(st["gopt"][k]),
                    "gamma_out": complex(st["gamma_out"][k])})
    return out


def stages(bench_text: str, corner: str, folder: Path, f_hz: float = 140e9) -> list[dict]:
    """Each stage at f_hz: name, ga_db (available gain), nf_db (IEEE, for the source the chain before it presents),
    term ((F_k - 1)/(G_0 ... G_k-1)), share_pct (of F - 1), and nfmin_db, rn_ohm, gamma_s, gamma_opt."""
    return at(simulate(bench_text, corner, folder, uncut=False), f_hz)


def cascade_nf_db(st: list[dict]) -> float:
    """Friis: NF (dB) of the cascade from its stages' terms, F = 1 + sum of (F_k - 1)/G_before."""
    return float(10 * math.log10(1 + sum(s["term"] for s in st)))


def cascade_nf_sweep_db(sw: Sweep) -> np.ndarray:
    """Friis over the sweep (dB), from the stages' terms at each frequency."""
    return db10(1 + sum(st["term"] for st in sw.stages))


def compare(bench_text: str, corner: str, folder: Path, f_hz: float = 140e9) -> dict:
    """The stages at f_hz beside the uncut LNA from the same netlist: the Friis total against the LNA's NF, the
    available gains (with the output mismatch) against its transducer gain, the supply currents."""
    sw = simulate(bench_text, corner, folder)
    st = at(sw, f_hz)
    k = _index(sw.f_hz, f_hz)
    s = sw.lna["s"][k]
    go = st[-1]["gamma_out"]
    return {"corner": corner, "f_hz": f_hz, "stages": st, "friis_nf_db": cascade_nf_db(st),
            "lna_nf_db": float(sw.lna["nf_db"][k]), "lna_s21_db": float(measure.db(s[1, 0])),
            "lna_s22": complex(s[1, 1]), "ga_sum_db": float(sum(x["ga_db"] for x in st)),
            "out_mismatch_db": float(db10(1 - abs(go) ** 2)), "gamma_out": go,
            "icc_ma": sw.lna["icc_a"] * 1e3, "icc_cut_ma": [r["icc_a"] * 1e3 for r in sw.runs],
            "sweep": sw}


def format_band(sw: Sweep, freqs=(125e9, 140e9, 155e9)) -> str:
    """Each stage's Ga, NF and share at a few frequencies of the sweep (the band edges and the centre), with the
    Friis total and, when run, the uncut LNA's NF."""
    cols = [at(sw, f) for f in freqs]
    out = [f"per stage over the band, corner {sw.corner}: Ga dB / NF dB / share % at "
           + ", ".join(f"{f / 1e9:g}" for f in freqs) + " GHz"]
    for k, (name, what) in enumerate(STAGES):
        out.append(f"{k} {name:<5}{what[:24]:<24}" + "".join(
            f"  {c[k]['ga_db']:6.2f} {c[k]['nf_db']:5.2f} {c[k]['share_pct']:5.1f}" for c in cols))
    out.append(f"{'Friis total NF':<31}" + "".join(f"  {'':6} {cascade_nf_db(c):5.2f} {'':5}" for c in cols))
    if sw.lna is not None:
        nf = [float(sw.lna["nf_db"][_index(sw.f_hz, f)]) for f in freqs]
        out.append(f"{'the uncut LNA NF':<31}" + "".join(f"  {'':6} {x:5.2f} {'':5}" for x in nf))
    return "\n".join(out)


def check(c: dict) -> list[str]:
    """What in a `compare` result is out of its gate (empty: the cut stages are the LNA)."""
    errs = []
    d = c["friis_nf_db"] - c["lna_nf_db"]
    if not abs(d) <= NF_TOL_DB:
        errs.append(f"{c['corner']}: Friis total {c['friis_nf_db']:.3f} dB against the LNA's NF "
                    f"{c['lna_nf_db']:.3f} dB ({d:+.3f} dB, gate {NF_TOL_DB} dB)")
    g = c["ga_sum_db"] + c["out_mismatch_db"] - c["lna_s21_db"]
    if not abs(g) <= GAIN_TOL_DB:
        errs.append(f"{c['corner']}: sum of Ga {c['ga_sum_db']:.3f} dB + output mismatch {c['out_mismatch_db']:.3f} dB "
                    f"against S21 {c['lna_s21_db']:.3f} dB ({g:+.3f} dB, gate {GAIN_TOL_DB} dB)")
    for k, i in enumerate(c["icc_cut_ma"]):
        if not abs(i / c["icc_ma"] - 1) <= I_TOL_REL:
            errs.append(f"{c['corner']}: stage {k}'s bench draws {i:.4f} mA, the LNA {c['icc_ma']:.4f} mA "
                        f"(gate {I_TOL_REL:.1%}): the cut moved the bias")
    return errs


def check_noise_formulas(lna: dict) -> dict:
    """The largest differences between this module's 2-port noise formulas, applied to a 2-port run's Y and Cy
    (the uncut LNA's or one stage's), and ngspice's own NF, NFmin, Rn and SOpt vectors of the same run (referred to
    the circuit temperature, as ngspice's are)."""
    ca = chain_correlation(lna["y"], lna["cy"])
    p = noise_params(ca, T_SIM)
    nf = db10(noise_factor(ca, 1 / Z0, T_SIM))
    return {"nf_db": float(np.abs(nf - lna["nf_sim_db"]).max()),
            "nfmin_db": float(np.abs(db10(p["fmin"]) - lna["nfmin_sim_db"]).max()),
            "rn_rel": float(np.abs(p["rn"] / lna["rn_sim"] - 1).max()),
            "sopt": float(np.abs(p["gopt"] - lna["sopt"]).max())}


# ============================================================================================== the hand figures
def _check_hand(d: dict, path: Path, at: str = "") -> None:
    """Every figure is {value = x} or {lo = a, hi = b} with a unit and a how; anything else is a table of them."""
    for k, v in d.items():
        key = f"{at}.{k}" if at else k
        if isinstance(v, list):
            for i, x in enumerate(v):
                if not isinstance(x, dict):
                    raise FriisError(f"{path}: {key}[{i}] is not a table")
                _check_hand(x, path, f"{key}[{i}]")
        elif isinstance(v, dict) and ({"value", "lo", "hi", "how"} & set(v)):
            nums = [v.get(n) for n in (("value",) if "value" in v else ("lo", "hi"))]
            if not all(isinstance(n, (int, float)) and not isinstance(n, bool) for n in nums):
                raise FriisError(f"{path}: {key} needs a number 'value' or numbers 'lo' and 'hi'")
            if not isinstance(v.get("how"), str) or not v["how"].strip() or not isinstance(v.get("unit"), str):
                raise FriisError(f"{path}: {key} needs a 'unit' and a 'how' (what the number is, in a few words)")
        elif isinstance(v, dict):
            _check_hand(v, path, key)


def load_hand(path: Path = HAND) -> dict:
    """circuits/lna/hand.toml, each figure checked for its number, unit and how."""
    try:
        d = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FriisError(f"{path}: no hand analysis file") from None
    except tomllib.TOMLDecodeError as e:
        raise FriisError(f"{path}: {e}") from None
    _check_hand(d, Path(path))
    return d


def value(entry) -> float | None:
    """A hand figure's number: a {value, how} table, or None when the hand analysis gives none."""
    if isinstance(entry, dict) and "value" in entry:
        return float(entry["value"])
    return None


def _f(x, fmt: str) -> str:
    return "-" if x is None else format(x, fmt)


def format_table(st: list[dict], hand: dict | None = None, lna: dict | None = None) -> str:
    """The stages (from `stages` / `at`) beside the hand analysis's figures at the same corner (circuits/lna/hand.toml,
    [friis.<corner>]; hand=None reads that file). `lna`: the uncut LNA's figures, as `compare` returns them
    (lna_nf_db, lna_s21_db), printed under the Friis total."""
    if hand is None:
        hand = load_hand()
    corner = st[0].get("corner", "") if st else ""
    h = hand.get("friis", {}).get(corner, {})
    hs = h.get("stage", [])
    w = 31
    out = [f"per-stage gain and noise at {st[0]['f_hz'] / 1e9:g} GHz, corner {corner}: Ga available gain, NF (IEEE) "
           f"for the source the chain before the stage presents (|Gs|), term (F - 1)/G_before, share of F - 1",
           f"{'':<{w}}{'simulated':<46}| hand (circuits/lna/hand.toml [friis.{corner}])",
           f"{'stage':<{w}}{'Ga dB':>7}{'NF dB':>7}{'NFmin':>7}{'|Gs|':>6}{'term':>8}{'share':>8}   |"
           f"{'Ga dB':>7}{'NF dB':>7}{'term':>7}"]
    for k, s in enumerate(st):
        hk = hs[k] if k < len(hs) else {}
        out.append(f"{k} {s['name']:<5}{s['what'][:w - 7]:<{w - 7}}{s['ga_db']:>7.2f}{s['nf_db']:>7.2f}"
                   f"{s['nfmin_db']:>7.2f}{abs(s['gamma_s']):>6.2f}{s['term']:>8.3f}{s['share_pct']:>7.1f}%   |"
                   f"{_f(value(hk.get('ga_db')), '.2f'):>7}{_f(value(hk.get('nf_db')), '.2f'):>7}"
                   f"{_f(value(hk.get('term')), '.2f'):>7}")
    if len(st) >= 2:
        f01 = 1 + st[0]["term"] + st[1]["term"]
        hf1 = value(h.get("f1"))
        out.append(f"{'0+1 in + CAS1 (hand: F1, G1)':<{w}}{st[0]['ga_db'] + st[1]['ga_db']:>7.2f}"
                   f"{10 * math.log10(f01):>7.2f}{'':>13}{f01 - 1:>8.3f}{'':>8}   |"
                   f"{_f(value(h.get('ga1_db')), '.2f'):>7}{_f(value(h.get('nf1_db')), '.2f'):>7}"
                   f"{_f(None if hf1 is None else hf1 - 1, '.2f'):>7}")
    tot = cascade_nf_db(st)
    hf = value(h.get("f"))
    out.append(f"{'Friis total':<{w}}{sum(s['ga_db'] for s in st):>7.2f}{tot:>7.2f}{'':>13}"
               f"{10 ** (tot / 10) - 1:>8.3f}{'':>8}   |{'':>7}{_f(value(h.get('nf_db')), '.2f'):>7}"
               f"{_f(None if hf is None else hf - 1, '.2f'):>7}")
    if lna:
        dg = lna["ga_sum_db"] + lna["out_mismatch_db"] - lna["lna_s21_db"]
        out.append(f"{'the uncut LNA (S21, NF)':<{w}}{lna['lna_s21_db']:>7.2f}{lna['lna_nf_db']:>7.2f}"
                   f"   Friis - LNA {tot - lna['lna_nf_db']:+.4f} dB; sum of Ga + output mismatch "
                   f"{lna['out_mismatch_db']:+.2f} dB - S21 {dg:+.4f} dB")
    return "\n".join(out)
