"""Post-layout netlist of a block: kit devices + extracted interconnect C + our lines re-inserted.

Flow (see signoff/EXTRACTION.md):
  1. `extraction_copy`: copy the GDS, remove the line marker TopMetal2.res (134/29) and the TopMetal2 under it,
     and label each line end on TopMetal2 text (134/25) so the two ends become separate, named nets.
  2. `run_kpex`: klayout-pex, 2.5D engine, --mode CC, --blackbox true (npn13G2 / cap_cmim stay kit model calls).
  3. `parse_spice` + `subckt`: an ngspice subcircuit with the caller's pin order, the kit devices, the extracted
     capacitors, and each line as `X<name> <end1> <end2> <gnd> cpw_w<W> l=<L>u` (L = the LVS marker length; the
     subcircuit's default `stub` adds the two drawn signal stubs: l + 2*stub, circuits/tline/README.md).

kpex lives in its own Python >= 3.12 venv (build/venv-kpex, made by the Makefile from Debian's python3.13); LUMNET_KPEX overrides the path.
The GDS surgery runs in the kit's Python with the klayout module (kit.python_exe()).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .spice import logical_lines as _lines
from .spice import spice_value

ROOT = Path(__file__).resolve().parent.parent
KPEX_VENV = ROOT / "build" / "venv-kpex"
KPEX_VERSION = "0.6.12"      # the version measured to work (see signoff/EXTRACTION.md)
TIMEOUT_S = 1800             # a hung extraction is a failure
MARKER = (134, 29)           # TopMetal2.res: the line body
TM2, TM2_TEXT = (134, 0), (134, 25)

# kit devices as they come out of kpex's LVS -> how ngspice calls them (pin order, kept parameters)
DEVICES = {
    "npn13g2": ("npn13G2", 4, ("Nx",)),
    "cap_cmim": ("cap_cmim", 2, ("w", "l")),
    "rppd": ("rppd", 3, ("w", "l", "b")),
}


class PexError(RuntimeError):
    """Bad input, or the extraction / its netlist is not what we expect."""


class KpexMissing(PexError):
    """The kpex venv is not installed (CI must install it: not a skip)."""


@dataclass(frozen=True)
class Line:
    name: str
    end1: str
    end2: str
    l_um: float
    w_um: float
    stub_um: float | None = None     # None: the subcircuit's default (a signal stub at both ends)

    def card(self, gnd: str) -> str:
        """The line's call: l_um + 2 stubs (the subcircuit's default stub, or `stub_um` where an end stub is ground
        metal, as on a line that ends on the ground)."""
        stub = "" if self.stub_um is None else f" stub={_num(self.stub_um)}u"
        return f"X{self.name} {self.end1} {self.end2} {gnd} {cpw_name(self.w_um)} l={_num(self.l_um)}u{stub}"


@dataclass
class KpexRun:
    netlist: Path          # *_k25d_pex_netlist.spice
    csv: Path              # *_k25d_pex_netlist.csv
    seconds: float
    log: Path


@dataclass
class Netlist:
    name: str
    pins: list[str]
    devices: list[tuple[str, str, list[str], dict[str, str]]] = field(default_factory=list)  # name, model, nodes, params
    caps: list[tuple[str, str, str, float]] = field(default_factory=list)                     # name, a, b, farad
    other: list[str] = field(default_factory=list)                                            # lines not understood


def _num(x: float) -> str:
    return f"{x:g}"


def cpw_name(w_um: float) -> str:
    """Line subcircuit name, as lumnet/cpw.py names it: cpw_w6, cpw_w6p5."""
    return f"cpw_w{w_um:g}".replace(".", "p")


# ---------------------------------------------------------------- 1. extraction copy

_SURGERY = r"""
import json, sys
import klayout.db as db
a = json.loads(sys.argv[1])
ly = db.Layout(); ly.read(a["src"])
top = ly.cell(a["cell"])
if top is None:
    print("ERR cell " + a["cell"] + " not in " + a["src"]); sys.exit(3)
