"""Lab 1's grader: one submission folder (dtt.sch, sixth.sch) -> the named checks of the lab.

1. xschem netlists each schematic; its pins must be the template's; every element line must read.
2. Each element against the brief's value (the staff's lab.toml), with what it sets.
3. The hand analysis of section II (lumnet.passive) on the submitted values, against the same figures from the
   brief's values.
4. ngspice .ac on benches built from the submitted networks, one per formula, each realising that formula's
   assumption; every hand figure against its .ac measurement within 3 %. The full network's value is measured too
   and printed beside it with the difference (informative).
5. Informative: S21 of both networks with the 1:2 ports of Fig. 6, their -3 dB bands, the extension, the ripple;
   the zeta sweep of Fig. 5.

The student kit's self-check (its lab file says `[student] selfcheck = true`, lumnet.passive.student_copy) runs the
same checks with the same verdicts, but prints no answer the task asks students to work out by hand: no value of
an element it asks them to derive (L1, L2: held instead to the task's rule, L2 / L1 = zeta and L1 // L2 = LC), no hand
figure (expected, or computed from the submitted values), no .ac figure or the full network's beside it (only how
far the two lie apart), no bound of eq. 6, no printed S21 or |Zin| figure and no plot. The staff's grader prints
everything.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import ROOT, kit, measure, ngspice, passive, spice, xschem
from .grade import Check, Graded, relative_check, within
from .passive import fmt

LAB_DIR = passive.LAB
TITLE = "Lab 1, the passive network"
FILES = ("dtt.sch", "sixth.sch")
_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT / "benches")), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)

# (check, unit, what, network, formula) of the hand analysis, and the .ac benches that measure each figure
HAND = [("k", "", "coupling k = LC / sqrt(Lt1 Lt2)", "dtt", "eq. 1"),
        ("tuning", "", "Lt1 C1 / (Lt2 C2): eq. 2 assumes 1", "dtt", "eq. 2"),
        ("fp1", "Hz", "lower pole w0 / sqrt(1 + k)", "dtt", "eq. 2"),
        ("fp2", "Hz", "upper pole w0 / sqrt(1 - k)", "dtt", "eq. 2"),
        ("Leq_p1", "H", "Leq,p1 = Lt1 (1 + k)", "dtt", "eqs. 4, 5"),
        ("Leq_p2", "H", "Leq,p2 = Lt1 (1 - k)", "dtt", "eqs. 4, 5"),
        ("zeta", "", "zeta = L2 / L1", "sixth", "Fig. 5"),
        ("fs", "Hz", "LS-CS resonance 1 / (2 pi sqrt(LS CS))", "sixth", "section II-A"),
        ("Leq_z", "H", "Leq,z = L2 + LS + LA // L1", "sixth", "eq. 3"),
        ("fz", "Hz", "the zero 1 / (2 pi sqrt(CS Leq,z))", "sixth", "eq. 3"),
        ("eq6", "", "CS > C1 Leq,p1 / Leq,z (or CS < C1 Leq,p2 / Leq,z)", "sixth", "eq. 6")]
BENCH = {"k": "dtt_z_1ghz", "fp1": "dtt_open_tuned", "fp2": "dtt_open_tuned", "Leq_p1": "dtt_open_tuned",
         "Leq_p2": "dtt_open_tuned", "L1": "sixth_z_1ghz", "L2": "sixth_z_1ghz", "fs": "ls_cs_branch",
         "fz": "sixth_lb_open", "Leq_z": "sixth_lb_open", "eq6": "sixth_lb_open + dtt_open_tuned"}
BENCHES = {
    "dtt_z_1ghz": "dtt.sch, open-circuit Z-parameters at 1 GHz, where C1 and C2 vanish: Lt1 = Z11/jw, Lt2 = Z22/jw, "
                  "LC = Z21/jw, k = Z21 / sqrt(Z11 Z22)",
    "dtt_open_tuned": "dtt.sch with out open (no load) and C2 set to Lt1 C1 / Lt2: eq. 2's lossless, tuned "
                      "transformer; poles where Im(1/Zin) crosses zero",
    "sixth_z_1ghz": "sixth.sch, open-circuit Z11 and Z22 at 1 GHz, where CS is open: L1 = Z11/jw - LA, "
                    "L2 = Z22/jw - LB (LA, LB from dtt_z_1ghz)",
    "ls_cs_branch": "the series branch LS1 - CS - LS2 of sixth.sch alone: its zero",
    "sixth_lb_open": "sixth.sch with LB removed (eq. 3's assumption: LB floats): the zero of Zin",
}
AC = ["k", "fp1", "fp2", "Leq_p1", "Leq_p2", "L1", "L2", "fs", "Leq_z", "fz", "eq6"]
# what the self-check prints where the staff's grader prints a figure the task asks students to work out
HIDDEN = "not printed in the self-check: work it out by hand (the task, item 3)"
SELF_PRINTED = ("S21, the -3 dB bands, the zeta sweep and the plots are not printed in the self-check: simulate "
                "your networks with tb_dtt.sch and tb_sixth.sch (the task, item 4)")


def _no_figures(text: str) -> str:
    """A message with its frequencies, inductances and capacitances taken out (the self-check prints none)."""
    return re.sub(r"-?\d[\d.]*(e[-+]?\d+)?\s*(GHz|pH|fF)", "(not printed)", text)


def _element_checks(lab: passive.Lab) -> list[str]:
    return [f"{n.name}.{e.name}" for n in lab.networks.values() for e in n.elements]


def check_names(lab: passive.Lab) -> list[str]:
    return (["files", "dtt.netlist", "sixth.netlist", "dtt.elements", "sixth.elements"] + _element_checks(lab)
            + [f"hand.{h[0]}" for h in HAND] + ["dtt.ac", "sixth.ac"] + [f"ac.{a}" for a in AC])


CHECKS = check_names(passive.load())


# ------------------------------------------------------------------------------------------- the submission
@dataclass
class Drawn:
    """One submitted schematic as the grader reads it."""
    net: passive.Network
    sch: Path
    sub: spice.Subckt | None = None
    values: dict[str, float] = field(default_factory=dict)     # element name -> value (L, C only)
    error: str = ""                                             # why it could not be read

    def line(self, element: str) -> str:
        """'dtt.sch:17' for the schematic line that draws `element`, else 'dtt.sch'."""
        try:
            for i, ln in enumerate(self.sch.read_text(errors="replace").splitlines(), 1):
                if re.search(r"\{name=" + re.escape(element) + r"\b", ln):
                    return f"{self.sch.name}:{i}"
        except OSError:
            pass
        return self.sch.name

    def has(self, *names: str) -> bool:
        return self.sub is not None and all(n in self.values for n in names)


def read(net: passive.Network, folder: Path, run_dir: Path) -> Drawn:
    d = Drawn(net, folder / net.file)
    if not d.sch.exists():
        d.error = f"{net.file}: missing from {folder} (copy the template's {net.file} and complete it)"
        return d
    try:
        text = xschem.netlist(d.sch, run_dir / "netlist").read_text()
        d.sub = spice.read_subckt(text, net.file)
    except xschem.NetlistError as e:
        d.error = f"{net.file}: xschem could not netlist it: {e}"
        return d
    except spice.NetlistError as e:
        where = d.line(e.element) if e.element else net.file
        d.error = f"{where}: the netlist xschem writes from it does not parse: {_after_where(str(e))}"
        d.sub = None
        return d
    want, got = list(net.ports), d.sub.ports
    if sorted(want) != sorted(got):
        miss, extra = [p for p in want if p not in got], [p for p in got if p not in want]
        d.error = (f"{net.file}: its pins are '{' '.join(got)}'; the template's are '{' '.join(want)}'"
                   + (f" (missing: {', '.join(miss)}" if miss else " (") + (f"; not a template pin: {', '.join(extra)}"
                                                                            if extra else "") + "): keep the template's pin names")
        d.sub = None
        return d
    d.values = {el.name: el.value for el in d.sub.elements.values() if el.kind in "LC" and el.value is not None}
    return d


def _after_where(msg: str) -> str:
    return re.sub(r"^\S+:\d+: ", "", msg)


# ------------------------------------------------------------------------------------------- benches
def _subckt(name: str, d: Drawn, drop: tuple[str, ...] = (), values: dict[str, float] | None = None,
            keep: tuple[str, ...] | None = None, ports: list[str] | None = None, rename: dict | None = None) -> str:
    """A copy of the submitted subcircuit under another name: elements dropped, kept or re-valued."""
    values, rename = values or {}, rename or {}
    lines = [f".subckt {name} {' '.join(ports or d.sub.ports)}"]
    for el in d.sub.elements.values():
        if el.name.upper() in (x.upper() for x in drop) or (keep is not None and el.name.upper() not in keep):
            continue
        nodes = [rename.get(n, n) for n in el.nodes]
        if el.name.upper() in values or rename:
            v = values.get(el.name.upper(), el.value)
            lines.append(f"{el.name} {nodes[0]} {nodes[1]} {v:.9g}" if v is not None else el.text)
        else:
            lines.append(el.text)
    return "\n".join(lines + [".ends"])


def _x(inst: str, d: Drawn, sub: str, nodes: dict[str, str]) -> str:
    return f"x{inst} {' '.join(nodes[p] for p in d.sub.ports)} {sub}"


def _zbench(name: str, d: Drawn, sub: str, drive: str, load: str | None = None) -> tuple[list[str], str]:
    """1 A AC into port `drive`, other signal port open (or loaded by `load` ohm), vcc and vb at AC ground."""
    nodes = {p: f"{name}_{p}" for p in d.sub.ports} | {p: "0" for p in ("vcc", "vb") if p in d.sub.ports}
    ln = [f"I{name} 0 {nodes[drive]} dc 0 ac 1", _x(name, d, sub, nodes)]
    ln += [f"R{name}_{p} {nodes[p]} 0 1e12" for p in ("in", "out")]
    if load:
        other = "out" if drive == "in" else "in"
        ln.append(f"R{name}_load {nodes[other]} 0 {load}")
    return ln, f"v({nodes[drive]})"


def _s21bench(name: str, d: Drawn, sub: str, zs: float, zl: float) -> tuple[list[str], str]:
    nodes = {p: f"{name}_{p}" for p in d.sub.ports} | {p: "0" for p in ("vcc", "vb") if p in d.sub.ports}
    ln = [f"V{name} {name}_src 0 dc 0 ac 1", f"R{name}_s {name}_src {nodes['in']} {zs:g}", _x(name, d, sub, nodes),
          f"R{name}_l {nodes['out']} 0 {zl:g}"]
    return ln, f"v({nodes['out']})"


def branch_chain(d: Drawn) -> tuple[str, str] | str:
    """The outer nodes of the series chain LS1 - CS - LS2, or why there is none."""
    e = {n: d.sub.get(n) for n in ("LS1", "CS", "LS2")}
    if any(v is None for v in e.values()):
        return "LS1, CS and LS2 are not all drawn"
    a = set(e["LS1"].nodes) & set(e["CS"].nodes)
    b = set(e["LS2"].nodes) & set(e["CS"].nodes)
    if len(a) != 1 or len(b) != 1 or a == b:
        return (f"LS1 ({' '.join(e['LS1'].nodes)}), CS ({' '.join(e['CS'].nodes)}) and LS2 "
                f"({' '.join(e['LS2'].nodes)}) do not form one series chain")
    return (next(n for n in e["LS1"].nodes if n not in a), next(n for n in e["LS2"].nodes if n not in b))


@dataclass
class Sim:
    """Measured vectors of one deck: name -> complex array over f (hf) or a single complex value (lf)."""
    f_hz: np.ndarray | None = None
    hf: dict = field(default_factory=dict)
    lf: dict = field(default_factory=dict)
    error: str = ""


def simulate(lab: passive.Lab, title: str, subckts: list[str], benches: list[dict], run_dir: Path) -> Sim:
    sw = lab.sweep
    lf = [b for b in benches if b.get("lf")]
    hf = [b for b in benches if not b.get("lf")]
    text = _ENV.get_template("passive/ac.sp.j2").render(
        title=title, subckts=subckts, benches=benches, f_low=f"{sw['f_low_hz']:g}", points=int(sw["points"]),
        f_start=f"{sw['f_start_hz']:g}", f_stop=f"{sw['f_stop_hz']:g}",
        lf=[b["probe"] for b in lf], hf=[b["probe"] for b in hf])
    s = Sim()
    try:
        r = ngspice.run(text, run_dir, name=f"{title}.sp")
        if lf:
            x = r.dat("lf.dat")
            s.lf = {b["name"]: complex(x[0, 1 + 2 * i], x[0, 2 + 2 * i]) for i, b in enumerate(lf)}
        if hf:
            x = r.dat("hf.dat")
            s.f_hz = x[:, 0]
            s.hf = {b["name"]: x[:, 1 + 2 * i] + 1j * x[:, 2 + 2 * i] for i, b in enumerate(hf)}
    except ngspice.SimError as e:
        s.error = str(e).replace(str(run_dir) + "/", "")
    return s


def dtt_benches(lab: passive.Lab, d: Drawn) -> tuple[list[str], list[dict]]:
    subs, benches = [_subckt("dtt_drawn", d)], []

    def add(name, what, lines_probe, lf=False):
        lines, probe = lines_probe
        benches.append({"name": name, "what": what, "lines": lines, "probe": probe, "lf": lf})
    add("z11", "Z11 at 1 GHz", _zbench("z11", d, "dtt_drawn", "in"), lf=True)
    add("z21", "Z21 at 1 GHz: the out voltage of the z11 bench", ([], "v(z11_out)"), lf=True)
    add("z22", "Z22 at 1 GHz", _zbench("z22", d, "dtt_drawn", "out"), lf=True)
    if d.has("LA", "LB", "LC", "C1", "C2"):
        v = d.values
        c2 = (v["LA"] + v["LC"]) * v["C1"] / (v["LB"] + v["LC"])
        subs.append(_subckt("dtt_tuned", d, values={"C2": c2}))
        add("open_tuned", BENCHES["dtt_open_tuned"], _zbench("ot", d, "dtt_tuned", "in"))
    add("open", "dtt.sch as drawn, out open", _zbench("op", d, "dtt_drawn", "in"))
    add("z50", "dtt.sch with the 50 ohm load (Fig. 4)", _zbench("zl", d, "dtt_drawn", "in", f"{lab.ports['z_load_ohm']:g}"))
    add("s21", "S21, 100 ohm source, 50 ohm load (Fig. 6)",
        _s21bench("sp", d, "dtt_drawn", lab.ports["z_source_ohm"], lab.ports["z_load_ohm"]))
    return subs, benches


def sixth_benches(lab: passive.Lab, d: Drawn, lc_h: float) -> tuple[list[str], list[dict]]:
    subs, benches = [_subckt("sixth_drawn", d)], []

    def add(name, what, lines_probe, lf=False):
        lines, probe = lines_probe
        benches.append({"name": name, "what": what, "lines": lines, "probe": probe, "lf": lf})
    zl = f"{lab.ports['z_load_ohm']:g}"
    add("z11", "Z11 at 1 GHz", _zbench("z11", d, "sixth_drawn", "in"), lf=True)
    add("z22", "Z22 at 1 GHz", _zbench("z22", d, "sixth_drawn", "out"), lf=True)
    if d.has("LB"):
        subs.append(_subckt("sixth_lb_open", d, drop=("LB",)))
        add("lb_open", BENCHES["sixth_lb_open"], _zbench("lbo", d, "sixth_lb_open", "in"))
    chain = branch_chain(d)
    if isinstance(chain, tuple):
        subs.append(_subckt("ls_cs_branch", d, keep=("LS1", "CS", "LS2"), ports=["bp", "bm"],
                            rename={chain[0]: "bp", chain[1]: "bm"}))
        benches.append({"name": "branch", "what": BENCHES["ls_cs_branch"],
                        "lines": ["Ibr 0 br_p dc 0 ac 1", "xbr br_p 0 ls_cs_branch", "Rbr br_p 0 1e12"],
                        "probe": "v(br_p)", "lf": False})
    add("open", "sixth.sch as drawn, out open", _zbench("op", d, "sixth_drawn", "in"))
    add("z50", "sixth.sch with the 50 ohm load (Fig. 5)", _zbench("zl", d, "sixth_drawn", "in", zl))
    add("s21", "S21, 100 ohm source, 50 ohm load (Fig. 6)",
        _s21bench("sp", d, "sixth_drawn", lab.ports["z_source_ohm"], lab.ports["z_load_ohm"]))
    if d.has("L1", "L2"):
        for i, z in enumerate(lab.sweep["zeta"]):
            l1, l2 = passive.split(lc_h, z)
            subs.append(_subckt(f"sixth_zeta{i}", d, values={"L1": l1, "L2": l2}))
            add(f"zeta{i}", f"sixth.sch at zeta = {z:g} (L1 // L2 kept), 50 ohm load",
                _zbench(f"zt{i}", d, f"sixth_zeta{i}", "in", zl))
    return subs, benches


# ------------------------------------------------------------------------------------------- measuring
def crossings_up(f: np.ndarray, y: np.ndarray) -> list[float]:
    """Frequencies where y rises through zero (linear interpolation between the sweep points)."""
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    return [float(f[i] - y[i] * (f[i + 1] - f[i]) / (y[i + 1] - y[i])) for i in k]


def zeros(f, z) -> list[float]:
    """Zeros of a lossless driving-point impedance: its reactance rises through zero (Foster)."""
    return crossings_up(f, np.imag(z))


def poles(f, z) -> list[float]:
    """Poles of a lossless driving-point impedance: its susceptance rises through zero."""
    return crossings_up(f, np.imag(1 / z))


def local_extrema(f, y, kind: str = "max") -> list[float]:
    y = np.asarray(y) if kind == "max" else -np.asarray(y)
    k = np.nonzero((y[1:-1] > y[:-2]) & (y[1:-1] >= y[2:]))[0] + 1
    return [float(f[i]) for i in k]


def nearest(x: float, cands: list[float]) -> float | None:
    return min(cands, key=lambda c: abs(c - x)) if cands else None


def s21_db(f, v_out, zs: float, zl: float) -> np.ndarray:
    """Transducer S21 of a two-port between zs and zl driven by 1 V behind zs: 2 v_out sqrt(zs/zl)."""
    with np.errstate(divide="ignore"):      # a network that passes nothing reads -inf dB
        return measure.db(2 * np.asarray(v_out) * math.sqrt(zs / zl))


def band_figures(f, s_db) -> dict:
    lo, hi = measure.bandwidth_3db(f, s_db)
    sel = (f >= lo) & (f <= hi)
    pk = [x for x in local_extrema(f, s_db) if lo <= x <= hi]
    if len(pk) >= 2:
        inner = (f >= pk[0]) & (f <= pk[-1])
        ripple = float(np.max(s_db[inner]) - np.min(s_db[inner]))
    else:
        ripple = 0.0
    return {"lo": lo, "hi": hi, "bw": hi - lo, "peak_db": float(np.max(s_db[sel])), "ripple_db": ripple}


# ------------------------------------------------------------------------------------------- grading
def grade(folder: Path, run_dir: Path, lab: passive.Lab | None = None) -> Graded:
    lab = lab or passive.load()
    folder, run_dir = Path(folder), Path(run_dir)
    kit.require(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    g = Graded(lab.name, folder.resolve().name, folder)
    tol = lab.tolerance
    dtt = read(lab.networks["dtt"], folder, run_dir / "dtt")
    six = read(lab.networks["sixth"], folder, run_dir / "sixth")
    missing = [d.net.file for d in (dtt, six) if not d.sch.exists()]
    g.checks["files"] = Check("files", f"{', '.join(FILES)} in the folder", ", ".join(
        f for f in FILES if f not in missing) or "none", ", ".join(FILES), "all", not missing,
        "; ".join(f"{m}: missing from {folder}" for m in missing))
    for d in (dtt, six):
        n = d.net.name
        g.checks[f"{n}.netlist"] = Check(f"{n}.netlist", f"{d.net.file} netlists with the template's pins",
                                         " ".join(d.sub.ports) if d.sub else "-", " ".join(d.net.ports), "exact",
                                         d.sub is not None, d.error)
    for d in (dtt, six):
        _element_checks_of(g, d, lab)
    exp = passive.expected(lab)
    hand = _hand(g, dtt, six, lab, exp)
    _ac(g, lab, dtt, six, hand, run_dir)
    g.checks = {k: g.checks[k] for k in check_names(lab)}      # the fixed order: the report's and the CSV's
    return g


def _wanted(e: passive.ElementSpec, lab: passive.Lab) -> str:
    """What an element is held to, as the report prints it: its value, or in the self-check, for an element whose
    value the task asks students to work out, the task's rule."""
    if lab.selfcheck and not lab.given(e.name):
        return f"L2 / L1 = {lab.values['zeta']:g} and L1 // L2 = LC = {fmt(lab.values['LC'], 'H')}"
    return fmt(e.value, e.unit)


