"""Lab 1, the passive network: the lab's data (labs/01_passive/grader/lab.toml) and the hand analysis of section II
of the reference paper (its equations 1 to 6), evaluated on any element values: the brief's or a student's.

Units: H, F, Hz, ohm throughout; `fmt` prints them as pH, fF, GHz.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT

LAB = ROOT / "labs" / "01_passive"
LAB_TOML = LAB / "grader" / "lab.toml"


class LabError(ValueError):
    """The staff's lab file does not read: names the file and the key."""


# ------------------------------------------------------------------------------------------- the lab's data
@dataclass(frozen=True)
class ElementSpec:
    network: str
    name: str
    value: float          # what the brief asks for (L1, L2: from zeta and LC; LS1, LS2: LS/2)
    role: str
    sets: str
    how: str = ""         # how its value follows from the brief's (L1 = LC (1 + zeta) / zeta): the staff's alone

    @property
    def unit(self) -> str:
        return "H" if self.name.upper().startswith("L") else "F"

    @property
    def described(self) -> str:
        """The role, and how its value follows where the staff's file says so (what the staff's grader prints)."""
        return f"{self.role}, {self.how}" if self.how else self.role


@dataclass(frozen=True)
class Network:
    name: str
    file: str
    ports: tuple[str, ...]
    what: str
    elements: tuple[ElementSpec, ...]

    def element(self, name: str) -> ElementSpec:
        return next(e for e in self.elements if e.name == name)


@dataclass(frozen=True)
class Lab:
    path: Path
    name: str
    folder: str
    title: str
    values: dict
    ports: dict
    tolerance: dict
    sweep: dict
    brief: dict
    networks: dict = field(default_factory=dict)     # name -> Network
    derive: tuple[str, ...] = ()                      # the elements whose values the task asks students to work out
    selfcheck: bool = False                           # the student kit's copy: its grader prints no answer

    def given(self, name: str) -> bool:
        """Whether the task gives this element's value (it does all but those it asks students to derive)."""
        return name not in self.derive


def load(path: Path = LAB_TOML) -> Lab:
    path = Path(path)
    try:
        d = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LabError(f"{path}: the staff's lab file is missing") from None
    except tomllib.TOMLDecodeError as e:
        raise LabError(f"{path}: {e}") from None
    try:
        v = {k: float(x) for k, x in d["values"].items()}
        derived = dict(v, LS1=v["LS"] / 2, LS2=v["LS"] / 2)
        derived["L1"], derived["L2"] = split(v["LC"], v["zeta"])
        nets = {}
        for n in d["network"]:
            els = tuple(ElementSpec(n["name"], e["name"], derived[e["value"]], e["role"], e["sets"], e.get("how", ""))
                        for e in n["elements"])
            nets[n["name"]] = Network(n["name"], n["file"], tuple(n["ports"]), n["what"], els)
        st = d["student"]
        selfcheck = st.get("selfcheck", False)
        if not isinstance(selfcheck, bool):
            raise LabError(f"{path}: [student] selfcheck = {selfcheck!r}: true or false")
        derive = tuple(st["derive"])
        names = {e.name for n in nets.values() for e in n.elements}
        if not set(derive) <= names:
            raise LabError(f"{path}: [student] derive names {sorted(set(derive) - names)}, not elements of the lab")
        # the staff's copy holds the brief's figures; the student kit's copy (student_copy) holds none
        brief = d["brief"] if not selfcheck else d.get("brief", {})
        return Lab(path, d["lab"], d["folder"], d["title"], v, d["ports"], d["tolerance"], d["sweep"], brief,
                   nets, derive, selfcheck)
    except KeyError as e:
        raise LabError(f"{path}: missing key {e}") from None


def student_copy(text: str) -> str:
    """The student kit's copy of the staff's lab file (its text): `[student] selfcheck = true` (the grader then
    prints no answer: lumnet/passive_grade.py), the `[brief]` section (the figures the brief states) and every
    element's `how` (how a value the task asks students to derive follows from the others) left out. LabError when
    the text does not have those to take out (a file that is not the staff's)."""
    import re
    out, skip = [], False
    for ln in text.splitlines():
        head = ln.strip()
        if head.startswith("["):
            skip = head == "[brief]"
        elif head.startswith("# Each network"):
            skip = False
        if not skip:
            out.append(ln)
    body = "\n".join(out) + "\n"
    body, n = re.subn(r'^selfcheck = false([ \t]*#.*)?$', 'selfcheck = true     # the student kit\'s copy: no answer is printed',
                      body, flags=re.M)
    if n != 1 or any(ln.strip() == "[brief]" for ln in body.splitlines()):
        raise LabError("the staff's lab file has no `[student] selfcheck = false` line to turn (or its [brief] stays)")
    body = re.sub(r',\s*how = "[^"]*"', "", body)
    head = ("# The student kit's copy of lab 1's lab file, written by `python -m lumnet student-kit passive`: the\n"
            "# staff's element values and tolerances (what the task gives), without the brief's figures.\n")
    return head + body


