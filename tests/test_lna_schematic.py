"""The three-stage LNA as drawn (circuits/lna: lna.sch on the cells cascode, cascode_mn2, net6 and circuits/bias/bias,
the bench tb_lna.sch), held against itself and against its own rules; no size is written here (an optimiser
re-sizes lines and caps: every size is read from the netlists).

- LVS netlist: every size in xschem's LVS netlist of lna.sch is a number (no {expression}, no @attribute: KLayout
  compares device parameters), the via stacks are gone (lvs_ignore=short), and that netlist is the simulation
  netlist of the same schematic in LVS form (stacks shorted, a line cpw_w<N> l=L as res_topmetal2 l=L w=<N>u
  between its two ends): both flattened and coloured by Weisfeiler-Lehman refinement (a device by its kind, its
  sizes and the colours of the nets on its terminals; a net by the devices and terminals on it; the LNA's pins by
  name), the colour multisets equal. Planted in the simulation netlist, these must show: a line 0.1 um long, a line
  to the wrong node, a via stack left out (its two nets left apart), MN4 and MN5 exchanged. A stack shorted
  instead of left out is what LVS does anyway: the device count catches that one;
- device count: each cell's devices kind by kind, each cell's instances, and the flattened LNA, as a table here
  (6 HBTs in the cascodes + 3 in the bias cells = 9 npn13G2);
- the three networks share net6.sym and one topology, each with its own sizes;
- cascode.sch and cascode_mn2.sch are one cell but for MN2: Q1's collector -> VQ1C -> Tm -> VQ2E -> Q2's emitter
  in cascode_mn2; with that chain taken out (its nets one net) the cells are the same circuit with the same pins and
  the same sizes, but for the sizes circuits/lna/centre.toml lets the optimiser move in each cell on its own;
- each cell's .subckt pins in the order of its symbol (sim_pinnumber), in both netlists;
- the bench: GSG pads, 50 ohm ports, the 2.0 V supply, x1 in out vcc 0 lna;
- the bias: BIASk on CASk's es and vcas (nets es1..3, vcas1..3); vb1 the far end of Tsh, vb2 and vb3 the vbn pins
  of MN3 and MN4, MN5's vbn on vbo.
Every gate has its just-inside (as drawn) and just-past (one planted difference) case.
"""
from __future__ import annotations

import hashlib
import re
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass

import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, kit, xschem

CIRCUITS = ROOT / "circuits"
LNA = CIRCUITS / "lna"
OUT = BUILD / "test_lna_schematic"
PORTS = ("in", "out", "vcc", "gnd")
NETWORKS = ("net6", "net6_mn4", "net6_mn5")     # MN3 (the symbol's own schematic), MN4, MN5
MN2_CHAIN = ("XVQ1C", "XTm", "XVQ2E")            # Q1's collector -> stack -> line Tm -> stack -> Q2's emitter
SYMBOLS = {"lna": "lna/lna.sym", "cascode": "lna/cascode.sym", "cascode_mn2": "lna/cascode.sym",
           "net6": "lna/net6.sym", "net6_mn4": "lna/net6.sym", "net6_mn5": "lna/net6.sym", "bias": "bias/bias.sym",
           "bias_gain": "bias/bias.sym"}

# What each cell holds, kind by kind ("via": a via stack of any kind), and how often the LNA places it.
#   cell          placed   npn13G2  rppd  cap_cmim  cpw_w6  cpw_w10  via
CELLS = {
    "lna":         (1, dict(cap_cmim=3, cpw_w6=2, via=4)),                    # Cin, Cvcc, Cvbo; Tsh, Tser
    "cascode_mn2": (1, dict(npn13G2=2, cpw_w6=1, cpw_w10=1, via=6)),         # Q1, Q2; Tm; Te; 4 + VQ1C, VQ2E
    "cascode":     (2, dict(npn13G2=2, cpw_w10=1, via=4)),                    # Q1, Q2; Te; VQ1B, VQ1E, VQ2C, VQ2B
    "net6":        (1, dict(cap_cmim=1, cpw_w6=6, via=2)),                    # Cs; Tla Tl1 Ts1 Ts2 Tl2 Tlb
    "net6_mn4":    (1, dict(cap_cmim=1, cpw_w6=6, via=2)),
    "net6_mn5":    (1, dict(cap_cmim=1, cpw_w6=6, via=2)),
    "bias":        (1, dict(npn13G2=1, rppd=7, cap_cmim=3, via=5)),    # Qr; Rref Rbr Rer Rb Rt Rbo Re1; Cvb Ccas Ce
    "bias_gain":   (2, dict(npn13G2=1, rppd=7, cap_cmim=3, via=5)),    # the same cell sized for 7.8 mA (stages 2, 3)
}
# the flattened LNA
FLAT = dict(npn13G2=9, rppd=21, cap_cmim=15, cpw_w6=21, cpw_w10=3, via=39)