def _role(e: passive.ElementSpec, lab: passive.Lab) -> str:
    return e.role if lab.selfcheck else e.described


def _missing(d: Drawn, e: passive.ElementSpec, lab: passive.Lab) -> str:
    return f"{d.net.file}: element {e.name} missing: {_role(e, lab)}, {_wanted(e, lab)}; it sets {e.sets}"


def _split_rule(name: str, e: passive.ElementSpec, d: Drawn, lab: passive.Lab) -> Check:
    """The self-check's L1 or L2: the task's rule on the drawn pair, L2 / L1 = zeta and L1 // L2 = LC (the given
    LC), each within the element tolerance. The same verdict as the staff's value check (to within that tolerance),
    with no value of the brief's printed: only the student's own."""
    rel, zeta, lc = lab.tolerance["element_rel"], lab.values["zeta"], lab.values["LC"]
    v = d.values[e.name]
    c = Check(name, f"{e.name}: {e.role}", fmt(v, e.unit), _wanted(e, lab), f"± {rel * 100:g} % each")
    l1, l2 = d.values.get("L1"), d.values.get("L2")
    if l1 is None or l2 is None:
        c.message = (f"{d.line(e.name)}: element {e.name} = {fmt(v, e.unit)}: the rule holds L1 and L2 together, "
                     f"and {'L2' if l2 is None else 'L1'} is not drawn")
        return c
    z, p = l2 / l1, passive.par(l1, l2)
    c.passed = within(z, zeta, rel) and within(p, lc, rel)
    if not c.passed:
        c.message = (f"{d.line(e.name)}: element {e.name} = {fmt(v, e.unit)}: with L1 = {fmt(l1, 'H')} and L2 = "
                     f"{fmt(l2, 'H')}, L2 / L1 = {z:.4g} and L1 // L2 = {fmt(p, 'H')}; the task asks "
                     f"{_wanted(e, lab)} (± {rel * 100:g} % each): it sets {e.sets}")
        if within(l1 / l2, zeta, rel) and within(p, lc, rel):
            c.message += "; L1 and L2 look swapped"
    return c


