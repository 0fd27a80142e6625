"""Run LVS (the kit deck wrapped by signoff/lumnet.lvs) on a GDS cell against a schematic SPICE netlist.

    res = lvs.run("build/x.gds", "stage", "build/x/lvs_sch/stage.spice")
    res.match            True only when every item the comparer paired is a match (see below)
    res.mismatches       short list: devices drawn at another size first ('stage: device Q1: Nx 4 (layout) vs
                         5 (schematic)'), then pins that pair with another name or sit at another place of the port
                         list ('stage: pin in (layout) pairs with out (schematic)'), then every other flagged item
    res.notes            what was not held, with its reason (the port order of a cell that is no block of circuits/)
    res.extracted        the extracted layout netlist (res_topmetal2 with L and W, to re-model the lines)
    res.devices          [(name, model, {param: value})] of the extracted top circuit
    lvs.parse(lvsdb, out, cell, schematic)   the same verdict from the files of a run that already happened

signoff/lumnet.lvs is run with `klayout -b -r` and the same -rd variables the kit's run_lvs.py passes to the
kit deck (run_lvs.py always runs its own deck file, so it cannot take ours), with TMPDIR in the run folder (the kit's
PCell code writes fixed names in /tmp). run_lvs.py exits 0 on a mismatch; so do we: a mismatch is `match=False`.

A match is never the absence of a complaint. It is a match only when ALL of these hold:
- the deck's output (the run folder's lumnet_lvs.out) says "Netlists match" and not "Netlists don't match";
- the .lvsdb exists, is not empty, KLayout reads it, and it has a cross-reference section with a circuit pair for the
  top cell that holds at least one device;
- every circuit, net, device, pin and subcircuit of the cross-reference is paired on both sides with the status
  "match": an item the comparer skipped, left unpaired, matched with a warning (an ambiguous net; for a device, other
  parameters), left undecided or gave a status we do not know, is a failure with its own message;
- the comparer wrote no error into the .lvsdb (the kit's strict port mode writes "Port mismatch" there);
- each pin of the top cell pairs with the schematic's pin of the SAME NAME (the layout's label on a net is the
  schematic's port of the paired net);
- the port list of the schematic's .subckt line is the block's pin order (below).
A run that cannot be judged (no .lvsdb, an empty or unreadable one, no verdict in the output, a cross-reference
line that does not parse, our tolerance not set) raises LvsError naming the file and what is missing.

Port order. KLayout compares the top circuit by its topology and names, never by the order of its ports: a GDS
label has no place in a list. Two ports swapped in the .subckt line with the body unchanged
(`.subckt stage out in ...`) therefore match with no message (seen on the stage with KLayout 0.30.8 and the kit's
deck: "Netlists match", every pin 'match'); with the body's nets swapped to follow, the kit's strict port mode flags "Port mismatch 'in' vs. 'OUT'".
The order matters all the same: a parent (the bench, the LNA) instantiates the block through its symbol by
position, so a .subckt line in another order than the symbol wires the parent's net meant for `in` to the
schematic's `out`, while the layout meets that net at its label `in`. So the order is held here: the port list of
the .subckt line must be the pin order of the block's symbol circuits/<cell>/<cell>.sym (sim_pinnumber), by which
every parent instantiates it; a port at another place fails as 'stage: pin in (layout) pairs with out (schematic):
port 1 of the .subckt line (<file>:<line>) is out, where the symbol ... has in'. A cell that has a folder in
circuits/ but no readable symbol there raises LvsError. A cell with no folder in circuits/ (a test cell such as
layout/tline.py's tline_bend, which no parent instantiates) has no order to hold: that is said in res.notes and in
summary(). `ports=[...]` gives the order explicitly.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT, kit

DECK = ROOT / "signoff" / "lumnet.lvs"
TIMEOUT_S = 1800
TOL_REL = 0.01     # default res_topmetal2 tolerance on L and W (see signoff/lumnet.lvs)

_MATCH = "Congratulations! Netlists match."
_NOMATCH = "ERROR : Netlists don't match"

# Reads the .lvsdb with klayout.db (in the kit's Python) and prints the cross-reference as JSON.
_XREF = r'''
import json, sys
import klayout.db as db
lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
xref = lvs.xref()
if xref is None:
    print("LUMNET_NO_XREF")
    sys.exit(0)
S = db.NetlistCrossReference
def st(s):
    known = {S.Match: "match", S.NoMatch: "nomatch", S.Skipped: "skipped", S.MatchWithWarning: "warning",
             S.Mismatch: "mismatch"}
    if hasattr(S, "None_"):
        known[S.None_] = "undecided"
    return known.get(s, "status " + str(s))
def nm(o):
    if o is None:
        return None
    n = o.expanded_name() if hasattr(o, "expanded_name") else o.name
    return n
def truth(x):
    return x() if callable(x) else bool(x)
def dev(d):
    if d is None:
        return None
    dc = d.device_class()
    return {"name": d.expanded_name(), "model": dc.name,
            "params": {p.name: d.parameter(p.id()) for p in dc.parameter_definitions()},
            "primary": [p.name for p in dc.parameter_definitions() if truth(p.is_primary)],
            "nets": {t.name: nm(d.net_for_terminal(t.id())) for t in dc.terminal_definitions()}}
out = {"circuits": [], "top_devices": []}
for cp in xref.each_circuit_pair():
    c = {"layout": nm(cp.first()), "schematic": nm(cp.second()), "status": st(cp.status()),
         "nets": [], "devices": [], "pins": [], "subcircuits": []}
    for np_ in xref.each_net_pair(cp):
        c["nets"].append([nm(np_.first()), nm(np_.second()), st(np_.status())])
    for dp in xref.each_device_pair(cp):
        c["devices"].append([dev(dp.first()), dev(dp.second()), st(dp.status())])
    for pp in xref.each_pin_pair(cp):
        c["pins"].append([nm(pp.first()), nm(pp.second()), st(pp.status())])
    for sp in xref.each_subcircuit_pair(cp):
        c["subcircuits"].append([nm(sp.first()), nm(sp.second()), st(sp.status())])
    out["circuits"].append(c)
print("LUMNET_XREF " + json.dumps(out))
'''


class LvsError(RuntimeError):
    """LVS did not run to the end, or its result could not be read."""


@dataclass
class LvsResult:
    gds: Path | None                            # None when parse() was given no GDS
    cell: str
    schematic: Path
    run_dir: Path
    match: bool
    mismatches: list[str]
    extracted: Path
    lvsdb: Path
    log: Path
    devices: list = field(default_factory=list)
    seconds: float = 0.0
    pairs: list = field(default_factory=list)   # [(schematic name, layout name, model, layout params)]
    notes: list = field(default_factory=list)   # what was not held, with its reason

    def layout_params(self, schematic_name: str) -> dict:
        """Parameters of the layout device paired with schematic device `schematic_name` (e.g. 'Tla')."""
        for s, _, _, prm in self.pairs:
            if s and s.lower() == schematic_name.lower():
                return prm
        raise KeyError(f"LVS: no layout device paired with schematic device {schematic_name}")

    def summary(self) -> str:
        """'LVS match (3.8 s)' or 'LVS NO MATCH: <first 12 messages> [<the .lvsdb>]'; notes after either."""
        notes = "".join(f"; not held: {n}" for n in self.notes)
        if self.match:
            return f"LVS match ({self.seconds:.1f} s{notes})"
        return "LVS NO MATCH: " + "; ".join(self.mismatches[:12]) + f" [{self.lvsdb}{notes}]"


def _params(d):
    return " ".join(f"{k}={v:.6g}" for k, v in sorted(d["params"].items()) if v)


# ------------------------------------------------------------------------------ device parameters that differ
# KLayout's comparer (EqualDeviceParameters) checks the primary parameters of the layout device's class, plus any
# parameter given a tolerance; a parameter without one must agree to 1e-6 of the mean of the two magnitudes.
DEFAULT_REL = 1e-6


def tolerance(model: str, param: str, tol_rel: float = TOL_REL) -> tuple[float, float]:
    """(absolute, relative) compare tolerance on `param` of device class `model` in our LVS run: signoff/lumnet.lvs
    gives res_topmetal2 L and W `tol_rel`; the kit deck gives its inductors (ind*) w, s, d 5 % and its antenna
    diodes A, P 1 %; any other parameter has KLayout's default (0, 1e-6)."""
    m = model.lower()
    if m == "res_topmetal2" and param in ("L", "W"):
        return 0.0, tol_rel
    if m.startswith("ind") and param in ("w", "s", "d"):
        return 0.0, 0.05
    if m in ("dantenna", "dpantenna") and param in ("A", "P"):
        return 0.0, 0.01
    return 0.0, DEFAULT_REL


