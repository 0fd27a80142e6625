"""Planted faults: deliberate test bugs, each a file under faults/<block>/ that is applied to a COPY, and the check
that must catch it (faults/README.md). The generators, netlists and lumnet modules carry no fault switch.

    faults/<block>/<name>.patch   a unified diff applied with `patch -p1` to copies of the files it names (layout/
                                  and lumnet/ are copied whole) in the fault's own run folder; the block is drawn
                                  with the patched copy of its generator
    faults/<block>/<name>.py      a klayout.db script that edits a copy of the drawn GDS (faults/gdsedit.py), run in
                                  the kit's Python
    faults/<block>/<name>.toml    a netlist edit as data: `device` + `scale` (a schematic fault, held against the
                                  table) or `draw` (the layout drawn from an edited copy of the netlist, LVS against
                                  the unchanged schematic)

Each file begins with its header, comment lines: `# DELIBERATE TEST BUG: <what>` first, then `# breaks: <what it
breaks>` and `# check: spec|lvs|drc|rules|extracted`, with `# rule: <rule>` (drc, rules), `# expect: <regular
expression>` (lvs: a mismatch message must match it) and `# line: <line>` (rules: the line the fault is on). The
list a sign-off runs is every file of faults/<block>/, in sorted order, each in its own run folder (emptied first).

Caught, by check (nothing else counts: a NaN or missing figure, a check that did not run, is never a catch):
    spec        the fault's netlist on the block's first gated view, S-parameter and DC rows at every corner: a
                binding row past its limit with a finite value at a corner where the clean design meets it
    extracted   the same on the extracted view of the edited layout (DRC, LVS, extraction as the sign-off does)
    drc         the kit's DRC counts the rule at least once
    lvs         LVS does not match and a mismatch message matches `expect`
    rules       the line rules (lumnet/linerules.py) count the rule, on the fault's line
A file without its header, a patch that does not apply, a script that fails, a check that raises: a failure,
naming the file. A fault that is not caught is a miss: a listed miss (the unmet list's [[fault]] lines, spec/unmet.toml, with its reason) stays
in the list and does not fail the sign-off; a miss not listed fails it, and so does a listed miss that is caught.

    res = faults.run_all("stage", sch_view, "build/stage/faults", mp=1, clean=rep.figures)
    bad = faults.verdict("stage", res)                       # why the fault part of the sign-off fails
    gds, side = faults.layout_variant("stage", "wall_cut", netlist, folder)   # a fault's drawn variant
"""
from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, kit

FOLDER = ROOT / "faults"
LISTED = "spec/unmet.toml"                # where a planted fault not caught stands ([[fault]]: lumnet/unmet.py)
HEADER = "# DELIBERATE TEST BUG: "
CHECKS = ("spec", "lvs", "drc", "rules", "extracted")
KINDS = (".patch", ".py", ".toml")
KEYS = ("breaks", "check", "rule", "expect", "line")
DATA_KEYS = ("device", "scale", "draw")
COPIED = ("layout", "lumnet")           # copied whole for a patch: the generators and what they import
SCRIPT_TIMEOUT_S = 600
PATCH_TIMEOUT_S = 60


class FaultError(ValueError):
    """A fault file that cannot be used (no header, a bad key, a patch that does not apply, a script that fails):
    the message names the file."""


@dataclass(frozen=True)
class Fault:
    name: str                   # the file's name without its suffix
    what: str                   # the header's first line(s)
    check: str                  # one of CHECKS
    path: Path | None = None
    breaks: str = ""
    rule: str = ""              # drc, rules: the rule that must fire
    expect: str = ""            # lvs: a regular expression one mismatch message must match
    line: str = ""              # rules: the line the fault is on
    device: str = ""            # toml: the instance it edits (a path through the hierarchy: XCAS2/XQ1)
    scale: dict | None = None   # toml: parameter -> factor
    draw: str = ""              # toml: the netlist's sizes the layout is drawn with (`Q1:nx=4`, lumnet.estimate)

    @property
    def kind(self) -> str:
        return self.path.suffix if self.path else ".toml"


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