def _element_checks_of(g: Graded, d: Drawn, lab: passive.Lab) -> None:
    n, rel = d.net.name, lab.tolerance["element_rel"]
    names = [e.name for e in d.net.elements]
    if d.sub is None:
        g.checks[f"{n}.elements"] = Check(f"{n}.elements", f"{', '.join(names)} drawn", "-", ", ".join(names),
                                          "all, L and C only", False, f"not read: {d.error}")
        for e in d.net.elements:
            g.checks[f"{n}.{e.name}"] = Check(f"{n}.{e.name}", f"{e.name}: {_role(e, lab)}", "-", _wanted(e, lab),
                                              f"± {rel * 100:g} %", False, f"not read: {d.error}")
        return
    miss = [e for e in d.net.elements if e.name not in d.values]
    extra = [el for el in d.sub.elements.values() if el.name.upper() not in names or el.kind not in "LC"]
    msgs = [_missing(d, e, lab) for e in miss]
    msgs += [f"{d.line(el.name)}: element {el.name} ('{el.text}') is not one of the network's elements "
             f"({', '.join(names)}; ideal L and C only)" for el in extra]
    g.checks[f"{n}.elements"] = Check(f"{n}.elements", f"{', '.join(names)} drawn, nothing else",
                                      ", ".join(el.name for el in d.sub.elements.values()) or "none",
                                      ", ".join(names), "all, L and C only", not msgs, "; ".join(msgs))
    for e in d.net.elements:
        v = d.values.get(e.name)
        if v is None:
            c = Check(f"{n}.{e.name}", f"{e.name}: {_role(e, lab)}", "missing", _wanted(e, lab),
                      f"± {rel * 100:g} %", False, _missing(d, e, lab))
        elif lab.selfcheck and not lab.given(e.name):
            c = _split_rule(f"{n}.{e.name}", e, d, lab)
        else:
            c = relative_check(f"{n}.{e.name}", f"{e.name}: {e.described}", v, e.value, rel, lambda x: fmt(x, e.unit))
            if not c.passed:
                c.message = (f"{d.line(e.name)}: element {e.name} = {fmt(v, e.unit)}, expected "
                             f"{fmt(e.value, e.unit)} ± {rel * 100:g} %: it sets {e.sets}")
                if e.name in ("L1", "L2"):
                    other = "L2" if e.name == "L1" else "L1"
                    ov = d.values.get(other)
                    if ov is not None and within(ov, e.value, rel):
                        c.message += f"; L1 and L2 look swapped ({other} = {fmt(ov, 'H')})"
        g.checks[c.name] = c


