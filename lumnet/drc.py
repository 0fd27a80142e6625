"""Run the kit's KLayout DRC (run_drc.py, full deck) on a GDS cell and count the errors per rule.

    res = drc.run("build/x.gds", "top", mp=2)          # run folder build/drc/<gds stem>_<cell>/
    res.total, res.errors  -> {'TM2.b': 1, ...}        # rules with errors only
    res.categories         -> every rule the deck reported (0 or more), to prove the decks ran

A DRC that did not run raises DrcError naming the report or the run folder, never returns zero errors: a crash, a
missing, empty or unreadable report, a report without its <categories> or <items>, an item without a category or
with one the report does not list, a table of the deck whose probe rule the report lacks (the report lists every
rule of every table that ran, with or without errors), a table that reports no rule whose start the log does not
show, and a log whose verdict (run_drc.py's own reading of the report) is missing or differs from ours.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, kit

TIMEOUT_S = 1800
# A rule of each table of the main deck (ihp-sg13g2.drc with rule_decks/feol, beol, pin; the table is the file's name
# after its section number) that no other deck reports, and one of the extra-rules deck: the report lists every rule
# of every table that ran, errors or not (seen on a full run here: 862 rules, each probe below among them, none of
# them in sg13g2_maximal.drc). A probe missing from the report: that table did not run.
TABLE_PROBES = {
    "nwell": "NW.b", "pwellblock": "PWB.e", "nbulay": "NBL.b", "activ": "Act.a", "activfiller": "AFil.c",
    "thickgateox": "TGO.f", "gatpoly": "Gat.a", "gatpolyfiller": "GFil.d", "psd": "pSD.c1", "cont": "Cnt.a",
    "contbar": "CntB.b1", "npnsubstratetie": "npn13G2.bR", "schottkydiode": "Sdiod.b", "latchup": "LU.b",
    "metal1": "M1.a", "metaln": "M2.a", "metalnfiller": "M2Fil.c", "via1": "V1.a", "vian": "V2.a",
    "topvia1": "TV1.a", "topmetal1": "TM1.a", "topmetal1filler": "TM1Fil.c", "topvia2": "TV2.a",
    "topmetal2": "TM2.a", "topmetal2filler": "TM2Fil.c", "passiv": "Pas.a", "copperpillar": "Padc.a", "pad": "Pad.m",
    "solderbump": "Padb.a", "sealring": "Seal.n", "mim": "MIM.c", "metalslits": "Slt.e1_M1", "lbe": "LBE.a",
    "pin": "Pin.a",
}
EXTRA_PROBE = "Slt.c.M1"       # rule_decks/sg13g2_maximal.drc
# Tables of a full run that write a rule only where their layers hold shapes (rule_decks/geometry, forbidden): the
# main deck's log says when each started.
LOG_TABLES = {"offgrid": "Starting 3.1. offgrid table", "angle": "Starting 3.2. angle table",
              "forbidden": "Starting 3.2. FORBIDDEN table"}
# The full deck reports several hundred rules (862 on `stage`); a report with no more than this did not check the
# block with the full deck, whatever its error count.
FULL_DECK_RULES = 100


class DrcError(RuntimeError):
    """The DRC did not run to the end, or its report could not be read."""


@dataclass
class DrcResult:
    gds: Path
    cell: str
    run_dir: Path
    report: Path
    errors: dict[str, int]                      # rule -> count, rules with errors only
    categories: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def total(self) -> int:
        return sum(self.errors.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        if self.clean:
            return f"DRC clean ({len(self.categories)} rules, {self.seconds:.1f} s)"
        return "DRC errors: " + ", ".join(f"{k}: {v}" for k, v in sorted(self.errors.items()))


def gate(errors: int | None, rules_checked: int) -> list[str]:
    """The sign-off's DRC gate: why it fails (empty: it passes). Zero errors, and the full deck checked (more than
    FULL_DECK_RULES rules reported)."""
    out = []
    if errors != 0:
        out.append(f"DRC: {errors} errors")
    if rules_checked <= FULL_DECK_RULES:
        out.append(f"DRC: {rules_checked} rules checked, the full deck reports more than {FULL_DECK_RULES}")
    return out


def _rule(text: str | None) -> str:
    """A category as the report writes it ('TM2.b', quoted or not) -> TM2.b (as run_drc.py reads it too)."""
    return (text or "").strip().replace("'", "")


def parse_lyrdb(path: Path) -> tuple[dict[str, int], list[str]]:
    """Error count per category of a KLayout report database (.lyrdb XML), and all category names. DrcError naming
    the file when it is missing, empty, not readable, not a report database, lacks <categories> or <items>, or
    holds a category without a name or an item whose category is missing or not among the categories."""
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"DRC report {path} not found")
    if not path.read_bytes().strip():
        raise DrcError(f"DRC report {path}: empty file")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise DrcError(f"DRC report {path}: not readable XML ({exc})") from None
    if root.tag != "report-database":
        raise DrcError(f"DRC report {path}: <{root.tag}> is not a KLayout report database")
    cats = []
    cat_el = root.find("categories")
    if cat_el is None:
        raise DrcError(f"DRC report {path}: no <categories> element")

    def walk(el, prefix=""):
        for k, c in enumerate(el.findall("category"), 1):
            name = _rule(c.findtext("name"))
            if not name:
                raise DrcError(f"DRC report {path}: category {k} under '{prefix or '<categories>'}' has no name")
            full = f"{prefix}{name}"
            cats.append(full)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full + ".")
    walk(cat_el)
    items = root.find("items")
    if items is None:
        raise DrcError(f"DRC report {path}: no <items> element (a report without it was not written to the end)")
    known = set(cats)
    counts: Counter = Counter()
    for k, it in enumerate(items.findall("item"), 1):
        name = _rule(it.findtext("category"))
        if not name:
            raise DrcError(f"DRC report {path}: item {k} has no category")
        if name not in known:
            raise DrcError(f"DRC report {path}: item {k} is of category '{name}', which the report does not list")
        counts[name] += 1
    return dict(counts), cats


def probes(tables: tuple[str, ...] = (), extra: bool = True) -> dict[str, str]:
    """table -> its probe rule, for the tables a run should have run: every table of the main deck and the extra
    deck (a full run), or the named tables only (the extra deck is off then)."""
    if tables:
        return {t: TABLE_PROBES[t] for t in tables if t in TABLE_PROBES}
    return dict(TABLE_PROBES) | ({"sg13g2_maximal": EXTRA_PROBE} if extra else {})


def decks_missing(categories: list[str], tables: tuple[str, ...] = (), extra: bool = True) -> list[str]:
    """The probe rule of each table this run should have run that its report does not list (that table did not
    run), in the order of `probes`."""
    have = set(categories)
    return [rule for rule in probes(tables, extra).values() if rule not in have]


def log_tables_missing(log_text: str, tables: tuple[str, ...] = ()) -> list[str]:
    """The tables of a full run that report no rule of their own where no shape asks for one (LOG_TABLES) whose
    start the main deck's log does not show. A run of named tables runs none of them."""
    if tables:
        return [t for t in tables if t in LOG_TABLES and LOG_TABLES[t] not in log_text]
    return [t for t, line in LOG_TABLES.items() if line not in log_text]