# --------------------------------------------------------------------------------------------- reading the list
def read(path: str | Path) -> Fault:
    """One fault file, its header checked; FaultError naming the file (and line) otherwise."""
    path = Path(path)
    where = _rel(path)
    if path.suffix not in KINDS:
        raise FaultError(f"{where}: not a fault file (a fault is a {', '.join(KINDS)} file)")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise FaultError(f"{where}: not readable ({exc})") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith(HEADER) or not lines[0][len(HEADER):].strip():
        raise FaultError(f"{where}:1: no deliberate-test-bug header: the first line must read "
                         f"'{HEADER}<what the fault is>'")
    head = {"what": lines[0][len(HEADER):].strip()}
    key = "what"
    for i, ln in enumerate(lines[1:], 2):
        if not ln.startswith("#"):
            break
        m = re.match(r"#\s(\w+):\s(.*)$", ln)
        if m and m.group(1) in KEYS:
            key = m.group(1)
            if key in head:
                raise FaultError(f"{where}:{i}: '{key}' twice in the header")
            head[key] = m.group(2).strip()
        elif key and ln.startswith("#   "):
            head[key] += " " + ln[1:].strip()
        else:
            key = None                  # free comment: ends a key's continuation
    for k in ("breaks", "check"):
        if not head.get(k):
            raise FaultError(f"{where}: the header has no '# {k}: ...' line")
    check = head["check"]
    if check not in CHECKS:
        raise FaultError(f"{where}: check '{check}' is none of {', '.join(CHECKS)}")
    if check in ("drc", "rules") and not head.get("rule"):
        raise FaultError(f"{where}: a {check} fault names the rule that must fire ('# rule: ...')")
    if check == "rules" and not head.get("line"):
        raise FaultError(f"{where}: a rules fault names the line it is on ('# line: ...')")
    if check == "lvs":
        if not head.get("expect"):
            raise FaultError(f"{where}: an lvs fault names the message LVS must give ('# expect: <regex>')")
        try:
            re.compile(head["expect"])
        except re.error as exc:
            raise FaultError(f"{where}: expect '{head['expect']}' is not a regular expression ({exc})") from None
    data = {}
    if path.suffix == ".toml":
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as exc:
            raise FaultError(f"{where}: not TOML ({exc})") from None
        bad = [k for k in data if k not in DATA_KEYS]
        if bad:
            raise FaultError(f"{where}: unknown key(s) {', '.join(bad)} (a fault's data: {', '.join(DATA_KEYS)})")
        if check in ("spec", "extracted") or "device" in data or "scale" in data:
            sc = data.get("scale")
            if not isinstance(data.get("device"), str) or not data["device"] or not isinstance(sc, dict) or not sc \
                    or not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in sc.values()):
                raise FaultError(f"{where}: a netlist edit wants device = \"X...\" and scale = {{param = factor > 0}}")
        if check != "spec" and not data.get("draw"):
            raise FaultError(f"{where}: a {check} fault in data form draws the layout from an edited netlist: "
                             f"draw = \"<device>:<param>=<value>\"")
        if check == "spec" and "draw" in data:
            raise FaultError(f"{where}: a spec fault edits the schematic (device, scale), it draws nothing")
    elif check == "spec":
        raise FaultError(f"{where}: a spec fault is a netlist edit in a .toml file (device, scale)")
    elif path.suffix == ".patch" and not patch_paths(text):
        raise FaultError(f"{where}: no '+++ b/<file>' line: not a unified diff")
    if check == "extracted" and path.suffix != ".py":
        raise FaultError(f"{where}: an extracted fault is an edit of the drawn GDS (a .py script)")
    return Fault(path.stem, head["what"], check, path, breaks=head["breaks"], rule=head.get("rule", ""),
                 expect=head.get("expect", ""), line=head.get("line", ""), device=data.get("device", ""),
                 scale=data.get("scale"), draw=data.get("draw", ""))


def files(block: str) -> list[Path]:
    """The fault files of a block, sorted by name: the fixed list every sign-off of the block runs."""
    folder = FOLDER / block
    if not folder.is_dir():
        raise FaultError(f"{_rel(folder)}: no fault folder for block '{block}'")
    out, stems = [], {}
    for p in sorted(folder.iterdir()):
        if p.name == "__pycache__":
            continue
        if not p.is_file() or p.suffix not in KINDS:
            raise FaultError(f"{_rel(p)}: not a fault file (a fault is a {', '.join(KINDS)} file)")
        if p.stem in stems:
            raise FaultError(f"{_rel(p)}: fault name '{p.stem}' taken by {stems[p.stem].name} too")
        stems[p.stem] = p
        out.append(p)
    return out