def _hand(g: Graded, dtt: Drawn, six: Drawn, lab: passive.Lab, exp: dict) -> dict:
    """Every hand figure from the submitted values, held against the brief's; returns the figures."""
    rel = lab.tolerance["figure_rel"]
    out: dict[str, float] = {}
    need = {"dtt": ("LA", "LB", "LC", "C1", "C2"), "sixth": ("LA", "LB", "C1", "L1", "L2", "LS1", "LS2", "CS")}
    if dtt.has(*need["dtt"]):
        v = dtt.values
        out |= {f"dtt.{k}": x for k, x in passive.dtt(v["LA"], v["LB"], v["LC"], v["C1"], v["C2"]).items()}
    if six.has(*need["sixth"]):
        v = six.values
        out |= {f"sixth.{k}": x for k, x in
                passive.sixth(v["LA"], v["LB"], v["C1"], v["L1"], v["L2"], v["LS1"] + v["LS2"], v["CS"]).items()}
    sc = lab.selfcheck
    for key, unit, what, net, eq in HAND:
        name, d = f"hand.{key}", (dtt if net == "dtt" else six)
        k = f"{net}.{key}"
        if k not in out:
            miss = [e for e in need[net] if e not in d.values]
            g.checks[name] = Check(name, f"{what} ({eq})", "-", HIDDEN if sc else _show(exp.get(k), unit), "", False,
                                   f"not computed: {d.net.file} " + (f"lacks {', '.join(miss)}" if d.sub else
                                                                     "was not read"))
            continue
        if key == "eq6":
            g.checks[name] = _eq6_hand(six, out, sc)
            continue
        if sc:
            g.checks[name] = _hand_hidden(name, key, what, eq, d, out[k], 1.0 if key == "tuning" else exp[k],
                                          lab.tolerance["tuning_rel" if key == "tuning" else "figure_rel"])
            continue
        if key == "tuning":
            c = relative_check(name, f"{what} ({eq})", out[k], 1.0, lab.tolerance["tuning_rel"], lambda x: _show(x, ""))
            if not c.passed:
                c.message = (f"{dtt.net.file}: Lt1 C1 = {fmt(out['dtt.Lt1'], 'H')} x {fmt(dtt.values['C1'], 'F')} "
                             f"and Lt2 C2 = {fmt(out['dtt.Lt2'], 'H')} x {fmt(dtt.values['C2'], 'F')} differ by "
                             f"{(out[k] - 1) * 100:+.1f} %: eq. 2 assumes them equal (LA, LB, LC, C1, C2)")
        else:
            c = relative_check(name, f"{what} ({eq})", out[k], exp[k], rel, lambda x, u=unit: _show(x, u))
            if not c.passed:
                c.message = (f"{d.net.file}: {key} = {_show(out[k], unit)} from your elements ({eq}), expected "
                             f"{_show(exp[k], unit)} ± {rel * 100:g} %: check {_inputs(key)}")
        g.checks[name] = c
    return out


