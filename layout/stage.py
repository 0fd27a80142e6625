"""Layout of the block `stage` (one D-band cascode stage, IHP SG13G2), generated from its simulation netlist.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/stage.py \
        -rd netlist=build/stage/sch/stage.spice -rd out=build/stage/stage.gds -rd sidecar=build/stage/stage.json

Every size comes from the xschem netlist of circuits/stage/stage.sch (`.subckt stage in out vcc vbo gnd`):
HBT Nx, cmim w/l, rppd w/l/b, line width (model cpw_w<W>) and length l. The topology (which instance sits on
which net) must be the one the placement plan below is written for; any other netlist is refused with a message
naming the file and line. Devices are the kit's SG13_dev PCells (npn13G2, cmim, rppd); every HBT keeps the PCell
orientation. Lines are layout/tline.draw_line; their marker length is the schematic l. Via-stack instances
(circuits/viastack, model via_<bottom>_<top>) are read as shorts, as LVS reads them; every stack drawn here is
recorded in the sidecar (`stacks`: net, metals, vias per level, boxes, the device pin it reaches) for
lumnet/viastack.py, which holds the schematic's instances against them.

Plan (y up, origin at Q1's first emitter):
  core      Q1 under Q2 (shared substrate-tie ring), Q1 C -> Q2 E by a Metal2 strap; Q1 E (Metal2 plate) stacks up
            to the e1 pad and line Te runs right into the ground; Q1 B stacks down to pad b1 and Tser runs down to
            node a; Q2 C stacks up to pad c2 and Tla runs up and right to n1; Q2 B goes left in Metal1 to a stack
            onto Ccas's top plate (TopMetal1), buried under the ground.
  input     a: Tser from above, Tsh leaves to the left, Cin below (bottom plate = a, top plate = in), in feed to
            the bottom edge.
  output    n1 -> Ts1 -> Cs -> Ts2 -> n2 -> Tlb -> out (right edge); Tl1 from n1 up, then left to vcc (Cvcc at the
            tip, vcc feed to the left edge); Tl2 from n2 up one lane higher, then left to vbo (Cvbo at the tip,
            vbo feed to the top edge).
  bias      above Tla, between Tsh's tip (vb, Cvb) and vcc: Qr, Rref, Rbr, Rb, Rt in a row, Rbo lying along the
            bottom, Metal2 tracks / Metal3 drops, TopMetal1 for the long vb, vcc and vcas (corridor) feeds.
  ground    one TopMetal2 ground (the line ground strips merged with a block-wide plane, kept s = 8 um from every
            signal, with 3 um openings for Slt.c.TM2), the lines' walls and slotted Metal1 planes, cap skirts
            (Metal1..TopMetal1 rings stitching the cmim bottom plates down to a Metal1 patch), substrate tie at Qr.
  Every ground shape is clipped away from signal metal of the same layer (and from the devices); a ground via
  survives only where both its metals are ground with the enclosure the rules want.
"""
from __future__ import annotations

import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

_ROOT = Path(__file__).resolve().parent.parent
if str(_ROOT) not in sys.path:
    sys.path.insert(0, str(_ROOT))

from layout.tline import LineError, WallSpec, draw_line  # noqa: E402
from lumnet import viastack  # noqa: E402
from lumnet.cpw import CrossSection  # noqa: E402

CELL = "stage"
PINS = ["in", "out", "vcc", "vbo", "gnd"]
NOFILL = (1, 5, 8, 10, 30, 50, 67, 126, 134)   # <layer>/23 over the block: the kit's fillers keep out
VCAS_HALF = 2.0       # Q2's base stack: half height and width (um); 1.0 x 2.0 held one TopVia1 (4.5 ohm in
VCAS_WIDTH = 3.0      # Q2's base, +0.18 dB NF): 4.0 x 3.0 holds two columns
STUB = 2.0            # line stub outside the marker, each end (um)
IO_W = 6.0            # width of the in/out/vcc/vbo feeds (um)
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
    "TopMetal2.pin": (134, 2), "TopMetal2.text": (134, 25), "TopMetal2.res": (134, 29),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# via: size, space (array-safe), metal below, metal above, enclosure below, enclosure above
VIAS = {
    "Via1": (0.19, 0.29, "Metal1", "Metal2", 0.05, 0.05),
    "Via2": (0.19, 0.29, "Metal2", "Metal3", 0.05, 0.05),
    "Via3": (0.19, 0.29, "Metal3", "Metal4", 0.05, 0.05),
    "Via4": (0.19, 0.29, "Metal4", "Metal5", 0.05, 0.05),
    "TopVia1": (0.42, 0.50, "Metal5", "TopMetal1", 0.10, 0.42),
    "TopVia2": (0.90, 1.10, "TopMetal1", "TopMetal2", 0.50, 0.50),
}
VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
               ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1",
               ("TopMetal1", "TopMetal2"): "TopVia2"}
MIN_W = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64,
         "TopMetal2": 2.0}
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144,
            "TopMetal1": 2.7, "TopMetal2": 4.0}
# space kept between ground metal and other nets' metal on the same layer (wide-metal safe)
KO_SPACE = {"Metal1": 0.6, "Metal2": 0.6, "Metal3": 0.6, "Metal4": 0.6, "Metal5": 0.6, "TopMetal1": 1.7}
MIM_CLEAR = 0.3       # top-cell Metal5 stays this far outside a MIM (the PCell's bottom plate reaches 0.6)
SLIT_MAX = 30.0       # Slt.c.*: no metal wider than this without an opening (checked with 0.04 um to spare)


class StageError(ValueError):
    """Bad netlist, unsupported sizes, or a plan that does not fit (names file/line or the element)."""


# ======================================================================================= netlist
@dataclass
class Inst:
    name: str           # without the leading X
    model: str
    nodes: list
    params: dict
    line: int


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def _value(text: str, where: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.strip(), re.I)
    if not m:
        raise StageError(f"{where}: value '{text}' is not a number")
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


def parse_netlist(path: Path) -> dict:
    """The .subckt stage of an xschem SPICE netlist: {name: Inst}."""
    path = Path(path)
    if not path.is_file():
        raise StageError(f"{path}: netlist not found")
    logical = []
    for i, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and logical:
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + s[1:])
        else:
            logical.append((i, s))
    insts, inside, pins = {}, False, None
    for ln, s in logical:
        tok = s.split()
        key = tok[0].lower()
        if key == ".subckt":
            if len(tok) > 1 and tok[1] == CELL:
                inside, pins = True, tok[2:]
                if pins != PINS:
                    raise StageError(f"{path}:{ln}: .subckt {CELL} pins {pins}, the plan wants {PINS}")
            continue
        if not inside:
            continue
        if key == ".ends":
            break
        if key.startswith("."):
            continue
        if not key.startswith("x"):
            raise StageError(f"{path}:{ln}: element '{tok[0]}' is not a subcircuit call (X...): the plan knows "
                             f"kit devices and cpw lines only")
        pos = [t for t in tok[1:] if "=" not in t]
        prm = {}
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                prm[k.lower()] = v
        if len(pos) < 2:
            raise StageError(f"{path}:{ln}: '{s}' has no model")
        name = tok[0][1:]
        if name in insts:
            raise StageError(f"{path}:{ln}: instance {tok[0]} twice")
        insts[name] = Inst(name, pos[-1], pos[:-1], prm, ln)
    if pins is None:
        raise StageError(f"{path}: no '.subckt {CELL} ...' (netlist the schematic with lumnet.xschem.netlist)")
    # via stacks (circuits/viastack) are drawn with the devices and lines they join, not placed: the plan reads the
    # netlist with each stack shorted, as LVS does (lumnet/viastack.py compares them with the stacks drawn here)
    vias = [i for i in insts.values() if viastack.MODEL_RE.fullmatch(i.model)]
    for v in vias:
        if len(v.nodes) != 2:
            raise StageError(f"{path}:{v.line}: via X{v.name} has {len(v.nodes)} pins, wants 2 (a b)")
        del insts[v.name]
    ren = viastack.merge_map([(v.nodes[0], v.nodes[1]) for v in vias], set(PINS))
    for i in insts.values():
        i.nodes = [ren.get(n, n) for n in i.nodes]
    return insts


# the topology the placement plan is written for (circuits/stage/stage.sch)
TOPOLOGY = {
    "Rref": ("rppd", ["vcc", "r", "gnd"]), "Qr": ("npn13G2", ["r", "rbr", "gnd", "gnd"]),
    "Rbr": ("rppd", ["r", "rbr", "gnd"]), "Rb": ("rppd", ["r", "vb", "gnd"]),
    "Cvb": ("cap_cmim", ["vb", "gnd"]), "Rt": ("rppd", ["vcc", "vcas", "gnd"]),
    "Rbo": ("rppd", ["vcas", "gnd", "gnd"]), "Ccas": ("cap_cmim", ["vcas", "gnd"]),
    "Cin": ("cap_cmim", ["in", "a"]), "Tsh": ("cpw", ["a", "vb", "gnd"]), "Tser": ("cpw", ["a", "b1", "gnd"]),
    "Q1": ("npn13G2", ["m", "b1", "e1", "gnd"]), "Te": ("cpw", ["e1", "gnd", "gnd"]),
    "Q2": ("npn13G2", ["c2", "vcas", "m", "gnd"]), "Tla": ("cpw", ["c2", "n1", "gnd"]),
    "Tl1": ("cpw", ["n1", "vcc", "gnd"]), "Cvcc": ("cap_cmim", ["vcc", "gnd"]),
    "Ts1": ("cpw", ["n1", "sa", "gnd"]), "Cs": ("cap_cmim", ["sa", "sb"]), "Ts2": ("cpw", ["sb", "n2", "gnd"]),
    "Tl2": ("cpw", ["n2", "vbo", "gnd"]), "Cvbo": ("cap_cmim", ["vbo", "gnd"]), "Tlb": ("cpw", ["n2", "out", "gnd"]),
}