tm2 = ly.find_layer(*a["tm2"]); mk = ly.find_layer(*a["marker"])
if mk is None or tm2 is None:
    print("ERR no marker 134/29 or no TopMetal2 in " + a["src"]); sys.exit(3)
marker = db.Region(top.begin_shapes_rec(mk)).merged()
metal = db.Region(top.begin_shapes_rec(tm2)).merged()
kept = (metal - marker).merged()
removed = (metal & marker).area() * ly.dbu ** 2
for ci in top.called_cells() + [top.cell_index()]:
    ly.cell(ci).shapes(tm2).clear(); ly.cell(ci).shapes(mk).clear()
top.shapes(tm2).insert(kept)
txt = ly.layer(*a["text"])
d = int(round(0.05 / ly.dbu))
for (x, y, net) in a["ends"]:
    p = db.Point(int(round(x / ly.dbu)), int(round(y / ly.dbu)))
    touch = kept.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    if touch.count() != 1:
        print("ERR line end %s at (%g, %g) um touches %d TopMetal2 shapes after the marker is removed (want 1)"
              % (net, x, y, touch.count())); sys.exit(4)
    poly = list(touch.each())[0]
    for q in (p, db.Point(p.x + d, p.y), db.Point(p.x - d, p.y), db.Point(p.x, p.y + d), db.Point(p.x, p.y - d)):
        if poly.inside(q) and not db.Region(poly).edges().interacting(db.Region(db.Box(q.x-1, q.y-1, q.x+1, q.y+1))).count():
            top.shapes(txt).insert(db.Text(net, db.Trans(q))); break
    else:
        print("ERR line end %s at (%g, %g) um: no point inside TopMetal2 within 50 nm" % (net, x, y)); sys.exit(4)