def _hand_hidden(name: str, key: str, what: str, eq: str, d: Drawn, value: float, expected: float,
                 rel: float) -> Check:
    """A hand check of the self-check: the same verdict as the staff's (the figure from the submitted values
    against the same figure from the task's values, within `rel`), with neither figure printed, nor how far apart
    they are (the student's own figure and that distance would give the answer)."""
    ok = within(value, expected, rel)
    c = Check(name, f"{what} ({eq})", HIDDEN, "1, eq. 2's assumption" if key == "tuning" else HIDDEN,
              f"± {rel * 100:g} %", ok)
    if not ok:
        c.message = (f"{d.net.file}: LA + LC with C1 and LB + LC with C2 are not tuned alike (eq. 2 assumes "
                     f"Lt1 C1 = Lt2 C2): check LA, LB, LC, C1, C2" if key == "tuning" else
                     f"{d.net.file}: {key} from your elements ({eq}) is more than {rel * 100:g} % off what the task's "
                     f"values give: check {_inputs(key)}")
    return c


def _inputs(key: str) -> str:
    return {"k": "LA, LB, LC", "fp1": "LA, LC, C1 (and LB for k)", "fp2": "LA, LC, C1 (and LB for k)",
            "Leq_p1": "LA, LB, LC", "Leq_p2": "LA, LB, LC", "zeta": "L1, L2 (L2 / L1 = 0.8)",
            "fs": "LS1, LS2, CS", "Leq_z": "L2, LS1, LS2, LA, L1", "fz": "CS, L2, LS1, LS2, LA, L1"}.get(key, key)


def _show(x, unit: str) -> str:
    if x is None:
        return "-"
    return f"{x:.4g}" if unit == "" else fmt(x, unit)


def _eq6_hand(six: Drawn, h: dict, selfcheck: bool = False) -> Check:
    cs = six.values["CS"]
    ok = bool(h["sixth.eq6"])
    c = Check("hand.eq6", "CS > C1 Leq,p1 / Leq,z (or CS < C1 Leq,p2 / Leq,z) (eq. 6)", fmt(cs, "F"),
              f"> {fmt(h['sixth.cs_min'], 'F')} (or < {fmt(h['sixth.cs_max'], 'F')})", "strict", ok)
    if selfcheck:
        c.expected = HIDDEN
        if not ok:
            c.message = (f"{six.line('CS')}: CS = {fmt(cs, 'F')} violates eq. 6 with your elements: the zero (eq. 3) "
                         "lies above the lower pole (eq. 4): the band is not extended")
        return c
    if not ok:
        c.message = (f"{six.line('CS')}: CS = {fmt(cs, 'F')} violates eq. 6 (CS > C1 Leq,p1 / Leq,z = "
                     f"{fmt(h['sixth.cs_min'], 'F')}): the zero fz = {fmt(h['sixth.fz'], 'Hz')} (eq. 3) lies above "
                     f"the lower pole fp1 = {fmt(h['sixth.fp1'], 'Hz')} (eq. 4): the band is not extended")
    return c


def _ac(g: Graded, lab: passive.Lab, dtt: Drawn, six: Drawn, hand: dict, run_dir: Path) -> None:
    rel = lab.tolerance["ac_rel"]
    sims = {}
    for d in (dtt, six):
        n = d.net.name
        if d.sub is None:
            g.checks[f"{n}.ac"] = Check(f"{n}.ac", f"the grader's .ac benches run on {d.net.file}", "-", "runs", "",
                                        False, f"not run: {d.error}")
            continue
        lc = dtt.values.get("LC", lab.values["LC"])
        subs, benches = (dtt_benches(lab, d) if n == "dtt" else sixth_benches(lab, d, lc))
        s = simulate(lab, n, subs, benches, run_dir / f"{n}_ac")
        sims[n] = s
        g.checks[f"{n}.ac"] = Check(f"{n}.ac", f"the grader's .ac benches run on {d.net.file}",
                                    "ran" if not s.error else "failed", "runs", "", not s.error,
                                    f"{d.net.file}: ngspice .ac did not run on it: {s.error}" if s.error else "")
    meas = measure_all(lab, sims, dtt, six)
    g.data = {"sims": sims, "meas": meas, "hand": hand, "lab": lab, "six": six}
    g.checks.update(compare_ac(meas, hand, six, rel, lab.selfcheck))
    g.printed = [SELF_PRINTED] if lab.selfcheck else printed_lines(g)