@dataclass
class Sizes:
    nx: dict = field(default_factory=dict)        # HBT name -> Nx
    cap: dict = field(default_factory=dict)       # cap name -> (w_um, l_um)
    res: dict = field(default_factory=dict)       # res name -> (w_um, l_um, b)
    line: dict = field(default_factory=dict)      # line name -> (W_um, L_um)
    nets: dict = field(default_factory=dict)      # instance name -> nodes


def _um(v: float) -> float:
    return round(v * 1e6 / GRID) * GRID


def check_topology(insts: dict, path: Path) -> Sizes:
    sz = Sizes()
    missing = [n for n in TOPOLOGY if n not in insts]
    extra = [i for n, i in insts.items() if n not in TOPOLOGY]
    if extra:
        i = extra[0]
        raise StageError(f"{path}:{i.line}: instance X{i.name} ({i.model}) is not in the placement plan of {CELL}")
    if missing:
        raise StageError(f"{path}: instances {', '.join('X' + m for m in missing)} of the placement plan are missing")
    for name, (kind, nodes) in TOPOLOGY.items():
        i = insts[name]
        where = f"{path}:{i.line}"
        model_kind = "cpw" if re.fullmatch(r"cpw_w\d+(p\d+)?", i.model) else i.model
        if model_kind != kind:
            raise StageError(f"{where}: X{name} is a {i.model}; the plan wants a {kind}")
        if i.nodes != nodes:
            raise StageError(f"{where}: X{name} connects ({' '.join(i.nodes)}); the plan wants ({' '.join(nodes)})")
        sz.nets[name] = nodes
        if kind == "npn13G2":
            try:
                nx = int(i.params.get("nx", "1"))
            except ValueError:
                raise StageError(f"{where}: X{name} Nx={i.params.get('nx')} is not an integer") from None
            if not 1 <= nx <= 10:
                raise StageError(f"{where}: X{name} Nx={nx} outside the PCell range 1..10")
            if "m" in i.params and i.params["m"] not in ("1",):
                raise StageError(f"{where}: X{name} m={i.params['m']}: use Nx, not m (the layout draws one device)")
            sz.nx[name] = nx
        elif kind == "cap_cmim":
            w, l = (_um(_value(i.params.get(k, "0"), where)) for k in ("w", "l"))
            if i.params.get("m", "1") != "1":
                raise StageError(f"{where}: X{name} m={i.params['m']}: draw one cap (m=1)")
            if min(w, l) < 1.14 or w * l < 1.3 or w * l > 5625.0:
                raise StageError(f"{where}: X{name} w={w}u l={l}u breaks the cmim rules (MIM.a width >= 1.14 um, "
                                 f"MIM.f area >= 1.3 um2, MIM.g area <= 5625 um2)")
            if max(w, l) > 40.0:
                raise StageError(f"{where}: X{name} w={w}u l={l}u: the plan places cmim up to 40 um a side")
            sz.cap[name] = (w, l)
        elif kind == "rppd":
            w, l = (_um(_value(i.params.get(k, "0"), where)) for k in ("w", "l"))
            b = int(float(i.params.get("b", "0")))
            if i.params.get("m", "1") != "1":
                raise StageError(f"{where}: X{name} m={i.params['m']}: draw one resistor (m=1)")
            if w < 0.5 or l < 0.5:
                raise StageError(f"{where}: X{name} w={w}u l={l}u below the rppd minimum 0.5 um")
            sz.res[name] = (w, l, b)
        else:
            mw = re.fullmatch(r"cpw_w(\d+)(?:p(\d+))?", i.model)
            W = float(mw.group(1) + ("." + mw.group(2) if mw.group(2) else ""))
            if "l" not in i.params:
                raise StageError(f"{where}: X{name} has no l=")
            L = _um(_value(i.params["l"], where))
            if L < 1.0:
                raise StageError(f"{where}: X{name} l={L}u: a line needs at least 1 um under its marker")
            sz.line[name] = (W, L)
    return sz


# ======================================================================================= geometry helpers
def snap(v: float) -> float:
    return round(v / GRID) * GRID