# ============================================================================================== netlist reading
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def number(s: str) -> float | None:
    """A SPICE number (2.15e-6, 30u, 70.0n), or None for anything else (an expression, a name)."""
    m = _NUM.match(s)
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0) if m else None


@dataclass
class Element:
    name: str
    model: str
    nodes: list[str]
    params: dict[str, str]


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def _element(line: str) -> Element:
    """One instance line, simulation form (X name nodes model k=v) or LVS form (Q, R, C as xschem writes them)."""
    t = line.split()
    kv = [x for x in t if "=" in x and not x.startswith("$")]
    params = {k.lower(): v for k, v in (x.split("=", 1) for x in kv)}
    head = [x for x in t if "=" not in x and not x.startswith("$")]
    kind = t[0][0].upper()
    if kind == "Q":
        return Element(t[0], t[5], t[1:5], params)
    if kind == "R" and any(x.startswith("$[") for x in t):            # rppd: R a b value $SUB=s $[model] k=v
        model = next(x for x in t if x.startswith("$["))[2:-1]
        sub = next(x for x in t if x.upper().startswith("$SUB="))[5:]
        return Element(t[0], model, [t[1], t[2], sub], params)
    if kind in "RC":                                                  # R a b res_topmetal2 ..., C a b cap_cmim ...
        return Element(t[0], t[3], t[1:3], params)
    return Element(t[0], head[-1], head[1:-1], params)                 # X name nodes... model k=v


def parse(text: str) -> dict[str, tuple[list[str], list[Element]]]:
    """Every .subckt of a netlist: name -> (pins, instances)."""
    subs: dict[str, tuple[list[str], list[Element]]] = {}
    cur = None
    for s in _lines(text):
        low = s.lower()
        if low.startswith(".subckt"):
            t = s.split()
            cur = subs.setdefault(t[1], ([p for p in t[2:] if "=" not in p], []))
        elif low.startswith(".ends"):
            cur = None
        elif s.startswith("."):
            continue
        elif cur is not None:
            cur[1].append(_element(s))
    return subs


def flatten(subs, top: str = "lna") -> list[Element]:
    """The leaf devices of `top`, nets named by hierarchical path (the top's pins keep their names)."""
    out: list[Element] = []

    def walk(name: str, nodes: list[str], path: str) -> None:
        pins, elems = subs[name]
        where = dict(zip(pins, nodes))
        for e in elems:
            mapped = [where.get(n, f"{path}{n}") for n in e.nodes]
            if e.model in subs:
                walk(e.model, mapped, f"{path}{e.name.lower()}/")
            else:
                out.append(Element(f"{path}{e.name}", e.model, mapped, e.params))
    walk(top, subs[top][0], "")
    return out


def kind(model: str) -> str:
    return "via" if model.lower().startswith("via_") else model


# ============================================================================================== device forms
def _sizes(e: Element, drop: tuple[str, ...] = ()) -> tuple:
    vals = []
    for k, v in sorted(e.params.items()):
        if k in drop:
            continue
        x = number(v)
        assert x is not None, f"{e.name}: {k}={v} is not a number"
        vals.append((k, float(f"{x:.6g}")))
    return tuple(vals)