def compare_ac(meas: dict, hand: dict, six: Drawn, rel: float, selfcheck: bool = False) -> dict[str, Check]:
    """Every `ac.*` check: each .ac figure (measure_all) against its hand figure within `rel` (|ac/hand - 1| <= rel
    passes), each on its own: one figure past the limit fails its own check and no other; eq. 6 by .ac. In the
    self-check the verdicts are the same, and only how far apart the two figures lie is printed."""
    out = {}
    for key in AC:
        name = f"ac.{key}"
        unit = {"k": "", "eq6": ""}.get(key, "H" if key.startswith(("L", "Leq")) else "Hz")
        h = _hand_for_ac(key, hand, six)
        m = meas.get(key)
        what = f"{key}: hand against ngspice .ac"
        if key == "eq6":
            out[name] = _eq6_ac(meas, six, selfcheck)
            continue
        if h is None or m is None:
            why = meas.get(f"{key}.why") or ("no hand figure (elements missing)" if h is None else "not measured")
            out[name] = Check(name, what, _show(m, unit), _show(h, unit), f"± {rel * 100:g} %", False,
                              f"not compared: {why}", BENCH[key])
            if selfcheck:
                c = out[name]
                c.value, c.expected, c.message = "-", "-", _no_figures(c.message)
            continue
        c = relative_check(name, what, m, h, rel, lambda x, u=unit: _show(x, u), bench=BENCH[key])
        c.beside = meas.get(f"{key}.beside", "")
        net = "dtt.sch" if BENCH[key].startswith("dtt") else "sixth.sch"
        if selfcheck:
            c.value = f".ac {(m / h - 1) * 100:+.2f} % off the hand figure"
            c.expected = "the hand figure from your elements (not printed)"
            c.beside = ""
            if not c.passed:
                c.message = (f"{net}: {key} from .ac ({BENCH[key]}) is {(m / h - 1) * 100:+.2f} % off the hand "
                             f"figure from your elements (limit ± {rel * 100:g} %): the drawn network is not the one "
                             f"the formula describes: check where {_inputs(key)} connect")
        elif not c.passed:
            c.message = (f"{net}: {key} from .ac ({BENCH[key]}) = {_show(m, unit)}, hand {_show(h, unit)}: "
                         f"{(m / h - 1) * 100:+.2f} % (limit ± {rel * 100:g} %): the drawn network is not the one "
                         f"the formula describes: check where {_inputs(key)} connect")
        out[name] = c
    return out


def _hand_for_ac(key: str, hand: dict, six: Drawn) -> float | None:
    """The hand figure an .ac figure is held to. L1, L2: LC (1 + zeta)/zeta and LC (1 + zeta) with the drawn
    LC = L1 // L2 and zeta = L2 / L1, i.e. the drawn values: the .ac shows whether they sit where Fig. 2 puts them."""
    if key in ("L1", "L2"):
        return six.values.get(key)
    net = "dtt" if BENCH[key].startswith("dtt") else "sixth"
    return hand.get(f"{net}.{key}")


def _eq6_ac(meas: dict, six: Drawn, selfcheck: bool = False) -> Check:
    fz, fp1, fp2 = meas.get("fz"), meas.get("fp1"), meas.get("fp2")
    c = Check("ac.eq6", "eq. 6 by .ac: the zero below the lower pole (or above the upper)", _show(fz, "Hz"),
              f"< {_show(fp1, 'Hz')} (or > {_show(fp2, 'Hz')})", "strict", bench=BENCH["eq6"])
    if selfcheck:
        c.value, c.expected = "the zero (.ac, not printed)", "below the lower pole or above the upper (.ac)"
    if fz is None or fp1 is None or fp2 is None:
        c.message = "not compared: the zero or the poles were not measured"
        return c
    c.passed = fz < fp1 or fz > fp2
    if not c.passed and selfcheck:
        c.message = (f"{six.line('CS')}: the zero (.ac, sixth_lb_open) lies between the poles (.ac, dtt_open_tuned): "
                     "CS violates eq. 6")
    elif not c.passed:
        c.message = (f"{six.line('CS')}: the zero fz = {fmt(fz, 'Hz')} (.ac, sixth_lb_open) lies above the lower "
                     f"pole fp1 = {fmt(fp1, 'Hz')} (.ac, dtt_open_tuned): CS violates eq. 6")
    return c