def differs(a: float, b: float, absolute: float = 0.0, relative: float = DEFAULT_REL) -> bool:
    """True when a and b differ by more than absolute + relative * (|a| + |b|) / 2 (KLayout's rule)."""
    band = absolute + relative * 0.5 * (abs(a) + abs(b))
    return abs(a - b) > band + 1e-10 * (abs(a) + band)


def parameter_differences(lay: dict, sch: dict, tol_rel: float = TOL_REL) -> list[tuple[str, float, float, float]]:
    """(parameter, layout value, schematic value, relative tolerance) of each parameter the comparer checks on this
    pair of devices (cross-reference dicts) that differs beyond its tolerance, in the class's order. A device dict
    without its class's primary list (an older cross-reference): the parameters nonzero on both sides."""
    model = lay["model"]
    sp = {k.lower(): v for k, v in sch["params"].items()}
    primary = lay.get("primary")
    if primary is None:
        names = [k for k, v in lay["params"].items() if v and sp.get(k.lower())]
    else:
        names = list(primary) + [k for k in lay["params"]
                                 if k not in primary and tolerance(model, k, tol_rel) != (0.0, DEFAULT_REL)]
    out = []
    for k in names:
        if k not in lay["params"] or k.lower() not in sp:
            continue
        a, r = tolerance(model, k, tol_rel)
        lv, sv = lay["params"][k], sp[k.lower()]
        if differs(lv, sv, a, r):
            out.append((k, lv, sv, r))
    return out