def log_verdict(out: str) -> set[str] | None:
    """run_drc.py's own verdict on the report: the set of rules it found violated (empty when it says the check
    passed), None when its output holds neither line (it did not get that far)."""
    m = re.search(r"Violated rules are\s*:\s*\{([^}]*)\}", out)
    if m:
        return {_rule(x) for x in m.group(1).split(",") if _rule(x)}
    if "KLayout DRC Check Passed" in out:
        return set()
    return None


def check_ran(report: Path, errors: dict[str, int], categories: list[str], out: str, logs: str,
              tables: tuple[str, ...] = (), extra: bool = True) -> None:
    """DrcError naming the report when it cannot be the whole run: a table's probe rule missing, a table that
    reports nothing of its own not started in the deck's logs (`logs`), run_drc.py's output (`out`) without a
    verdict, or its verdict naming other violated rules than the report's items."""
    table_of = {rule: t for t, rule in probes(tables, extra).items()}
    missing = decks_missing(categories, tables, extra)
    if missing:
        names = ", ".join(f"{r} (table {table_of[r]})" for r in missing[:6]) + (" ..." if len(missing) > 6 else "")
        raise DrcError(f"{report}: {len(missing)} probe rules missing: {names}: those tables did not run")
    quiet = log_tables_missing(logs, tables)
    if quiet:
        raise DrcError(f"{report}: the deck's logs beside it do not show the table(s) {', '.join(quiet)} starting "
                       f"(looked for: {'; '.join(LOG_TABLES[t] for t in quiet)})")
    said = log_verdict(out)
    if said is None:
        raise DrcError(f"{report}: run_drc.py's output gives no verdict (neither 'Check Passed' nor 'Violated rules "
                       f"are'): the run did not finish")
    found = {r for r, n in errors.items() if n}
    if said != found:
        raise DrcError(f"{report}: run_drc.py reports violated rules {sorted(said) or 'none'}, the report's items "
                       f"{sorted(found) or 'none'}: the report was not read as the deck wrote it")


