"""THE unmet list (spec/unmet.toml) and the statement of work's inventory (spec/inventory.toml).

The list holds two kinds of line, and nothing else is skipped anywhere in the project:
- `[[figure]]`: a binding row of spec/*.toml not met on one view: `row` (table:id), `view`, `corner` (the worst
  corner, or "all" when the view is not measured at all), `value` (the figure, in the row's unit, or "not measured")
  and `why`. The sign-off holds each against its fresh figures (spec.unmet_errors).
- `[[item]]`: an item of the statement of work not yet built: `id` (a key of spec/inventory.toml) and `why`.
- `[[finding]]`: a check of a block's layout that finds the clean layout off what it holds, not yet mended: `block`,
  `check` ("rules": our line rules), `rule` (LN.walls), `line` (the line it names), `why`, and `messages`: every
  message of that rule on that line that the clean layout gives, word for word (where, and by how much). The
  sign-off fails on a message not listed (a new finding, or a listed one that moved or grew: on a listed line too),
  and on a listed message that is gone.
- `[[fault]]`: a planted fault (faults/<block>/) that its check does not catch today: `block`, `name`, `check`, `why`.
  It stays in the fault list and runs on every sign-off; listed, its miss does not fail CI, and a listed fault that
  is caught fails it (take it off).

`[list] count` states how many lines the list holds: a missing, empty or garbled file, or a count that is not the
number of lines, is an error (UnmetError), never an empty list. An empty list is `count = 0` said in so many words.

The inventory names every item of the statement of work (each use case's acceptance, the CI paragraph, the next
release) with the statement's own words and, once built, the test that exercises it (`check`: `file::test`). An
item leaves the unmet list only when its check exists (tests/test_unmet.py holds the two files together).

    python -m lumnet unmet            # prints the whole list with its count
    python -m lumnet release-check    # fails while the list holds a line, or cannot be read
"""
from __future__ import annotations

import math
import re
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import spec

UNMET = spec.UNMET
INVENTORY = spec.SPEC / "inventory.toml"
NOT_MEASURED = "not measured"
FINDING_CHECKS = {"rules"}          # the checks whose findings on a clean layout the list may hold


class UnmetError(ValueError):
    """The unmet list or the inventory cannot be read: names the file and what is wrong."""


@dataclass(frozen=True)
class FigureLine:
    row: str            # table:id
    view: str
    corner: str         # the worst corner, or "all"
    value: float | None  # None: not measured
    why: str

    @property
    def key(self) -> str:
        return f"{self.row}@{self.view}"


@dataclass(frozen=True)
class ItemLine:
    id: str
    why: str


@dataclass(frozen=True)
class FaultLine:
    block: str
    name: str
    check: str
    why: str


@dataclass(frozen=True)
class FindingLine:
    block: str
    check: str
    rule: str
    line: str
    why: str
    messages: tuple[str, ...] = ()      # the check's messages it stands for, word for word

    @property
    def key(self) -> tuple[str, str]:
        return self.rule, self.line


@dataclass(frozen=True)
class Item:
    id: str
    use_case: str
    what: str
    sow: str            # the statement of work's words for it
    check: str          # the test that exercises it once built ("" while it is not)


@dataclass(frozen=True)
class UnmetList:
    figures: list[FigureLine]
    items: list[ItemLine]
    faults: list[FaultLine]
    path: Path
    findings: list[FindingLine] = field(default_factory=list)

    def __len__(self) -> int:
        return len(self.figures) + len(self.items) + len(self.faults) + len(self.findings)

    def findings_of(self, block: str, check: str) -> dict[tuple[str, str], str]:
        """The listed findings of one check on one block: (rule, line) -> why."""
        return {f.key: f.why for f in self.findings if f.block == block and f.check == check}

    def finding_messages(self, block: str, check: str) -> list[str]:
        """Every message the listed findings of one check on one block stand for, word for word."""
        return [m for f in self.findings if f.block == block and f.check == check for m in f.messages]

    def fault_misses(self, block: str) -> dict[str, str]:
        """The planted faults of one block listed as not caught: name -> why."""
        return {f.name: f.why for f in self.faults if f.block == block}

    def figure_keys(self) -> dict[str, str]:
        """`table:row@view` -> why: what spec.unmet_errors takes."""
        return {f.key: f.why for f in self.figures}


def _read(path: Path) -> dict:
    if not path.exists():
        raise UnmetError(f"{path}: missing (the unmet list must exist: `count = 0` when nothing is unmet)")
    text = path.read_text()
    if not text.strip():
        raise UnmetError(f"{path}: empty (the unmet list must say `count = 0` when nothing is unmet)")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise UnmetError(f"{path}: does not parse: {e}") from None


def _fields(d: dict, need: tuple[str, ...], where: str) -> None:
    if not isinstance(d, dict):
        raise UnmetError(f"{where}: not a table")
    missing = [k for k in need if k not in d or (isinstance(d[k], str) and not d[k].strip())]
    if missing:
        raise UnmetError(f"{where}: lacks {', '.join(missing)}")