def format_difference(param: str, lay: float, sch: float, rel: float = DEFAULT_REL) -> str:
    """'Nx 4 (layout) vs 5 (schematic)'; with a tolerance wider than the default, the relative difference and the
    tolerance after it: 'L 95.15 (layout) vs 86.5 (schematic), +10.0 % (tolerance 1 %)'. Values that differ by
    little get the digits that tell them apart, and a difference under 0.1 % at the default tolerance is given in
    ppm: 'A 28.09 (layout) vs 28.0900339 (schematic), -1.2 ppm (tolerance 1 ppm)'."""
    digits = 6
    while f"{lay:.{digits}g}" == f"{sch:.{digits}g}" and digits < 15:
        digits += 1
    s = f"{param} {lay:.{digits}g} (layout) vs {sch:.{digits}g} (schematic)"
    if sch and rel > DEFAULT_REL:
        s += f", {(lay - sch) / abs(sch) * 100:+.1f} % (tolerance {rel * 100:g} %)"
    elif sch and abs(lay - sch) < 1e-3 * abs(sch):
        s += f", {(lay - sch) / abs(sch) * 1e6:+.2g} ppm (tolerance {rel * 1e6:g} ppm)"
    return s


def _net_map(circuit: dict) -> dict[str, str]:
    """Layout net -> schematic net: every net pair of the cross-reference (matched or not), and a named (labelled)
    layout net the comparer left unpaired whose name, case aside, is that of exactly one unpaired schematic net."""
    nets = circuit["nets"]
    m = {lay: sch for lay, sch, _ in nets if lay is not None and sch is not None}
    lay_only = [lay for lay, sch, _ in nets if sch is None and lay is not None and not lay.startswith("$")]
    sch_only = [sch for lay, sch, _ in nets if lay is None and sch is not None]
    for n in lay_only:
        hits = [x for x in sch_only if x.upper() == n.upper()]
        if len(hits) == 1 and [x.upper() for x in lay_only].count(n.upper()) == 1:
            m[n] = hits[0]
    return m


def _net_key(dev: dict, net_map: dict | None = None) -> tuple | None:
    """The device's terminal nets as a sorted tuple (in schematic names when `net_map` is given); None when a
    terminal is open or its net has no schematic partner, or the cross-reference has no terminals."""
    nets = list((dev.get("nets") or {}).values())
    if net_map is not None:
        nets = [net_map.get(n) if n is not None else None for n in nets]
    if not nets or any(n is None for n in nets):
        return None
    return tuple(sorted(n.upper() for n in nets))


def pair_leftovers(circuit: dict) -> list[tuple[dict, dict, str]]:
    """(layout device, schematic device, 'name' or 'terminal nets') for devices the comparer left unpaired in one
    circuit of the cross-reference that belong together: the same class and either the same name or the same
    terminal nets (layout nets through the cross-reference's net pairs, see _net_map; compared as a sorted list,
    since a resistor or capacitor may be drawn either way round). Names first, then nets; a pair is made only
    when each is the other's one candidate: leftovers that stay ambiguous stay unpaired."""
    lay_only = [lay for lay, sch, _ in circuit["devices"] if sch is None and lay is not None]
    sch_only = [sch for lay, sch, _ in circuit["devices"] if lay is None and sch is not None]
    net_map = _net_map(circuit)
    keys = (("name", lambda d: d["name"].upper(), lambda d: d["name"].upper()),
            ("terminal nets", lambda d: _net_key(d, net_map), _net_key))
    pairs, used_l, used_s = [], set(), set()
    for how, key_l, key_s in keys:
        for i, lay in enumerate(lay_only):
            k = None if i in used_l else key_l(lay)
            if k is None:
                continue
            model = lay["model"].lower()
            cand = [j for j, sch in enumerate(sch_only)
                    if j not in used_s and sch["model"].lower() == model and key_s(sch) == k]
            rivals = [x for x, other in enumerate(lay_only)
                      if x not in used_l and other["model"].lower() == model and key_l(other) == k]
            if len(cand) == 1 and rivals == [i]:
                pairs.append((lay, sch_only[cand[0]], how))
                used_l.add(i)
                used_s.add(cand[0])
    return pairs


