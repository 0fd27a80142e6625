"""Every schematic reads as a schematic (issue 7): circuits/stage/stage.sch and every circuits/lna/*.sch are drawn with
wires, not as a column of labelled pins.

- no lab_pin.sym instance (net names only as lab_wire.sym labels on wires, pins as iopin.sym, ground as
  lna/ground.sym or a gnd label on a wire);
- every wire end lands on something: an instance pin (the symbol's `B 5` pin box centre, turned by the instance's
  rotation and flip) or another wire (its end or a point along it); read from the .sch text, no tool needed;
- xschem's netlist of each schematic has no net with a single connection other than the block's own pins (a pin
  that no wire reaches);
- the stage's connectivity: every instance of stage.sch, its model and the nets on its terminals in order, equals
  tests/cases/stage_connectivity.txt (sizes left out: the centring changes them; an unnamed net is written as
  `~<inst>.<k>`, the first terminal on it, so xschem's numbering net1, net2 ... may change), and the .subckt pins
  keep their order.
Each check has a planted case that must fail: a wire end moved off its pin, a lab_pin put back, a pin left
unconnected, a terminal on another net, an instance left out, the pins reordered.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, kit, xschem

CIRCUITS = ROOT / "circuits"
STAGE = CIRCUITS / "stage" / "stage.sch"
DRAWN = [STAGE] + sorted((CIRCUITS / "lna").glob("*.sch"))
CONNECTIVITY = Path(__file__).parent / "cases" / "stage_connectivity.txt"
OUT = BUILD / "test_schematic_drawing"


# ============================================================================================== reading a .sch
@dataclass
class Inst:
    sym: str
    x: float
    y: float
    rot: int
    flip: int
    attrs: str
    line: int


_INST = re.compile(r"^C \{([^}]*)\}\s+(\S+)\s+(\S+)\s+(\d)\s+(\d)\s+\{(.*)$")
_WIRE = re.compile(r"^N\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\{")


def parse(text: str) -> tuple[list[Inst], list[tuple[float, float, float, float]]]:
    """Instances and wires of a schematic (instances and wires are one line each in the files we draw)."""
    insts, wires = [], []
    for n, ln in enumerate(text.splitlines(), 1):
        if m := _INST.match(ln):
            insts.append(Inst(m.group(1), float(m.group(2)), float(m.group(3)), int(m.group(4)), int(m.group(5)),
                              m.group(6), n))
        elif m := _WIRE.match(ln):
            wires.append(tuple(float(m.group(i)) for i in range(1, 5)))
    return insts, wires


def library_dirs() -> list[Path]:
    """Where xschem finds symbols with the kit's xschemrc: our circuits, the kit's xschem library, xschem's own
    devices (beside the xschem executable: <prefix>/share/xschem/xschem_library)."""
    dirs = [CIRCUITS, kit.path("libs.tech/xschem")]
    exe = shutil.which("xschem")
    if exe:
        share = Path(exe).resolve().parent.parent / "share" / "xschem" / "xschem_library"
        dirs += [share / "devices", share]
    return dirs


_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*\bname=([^\s}]+)")
_PINS_CACHE: dict[str, list[tuple[str, float, float]]] = {}


def symbol_pins(sym: str) -> list[tuple[str, float, float]]:
    """The pins of a symbol (name, x, y): the centres of its `B 5` boxes."""
    if sym not in _PINS_CACHE:
        path = next((d / sym for d in library_dirs() if (d / sym).is_file()), None)
        if path is None:
            raise FileNotFoundError(f"symbol {sym} not found in {', '.join(map(str, library_dirs()))}")
        pins = []
        for ln in path.read_text().splitlines():
            if m := _PIN.match(ln):
                x1, y1, x2, y2 = (float(m.group(i)) for i in range(1, 5))
                pins.append((m.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
        _PINS_CACHE[sym] = pins
    return _PINS_CACHE[sym]


def place(px: float, py: float, rot: int, flip: int, x0: float, y0: float) -> tuple[float, float]:
    """A symbol point on the sheet: mirrored first (flip), then turned by rot quarter turns (xschem's ROTATION:
    rot 1 takes (x, y) to (-y, x), y pointing down), then moved to the instance origin."""
    if flip:
        px = -px
    rx, ry = ((px, py), (-py, px), (-px, -py), (py, -px))[rot % 4]
    return x0 + rx, y0 + ry


def pin_points(insts: list[Inst]) -> dict[tuple[float, float], list[str]]:
    pts: dict[tuple[float, float], list[str]] = {}
    for i in insts:
        name = re.search(r"\bname=(\S+)", i.attrs)
        for pin, px, py in symbol_pins(i.sym):
            pts.setdefault(place(px, py, i.rot, i.flip, i.x, i.y), []).append(
                f"{name.group(1) if name else i.sym}.{pin}")
    return pts


def _on(p: tuple[float, float], w: tuple[float, float, float, float]) -> bool:
    """p on the wire w (its ends included); our wires are horizontal or vertical, others are checked exactly too."""
    x, y = p
    x1, y1, x2, y2 = w
    if (x2 - x1) * (y - y1) != (y2 - y1) * (x - x1):
        return False
    return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)


def dangling(text: str) -> list[str]:
    """Every wire end that touches no instance pin and no other wire, as 'line n: wire ... end (x, y)'."""
    insts, wires = parse(text)
    pins = pin_points(insts)
    lines = [n for n, ln in enumerate(text.splitlines(), 1) if _WIRE.match(ln)]
    bad = []
    for k, w in enumerate(wires):
        for end in ((w[0], w[1]), (w[2], w[3])):
            if end in pins or any(_on(end, v) for j, v in enumerate(wires) if j != k):
                continue
            bad.append(f"line {lines[k]}: wire {' '.join(f'{c:g}' for c in w)}: end ({end[0]:g}, {end[1]:g}) "
                       "touches no pin and no other wire")
    return bad


def lab_pins(text: str) -> list[str]:
    return [f"line {i.line}: {i.attrs.rstrip('}')}" for i in parse(text)[0] if i.sym == "lab_pin.sym"]


# ============================================================================================== the netlist
def devices(netlist: str) -> tuple[list[str], list[tuple[str, str, list[str]]]]:
    """The top cell's pins and instances in xschem's netlist (its first .subckt, to its .ends; the cells of the
    hierarchy that follow are not read): a subcircuit instance as (name without its X, model, nets in terminal
    order), the nets being the tokens before the model, the model the last token before the first name=value; a
    source, resistor, capacitor or inductor of a bench as (name, its letter, its two nodes)."""
    pins, out, inside = [], [], False
    for ln in netlist.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].lower() in (".subckt", "**.subckt"):
            if inside or pins or out:
                break
            pins, inside = t[2:], True
        elif t[0].lower() in (".ends", "**.ends"):
            break
        elif t[0][0] in "xX":
            k = next((i for i, s in enumerate(t) if "=" in s), len(t))
            out.append((t[0][1:], t[k - 1], t[1:k - 1]))
        elif t[0][0] in "vViIrRcClL" and len(t) >= 3:
            out.append((t[0], t[0][0].upper(), t[1:3]))
    return pins, out


_UNNAMED = re.compile(r"^net\d+$")


def connectivity(netlist: str) -> list[str]:
    """'.subckt <pins>' and one line per instance 'name model net ...' (sorted by name), each unnamed net
    (xschem's net<n>) written as ~<inst>.<k>: the first (instance, terminal) on it, terminals counted from 1."""
    pins, devs = devices(netlist)
    first: dict[str, str] = {}
    for name, _, nets in sorted(devs):
        for k, n in enumerate(nets, 1):
            if _UNNAMED.match(n):
                first.setdefault(n, f"~{name}.{k}")
    lines = [f".subckt stage {' '.join(pins)}"]
    lines += [" ".join([name, model] + [first.get(n, n) for n in nets]) for name, model, nets in sorted(devs)]
    return lines


def single_connections(netlist: str) -> list[str]:
    """Nets that only one terminal reaches (the block's own pins excepted: the parent connects them)."""
    pins, devs = devices(netlist)
    count: dict[str, list[str]] = {}
    for name, _, nets in devs:
        for n in nets:
            count.setdefault(n, []).append(name)
    return [f"{n} (only {v[0]})" for n, v in sorted(count.items()) if len(v) == 1 and n not in pins]


def expected() -> list[str]:
    return [ln.strip() for ln in CONNECTIVITY.read_text().splitlines() if ln.strip() and not ln.startswith("#")]


def diff(got: list[str], want: list[str]) -> list[str]:
    return [f"- {x}" for x in want if x not in got] + [f"+ {x}" for x in got if x not in want]


def _netlist(sch: Path, tag: str) -> str:
    nokit(kit.XSCHEMRC, tools=("xschem",))
    return xschem.netlist(sch, OUT / tag).read_text()


# ============================================================================================== the drawings
@pytest.mark.parametrize("sch", DRAWN, ids=lambda p: f"{p.parent.name}/{p.name}")
def test_no_labelled_pin_column(sch):
    assert lab_pins(sch.read_text()) == []


@pytest.mark.parametrize("sch", DRAWN, ids=lambda p: f"{p.parent.name}/{p.name}")
def test_every_wire_end_lands(sch):
    nokit(kit.XSCHEMRC, tools=("xschem",))      # the symbols: the kit's, and xschem's own (iopin, lab_wire)
    text = sch.read_text()
    assert parse(text)[1], f"{sch}: no wire at all"
    assert dangling(text) == []


@pytest.mark.parametrize("sch", DRAWN, ids=lambda p: f"{p.parent.name}/{p.name}")
def test_no_net_with_a_single_connection(sch):
    text = _netlist(sch, f"one/{sch.parent.name}_{sch.stem}")
    assert single_connections(text) == []


def test_stage_connectivity_is_the_committed_one():
    got = connectivity(_netlist(STAGE, "stage"))
    assert got[0] == ".subckt stage in out vcc vbo gnd"
    assert diff(got, expected()) == []
    assert len(got) == len(expected())


# ============================================================================================== planted cases
def test_planted_wire_moved_off_its_pin():
    """The wire into Q1's base with its far end pulled 10 toward Q1: that end no longer touches VQ1B's pin b."""
    nokit(kit.XSCHEMRC, tools=("xschem",))
    text = STAGE.read_text()
    insts, wires = parse(text)
    q1 = next(i for i in insts if "name=Q1 " in i.attrs)
    base = place(-20, 0, q1.rot, q1.flip, q1.x, q1.y)
    w = next(w for w in wires if base in ((w[0], w[1]), (w[2], w[3])))
    far = (w[0], w[1]) if (w[2], w[3]) == base else (w[2], w[3])
    old = f"N {w[0]:g} {w[1]:g} {w[2]:g} {w[3]:g} {{"
    assert old in text
    moved = ((far[0] + 10, far[1]) if far[1] == base[1] else (far[0], far[1] + 10))
    new = f"N {moved[0]:g} {moved[1]:g} {base[0]:g} {base[1]:g} {{"
    bad = dangling(text.replace(old, new, 1))
    assert len(bad) == 1 and f"end ({moved[0]:g}, {moved[1]:g})" in bad[0]


def test_planted_wire_just_inside_and_just_past_a_wire_end():
    """A stub from a wire's end lands; the same stub one unit past that end does not (and a T onto a wire's middle
    lands: xschem joins it)."""
    nokit(kit.XSCHEMRC, tools=("xschem",))
    base = ("v {xschem version=3.4.7 file_version=1.2\n}\nC {iopin.sym} 0 0 0 0 {name=p1 lab=a}\n"
            "C {iopin.sym} 100 0 0 0 {name=p2 lab=b}\nN 0 0 100 0 {}\nN 0 50 0 0 {}\n")
    assert dangling(base + "N 100 0 100 50 {}\nN 100 50 0 50 {}\nN 50 0 50 50 {}\n") == []
    bad = dangling(base + "N 101 0 101 50 {}\nN 101 50 0 50 {}\n")
    assert len(bad) == 1 and "end (101, 0)" in bad[0]


def test_planted_lab_pin_put_back():
    text = STAGE.read_text() + "C {lab_pin.sym} 0 30 0 0 {name=l99 sig_type=std_logic lab=r}\n"
    bad = lab_pins(text)
    assert len(bad) == 1 and "name=l99" in bad[0]


def test_symbol_pins_turn_as_xschem_turns_them():
    """cpw.sym's pins a (-30, 0), b (30, 0), g (0, 30) at each rotation and flip (what circuits/lna/cascode.sch draws:
    Te at rotation 1 has a on top, b below, g on the left)."""
    nokit(kit.XSCHEMRC, tools=("xschem",))
    pins = {n: (x, y) for n, x, y in symbol_pins("tline/cpw.sym")}
    assert pins == {"a": (-30, 0), "b": (30, 0), "g": (0, 30)}
    assert [place(*pins["a"], r, 0, 0, 0) for r in range(4)] == [(-30, 0), (0, -30), (30, 0), (0, 30)]
    assert [place(*pins["g"], r, 1, 0, 0) for r in range(4)] == [(0, 30), (-30, 0), (0, -30), (30, 0)]
    assert place(*pins["a"], 1, 1, 100, 200) == (100, 230)


def test_planted_pin_left_unconnected(tmp_path):
    """Tlb's wire to the out pin taken away: the pin 'out' is still the block's, but Tlb's end b becomes a net of its
    own (one connection) and the connectivity changes."""
    text = STAGE.read_text()
    insts, wires = parse(text)
    tlb = next(i for i in insts if "name=Tlb " in i.attrs)
    b = place(30, 0, tlb.rot, tlb.flip, tlb.x, tlb.y)
    w = next(w for w in wires if b in ((w[0], w[1]), (w[2], w[3])))
    cut = tmp_path / "stage.sch"
    cut.write_text(text.replace(f"N {w[0]:g} {w[1]:g} {w[2]:g} {w[3]:g} {{}}\n", "", 1))
    net = _netlist(cut, "cut")
    ones = single_connections(net)
    assert len(ones) == 1 and "(only Tlb)" in ones[0]
    d = diff(connectivity(net), expected())
    assert len(d) == 2 and any(x.startswith("- Tlb ") for x in d)


def test_planted_connectivity_changes_are_caught():
    """The committed connectivity against a netlist with one terminal moved, one instance gone, the pins reordered,
    and (just inside) the same netlist with other sizes and xschem's unnamed nets numbered otherwise."""
    net = _netlist(STAGE, "stage")
    want = expected()
    assert diff(connectivity(net), want) == []
    resized = re.sub(r"\bl=[\d.]+u\b", "l=50u", net)
    renum = re.sub(r"\bnet(\d+)\b", lambda m: f"net{100 - int(m.group(1))}", resized)
    assert diff(connectivity(renum), want) == []
    moved = re.sub(r"^(XTl2 \S+) vbo ", r"\1 vcc ", net, flags=re.M)
    assert moved != net and len(diff(connectivity(moved), want)) == 2
    gone = re.sub(r"^XVCsc1 .*\n", "", net, flags=re.M)
    assert gone != net and diff(connectivity(gone), want)
    swapped = re.sub(r"^(\.subckt stage) in out ", r"\1 out in ", net, flags=re.M | re.I)
    assert swapped != net and connectivity(swapped)[0] != want[0]