def _roles(model: str, n: int) -> tuple[str, ...]:
    """Terminal roles: a line's two ends and a resistor's two ends are interchangeable; other terminals are not."""
    if model.startswith("cpw_"):
        return ("end", "end", "g")
    if model == "rppd":
        return ("end", "end", "sub")
    if model == "res_topmetal2":
        return ("end", "end")
    return tuple(f"t{i}" for i in range(n))


def sim_device(e: Element, drop: tuple[str, ...] = ()) -> tuple[tuple, tuple]:
    """(signature, terminals) of a leaf of a simulation netlist (without the sizes named in `drop`)."""
    sig = (e.model.lower(), _sizes(e, drop))
    return sig, tuple(zip(_roles(e.model, len(e.nodes)), e.nodes))


def lvs_device(e: Element) -> tuple[tuple, tuple]:
    """(signature, terminals) of a leaf of xschem's LVS netlist: the HBT by Nx (le, we are the symbol's, m must be
    1), a poly resistor by w, l, b, m (its value field is not compared), a line by l and w."""
    model = e.model.lower()
    if model == "npn13g2":
        assert number(e.params["m"]) == 1, f"{e.name}: m={e.params['m']}"
        sig = (model, _sizes(e, drop=("le", "we", "m")))
    else:
        sig = (model, _sizes(e))
    return sig, tuple(zip(_roles(model, len(e.nodes)), e.nodes))


def sim_as_lvs(devs: list[Element]) -> list[tuple[tuple, tuple]]:
    """A flattened simulation netlist as the LVS netlist should read: via stacks shorted (their two nets one, a pin's
    name kept), a line cpw_w<N> l=L as res_topmetal2 l=L w=<N>u between its two ends."""
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent.get(n, n) != n:
            n = parent[n]
        return n
    for e in devs:
        if kind(e.model) == "via":
            a, b = find(e.nodes[0]), find(e.nodes[1])
            if a != b:
                keep, drop = (a, b) if a in PORTS or b not in PORTS else (b, a)
                parent[drop] = keep
    out = []
    for e in devs:
        if kind(e.model) == "via":
            continue
        nodes = [find(n) for n in e.nodes]
        if e.model.startswith("cpw_w"):
            w = e.model[len("cpw_w"):]
            e = Element(e.name, "res_topmetal2", nodes[:2], {"l": e.params["l"], "w": f"{w}u"})
        else:
            e = Element(e.name, e.model, nodes, dict(e.params))
        if e.model.lower() == "npn13g2":
            e.params = {"nx": e.params["nx"], "m": "1", "le": "900e-9", "we": "70.0n"}
        out.append(lvs_device(e))
    return out


# ============================================================================================== comparison
def _h(x) -> str:
    return hashlib.sha1(repr(x).encode()).hexdigest()[:20]


def colouring(devs: list[tuple[tuple, tuple]], pins=PORTS, rounds: int = 100) -> tuple[Counter, Counter]:
    """Weisfeiler-Lehman colour refinement of the device-net graph; the pins keep their names. Two netlists that
    are the same circuit up to net (and instance) names get equal colour multisets."""
    inc: dict[str, list] = defaultdict(list)
    for i, (_, terms) in enumerate(devs):
        for role, n in terms:
            inc[n].append((i, role))
    ncol = {n: ("pin", n) if n in pins else ("net",) for n in inc}
    dcol = [_h(sig) for sig, _ in devs]
    for _ in range(rounds):
        dcol = [_h((dcol[i], tuple(sorted((r, ncol[n]) for r, n in terms)))) for i, (_, terms) in enumerate(devs)]
        ncol = {n: _h((ncol[n], tuple(sorted((dcol[i], r) for i, r in inc[n])))) for n in inc}
    return Counter(dcol), Counter(ncol.values())


def same_circuit(a: list[tuple[tuple, tuple]], b: list[tuple[tuple, tuple]], pins=PORTS) -> bool:
    return len(a) == len(b) and colouring(a, pins) == colouring(b, pins)


def lvs_matches_sim(lvs_text: str, sim_text: str) -> bool:
    """xschem's LVS netlist against the simulation netlist in LVS form, both flattened."""
    return same_circuit([lvs_device(e) for e in flatten(parse(lvs_text))], sim_as_lvs(flatten(parse(sim_text))))