def schematic_names(text: str) -> dict[str, str]:
    """KLayout's name for each device of a SPICE netlist (the instance name less its prefix letter, upper case:
    RTla -> TLA) -> the name as the schematic writes it (Tla); names two instances would share are left out."""
    seen: dict[str, set[str]] = {}
    for ln in text.splitlines():
        t = ln.split()
        if not t or len(t[0]) < 2 or t[0][0] in "*.+$":
            continue
        seen.setdefault(t[0][1:].upper(), set()).add(t[0][1:])
    return {k: next(iter(v)) for k, v in seen.items() if len(v) == 1}


def parameter_messages(xref: dict, tol_rel: float = TOL_REL, names: dict[str, str] | None = None) -> list[str]:
    """One message per device drawn at another size (or class) than the schematic's, naming the device and each
    parameter that differs beyond the comparer's tolerance with both values, e.g.
    'stage: device Q1: Nx 4 (layout) vs 5 (schematic)'. Devices the comparer paired and flagged come first, in
    its order, then leftovers paired by pair_leftovers. `names`: schematic_names, to print Tla rather than TLA."""
    names = names or {}
    out = []
    for c in xref["circuits"]:
        cname = c["layout"] or c["schematic"]
        found = [(lay, sch, "") for lay, sch, s in c["devices"]
                 if lay is not None and sch is not None and s in ("warning", "mismatch")]
        for lay, sch, how in found + pair_leftovers(c):
            if lay["model"].lower() != sch["model"].lower():
                diffs = [f"class {lay['model']} (layout) vs {sch['model']} (schematic)"]
            else:
                diffs = [format_difference(*d) for d in parameter_differences(lay, sch, tol_rel)]
            if not diffs:
                continue
            msg = f"{cname}: device {names.get(sch['name'].upper(), sch['name'])}: " + ", ".join(diffs)
            if how:
                msg += f" [layout device {lay['name']}: the comparer left both unpaired; paired by {how}]"
            out.append(msg)
    return out



_LOG = re.compile(r"M\((E|W)\s+B\('((?:[^'\\]|\\.)*)'\)")


def _log_entries(lvsdb: Path) -> list[str]:
    """Error and warning messages the comparer wrote into the .lvsdb (e.g. 'Port mismatch ...')."""
    text = Path(lvsdb).read_text(errors="replace")
    return [("" if sev == "E" else "warning: ") + msg.replace("\\'", "'") for sev, msg in _LOG.findall(text)]


# ------------------------------------------------------------------------------ the cross-reference, item by item
STATUSES = ("match", "nomatch", "mismatch", "skipped", "warning", "undecided")
_SAYS = {"nomatch": "not matched", "mismatch": "not matched", "skipped": "skipped by the comparer (not compared)",
         "warning": "ambiguous (matched with a warning)", "undecided": "undecided (the comparer gave no status)"}


def _says(status: str) -> str:
    return _SAYS.get(status, f"of an unknown status '{status}'")


def _pair_message(cname: str, kind: str, lay, sch, status: str) -> str | None:
    """The message for one net, pin or subcircuit pair that is not a match on both sides, else None."""
    if lay is not None and sch is not None and status == "match":
        return None
    if lay is None and sch is None:
        return f"{cname}: a {kind} pair with neither side ({_says(status)})"
    if lay is None:
        return f"{cname}: {kind} {sch} unmatched (schematic only)"
    if sch is None:
        return f"{cname}: {kind} {lay} unmatched (layout only)"
    return f"{cname}: {kind} {lay} / {sch}: {_says(status)}"


def _device_message(cname: str, lay, sch, status: str, tol_rel: float) -> str | None:
    """The message for one device pair that is not a match on both sides (a pair at other sizes: parameter_messages
    names it, so nothing here unless the comparer flagged it at a tolerance we do not know of)."""
    if lay is not None and sch is not None and status == "match":
        return None
    if lay is None and sch is None:
        return f"{cname}: a device pair with neither side ({_says(status)})"
    if lay is None:
        return f"{cname}: device {sch['name']} {sch['model']} {_params(sch)} missing in layout"
    if sch is None:
        return f"{cname}: device {lay['name']} {lay['model']} {_params(lay)} extra in layout"
    if status == "warning":
        # a device pair 'warning' is a pair at other parameters or of another class (a mismatch to KLayout)
        if lay["model"].lower() != sch["model"].lower() or parameter_differences(lay, sch, tol_rel):
            return None
        return (f"{cname}: device {lay['name']}/{sch['name']} {lay['model']} parameters layout {_params(lay)} vs "
                f"schematic {_params(sch)} (flagged by the comparer at a tolerance we do not know of)")
    if status in ("mismatch", "nomatch"):
        return (f"{cname}: device {lay['name']}/{sch['name']} {lay['model']} {_params(lay)} connected otherwise "
                f"than in the schematic ({status})")
    return f"{cname}: device {lay['name']}/{sch['name']} {lay['model']}: {_says(status)}"


