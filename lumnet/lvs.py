"""Run LVS (the kit deck wrapped by signoff/lumnet.lvs) on a GDS cell against a schematic SPICE netlist.

    res = lvs.run("build/x.gds", "tline_bend", "tests/cases/tline_bend.spice")
    res.match            True only when the log says the netlists match AND the .lvsdb cross-reference agrees
    res.mismatches       short list: devices drawn at another size first ('stage: device Q1: Nx 4 (layout) vs
                         5 (schematic)'), then unmatched nets / devices / pins / circuits
    res.extracted        the extracted layout netlist (res_topmetal2 with L and W, to re-model the lines)
    res.devices          [(name, model, {param: value})] of the extracted top circuit

signoff/lumnet.lvs is run with `klayout -b -r` and the same -rd variables the kit's run_lvs.py passes to the
kit deck (run_lvs.py always runs its own deck file, so it cannot take ours). run_lvs.py exits 0 on a
mismatch; so do we: a mismatch is `match=False`, a run that did not finish raises LvsError.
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
S = db.NetlistCrossReference
def st(s):
    return {S.Match: "match", S.NoMatch: "nomatch", S.Skipped: "skipped", S.MatchWithWarning: "warning",
            S.Mismatch: "mismatch"}.get(s, str(s))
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
    gds: Path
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

    def layout_params(self, schematic_name: str) -> dict:
        """Parameters of the layout device paired with schematic device `schematic_name` (e.g. 'Tla')."""
        for s, _, _, prm in self.pairs:
            if s and s.lower() == schematic_name.lower():
                return prm
        raise KeyError(f"LVS: no layout device paired with schematic device {schematic_name}")

    def summary(self) -> str:
        if self.match:
            return f"LVS match ({self.seconds:.1f} s)"
        return "LVS NO MATCH: " + "; ".join(self.mismatches[:12])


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
    tolerance after it: 'L 95.15 (layout) vs 86.5 (schematic), +10.0 % (tolerance 1 %)'."""
    s = f"{param} {lay:.6g} (layout) vs {sch:.6g} (schematic)"
    if rel > DEFAULT_REL and sch:
        s += f", {(lay - sch) / abs(sch) * 100:+.1f} % (tolerance {rel * 100:g} %)"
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


def _mismatches(xref: dict, cell: str, tol_rel: float = TOL_REL, names: dict[str, str] | None = None) -> list[str]:
    """Every item the cross-reference flags; devices at another size first (parameter_messages), then nets, the
    devices otherwise flagged, pins and subcircuits."""
    out = parameter_messages(xref, tol_rel, names)
    if not xref["circuits"]:
        out.append(f"layout cell {cell}: nothing compared - the extracted circuit is empty (no device between "
                   f"its pins, e.g. a cut line) and the schematic top was flattened away")
    for c in xref["circuits"]:
        cname = c["layout"] or c["schematic"]
        if c["status"] not in ("match", "warning"):
            if c["layout"] is None or c["schematic"] is None:
                out.append(f"circuit {cname}: only in {'schematic' if c['layout'] is None else 'layout'}")
        for lay, sch, s in c["nets"]:
            if s not in ("match", "warning", "skipped"):
                if lay is None:
                    out.append(f"{cname}: net {sch} unmatched (schematic only)")
                elif sch is None:
                    out.append(f"{cname}: net {lay} unmatched (layout only)")
                else:
                    out.append(f"{cname}: net {lay} / {sch}: {s}")
        for lay, sch, s in c["devices"]:
            # a device pair 'warning' is a pair at other parameters or of another class (a mismatch to KLayout)
            if s in ("match", "skipped"):
                continue
            if lay is None:
                out.append(f"{cname}: device {sch['name']} {sch['model']} {_params(sch)} missing in layout")
            elif sch is None:
                out.append(f"{cname}: device {lay['name']} {lay['model']} {_params(lay)} extra in layout")
            elif s == "mismatch":
                out.append(f"{cname}: device {lay['name']}/{sch['name']} {lay['model']} {_params(lay)} "
                           f"connected otherwise than in the schematic ({s})")
            elif lay["model"].lower() == sch["model"].lower() and not parameter_differences(lay, sch, tol_rel):
                # flagged by the comparer at a tolerance we do not know of: say what each side has
                out.append(f"{cname}: device {lay['name']}/{sch['name']} {lay['model']} parameters "
                           f"layout {_params(lay)} vs schematic {_params(sch)} ({s})")
        for lay, sch, s in c["pins"]:
            if s not in ("match", "warning", "skipped"):
                out.append(f"{cname}: pin {lay or '-'} / {sch or '-'} {s}")
        for lay, sch, s in c["subcircuits"]:
            if s not in ("match", "warning", "skipped"):
                out.append(f"{cname}: subcircuit {lay or '-'} / {sch or '-'} {s}")
    return out