def load(path: Path | None = None) -> UnmetList:
    """The list as committed, checked for form (not against figures: spec.unmet_errors does that)."""
    path = Path(path or UNMET)
    d = _read(path)
    extra = set(d) - {"list", "figure", "item", "fault", "finding"}
    if extra:
        raise UnmetError(f"{path}: unknown section(s) {sorted(extra)} (list, figure, item, finding and fault only)")
    head = d.get("list")
    if not isinstance(head, dict) or not isinstance(head.get("count"), int):
        raise UnmetError(f"{path}: no `[list] count = N` (how many lines the list holds)")
    figs, items = [], []
    for i, f in enumerate(d.get("figure", []), 1):
        where = f"{path} figure {i}"
        _fields(f, ("row", "view", "corner", "value", "why"), where)
        if ":" not in f["row"]:
            raise UnmetError(f"{where}: row {f['row']!r} is not table:id")
        v = f["value"]
        if isinstance(v, str):
            if v != NOT_MEASURED:
                raise UnmetError(f"{where}: value {v!r}: a number, or \"{NOT_MEASURED}\"")
            if f["corner"] != "all":
                raise UnmetError(f"{where}: a value {NOT_MEASURED!r} stands for every corner: corner = \"all\"")
            v = None
        elif isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v):
            v = float(v)
        else:
            raise UnmetError(f"{where}: value {v!r} is not a finite number")
        figs.append(FigureLine(f["row"], f["view"], f["corner"], v, f["why"]))
    for i, it in enumerate(d.get("item", []), 1):
        where = f"{path} item {i}"
        _fields(it, ("id", "why"), where)
        items.append(ItemLine(it["id"], it["why"]))
    faults = []
    for i, f in enumerate(d.get("fault", []), 1):
        _fields(f, ("block", "name", "check", "why"), f"{path} fault {i}")
        faults.append(FaultLine(f["block"], f["name"], f["check"], f["why"]))
    finds = []
    for i, f in enumerate(d.get("finding", []), 1):
        where = f"{path} finding {i}"
        _fields(f, ("block", "check", "rule", "line", "why", "messages"), where)
        msgs = f["messages"]
        if not isinstance(msgs, list) or not msgs or not all(isinstance(m, str) and m.strip() for m in msgs):
            raise UnmetError(f"{where}: messages must be a list of the check's messages, word for word (at least one)")
        for k, m in enumerate(msgs, 1):
            if finding_keys([m]) != {(f["rule"], f["line"])}:
                raise UnmetError(f"{where}: message {k} is not of {f['rule']} on line {f['line']}: {m[:100]!r}")
        finds.append(FindingLine(f["block"], f["check"], f["rule"], f["line"], f["why"], tuple(msgs)))
    keys = [f.key for f in figs] + [x.id for x in items] + [f"{f.block}/{f.name}" for f in faults] + \
        [f"{f.block}/{f.check}/{f.rule}/{f.line}" for f in finds]
    dup = sorted({k for k in keys if keys.count(k) > 1})
    if dup:
        raise UnmetError(f"{path}: listed twice: {', '.join(dup)}")
    out = UnmetList(figs, items, faults, path, finds)
    if head["count"] != len(out):
        raise UnmetError(f"{path}: [list] count = {head['count']} but the list holds {len(out)} lines")
    return out


def inventory(path: Path | None = None) -> dict[str, Item]:
    """The statement of work's items: id -> Item."""
    path = Path(path or INVENTORY)
    d = _read(path)
    out: dict[str, Item] = {}
    for i, it in enumerate(d.get("item", []), 1):
        where = f"{path} item {i}"
        _fields(it, ("id", "use_case", "what", "sow"), where)
        if it["id"] in out:
            raise UnmetError(f"{where}: id {it['id']} twice")
        out[it["id"]] = Item(it["id"], str(it["use_case"]), it["what"], it["sow"], it.get("check", ""))
    if not out:
        raise UnmetError(f"{path}: no items")
    return out


def errors(lst: UnmetList, inv: dict[str, Item], tables: list[spec.Table]) -> list[str]:
    """The list against the inventory and the tables: each listed item known, each unbuilt item (no check) listed,
    each listed figure a binding row on a view and corner of its table."""
    out = []
    listed = {x.id for x in lst.items}
    for x in lst.items:
        if x.id not in inv:
            out.append(f"{lst.path}: item {x.id}: not in {INVENTORY.name}")
        elif inv[x.id].check:
            out.append(f"{lst.path}: item {x.id}: listed, yet {INVENTORY.name} names its check {inv[x.id].check}: "
                       "take it off the list, or the check off the inventory")
    for it in inv.values():
        if not it.check and it.id not in listed:
            out.append(f"{INVENTORY}: item {it.id} has no check and is not on {lst.path.name}")
    blocks = {t.name for t in tables}
    for f in lst.findings + lst.faults:
        what = f"finding {f.block} {f.rule} {f.line}" if isinstance(f, FindingLine) else f"fault {f.block}/{f.name}"
        if f.block not in blocks:
            out.append(f"{lst.path}: {what}: no block {f.block} in spec/")
        if isinstance(f, FindingLine) and f.check not in FINDING_CHECKS:
            out.append(f"{lst.path}: {what}: check {f.check!r} is not one of {sorted(FINDING_CHECKS)}")
    rows = {r.key: (t, r) for t in tables for r in t.rows + t.mc_rows}
    for f in lst.figures:
        if f.row not in rows:
            out.append(f"{lst.path}: figure {f.key}: no such row in spec/")
            continue
        t, r = rows[f.row]
        if not r.binding:
            out.append(f"{lst.path}: figure {f.key}: a stretch row gates nothing and is not listed")
        if f.view not in t.views:
            out.append(f"{lst.path}: figure {f.key}: view {f.view} is not among {t.views}")
        if f.corner not in (*t.corners, "mc", "all"):
            out.append(f"{lst.path}: figure {f.key}: corner {f.corner} is not among {t.corners}, mc or all")
    return out