def run(gds: str | Path, cell: str, *, mp: int = 1, run_dir: str | Path | None = None,
        tables: tuple[str, ...] = (), extra: bool = True, threads: int = 1) -> DrcResult:
    """Full kit deck with --no_density on `cell` of `gds`.

    mp: run_drc.py --mp (the project allows 2 at most while others run).
    threads: KLayout threads per deck (run_drc.py's --density_thr sets them for every deck; its default is every
    core). One thread: on 8 threads KLayout once crashed (SIGSEGV, exit 11) after a finished deck, seen here.
    tables: restrict to these tables of the main deck (e.g. ('topmetal2',)); then the extra-rules deck is off.
    extra: False adds --disable_extra_rules (not for sign-off).
    """
    kit.require(kit.DRC_SCRIPT, tools=("klayout",))
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise DrcError(f"GDS {gds} not found")
    if run_dir is None:
        run_dir = BUILD / "drc" / f"{gds.stem}_{cell}"
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.python_exe(), str(kit.path(kit.DRC_SCRIPT)), f"--path={gds}", f"--topcell={cell}",
           f"--run_dir={run_dir}", f"--mp={int(mp)}", "--no_density", f"--density_thr={int(threads)}"]
    for t in tables:
        cmd.append(f"--table={t}")
    if not extra:
        cmd.append("--disable_extra_rules")
    t0 = time.time()
    try:
        p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise DrcError(f"DRC on {gds}:{cell} did not finish in {TIMEOUT_S} s (run folder {run_dir})") from None
    secs = time.time() - t0
    out = p.stdout + p.stderr
    (run_dir / "lumnet_drc.out").write_text(out)
    # run_drc.py exits 1 on violations too; a crash shows as a traceback or a lost table
    crash = re.search(r"Traceback \(most recent call last\)|generated an exception|CalledProcessError|"
                      r"did not generate any result database|ERROR: .*(?:Error|error) in", out)
    if p.returncode not in (0, 1) or crash:
        tail = "\n".join(out.strip().splitlines()[-15:])
        raise DrcError(f"DRC on {gds}:{cell} did not run (exit {p.returncode}); see {run_dir}/lumnet_drc.out:\n{tail}")
    reports = sorted(run_dir.glob("*.lyrdb"))
    full = [r for r in reports if r.name.endswith("_full.lyrdb")]
    if full:
        reports = full
    if len(reports) != 1:
        raise DrcError(f"DRC on {gds}:{cell}: expected one report in {run_dir}, found {[r.name for r in reports]}")
    errors, cats = parse_lyrdb(reports[0])
    check_ran(reports[0], errors, cats, out, "\n".join(f.read_text(errors="replace") for f in sorted(run_dir.glob("*.log"))),
              tables, extra)
    if p.returncode == 1 and not errors:
        tail = "\n".join(out.strip().splitlines()[-15:])
        raise DrcError(f"DRC on {gds}:{cell} exited 1 with an empty report: {tail}")
    return DrcResult(gds=gds, cell=cell, run_dir=run_dir, report=reports[0],
                     errors={k: v for k, v in errors.items() if v}, categories=cats, seconds=secs)
