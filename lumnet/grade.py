"""Grading a lab: named checks per submission, a markdown report per student, one CSV for the class, the student kit.

    python -m lumnet grade passive DIR...      reports under build/grades/passive/, build/grades/passive/class.csv
    python -m lumnet student-kit passive       build/student-kit/01_passive.tar.gz (student/ + the self-check)

A lab module (lumnet.passive_grade for lab 1) gives `CHECKS` (the fixed, ordered check names: the CSV's columns),
`grade(folder, run_dir) -> Graded` and `report_sections(graded, run_dir) -> markdown`.
"""
from __future__ import annotations

import csv
import importlib
import io
import math
import tarfile
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT

LABS = {"passive": "lumnet.passive_grade"}          # lab name -> its grader module
GRADES = BUILD / "grades"


class GradeError(ValueError):
    """A grading request that cannot be carried out (unknown lab, no such folder): one clear message."""


@dataclass
class Check:
    """One named check: the value found, what it is held to, the tolerance, pass, and what the student reads."""
    name: str
    what: str
    value: str = ""
    expected: str = ""
    tolerance: str = ""
    passed: bool = False
    message: str = ""
    bench: str = ""
    beside: str = ""          # informative only: e.g. the full network's value and the difference

    def row(self) -> str:
        cells = [self.name, self.what, self.value, self.expected, self.tolerance, self.bench,
                 "PASS" if self.passed else "FAIL", self.message + (f" ({self.beside})" if self.beside else "")]
        return "| " + " | ".join(c.replace("|", "/") for c in cells) + " |"


@dataclass
class Graded:
    lab: str
    student: str
    folder: Path
    checks: dict[str, Check] = field(default_factory=dict)
    data: dict = field(default_factory=dict)          # what the lab's report draws (curves, sweeps)
    printed: list[str] = field(default_factory=list)  # informative lines (gating nothing)

    @property
    def passed(self) -> bool:
        return all(c.passed for c in self.checks.values())

    def score(self) -> tuple[int, int]:
        return sum(c.passed for c in self.checks.values()), len(self.checks)


def relative_check(name: str, what: str, value: float | None, expected: float | None, rel: float,
                   show, message_fail: str = "", bench: str = "") -> Check:
    """value against expected within a relative tolerance (|value/expected - 1| <= rel passes)."""
    c = Check(name, what, show(value), show(expected), f"± {rel * 100:g} %", bench=bench)
    if value is None or expected is None or (isinstance(value, float) and math.isnan(value)):
        c.message = message_fail or "not measured"
        return c
    dev = value / expected - 1 if expected else math.inf
    c.passed = abs(dev) <= rel
    c.value = f"{show(value)} ({dev * 100:+.2f} %)"
    if not c.passed:
        c.message = message_fail or f"{show(value)} is {dev * 100:+.2f} % off {show(expected)}"
    return c


def within(value: float, expected: float, rel: float) -> bool:
    """The tolerance gate every relative check uses: |value/expected - 1| <= rel."""
    return abs(value / expected - 1) <= rel


# ------------------------------------------------------------------------------------------- the class
def module(lab: str):
    if lab not in LABS:
        raise GradeError(f"unknown lab '{lab}': one of {', '.join(LABS)}")
    return importlib.import_module(LABS[lab])


def submissions(dirs: list[Path], mod) -> list[Path]:
    """The submission folders: each DIR, or, for a class folder, its subfolders (not the hidden ones). A class folder
    holds none of the lab's files itself and at least one subfolder that holds one; any other folder is one
    student's submission, whatever else it holds (a student's own kit folder with its selfcheck/, a folder with no
    schematic: its files check fails)."""
    out = []
    for d in map(Path, dirs):
        if not d.is_dir():
            raise GradeError(f"{d}: no such submission folder")
        d = d.resolve()              # "." grades as the folder's own name (its student), never as an empty name
        subs = sorted(p for p in d.iterdir() if p.is_dir() and not p.name.startswith("."))
        if not any((d / f).exists() for f in mod.FILES) and \
                any((p / f).exists() for p in subs for f in mod.FILES):
            out += subs
        else:
            out.append(d)
    names = [p.name for p in out]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise GradeError(f"two submission folders are both named {', '.join(dup)}: a student is a folder name")
    return out