def _mismatches(xref: dict, cell: str, tol_rel: float = TOL_REL) -> list[str]:
    """Every item of the cross-reference that is not a match on both sides: circuits, then per circuit its nets,
    devices (other than those at other sizes, which parameter_messages names), pins and subcircuits. Nothing to
    compare (no circuit pair for the top cell, or one with no device) is a failure too."""
    out = []
    circuits = xref["circuits"]
    top = [c for c in circuits if (c["layout"] or "").upper() == cell.upper()
           and (c["schematic"] or "").upper() == cell.upper()]
    if not circuits:
        out.append(f"layout cell {cell}: nothing compared - the extracted circuit is empty (no device between "
                   f"its pins, e.g. a cut line) and the schematic top was flattened away")
    elif not top:
        out.append(f"layout cell {cell}: no circuit pair for the top cell in the cross-reference (nothing compared)")
    elif not any(lay is not None and sch is not None for c in top for lay, sch, _ in c["devices"]):
        out.append(f"layout cell {cell}: nothing compared - no device pair in the top circuit")
    for c in circuits:
        cname = c["layout"] or c["schematic"]
        items = []
        for lay, sch, s in c["nets"]:
            items.append(_pair_message(cname, "net", lay, sch, s))
        for lay, sch, s in c["devices"]:
            items.append(_device_message(cname, lay, sch, s, tol_rel))
        for lay, sch, s in c["pins"]:
            items.append(_pair_message(cname, "pin", lay, sch, s))
        for lay, sch, s in c["subcircuits"]:
            items.append(_pair_message(cname, "subcircuit", lay, sch, s))
        items = [m for m in items if m]
        if c["layout"] is None or c["schematic"] is None:
            out.append(f"circuit {cname}: only in {'schematic' if c['layout'] is None else 'layout'}")
        elif c["status"] != "match" and not items and not parameter_messages({"circuits": [c]}, tol_rel):
            out.append(f"circuit {cname}: {_says(c['status'])}, with no single item flagged")
        out += items
    return out