def load(block: str) -> list[Fault]:
    """Every fault of a block, read (FaultError on the first bad file)."""
    return [read(p) for p in files(block)]


def find(block: str, name: str) -> Fault:
    hit = [p for p in files(block) if p.stem == name]
    if not hit:
        raise FaultError(f"{_rel(FOLDER / block)}: no fault named '{name}'")
    return read(hit[0])


class _ByBlock(Mapping):
    """block -> its faults (tuple of Fault), read from faults/<block>/ when asked."""

    def __getitem__(self, block: str) -> tuple:
        if not (FOLDER / block).is_dir():
            raise KeyError(block)
        return tuple(load(block))

    def __iter__(self):
        return iter(sorted(p.name for p in FOLDER.iterdir() if p.is_dir() and p.name != "__pycache__"))

    def __len__(self) -> int:
        return sum(1 for _ in self)


FAULTS_OF = _ByBlock()


def __getattr__(name: str):
    # FAULTS (the stage's) and LNA_FAULTS, read when asked, as FAULTS_OF is
    if name == "FAULTS":
        return FAULTS_OF["stage"]
    if name == "LNA_FAULTS":
        return FAULTS_OF["lna"]
    raise AttributeError(name)


# --------------------------------------------------------------------------------------------- netlist edits
def _subckt(text: str, name: str) -> re.Match:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {name} in the netlist")
    return m


def edit_path(dut_text: str, top: str, path: list[str], scale: dict) -> str:
    """Scale parameters of the device at `path` below .subckt `top` (e.g. ["XCAS2", "XQ1"]): the subcircuit the
    first instance uses is copied under a name of its own, edited there, and that instance alone points to it."""
    if len(path) == 1:
        m = _subckt(dut_text, top)
        return dut_text[:m.start()] + edit(m.group(0), path[0], scale).rstrip("\n") + dut_text[m.end():]
    m = _subckt(dut_text, top)
    body = m.group(0)
    line = next((ln for ln in body.splitlines() if ln.split() and ln.split()[0] == path[0]), None)
    if line is None:
        raise ValueError(f"no instance {path[0]} in .subckt {top}")
    pos = [x for x in line.split() if "=" not in x]
    cell, new = pos[-1], f"{pos[-1]}_{path[0].lower()}"
    copy = re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{new}", _subckt(dut_text, cell).group(0),
                  flags=re.I)
    copy = edit_path(copy, new, path[1:], scale)
    pos_i = line.split().index(cell)
    t = line.split()
    t[pos_i] = new
    body = body.replace(line, " ".join(t))
    return dut_text[:m.start()] + body + dut_text[m.end():] + "\n" + copy + "\n"


def edit(dut_text: str, device: str, scale: dict) -> str:
    """Scale parameters of one instance line of a netlist (Nx stays an integer, at least 1)."""
    out, hit = [], False
    for ln in dut_text.splitlines():
        t = ln.split()
        if t and t[0] == device:
            hit = True
            for k, f in scale.items():
                m = re.search(rf"\b{k}=([0-9.eE+-]+)", ln)
                if not m:
                    raise ValueError(f"{device} has no parameter {k}")
                v = float(m.group(1)) * f
                new = str(max(1, round(v))) if k == "Nx" else f"{v:.4g}"
                ln = ln[:m.start(1)] + new + ln[m.end(1):]
        out.append(ln)
    if not hit:
        raise ValueError(f"no instance {device} in the netlist")
    return "\n".join(out) + "\n"


def apply(dut_text: str, block: str, f: Fault) -> str:
    """The fault's variant of a DUT netlist (a flat device name, or a path through the hierarchy)."""
    if not f.device or not f.scale:
        raise FaultError(f"{_rel(f.path) if f.path else f.name}: not a netlist edit (device, scale)")
    if "/" in f.device:
        return edit_path(dut_text, block, f.device.split("/"), f.scale)
    return edit(dut_text, f.device, f.scale)