def unevaluated(text: str) -> list[str]:
    """Instance parameters of a netlist that are not plain numbers ({expressions}, @attributes, names)."""
    bad = []
    for s in _lines(text):
        if s.startswith("."):
            continue
        for tok in s.split()[1:]:
            if tok.startswith("$"):                       # $SUB=<net>, $[model]: the kit reader's fields
                continue
            if any(c in tok for c in "{}@'"):
                bad.append(f"{s.split()[0]}: {tok}")
            elif "=" in tok and number(tok.split("=", 1)[1]) is None:
                bad.append(f"{s.split()[0]}: {tok}")
    return bad


# ============================================================================================== planting
def _sub_span(text: str, sub: str) -> re.Match:
    m = re.search(rf"^\.subckt {sub} .*?^\.ends", text, re.M | re.S)
    assert m, f"no .subckt {sub}"
    return m


def _edit(text: str, sub: str, inst: str, fn) -> str:
    """The instance line `inst` of .subckt `sub` replaced by fn(its tokens) (a list of tokens, or None: removed)."""
    m = _sub_span(text, sub)
    body = m.group(0).splitlines()
    hits = [i for i, ln in enumerate(body) if ln.split() and ln.split()[0] == inst]
    assert len(hits) == 1, (sub, inst)
    new = fn(body[hits[0]].split())
    if new is None:
        del body[hits[0]]
    else:
        body[hits[0]] = " ".join(new)
    return text[:m.start()] + "\n".join(body) + text[m.end():]


def _longer(tokens: list[str], by_um: float = 0.1) -> list[str]:
    out = []
    for t in tokens:
        if t.lower().startswith("l="):
            t = f"l={number(t[2:]) * 1e6 + by_um:.4f}u"
        out.append(t)
    return out


def _short_via(text: str, sub: str, via: str) -> str:
    """The via stack `via` of .subckt `sub` shorted: its line gone, its device-side net renamed to its line side."""
    m = _sub_span(text, sub)
    body = m.group(0)
    line = re.search(rf"^{via} (\S+) (\S+) via_.*$", body, re.M)
    a, b = line.group(1), line.group(2)
    body = body.replace(line.group(0) + "\n", "")
    body = "\n".join(" ".join(a if tok == b else tok for tok in ln.split(" ")) for ln in body.splitlines())
    return text[:m.start()] + body + text[m.end():]


def _set_node(tokens: list[str], i: int, net: str) -> list[str]:
    return tokens[:i] + [net] + tokens[i + 1:]


def _swap_model(text: str, a: str, b: str) -> str:
    """The subcircuits of the top-level instances a and b exchanged (each keeps its nets)."""
    top = _sub_span(text, "lna").group(0)
    model = {i: next(ln.split()[-1] for ln in top.splitlines() if ln.split() and ln.split()[0] == i) for i in (a, b)}
    text = _edit(text, "lna", a, lambda t: t[:-1] + [model[b]])
    return _edit(text, "lna", b, lambda t: t[:-1] + [model[a]])


# ============================================================================================== fixtures
@pytest.fixture(scope="module")
def nets():
    nokit(kit.XSCHEMRC, tools=("xschem",))
    sim = xschem.netlist(LNA / "lna.sch", OUT / "sim").read_text()
    lvs = xschem.lvs_netlist(LNA / "lna.sch", OUT / "lvs").read_text()
    tb = xschem.netlist(LNA / "tb_lna.sch", OUT / "tb", block=False).read_text()
    return {"sim": sim, "lvs": lvs, "tb": tb}


# ============================================================================================== LVS netlist
def test_lvs_netlist_sizes_are_numbers(nets):
    assert unevaluated(nets["lvs"]) == []
    assert unevaluated(nets["sim"]) == []