# ------------------------------------------------------------------------------ pins: by name, and in order
def subckt_ports(text: str, cell: str, source: str = "schematic netlist") -> tuple[list[str], int]:
    """(the ports of `.subckt <cell>` in order, the line number of the .subckt line) of a SPICE netlist; '+'
    continuation lines are joined, parameters (name=value, params:) end the port list. LvsError when there is no
    such line."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                tok += lines[j][1:].split()
                j += 1
            ports = []
            for x in tok[2:]:
                if "=" in x or x.lower().startswith("params:"):
                    break
                ports.append(x)
            return ports, i + 1
    raise LvsError(f"{source}: no '.subckt {cell}' (the top circuit must be named like the layout cell)")


_SYM_PIN = re.compile(r"^B\s+5\s[^{]*\{([^}]*)\}", re.M)


def symbol_ports(sym: Path) -> list[str]:
    """The pins of an xschem symbol in the order a parent's instance line gives their nets (sim_pinnumber; the
    file's order when no pin has one). LvsError naming the file when it is missing, has no pin, or numbers only
    some of its pins or one number twice."""
    sym = Path(sym)
    if not sym.is_file():
        raise LvsError(f"{sym}: the block's symbol is missing: no pin order to hold the .subckt line against")
    pins = []
    for k, m in enumerate(_SYM_PIN.finditer(sym.read_text(errors="replace"))):
        attrs = dict(re.findall(r"(\w+)=(\S+)", m.group(1)))
        if "name" not in attrs:
            continue
        num = attrs.get("sim_pinnumber")
        pins.append((int(num) if num and num.isdigit() else None, k, attrs["name"]))
    if not pins:
        raise LvsError(f"{sym}: no pin (no 'B 5 ... {{name=...}}' line): no pin order to hold the .subckt line against")
    nums = [n for n, _, _ in pins]
    if any(n is None for n in nums):
        if any(n is not None for n in nums):
            raise LvsError(f"{sym}: some pins have sim_pinnumber and some not: the pin order is not defined")
        return [name for _, _, name in pins]
    if len(set(nums)) != len(nums):
        raise LvsError(f"{sym}: a sim_pinnumber given twice: the pin order is not defined")
    return [name for _, _, name in sorted(pins)]


def block_ports(cell: str) -> tuple[list[str] | None, str]:
    """(the block's pin order, where it comes from) from circuits/<cell>/<cell>.sym; (None, why) for a cell that has
    no folder in circuits/ (a test cell: no parent instantiates it). LvsError when the folder is there and its
    symbol is missing or unreadable."""
    folder = ROOT / "circuits" / cell
    if not folder.is_dir():
        return None, (f"port order of {cell}: it is no block of circuits/ (no symbol that a parent instantiates it "
                      f"by), so its .subckt order is held against nothing")
    sym = folder / f"{cell}.sym"
    return symbol_ports(sym), f"the symbol {sym.relative_to(ROOT)}"


def pin_name_messages(xref: dict, cell: str, sch_ports: list[str] | None = None) -> list[str]:
    """Pins of the top cell the comparer paired with a pin of ANOTHER name: 'stage: pin in (layout) pairs with out
    (schematic)' (the schematic's name as its .subckt line spells it, from `sch_ports`). Names are compared as
    KLayout does, case aside."""
    spell = {p.upper(): p for p in (sch_ports or [])}
    out = []
    for c in xref["circuits"]:
        if (c["layout"] or "").upper() != cell.upper():
            continue
        for lay, sch, _ in c["pins"]:
            if lay is not None and sch is not None and lay.upper() != sch.upper():
                out.append(f"{c['layout']}: pin {lay} (layout) pairs with {spell.get(sch.upper(), sch)} (schematic)")
    return out


def port_order_messages(cell: str, sch_ports: list[str], where: str, order: list[str], order_from: str) -> list[str]:
    """The .subckt line's ports (`sch_ports`, at `where`: 'file:line') against the block's pin order (`order`, from
    `order_from`): one message per place where they differ, naming the two pins, e.g. 'stage: pin in (layout)
    pairs with out (schematic): port 1 of the .subckt line (x.spice:2) is out, where the symbol circuits/stage/
    stage.sym has in'. The layout's pin there is the one of the symbol's name: a parent wires its net to that
    place of the instance, which reaches the layout at the label of the symbol's pin name."""
    out = []
    for k in range(max(len(sch_ports), len(order))):
        s = sch_ports[k] if k < len(sch_ports) else None
        o = order[k] if k < len(order) else None
        if s is not None and o is not None and s.upper() == o.upper():
            continue
        if o is None:
            out.append(f"{cell}: port {k + 1} of the .subckt line ({where}) is {s}, where {order_from} has no pin "
                       f"(it has {len(order)})")
        elif s is None:
            out.append(f"{cell}: pin {o} of {order_from} (place {k + 1}) is not on the .subckt line ({where}: "
                       f"{len(sch_ports)} ports)")
        else:
            out.append(f"{cell}: pin {o} (layout) pairs with {s} (schematic): port {k + 1} of the .subckt line "
                       f"({where}) is {s}, where {order_from} has {o}")
    return out


# ------------------------------------------------------------------------------ reading a run
def read_xref(stdout: str, source: str = "the .lvsdb reader's output") -> dict:
    """The cross-reference the _XREF reader printed (its `LUMNET_XREF {json}` line). LvsError naming `source` when
    there is no such line, the .lvsdb has no cross-reference, or the line does not parse or holds an item of
    another shape than [layout, schematic, status] with a status we know."""
    if any(ln.strip() == "LUMNET_NO_XREF" for ln in stdout.splitlines()):
        raise LvsError(f"{source}: the .lvsdb holds no cross-reference section (the compare did not run or the file "
                       f"was cut before it)")
    lines = [ln for ln in stdout.splitlines() if ln.startswith("LUMNET_XREF ")]
    if len(lines) != 1:
        raise LvsError(f"{source}: {'no' if not lines else len(lines)} LUMNET_XREF line(s): the cross-reference "
                       f"was not read")
    try:
        x = json.loads(lines[0][len("LUMNET_XREF "):])
    except json.JSONDecodeError as e:
        raise LvsError(f"{source}: the LUMNET_XREF line does not parse ({e.msg} at column "
                       f"{e.pos + len('LUMNET_XREF ') + 1})") from None
    _check_xref(x, source)
    return x


