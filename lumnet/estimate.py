"""The layout estimate: the interconnect capacitance of a block's signed-off layout, per schematic net, that the
schematic view carries in its bench (never in the block).

At 140 GHz a few fF on a node of the output network detune the stage by 5-10 GHz, so a schematic without its
layout's C is not a design anybody signs: mm-wave schematics are simulated with the parasitics of their layout.
The estimate is taken from the extraction of the signed-off layout (kpex 2.5D, lumnet/pex.py), mapped onto the
schematic's nets, and committed beside the schematic (circuits/<block>/layout_estimate.toml). Every sign-off
extracts the layout again and holds the committed estimate against it (`compare`): a layout or a sizing that moved
the parasitics fails CI until `python -m lumnet estimate <block>` writes the estimate anew.

Mapping (extracted net -> schematic net): pins keep their names; a line end `<line>_a` / `<line>_b` is the line's
first / second net in the layout sidecar; a terminal of a kit device that matches one schematic device (model,
sizes, nets already named) takes that device's net. A net still unnamed after that: a capacitor from a named net
to it goes to ground from the named side, one between two unnamed nets is left out. The estimate is a set of capacitors to ground or
between two named nets, in fF.
"""
from __future__ import annotations

import re
import tomllib
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

from . import ROOT, viastack
from .spice import spice_value

TOL_REL = 0.15        # the committed estimate may differ from a fresh extraction by this much per net ...
TOL_ABS_FF = 0.5      # ... or by this many fF, whichever is larger


class EstimateError(ValueError):
    """An estimate file that does not read, or one that no longer matches the layout."""


def path(block: str) -> Path:
    return ROOT / "circuits" / block / "layout_estimate.toml"


Draw = tuple[tuple[str, str, float], ...]     # ((device, parameter, value), ...): sizes a layout is drawn at


def drawn_path(block: str, draw: Draw) -> Path:
    """The estimate of the block's layout drawn with some devices at other sizes (`python -m lumnet estimate
    <block> --draw Q1:nx=4,Q2:nx=5`): circuits/<block>/drawn/Q1_nx4_Q2_nx5.toml (devices in name order)."""
    return ROOT / "circuits" / block / "drawn" / ("_".join(f"{d}_{p.lower()}{v:g}" for d, p, v in sorted(draw)) + ".toml")


_DRAW = re.compile(r"^(\w+):(\w+)=([0-9.]+)$")


def parse_draw(arg: str) -> Draw:
    """`Q1:nx=4,Q2:nx=5` (any case) -> (("Q1", "nx", 4.0), ("Q2", "nx", 5.0)); anything else, or one device
    twice, is refused with the form it needs."""
    out = []
    for part in arg.split(","):
        m = _DRAW.match(part.strip())
        if not m:
            raise EstimateError(f"--draw {arg!r}: needs <device>:<param>=<number>[,...], e.g. Q1:Nx=4")
        out.append((m.group(1), m.group(2).lower(), float(m.group(3))))
    if len({d.lower() for d, _, _ in out}) != len(out):
        raise EstimateError(f"--draw {arg!r}: a device named twice")
    return tuple(sorted(out))


def redrawn(text: str, draw: Draw, lvs: bool = False) -> str:
    """The netlist with each device's parameter set (the simulation netlist's X<dev>, or the LVS netlist's
    <prefix><dev>: QQ1 for Q1); EstimateError when the block has no such device or parameter."""
    for dev, param, value in draw:
        name = re.escape(dev)
        pat = (rf"^((?:X|Q|C|R)?{name}\s.*?\b{re.escape(param)}=)(\S+)" if lvs
               else rf"^(X{name}\s.*?\b{re.escape(param)}=)(\S+)")
        text, n = re.subn(pat, lambda m: m.group(1) + f"{value:g}", text, flags=re.M | re.I)
        if n != 1:
            raise EstimateError(f"--draw {dev}:{param}={value:g}: {n} lines of the {'LVS' if lvs else 'simulation'} "
                                f"netlist carry {dev} with {param}= (needs exactly one)")
    return text


_KEY = {"npn13g2": ("nx",), "cap_cmim": ("w", "l"), "rppd": ("w", "l", "b")}