def grade_class(lab: str, dirs: list[Path], out: Path | None = None, plots: bool = True) -> list[Graded]:
    """Grade every submission: a report per student under out/<student>/, and out/class.csv, the one CSV of every
    student graded into `out` (write_csv: this call's students get fresh rows, earlier calls' students keep theirs).
    A class.csv there that is not this lab's is refused before anything is graded (read_csv). Returns the results."""
    mod = module(lab)
    out = Path(out or GRADES / lab)
    folders = submissions(dirs, mod)
    read_csv(out / "class.csv", mod.CHECKS)
    results = []
    for folder in folders:
        # the student's own folder under out/, made here: whatever the grading ran (nothing, for a folder with no
        # schematic) and whether plots are drawn, the report goes there
        run_dir = _folder(out / folder.name)
        g = mod.grade(folder, run_dir / "run")
        _write(run_dir / "report.md", report(g, mod, run_dir if plots else None))
        results.append(g)
    write_csv(results, mod.CHECKS, out / "class.csv")
    return results


def _folder(path: Path) -> Path:
    """A folder of the grading's output, made with its parents; one that cannot be made stops the call naming it."""
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise GradeError(f"{path}: cannot make the report folder ({e.strerror or e})") from None
    return path


def _write(path: Path, text: str) -> None:
    try:
        path.write_text(text)
    except OSError as e:
        raise GradeError(f"{path}: cannot write the report ({e.strerror or e})") from None


def csv_header(names: list[str]) -> list[str]:
    return ["student", *names, "passed", "total"]


def read_csv(path: Path, names: list[str]) -> list[list[str]]:
    """The rows (student first) of a class CSV as written so far, in order; [] when there is none. A file that is not
    this lab's class CSV (another header, a row of another length, a student twice, a cell that is not 1/0 or a
    count) is refused naming the file and the line: nothing of it is overwritten."""
    path = Path(path)
    if not path.exists():
        return []
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except (UnicodeDecodeError, csv.Error) as e:
        raise GradeError(f"{path}: not a class CSV ({e}): move it away to start a new class file") from None
    head = csv_header(names)
    if not lines or lines[0] != head:
        raise GradeError(f"{path}:1: the header is not this lab's (student, its {len(names)} checks, passed, total): "
                         "move the file away to start a new class file, or grade into another --out")
    rows, seen = [], {}
    for i, r in enumerate(lines[1:], 2):
        if not r:
            continue
        if len(r) != len(head):
            raise GradeError(f"{path}:{i}: {len(r)} cells where the header has {len(head)}")
        if not r[0].strip():
            raise GradeError(f"{path}:{i}: a row with no student")
        if r[0] in seen:
            raise GradeError(f"{path}:{i}: student {r[0]} again (first on line {seen[r[0]]})")
        if any(c not in ("0", "1") for c in r[1:-2]) or not all(c.isdigit() for c in r[-2:]):
            raise GradeError(f"{path}:{i}: student {r[0]}: a check cell that is not 1 or 0, or a count that is not a "
                             "number")
        seen[r[0]] = i
        rows.append(r)
    return rows


def write_csv(results: list[Graded], names: list[str], path: Path) -> Path:
    """The class CSV at `path` with a fresh row for each student of `results`: a student already there (graded by an
    earlier call into the same folder) has their row replaced where it stands, a new one is added at the end, and
    every other student's row is kept. Written to a temporary file beside it, then moved into place."""
    path = Path(path)
    _folder(path.parent)
    rows = {r[0]: r for r in read_csv(path, names)}
    for g in results:
        p, n = g.score()
        rows[g.student] = [g.student, *(str(1 if g.checks[k].passed else 0) for k in names), str(p), str(n)]
    tmp = path.with_name(path.name + ".tmp")
    with tmp.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(csv_header(names))
        w.writerows(rows.values())
    tmp.replace(path)
    return path