# --------------------------------------------------------------------------------------------- applying to copies
def _fresh(folder: str | Path) -> Path:
    """The run folder, emptied: nothing of an earlier run can be read back."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def patch_paths(text: str) -> list[str]:
    """The files a unified diff changes (its `+++ b/<path>` lines)."""
    out = []
    for ln in text.splitlines():
        m = re.match(r"\+\+\+ b/(\S+)", ln)
        if m and m.group(1) not in out:
            out.append(m.group(1))
    return out


def patched_copy(f: Fault, dest: str | Path) -> Path:
    """A copy of layout/ and lumnet/ (and of any other file the patch names) in `dest` (emptied first), with the
    patch applied; FaultError naming the patch when a path leaves the copy or a hunk does not apply exactly."""
    where = _rel(f.path)
    dest = _fresh(dest)
    names = patch_paths(f.path.read_text())
    for n in names:
        if Path(n).is_absolute() or ".." in Path(n).parts:
            raise FaultError(f"{where}: '{n}' lies outside the copy")
    for sub in COPIED:
        shutil.copytree(ROOT / sub, dest / sub, ignore=shutil.ignore_patterns("__pycache__"))
    for n in names:
        src, dst = ROOT / n, dest / n
        if src.is_file() and not dst.exists():
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst)
    tool = shutil.which("patch")
    if tool is None:
        raise FaultError(f"{where}: the tool 'patch' is not on PATH: the fault cannot be applied")
    p = subprocess.run([tool, "-p1", "--forward", "--batch", "--fuzz=0", "--no-backup-if-mismatch", "-r", "-",
                        "-d", str(dest), "-i", str(f.path)], capture_output=True, text=True, timeout=PATCH_TIMEOUT_S)
    if p.returncode != 0:
        said = " ".join((p.stdout + p.stderr).split())
        raise FaultError(f"{where}: the patch does not apply to a copy of {', '.join(names)}: {said[-300:]}")
    return dest


def edit_gds(script: str | Path, gds: str | Path, side: dict, out: str | Path, cell: str) -> dict:
    """Run a fault's GDS script on `gds` (read only), writing the edited copy to `out`; the script's report (what
    it edited and where). FaultError naming the script when it fails or says why it cannot edit."""
    script, out = Path(script), Path(out)
    where = _rel(script)
    if Path(out).resolve() == Path(gds).resolve():
        raise FaultError(f"{where}: the edit writes a copy, never the drawn GDS itself ({gds})")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    side_path = out.parent / "drawn_sidecar.json"
    side_path.write_text(json.dumps(side, indent=1))
    tmp = out.parent / "tmp"
    tmp.mkdir(exist_ok=True)
    env = dict(kit.env(), TMPDIR=str(tmp), PYTHONDONTWRITEBYTECODE="1")
    job = json.dumps({"gds": str(gds), "out": str(out), "side": str(side_path), "cell": cell})
    try:
        p = subprocess.run([kit.python_exe(), str(script), job], capture_output=True, text=True, env=env,
                           timeout=SCRIPT_TIMEOUT_S, cwd=out.parent)
    except subprocess.TimeoutExpired:
        raise FaultError(f"{where}: the GDS edit did not finish in {SCRIPT_TIMEOUT_S} s") from None
    said = (p.stdout + p.stderr).strip()
    ok = [ln[3:] for ln in said.splitlines() if ln.startswith("OK ")]
    err = [ln[4:] for ln in said.splitlines() if ln.startswith("ERR ")]
    if p.returncode != 0 or len(ok) != 1 or not out.is_file():
        why = err[0] if err else (said.splitlines()[-1] if said else f"exit status {p.returncode}, nothing printed")
        raise FaultError(f"{where}: the GDS edit failed: {why}")
    try:
        return json.loads(ok[0])
    except json.JSONDecodeError:
        raise FaultError(f"{where}: the GDS edit's report is not JSON: {ok[0][:200]}") from None


def _edited(block: str, f: Fault, gds: Path, side: dict, folder: Path) -> tuple[Path, dict]:
    """The drawn GDS edited by the fault's script into folder/<block>.gds, and its sidecar: the drawn one with the
    edit's report (`fault_edit`; `fault_line`, `fault_at_um` where the script names them)."""
    out = Path(folder) / f"{block}.gds"
    rep = edit_gds(f.path, gds, side, out, side.get("cell", block))
    new = dict(side, gds=str(out), fault_edit=rep)
    if "line" in rep:
        new["fault_line"] = rep["line"]
    if "at_um" in rep:
        new["fault_at_um"] = rep["at_um"]
    (Path(folder) / f"{block}.json").write_text(json.dumps(new, indent=1))
    return out, new