@pytest.mark.parametrize("line, bad", [
    ("RTla c n1 res_topmetal2 l={tla} w=6u", True),          # a subcircuit parameter left for the reader
    ("RTla c n1 res_topmetal2 l=@tla w=6u", True),           # an xschem attribute never substituted
    ("CCs sa sb cap_cmim w=cs l=5.4e-6 m=1", True),          # a bare name
    ("RTla c n1 res_topmetal2 l=106.8u w=6u", False),
    ("RRb r vb 2008 $SUB=gnd $[rppd] w=1e-6 l=7.5e-6 b=0 m=1", False),
])
def test_unevaluated_check_edges(line, bad):
    assert bool(unevaluated(f".subckt x a b\n{line}\n.ends\n")) is bad


def test_lvs_netlist_is_the_simulation_netlist_in_lvs_form(nets):
    lvs = nets["lvs"]
    assert [s for s in _lines(lvs) if "via_" in s or s.upper().startswith("XV")] == [], "a via stack in the LVS netlist"
    subs = parse(lvs)
    drawn = [lvs_device(e) for e in flatten(subs)]
    assert Counter(sig[0] for sig, _ in drawn) == Counter({
        "res_topmetal2": FLAT["cpw_w6"] + FLAT["cpw_w10"], "rppd": FLAT["rppd"], "cap_cmim": FLAT["cap_cmim"],
        "npn13g2": FLAT["npn13G2"]})
    assert lvs_matches_sim(lvs, nets["sim"])
    # the stacks' device side took no name of its own: Q1's base is the line's net (circuits/viastack/README.md)
    cas = {e.name: e for e in subs["cascode"][1]}
    assert cas["QQ1"].nodes == ["m", "b", "e", "gnd"] and cas["QQ2"].nodes == ["c", "vcas", "m", "gnd"]
    mn2 = {e.name: e for e in subs["cascode_mn2"][1]}
    assert mn2["QQ1"].nodes == ["m1", "b", "e", "gnd"] and mn2["QQ2"].nodes == ["c", "vcas", "m", "gnd"]
    assert sorted(mn2["RTm"].nodes) == ["m", "m1"]


PLANTED = {
    "line 0.1 um long": lambda t: _edit(t, "net6_mn4", "XTla", _longer),
    "L1 to the wrong node": lambda t: _edit(t, "net6_mn4", "XTl1", lambda k: _set_node(k, 2, "vbn")),
    "a via stack left out": lambda t: _edit(t, "cascode", "XVQ1E", lambda k: None),
    "MN4 and MN5 exchanged": lambda t: _swap_model(t, "XMN4", "XMN5"),
}


@pytest.mark.parametrize("fault", [None, *PLANTED])
def test_lvs_comparison_sees_a_planted_difference(nets, fault):
    """As drawn the comparison passes (just inside); each planted difference makes it fail (just past)."""
    text = PLANTED[fault](nets["sim"]) if fault else nets["sim"]
    assert (text != nets["sim"]) is bool(fault)
    assert lvs_matches_sim(nets["lvs"], text) is (fault is None)


# ============================================================================================== device count
def count_errors(sim_text: str) -> list[str]:
    """Each cell's devices and placements, and the flattened LNA, against the tables CELLS and FLAT."""
    subs = parse(sim_text)
    errs = []
    placed = Counter(e.model for e in subs["lna"][1] if e.model in subs)
    for cell, (n, want) in CELLS.items():
        got = Counter(kind(e.model) for e in subs[cell][1] if e.model not in subs)
        if got != Counter(want):
            errs.append(f"{cell}: {dict(got)}, the table says {want}")
        if cell != "lna" and placed[cell] != n:
            errs.append(f"lna places {cell} {placed[cell]} times, the table says {n}")
    flat = Counter(kind(e.model) for e in flatten(subs))
    if flat != Counter(FLAT):
        errs.append(f"flattened: {dict(flat)}, the table says {FLAT}")
    return errs


def test_count_tables_agree():
    total = Counter()
    for n, want in CELLS.values():
        for k, v in want.items():
            total[k] += n * v
    assert total == Counter(FLAT)
    # HBTs: two per cascode (three stages), one per bias cell
    assert FLAT["npn13G2"] == 3 * 2 + 3 * 1 == 9


