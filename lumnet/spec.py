"""The specification tables in spec/*.toml, the one unmet list, and holding measured figures against them.

A limit never changes: a row holds the statement of work's figure (or, for a row of ours, our own), and nothing here
revises it. What misses stands on the unmet list (spec/unmet.toml, read by lumnet/unmet.py) with its value."""
from __future__ import annotations

import math
import operator
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT

SPEC = ROOT / "spec"
UNMET = SPEC / "unmet.toml"
_OPS = {">=": operator.ge, "<=": operator.le, ">": operator.gt, "<": operator.lt}


class SpecError(ValueError):
    """A spec file that does not read: names the file and the row."""


@dataclass(frozen=True)
class Row:
    table: str
    id: str
    what: str
    unit: str
    op: str
    limit: float
    source: str                          # the statement of work's words ("statement of work, use case 2: ...") or
                                         # "ours: ..." for a row of our own
    binding: bool = True
    bench: str = ""

    @property
    def ours(self) -> bool:
        """A row of our own (not a row of the statement of work's table)."""
        return self.source.startswith("ours")

    @property
    def key(self) -> str:
        return f"{self.table}:{self.id}"

    def passes(self, value: float | None) -> bool:
        return value is not None and not math.isnan(value) and _OPS[self.op](value, self.limit)

    def margin(self, value: float | None) -> float:
        """Positive when met: how far the value sits inside the limit, in the row's unit."""
        if value is None or math.isnan(value):
            return math.nan
        return value - self.limit if self.op.startswith(">") else self.limit - value


@dataclass
class Table:
    name: str
    corners: list[str]
    views: list[str]
    rows: list[Row]
    mc_rows: list[Row] = field(default_factory=list)
    mc: dict = field(default_factory=dict)
    measured_views: list[str] = field(default_factory=list)   # the views a sign-off measures today (default: all)
    moonshot: dict = field(default_factory=dict)              # row id -> (op, limit): printed, gating nothing
    design: dict = field(default_factory=dict)                # design values behind windows (stage currents)
    milestone: dict = field(default_factory=dict)             # the first milestone: date, each row confirmed
    gated_views: list[str] = field(default_factory=list)      # the views whose misses fail CI (default: all views);
                                                              # the others are measured and printed beside them

    def __post_init__(self):
        if not self.measured_views:
            self.measured_views = list(self.views)
        if not self.gated_views:
            self.gated_views = list(self.views)

    def row(self, rid: str) -> Row:
        for r in self.rows + self.mc_rows:
            if r.id == rid:
                return r
        raise KeyError(f"{self.name}: no row '{rid}'")


def _row(table: str, d: dict, where: str) -> Row:
    try:
        if d["op"] not in _OPS:
            raise SpecError(f"{where}: op '{d['op']}' is not one of {sorted(_OPS)}")
        return Row(table=table, id=d["id"], what=d["what"], unit=d["unit"], op=d["op"], limit=float(d["limit"]),
                   source=d["source"], binding=bool(d.get("binding", True)), bench=d.get("bench", ""))
    except KeyError as e:
        raise SpecError(f"{where}: row lacks field {e}") from None
    except SpecError:
        raise
    except (TypeError, ValueError):
        raise SpecError(f"{where}: limit {d.get('limit')!r} is not a number") from None


def load(name: str) -> Table:
    path = SPEC / f"{name}.toml"
    try:
        d = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such spec table") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: {e}") from None
    rows = [_row(name, r, f"{path} row {i + 1}") for i, r in enumerate(d.get("row", []))]
    mc_rows = [_row(name, r, f"{path} mc_row {i + 1}") for i, r in enumerate(d.get("mc_row", []))]
    moon = {}
    for rid, v in d.get("moonshot", {}).items():
        if not (isinstance(v, list) and len(v) == 2 and v[0] in _OPS):
            raise SpecError(f"{path}: moonshot {rid} must be [op, limit], op one of {sorted(_OPS)}")
        moon[rid] = (v[0], float(v[1]))
    for rid, m in dict(d.get("milestone", {})).get("rows", {}).items():
        # a limit never changes: the milestone confirms each row with its hand analysis, and revises none
        if not isinstance(m, dict) or m.get("status") != "confirmed" or set(m) - {"status", "why"}:
            raise SpecError(f"{path}: milestone row {rid}: only status = \"confirmed\" with its why (a limit never "
                            "changes)")
        if rid not in {r.id for r in rows + mc_rows}:
            raise SpecError(f"{path}: milestone row {rid}: no such row in the table")
    t = Table(name, list(d.get("corners", ["typ"])), list(d.get("views", ["schematic"])), rows, mc_rows,
              dict(d.get("mc", {})), list(d.get("measured_views", [])), moon, dict(d.get("design", {})),
              dict(d.get("milestone", {})), list(d.get("gated_views", [])))
    for key in ("measured_views", "gated_views"):
        bad = [v for v in getattr(t, key) if v not in t.views]
        if bad:
            raise SpecError(f"{path}: {key} {bad} are not among views {t.views}")
    return t


NOT_TABLES = {"unmet.toml", "inventory.toml"}     # spec/ files that are not tables (lumnet/unmet.py reads them)


def tables() -> list[Table]:
    return [load(p.stem) for p in sorted(SPEC.glob("*.toml")) if p.name not in NOT_TABLES]


@dataclass
class Figure:
    """One measured figure held against one row at one corner and view."""
    row: Row
    corner: str
    view: str
    value: float | None

    @property
    def ok(self) -> bool:
        return self.row.passes(self.value)

    def as_dict(self) -> dict:
        v = None if self.value is None or math.isnan(self.value) else round(float(self.value), 4)
        return {"row": self.row.id, "corner": self.corner, "view": self.view, "value": v, "unit": self.row.unit,
                "op": self.row.op, "limit": self.row.limit, "margin": None if v is None else
                round(self.row.margin(v), 4), "pass": self.ok}