def _variant(block: str, f: Fault, netlist: Path, folder: Path) -> tuple[Path, dict]:
    from . import estimate, layout
    if f.kind == ".patch":
        src = patched_copy(f, folder / "src")
        return layout.build(netlist, folder / "layout", block, generators=src / "layout")
    if f.kind == ".py":
        gds, side = layout.build(netlist, folder / "drawn", block)
        return _edited(block, f, gds, side, folder / "layout")
    if f.draw:
        dut = folder / "netlist" / Path(netlist).name
        dut.parent.mkdir(parents=True, exist_ok=True)
        dut.write_text(estimate.redrawn(Path(netlist).read_text(), estimate.parse_draw(f.draw)))
        return layout.build(dut, folder / "layout", block)
    raise FaultError(f"{_rel(f.path)}: a schematic edit, it has no drawn variant")


def layout_variant(block: str, name: str, netlist: str | Path, folder: str | Path) -> tuple[Path, dict]:
    """The fault's drawn variant of `block` from its simulation netlist, in `folder` (emptied first): the patched
    generator's layout, the drawn layout edited by the fault's script, or the layout of the edited netlist."""
    return _variant(block, find(block, name), Path(netlist), _fresh(folder))


# --------------------------------------------------------------------------------------------- the checks
def _finite(v) -> bool:
    return v is not None and isinstance(v, (int, float)) and math.isfinite(v)


def table_catches(figs: list, clean: list) -> tuple[list, str]:
    """The binding figures that catch a fault: a finite value past its limit where the clean design's figure (same
    row and corner) is finite and met. Returns (those figures, a detail: them first, then what did not count)."""
    base = {(x.row.id, x.corner): x for x in clean}
    hits, nan, both = [], [], []
    for x in figs:
        if not x.row.binding:
            continue
        c = base.get((x.row.id, x.corner))
        if not _finite(x.value):
            nan.append(x)
        elif not x.ok:
            (hits if c is not None and _finite(c.value) and c.ok else both).append((x, c))

    def fmt(x, c):
        ref = "no clean figure" if c is None else f"clean {c.value:.2f}" if _finite(c.value) else "clean NaN"
        return f"{x.row.id}={x.value:.2f} {x.row.unit} at {x.corner} (limit {x.row.op} {x.row.limit:g}; {ref})"
    parts = [", ".join(fmt(x, c) for x, c in hits) or "no binding row moved past its limit at a corner where the "
                                                          "clean design meets it"]
    if nan:
        parts.append("no figure, not a catch: " + ", ".join(f"{x.row.id} at {x.corner}" for x in nan))
    if both:
        parts.append("missed by the clean design too, not a catch: " + ", ".join(fmt(x, c) for x, c in both))
    return [x for x, _ in hits], "; ".join(parts)


def _clean_figures(block: str, view, folder: Path, clean: list | None, cache: dict) -> list:
    """The clean design's S-parameter and DC figures on `view`: from the sign-off's own figures when given, else
    measured here (once per run)."""
    from . import signoff, spec
    have = [x for x in (clean or []) if x.view == view.name]
    if have:
        return have
    if view.name not in cache:
        figs, _ = signoff.measure_view(block, view, spec.load(block).corners, _fresh(folder / f"clean_{view.name}"),
                                       bench_names=("sp", "op"))
        cache[view.name] = figs
    return cache[view.name]


def spec_caught(block: str, sch, f: Fault, folder: Path, clean: list | None = None,
                cache: dict | None = None) -> tuple[bool, str]:
    """The fault variant of the schematic through the table's S-parameter and DC rows at every corner, on the
    view it is planted in (the schematic, or the annotated view where that is the first gated one)."""
    from . import signoff, spec
    text = apply(sch.dut.read_text(), block, f)
    view = signoff.schematic_view(block, folder, dut_text=text, name=f"fault_{f.name}",
                                  annotate=sch.name != "schematic")
    figs, _ = signoff.measure_view(block, view, spec.load(block).corners, folder / "sim", bench_names=("sp", "op"))
    hits, detail = table_catches(figs, _clean_figures(block, sch, folder.parent, clean,
                                                      {} if cache is None else cache))
    return bool(hits), detail