def measure_all(lab: passive.Lab, sims: dict, dtt: Drawn, six: Drawn) -> dict:
    """Every .ac figure (and the full network's value beside it), keyed like the hand figures."""
    out: dict = {}
    w_low = 2 * math.pi * lab.sweep["f_low_hz"]
    s = sims.get("dtt")
    if s is not None and not s.error:
        z11, z21, z22 = (s.lf[k] for k in ("z11", "z21", "z22"))
        lt1, lt2, m = z11.imag / w_low, z22.imag / w_low, z21.imag / w_low
        out |= {"Lt1": lt1, "Lt2": lt2, "LC": m, "LA": lt1 - m, "LB": lt2 - m}
        out["k"] = m / math.sqrt(lt1 * lt2) if lt1 > 0 and lt2 > 0 else None
        f = s.f_hz
        if "open_tuned" in s.hf:
            p = poles(f, s.hf["open_tuned"])
            if len(p) == 2:
                out["fp1"], out["fp2"] = p
                c1 = dtt.values["C1"]
                out["Leq_p1"], out["Leq_p2"] = (1 / ((2 * math.pi * x) ** 2 * c1) for x in p)
                drawn = poles(f, s.hf["open"])
                loaded = local_extrema(f, np.abs(s.hf["z50"]))
                for i, key in enumerate(("fp1", "fp2")):
                    out[f"{key}.beside"] = _beside(p[i], [("dtt.sch as drawn, load open", nearest(p[i], drawn)),
                                                          ("with the 50 ohm load, |Zin| peak", nearest(p[i], loaded))])
            else:
                for key in ("fp1", "fp2", "Leq_p1", "Leq_p2"):
                    out[f"{key}.why"] = f"dtt_open_tuned has {len(p)} poles in the sweep, not 2: " + \
                                        ", ".join(fmt(x, "Hz") for x in p)
        else:
            for key in ("fp1", "fp2", "Leq_p1", "Leq_p2"):
                out[f"{key}.why"] = "dtt.sch lacks an element of LA, LB, LC, C1, C2"
    elif s is not None:
        for key in ("k", "fp1", "fp2", "Leq_p1", "Leq_p2"):
            out[f"{key}.why"] = "the dtt .ac did not run"
    s6 = sims.get("sixth")
    if s6 is not None and not s6.error:
        f = s6.f_hz
        if "LA" in out and "LB" in out:
            out["L1"] = s6.lf["z11"].imag / w_low - out["LA"]
            out["L2"] = s6.lf["z22"].imag / w_low - out["LB"]
        else:
            out["L1.why"] = out["L2.why"] = "LA and LB were not measured on dtt.sch"
        if "branch" in s6.hf:
            z = zeros(f, s6.hf["branch"])
            if len(z) == 1:
                out["fs"] = z[0]
            else:
                out["fs.why"] = f"the branch has {len(z)} zeros in the sweep"
        else:
            out["fs.why"] = branch_chain(six) if isinstance(branch_chain(six), str) else "no branch bench"
        if "lb_open" in s6.hf:
            z = zeros(f, s6.hf["lb_open"])
            if len(z) == 1:
                out["fz"] = z[0]
                out["Leq_z"] = 1 / ((2 * math.pi * z[0]) ** 2 * six.values["CS"]) if "CS" in six.values else None
                full = zeros(f, s6.hf["open"])
                dips = local_extrema(f, np.abs(s6.hf["z50"]), "min")
                out["fz.beside"] = _beside(z[0], [("full network (LB, C2 in place), load open", nearest(z[0], full)),
                                                  ("with the 50 ohm load, |Zin| dip", nearest(z[0], dips))])
            else:
                out["fz.why"] = out["Leq_z.why"] = f"sixth_lb_open has {len(z)} zeros in the sweep: " + \
                    ", ".join(fmt(x, "Hz") for x in z)
        else:
            out["fz.why"] = out["Leq_z.why"] = "sixth.sch has no LB to remove"
        if s is not None and not s.error and "fp1" in out:
            out["fp1.beside"] += "; " + _beside(out["fp1"], [("sixth-order network, load open",
                                                            nearest(out["fp1"], poles(f, s6.hf["open"])))])
            out["fp2.beside"] += "; " + _beside(out["fp2"], [("sixth-order network, load open",
                                                            nearest(out["fp2"], poles(f, s6.hf["open"])))])
    elif s6 is not None:
        for key in ("L1", "L2", "fs", "fz", "Leq_z"):
            out[f"{key}.why"] = "the sixth .ac did not run"
    return out


def _beside(x: float, items: list[tuple[str, float | None]]) -> str:
    return "; ".join(f"{label}: {fmt(v, 'Hz')} ({(v / x - 1) * 100:+.1f} %)" if v else f"{label}: none"
                     for label, v in items)


# ------------------------------------------------------------------------------------------- printed figures
def informative(g: Graded) -> dict:
    """S21 of both networks (1:2 ports), bands, extension, ripple; the zeta sweep. Gates nothing."""
    lab, sims = g.data.get("lab"), g.data.get("sims", {})
    out = {}
    zs, zl = lab.ports["z_source_ohm"], lab.ports["z_load_ohm"]
    for n in ("dtt", "sixth"):
        s = sims.get(n)
        if s is not None and not s.error:
            sd = s21_db(s.f_hz, s.hf["s21"], zs, zl)
            out[n] = band_figures(s.f_hz, sd) | {"s21_db": sd, "f_hz": s.f_hz}
    if "dtt" in out and "sixth" in out:
        out["extension_pct"] = (out["sixth"]["bw"] / out["dtt"]["bw"] - 1) * 100
    s = sims.get("sixth")
    if s is not None and not s.error:
        rows = []
        for i, z in enumerate(lab.sweep["zeta"]):
            key = f"zeta{i}"
            if key not in s.hf:
                continue
            mag = np.abs(s.hf[key])
            pk = local_extrema(s.f_hz, mag)
            vals = [float(np.interp(p, s.f_hz, mag)) for p in pk]
            if vals:
                rows.append({"zeta": z, "peaks": list(zip(pk, vals)),
                             "spread_db": 20 * math.log10(max(vals) / min(vals))})
        if rows:
            out["zeta"] = rows
            out["zeta_best"] = min(rows, key=lambda r: r["spread_db"])["zeta"]
    return out


def printed_lines(g: Graded) -> list[str]:
    lab = g.data["lab"]
    info = informative(g)
    g.data["info"] = info
    lines = [f"ports for S21 (Fig. 6, the 1:2 transformation): port 1 = {lab.ports['z_source_ohm']:g} ohm at in "
             f"(the primary, C1), port 2 = {lab.ports['z_load_ohm']:g} ohm at out"]
    for n, label in (("dtt", "doubly-tuned transformer"), ("sixth", "sixth-order network")):
        if n in info:
            b = info[n]
            lines.append(f"{label}: S21 peak {b['peak_db']:.2f} dB, -3 dB band {fmt(b['lo'], 'Hz')} to "
                         f"{fmt(b['hi'], 'Hz')} ({fmt(b['bw'], 'Hz')}), in-band ripple {b['ripple_db']:.2f} dB")
    if "extension_pct" in info:
        lines.append(f"bandwidth extension of the sixth-order network: {info['extension_pct']:+.1f} % "
                     f"(the paper: about {lab.brief['s21_extension_pct']:g} %; ripple under "
                     f"{lab.brief['ripple_db']:g} dB)")
    for r in info.get("zeta", []):
        pk = ", ".join(f"{fmt(f, 'Hz')}: {v:.1f} ohm" for f, v in r["peaks"])
        lines.append(f"zeta {r['zeta']:.2f}: |Zin| peaks {pk}; spread {r['spread_db']:.2f} dB")
    if "zeta_best" in info:
        lines.append(f"the three |Zin| peaks come closest to equal at zeta = {info['zeta_best']:g} "
                     f"(the paper: zeta = 0.8)")
    return lines


def comparisons(g: Graded) -> list[str]:
    """The 3 % comparisons, each with its bench and the full network's value beside it."""
    out = []
    for key in AC:
        c = g.checks[f"ac.{key}"]
        out.append(f"{c.name:<10} hand {c.expected:>12}  .ac {c.value:>22}  {c.tolerance:<8} "
                   f"{'PASS' if c.passed else 'FAIL'}  bench {c.bench}" + (f"\n{'':12}beside: {c.beside}"
                                                                          if c.beside else ""))
    return out