@pytest.mark.parametrize("fault", [None, "a via stack shorted", "an HBT left out", "a line more"])
def test_device_count(nets, fault):
    text = nets["sim"]
    if fault == "a via stack shorted":
        text = _short_via(text, "cascode", "XVQ1E")
    elif fault == "an HBT left out":
        text = _edit(text, "bias", "XQr", lambda k: None)
    elif fault == "a line more":
        text = _edit(text, "lna", "XTser", lambda k: k + ["\n" + " ".join(["XTx"] + k[1:])])    # its twin beside it
    assert (count_errors(text) == []) is (fault is None), count_errors(text)


# ============================================================================================== cells
def test_three_networks_one_topology_own_sizes(nets):
    subs = parse(nets["sim"])
    unsized = {}
    for name in NETWORKS:
        pins, elems = subs[name]
        assert pins == ["c", "b", "vcc", "vbn", "gnd"], name
        devs = [((e.model, ()), tuple(zip(_roles(e.model, len(e.nodes)), e.nodes))) for e in elems]
        unsized[name] = (colouring(devs, pins), sorted(e.name for e in elems))
    assert unsized["net6"] == unsized["net6_mn4"] == unsized["net6_mn5"]
    sizes = {name: sorted(sim_device(e)[0] for e in subs[name][1]) for name in NETWORKS}
    assert len({repr(v) for v in sizes.values()}) == 3
    inst = {e.name: e.model for e in subs["lna"][1]}
    assert (inst["XMN3"], inst["XMN4"], inst["XMN5"]) == NETWORKS


def _free_sizes(cell: str) -> dict[str, tuple[str, ...]]:
    """The sizes circuits/lna/centre.toml lets the optimiser move in `cell` (instance -> parameters)."""
    d = tomllib.loads((LNA / "centre.toml").read_text())
    out = {}
    for p in d.get("param", []):
        c, inst = p["inst"].split("/")
        if c == cell:
            out["X" + inst] = ("l",) if p["kind"] == "line" else ("w", "l")
    return out


# the sizes stage 1's cascode holds of its own: Q1 at the noise current (Nx=5) where the gain stages run Nx=4 near
# peak fT, and Q1's emitter stack as the layout draws it for that Nx
STAGE1_OWN = {"XQ1": ("nx",), "XVQ1E": ("via1", "via2", "via3", "via4", "topvia1", "topvia2", "w_um", "l_um")}


def mn2_errors(sim_text: str) -> list[str]:
    """cascode_mn2 against cascode: the MN2 chain in place, and the rest the same cell."""
    subs = parse(sim_text)
    (pa, ea), (pb, eb) = subs["cascode"], subs["cascode_mn2"]
    errs = [] if pa == pb else [f"pins: cascode {pa}, cascode_mn2 {pb}"]
    by = {e.name: e for e in eb}
    if any(n not in by for n in MN2_CHAIN + ("XQ1", "XQ2")):
        return errs + [f"cascode_mn2 lacks one of {MN2_CHAIN} or Q1, Q2"]
    c1, e2 = by["XQ1"].nodes[0], by["XQ2"].nodes[2]
    hops, net = [], c1
    for name in MN2_CHAIN:
        ends = by[name].nodes[:2]
        if net not in ends:
            return errs + [f"the MN2 chain breaks at {name}: {ends} does not reach {net}"]
        net = ends[1 - ends.index(net)]
        hops.append(net)
    if net != e2:
        errs.append(f"the MN2 chain ends on {net}, not on Q2's emitter {e2}")
    chain = {c1, *hops}
    on_chain = [e.name for e in eb if e.name not in MN2_CHAIN + ("XQ1", "XQ2") and set(e.nodes) & chain]
    if on_chain:
        errs.append(f"{on_chain} touch the MN2 chain")
    rest = [Element(e.name, e.model, ["m" if n in chain else n for n in e.nodes], e.params)
            for e in eb if e.name not in MN2_CHAIN]
    free = {**_free_sizes("cascode"), **_free_sizes("cascode_mn2"), **STAGE1_OWN}
    a = [sim_device(e, free.get(e.name, ())) for e in ea]
    b = [sim_device(e, free.get(e.name, ())) for e in rest]
    if sorted(e.name for e in ea) != sorted(e.name for e in rest) or not same_circuit(a, b, pa):
        errs.append("cascode_mn2 without its MN2 chain is not cascode (devices, sizes or wiring differ)")
    return errs