def extracted_caught(block: str, sch, f: Fault, folder: Path, mp: int = 1, clean: list | None = None,
                     cache: dict | None = None) -> tuple[bool, str]:
    """The layout with the fault's edit of the drawn GDS, checked and extracted as the sign-off does; caught as a
    spec fault is, on the extracted view against the clean layout's extracted view."""
    from . import signoff, spec
    lay = signoff.layout_signoff(block, folder, sch, mp,
                                 gds_edit=lambda gds, side: _edited(block, f, gds, side, folder / "edited")[0])
    if "extracted_view" not in lay:
        raise FaultError(f"{_rel(f.path)}: no extracted view of the edited layout (DRC {lay['drc'].summary()}; "
                         f"{lay['lvs'].summary()})")
    figs, _ = signoff.measure_view(block, lay["extracted_view"], spec.load(block).corners, folder / "sim",
                                   bench_names=("sp", "op"))
    base = [x for x in (clean or []) if x.view == "extracted"]
    if not base:
        cache = {} if cache is None else cache
        if "extracted" not in cache:
            ref = signoff.layout_signoff(block, _fresh(folder.parent / "clean_layout"), sch, mp)
            if "extracted_view" not in ref:
                raise FaultError(f"{_rel(f.path)}: the clean layout has no extracted view to compare with")
            cache["extracted"], _ = signoff.measure_view(block, ref["extracted_view"], spec.load(block).corners,
                                                         folder.parent / "clean_layout" / "sim",
                                                         bench_names=("sp", "op"))
        base = cache["extracted"]
    hits, detail = table_catches(figs, base)
    drawn = "; ".join(lay.get("viastacks_off_record", [])) or "no stack off the generator's record"
    return bool(hits), f"[{drawn}] {detail}"


def drc_catch(f: Fault, d) -> tuple[bool, str]:
    """Caught by the kit's DRC (a drc.DrcResult): the fault's rule counted at least once."""
    return d.errors.get(f.rule, 0) > 0, d.summary()


def _kind(message: str) -> str:
    """A line-rule message with its numbers taken out: what fails where (rule, line, side, term), not by how much."""
    return re.sub(r"-?\d+(\.\d+)?", "#", message)


def rules_catch(f: Fault, r, clean_messages: list[str] | None = None) -> tuple[bool, str]:
    """Caught by the line rules (a linerules.Result): a message of the fault's rule that names the fault's line and
    is of a kind the clean layout's own findings (`clean_messages`) do not give: a finding the clean stage already
    has (listed on the unmet list) is no catch."""
    kinds = {_kind(m) for m in (clean_messages or [])}
    hit = [m for m in r.messages if m.startswith(f"{f.rule}:") and re.search(rf"\bline {re.escape(f.line)}\b", m)
           and _kind(m) not in kinds]
    return bool(hit), "; ".join(hit[:3]) or f"no new {f.rule} on line {f.line}: {r.summary()}"


def lvs_catch(f: Fault, v) -> tuple[bool, str]:
    """Caught by LVS (an lvs.LvsResult): no match, and a mismatch message that matches the fault's `expect`."""
    caught = not v.match and any(re.search(f.expect, m) for m in v.mismatches)
    return caught, v.summary() + ("" if caught or v.match else f" [no message matches '{f.expect}']")


def _clean_rules(block: str, sch, folder: Path, cache: dict) -> list[str]:
    """The line rules' messages on the clean layout (drawn once per run_all), what a rules fault is held against."""
    from . import layout, linerules
    if "rules_clean" not in cache:
        gds, side = layout.build(sch.dut, _fresh(folder / "clean_rules"))
        cache["rules_clean"] = linerules.check(gds, block, side).messages
    return cache["rules_clean"]


def layout_caught(block: str, sch, f: Fault, folder: Path, mp: int = 1, cache: dict | None = None) -> tuple[bool, str]:
    """The fault's drawn variant through its check: the kit's DRC, the line rules or LVS (drc_catch, rules_catch,
    lvs_catch)."""
    from . import drc, linerules, lvs, signoff, xschem
    gds, side = _variant(block, f, sch.dut, folder)
    if f.check == "drc":
        return drc_catch(f, drc.run(gds, block, mp=mp, run_dir=folder / "drc"))
    if f.check == "rules":
        clean = _clean_rules(block, sch, folder.parent, {} if cache is None else cache)
        return rules_catch(f, linerules.check(gds, block, side), clean)
    lvs_sch = xschem.lvs_netlist(signoff.CIRCUITS / block / f"{block}.sch", folder / "lvs_sch")
    return lvs_catch(f, lvs.run(gds, block, lvs_sch, run_dir=folder / "lvs"))