def _devices(text: str) -> list[tuple[str, list[str], tuple, str]]:
    """(model, nodes, key parameters, instance name) of each kit device call in a netlist."""
    out = []
    for raw in text.splitlines():
        t = raw.split()
        if not t or not t[0].upper().startswith("X"):
            continue
        pos = [x for x in t[1:] if "=" not in x]
        model = pos[-1].lower() if pos else ""
        if model not in _KEY:
            continue
        prm = {k.lower(): v for k, v in (x.split("=", 1) for x in t[1:] if "=" in x)}
        key = tuple(round(float(prm.get(k, "0")), 9) for k in _KEY[model])
        out.append((model, pos[:-1], key, t[0]))
    return out


def net_names(pex_text: str, lines: list[dict], pins: list[str], sch_text: str = "") -> dict[str, str]:
    """Extracted net -> schematic net: pins, line ends, and the terminals of kit devices matched one to one
    (same model and sizes, consistent with the nets already named) with the schematic's devices."""
    return match(pex_text, lines, pins, sch_text)[0]


def match(pex_text: str, lines: list[dict], pins: list[str], sch_text: str = "") -> tuple[dict[str, str],
                                                                                         dict[str, str]]:
    """net_names, and the device pairs it found: extracted instance -> schematic instance (both without the X).
    Both netlists are read with their via stacks shorted (viastack.collapse), as LVS compares them: a stack's
    device side is the net of its TopMetal2 side."""
    pex_text, sch_text = viastack.collapse(pex_text), viastack.collapse(sch_text)
    name = {p: p for p in pins}
    for ln in lines:
        for end, net in zip(("a", "b"), ln["nets"]):
            name[f"{ln['name']}_{end}"] = net
    ext, sch = _devices(pex_text), _devices(sch_text)
    pairs: dict[str, str] = {}

    def orders(model, nodes):
        # a resistor's or capacitor's two ends may come out of the extraction in either order
        return [nodes] if model == "npn13g2" else [nodes, [nodes[1], nodes[0]] + nodes[2:]]

    used: set[int] = set()
    changed = True
    while changed:
        changed = False
        for model, nodes, key, inst in ext:
            if inst[1:] in pairs:
                continue
            cand = [(i, o) for i, (m, n, k, _) in enumerate(sch) if i not in used and m == model and k == key
                    and len(n) == len(nodes) for o in orders(model, nodes)
                    if all(name.get(x, y) == y for x, y in zip(o, n))]
            if len({i for i, _ in cand}) == 1 and len(cand) == 1:
                i, o = cand[0]
                used.add(i)
                pairs[inst[1:]] = sch[i][3][1:]
                changed = True
                for x, y in zip(o, sch[i][1]):
                    if x not in name:
                        name[x] = y
    return name, pairs


def from_extraction(pex_text: str, lines: list[dict], pins: list[str], sch_text: str = "",
                    gnd: str = "gnd") -> dict[tuple[str, str], float]:
    """{(net_a, net_b): farad} on schematic nets (net_b may be gnd) from the capacitors of an extracted subckt."""
    name = net_names(pex_text, lines, pins, sch_text)
    out: dict[tuple[str, str], float] = defaultdict(float)
    for raw in pex_text.splitlines():
        t = raw.split()
        if len(t) != 4 or not t[0].upper().startswith("C"):
            continue
        a, b = name.get(t[1]), name.get(t[2])
        if a is None and b is None:
            continue
        a, b = a or gnd, b or gnd
        if a == b:
            continue
        if b != gnd and (a == gnd or a > b):
            a, b = b, a
        out[(a, b)] += spice_value(t[3])
    return dict(out)


def per_net(caps: dict[tuple[str, str], float], gnd: str = "gnd") -> dict[str, float]:
    """Total capacitance on each net (to ground and to other nets), farad."""
    tot: dict[str, float] = defaultdict(float)
    for (a, b), c in caps.items():
        for n in (a, b):
            if n != gnd:
                tot[n] += c
    return dict(tot)