@pytest.mark.parametrize("fault", [None, "Q2 Nx + 1", "Q1's base stack halved", "Q2's emitter stack left out",
                                   "Tm from Q1's base", "a pin more"])
def test_cascode_mn2_is_cascode_but_for_mn2(nets, fault):
    text = nets["sim"]
    if fault == "Q2 Nx + 1":
        text = _edit(text, "cascode_mn2", "XQ2",
                     lambda k: [f"Nx={int(x[3:]) + 1}" if x.startswith("Nx=") else x for x in k])
    elif fault == "Q1's base stack halved":
        text = _edit(text, "cascode_mn2", "XVQ1B",
                     lambda k: [f"via1={int(x[5:]) // 2}" if x.startswith("via1=") else x for x in k])
    elif fault == "Q2's emitter stack left out":
        text = _edit(text, "cascode_mn2", "XVQ2E", lambda k: None)
    elif fault == "Tm from Q1's base":
        q1 = next(ln.split() for ln in _sub_span(text, "cascode_mn2").group(0).splitlines()
                  if ln.startswith("XQ1 "))
        text = _edit(text, "cascode_mn2", "XVQ1C", lambda k: _set_node(k, 2, q1[2]))
    elif fault == "a pin more":
        text = text.replace(".subckt cascode_mn2 b c vcas es gnd", ".subckt cascode_mn2 b c vcas es gnd x")
    assert (mn2_errors(text) == []) is (fault is None), mn2_errors(text)


# ============================================================================================== pins
def symbol_pins(sym_text: str) -> list[str]:
    pins = re.findall(r"^B 5 .*\{name=(\S+) .*sim_pinnumber=(\d+)", sym_text, re.M)
    return [n for n, _ in sorted(pins, key=lambda p: int(p[1]))]


def pin_errors(netlist: str, symbols: dict[str, str]) -> list[str]:
    """Each .subckt's pins against its symbol's order (cell -> symbol text)."""
    subs = parse(netlist)
    return [f"{cell}: .subckt pins {subs[cell][0]}, symbol {symbol_pins(s)}" for cell, s in symbols.items()
            if cell not in subs or subs[cell][0] != symbol_pins(s)]


@pytest.fixture(scope="module")
def symbols():
    return {cell: (CIRCUITS / sym).read_text() for cell, sym in SYMBOLS.items()}


def test_pins_in_the_symbols_order(nets, symbols):
    assert symbol_pins(symbols["lna"]) == list(PORTS)
    assert symbol_pins(symbols["bias"]) == ["vcc", "vb", "vcas", "es", "gnd"]
    assert symbol_pins(symbols["cascode"]) == ["b", "c", "vcas", "es", "gnd"]
    for key in ("sim", "lvs"):
        assert pin_errors(nets[key], symbols) == [], key
        assert re.search(r"^\.subckt lna in out vcc gnd\s*$", nets[key], re.M), key


def test_pin_order_gate_sees_two_pins_exchanged(nets, symbols):
    sym = symbols["bias"]
    swapped = sym.replace("{name=vcas dir=inout sim_pinnumber=3}", "{name=vcas dir=inout sim_pinnumber=4}") \
                 .replace("{name=es dir=inout sim_pinnumber=4}", "{name=es dir=inout sim_pinnumber=3}")
    assert swapped != sym
    assert pin_errors(nets["sim"], {"bias": sym}) == []
    assert pin_errors(nets["sim"], {"bias": swapped}) != []


# ============================================================================================== bench
def test_bench_pads_ports_supply(nets):
    tb = nets["tb"]
    lines = [ln.strip() for ln in tb.splitlines()]
    assert "x1 in out vcc 0 lna" in lines
    assert "XP1 p1 in 0 gsg_pad x=15u" in lines and "XP2 p2 out 0 gsg_pad x=15u" in lines
    assert "V1 p1 0 dc 0 ac 1 sin(0 {vin_amp} 140e9) portnum 1 z0 50" in lines
    assert "V2 p2 0 dc 0 ac 0 portnum 2 z0 50" in lines
    assert "VCC vcc 0 2.0" in lines and ".param vin_amp=0.01" in lines
    assert re.search(r"^\.include \S+/circuits/pad/pad\.lib$", tb, re.M)