def run_one(block: str, sch, f: Fault, folder: Path, mp: int = 1, clean: list | None = None,
            cache: dict | None = None) -> tuple[bool, str]:
    folder = _fresh(folder)
    if f.check == "spec":
        return spec_caught(block, sch, f, folder, clean, cache)
    if f.check == "extracted":
        return extracted_caught(block, sch, f, folder, mp, clean, cache)
    return layout_caught(block, sch, f, folder, mp, cache)


def run_all(block: str, sch, folder: Path, mp: int = 1, clean: list | None = None) -> list[dict]:
    """Every fault of faults/<block>/, in sorted order, each in its own run folder (emptied first). `clean`: the
    sign-off's own figures (spec.Figure), the clean design the table catches are held against (measured here when
    absent). One record per file: fault, file, what, check, caught, detail, and `error` when it could not run."""
    folder = Path(folder)
    try:
        paths = files(block)
    except FaultError as exc:
        return [{"fault": f"faults/{block}", "file": f"faults/{block}", "what": "", "check": "", "caught": False,
                 "error": str(exc), "detail": str(exc)}]
    out, cache = [], {}
    for p in paths:
        rec = {"fault": p.stem, "file": _rel(p), "what": "", "check": "", "caught": False, "detail": ""}
        try:
            f = read(p)
            rec.update(what=f.what, check=f.check)
            caught, detail = run_one(block, sch, f, folder / p.stem, mp, clean, cache)
            rec.update(caught=caught, detail=detail[:600])
        except Exception as exc:            # a fault that cannot run is a failure, never a pass or a miss
            msg = str(exc) if isinstance(exc, FaultError) else f"{_rel(p)}: {type(exc).__name__}: {exc}"
            rec.update(error=msg, detail=msg[:600])
        out.append(rec)
    return out


# --------------------------------------------------------------------------------------------- misses, verdict
def misses(block: str, lst=None) -> tuple[dict, list[str]]:
    """The listed misses of a block: the unmet list's [[fault]] lines (spec/unmet.toml, lumnet/unmet.py), {fault:
    {check, why}}, and the errors naming the file when the list cannot be read. `lst`: an unmet.UnmetList (default:
    the committed one)."""
    from . import unmet
    try:
        lst = unmet.load() if lst is None else lst
    except unmet.UnmetError as exc:
        return {}, [str(exc)]
    return {f.name: {"check": f.check, "why": f.why} for f in lst.faults if f.block == block}, []


def state(block: str, r: dict, listed: dict | None = None) -> str:
    """caught, MISSED (listed), MISSED or ERROR: one word for a fault's record."""
    listed = misses(block)[0] if listed is None else listed
    if r.get("error"):
        return "ERROR"
    if r["caught"]:
        return "caught"
    return "MISSED (listed)" if r["fault"] in listed else "MISSED"


def verdict(block: str, results: list[dict], lst=None) -> list[str]:
    """Why the planted faults fail a sign-off (empty: they pass): a fault that could not run, a miss not on the
    unmet list, a listed miss that is caught now or listed under another check, a listed miss that names no fault
    file, the list itself missing or garbled. `lst`: an unmet.UnmetList (default: the committed one)."""
    listed, out = misses(block, lst)
    for r in results:
        name, check = r["fault"], r.get("check", "")
        if r.get("error"):
            out.append(f"planted fault {name}: {r['error']}")
        elif not r["caught"] and name not in listed:
            out.append(f"planted fault {name} not caught by {check} and not a listed miss ({LISTED}): "
                       f"{str(r.get('detail', ''))[:200]}")
        elif r["caught"] and name in listed:
            out.append(f"planted fault {name} is caught by {check} now: take it off {LISTED}")
        elif name in listed and listed[name]["check"] != check:
            out.append(f"{LISTED}: fault {block}/{name} says check {listed[name]['check']}, the fault's is {check}")
    try:
        known = {p.stem for p in files(block)}
    except FaultError as exc:
        known = set()
        out.append(str(exc))
    out += [f"{LISTED}: fault {block}/{n} names no fault file in faults/{block}/" for n in listed if n not in known]
    ran = {r["fault"] for r in results}
    out += [f"{LISTED}: fault {block}/{n} stands as a miss but did not run" for n in listed if n in known and n not in ran]
    return out