def missed(figures: list[Figure], all_tables: list[Table]) -> set[str]:
    """Binding rows not met, one key `table:row@view` for each view of the table: a failing figure (any corner), or
    a row never measured on that view at all."""
    seen: dict[str, bool] = {}
    for f in figures:
        k = f"{f.row.key}@{f.view}"
        seen[k] = seen.get(k, True) and f.ok
    out = set()
    for t in all_tables:
        for r in t.rows + t.mc_rows:
            for v in t.gated_views:
                if r.binding and not seen.get(f"{r.key}@{v}", False):
                    out.add(f"{r.key}@{v}")
    return out


def _covers(listed_key: str, key: str) -> bool:
    """A listed `table:row` covers every view of the row; `table:row@view` that view alone."""
    return listed_key == key or ("@" not in listed_key and key.split("@")[0] == listed_key)


def is_listed(row: Row, view: str, listed: dict[str, str]) -> bool:
    """Whether the unmet list holds this row on this view."""
    return any(_covers(k, f"{row.key}@{view}") for k in listed)


def unlisted_misses(figures: list[Figure], view: str, listed: dict[str, str]) -> list[Figure]:
    """The binding figures of one view that miss and are not on the unmet list for that view (ask it of a gated
    view: an ungated one is printed, not listed)."""
    return [f for f in figures if f.view == view and f.row.binding and not f.ok and not is_listed(f.row, view, listed)]


def unmet_errors(figures: list[Figure], all_tables: list[Table], listed: dict[str, str]) -> list[str]:
    """What makes CI fail, for the given tables (the blocks a sign-off measured): a miss that is not on the unmet
    list, a listed row that is now met on every view it names, an unknown key (row or view) of one of these
    tables. Listed keys of other tables are left to their own sign-off."""
    miss = missed(figures, all_tables)
    names = {t.name for t in all_tables}
    known = {f"{r.key}@{v}" for t in all_tables for r in t.rows + t.mc_rows for v in t.gated_views}
    rows = {r.key for t in all_tables for r in t.rows + t.mc_rows}
    mine = {k: w for k, w in listed.items() if k.split(":")[0] in names}
    errs = [f"{k}: binding row missed and not on {UNMET.name}" for k in sorted(miss)
            if not any(_covers(lk, k) for lk in mine)]
    for lk in sorted(mine):
        if lk.split("@")[0] not in rows or ("@" in lk and lk not in known):
            errs.append(f"{lk}: on {UNMET.name} but no such row in spec/")
        elif not any(_covers(lk, k) for k in miss):
            errs.append(f"{lk}: on {UNMET.name} but now met: take it off the list")
    return errs


VALUE_TOL = 0.1     # a listed figure's value against the fresh one, in the row's unit (the runs are deterministic)


def worst(figs: list[Figure]) -> Figure:
    """The figure with the least margin (NaN or None counts as the worst of all)."""
    return min(figs, key=lambda f: -math.inf if math.isnan(f.row.margin(f.value)) else f.row.margin(f.value))


def listed_figure_errors(figures: list[Figure], all_tables: list[Table], lines) -> list[str]:
    """Each listed figure line of these tables (lumnet.unmet.FigureLine: row, view, corner, value) against the fresh
    figures: a line naming a corner must name the worst one of that view, and its value must be the fresh figure
    there within VALUE_TOL; a line `corner = "all"` with no value stands for a view with no figure of that row."""
    names = {t.name for t in all_tables}
    errs = []
    for ln in lines:
        if ln.row.split(":")[0] not in names:
            continue
        mine = [f for f in figures if f.row.key == ln.row and f.view == ln.view]
        where = f"{ln.row}@{ln.view}"
        if ln.value is None:
            if mine:
                errs.append(f"{where}: on {UNMET.name} as not measured, but measured now (worst "
                            f"{worst(mine).value} at {worst(mine).corner}): give its figure")
            continue
        if not mine:
            errs.append(f"{where}: on {UNMET.name} with {ln.value:g} at {ln.corner}, but not measured")
            continue
        w = worst(mine)
        if w.corner != ln.corner:
            errs.append(f"{where}: on {UNMET.name} at {ln.corner}, but the worst corner is {w.corner} ({w.value})")
        elif w.value is None or math.isnan(w.value) or abs(w.value - ln.value) > VALUE_TOL:
            errs.append(f"{where}: on {UNMET.name} with {ln.value:g} at {ln.corner}, but the figure there is "
                        f"{w.value} (write the fresh figure)")
    return errs


def num(x: float) -> str:
    """A figure or margin for a table: two decimals, and two significant digits below 0.05 in size (a margin of
    0.004 dB is not printed as 0.00, which would read as on the limit)."""
    return f"{x:.2g}" if x != 0 and abs(x) < 0.05 else f"{x:.2f}"


def format_table(figures: list[Figure]) -> str:
    head = f"{'row':<16}{'corner':<9}{'view':<11}{'value':>10}  {'limit':<12}{'margin':>9}  pass"
    lines = [head, "-" * len(head)]
    for f in figures:
        v = "n/a" if f.value is None or math.isnan(f.value) else num(f.value)
        m = f.row.margin(f.value)
        lines.append(f"{f.row.id:<16}{f.corner:<9}{f.view:<11}{v:>10}  {f.row.op + ' ' + format(f.row.limit, 'g') + ' ' + f.row.unit:<12}"
                     f"{'' if math.isnan(m) else num(m):>9}  {'PASS' if f.ok else 'FAIL'}")
    return "\n".join(lines)