def _check_xref(x, source: str) -> None:
    if not isinstance(x, dict) or not isinstance(x.get("circuits"), list):
        raise LvsError(f"{source}: the cross-reference has no list of circuits")
    for i, c in enumerate(x["circuits"]):
        if not isinstance(c, dict) or not {"layout", "schematic", "status"} <= set(c):
            raise LvsError(f"{source}: circuit {i + 1} of the cross-reference lacks layout/schematic/status")
        cname = c["layout"] or c["schematic"]
        for kind in ("nets", "devices", "pins", "subcircuits"):
            if not isinstance(c.get(kind), list):
                raise LvsError(f"{source}: circuit {cname}: no list of {kind} in the cross-reference")
            for item in c[kind]:
                if not (isinstance(item, list) and len(item) == 3 and isinstance(item[2], str)):
                    raise LvsError(f"{source}: circuit {cname}: an item of {kind} is not [layout, schematic, "
                                   f"status]: {str(item)[:120]}")
                if kind == "devices":
                    for d in item[:2]:
                        if d is not None and not (isinstance(d, dict) and {"name", "model", "params"} <= set(d)):
                            raise LvsError(f"{source}: circuit {cname}: a device without name/model/params: "
                                           f"{str(d)[:120]}")


def log_verdict(out: str) -> bool | None:
    """The kit deck's verdict line in the LVS output: True (netlists match), False (they don't), None (neither or
    both: the run did not finish). run_lvs.py and klayout exit 0 either way, so only this line tells."""
    says_match, says_nomatch = _MATCH in out, _NOMATCH in out
    return None if says_match == says_nomatch else says_match


def verdict(says_match: bool, xref: dict, entries: list[str], cell: str, *, tol_rel: float = TOL_REL,
            names: dict[str, str] | None = None, sch_ports: list[str] | None = None,
            port_order: list[str] | None = None) -> tuple[bool, list[str]]:
    """The LVS gate: (match, mismatches). A match only when the log says so (log_verdict), every item of the
    .lvsdb cross-reference (the _XREF reader's JSON) is a match on both sides, the comparer wrote no error
    (_log_entries), every pin pairs by name and `port_order` (port_order_messages) is empty. The mismatches lead
    with the devices drawn at another size (parameter_messages, at the run's `tol_rel`; `names`: schematic_names of
    the schematic netlist), then the pins (pin_name_messages with `sch_ports`, then `port_order`), then the rest."""
    mism = parameter_messages(xref, tol_rel, names) + pin_name_messages(xref, cell, sch_ports) + \
        list(port_order or []) + _mismatches(xref, cell, tol_rel) + [m for m in entries if not m.startswith("warning")]
    if not says_match and not mism:
        mism = ["netlists don't match (see the .lvsdb; no single item flagged)"]
    return bool(says_match) and not mism, mism


def parse(lvsdb: str | Path, out: str | Path, cell: str, schematic: str | Path, *, tol_rel: float = TOL_REL,
          ports: list[str] | None = None, extracted: str | Path | None = None, gds: str | Path | None = None,
          seconds: float = 0.0) -> LvsResult:
    """The verdict of a run from its files: `lvsdb` (the .lvsdb), `out` (what the deck printed: lumnet_lvs.out),
    the schematic netlist it was compared against, and the block's port order (`ports`, default block_ports(cell)).
    LvsError naming the file when one is missing or empty, the output has no verdict or our tolerance line, or the
    .lvsdb cannot be read or has no cross-reference. `extracted` (default <lvsdb stem>_extracted.cir beside it)
    must exist too: the extracted view is built from it."""
    lvsdb, out, schematic = Path(lvsdb), Path(out), Path(schematic)
    extracted = Path(extracted) if extracted is not None else lvsdb.with_name(f"{lvsdb.stem}_extracted.cir")
    for f, what in ((out, "the LVS output"), (schematic, "the schematic netlist"), (lvsdb, "the LVS report (.lvsdb)"),
                    (extracted, "the extracted netlist")):
        if not f.is_file():
            raise LvsError(f"{f}: {what} is missing (was not written)")
        if f.stat().st_size == 0:
            raise LvsError(f"{f}: {what} is empty")
    text = out.read_text(errors="replace")
    says_match = log_verdict(text)
    if says_match is None:
        tail = "\n".join(text.strip().splitlines()[-6:])
        raise LvsError(f"{out}: no verdict ('{_MATCH}' or '{_NOMATCH}', exactly one of them): the LVS run did not "
                       f"finish:\n{tail}")
    if "LUMNET: res_topmetal2 compare tolerance" not in text and "LUMNET: no res_topmetal2" not in text:
        raise LvsError(f"{out}: signoff/lumnet.lvs did not say its res_topmetal2 tolerance (compare not wrapped)")
    sch_text = schematic.read_text(errors="replace")
    sch_ports, line_no = subckt_ports(sch_text, cell, str(schematic))
    notes, order_msgs = [], []
    if ports is not None:
        order, order_from = list(ports), "the block's pin order given to LVS"
    else:
        order, order_from = block_ports(cell)
    if order is None:
        notes.append(order_from)
    else:
        order_msgs = port_order_messages(cell, sch_ports, f"{schematic}:{line_no}", order, order_from)
    x = subprocess.run([kit.python_exe(), "-c", _XREF, str(lvsdb)], env=_env(lvsdb.parent), capture_output=True,
                       text=True, timeout=600)
    if x.returncode != 0:
        err = [ln for ln in x.stderr.strip().splitlines() if ln.strip()]
        raise LvsError(f"{lvsdb}: KLayout cannot read it ({err[-1][-300:] if err else 'no message'})")
    xref = read_xref(x.stdout, str(lvsdb))
    match, mism = verdict(says_match, xref, _log_entries(lvsdb), cell, tol_rel=tol_rel,
                          names=schematic_names(sch_text), sch_ports=sch_ports, port_order=order_msgs)
    devices, pairs = [], []
    for c in xref["circuits"]:
        if c["layout"] == cell:
            devices = [(d[0]["name"], d[0]["model"], d[0]["params"]) for d in c["devices"] if d[0]]
            pairs = [(d[1]["name"] if d[1] else None, d[0]["name"] if d[0] else None,
                      (d[0] or d[1])["model"], d[0]["params"] if d[0] else {}) for d in c["devices"]]
    return LvsResult(gds=Path(gds) if gds is not None else None, cell=cell, schematic=schematic, run_dir=lvsdb.parent,
                     match=match, mismatches=mism, extracted=extracted, lvsdb=lvsdb, log=out, devices=devices,
                     seconds=seconds, pairs=pairs, notes=notes)