# ============================================================================================== bias wiring
def bias_wiring_errors(sim_text: str) -> list[str]:
    """BIASk on CASk's es and vcas, vb1 at Tsh's far end, vb2/vb3 on the vbn pins of MN3/MN4, MN5's vbn on vbo."""
    subs = parse(sim_text)
    inst = {e.name.upper(): e for e in subs["lna"][1]}
    errs = []

    def pins(name: str) -> dict[str, str]:
        e = inst[name]
        return dict(zip(subs[e.model][0], e.nodes)) if e.model in subs else {}
    for k in (1, 2, 3):
        b, c = pins(f"XBIAS{k}"), pins(f"XCAS{k}")
        want = {"vcc": "vcc", "vb": f"vb{k}", "vcas": f"vcas{k}", "es": f"es{k}", "gnd": "gnd"}
        cell = "bias" if k == 1 else "bias_gain"       # stage 1 at the noise current, stages 2 and 3 at the gain one
        if inst[f"XBIAS{k}"].model != cell or b != want:
            errs.append(f"XBIAS{k}: {inst[f'XBIAS{k}'].model} {b}, wants {cell} {want}")
        if (c.get("vcas"), c.get("es")) != (f"vcas{k}", f"es{k}"):
            errs.append(f"XCAS{k}: vcas {c.get('vcas')}, es {c.get('es')}; wants vcas{k}, es{k}")
    if (inst["XCAS1"].model, inst["XCAS2"].model, inst["XCAS3"].model) != ("cascode_mn2", "cascode", "cascode"):
        errs.append("stage 1 is cascode_mn2, stages 2 and 3 are cascode")
    tsh, tser = inst["XTSH"].nodes[:2], inst["XTSER"].nodes[:2]
    far = [n for n in tsh if n not in tser]
    if far != ["vb1"]:
        errs.append(f"Tsh's far end is {far}, not vb1")
    for mn, net in (("XMN3", "vb2"), ("XMN4", "vb3"), ("XMN5", "vbo")):
        if pins(mn).get("vbn") != net:
            errs.append(f"{mn}'s vbn is on {pins(mn).get('vbn')}, not {net}")
    # each bias net has its two ends and no more (vbo: MN5's vbn and Cvbo's stack)
    uses = Counter(n for e in subs["lna"][1] for n in e.nodes)
    for net in [f"{p}{k}" for p in ("vb", "vcas", "es") for k in (1, 2, 3)] + ["vbo"]:
        if uses[net] != 2:
            errs.append(f"{net} is on {uses[net]} terminals, not 2")
    return errs


BIAS_FAULTS = {
    "vb2 and vb3 exchanged": lambda t: _edit(_edit(t, "lna", "XBIAS2", lambda k: _set_node(k, 2, "vb3")),
                                             "lna", "XBIAS3", lambda k: _set_node(k, 2, "vb2")),
    "BIAS1's es on stage 2": lambda t: _edit(t, "lna", "XBIAS1", lambda k: _set_node(k, 4, "es2")),
    "CAS3's vcas from BIAS2": lambda t: _edit(t, "lna", "XCAS3", lambda k: _set_node(k, 3, "vcas2")),
    "Tsh's far end on vb2": lambda t: _edit(t, "lna", "XTsh", lambda k: _set_node(k, 2, "vb2")),
    "MN4's vbn on vbo": lambda t: _edit(t, "lna", "XMN4", lambda k: _set_node(k, 4, "vbo")),
}


@pytest.mark.parametrize("fault", [None, *BIAS_FAULTS])
def test_bias_cells_wired(nets, fault):
    text = BIAS_FAULTS[fault](nets["sim"]) if fault else nets["sim"]
    assert (bias_wiring_errors(text) == []) is (fault is None), bias_wiring_errors(text)