def report_sections(g: Graded, plot_dir: Path | None) -> str:
    lab = g.data.get("lab")
    parts = ["## Hand against .ac (each on the bench that realises its formula's assumption)", "",
             "| figure | hand | .ac | bench | full network beside |", "|---|---|---|---|---|"]
    for key in AC:
        c = g.checks[f"ac.{key}"]
        parts.append(f"| {key} | {c.expected} | {c.value} | {c.bench} | {c.beside or '-'} |")
    parts += ["", "Benches:", ""] + [f"- `{k}`: {v}" for k, v in BENCHES.items()]
    parts += ["", "## Printed, gating nothing", ""] + [f"- {ln}" for ln in g.printed]
    if plot_dir is not None and lab is not None and not lab.selfcheck:
        made = plots(g, plot_dir)
        parts += [""] + [f"![{p.stem}]({p.name})" for p in made]
    return "\n".join(parts)


def plots(g: Graded, out: Path) -> list[Path]:
    """zin.png (|Zin| of both networks with the hand poles and zeros) and s21.png (S21 of both)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sims, hand, info = g.data["sims"], g.data["hand"], g.data.get("info", {})
    made = []
    out.mkdir(parents=True, exist_ok=True)
    if any(n in sims and not sims[n].error for n in ("dtt", "sixth")):
        fig, ax = plt.subplots(figsize=(8, 4.5))
        for n, label, col in (("dtt", "doubly-tuned transformer", "C0"), ("sixth", "sixth-order network", "C3")):
            s = sims.get(n)
            if s is not None and not s.error:
                ax.plot(s.f_hz / 1e9, np.abs(s.hf["z50"]), col, label=f"{label}, 50 ohm load")
        marks = [("dtt.fp1", "fp1 (eq. 2)", "C0"), ("dtt.fp2", "fp2 (eq. 2)", "C0"), ("sixth.fz", "fz (eq. 3)", "C3"),
                 ("sixth.fs", "fs (LS-CS)", "C2")]
        for key, label, col in marks:
            if key in hand:
                ax.axvline(hand[key] / 1e9, color=col, ls="--", lw=1)
                ax.text(hand[key] / 1e9, ax.get_ylim()[1] * 0.95, label, rotation=90, va="top", ha="right",
                        fontsize=8, color=col)
        ax.set(xlabel="frequency (GHz)", ylabel="|Zin| (ohm)", xlim=(60, 250), title="Zin with the hand singularities")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
        made.append(_save(fig, out / "zin.png"))
    if "dtt" in info or "sixth" in info:
        fig, ax = plt.subplots(figsize=(8, 4.5))
        for n, label, col in (("dtt", "doubly-tuned transformer", "C0"), ("sixth", "sixth-order network", "C3")):
            if n in info:
                b = info[n]
                ax.plot(b["f_hz"] / 1e9, b["s21_db"], col, label=f"{label}: -3 dB {b['lo'] / 1e9:.0f}-"
                                                                 f"{b['hi'] / 1e9:.0f} GHz")
                ax.axvspan(b["lo"] / 1e9, b["hi"] / 1e9, color=col, alpha=0.07)
        ax.axhline(-3, color="k", lw=0.8, ls=":")
        ax.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(60, 250), ylim=(-15, 1),
               title="S21, 100 ohm source (primary), 50 ohm load")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
        made.append(_save(fig, out / "s21.png"))
    return made


def _save(fig, path: Path) -> Path:
    import matplotlib.pyplot as plt
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


# ------------------------------------------------------------------------------------------- the student kit
def kit_copies() -> dict[str, bytes]:
    """The grader files the student kit holds in place of the staff's (lumnet.grade.student_kit): the lab file's
    student copy (passive.student_copy: `selfcheck = true`, no [brief], no element's `how`), checked to load as one."""
    import tempfile
    text = passive.student_copy(passive.LAB_TOML.read_text())
    with tempfile.TemporaryDirectory() as tmp:
        p = Path(tmp) / "lab.toml"
        p.write_text(text)
        if not passive.load(p).selfcheck:
            raise passive.LabError(f"{passive.LAB_TOML}: its student copy does not load as the self-check's")
    return {"lab.toml": text.encode()}


# ------------------------------------------------------------------------------------------- the reference report
REFERENCE_REPORT = LAB_DIR / "reference" / "REPORT.md"


def reference_report(run_dir: Path) -> str:
    """What the grader expects, from the reference: the brief's values, every hand figure (the expected ones), and
    the reference graded (hand against .ac, with benches and the full network beside). No paths, no times."""
    from .grade import module, report
    lab = passive.load()
    g = grade(LAB_DIR / "reference", run_dir, lab)
    exp = passive.expected(lab)
    head = [f"<!-- made by `python -m lumnet lab-report {lab.name}` from labs/{lab.folder}/reference and "
            f"labs/{lab.folder}/grader/lab.toml; do not edit -->", "",
            f"# {lab.title}: the figures the grader expects", "",
            "Element values (the brief, `grader/lab.toml`): " + ", ".join(
                f"{k} {fmt(v, 'H' if k.startswith('L') else 'F')}" for k, v in lab.values.items() if k != "zeta")
            + f", zeta = L2/L1 = {lab.values['zeta']:g}; L1 = {fmt(exp['L1'], 'H')}, L2 = {fmt(exp['L2'], 'H')}.", "",
            "Tolerances: " + ", ".join(f"{k} {v * 100:g} %" for k, v in lab.tolerance.items()) + ".", "",
            "## Hand analysis of the brief's values (what each `hand.*` check holds a submission to)", "",
            "| figure | value | formula |", "|---|---|---|"]
    for key, unit, what, net, eq in HAND:
        k = f"{net}.{key}"
        val = ("holds" if exp[k] else "violated") if key == "eq6" else _show(exp[k], unit)
        head.append(f"| {key} | {val} | {what} ({eq}) |")
    head += [f"| cs bounds | CS > {fmt(exp['sixth.cs_min'], 'F')} or CS < {fmt(exp['sixth.cs_max'], 'F')} | eq. 6 |",
             "", f"The brief: \"{lab.brief['wording']}\".", ""]
    body = report(g, module(lab.name), None).splitlines()
    return "\n".join(head + ["## The reference, graded", ""] + body[2:]) + "\n"


def write_reference_report(path: Path = REFERENCE_REPORT) -> Path:
    from . import BUILD
    Path(path).write_text(reference_report(BUILD / "lab-report" / "passive"))
    return Path(path)