# ------------------------------------------------------------------------------------------- hand analysis
def par(a: float, b: float) -> float:
    """a // b"""
    return a * b / (a + b)


def f_res(l_h: float, c_f: float) -> float:
    return 1.0 / (2 * math.pi * math.sqrt(l_h * c_f))


def split(lc_h: float, zeta: float) -> tuple[float, float]:
    """L1 and L2 with L2/L1 = zeta and L1 // L2 = LC: L1 = LC (1 + zeta)/zeta, L2 = LC (1 + zeta)."""
    return lc_h * (1 + zeta) / zeta, lc_h * (1 + zeta)


def dtt(LA: float, LB: float, LC: float, C1: float, C2: float) -> dict[str, float]:
    """The doubly-tuned transformer (Fig. 3b/c): eq. 1 (k), eq. 2 and its assumption, eqs. 4-5 (Leq,p).

    The poles are written as eq. 4/5 does, from the primary: w_p1,2 = 1/sqrt(C1 Leq,p1,2) with
    Leq,p1,2 = Lt1 (1 +- k); this is eq. 2 with w0^2 = 1/(Lt1 C1), exact when Lt1 C1 = Lt2 C2 (`tuning` = 1)."""
    lt1, lt2 = LA + LC, LB + LC
    k = LC / math.sqrt(lt1 * lt2)
    leq_p1, leq_p2 = lt1 * (1 + k), lt1 * (1 - k)
    return {"k": k, "Lt1": lt1, "Lt2": lt2, "tuning": (lt1 * C1) / (lt2 * C2), "f0": f_res(lt1, C1),
            "fp1": f_res(leq_p1, C1), "fp2": f_res(leq_p2, C1), "Leq_p1": leq_p1, "Leq_p2": leq_p2}


def sixth(LA: float, LB: float, C1: float, L1: float, L2: float, LS: float, CS: float) -> dict[str, float]:
    """The sixth-order network (Fig. 2): LC = L1 // L2 (Fig. 3b), the LS-CS resonance, eq. 3 (the zero, with LB
    floating), eqs. 4-5 with that LC, and eq. 6 (the condition on CS that puts the zero outside the poles)."""
    lc = par(L1, L2)
    d = dtt(LA, LB, lc, C1, 1.0)
    leq_z = L2 + LS + par(LA, L1)
    cs_min, cs_max = C1 * d["Leq_p1"] / leq_z, C1 * d["Leq_p2"] / leq_z
    return {"LC": lc, "zeta": L2 / L1, "fs": f_res(LS, CS), "Leq_z": leq_z, "fz": f_res(leq_z, CS),
            "Leq_p1": d["Leq_p1"], "Leq_p2": d["Leq_p2"], "fp1": d["fp1"], "fp2": d["fp2"],
            "cs_min": cs_min, "cs_max": cs_max, "eq6": 1.0 if (CS > cs_min or CS < cs_max) else 0.0}


def expected(lab: Lab) -> dict[str, float]:
    """Every hand figure from the brief's values (the staff's copy): what a submission's figures are held to."""
    v = lab.values
    l1, l2 = split(v["LC"], v["zeta"])
    out = {f"dtt.{k}": x for k, x in dtt(v["LA"], v["LB"], v["LC"], v["C1"], v["C2"]).items()}
    out |= {f"sixth.{k}": x for k, x in sixth(v["LA"], v["LB"], v["C1"], l1, l2, v["LS"], v["CS"]).items()}
    out |= {"L1": l1, "L2": l2}
    return out


# ------------------------------------------------------------------------------------------- printing
_SCALE = {"H": (1e-12, "pH"), "F": (1e-15, "fF"), "Hz": (1e9, "GHz"), "ohm": (1.0, "ohm"), "": (1.0, ""),
          "%": (1.0, "%"), "dB": (1.0, "dB")}


def fmt(x: float | None, unit: str, digits: int = 4) -> str:
    """A value in the lab's display units: 2.4e-11 H -> '24 pH', 1.2828e11 Hz -> '128.3 GHz'."""
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "n/a"
    s, name = _SCALE[unit]
    txt = f"{x / s:.{digits}g}"
    return f"{txt} {name}".strip()