def format_list(lst: UnmetList) -> str:
    """The whole list, with its count: what CI prints."""
    if not len(lst):
        return f"unmet list: empty ({lst.path.name} says count = 0)"
    rows = {r.key: r for t in spec.tables() for r in t.rows + t.mc_rows}
    out = [f"unmet list: {len(lst)} lines ({len(lst.figures)} binding figures not met, {len(lst.items)} items of "
           f"the statement of work not built, {len(lst.findings)} findings of a check on a clean layout, "
           f"{len(lst.faults)} planted faults not caught):"]
    for f in lst.figures:
        r = rows.get(f.row)
        lim = f"{r.op} {r.limit:g} {r.unit}" if r else "?"
        val = NOT_MEASURED if f.value is None else f"{f.value:g} {r.unit if r else ''}".strip()
        out.append(f"  figure {f.key:<34} {f.corner:<8} {val:<14} limit {lim:<12} {f.why}")
    for x in lst.items:
        out.append(f"  item   {x.id:<34} {x.why}")
    for f in lst.findings:
        n = len(f.messages)
        out.append(f"  finding {f.block + ' ' + f.rule + ' ' + f.line:<33} {f.check:<8} {f.why} ({n} message"
                   f"{'s' if n != 1 else ''}, word for word)")
    for f in lst.faults:
        out.append(f"  fault  {f.block + '/' + f.name:<34} {f.check:<8} {f.why}")
    return "\n".join(out)


def release_check(path: Path | None = None) -> tuple[int, str]:
    """(exit status, text): 0 only when the list reads and holds no line and agrees with the inventory."""
    try:
        lst = load(path)
        errs = errors(lst, inventory(), spec.tables())
    except (UnmetError, spec.SpecError) as e:
        return 1, f"release refused: {e}"
    text = format_list(lst)
    if errs:
        return 1, text + "\n" + "\n".join(f"UNMET LIST ERROR: {e}" for e in errs) + "\nrelease refused"
    if len(lst):
        return 1, text + f"\nrelease refused: the unmet list holds {len(lst)} lines"
    return 0, text


def signoff_errors(figures: list[spec.Figure], table: spec.Table, lst: UnmetList | None = None) -> list[str]:
    """What the list makes a block's sign-off fail on: a miss not listed, a listed row now met or unknown
    (spec.unmet_errors), a listed figure whose corner or value is not the fresh one (spec.listed_figure_errors)."""
    lst = load() if lst is None else lst
    return spec.unmet_errors(figures, [table], lst.figure_keys()) + \
        spec.listed_figure_errors(figures, [table], lst.figures)


def text() -> str:
    """The whole list as CI prints it, or why it cannot be read."""
    try:
        return format_list(load())
    except UnmetError as e:
        return f"UNMET LIST CANNOT BE READ: {e}"


LINE_FINDING = re.compile(r"^(LN\.\w+): line (\S+?)[: ]")


def finding_keys(messages: list[str]) -> set[tuple[str, str]]:
    """(rule, line) of each line-rule message ('LN.walls: line Tl1 left wall: ...'); a message that names no line
    keys on (rule, '')."""
    out = set()
    for m in messages:
        hit = LINE_FINDING.match(m)
        out.add((hit.group(1), hit.group(2)) if hit else (m.split(":")[0], ""))
    return out


def finding_errors(block: str, check: str, messages: list[str], lst: UnmetList | None = None) -> list[str]:
    """A check's messages on a block's clean layout against the listed ones, word for word: a message not listed
    fails (a new finding, on a listed line too, or a listed one that moved or grew), and so does a listed message that
    the check no longer gives (take it off). A message given more often than it is listed fails too."""
    lst = load() if lst is None else lst
    listed, fresh = Counter(lst.finding_messages(block, check)), Counter(messages)
    errs = []
    for m in sorted((fresh - listed).elements()):
        rule, line = next(iter(finding_keys([m])))
        errs.append(f"{check}: {rule} on line {line or '(none named)'}: a finding not on {lst.path.name} (the clean "
                    f"layout's findings stand there message by message): {m}")
    for m in sorted((listed - fresh).elements()):
        rule, line = next(iter(finding_keys([m])))
        errs.append(f"{check}: {rule} on line {line}: listed on {lst.path.name} but no longer found (take it off the "
                    f"list): {m}")
    return errs