def _env(run_dir: Path) -> dict[str, str]:
    """kit.env() with TMPDIR in the run folder: the kit's PCell code writes fixed names in /tmp at each KLayout
    start, so two runs at once must not share it."""
    e = kit.env()
    tmp = Path(run_dir) / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    e["TMPDIR"] = str(tmp)
    return e


def run(gds: str | Path, cell: str, schematic: str | Path, *, run_dir: str | Path | None = None,
        tol_rel: float = TOL_REL, options: dict[str, str] | None = None,
        ports: list[str] | None = None) -> LvsResult:
    """LVS of `cell` in `gds` against the SPICE netlist `schematic` (its .subckt named like the cell), judged by
    parse().

    options: more kit switches, e.g. {'no_series_res': 'true'} (the names run_lvs.py passes with -rd).
    ports: the block's pin order (default: its symbol, see block_ports).
    """
    kit.require(kit.LVS_DECK, tools=("klayout",))
    gds = Path(gds).resolve()
    schematic = Path(schematic).resolve()
    for p, what in ((gds, "GDS"), (schematic, "schematic netlist")):
        if not p.is_file():
            raise LvsError(f"{what} {p} not found")
    subckt_ports(schematic.read_text(errors="replace"), cell, str(schematic))
    if run_dir is None:
        run_dir = BUILD / "lvs" / f"{gds.stem}_{cell}"
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    base = gds.stem
    lvsdb, log, ext = run_dir / f"{base}.lvsdb", run_dir / f"{base}.log", run_dir / f"{base}_extracted.cir"
    sw = {
        "run_mode": "deep", "no_net_names": "false", "spice_comments": "false", "net_only": "false",
        "top_lvl_pins": "false", "no_simplify": "false", "no_series_res": "false", "no_parallel_res": "false",
        "combine_devices": "false", "purge": "false", "purge_nets": "false", "topcell": cell,
        "input": str(gds), "schematic": str(schematic), "ignore_top_ports_mismatch": "false",
        "report": str(lvsdb), "log": str(log), "target_netlist": str(ext), "lumnet_tol_rel": repr(float(tol_rel)),
    }
    sw.update(options or {})
    cmd = ["klayout", "-b", "-r", str(DECK)]
    for k, v in sw.items():
        cmd += ["-rd", f"{k}={v}"]
    t0 = time.time()
    try:
        p = subprocess.run(cmd, cwd=run_dir, env=_env(run_dir), capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LvsError(f"LVS on {gds}:{cell} did not finish in {TIMEOUT_S} s (run folder {run_dir})") from None
    secs = time.time() - t0
    out = p.stdout + p.stderr
    out_file = run_dir / "lumnet_lvs.out"
    out_file.write_text(out)
    tail = "\n".join(out.strip().splitlines()[-12:])
    if p.returncode != 0:
        raise LvsError(f"LVS on {gds}:{cell} failed (klayout exit {p.returncode}); see {out_file}:\n{tail}")
    return parse(lvsdb, out_file, cell, schematic, tol_rel=tol_rel, ports=ports, extracted=ext, gds=gds,
                 seconds=secs)