ly.write(a["dst"])
print("OK removed_um2=%g markers=%d" % (removed, marker.count()))
"""


def extraction_copy(gds: Path, out: Path, cell: str, ends: list[tuple[float, float, str]]) -> float:
    """Write `out`: `gds` without the line marker and the TopMetal2 under it, line ends labelled.

    `ends` = [(x_um, y_um, netname)], each point on a line end (e.g. on the marker edge). Returns the removed
    TopMetal2 area in um^2. Raises PexError naming the file on bad input.
    """
    gds, out = Path(gds), Path(out)
    if not gds.exists():
        raise PexError(f"{gds}: GDS not found")
    names = [n for _, _, n in ends]
    bad = [n for n in names if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", n)]
    if bad or len(set(names)) != len(names):
        raise PexError(f"{gds}: line-end net names must be unique identifiers, got {names}")
    out.parent.mkdir(parents=True, exist_ok=True)
    args = {"src": str(gds), "dst": str(out), "cell": cell, "ends": [list(e) for e in ends],
            "tm2": list(TM2), "marker": list(MARKER), "text": list(TM2_TEXT)}
    ok, why = kit.run_script(_SURGERY, json.dumps(args))
    if ok is None:
        raise PexError(f"{gds}: extraction copy failed: {why}")
    return float(ok.split("removed_um2=")[1].split()[0])


# ---------------------------------------------------------------- 2. kpex

def kpex_exe() -> Path:
    exe = Path(os.environ.get("LUMNET_KPEX", KPEX_VENV / "bin" / "kpex"))
    if not exe.exists():
        raise KpexMissing(f"kpex not found at {exe}{' (LUMNET_KPEX)' if 'LUMNET_KPEX' in os.environ else ''}: the venv {KPEX_VENV} is missing; make it with "
                          f"`make kpex` (Debian's python3.13 -m venv, then pip install klayout-pex=={KPEX_VERSION}; "
                          f"or set LUMNET_KPEX)")
    return exe


LOG_NAME = "kpex_run.log"      # written first in every kpex run folder: a folder without it is not one of ours


def empty_run_folder(out_dir: Path) -> None:
    """Make `out_dir` an empty kpex run folder: create it, or empty one that an earlier run made (it holds
    LOG_NAME). A folder that holds anything else is refused (PexError): emptying it could remove another step's
    files."""
    kit.empty_run_folder(out_dir, LOG_NAME, PexError, "kpex run folder", "; give the extraction a folder of its own")


def kpex_netlist(out_dir: Path, gds: Path, cell: str, started: float) -> Path:
    """The netlist this kpex run wrote: <out_dir>/<gds stem>__<cell>/<cell>_k25d_pex_netlist.spice, written after
    `started` (time.time()) and not empty. PexError naming the folder otherwise: no fallback to any other
    netlist."""
    run_dir = Path(out_dir) / f"{Path(gds).stem}__{cell}"           # kpex's run folder: <gds stem>__<cell>
    net = run_dir / f"{cell}_k25d_pex_netlist.spice"
    if not net.is_file():
        there = sorted(str(p.relative_to(out_dir)) for p in Path(out_dir).rglob("*.spice"))
        raise PexError(f"{run_dir}: kpex wrote no {net.name}" + (f" (SPICE files there: {', '.join(there)})"
                                                                 if there else ""))
    if net.stat().st_mtime < started - 1.0:          # 1 s for the file system's clock steps
        raise PexError(f"{run_dir}: {net.name} is older than this run (written "
                       f"{time.strftime('%Y-%m-%d %H:%M:%S', time.localtime(net.stat().st_mtime))}): a stale netlist")
    if not net.read_text(errors="replace").strip():
        raise PexError(f"{run_dir}: {net.name} is empty")
    return net


def run_kpex(gds: Path, cell: str, out_dir: Path, threads: int = 1, mode: str = "CC",
             blackbox: bool = True) -> KpexRun:
    """kpex 2.5D extraction into `out_dir` (emptied first); returns the SPICE netlist this run wrote."""
    exe = kpex_exe()
    kit.require(tools=("klayout",))          # kpex runs its LVS with the klayout binary on PATH
    out_dir = Path(out_dir)
    empty_run_folder(out_dir)
    cmd = [str(exe), "extract", "--pdk", "ihp-sg13g2", "--gds", str(Path(gds).resolve()), "--cell", cell,
           "--2.5D", "--mode", mode, "--blackbox", "true" if blackbox else "false",
           "--out-dir", str(out_dir.resolve()), "--threads", str(threads)]
    env = kit.env()
    env.pop("VIRTUAL_ENV", None)
    log = out_dir / LOG_NAME
    log.write_text(" ".join(cmd) + "\n")
    started, t0 = time.time(), time.monotonic()
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, env=env, timeout=TIMEOUT_S, cwd=out_dir)
    except subprocess.TimeoutExpired as e:
        raise PexError(f"{gds}: kpex did not finish within {TIMEOUT_S} s (run folder {out_dir})") from e
    dt = time.monotonic() - t0
    log.write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    if p.returncode != 0:
        errs = [ln.strip() for ln in (p.stdout + p.stderr).splitlines() if "ERROR" in ln or "rror:" in ln]
        raise PexError(f"{out_dir}: kpex failed on {gds} (exit {p.returncode}, log {log}): "
                       f"{' | '.join(errs)[:500]}")
    net = kpex_netlist(out_dir, gds, cell, started)
    return KpexRun(net, net.with_suffix(".csv"), dt, log)


# ---------------------------------------------------------------- 3. netlist

def parse_spice(path: Path, cell: str) -> Netlist:
    """Read kpex's SPICE netlist: subcircuit `cell` with X (kit devices), C (parasitics), R lines. PexError naming
    the file (and line) when it is missing or empty, holds no .subckt `cell`, ends before its .ends, or holds a
    device or a value it cannot read; lines of other kinds are kept in `other` (subckt refuses them)."""
    path = Path(path)
    if not path.is_file():
        raise PexError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise PexError(f"{path}: empty netlist")
    nl: Netlist | None = None
    ended = False
    for ln, s in _lines(text):
        tok = s.split()
        key = tok[0].lower()
        if key == ".subckt":
            if tok[1] == cell:
                nl = Netlist(tok[1], tok[2:])
            continue
        if nl is None or key in (".end", ".include", ".lib", ".param", ".option", ".options"):
            continue
        if key == ".ends":
            ended = True
            break
        kind = key[0]
        if kind == "c" and len(tok) >= 4:
            try:
                nl.caps.append((tok[0], tok[1], tok[2], spice_value(tok[3])))
            except ValueError:
                raise PexError(f"{path}:{ln}: capacitor value not understood: {s}") from None
        elif kind == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            prm = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            model = pos[-1]
            spec = DEVICES.get(model.lower())
            if spec is None:
                raise PexError(f"{path}:{ln}: device model '{model}' is not a known kit device "
                               f"({', '.join(v[0] for v in DEVICES.values())}): {s}")
            if len(pos) - 1 != spec[1]:
                raise PexError(f"{path}:{ln}: {model} with {len(pos) - 1} pins, want {spec[1]}: {s}")
            nl.devices.append((tok[0], spec[0], pos[:-1], prm))
        else:
            nl.other.append(f"{path.name}:{ln}: {s}")
    if nl is None:
        raise PexError(f"{path}: no .subckt {cell}")
    if not ended:
        raise PexError(f"{path}: .subckt {cell} has no .ends: the netlist is cut short")
    return nl


def fold_floating(caps: list[tuple[str, str, str, float]], attached: set[str]
                  ) -> tuple[list[tuple[str, str, str, float]], list[str]]:
    """Remove nets that touch only capacitors (floating metal, e.g. a poly resistor body that the device replaces)
    by star-mesh reduction: a floating node k with C_ki to nodes i adds C_ki*C_kj/sum_k C_k between each pair
    i, j. Exact for a capacitor-only node at every frequency; without it the DC matrix is singular."""
    from collections import defaultdict
    net: dict[tuple[str, str], float] = defaultdict(float)
    for _, a, b, c in caps:
        net[tuple(sorted((a, b)))] += c
    folded = []
    while True:
        nodes = {x for pair in net for x in pair}
        free = sorted(x for x in nodes if x not in attached)
        if not free:
            break
        k = free[0]
        nb = {(a if b == k else b): c for (a, b), c in net.items() if k in (a, b)}
        for pair in [p for p in net if k in p]:
            del net[pair]
        tot = sum(nb.values())
        others = sorted(nb)
        for i, a in enumerate(others):
            for b in others[i + 1:]:
                net[tuple(sorted((a, b)))] += nb[a] * nb[b] / tot
        folded.append(k)
    out = [(f"f{i}", a, b, c) for i, ((a, b), c) in enumerate(sorted(net.items())) if c > 0]
    return out, folded


def subckt(nl: Netlist, name: str, pins: list[str], lines: list[Line], gnd: str,
           rename: dict[str, str] | None = None, source: str = "") -> str:
    """ngspice subcircuit text: pins in the caller's order, kit devices, extracted C, lines re-inserted.

    `rename` maps extracted net names to ours (e.g. {'sub!': 'gnd', 'VSUBS': 'gnd'}: kpex calls the substrate
    under the interconnect VSUBS and the HBT substrate pin net sub!). Nets not named by a pin stay internal.
    """
    ren = {"VSUBS": gnd, "sub!": gnd}
    ren.update(rename or {})
    where = source or nl.name
    if nl.other:
        raise PexError(f"{where}: lines the post-layout netlist does not model: {nl.other[:3]}")
    # a net carrying several labels comes out as 'a|b': one net, any of its labels names it
    wanted = set(pins) | {e for ln in lines for e in (ln.end1, ln.end2)} | {gnd}
    alias: dict[str, str] = {}
    for net in {x for _, _, nodes, _ in nl.devices for x in nodes} | {x for c in nl.caps for x in c[1:3]} \
            | set(nl.pins):
        names = [ren.get(a, a) for a in net.split("|")]
        canon = next((a for a in names if a in pins), None) or next((a for a in names if a in wanted), names[0])
        for a in names:
            if a in wanted and alias.setdefault(a, canon) != canon:
                raise PexError(f"{where}: label '{a}' sits on two nets ({alias[a]}, {canon})")
        alias[net] = canon
    known = {alias[p] for p in nl.pins}
    for p in pins:
        if alias.get(p) not in known:
            raise PexError(f"{where}: pin '{p}' is not a labelled net of the extracted cell (labelled nets: "
                           f"{sorted(nl.pins)})")
    # a line end need not be a port of the extracted cell (kpex makes ports of some labelled nets only, e.g. not
    # of a tee that touches no device), but its label must have reached the netlist
    for ln in lines:
        for e in (ln.end1, ln.end2):
            if e not in alias:
                raise PexError(f"{where}: line {ln.name} end net '{e}' not in the extracted netlist "
                               f"(labelled nets: {sorted(nl.pins)})")
    if len({alias[p] for p in pins}) != len(pins):
        raise PexError(f"{where}: two pins of {pins} are one net in the layout ({sorted(nl.pins)})")

    def n(x: str) -> str:
        x = alias.get(x, x)
        return x if x in wanted else "pex_" + re.sub(r"[^A-Za-z0-9_]", "", x.replace("$", ""))

    def ident(x: str) -> str:
        return re.sub(r"[^A-Za-z0-9_]", "", x.replace("$", "_"))

    out = [f"* post-layout {name}: kpex 2.5D CC + lines re-inserted (lumnet/pex.py) from {where}",
           f".subckt {name} {' '.join(pins)}"]
    for dname, model, nodes, prm in nl.devices:
        keep = [f"{k}={prm[k]}" for k in DEVICES[model.lower()][2] if k in prm]
        if prm.get("m", "1") not in ("1", "1.0"):
            keep.append(f"m={prm['m']}")
        out.append(f"X{ident(dname[1:])} {' '.join(n(x) for x in nodes)} {model} {' '.join(keep)}".rstrip())
    caps = [(ident(cname[1:]), n(a), n(b), c) for cname, a, b, c in nl.caps]
    caps = [x for x in caps if x[1] != x[2]]        # both ends folded onto one net (e.g. sub! and VSUBS -> gnd)
    attached = {n(x) for _, _, nodes, _ in nl.devices for x in nodes} | wanted
    caps, folded = fold_floating(caps, attached)
    tot, kept = 0.0, 0
    for cname, a, b, c in caps:
        tot, kept = tot + c, kept + 1
        out.append(f"C{cname} {a} {b} {c:.6g}")
    for ln in lines:
        out.append(Line(ln.name, n(ln.end1), n(ln.end2), ln.l_um, ln.w_um).card(n(gnd)))
    out.append(f".ends {name}")
    out.insert(1, f"* {len(nl.devices)} kit devices, {kept} capacitors ({tot * 1e15:.4g} fF), "
                  f"{len(lines)} lines; {len(folded)} floating conductors folded out: {' '.join(folded)}")
    return "\n".join(out) + "\n"


def extract(gds: Path, cell: str, name: str, pins: list[str], lines: list[Line],
            ends: list[tuple[float, float, str]], gnd: str, out_dir: Path, threads: int = 1,
            rename: dict[str, str] | None = None) -> tuple[str, KpexRun]:
    """The whole step: extraction copy, kpex, subcircuit text (also written to out_dir/<name>.pex.spice). What an
    earlier run left there (the copy, the netlist; kpex's folder out_dir/kpex is emptied by run_kpex) is removed
    first: a failed step leaves nothing that reads as its output."""
    out_dir = Path(out_dir)
    copy = out_dir / f"{Path(gds).stem}_pex.gds"
    for old in (copy, out_dir / f"{name}.pex.spice"):
        old.unlink(missing_ok=True)
    extraction_copy(gds, copy, cell, ends)
    run = run_kpex(copy, cell, out_dir / "kpex", threads=threads)
    text = subckt(parse_spice(run.netlist, cell), name, pins, lines, gnd, rename, source=str(run.netlist))
    (out_dir / f"{name}.pex.spice").write_text(text)
    return text, run