def write(block: str, caps: dict[tuple[str, str], float], source: str, out: Path | None = None,
          header: list[str] | None = None) -> Path:
    """The estimate file; `header` (comment lines) replaces the extraction's header (a prediction says so)."""
    out = Path(out or path(block))
    lines = (header or [
        f"# Layout estimate of `{block}`: interconnect C of its signed-off layout on the schematic's nets (fF).",
        "# Written by `python -m lumnet estimate " + block + "` from " + source + ".",
        "# The schematic view adds these capacitors in its bench (lumnet/estimate.py); the sign-off fails when a",
        f"# fresh extraction differs by more than {TOL_REL:.0%} (of the fresh value) and more than {TOL_ABS_FF} fF on any net."]) + \
        [f'block = "{block}"', ""]
    for (a, b), c in sorted(caps.items()):
        lines += ["[[cap]]", f'a = "{a}"', f'b = "{b}"', f"fF = {c * 1e15:.3f}", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def read(block: str, src: Path | None = None) -> dict[tuple[str, str], float]:
    src = Path(src or path(block))
    try:
        d = tomllib.loads(src.read_text())
    except FileNotFoundError:
        raise EstimateError(f"{src}: no layout estimate (make one with `python -m lumnet estimate {block}`)") from None
    except tomllib.TOMLDecodeError as e:
        raise EstimateError(f"{src}: {e}") from None
    out = {}
    for i, c in enumerate(d.get("cap", []), 1):
        try:
            out[(c["a"], c["b"])] = float(c["fF"]) * 1e-15
        except (KeyError, TypeError, ValueError):
            raise EstimateError(f"{src}: cap {i} needs a, b and fF") from None
    return out


def spice(caps: dict[tuple[str, str], float], dut_pins: list[str], outer: list[str], inst: str = "x1",
          gnd: str = "gnd") -> str:
    """Bench lines attaching the estimate to instance `inst` of the DUT: internal nets by their hierarchical
    name (x1.c2), pins by the bench net they are wired to."""
    def node(n: str) -> str:
        if n in dut_pins:
            return outer[dut_pins.index(n)]
        return f"{inst}.{n}"
    out = [f"* layout estimate ({len(caps)} capacitors, lumnet/estimate.py): interconnect C of the signed-off layout"]
    for i, ((a, b), c) in enumerate(sorted(caps.items()), 1):
        na, nb = node(a), node(b)
        if na != nb:
            out.append(f"Cest{i} {na} {nb} {c:.6g}")
    return "\n".join(out) + "\n"


def compare(committed: dict, fresh: dict, gnd: str = "gnd") -> list[str]:
    """Nets whose total C in the committed estimate is off the fresh extraction's by more than the tolerance."""
    a, b = per_net(committed, gnd), per_net(fresh, gnd)
    errs = []
    for n in sorted(set(a) | set(b)):
        ca, cb = a.get(n, 0.0), b.get(n, 0.0)
        if abs(ca - cb) > max(TOL_ABS_FF * 1e-15, TOL_REL * cb):
            errs.append(f"net {n}: estimate {ca * 1e15:.2f} fF, extraction {cb * 1e15:.2f} fF")
    return errs


def instance_pins(bench_text: str, inst: str = "x1") -> list[str]:
    """The bench nets wired to the DUT instance's pins, in pin order."""
    for ln in bench_text.splitlines():
        t = ln.split()
        if t and t[0].lower() == inst.lower():
            return [x for x in t[1:-1] if "=" not in x]
    raise EstimateError(f"bench has no instance {inst}")


def dut_pins(dut_text: str, block: str) -> list[str]:
    m = re.search(rf"^\s*\.subckt\s+{re.escape(block)}\s+(.*)$", dut_text, re.I | re.M)
    if not m:
        raise EstimateError(f"no .subckt {block} in the DUT netlist")
    return [x for x in m.group(1).split() if "=" not in x]


# ==================================================================================================================
# A block without a layout: its estimate predicted from the stage's extraction, structure by structure (issue 7).
# The map, circuits/<block>/estimate_from_stage.toml, says which stage nets each structure owns, how its C scales
# with the sizes read from both netlists, and where each instance of it sits in the block (its header: the rules).
# ==================================================================================================================
MAP_NAME = "estimate_from_stage.toml"
_LAWS = ("fixed", "area", "side", "drawn")


def map_path(block: str) -> Path:
    return ROOT / "circuits" / block / MAP_NAME


class _Sub:
    """One .subckt of a netlist: its pins and its element lines (name, nodes, model, params), all lower case."""

    def __init__(self, name: str, pins: list[str]):
        self.name, self.pins = name, pins
        self.elems: list[tuple[str, list[str], str, dict[str, str]]] = []

    def device(self, name: str):
        for e in self.elems:
            if e[0] == "x" + name.lower():
                return e
        return None


def subckts(text: str) -> dict[str, _Sub]:
    """The .subckt definitions of a SPICE netlist by (lower-case) name."""
    from .spice import logical_lines
    subs: dict[str, _Sub] = {}
    cur = None
    for _, s in logical_lines(text):
        t = s.lower().split()
        if t[0] == ".subckt" and len(t) > 1:
            cur = subs[t[1]] = _Sub(t[1], [x for x in t[2:] if "=" not in x])
        elif t[0] == ".ends":
            cur = None
        elif cur is not None and not t[0].startswith("."):
            pos = [x for x in t[1:] if "=" not in x]
            prm = dict(x.split("=", 1) for x in t[1:] if "=" in x)
            if t[0].startswith("x"):
                cur.elems.append((t[0], pos[:-1], pos[-1] if pos else "", prm))
            else:
                cur.elems.append((t[0], pos[:2], "", prm))
    return subs


def hier_nets(text: str, top: str) -> set[str]:
    """Every net of .subckt `top` as the estimate names it: its own nets and pins plain (b1, vcc), a net inside an
    instance by its path (xcas1.e, xmn3.n1; ngspice adds the bench's instance: x1.xcas1.e). A pin of an inner
    cell is no net of its own there: it is the net it is wired to one level up."""
    subs = subckts(text)
    if top.lower() not in subs:
        raise EstimateError(f"no .subckt {top} in the netlist")

    def walk(name: str, prefix: str, depth: int) -> set[str]:
        if depth > 20:
            raise EstimateError(f".subckt {name}: instances nested deeper than 20 (a loop?)")
        s = subs[name]
        out = {prefix + p for p in s.pins} if not prefix else set()
        for ename, nodes, model, _ in s.elems:
            out |= {prefix + n for n in nodes if not prefix or n not in s.pins}
            if ename.startswith("x") and model in subs:
                out |= walk(model, f"{prefix}{ename}.", depth + 1)
        return out
    return walk(top.lower(), "", 0)


def _cell(subs: dict[str, _Sub], top: str, path: str) -> _Sub | None:
    s = subs.get(top.lower())
    for inst in [p for p in path.lower().split(".") if p]:
        if s is None:
            return None
        e = next((e for e in s.elems if e[0] == inst), None)
        s = subs.get(e[2]) if e else None
    return s


def _size(el, key: str, where: str) -> float:
    try:
        return spice_value(el[3][key])
    except (KeyError, ValueError):
        raise EstimateError(f"{where}: {el[0].upper()} has no numeric {key}= ({' '.join(f'{k}={v}' for k, v in el[3].items())})") from None


def _same(a, b) -> bool:
    """Two device lines that are the same structure: same model and, for a kit device, the same sizes (a line:
    the same model, i.e. the same cross-section; its length is not the tee's)."""
    if a[2] != b[2]:
        return False
    keys = _KEY.get(a[2], ())
    return all(abs(spice_value(a[3].get(k, "0")) - spice_value(b[3].get(k, "0"))) <= 1e-9 * max(
        1e-30, abs(spice_value(a[3].get(k, "0")))) for k in keys)


class _Where:
    """file:line for a message about the map: the line of a structure's name, or of a value after it."""

    def __init__(self, path: Path, text: str):
        self.path, self.lines = path, text.splitlines()

    def __call__(self, structure: str, needle: str | None = None) -> str:
        start = next((i for i, ln in enumerate(self.lines) if re.match(rf'\s*name\s*=\s*"{re.escape(structure)}"', ln)), 0)
        at = start
        if needle:
            at = next((i for i in range(start, len(self.lines)) if needle in self.lines[i]), start)
        return f"{self.path}:{at + 1}: structure '{structure}'"


class Contribution(NamedTuple):
    """One stage capacitor placed on one pair of the block's nets."""
    structure: str                  # the map's structure that owns it
    cell: str                       # the instance of that structure ("" = the block's own subckt)
    stage_pair: tuple[str, str]     # its nets in the stage
    pair: tuple[str, str]           # its nets in the block
    stage_f: float                  # the stage's C (farad)
    factor: float                   # the structure's law, with both netlists' sizes
    farad: float                    # stage_f x factor x the split's weight


def _norm(a: str, b: str, gnd: str = "gnd") -> tuple[str, str]:
    if b != gnd and (a == gnd or a > b):
        a, b = b, a
    return a, b


def load_map(src: Path) -> tuple[dict, _Where]:
    src = Path(src)
    try:
        text = src.read_text()
        d = tomllib.loads(text)
    except FileNotFoundError:
        raise EstimateError(f"{src}: no structure map (the prediction needs one)") from None
    except tomllib.TOMLDecodeError as e:
        raise EstimateError(f"{src}: {e}") from None
    return d, _Where(src, text)


def contributions(block: str = "lna", lna_text: str | None = None, stage_text: str | None = None,
                  stage_caps: dict | None = None, map_file: Path | None = None) -> list[Contribution]:
    """Every stage capacitor of the map's stage, placed on the block's nets once per instance of the structure
    that owns it, scaled by the structure's law with the sizes of both netlists (read with xschem when no text
    is given). Refuses (EstimateError naming the map file, line and structure) a map that names a net the block
    does not have, a device that is not in a cell, a structure whose sizes no law covers, a stage capacitor
    that no structure owns."""
    src = Path(map_file or map_path(block))
    d, where = load_map(src)
    stage = d.get("stage")
    if not isinstance(stage, str) or d.get("block", block) != block:
        raise EstimateError(f"{src}: needs stage = \"<block>\" and block = \"{block}\"")
    if lna_text is None or stage_text is None:
        from . import BUILD, xschem
        folder = BUILD / block / "predict"
        if lna_text is None:
            lna_text = xschem.netlist(ROOT / "circuits" / block / f"{block}.sch", folder / "sch").read_text()
        if stage_text is None:
            stage_text = xschem.netlist(ROOT / "circuits" / stage / f"{stage}.sch", folder / stage).read_text()
    caps = read(stage) if stage_caps is None else stage_caps
    subs_l, subs_s = subckts(lna_text), subckts(stage_text)
    if block.lower() not in subs_l:
        raise EstimateError(f"the {block} netlist has no .subckt {block}")
    if stage.lower() not in subs_s:
        raise EstimateError(f"the {stage} netlist has no .subckt {stage}")
    nets = hier_nets(lna_text, block)
    top_s = subs_s[stage.lower()]
    structs = d.get("structure", [])
    if not structs:
        raise EstimateError(f"{src}: no [[structure]]")

    # ownership: every stage net has at most one owner; every stage cap one structure (or [[left_out]])
    owner: dict[str, str] = {}
    for s in structs:
        name = s.get("name", "?")
        for k in ("name", "nets", "instance"):
            if k not in s:
                raise EstimateError(f"{where(name)}: needs `{k}`")
        for n in s["nets"]:
            if n in owner:
                raise EstimateError(f"{where(name, n)}: stage net {n} is already owned by '{owner[n]}'")
            owner[n] = name
    stage_nets = hier_nets(stage_text, stage)
    for s in structs:
        for n in list(s["nets"]) + list(s.get("touch", [])):
            if n.lower() not in stage_nets:
                raise EstimateError(f"{where(s['name'], n)}: '{n}' is not a net of the {stage} netlist")
    left = {_norm(*x["pair"]): x.get("why", "") for x in d.get("left_out", [])}

    def claim(a: str, b: str) -> list[dict]:
        if b == "gnd":
            return [s for s in structs if a in s["nets"]]
        return [s for s in structs if (a in s["nets"] and b in s["nets"] + s.get("touch", []))
                or (b in s["nets"] and a in s["nets"] + s.get("touch", []))]
    mine: dict[str, list[tuple[tuple[str, str], float]]] = {s["name"]: [] for s in structs}
    for (a, b), c in sorted(caps.items()):
        who = claim(a, b)
        if len(who) > 1:
            raise EstimateError(f"{src}: stage capacitor ({a}, {b}) is claimed by {', '.join(repr(s['name']) for s in who)}: "
                                "one structure may own it")
        if not who:
            if (a, b) in left:
                continue
            raise EstimateError(f"{src}: stage capacitor ({a}, {b}) {c * 1e15:.3f} fF is owned by no structure "
                                "(add its nets to one, or list it under [[left_out]] with why)")
        mine[who[0]["name"]].append(((a, b), c))

    out: list[Contribution] = []
    for s in structs:
        name = s["name"]
        span = set(s["nets"]) | set(s.get("touch", []))
        laws = s.get("laws", {})
        for key in laws:
            if key.count("/") != 1 or not set(key.split("/")) <= span | {"gnd"}:
                raise EstimateError(f"{where(name, key)}: law key '{key}' is not a pair 'a/b' of its nets")
        for inst in s["instance"]:
            cell = inst.get("cell", "")
            at = f"cell = \"{cell}\""
            lcell = _cell(subs_l, block, cell)
            if lcell is None:
                raise EstimateError(f"{where(name, at)}: instance '{cell}' is not in the {block} netlist")
            here = f"{where(name, at)}, instance '{cell or block}'"
            drawn = "drawn" in [s.get("law", "fixed"), *laws.values()]
            draw = []
            for dev in s.get("same", []):
                a, b = top_s.device(dev), lcell.device(dev)
                if a is None or b is None:
                    raise EstimateError(f"{here}: device {dev} is not in {'the ' + stage if a is None else cell or block}")
                if drawn and a[2] == b[2] and len(_KEY.get(a[2], ())) == 1 and not _same(a, b):
                    k = _KEY[a[2]][0]          # an HBT at another Nx: the stage drawn so (below)
                    draw.append((dev, k, spice_value({q.lower(): x for q, x in b[3].items()}.get(k, "0"))))
                    continue
                if not _same(a, b):
                    raise EstimateError(f"{here}: {dev} is {b[2]} {' '.join(f'{k}={v}' for k, v in b[3].items())}, "
                                        f"the {stage}'s {a[2]} {' '.join(f'{k}={v}' for k, v in a[3].items())}: no "
                                        "rule scales this structure to other sizes (draw the stage at these and extract)")
            drawn_caps = None
            if draw:
                # the stage drawn and extracted with these HBTs at this cell's Nx: its committed estimate
                f = drawn_path(stage, tuple(draw))
                if not f.exists():
                    arg = ",".join(f"{d}:{k}={v:g}" for d, k, v in sorted(draw))
                    raise EstimateError(f"{here}: {', '.join(f'{d} at {k}={v:g}' for d, k, v in draw)}, not the "
                                        f"{stage}'s sizes: no extraction of the {stage} drawn so "
                                        f"({f.relative_to(ROOT)}; write it with `python -m lumnet estimate {stage} "
                                        f"--draw {arg}`)")
                drawn_caps = read(stage, f)

            def factor(law: str, pair: tuple[str, str] = ("", "")) -> float:
                kind, _, dev = law.partition(":")
                if kind not in _LAWS or (kind not in ("fixed", "drawn")) != bool(dev):
                    raise EstimateError(f"{where(name, law)}: law '{law}': one of fixed, drawn, area:<cmim>, "
                                        "side:<cmim>")
                if kind == "fixed":
                    return 1.0
                if kind == "drawn":
                    # the pair's C in the stage drawn with this cell's HBT sizes, over the stage's as signed off
                    if drawn_caps is None:
                        return 1.0
                    c0, c1 = caps.get(pair, 0.0), drawn_caps.get(pair, 0.0)
                    return c1 / c0 if c0 > 0 else 1.0
                a, b = top_s.device(dev), lcell.device(dev)
                if a is None or b is None or a[2] != "cap_cmim" or b[2] != "cap_cmim":
                    raise EstimateError(f"{here}: law '{law}': {dev} is not a cmim in both the {stage} and "
                                        f"{cell or block}")
                ws, ls = (_size(a, k, here) for k in ("w", "l"))
                wl, ll = (_size(b, k, here) for k in ("w", "l"))
                return wl * ll / (ws * ls) if kind == "area" else (wl + ll) / (ws + ls)
            # stage net -> [(lna net, {partner: weight})]
            m = {}
            for sn, ln in inst.get("nets", {}).items():
                if sn not in span:
                    raise EstimateError(f"{where(name, sn + ' =')}, instance '{cell or block}': {sn} is not one of its "
                                        f"stage nets ({', '.join(sorted(span))})")
                m[sn] = [(ln, None)]
            for sp in inst.get("split", []):
                sn, ln, w = sp.get("stage"), sp.get("net"), sp.get("weights", {})
                if sn not in span or sn in inst.get("nets", {}):
                    raise EstimateError(f"{here}: split of '{sn}': not one of its stage nets, or mapped in `nets` too")
                bad = set(w) - span - {"gnd"}
                if bad:
                    raise EstimateError(f"{here}: split of '{sn}': weights for {', '.join(sorted(bad))}, not its nets")
                m.setdefault(sn, []).append((ln, w))
            missing = sorted(span - set(m))
            if missing:
                raise EstimateError(f"{here}: stage nets {', '.join(missing)} have no net in this instance")
            for sn, parts in m.items():
                for ln, _ in parts:
                    if not isinstance(ln, str) or ln.lower() not in nets:
                        hint = ""
                        if isinstance(ln, str) and "." in ln:
                            ic, _, pn = ln.lower().rpartition(".")
                            c = _cell(subs_l, block, ic)
                            if c is not None and pn in c.pins:
                                hint = f" ({pn} is a pin of {ic}: name the net it is wired to)"
                        raise EstimateError(f"{where(name, str(ln))}, instance '{cell or block}': net '{ln}' (for the "
                                            f"{stage}'s {sn}) is not a net of the {block} netlist{hint}")
                if len(parts) > 1:
                    for partner in (span | {"gnd"}) - {sn}:
                        tot = sum(float(w.get(partner, 0.0)) for _, w in parts)
                        if abs(tot - 1.0) > 1e-9:
                            raise EstimateError(f"{here}: split of {sn}: the weights of partner {partner} sum to "
                                                f"{tot:g}, not 1")

            def ends(x: str, partner: str) -> list[tuple[str, float]]:
                if x == "gnd":
                    return [("gnd", 1.0)]
                return [(ln.lower(), 1.0 if w is None else float(w.get(partner, 0.0))) for ln, w in m[x]]
            for (a, b), c in mine[name]:
                f = factor(laws.get(f"{a}/{b}", s.get("law", "fixed")), (a, b))
                for la, wa in ends(a, b):
                    for lb, wb in ends(b, a):
                        if wa * wb == 0.0:
                            continue
                        out.append(Contribution(name, cell, (a, b), _norm(la, lb), c, f, c * f * wa * wb))
    return out


def predict(block: str = "lna", lna_text: str | None = None, stage_text: str | None = None,
            stage_caps: dict | None = None, map_file: Path | None = None) -> dict[tuple[str, str], float]:
    """{(net_a, net_b): farad} on the block's nets (net_b may be gnd), predicted from the stage's extraction by
    the structure map circuits/<block>/estimate_from_stage.toml (`contributions`). A capacitor whose two stage
    nets land on one block net is dropped (nothing to simulate)."""
    out: dict[tuple[str, str], float] = defaultdict(float)
    for c in contributions(block, lna_text, stage_text, stage_caps, map_file):
        if c.pair[0] != c.pair[1]:
            out[c.pair] += c.farad
    return dict(out)


def write_prediction(block: str, caps: dict[tuple[str, str], float], out: Path | None = None) -> Path:
    """The predicted estimate in the committed format (estimate.read reads it), with a header that says what it is."""
    return write(block, caps, "", out, header=[
        f"# Layout estimate of `{block}`, PREDICTED (no {block} layout exists yet): interconnect C on the schematic's nets (fF).",
        f"# Not an extraction: `python -m lumnet estimate {block}` maps the stage's extraction (circuits/stage/"
        "layout_estimate.toml)",
        f"# structure by structure onto the {block}'s nets (circuits/{block}/{MAP_NAME}, lumnet/estimate.py predict), "
        f"sizes from the {block}'s netlist.",
        "# The annotated view adds these capacitors in its bench; tests/test_lna_estimate.py holds this file against a",
        f"# fresh prediction ({TOL_REL:.0%} and {TOL_ABS_FF} fF per net). Once the layout exists, its extraction replaces it."])