def read_xref(stdout: str) -> dict | None:
    """The cross-reference the _XREF reader printed (its `LUMNET_XREF {json}` line), None when there is none."""
    line = next((ln for ln in stdout.splitlines() if ln.startswith("LUMNET_XREF ")), None)
    return None if line is None else json.loads(line[len("LUMNET_XREF "):])


def log_verdict(out: str) -> bool | None:
    """The kit deck's verdict line in the LVS output: True (netlists match), False (they don't), None (neither or
    both: the run did not finish). run_lvs.py and klayout exit 0 either way, so only this line tells."""
    says_match, says_nomatch = _MATCH in out, _NOMATCH in out
    return None if says_match == says_nomatch else says_match


def verdict(says_match: bool, xref: dict, entries: list[str], cell: str, *, tol_rel: float = TOL_REL,
            names: dict[str, str] | None = None) -> tuple[bool, list[str]]:
    """The LVS gate: (match, mismatches). A match only when the log says so (log_verdict) AND neither the
    .lvsdb cross-reference (the _XREF reader's JSON) nor the comparer's error messages (_log_entries) flag anything.
    The mismatches lead with the devices drawn at another size (parameter_messages, at the run's `tol_rel`;
    `names`: schematic_names of the schematic netlist)."""
    mism = _mismatches(xref, cell, tol_rel, names) + [m for m in entries if not m.startswith("warning")]
    if not says_match and not mism:
        mism = ["netlists don't match (see the .lvsdb; no single item flagged)"]
    return says_match and not mism, mism


def run(gds: str | Path, cell: str, schematic: str | Path, *, run_dir: str | Path | None = None,
        tol_rel: float = TOL_REL, options: dict[str, str] | None = None) -> LvsResult:
    """LVS of `cell` in `gds` against the SPICE netlist `schematic` (its .subckt named like the cell).

    options: more kit switches, e.g. {'no_series_res': 'true'} (the names run_lvs.py passes with -rd).
    """
    kit.require(kit.LVS_DECK, tools=("klayout",))
    gds = Path(gds).resolve()
    schematic = Path(schematic).resolve()
    for p, what in ((gds, "GDS"), (schematic, "schematic netlist")):
        if not p.is_file():
            raise LvsError(f"{what} {p} not found")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", schematic.read_text(), re.I | re.M):
        raise LvsError(f"{schematic}: no '.subckt {cell}' (the top circuit must be named like the layout cell)")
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
        p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LvsError(f"LVS on {gds}:{cell} did not finish in {TIMEOUT_S} s (run folder {run_dir})") from None
    secs = time.time() - t0
    out = p.stdout + p.stderr
    (run_dir / "lumnet_lvs.out").write_text(out)
    tail = "\n".join(out.strip().splitlines()[-12:])
    if p.returncode != 0:
        raise LvsError(f"LVS on {gds}:{cell} failed (klayout exit {p.returncode}); see {run_dir}/lumnet_lvs.out:\n{tail}")
    says_match = log_verdict(out)
    if says_match is None:
        raise LvsError(f"LVS on {gds}:{cell}: no verdict in the log ({run_dir}/lumnet_lvs.out):\n{tail}")
    if "LUMNET: res_topmetal2 compare tolerance" not in out and "LUMNET: no res_topmetal2" not in out:
        raise LvsError(f"LVS on {gds}:{cell}: signoff/lumnet.lvs did not set its tolerance (compare not wrapped)")
    for f in (lvsdb, ext):
        if not f.is_file():
            raise LvsError(f"LVS on {gds}:{cell}: {f} was not written")
    x = subprocess.run([kit.python_exe(), "-c", _XREF, str(lvsdb)], env=kit.env(), capture_output=True,
                       text=True, timeout=600)
    xref = read_xref(x.stdout) if x.returncode == 0 else None
    if xref is None:
        raise LvsError(f"could not read {lvsdb}: {x.stderr.strip()[-800:]}")
    match, mism = verdict(says_match, xref, _log_entries(lvsdb), cell, tol_rel=tol_rel,
                          names=schematic_names(schematic.read_text(errors="replace")))
    devices, pairs = [], []
    for c in xref["circuits"]:
        if c["layout"] == cell:
            devices = [(d[0]["name"], d[0]["model"], d[0]["params"]) for d in c["devices"] if d[0]]
            pairs = [(d[1]["name"] if d[1] else None, d[0]["name"] if d[0] else None,
                      (d[0] or d[1])["model"], d[0]["params"] if d[0] else {}) for d in c["devices"]]
    return LvsResult(gds=gds, cell=cell, schematic=schematic, run_dir=run_dir, match=match, mismatches=mism,
                     extracted=ext, lvsdb=lvsdb, log=log, devices=devices, seconds=secs,
                     pairs=pairs)