def report(g: Graded, mod, plot_dir: Path | None) -> str:
    """A student's report: the check table, then the lab's own sections (figures beside, plots)."""
    p, n = g.score()
    head = [f"# {mod.TITLE}: {g.student}", "",
            f"{p} of {n} checks pass{'' if g.passed else ': see the FAIL rows'}. Folder graded: `{g.folder.name}`.", ""]
    table = ["| check | what | value | expected | tolerance | bench | pass | message |",
             "|---|---|---|---|---|---|---|---|"] + [c.row() for c in g.checks.values()]
    return "\n".join(head + table + ["", mod.report_sections(g, plot_dir)]) + "\n"


def summary(g: Graded) -> str:
    p, n = g.score()
    lines = [f"{g.student}: {p}/{n} checks pass"]
    lines += [f"  FAIL {c.name}: {c.message}" for c in g.checks.values() if not c.passed]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------- the student kit
KIT_FILES = ("pyproject.toml", "lumnet", "benches/{lab}")    # what a student needs to self-check, beside student/


def student_kit(lab: str, out: Path | None = None) -> Path:
    """build/student-kit/<NN_lab>.tar.gz: the lab's student/ folder at the top, and under selfcheck/ the grader
    (lumnet, the lab's benches and grader/, with the lab's kit copies of its staff files: lab 1's lab file set to
    print no answer) to run on one's own folder. No reference/ goes in."""
    mod = module(lab)
    lab_dir = mod.LAB_DIR
    out = Path(out or BUILD / "student-kit" / f"{lab_dir.name}.tar.gz")
    out.parent.mkdir(parents=True, exist_ok=True)
    top = lab_dir.name

    def skip(ti: tarfile.TarInfo):
        parts = Path(ti.name).parts
        if "__pycache__" in parts or ti.name.endswith(".pyc") or "reference" in parts or ".pytest_cache" in parts:
            return None
        ti.uid = ti.gid = 0
        ti.uname = ti.gname = ""
        ti.mtime = 0
        return ti

    with tarfile.open(out, "w:gz") as tar:
        for p in sorted((lab_dir / "student").iterdir()):
            tar.add(p, f"{top}/{p.name}", filter=skip)
        for rel in KIT_FILES:
            rel = rel.format(lab=lab)
            tar.add(ROOT / rel, f"{top}/selfcheck/{rel}", filter=skip)
        # the grader's files, the lab's own kit copies in place of the staff's (mod.kit_copies: lab 1's lab file
        # without the brief's figures, set to print no answer)
        copies = mod.kit_copies() if hasattr(mod, "kit_copies") else {}

        def grader_skip(ti: tarfile.TarInfo):
            rel = Path(ti.name).relative_to(f"{top}/selfcheck/labs/{top}/grader").as_posix()
            return None if rel in copies else skip(ti)
        tar.add(lab_dir / "grader", f"{top}/selfcheck/labs/{top}/grader", filter=grader_skip)
        readme = (f"# Self-check for {top}\n\nFrom the folder {top}/ (your work), with ngspice, xschem and the IHP "
                  "SG13G2 kit installed (PDK_ROOT set):\n\n```sh\npython3.11 -m venv .venv\n"
                  ".venv/bin/pip install -e selfcheck\n"
                  f".venv/bin/python -m lumnet grade {lab} .\n```\n\nIt runs the staff's checks on your "
                  f"folder, with the same verdicts, and writes selfcheck/build/grades/{lab}/{top}/report.md. It "
                  "prints nothing the task asks you to work out by hand: no value of an element you are asked to "
                  "derive (it holds those to the task's rule instead), no hand figure, no .ac figure (only how far "
                  "it lies from the hand figure of your own elements). Simulate with the benches to see your "
                  "networks' curves.\n")
        for rel, data in [(f"{top}/selfcheck/README.md", readme.encode())] + \
                [(f"{top}/selfcheck/labs/{top}/grader/{r}", b) for r, b in sorted(copies.items())]:
            ti = tarfile.TarInfo(rel)
            ti.size = len(data)
            tar.addfile(ti, io.BytesIO(data))
    return out