class Geo:
    """Shapes by layer and net (signal) / by layer (ground), in a klayout.db layout with dbu 1 nm."""

    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(CELL)
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.sig = {m: {} for m in list(LAYERS)}          # layer -> net -> Region (drawn signal metal and vias)
        self.gnd = {m: db.Region() for m in LAYERS}        # explicit ground (clipped like everything else)
        self.wall = {m: db.Region() for m in LAYERS}       # line walls + Metal1 planes
        self.gnd_fixed = {m: db.Region() for m in LAYERS}  # ground that must stay (stacks into the ocean)
        self.devzone = db.Region()                         # FEOL device areas: no ground metal M1..M5 over them
        self.dev_metal = {m: {} for m in METALS}           # PCell metal by net (for keep-outs)
        self.mim = db.Region()
        self.markers = db.Region()
        self.footprints = []                               # (name, db.Region) of line footprints
        self.texts = []                                    # (name, x, y)
        self.pin_boxes = []
        self.lines = []                                    # sidecar records
        self.gnd_end_ko_cut = db.Region()                  # where a line ends on ground: no keep-out there
        self.extra_holes = {m: db.Region() for m in METALS}
        self.line_nets = {}                                # signal tag of a line -> its two end nets
        self.stacks = []                                   # sidecar records of the via stacks (see stack())

    # -- unit helpers
    def box(self, x0, y0, x1, y1) -> db.Region:
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        return db.Region(db.Box(round(snap(x0) * 1000), round(snap(y0) * 1000), round(snap(x1) * 1000),
                                round(snap(y1) * 1000)))

    def add(self, layer: str, net: str, reg: db.Region):
        d = self.sig[layer]
        d.setdefault(net, db.Region())
        d[net] += reg

    def rect(self, layer, net, x0, y0, x1, y1):
        self.add(layer, net, self.box(x0, y0, x1, y1))

    def wire(self, layer, net, pts, w):
        """Manhattan wire with square ends extended by w/2."""
        path = db.DPath([db.DPoint(snap(x), snap(y)) for x, y in pts], w, w / 2, w / 2)
        self.add(layer, net, db.Region(path.to_itype(self.ly.dbu).polygon()))

    def vias(self, vname, lo: db.Region, hi: db.Region) -> db.Region:
        """An array of `vname` inside lo (shrunk by its enclosure) and hi (shrunk by its enclosure)."""
        size, space, _, _, elo, ehi = VIAS[vname]
        area = (lo.sized(-round(elo * 1000)) & hi.sized(-round(ehi * 1000))).merged()
        out = db.Region()
        s = round(size * 1000)
        p = round((size + space) * 1000)
        for poly in area.each():
            bb = poly.bbox()
            nx = (bb.width() - s) // p + 1
            ny = (bb.height() - s) // p + 1
            if nx < 1 or ny < 1:
                continue
            x0 = bb.left + (bb.width() - s - (nx - 1) * p) // 2
            y0 = bb.bottom + (bb.height() - s - (ny - 1) * p) // 2
            x0, y0 = (x0 // 5) * 5, (y0 // 5) * 5
            cand = db.Region()
            for i in range(nx):
                for j in range(ny):
                    cand.insert(db.Box(x0 + i * p, y0 + j * p, x0 + i * p + s, y0 + j * p + s))
            out += cand.inside(db.Region(poly))
        return out

    def stack(self, net, rects: dict, need=True) -> dict:
        """Metal rects per layer ({layer: Region}) and the vias between consecutive ones. Returns the stack's
        record (kept in self.stacks for the sidecar): net, bottom and top metal, per via level the count and the
        array's bounding box, per metal the rect's bounding box (um)."""
        names = [m for m in METALS if m in rects]
        rec = {"net": "gnd" if net == "gnd!" else net, "bottom": names[0], "top": names[-1], "vias": {},
               "via_box_um": {}, "metal_box_um": {m: ubox(rects[m]) for m in names}}
        for m in names:
            if net == "gnd!":
                self.gnd_fixed[m] += rects[m]
            else:
                self.add(m, net, rects[m])
        for a, b in zip(names, names[1:]):
            v = VIA_BETWEEN.get((a, b))
            if v is None:
                raise StageError(f"stack for {net}: {a} -> {b} is not one via")
            vs = self.vias(v, rects[a], rects[b])
            if vs.is_empty() and need:
                bb = (rects[a] & rects[b]).bbox()
                raise StageError(f"stack for {net}: no {v} fits between {a} and {b} at {bb.to_dtype(0.001)}")
            if net == "gnd!":
                self.gnd_fixed[v] += vs
            else:
                self.add(v, net, vs)
            rec["vias"][v] = vs.count()
            rec["via_box_um"][v] = ubox(vs)
        self.stacks.append(rec)
        return rec

    def column(self, net, x0, y0, x1, y1, lo, hi, grow=None):
        """A via stack of one rectangle from metal lo to metal hi; grow: {layer: (dx, dy)} to widen a layer."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        rects = {}
        for m in METALS[i0:i1 + 1]:
            dx, dy = (grow or {}).get(m, (0, 0))
            if m == "TopMetal1" and not grow:
                # TopMetal1 1.64 wide at least; TopVia2 needs 1.9
                need = 1.9 if hi == "TopMetal2" else 1.64
                dx = max(0.0, (need - (x1 - x0)) / 2)
                dy = max(0.0, (need - (y1 - y0)) / 2)
            rects[m] = self.box(x0 - dx, y0 - dy, x1 + dx, y1 + dy)
        return self.stack(net, rects)

    def pcell(self, lib_name: str, params: dict, x: float, y: float, rot: int = 0) -> db.Cell:
        c = self.ly.create_cell(lib_name, "SG13_dev", params)
        if c is None:
            raise StageError(f"PCell SG13_dev/{lib_name} not found: KLAYOUT_PATH must point at "
                             f"$PDK_ROOT/ihp-sg13g2/libs.tech/klayout (technology sg13g2)")
        t = db.Trans(rot, False, db.Vector(round(snap(x) * 1000), round(snap(y) * 1000)))
        self.top.insert(db.CellInstArray(c.cell_index(), t))
        return c, t

    def cell_region(self, cell, trans, layer, datatype=0) -> db.Region:
        li = self.ly.find_layer(layer, datatype)
        if li is None:
            return db.Region()
        r = db.Region()
        r.insert(cell.begin_shapes_rec(li))
        return r.transformed(trans).merged()


def spread(raw: db.Region, size: float, space: float, keep: db.Region | None = None) -> db.Region:
    """Ground via candidates from several sources (line walls meeting, cap skirts) -> squares of `size` no
    closer than `space` to each other or to the vias in `keep` (which stay): first come, first kept
    (overlapping walls would merge into odd shapes)."""
    s, sp = R(size), R(space)
    cell = s + sp
    grid: dict[tuple[int, int], list[db.Box]] = {}
    for p in (keep or db.Region()).each():
        b = p.bbox()
        grid.setdefault((b.left // cell, b.bottom // cell), []).append(b)
    out = db.Region()
    boxes = sorted({p.bbox() for p in raw.each() if p.is_box() and p.bbox().width() == s and p.bbox().height() == s},
                   key=lambda b: (b.bottom, b.left))
    for b in boxes:
        gx, gy = b.left // cell, b.bottom // cell
        near = (o for i in (-1, 0, 1) for j in (-1, 0, 1) for o in grid.get((gx + i, gy + j), ()))
        if any(b.left - o.right < sp and o.left - b.right < sp and b.bottom - o.top < sp and o.bottom - b.top < sp
               for o in near):
            continue
        grid.setdefault((gx, gy), []).append(b)
        out.insert(b)
    return out


def enclosed(vias: db.Region, lo: db.Region, elo: float, hi: db.Region, ehi: float) -> db.Region:
    """The vias that sit inside both metals with their enclosures (each via on its own, never merged)."""
    return vias.inside(lo.sized(-R(elo))).inside(hi.sized(-R(ehi)))


def dbox(reg: db.Region) -> db.DBox:
    return reg.bbox().to_dtype(0.001)


def ubox(reg: db.Region) -> list | None:
    """A region's bounding box [x0, y0, x1, y1] in um (None when empty): a stack record's footprint per level."""
    if reg.is_empty():
        return None
    b = reg.bbox()
    return [snap(b.left / 1000), snap(b.bottom / 1000), snap(b.right / 1000), snap(b.top / 1000)]


def R(v: float) -> int:
    """um -> dbu"""
    return int(round(v * 1000))


@dataclass
class Hbt:
    cell: object
    trans: object
    C: db.DBox          # collector Metal1 strip (top)
    B: db.DBox          # base Metal1 strip (bottom)
    E: db.DBox          # emitter Metal2 plate
    activ: db.DBox      # outer substrate-tie ring
    psd: db.DBox


# ======================================================================================= the stage
class Stage:
    def __init__(self, sizes: Sizes):
        self.s = sizes
        self.g = Geo()
        self.feeds = []       # (net, x or y fixed..., direction) extended to the block edge at the end
        self.pins = {}
        self.devices = {}
        self.plates = {}      # cmim name -> its TopMetal1 top plate (the PCell's, smaller than the MIM)
        self.skirts = []      # (cmim name, MIM, skirt outline) of the shunt caps: ground stacks counted after compose

    # ---------------------------------------------------------------- primitives of the plan
    @staticmethod
    def reach(rec: dict, device: str | None, terminal: str | None, top_at: str = "TopMetal2", name: str = "") -> dict:
        """Say what a recorded stack joins: the device terminal its bottom metal is (kit pin name: npn13G2 C/B/E,
        cmim c0 = top plate TopMetal1 / c1 = bottom plate Metal5, rppd P/M; None: a wire) and what its top metal
        meets (TopMetal2: a line, pad or the ground; '<cmim>.c0': a cap's top plate; else a wire)."""
        rec.update(name=name or f"{device}.{terminal}", device=device, terminal=terminal, top_at=top_at)
        return rec

    def xs(self, name):
        return CrossSection(w_um=self.s.line[name][0])

    def tw(self, name):
        return self.xs(name).total_width_um

    def lt(self, name):
        """centreline length of a line: marker L + two stubs"""
        return self.s.line[name][1] + 2 * STUB

    def line(self, name, pts, reverse=False):
        """Draw line `name` along pts; reverse: pts run from its second net to its first (the sidecar records the
        nets in drawing order, so that end 0 of `ends_um` sits on `nets[0]`)."""
        g = self.g
        W, L = self.s.line[name]
        pts = [(snap(x), snap(y)) for x, y in pts]
        total = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(pts, pts[1:]))
        if abs(total - self.lt(name)) > 1e-6:
            raise StageError(f"internal: line {name} drawn {total} um, wants {self.lt(name)}")
        scratch = g.ly.create_cell(f"_scratch_{name}")
        try:
            res = draw_line(scratch, pts, self.xs(name), stub_um=STUB, labels=None)
        except LineError as exc:
            raise StageError(f"line {name} (l={L}u, w={W}u) does not fit the plan: {exc}") from None
        regs = {}
        for lname in list(VIAS) + METALS + ["TopMetal2.res"]:
            r = db.Region()
            r.insert(scratch.begin_shapes_rec(g.li[lname]))     # a real copy: the scratch cell goes away
            regs[lname] = r if lname in VIAS else r.merged()   # vias stay squares
        g.ly.delete_cell(scratch.cell_index())
        gstrips = db.Region([p.to_itype(g.ly.dbu) for p in res.ground_outline]).merged()
        signal = (regs["TopMetal2"] - gstrips).merged()
        fp = db.Region([p.to_itype(g.ly.dbu) for p in res.footprint]).merged()
        g.footprints.append((name, fp))
        g.markers += regs["TopMetal2.res"]
        for m in METALS[:-1]:
            g.wall[m] += regs[m]
        for v in VIAS:
            g.wall[v] += regs[v]
        g.gnd["TopMetal2"] += gstrips
        n0, n1 = self.s.nets[name][:2][::-1] if reverse else self.s.nets[name][:2]
        d0 = res.start_dir        # points out of the line at its start
        d1 = res.end_dir
        e0 = (snap(res.start[0] - d0[0] * STUB / 2), snap(res.start[1] - d0[1] * STUB / 2))
        e1 = (snap(res.end[0] - d1[0] * STUB / 2), snap(res.end[1] - d1[1] * STUB / 2))
        s_gap = self.xs(name).s_um
        if n1 == "gnd":
            # the line ends on the ground: the end stub is ground metal, no keep-out ahead of the marker end
            ex, ey = res.end
            stub_box = g.box(ex - d1[0] * STUB - (W / 2) * abs(d1[1]), ey - d1[1] * STUB - (W / 2) * abs(d1[0]),
                             ex + (W / 2) * abs(d1[1]), ey + (W / 2) * abs(d1[0]))
            body = signal - stub_box
            tw = self.tw(name)
            ahead = g.box(ex - d1[0] * STUB - (tw / 2) * abs(d1[1]), ey - d1[1] * STUB - (tw / 2) * abs(d1[0]),
                          ex + d1[0] * (s_gap + 1) + (tw / 2) * abs(d1[1]),
                          ey + d1[1] * (s_gap + 1) + (tw / 2) * abs(d1[0]))
            g.add("TopMetal2", f"{name}~line!noko", body)
            g.line_nets[f"{name}~line!noko"] = {n0, n1}
            g.ko_extra_tm2 = getattr(g, "ko_extra_tm2", db.Region()) + (body.sized(R(s_gap)) - ahead)
            g.gnd_fixed["TopMetal2"] += stub_box & signal
        else:
            g.add("TopMetal2", f"{name}~line", signal)
            g.line_nets[f"{name}~line"] = {n0, n1}
        self.g.lines.append({"name": name, "nets": [n0, n1], "ends_um": [list(e0), list(e1)],
                             "L_um": L, "W_um": W, "points_um": [list(p) for p in pts],
                             "drawn_marker_um": res.res_length_um, "n_vias": res.n_vias})
        return res

    def hbt(self, name, x, y) -> Hbt:
        g = self.g
        c = g.ly.create_cell("npn13G2", "SG13_dev", {"Nx": self.s.nx[name]})
        if c is None:
            raise StageError("PCell SG13_dev/npn13G2 not found: run klayout with KLAYOUT_PATH="
                             "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
        t = db.Trans(db.Vector(R(x), R(y)))
        pins = sorted((p.bbox() for p in g.cell_region(c, t, 8, 2).each()), key=lambda b: b.center().y)
        if len(pins) != 2:
            raise StageError(f"npn13G2 PCell: expected 2 Metal1 pins, got {len(pins)}")
        h = Hbt(c, t, C=pins[1].to_dtype(0.001), B=pins[0].to_dtype(0.001),
                E=dbox(g.cell_region(c, t, 10, 0)), activ=dbox(g.cell_region(c, t, 1, 0)),
                psd=dbox(g.cell_region(c, t, 14, 0)))
        return h

    def place(self, cell, trans):
        self.g.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def cap(self, name, x0, y0, bottom_net, top_net, shunt: bool):
        """cmim with its MIM lower-left at (x0, y0); returns the MIM DBox. shunt: bottom plate is ground
        and gets a skirt (Metal1..TopMetal1 rings and vias down to a Metal1 patch)."""
        g = self.g
        w, l = self.s.cap[name]
        c = g.ly.create_cell("cmim", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
        if c is None:
            raise StageError("PCell SG13_dev/cmim not found")
        t = db.Trans(db.Vector(R(x0), R(y0)))
        self.place(c, t)
        mim = g.box(x0, y0, x0 + w, y0 + l)
        g.mim += mim
        plate = g.cell_region(c, t, 126, 0)
        self.plates[name] = plate
        g.dev_metal["TopMetal1"].setdefault(top_net, db.Region())
        g.dev_metal["TopMetal1"][top_net] += plate
        bot = g.cell_region(c, t, 67, 0)
        # no Metal5 of the top cell over the MIM: the kit's extractor wants the bottom plate as one shape there
        # (kpex's LVS drops a cmim whose MIM covers two Metal5 shapes); the skirt overlaps the plate's rim only
        if bottom_net != "gnd":
            g.dev_metal["Metal5"].setdefault(bottom_net, db.Region())
            g.dev_metal["Metal5"][bottom_net] += bot
        self.devices[name] = {"kind": "cmim", "w_um": w, "l_um": l, "mim_um": [x0, y0, x0 + w, y0 + l]}
        if shunt:
            ring_out = 3.6
            outer = mim.sized(R(ring_out))
            self.skirts.append((name, mim, outer))
            g.gnd["Metal1"] += outer
            ring = outer - mim.sized(R(0.6))
            for m in ("Metal2", "Metal3", "Metal4"):
                g.gnd[m] += ring
            g.gnd["Metal5"] += outer - mim.sized(R(MIM_CLEAR))      # overlaps the plate (MIM + 0.6) by 0.3
            tm1 = outer - mim.sized(R(1.7))
            g.gnd["TopMetal1"] += tm1
            inner = outer.sized(R(-0.2)) - mim.sized(R(0.8))
            for v in ("Via1", "Via2", "Via3", "Via4"):
                g.gnd[v] += g.vias(v, inner, inner)
            g.gnd["TopVia1"] += g.vias("TopVia1", ring, tm1)
            g.gnd["TopVia2"] += g.vias("TopVia2", tm1, tm1)
        return db.DBox(x0, y0, x0 + w, y0 + l)

    def top_plate_vias(self, net, name, pad: db.Region):
        g = self.g
        vs = g.vias("TopVia2", self.plates[name], pad)
        g.add("TopVia2", net, vs)
        g.stacks.append(self.reach({"net": net, "bottom": "TopMetal1", "top": "TopMetal2",
                                    "vias": {"TopVia2": vs.count()}, "via_box_um": {"TopVia2": ubox(vs)},
                                    "metal_box_um": {"TopMetal1": ubox(self.plates[name]), "TopMetal2": ubox(pad)}},
                                   name, "c0"))

    def choke_tip(self, line, cap, net, tip) -> db.DBox:
        """A choke line that ends at `tip` running left, into the top plate of its decoupling cmim (bottom plate
        ground) just left of the tip: the TopMetal2 pad over the cap and the line's width, TopVia2 onto the plate."""
        g = self.g
        w, l = self.s.cap[cap]
        wl = self.s.line[line][0]
        c = self.cap(cap, snap(tip[0] - w), snap(tip[1] - l / 2), "gnd", net, shunt=True)
        pad = g.box(c.left, c.bottom, c.right, c.top) + g.box(c.left, tip[1] - wl / 2, c.right, tip[1] + wl / 2)
        g.add("TopMetal2", net, pad)
        self.top_plate_vias(net, cap, pad)
        return c

    def plate_box(self, name) -> db.DBox:
        return dbox(self.plates[name])

    def res(self, name, x, y, rot=0):
        """rppd with its body lower-left (unrotated frame) at the PCell origin, placed at (x, y) rotated
        rot*90 degrees. Returns (terminal 1 DBox, terminal 2 DBox) of the Metal1 contacts."""
        g = self.g
        w, l, b = self.s.res[name]
        c = g.ly.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": str(b)})
        if c is None:
            raise StageError("PCell SG13_dev/rppd not found")
        t = db.Trans(rot, False, db.Vector(R(x), R(y)))
        self.place(c, t)
        pins = [p.bbox().to_dtype(0.001) for p in g.cell_region(c, t, 8, 2).each()]
        if len(pins) != 2:
            raise StageError(f"rppd PCell {name}: expected 2 Metal1 pins, got {len(pins)}")
        bb = c.bbox().transformed(t)
        g.devzone += db.Region(bb).sized(R(0.6))
        d = bb.to_dtype(0.001)
        self.devices[name] = {"kind": "rppd", "w_um": w, "l_um": l, "b": b,
                              "bbox_um": [d.left, d.bottom, d.right, d.top]}
        return pins

    def term(self, net, pin: db.DBox, up_to="Metal3", x=None, y=None):
        """Via1 (+Via2) on a small Metal1 contact, landing pads on Metal2 (and Metal3). Returns the centre."""
        g = self.g
        cx = snap(pin.center().x if x is None else x)
        cy = snap(pin.center().y if y is None else y)
        m1 = g.box(pin.left, pin.bottom, pin.right, pin.top)
        v1 = g.box(cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        if not (v1.sized(R(0.01)) - m1).is_empty():
            raise StageError(f"internal: Via1 at ({cx}, {cy}) not inside its Metal1 contact {pin}")
        g.add("Via1", net, v1)
        g.rect("Metal2", net, cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
        if up_to == "Metal3":
            g.add("Via2", net, g.box(cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095))
            g.rect("Metal3", net, cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
        return cx, cy

    def drop(self, net, x, y_from, y_to):
        """Metal3 wire from a terminal landing down/up to a Metal2 track, with Via2 onto the track."""
        g = self.g
        g.wire("Metal3", net, [(x, y_from), (x, y_to)], 0.4)
        g.rect("Metal3", net, x - 0.3, y_to - 0.3, x + 0.3, y_to + 0.3)
        g.add("Via2", net, g.box(x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095))

    def landing4(self, net, x, y):
        """Metal4 route landing onto a Metal2 track: Via3 + Metal3 pad + Via2."""
        g = self.g
        for m in ("Metal2", "Metal3", "Metal4"):
            g.rect(m, net, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
        for v in ("Via2", "Via3"):
            g.add(v, net, g.box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))

    # ---------------------------------------------------------------- the plan
    def build(self):
        g, s = self.g, self.s
        W = {n: s.line[n][0] for n in s.line}
        TW = {n: self.tw(n) for n in s.line}

        # ---------------- core: Q1 under Q2, rings overlapping
        q1 = self.hbt("Q1", 0, 0)
        xc = snap((q1.E.left + q1.E.right) / 2)
        q2r = self.hbt("Q2", 0, 0)
        dx2 = snap(xc - (q2r.E.left + q2r.E.right) / 2)
        D = snap(q1.activ.top - 0.5 - q2r.activ.bottom)
        q2 = self.hbt("Q2", dx2, D)
        for nm, q in (("Q1", q1), ("Q2", q2)):
            self.place(q.cell, q.trans)
            g.devzone += g.box(q.psd.left, q.psd.bottom, q.psd.right, q.psd.top).sized(R(0.6))
            self.devices[nm] = {"kind": "npn13G2", "Nx": s.nx[nm], "origin_um": [q.trans.disp.x / 1000,
                                                                                 q.trans.disp.y / 1000]}
        E1, B1, C1 = q1.E, q1.B, q1.C
        E2, B2, C2 = q2.E, q2.B, q2.C

        # e1: Q1 emitter plate up to the pad of Te; Te runs right into the ground
        pad_e1 = g.box(E1.left, -W["Te"] / 2, E1.right, W["Te"] / 2)
        plate = g.box(E1.left, E1.bottom, E1.right, E1.top)
        tm1 = g.box(E1.left, min(E1.bottom, -0.95), E1.right, max(E1.top, 0.95))
        self.reach(g.stack("e1", {"Metal2": plate, "Metal3": plate, "Metal4": plate, "Metal5": plate, "TopMetal1": tm1,
                                  "TopMetal2": pad_e1}), "Q1", "E")
        self.line("Te", [(E1.right, 0.0), (E1.right + self.lt("Te"), 0.0)])

        # b1: Q1 base down to pad b1; Tser runs down to node a
        yb1 = snap(-(W["Te"] / 2 + 2.0))
        yb0 = snap(yb1 - 2.0)                       # TopMetal2 pads at least 2.0 (TM2.a)
        # the base and collector stacks are as wide as their line, not as the device's strips: every um2 of plate
        # at b1 and c2 is parasitic C that the schematic does not see
        xlb, xrb = snap(xc - max(W["Tser"], 2.0) / 2), snap(xc + max(W["Tser"], 2.0) / 2)
        ptop = snap(E1.bottom - 1.0)             # 1.0 um from the emitter plates: less base-emitter metal C
        plates = g.box(xlb, yb0, xrb, ptop)
        self.reach(g.stack("b1", {"Metal1": g.box(xlb, yb0, xrb, B1.top), "Metal2": plates, "Metal3": plates,
                                  "Metal4": plates, "Metal5": plates, "TopMetal1": g.box(xlb, yb0, xrb, yb1),
                                  "TopMetal2": g.box(xlb, yb0, xrb, yb1)}), "Q1", "B")
        tser_end = (xc, snap(yb0 - self.lt("Tser")))
        self.line("Tser", [(xc, yb0), tser_end], reverse=True)      # drawn from b1 down to a
        a = (xc, snap(tser_end[1] - W["Tsh"] / 2))      # Tsh leaves node a sideways, below Tser's end

        # c2: Q2 collector up to pad c2
        yc0 = snap(W["Te"] / 2 + 2.0)
        # the Metal2..Metal5 plates start 0.3 um above the collector strip (Metal1 carries it up to them): no plate
        # faces Q2's emitter plate (Metal2) closer than 1 um, which would add collector-emitter metal C at c2
        yp0 = snap(C2.top + 0.3)
        yc1 = snap(max(yc0 + 2.0, yp0 + 1.3))
        xlc, xrc = snap(xc - max(W["Tla"], 2.0) / 2), snap(xc + max(W["Tla"], 2.0) / 2)
        plates = g.box(xlc, yp0, xrc, yc1)
        self.reach(g.stack("c2", {"Metal1": g.box(xlc, C2.bottom, xrc, yc1), "Metal2": plates, "Metal3": plates,
                                  "Metal4": plates, "Metal5": plates, "TopMetal1": g.box(xlc, yc0, xrc, yc1),
                                  "TopMetal2": g.box(xlc, yc0, xrc, yc1)}), "Q2", "C")

        # m: Q1 collector -> Q2 emitter, Metal2 strap
        self.reach(g.stack("m", {"Metal1": g.box(C1.left, C1.bottom, C1.right, C1.top + 0.4),
                                 "Metal2": g.box(min(C1.left, E2.left), C1.bottom, max(C1.right, E2.right),
                                                 E2.bottom + 0.3)}), "Q1", "C", top_at="Metal2 strap to Q2.E")

        # vcas: Q2 base left in Metal1 to a stack up to TopMetal1, onto Ccas's top plate
        xs1 = snap(min(q1.psd.left, q2.psd.left) - 0.6)
        xs0 = snap(xs1 - VCAS_WIDTH)
        yv = snap((B2.bottom + B2.top) / 2)
        sq = g.box(xs0, yv - VCAS_HALF, xs1, yv + VCAS_HALF)   # tall enough for a column of TopVia1 (Q2's base R)
        self.reach(g.stack("vcas", {"Metal1": sq + g.box(xs0, B2.bottom, B2.left + 0.2, B2.top), "Metal2": sq,
                                    "Metal3": sq, "Metal4": sq, "Metal5": sq, "TopMetal1": sq}), "Q2", "B",
                   top_at="Ccas.c0")
        wc, lc = s.cap["Ccas"]
        cx1 = snap(xs0 - 1.3)        # the bottom plate (MIM + 0.6) stays 0.7 from the vcas stack (M5.b)
        ccas = self.cap("Ccas", cx1 - wc, snap(yv - lc / 2), "gnd", "vcas", shunt=True)
        g.rect("TopMetal1", "vcas", self.plate_box("Ccas").right - 1.0, yv - VCAS_HALF, xs1, yv + VCAS_HALF)   # no notch (TM1.b)

        # ---------------- input: node a, Cin below (bottom plate a, top plate in), in feed down
        wC, lC = s.cap["Cin"]
        xm0 = snap(xc - wC / 2)
        ymt = snap(a[1] - 2.0 - W["Tsh"] / 2)
        cin = self.cap("Cin", xm0, ymt - lC, "a", "in", shunt=False)
        pad_in = g.box(cin.left, cin.bottom, cin.right, cin.top)
        g.add("TopMetal2", "in", pad_in)
        self.top_plate_vias("in", "Cin", pad_in)
        iw = max(wC, 1.9)
        island = g.box(xc - iw / 2, ymt + 2.0, xc + iw / 2, ymt + 3.9)
        m5 = g.box(cin.left - 0.6, ymt, cin.right + 0.6, ymt + 3.9)
        pad_a_left = snap(min(cin.left, xc - iw / 2, xc - W["Tser"] / 2))
        pad_a = g.box(pad_a_left, ymt + 2.0, max(cin.right, xc + iw / 2, xc + W["Tser"] / 2), tser_end[1])
        self.reach(g.stack("a", {"Metal5": m5, "TopMetal1": island, "TopMetal2": pad_a}), "Cin", "c1")
        # node a's pad (as wide as Cin) sits beside e1, inside Te's footprint: its keep-out s takes Te's lower ground
        # strip (and the wall under it) past Te's marker start; declare that end's zone for the line rules
        # (lumnet/linerules.py END_UM): to the pad's keep-out, plus the wall's end margin
        te_lo = -(self.tw("Te") / 2)
        if tser_end[1] + CrossSection().s_um > te_lo:
            pad_right = dbox(pad_a).right
            zone = snap(pad_right + CrossSection().s_um + WallSpec().end_margin_um - (E1.right + STUB))
            rec = next(r for r in g.lines if r["name"] == "Te")
            rec["end_zones_um"] = [zone, None]
            rec["end_zone_why"] = (f"node a's pad (Cin, to x = {pad_right - E1.right:.2f} um past e1) lies in Te's "
                                   f"footprint: its keep-out s = {CrossSection().s_um:g} um cuts Te's lower ground "
                                   f"strip and wall, + the wall's end margin {WallSpec().end_margin_um:g} um")
        self.feeds.append(("in", "down", xc, cin.bottom))

        # Tsh: from a to the left, then up; its tip (vb) carries Cvb
        skirt_l = ccas.left - 3.6
        fp_right = snap(min(xc - TW["Tla"] / 2, skirt_l) - 4.0)
        x_tsh = snap(fp_right - TW["Tsh"] / 2)
        x_cor = snap(fp_right + 2.0)
        # a line leaving a tee sideways starts at the edge of the through signal: its marker then stays
        # clear of the other markers (a marker is w + 1 wide, the stubs only 2 um long)
        a_sh = (pad_a_left, a[1])
        h1 = a_sh[0] - x_tsh
        v1 = snap(self.lt("Tsh") - h1)
        if v1 < TW["Tsh"] / 2 + STUB:
            raise StageError(f"Tsh l={s.line['Tsh'][1]}u is too short for the plan (it needs "
                             f"{h1 + TW['Tsh'] / 2 + STUB - 2 * STUB:.1f} um to reach past Ccas and up)")
        tip_vb = (x_tsh, snap(a[1] + v1))
        self.line("Tsh", [a_sh, (x_tsh, a[1]), tip_vb])
        wv, lv = s.cap["Cvb"]
        cvb = self.cap("Cvb", snap(x_tsh - wv / 2), tip_vb[1], "gnd", "vb", shunt=True)
        pad = g.box(cvb.left, cvb.bottom, cvb.right, cvb.top) + g.box(x_tsh - W["Tsh"] / 2, cvb.bottom,
                                                                        x_tsh + W["Tsh"] / 2, cvb.top)
        g.add("TopMetal2", "vb", pad)
        self.top_plate_vias("vb", "Cvb", pad)

        # ---------------- output: Tla up and right to n1; Ts1, Cs, Ts2, n2, Tlb to out
        u = TW["Tla"] / 2 + STUB
        if self.lt("Tla") - u < TW["Tla"] / 2 + STUB:
            raise StageError(f"Tla l={s.line['Tla'][1]}u is too short for the plan (>= {TW['Tla'] - 2 * STUB + 2 * STUB} um)")
        y_la = snap(yc1 + u)
        # tee n1: Tla and Ts1 stop J/2 short of the centre so that Tl1 (w wide) joins between their markers
        j1 = snap(max(W["Tl1"] - 3.0, 0.0))
        n1 = (snap(xc + self.lt("Tla") - u + j1 / 2), y_la)
        self.line("Tla", [(xc, yc1), (xc, y_la), (n1[0] - j1 / 2, y_la)])
        sa = (snap(n1[0] + j1 / 2 + self.lt("Ts1")), y_la)
        self.line("Ts1", [(n1[0] + j1 / 2, y_la), sa])
        wt = max(W["Tla"], W["Ts1"])
        if j1 > 0:
            g.rect("TopMetal2", "n1", n1[0] - j1 / 2, y_la - wt / 2, n1[0] + j1 / 2, y_la + wt / 2)
        wcs, lcs = s.cap["Cs"]
        cs = self.cap("Cs", sa[0], snap(y_la - lcs / 2), "sb", "sa", shunt=False)
        hw = max(W["Ts1"], W["Ts2"], 1.9) / 2
        pad_sa = g.box(cs.left, cs.bottom, cs.right, cs.top) + g.box(cs.left, y_la - hw, cs.right, y_la + hw)
        g.add("TopMetal2", "sa", pad_sa)
        self.top_plate_vias("sa", "Cs", pad_sa)
        isl = g.box(cs.right + 2.0, min(cs.bottom, y_la - hw), cs.right + 4.0, max(cs.top, y_la + hw))
        m5 = g.box(cs.right + MIM_CLEAR, min(cs.bottom, y_la - hw) - 0.6, cs.right + 4.0, max(cs.top, y_la + hw) + 0.6)
        self.reach(g.stack("sb", {"Metal5": m5, "TopMetal1": isl, "TopMetal2": isl}), "Cs", "c1")
        sb = (snap(cs.right + 4.0), y_la)
        j2 = snap(max(W["Tl2"] - 3.0, 0.0))
        n2 = (snap(sb[0] + self.lt("Ts2") + j2 / 2), y_la)
        self.line("Ts2", [sb, (n2[0] - j2 / 2, y_la)])
        out = (snap(n2[0] + j2 / 2 + self.lt("Tlb")), y_la)
        self.line("Tlb", [(n2[0] + j2 / 2, y_la), out])
        wt2 = max(W["Ts2"], W["Tlb"])
        if j2 > 0:
            g.rect("TopMetal2", "n2", n2[0] - j2 / 2, y_la - wt2 / 2, n2[0] + j2 / 2, y_la + wt2 / 2)
        self.feeds.append(("out", "right", y_la, out[0]))

        # Tl1: n1 up one lane, then left to vcc (Cvcc at the tip, vcc feed to the left edge)
        u1 = snap(TW["Tla"] / 2 + TW["Tl1"] / 2)
        y1s = snap(y_la + max(W["Tla"], W["Ts1"]) / 2)
        h = snap(self.lt("Tl1") - (y_la + u1 - y1s))
        if h < TW["Tl1"] / 2 + STUB:
            raise StageError(f"Tl1 l={s.line['Tl1'][1]}u is too short for the plan (>= {u1 + TW['Tl1'] / 2 - STUB} um)")
        tip_vcc = (snap(n1[0] - h), snap(y_la + u1))
        self.line("Tl1", [(n1[0], y1s), (n1[0], tip_vcc[1]), tip_vcc])
        cvcc = self.choke_tip("Tl1", "Cvcc", "vcc", tip_vcc)
        yf = snap(max(tip_vcc[1], cvcc.top - IO_W / 2))
        self.feeds.append(("vcc", "left", yf, cvcc.left))

        # Tl2: n2 up two lanes, then left to vbo (Cvbo at the tip, vbo feed to the top edge)
        if n2[0] - TW["Tl2"] / 2 < n1[0] + TW["Tl1"] / 2:
            raise StageError(f"Ts1 + Cs + Ts2 too short for the plan: Tl2 (from n2) would overlap Tl1 (from n1); "
                             f"they need {TW['Tl1'] / 2 + TW['Tl2'] / 2} um between n1 and n2, have {n2[0] - n1[0]:.2f}")
        u2 = snap(TW["Tla"] / 2 + TW["Tl1"] + TW["Tl2"] / 2)
        y2s = snap(y_la + max(W["Ts2"], W["Tlb"]) / 2)
        h2 = snap(self.lt("Tl2") - (y_la + u2 - y2s))
        if h2 < TW["Tl2"] / 2 + STUB:
            raise StageError(f"Tl2 l={s.line['Tl2'][1]}u is too short for the plan (>= {u2 + TW['Tl2'] / 2 - STUB} um)")
        tip_vbo = (snap(n2[0] - h2), snap(y_la + u2))
        self.line("Tl2", [(n2[0], y2s), (n2[0], tip_vbo[1]), tip_vbo])
        cvbo = self.choke_tip("Tl2", "Cvbo", "vbo", tip_vbo)
        self.feeds.append(("vbo", "up", snap((cvbo.left + cvbo.right) / 2), cvbo.top))

        # ---------------- bias
        self.bias(y_base=y_la + TW["Tla"] / 2, cvb=cvb, cvcc=cvcc, x_cor=x_cor, vcas_stack=(xs0, xs1, yv),
                  x_tsh=x_tsh)
        self.geom = {"xc": xc, "a": a, "n1": n1, "n2": n2, "out": out, "tip_vb": tip_vb, "tip_vcc": tip_vcc,
                     "tip_vbo": tip_vbo, "D": D}

    def bias(self, y_base, cvb, cvcc, x_cor, vcas_stack, x_tsh):
        g, s = self.g, self.s
        xs0, xs1, yv = vcas_stack
        xb0 = snap(cvb.right + 3.6 + 1.0)
        # Rbo lies along the bottom, rotated 90 degrees: body from x = xb0 + 0.5 to xb0 + 0.5 + l
        w_bo, l_bo, _ = s.res["Rbo"]
        y_rbo = snap(y_base + 1.5)
        pins = sorted(self.res("Rbo", xb0 + 0.5 + l_bo, y_rbo, rot=1), key=lambda b: b.center().x)
        rbo_l, rbo_r = pins
        y_t = [snap(y_rbo + w_bo + 1.6 + k) for k in range(4)]      # tracks rbr, r_lo, vb, vcas
        T = {"rbr": y_t[0], "r_lo": y_t[1], "vb": y_t[2], "vcas": y_t[3]}
        pts = {k: [] for k in ("rbr", "r_lo", "vb", "vcas", "r_hi", "vcc")}
        net_of = {"rbr": "rbr", "r_lo": "r", "vb": "vb", "vcas": "vcas", "r_hi": "r", "vcc": "vcc"}
        y_dev = snap(y_t[3] + 1.5)
        xl_vb, xl_vcas = snap(xb0 + 1.5), snap(xb0 + 3.5)
        # Qr and its substrate tie
        qrr = self.hbt("Qr", 0, 0)
        qx = snap(xl_vcas + 1.0 + (0 - qrr.psd.left) + 0.5)
        qy = snap(y_t[3] + 0.5 - qrr.psd.bottom)
        qr = self.hbt("Qr", qx, qy)
        self.place(qr.cell, qr.trans)
        g.devzone += g.box(qr.psd.left, qr.psd.bottom, qr.psd.right, qr.psd.top).sized(R(0.6))
        self.devices["Qr"] = {"kind": "npn13G2", "Nx": s.nx["Qr"], "origin_um": [qx, qy]}
        px = snap(qr.psd.right + 0.8)
        ecy = snap((qr.E.bottom + qr.E.top) / 2)
        g.rect("Activ", "gnd", px, ecy - 0.5, px + 1.0, ecy + 0.5)
        g.rect("pSD", "gnd", px - 0.2, ecy - 0.7, px + 1.2, ecy + 0.7)
        for dx in (0.25, 0.59):
            for dy in (-0.25, 0.09):
                g.rect("Cont", "gnd", px + dx, ecy + dy, px + dx + 0.16, ecy + dy + 0.16)
        g.devzone += g.box(px - 0.2, ecy - 0.7, px + 1.2, ecy + 0.7).sized(R(0.6))
        m1 = g.box(px + 0.1, ecy - 0.4, px + 0.9, ecy + 0.4)
        g.gnd_fixed["Metal1"] += m1
        g.gnd_fixed["Via1"] += g.box(px + 0.405, ecy - 0.095, px + 0.595, ecy + 0.095)
        g.gnd_fixed["Metal2"] += g.box(qr.E.right - 0.2, ecy - 0.3, px + 0.8, ecy + 0.3)
        # Qr emitter plate -> ground stack into the TopMetal2 ground
        e = qr.E
        pl = g.box(e.left, e.bottom, e.right, e.top)
        cxe, cye = (e.left + e.right) / 2, (e.bottom + e.top) / 2
        big = g.box(cxe - 1.0, cye - 1.0, cxe + 1.0, cye + 1.0) + pl
        self.reach(g.stack("gnd!", {"Metal2": pl, "Metal3": pl, "Metal4": big, "Metal5": big, "TopMetal1": big,
                                    "TopMetal2": big}), "Qr", "E")
        # Qr collector / base: Metal1 tongues out of the strips, up/down to the tracks
        c_ext = g.box(qx - 0.2, qr.C.bottom, qx + 0.2, snap(qr.C.top + 1.0))
        g.add("Metal1", "r", c_ext)
        tc = self.term("r", dbox(c_ext), y=snap(qr.C.top + 0.8))
        b_ext = g.box(qx - 0.2, snap(qr.B.bottom - 1.0), qx + 0.2, qr.B.top)
        g.add("Metal1", "rbr", b_ext)
        tb = self.term("rbr", dbox(b_ext), y=snap(qr.B.bottom - 0.8))
        self.drop("rbr", tb[0], tb[1], T["rbr"])
        pts["rbr"].append(tb[0])
        # resistors in a row
        x = snap(max(px + 1.2 + 1.5, x_cor + 1.8))
        tops = []
        rpos = {}
        for nm in ("Rbr", "Rref", "Rb", "Rt"):
            w, l, _ = s.res[nm]
            pl_ = sorted(self.res(nm, x, y_dev), key=lambda b: b.center().y)
            rpos[nm] = pl_
            tops.append(pl_[1].top)
            x = snap(x + max(3.0, w + 2.5))
        x_link = x
        x_vcc = snap(x + 2.0)
        y_a = [snap(max(max(tops), tc[1], qr.psd.top) + 1.0 + k) for k in range(2)]
        T.update({"r_hi": y_a[0], "vcc": y_a[1]})
        conn = {"Rbr": ("r_hi", "rbr"), "Rref": ("vcc", "r_lo"), "Rb": ("r_hi", "vb"), "Rt": ("vcc", "vcas")}
        for nm, (top_t, bot_t) in conn.items():
            bot, top = rpos[nm]
            tb_ = self.term(net_of[bot_t], bot)
            self.drop(net_of[bot_t], tb_[0], tb_[1], T[bot_t])
            pts[bot_t].append(tb_[0])
            tt = self.term(net_of[top_t], top)
            self.drop(net_of[top_t], tt[0], tt[1], T[top_t])
            pts[top_t].append(tt[0])
        self.drop("r", tc[0], tc[1], T["r_hi"])
        pts["r_hi"].append(tc[0])
        # r link between the two r tracks
        self.drop("r", x_link, T["r_lo"], T["r_hi"])
        g.add("Via2", "r", g.box(x_link - 0.095, T["r_lo"] - 0.095, x_link + 0.095, T["r_lo"] + 0.095))
        g.rect("Metal3", "r", x_link - 0.3, T["r_lo"] - 0.3, x_link + 0.3, T["r_lo"] + 0.3)
        pts["r_lo"].append(x_link)
        pts["r_hi"].append(x_link)
        # Rbo: left end vcas (up to the vcas track), right end ground (stack into the TopMetal2 ground)
        tl = self.term("vcas", rbo_l)
        self.drop("vcas", tl[0], tl[1], T["vcas"])
        pts["vcas"].append(tl[0])
        tr = self.term("gnd!", rbo_r, up_to="Metal2")
        gx, gy = tr
        self.g.sig["Metal2"].pop("gnd!", None)
        self.g.sig["Via1"].pop("gnd!", None)
        g.gnd_fixed["Via1"] += g.box(gx - 0.095, gy - 0.095, gx + 0.095, gy + 0.095)
        sq = g.box(gx - 0.3, gy - 0.3, gx + 1.7, gy + 1.7)
        big = g.box(gx - 0.3, gy - 0.3, gx + 2.2, gy + 2.2)
        rec = self.reach(g.stack("gnd!", {"Metal2": sq, "Metal3": sq, "Metal4": sq, "Metal5": sq, "TopMetal1": big,
                                          "TopMetal2": big}), "Rbo", "M")
        # the stack stands on the Via1 of the resistor's Metal1 contact (term() above)
        rec["bottom"] = "Metal1"
        rec["vias"] = {"Via1": 1, **rec["vias"]}
        rec["via_box_um"] = {"Via1": [snap(gx - 0.095), snap(gy - 0.095), snap(gx + 0.095), snap(gy + 0.095)],
                             **rec["via_box_um"]}
        rec["metal_box_um"] = {"Metal1": ubox(g.box(rbo_r.left, rbo_r.bottom, rbo_r.right, rbo_r.top)),
                               **rec["metal_box_um"]}
        # long feeds on Metal4: vb from Cvb, vcas from the Q2 base stack (corridor), vcc from Cvcc
        yq = snap(cvb.top - 1.2)
        g.rect("TopMetal1", "vb", self.plate_box("Cvb").right - 1.0, yq - 0.82, cvb.right + 2.4, yq + 0.82)
        self.reach(g.column("vb", cvb.right + 1.3, yq - 0.5, cvb.right + 2.3, yq + 0.5, "Metal4", "TopMetal1",
                            grow={"TopMetal1": (0.32, 0.32)}), None, None, top_at="Cvb.c0", name="vb feed")
        g.wire("Metal4", "vb", [(cvb.right + 1.8, yq), (xl_vb, yq), (xl_vb, T["vb"])], 1.0)
        self.landing4("vb", xl_vb, T["vb"])
        pts["vb"].append(xl_vb)
        g.wire("Metal4", "vcas", [((xs0 + xs1) / 2, yv), (x_cor, yv), (x_cor, T["vcas"]), (xl_vcas, T["vcas"])], 1.0)
        self.landing4("vcas", xl_vcas, T["vcas"])
        pts["vcas"].append(xl_vcas)
        yqc = snap(min(max(T["vcc"], cvcc.bottom + 1.2), cvcc.top - 1.2))
        g.rect("TopMetal1", "vcc", cvcc.left - 2.4, yqc - 0.82, self.plate_box("Cvcc").left + 1.0, yqc + 0.82)
        self.reach(g.column("vcc", cvcc.left - 2.3, yqc - 0.5, cvcc.left - 1.3, yqc + 0.5, "Metal4", "TopMetal1",
                            grow={"TopMetal1": (0.32, 0.32)}), None, None, top_at="Cvcc.c0", name="vcc feed")
        g.wire("Metal4", "vcc", [(cvcc.left - 1.8, yqc), (cvcc.left - 1.8, T["vcc"]), (x_vcc, T["vcc"])], 1.0)
        self.landing4("vcc", x_vcc, T["vcc"])
        pts["vcc"].append(x_vcc)
        # Metal2 tracks
        for k, xsl in pts.items():
            y = T[k]
            g.wire("Metal2", net_of[k], [(min(xsl) - 0.3, y), (max(xsl) + 0.3, y)], 0.4)

    # ---------------------------------------------------------------- ground, checks, output
    def compose(self):
        g = self.g
        ly = g.ly
        # block outline: everything drawn, signal pads with room for their gap and a ground rim
        content = db.Region()
        for _, fp in g.footprints:
            content += fp
        for net, reg in g.sig["TopMetal2"].items():
            content += reg.sized(R(10.0))
        content += g.devzone.sized(R(2.0))
        for m in METALS:
            content += g.gnd[m]
        bb = content.bbox()
        X0, Y0, X1, Y1 = (snap(v / 1000) for v in (bb.left, bb.bottom, bb.right, bb.top))
        self.bbox = (X0, Y0, X1, Y1)
        # feeds to the block edge, pins there
        for net, d, c, start in self.feeds:
            if d == "down":
                g.rect("TopMetal2", net, c - IO_W / 2, Y0, c + IO_W / 2, start)
                box = (c - IO_W / 2, Y0, c + IO_W / 2, Y0 + 2.0)
            elif d == "up":
                g.rect("TopMetal2", net, c - IO_W / 2, start, c + IO_W / 2, Y1)
                box = (c - IO_W / 2, Y1 - 2.0, c + IO_W / 2, Y1)
            elif d == "left":
                g.rect("TopMetal2", net, X0, c - IO_W / 2, start, c + IO_W / 2)
                box = (X0, c - IO_W / 2, X0 + 2.0, c + IO_W / 2)
            else:
                g.rect("TopMetal2", net, start, c - IO_W / 2, X1, c + IO_W / 2)
                box = (X1 - 2.0, c - IO_W / 2, X1, c + IO_W / 2)
            self.pins[net] = {"label_um": [snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)],
                              "box_um": list(box)}

        # ------------- keep-outs
        def signal(layer, with_dev=True):
            out = db.Region()
            for net, reg in g.sig[layer].items():
                if net not in ("gnd", "gnd!"):
                    out += reg
            if with_dev and layer in g.dev_metal:
                for net, reg in g.dev_metal[layer].items():
                    if net != "gnd":
                        out += reg
            return out.merged()

        # TopMetal2 ground: the block minus the signal gaps
        s_gap = CrossSection().s_um
        ko2 = db.Region()
        for net, reg in g.sig["TopMetal2"].items():
            if net in ("gnd", "gnd!") or net.endswith("!noko"):
                continue
            ko2 += reg.sized(R(s_gap))
        ko2 += getattr(g, "ko_extra_tm2", db.Region())
        block = g.box(X0, Y0, X1, Y1)
        ocean = (block - ko2) + (g.gnd["TopMetal2"] - ko2)
        ocean = ocean.merged().sized(R(-1.0)).sized(R(1.0)) & block
        ocean += g.gnd_fixed["TopMetal2"]
        ocean.merge()

        G = {}
        ko = {}
        for m in METALS[:-1]:
            k = signal(m).sized(R(KO_SPACE[m]))
            if m != "TopMetal1":
                k += g.devzone
            else:
                k += g.mim.sized(R(0.8))
            ko[m] = k.merged()
        # walls (Metal2..TopMetal1) stay under the TopMetal2 ground; planes (Metal1) stay everywhere
        under = ocean.sized(R(-1.0))
        for m in METALS[:-1]:
            fixed = g.gnd_fixed[m]
            # walls stay under the TopMetal2 ground, and wherever they meet fixed ground (a stack into the ground)
            # they run on into it, so that the two merge instead of touching at a sliver
            w = g.wall[m] if m == "Metal1" else (g.wall[m] & (under + fixed.sized(R(2 * MIN_W[m]))))
            cut = ko[m] - fixed                             # fixed ground (stacks, cap plates) is never cut
            reg = ((g.gnd[m] + w + fixed) - cut).merged()
            hs, hw = R(KO_SPACE[m] / 2), R(MIN_W[m] / 2)
            for _ in range(2):
                reg = reg.sized(hs).sized(-hs) - cut        # close ground-to-ground gaps under the min space
                reg = (reg.sized(-hw).sized(hw) - cut + fixed).merged()   # drop slivers under the min width
            G[m] = reg
        G["Metal5"] -= g.mim.sized(R(MIM_CLEAR))
        G["TopMetal2"] = ocean
        # small pieces out
        for m in METALS:
            keep = db.Region()
            for p in G[m].each():
                if p.area() * 1e-6 >= MIN_AREA[m]:
                    keep.insert(p)
            G[m] = keep.merged()

        # ------------- openings against Slt.c (no metal wider than 30 um without an opening)
        gvias = {}
        for v, (size, space, lo, hi, elo, ehi) in VIAS.items():
            free = enclosed(spread(g.gnd[v] + g.wall[v], size, space, keep=g.gnd_fixed[v]), G[lo], elo, G[hi], ehi)
            gvias[v] = free + g.gnd_fixed[v]
        fp_all = db.Region()
        for _, fp in g.footprints:
            fp_all += fp
        fp_all.merge()
        self.holes = {}
        for m in METALS:
            near_vias = db.Region()
            for v, (_, _, lo, hi, _, _) in VIAS.items():
                if m in (lo, hi):
                    near_vias += gvias[v].sized(R(1.0))
            for v, (_, _, lo, hi, _, _) in VIAS.items():
                if m in (lo, hi):
                    for net, reg in g.sig[v].items():
                        near_vias += reg.sized(R(1.0))
            holes = self._slits(m, G[m], near_vias, fp_all if m == "TopMetal2" else db.Region())
            self.holes[m] = holes
            G[m] -= holes
        # vias again (openings may have taken metal)
        for v, (size, space, lo, hi, elo, ehi) in VIAS.items():
            gvias[v] = enclosed(gvias[v], G[lo], elo, G[hi], ehi) + g.gnd_fixed[v]
        # the shunt caps' ground skirts, vias counted as written: rings round the MIM from the Metal1 patch up to
        # TopMetal1 that tie the bottom plate (Metal5) to the Metal1 plane and, where TopVia2 fit under the ground,
        # to the TopMetal2 ground (the TopMetal2 over the cap is its signal pad)
        for name, mim, outer in self.skirts:
            ring = outer - mim.sized(R(0.6))
            vs = {v: gvias[v].inside(outer if v == "TopVia2" else ring) for v in VIAS}
            if vs["TopVia2"].is_empty():
                del vs["TopVia2"]
            g.stacks.append(self.reach({"net": "gnd", "bottom": "Metal1", "top": METALS[len(vs)], "ring": True,
                                        "vias": {v: r.count() for v, r in vs.items()},
                                        "via_box_um": {v: ubox(r) for v, r in vs.items()},
                                        "metal_box_um": {m: ubox(outer) for m in METALS[:len(vs) + 1]}}, name, "c1",
                                       top_at="ground skirt: Metal1 plane and TopMetal2 ground"))
        # ground that had to stay (stacks into the ground) must still be inside the final ground
        for v in ("TopVia2",):
            lost = g.gnd_fixed[v] - G["TopMetal2"].sized(R(-0.5))
            if not lost.is_empty():
                raise StageError(f"internal: a ground stack at {dbox(lost)} um is not under the TopMetal2 ground "
                                 f"(a signal pad or feed is too close)")

        # ------------- net overlap check (a short the plan did not mean)
        for m in METALS + list(VIAS):
            nets = [(n, r) for n, r in g.sig[m].items() if n not in ("gnd!",)]
            for i in range(len(nets)):
                for j in range(i + 1, len(nets)):
                    n_i, n_j = nets[i][0], nets[j][0]
                    if g.line_nets.get(n_i, {n_i}) & g.line_nets.get(n_j, {n_j}):
                        continue
                    ov = nets[i][1] & nets[j][1]
                    if not ov.is_empty():
                        raise StageError(f"internal: nets {n_i} and {n_j} overlap on {m} at {dbox(ov)}")
            if m in G:
                for n, r in nets:
                    if n == "gnd" or "gnd" in g.line_nets.get(n, set()):
                        continue
                    ov = r & G[m]
                    if not ov.is_empty() and m != "TopMetal2":
                        raise StageError(f"internal: net {n} touches ground on {m} at {dbox(ov)}")

        # ------------- write shapes
        top = g.top
        for m in METALS:
            reg = G[m].dup()
            for net, r in g.sig[m].items():
                reg += r
            top.shapes(g.li[m]).insert(reg.merged())
        for v in VIAS:
            reg = gvias[v].dup()
            for net, r in g.sig[v].items():
                reg += r
            top.shapes(g.li[v]).insert(reg.merged())
        for lname in ("Activ", "pSD", "Cont"):
            for net, r in g.sig[lname].items():
                top.shapes(g.li[lname]).insert(r.merged())
        top.shapes(g.li["TopMetal2.res"]).insert(g.markers.merged())
        self.G = G
        self.gvias = gvias

    def _slits(self, m, metal, forbid, avoid):
        """Openings in `metal` wherever a 30 x 30 um square of it would fit (Slt.c)."""
        g = self.g
        holes = db.Region()
        if m == "TopMetal2":
            hole, margin, pitch = 3.0, 2.0, 14.0
        else:
            hole, margin, pitch = 1.0, 0.6, 8.0
        cur = metal.dup()
        for it in range(10):
            wide = cur.sized(-R(SLIT_MAX / 2 - 0.02))
            if wide.is_empty():
                return holes
            area = wide.sized(R(SLIT_MAX / 2)).merged()
            allowed = (cur - forbid - avoid).sized(-R(margin))
            bb = area.bbox()
            p, hs = R(pitch), R(hole)
            off = (it % 2) * p // 2          # alternate passes shift the grid by half a pitch
            new = db.Region()
            x = bb.left + hs + off
            while x < bb.right:
                y = bb.bottom + hs + off
                while y < bb.top:
                    h = db.Box(x - hs // 2, y - hs // 2, x + hs // 2, y + hs // 2)
                    h = db.Box((h.left // 5) * 5, (h.bottom // 5) * 5, (h.left // 5) * 5 + hs, (h.bottom // 5) * 5 + hs)
                    if area.interacting(db.Region(h)).count() and db.Region(h).inside(allowed).count():
                        new.insert(h)
                    y += p
                x += p
            if new.is_empty():
                new = self._targeted_holes(wide, allowed, hole)
            if new.is_empty() and pitch <= hole + 1.0:
                break
            holes += new
            cur -= new
            pitch = max(pitch * 0.7, hole + 1.0)
        if not cur.sized(-R(SLIT_MAX / 2 - 0.02)).is_empty():
            w = cur.sized(-R(SLIT_MAX / 2 - 0.02))
            raise StageError(f"internal: {m} wider than {SLIT_MAX} um without an opening at {dbox(w)} um (Slt.c)")
        return holes

    @staticmethod
    def _targeted_holes(wide: db.Region, allowed: db.Region, hole: float) -> db.Region:
        """One opening per spot the grid missed: at the corner of the allowed area (shrunk so that the whole
        opening fits) nearest to the centre of the 30 x 30 um window."""
        out = db.Region()
        centres = allowed.sized(-R(hole / 2))
        hs = R(hole)
        for wp in wide.each():
            c = wp.bbox().center()
            cand = centres & db.Region(wp).sized(R(SLIT_MAX / 2))
            pts = [pt for poly in cand.each() for pt in poly.each_point_hull()]
            if not pts:
                continue
            q = min(pts, key=lambda pt: (pt.x - c.x) ** 2 + (pt.y - c.y) ** 2)
            x0, y0 = ((q.x - hs // 2) // 5) * 5, ((q.y - hs // 2) // 5) * 5
            box = db.Region(db.Box(x0, y0, x0 + hs, y0 + hs))
            if box.inside(allowed).count():
                out += box
        return out

    def finish(self, out: Path, sidecar: Path, netlist: Path):
        g = self.g
        X0, Y0, X1, Y1 = self.bbox
        # labels and pin shapes: in/out/vcc/vbo on the feeds at the edge, gnd on the TopMetal2 ground
        gx = gy = None
        for cand in ((X0 + 3, Y1 - 3), (X1 - 3, Y0 + 3), (X0 + 3, Y0 + 3), (X1 - 3, Y1 - 3)):
            b = g.box(cand[0] - 2, cand[1] - 2, cand[0] + 2, cand[1] + 2)
            if b.inside(self.G["TopMetal2"]).count():
                gx, gy = cand
                break
        if gx is None:
            raise StageError("internal: no corner of the block is ground for the gnd pin")
        self.pins["gnd"] = {"label_um": [gx, gy], "box_um": [gx - 2, gy - 2, gx + 2, gy + 2]}
        for net in PINS:
            p = self.pins.get(net)
            if p is None:
                raise StageError(f"internal: pin {net} not placed")
            x, y = p["label_um"]
            g.top.shapes(g.li["TopMetal2.text"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
            bx = p["box_um"]
            g.top.shapes(g.li["TopMetal2.pin"]).insert(db.DBox(*bx))
        # move the block so that its lower-left corner is (0, 0)
        sh = db.Trans(db.Vector(-R(X0), -R(Y0)))
        g.top.transform(sh)
        # nofill markers over the whole block: chip-level fill stays out of the lines' fields (lumnet/linerules.py)
        for layer in NOFILL:
            g.top.shapes(g.ly.layer(layer, 23)).insert(db.Box(0, 0, R(X1 - X0), R(Y1 - Y0)))

        def mv(p):
            return [snap(p[0] - X0), snap(p[1] - Y0)]
        lines = []
        for ln in g.lines:
            d = dict(ln)
            d["ends_um"] = [mv(p) for p in ln["ends_um"]]
            d["points_um"] = [mv(p) for p in ln["points_um"]]
            lines.append(d)
        pins = {}
        for n, p in self.pins.items():
            b = p["box_um"]
            pins[n] = {"label_um": mv(p["label_um"]), "box_um": mv(b[:2]) + mv(b[2:])}
        w, h = X1 - X0, Y1 - Y0
        devices = {}
        for n, d in self.devices.items():
            d = dict(d)
            for k in ("mim_um", "bbox_um"):
                if k in d:
                    d[k] = mv(d[k][:2]) + mv(d[k][2:])
            if "origin_um" in d:
                d["origin_um"] = mv(d["origin_um"])
            devices[n] = d
        def mvbox(b):
            return None if b is None else mv(b[:2]) + mv(b[2:])
        stacks = [dict(st, via_box_um={k: mvbox(b) for k, b in st["via_box_um"].items()},
                       metal_box_um={k: mvbox(b) for k, b in st["metal_box_um"].items()}) for st in g.stacks]
        side = {"cell": CELL, "netlist": str(netlist), "gds": str(out),
                "bbox_um": [0.0, 0.0, snap(w), snap(h)], "width_um": snap(w), "height_um": snap(h),
                "area_mm2": round(w * h * 1e-6, 6), "lines": lines, "pins": pins, "devices": devices,
                "stacks": stacks, "n_ground_openings": {m: self.holes[m].count() for m in METALS}}
        # drop scratch / unplaced PCell variants
        for ci in list(g.ly.each_top_cell()):
            if ci != g.top.cell_index():
                g.ly.delete_cell_rec(ci)
        out.parent.mkdir(parents=True, exist_ok=True)
        g.ly.write(str(out))
        sidecar.parent.mkdir(parents=True, exist_ok=True)
        sidecar.write_text(json.dumps(side, indent=1))
        return side


def generate(netlist, out, sidecar) -> dict:
    netlist, out, sidecar = Path(netlist), Path(out), Path(sidecar)
    sizes = check_topology(parse_netlist(netlist), netlist)
    st = Stage(sizes)
    st.build()
    st.compose()
    return st.finish(out, sidecar, netlist)


def _main():
    gl = globals()
    args = {k: gl.get(k) for k in ("netlist", "out", "sidecar")}
    for k in ("netlist", "out", "sidecar"):
        if not isinstance(args[k], str) or not args[k]:
            print(f"stage.py: error: -rd {k}=... is required", file=sys.stderr)
            sys.exit(2)
    try:
        side = generate(args["netlist"], args["out"], args["sidecar"])
    except (StageError, LineError) as exc:
        print(f"stage.py: error: {exc}", file=sys.stderr)
        sys.exit(2)
    print(f"stage.py: wrote {args['out']} ({side['width_um']} x {side['height_um']} um, {side['area_mm2']} mm2)")


if __name__ == "__main__":
    _main()
