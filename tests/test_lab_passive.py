"""Lab 1, the passive network: the reference passes the grader, the template and every student mistake fail for
their own reason, the gates sit where lab.toml puts them, the hand analysis stands against an independent symbolic
derivation and the S21 figures against an independent network calculation; the staff commands and the student kit.
"""
from __future__ import annotations

import csv
import os
import re
import shutil
import subprocess
import sys
import tarfile
from pathlib import Path

import numpy as np
import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, grade, kit, passive, passive_grade

LAB = passive.load()
CASES = ROOT / "tests" / "cases" / "passive"
REF = ROOT / "labs" / "01_passive" / "reference"
STUDENT = ROOT / "labs" / "01_passive" / "student"
RUNS = BUILD / "test_lab_passive"


def _need_tools():
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))


_graded: dict[str, grade.Graded] = {}


def graded(folder: Path) -> grade.Graded:
    """Each folder graded once per session, in its own run folder."""
    _need_tools()
    key = str(folder)
    if key not in _graded:
        _graded[key] = passive_grade.grade(folder, RUNS / folder.parent.name / folder.name)
    return _graded[key]


@pytest.fixture(scope="module")
def reference(request):
    g = graded(REF)
    request.config._lumnet_lab1 = g          # the terminal summary prints its comparisons
    return g


# ------------------------------------------------------------------------------------------- reference, template
def test_reference_passes_every_check(reference):
    bad = [f"{c.name}: {c.message}" for c in reference.checks.values() if not c.passed]
    assert not bad, "\n".join(bad)
    assert list(reference.checks) == passive_grade.CHECKS


def test_template_fails_and_says_what_is_missing():
    g = graded(STUDENT)
    assert not g.passed
    assert g.checks["files"].passed and g.checks["dtt.netlist"].passed and g.checks["sixth.netlist"].passed
    assert g.checks["dtt.ac"].passed and g.checks["sixth.ac"].passed, "the template must run"
    m = g.checks["dtt.elements"].message
    assert "dtt.sch: element LC missing" in m and "6 pH" in m and "k (eq. 1)" in m
    m = g.checks["sixth.elements"].message
    for name in ("L1", "LS1", "CS", "LS2", "L2"):
        assert f"sixth.sch: element {name} missing" in m, name
    assert "not computed: dtt.sch lacks LC" in g.checks["hand.k"].message


# ------------------------------------------------------------------------------------------- student mistakes
# case -> the check that must fail, the words its message must hold (file, element, figure), and checks that must
# still pass (the mistake is caught for its own reason, not as a side effect of something else)
MISTAKES = {
    "cs_half": ("hand.eq6", ["sixth.sch:", "CS = 25 fF", "eq. 6", "fz = 169.1 GHz", "fp1 = 128.3 GHz"],
                ["dtt.LC", "hand.k", "ac.fz", "sixth.ac"]),
    "lc_wrong": ("dtt.LC", ["dtt.sch:", "element LC = 8 pH", "expected 6 pH", "k (eq. 1)"],
                 ["sixth.L1", "sixth.CS", "hand.eq6", "ac.k", "ac.fp1"]),
    "l1_l2_swapped": ("sixth.L1", ["sixth.sch:", "element L1 = 10.8 pH", "expected 13.5 pH", "zeta", "swapped"],
                      ["dtt.LC", "hand.k", "hand.fs", "ac.L1", "ac.L2"]),
    "c2_missing": ("sixth.C2", ["sixth.sch", "element C2 missing", "80 fF", "poles"],
                   ["dtt.C2", "sixth.netlist", "hand.fz", "ac.fz", "sixth.ac"]),
    "wrong_ports": ("dtt.netlist", ["dtt.sch", "'input out'", "'in out'", "missing: in"],
                    ["sixth.netlist", "hand.fz", "ac.fz"]),
    "bad_parse": ("sixth.netlist", ["sixth.sch:", "does not parse", "element C1", "'40 fF'"],
                  ["dtt.netlist", "hand.k", "ac.fp1"]),
    "missing_file": ("files", ["sixth.sch: missing from"], ["dtt.netlist", "hand.k", "ac.k", "ac.fp2"]),
    "ac_fails": ("sixth.ac", ["sixth.sch: ngspice .ac did not run", "shorted VSRC"],
                 ["dtt.ac", "hand.fz", "ac.k", "sixth.netlist"]),
}


def test_every_mistake_is_a_committed_case():
    assert sorted(p.name for p in CASES.iterdir() if p.is_dir()) == sorted(MISTAKES)


@pytest.mark.parametrize("case", sorted(MISTAKES))
def test_mistake_fails_for_its_own_reason(case):
    check, words, still = MISTAKES[case]
    g = graded(CASES / case)
    c = g.checks[check]
    assert not c.passed, f"{case}: {check} passed"
    for w in words:
        assert w in c.message, f"{case}: {check} message lacks '{w}': {c.message}"
    for s in still:
        assert g.checks[s].passed, f"{case}: {s} should still pass: {g.checks[s].message}"


def test_cs_half_flagged_by_ac_too():
    m = graded(CASES / "cs_half").checks["ac.eq6"].message
    assert "169.1 GHz" in m and "128.3 GHz" in m and "above the lower pole" in m


def test_extra_element_is_named():
    c = graded(CASES / "ac_fails").checks["sixth.elements"]
    assert not c.passed and "element Vsup" in c.message and "ideal L and C only" in c.message


# ------------------------------------------------------------------------------------------- the gates
def _rel(value, expected, rel):
    return grade.relative_check("x", "x", value, expected, rel, str).passed


@pytest.mark.parametrize("key", ["ac_rel", "figure_rel", "element_rel", "tuning_rel"])
def test_relative_gates_just_inside_and_just_past(key):
    rel = LAB.tolerance[key]
    for side in (+1, -1):
        assert _rel(1 + side * rel * 0.97, 1.0, rel), f"{key}: {side * rel * 0.97:+.4f} must pass"
        assert not _rel(1 + side * rel * 1.03, 1.0, rel), f"{key}: {side * rel * 1.03:+.4f} must fail"
    assert not _rel(None, 1.0, rel) and not _rel(float("nan"), 1.0, rel)


def test_lab_three_percent():
    """The brief's 3 %: 2.9 % passes, 3.1 % fails, on each side."""
    assert LAB.tolerance["ac_rel"] == 0.03
    assert _rel(1.029, 1.0, 0.03) and _rel(0.971, 1.0, 0.03)
    assert not _rel(1.031, 1.0, 0.03) and not _rel(0.969, 1.0, 0.03)


AC_FIGURES = [k for k in passive_grade.AC if k != "eq6"]


@pytest.mark.parametrize("key", AC_FIGURES)
def test_ac_comparison_one_figure_just_past_fails_alone(reference, key):
    """Lab 1's hand-against-.ac comparison (passive_grade.compare_ac), one figure at a time: the reference's .ac
    figures (each within 0.01 % of its hand figure) with this one moved to 3.1 % off its hand figure, above or below,
    fail this figure's check and no other; 2.9 % off, either way, passes every check."""
    d = reference.data
    six, rel = d["six"], LAB.tolerance["ac_rel"]
    hand = passive_grade._hand_for_ac(key, d["hand"], six)
    assert hand, key
    base = passive_grade.compare_ac(d["meas"], d["hand"], six, rel)
    assert all(c.passed for c in base.values()), [c.message for c in base.values() if not c.passed]
    for off, fails in ((1.031, True), (0.969, True), (1.029, False), (0.971, False)):
        meas = dict(d["meas"], **{key: hand * off})
        got = passive_grade.compare_ac(meas, d["hand"], six, rel)
        failed = sorted(n for n, c in got.items() if not c.passed)
        assert failed == ([f"ac.{key}"] if fails else []), f"{key} at {off - 1:+.1%}: {failed}"
        if fails:
            m = got[f"ac.{key}"].message
            assert f"{(off - 1) * 100:+.2f} %" in m and "limit ± 3 %" in m, m


def test_eq6_gate_is_strict_on_each_bound():
    v = LAB.values
    l1, l2 = passive.split(v["LC"], v["zeta"])
    h = passive.sixth(v["LA"], v["LB"], v["C1"], l1, l2, v["LS"], v["CS"])
    lo, hi = h["cs_min"], h["cs_max"]

    def eq6(cs):
        return passive.sixth(v["LA"], v["LB"], v["C1"], l1, l2, v["LS"], cs)["eq6"]
    assert eq6(lo * 1.001) and not eq6(lo * 0.999) and not eq6(lo)
    assert eq6(hi * 0.999) and not eq6(hi * 1.001) and not eq6(hi)


def test_eq6_ac_gate_just_inside_and_past():
    six = passive_grade.Drawn(LAB.networks["sixth"], REF / "sixth.sch")
    fp1, fp2 = 128e9, 171e9
    for fz, ok in ((fp1 * 0.999, True), (fp1 * 1.001, False), (fp2 * 0.999, False), (fp2 * 1.001, True)):
        c = passive_grade._eq6_ac({"fz": fz, "fp1": fp1, "fp2": fp2}, six)
        assert c.passed is ok, (fz, c.message)


# ------------------------------------------------------------------------------------------- the lab's data
def test_lab_values_are_the_briefs():
    brief = (ROOT / "tests" / "fixtures" / "statement-of-work.md").read_text()
    want = {"LA": (24, "pH"), "LB": (9, "pH"), "LC": (6, "pH"), "C1": (40, "fF"), "C2": (80, "fF"),
            "CS": (50, "fF"), "LS": (16, "pH")}
    for k, (n, unit) in want.items():
        assert f"{k}={n} {unit}" in brief, k
        assert LAB.values[k] == pytest.approx(n * (1e-12 if unit == "pH" else 1e-15), rel=1e-12), k
    assert "ratio 0.8" in brief and LAB.values["zeta"] == 0.8
    assert "within 3%" in brief and LAB.tolerance["ac_rel"] == 0.03
    assert LAB.brief["wording"] in " ".join(brief.split())
    assert LAB.ports == {"z_load_ohm": 50.0, "z_source_ohm": 100.0}      # 1:2 into 50 ohm (Figs. 4-6)


def test_hand_analysis_meets_the_briefs_figures():
    e = passive.expected(LAB)
    b = LAB.brief
    assert e["dtt.k"] == pytest.approx(b["k"], rel=2e-3)
    assert e["dtt.fp1"] / 1e9 == pytest.approx(b["fp1_ghz"], rel=5e-3)
    assert e["dtt.fp2"] / 1e9 == pytest.approx(b["fp2_ghz"], rel=5e-3)
    assert e["sixth.fs"] / 1e9 == pytest.approx(b["fs_ghz"], rel=2e-3)
    assert e["dtt.tuning"] == pytest.approx(1.0) and e["sixth.eq6"] == 1.0
    assert e["sixth.fz"] < e["dtt.fp1"]                              # the zero below the lower pole


def test_hand_analysis_against_a_symbolic_derivation():
    """Independent of lumnet.passive: sympy writes Zin of each network from Kirchhoff and finds its singularities."""
    import sympy as sp
    s = sp.symbols("s")
    v = {k: sp.Rational(str(x)) for k, x in LAB.values.items()}
    la, lb, lc, c1, c2, cs, ls = (v[k] for k in ("LA", "LB", "LC", "C1", "C2", "CS", "LS"))
    l1, l2 = (sp.Rational(str(x)) for x in passive.split(LAB.values["LC"], LAB.values["zeta"]))

    def par(a, b):
        return a * b / (a + b)

    p = sp.symbols("p")          # s = 2 pi 1e9 p: a root p = j f sits at f GHz

    def roots_ghz(expr):
        num = sp.Poly(sp.numer(sp.together(expr.subs(s, 2 * sp.pi * sp.Integer(10) ** 9 * p))), p)
        return sorted(float(sp.im(r)) for r in num.nroots(n=30) if sp.im(r) > 1e-6 and abs(sp.re(r)) < 1e-6)
    # doubly-tuned transformer, load open: poles of Zin are zeros of Yin
    zb = s * lb + 1 / (s * c2)
    zin = par(1 / (s * c1), s * la + par(s * lc, zb))
    fp = roots_ghz(1 / zin)
    e = passive.expected(LAB)
    assert fp == pytest.approx([e["dtt.fp1"] / 1e9, e["dtt.fp2"] / 1e9], rel=1e-9)
    # sixth-order network with LB floating (eq. 3): the zero of Zin
    zs = s * ls + 1 / (s * cs) + s * l2
    z_rest = s * la + par(s * l1, zs)
    fz = roots_ghz(z_rest)
    assert fz == pytest.approx([e["sixth.fz"] / 1e9], rel=1e-9)
    # the full network's zero lies lower (the report prints it beside): eq. 3 is an approximation there
    zfull = s * la + par(s * l1, s * ls + 1 / (s * cs) + par(s * l2, s * lb + 1 / (s * c2)))
    assert roots_ghz(zfull)[0] < e["sixth.fz"] / 1e9 * 0.9


def test_ac_figures_against_the_hand_ones_and_the_sweep(reference):
    """The .ac measurement finds the hand singularities to 0.01 %; the sweep's 50 MHz step is not what limits it."""
    m = reference.data["meas"]
    e = passive.expected(LAB)
    for key, hand in (("fp1", "dtt.fp1"), ("fp2", "dtt.fp2"), ("fz", "sixth.fz"), ("fs", "sixth.fs"),
                      ("k", "dtt.k")):
        assert m[key] == pytest.approx(e[hand], rel=1e-4), key
    assert m["L1"] == pytest.approx(e["L1"], rel=1e-3) and m["L2"] == pytest.approx(e["L2"], rel=1e-3)


def test_s21_figures_against_an_independent_network_calculation(reference):
    """S21 from the ABCD chain of each network (numpy, turned into S by scikit-rf with 100 and 50 ohm ports) gives the
    grader's -3 dB edges to 0.2 GHz and its extension to 1 %."""
    import skrf
    info = passive_grade.informative(reference)
    v = LAB.values
    l1, l2 = passive.split(v["LC"], v["zeta"])
    f = np.linspace(20e9, 300e9, 28001)
    w = 2j * np.pi * f

    def series(z):
        return np.stack([np.stack([np.ones_like(z), z], -1), np.stack([np.zeros_like(z), np.ones_like(z)], -1)], -2)

    def shunt(y):
        return np.stack([np.stack([np.ones_like(y), np.zeros_like(y)], -1), np.stack([y, np.ones_like(y)], -1)], -2)

    def chain(*m):
        out = m[0]
        for x in m[1:]:
            out = out @ x
        return out
    dtt = chain(shunt(w * v["C1"]), series(w * v["LA"]), shunt(1 / (w * v["LC"])), series(w * v["LB"]),
                shunt(w * v["C2"]))
    six = chain(shunt(w * v["C1"]), series(w * v["LA"]), shunt(1 / (w * l1)), series(w * v["LS"] + 1 / (w * v["CS"])),
                shunt(1 / (w * l2)), series(w * v["LB"]), shunt(w * v["C2"]))
    bands = {}
    for name, a in (("dtt", dtt), ("sixth", six)):
        s = skrf.network.a2s(a, z0=np.array([LAB.ports["z_source_ohm"], LAB.ports["z_load_ohm"]]))
        s21 = 20 * np.log10(np.abs(s[:, 1, 0]))
        from lumnet import measure
        lo, hi = measure.bandwidth_3db(f, s21)
        bands[name] = hi - lo
        assert info[name]["lo"] / 1e9 == pytest.approx(lo / 1e9, abs=0.2), name
        assert info[name]["hi"] / 1e9 == pytest.approx(hi / 1e9, abs=0.2), name
        assert info[name]["peak_db"] == pytest.approx(float(s21.max()), abs=0.01), name
    assert info["extension_pct"] == pytest.approx((bands["sixth"] / bands["dtt"] - 1) * 100, abs=1.0)
    assert info["zeta_best"] == 0.8


# ------------------------------------------------------------------------------------------- staff commands
def _lumnet(*args, env=None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "lumnet", *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=600, env=env)


def test_grade_command_grades_a_class(tmp_path):
    _need_tools()
    cls = tmp_path / "class"
    for name, src in (("alice", REF), ("bob", CASES / "cs_half")):
        shutil.copytree(src, cls / name)
    before = {p: p.read_bytes() for p in cls.rglob("*") if p.is_file()}
    out = tmp_path / "grades"
    p = _lumnet("grade", "passive", str(cls), "--out", str(out))
    assert p.returncode == 1, p.stdout + p.stderr               # bob fails
    assert "alice: 43/43 checks pass" in p.stdout and "bob: 38/43 checks pass" in p.stdout, p.stdout
    assert "FAIL hand.eq6" in p.stdout and "Traceback" not in p.stderr
    rows = list(csv.reader((out / "class.csv").open()))
    assert rows[0] == ["student", *passive_grade.CHECKS, "passed", "total"]
    got = {r[0]: r for r in rows[1:]}
    assert got["alice"][-2:] == ["43", "43"] and got["bob"][-2:] == ["38", "43"]
    rep = (out / "bob" / "report.md").read_text()
    assert "| hand.eq6 |" in rep and "FAIL" in rep and "![zin](zin.png)" in rep and "![s21](s21.png)" in rep
    assert (out / "bob" / "zin.png").stat().st_size > 10000 and (out / "bob" / "s21.png").stat().st_size > 10000
    after = {p: p.read_bytes() for p in cls.rglob("*") if p.is_file()}
    assert after == before, "grading wrote into a submission folder"
    one = _lumnet("grade", "passive", str(cls / "alice"), "--out", str(tmp_path / "one"), "--no-plots")
    assert one.returncode == 0, one.stdout + one.stderr
    assert "bench dtt_open_tuned" in one.stdout and "beside:" in one.stdout     # the 3 % comparisons print


C2 = ROOT / "tests" / "fixtures" / "cases" / "c-2"
SHARED_C2 = ROOT.parent / "shared" / "cases" / "c-2"


def test_case_c2_is_the_shared_case():
    files = ["README.md", "alice/dtt.sch", "alice/sixth.sch", "bob/dtt.sch", "bob/sixth.sch"]
    for name in files:
        assert (C2 / name).exists(), f"{C2 / name}: the case's file is missing"
        if SHARED_C2.exists():
            assert (C2 / name).read_bytes() == (SHARED_C2 / name).read_bytes(), f"{C2 / name}: copy it again"


def _csv_rows(path: Path) -> dict[str, list[str]]:
    rows = list(csv.reader(path.open()))
    assert rows[0] == ["student", *passive_grade.CHECKS, "passed", "total"]
    assert len({r[0] for r in rows[1:]}) == len(rows) - 1, "a student twice"
    return {r[0]: r for r in rows[1:]}


def test_case_c2_grading_a_class_in_two_calls_keeps_every_student(tmp_path):
    """Case c-2: alice, then bob, into one build folder: the class CSV holds both (it used to hold bob's alone);
    alice graded again gets a fresh row in her place, not a second one; two students in one call and a third in
    another: all three. Every call exits 1 (the templates fail their checks) and writes nothing into a submission."""
    _need_tools()
    cls = tmp_path / "c-2"
    shutil.copytree(C2, cls)
    before = {p: p.read_bytes() for p in cls.rglob("*") if p.is_file()}
    out = tmp_path / "grades"
    for who in ("alice", "bob"):
        p = _lumnet("grade", "passive", str(cls / who), "--out", str(out), "--no-plots")
        assert p.returncode == 1 and "Traceback" not in p.stderr, p.stdout + p.stderr
    assert "(2 students: 1 graded now, 1 kept from earlier calls" in p.stdout, p.stdout
    rows = _csv_rows(out / "class.csv")
    assert list(rows) == ["alice", "bob"] and all(r[-1] == str(len(passive_grade.CHECKS)) for r in rows.values())
    assert (out / "alice" / "report.md").exists() and (out / "bob" / "report.md").exists()
    # alice graded again, from a folder with her work filled in: her row is replaced where it stands
    shutil.copytree(REF, tmp_path / "again" / "alice")
    p = _lumnet("grade", "passive", str(tmp_path / "again" / "alice"), "--out", str(out), "--no-plots")
    assert p.returncode == 0, p.stdout + p.stderr
    rows2 = _csv_rows(out / "class.csv")
    assert list(rows2) == ["alice", "bob"] and rows2["bob"] == rows["bob"]
    assert rows2["alice"][-2:] == ["43", "43"] and rows["alice"][-2] != "43"
    # two in one call, a third in another
    three = tmp_path / "three"
    for who in ("ann", "ben", "cat"):
        shutil.copytree(C2 / "alice", three / "class" / who)
    _lumnet("grade", "passive", str(three / "class" / "ann"), str(three / "class" / "ben"), "--out",
            str(three / "out"), "--no-plots")
    p = _lumnet("grade", "passive", str(three / "class" / "cat"), "--out", str(three / "out"), "--no-plots")
    assert p.returncode == 1 and list(_csv_rows(three / "out" / "class.csv")) == ["ann", "ben", "cat"], p.stdout
    after = {p: p.read_bytes() for p in cls.rglob("*") if p.is_file()}
    assert after == before, "grading wrote into a submission folder"


C5 = ROOT / "tests" / "fixtures" / "cases" / "c-5"
SHARED_C5 = ROOT.parent / "shared" / "cases" / "c-5"


def test_case_c5_is_the_shared_case():
    files = ["README.md", "batch/alice/dtt.sch", "batch/alice/sixth.sch", "batch/nobody/README.md"]
    for name in files:
        assert (C5 / name).exists(), f"{C5 / name}: the case's file is missing"
        if SHARED_C5.exists():
            assert (C5 / name).read_bytes() == (SHARED_C5 / name).read_bytes(), f"{C5 / name}: copy it again"
    assert not (C5 / "batch" / "nobody" / "dtt.sch").exists() and not (C5 / "batch" / "nobody" / "sixth.sch").exists()


def _graded_call(tmp_path, name: str, *args: str):
    """One grade call into a new folder: (process, {student: report text}, class.csv rows)."""
    out = tmp_path / name
    p = _lumnet("grade", "passive", *args, "--out", str(out))
    reports = {d.name: (d / "report.md").read_text() for d in sorted(out.iterdir()) if (d / "report.md").exists()} \
        if out.exists() else {}
    rows = _csv_rows(out / "class.csv") if (out / "class.csv").exists() else {}
    return p, reports, rows


def _no_images(report: str) -> str:
    return "\n".join(ln for ln in report.splitlines() if not ln.startswith("![")).rstrip() + "\n"


def test_case_c5_a_folder_with_no_schematic_is_graded_with_plots_off(tmp_path):
    """Case c-5: alice (the template as handed out) and nobody (a README, no schematic), plots off: both graded,
    nobody's files check failing and naming both schematics, class.csv with both rows, exit 1, no traceback; a
    student after nobody in the same call graded too. Exactly what the run with plots gives, but for the two
    images; the class folder itself (`grade passive batch`) grades the same two students."""
    _need_tools()
    cls = tmp_path / "c-5"
    shutil.copytree(C5, cls)
    shutil.copytree(C5 / "batch" / "alice", cls / "batch" / "carol")
    before = {p: p.read_bytes() for p in cls.rglob("*") if p.is_file()}
    b = cls / "batch"
    p, reports, rows = _graded_call(tmp_path, "np", str(b / "alice"), str(b / "nobody"), str(b / "carol"),
                                    "--no-plots")
    assert p.returncode == 1 and "Traceback" not in p.stdout + p.stderr, p.stdout + p.stderr
    assert list(reports) == ["alice", "carol", "nobody"] and list(rows) == ["alice", "nobody", "carol"], \
        (list(reports), list(rows))
    files = next(ln for ln in reports["nobody"].splitlines() if ln.startswith("| files |"))
    assert "| FAIL |" in files and f"dtt.sch: missing from {b / 'nobody'}" in files and \
        f"sixth.sch: missing from {b / 'nobody'}" in files, files
    assert rows["nobody"][1:-2] == ["0"] * len(passive_grade.CHECKS) and rows["nobody"][-2:] == \
        ["0", str(len(passive_grade.CHECKS))]
    assert "nobody: 0/43 checks pass" in p.stdout and "(3 students: 3 graded now, 0 kept" in p.stdout, p.stdout
    # with plots: the same students, rows and reports, the images aside
    q, reports_p, rows_p = _graded_call(tmp_path, "p", str(b / "alice"), str(b / "nobody"), str(b / "carol"))
    assert q.returncode == 1 and rows_p == rows and list(reports_p) == list(reports), q.stdout + q.stderr
    for who in reports:
        assert _no_images(reports_p[who]) == _no_images(reports[who]), who
    assert "![zin](zin.png)" in reports_p["alice"] and "![zin](zin.png)" not in reports["alice"]
    # the class folder: its subfolders are the students, nobody among them
    r, reports_c, rows_c = _graded_call(tmp_path, "cls", str(b), "--no-plots")
    assert r.returncode == 1 and list(rows_c) == ["alice", "carol", "nobody"] and rows_c["nobody"] == rows["nobody"], \
        r.stdout + r.stderr
    after = {p: p.read_bytes() for p in cls.rglob("*") if p.is_file()}
    assert after == before, "grading wrote into a submission folder"


def test_which_folders_are_students(tmp_path):
    """grade.submissions: a folder holding a lab file is a student; one holding none, with a subfolder that holds
    one, is a class (its subfolders, not the hidden ones, are the students, a subfolder with no schematic among
    them); any other folder is one student: a student's kit folder with its selfcheck/ and no schematic left, an
    empty folder."""
    def mk(*paths):
        for rel in paths:
            f = tmp_path / rel
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text("x")
    mk("sub/dtt.sch", "sub/tb/x.sch", "cls/a/sixth.sch", "cls/b/README.md", "cls/.venv/dtt.sch", "kit/README.md",
       "kit/tb_dtt.sch", "kit/selfcheck/README.md", "kit/selfcheck/labs/x.toml", "none/a/README.md")
    (tmp_path / "empty").mkdir()
    names = lambda d: [p.name for p in grade.submissions([tmp_path / d], passive_grade)]   # noqa: E731
    assert names("sub") == ["sub"]
    assert names("cls") == ["a", "b"]
    assert names("kit") == ["kit"]
    assert names("empty") == ["empty"]
    assert names("none") == ["none"]


def test_selfcheck_on_a_folder_with_its_schematics_gone(kit_dir, tmp_path):
    """The student kit's self-check (`grade passive .`, never plots) on a student's folder whose two schematics are
    gone, its selfcheck/ still there: the folder is graded as the student, its files check failing; no traceback,
    no subfolder taken for a student."""
    _need_tools()
    mine = tmp_path / "mine"
    shutil.copytree(kit_dir, mine, ignore=shutil.ignore_patterns("build"))
    for f in ("dtt.sch", "sixth.sch"):
        (mine / f).unlink()
    p = _selfcheck(kit_dir, "grade", "passive", ".", cwd=mine)
    assert p.returncode == 1 and "Traceback" not in p.stdout + p.stderr, p.stdout + p.stderr
    assert "mine: 0/43 checks pass" in p.stdout and "FAIL files: dtt.sch: missing from" in p.stdout, p.stdout
    grades = kit_dir / "selfcheck" / "build" / "grades" / "passive"
    assert (grades / "mine" / "report.md").exists() and not (grades / "selfcheck").exists()
    assert "selfcheck:" not in p.stdout


def _good_csv() -> str:
    n = len(passive_grade.CHECKS)
    return ",".join(["student", *passive_grade.CHECKS, "passed", "total"]) + "\n" + \
        ",".join(["zoe", *["1"] * n, str(n), str(n)]) + "\n"


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("student,", "name,", 1), "class.csv:1: the header is not this lab's"),
    (lambda t: t.replace(",hand.", ",nokit.", 1), "class.csv:1: the header is not this lab's"),
    (lambda t: t + "zoe" + t.splitlines()[1][3:] + "\n", "class.csv:3: student zoe again (first on line 2)"),
    (lambda t: t.rstrip("\n") + ",1\n", "class.csv:2: 47 cells where the header has 46"),
    (lambda t: t.replace("zoe,1,", "zoe,x,", 1), "class.csv:2: student zoe: a check cell that is not 1 or 0"),
    (lambda t: "", "class.csv:1: the header is not this lab's"),
])
def test_a_class_csv_that_is_not_this_labs_is_refused_and_kept(tmp_path, edit, words):
    """A class.csv in the build folder that is not this lab's (another header, a student twice, a row of another
    length, a cell that is not 1/0, an empty file): one line naming the file and the line, exit 2, nothing graded,
    the file as it was. No kit needed: the CSV is read before anything runs."""
    out = tmp_path / "grades"
    out.mkdir()
    text = edit(_good_csv())
    (out / "class.csv").write_text(text)
    p = _lumnet("grade", "passive", str(C2 / "alice"), "--out", str(out))
    assert p.returncode == 2 and words in p.stdout and "Traceback" not in p.stdout + p.stderr, p.stdout + p.stderr
    assert len(p.stdout.strip().splitlines()) == 1, p.stdout
    assert (out / "class.csv").read_text() == text and not (out / "alice").exists()


def test_write_csv_merges_rows_in_place():
    """grade.write_csv without a simulation: rows kept, replaced where they stand, new ones added at the end."""
    def g(name, ok):
        x = grade.Graded("passive", name, Path(name))
        x.checks = {k: grade.Check(k, k, passed=ok) for k in passive_grade.CHECKS}
        return x
    path = RUNS / "write_csv" / "class.csv"
    if path.exists():
        path.unlink()
    grade.write_csv([g("b", False), g("a", True)], passive_grade.CHECKS, path)
    grade.write_csv([g("c", True), g("b", True)], passive_grade.CHECKS, path)
    rows = _csv_rows(path)
    n = str(len(passive_grade.CHECKS))
    assert list(rows) == ["b", "a", "c"] and [r[-2] for r in rows.values()] == [n, n, n]
    assert not path.with_name("class.csv.tmp").exists()


@pytest.mark.parametrize("args, words", [
    (("grade", "passive", "no/such/folder"), "no/such/folder: no such submission folder"),
    (("grade", "nolab", "."), "unknown lab 'nolab'"),
    (("student-kit", "nolab"), "unknown lab 'nolab'"),
    (("grade", "passive", str(C5 / "batch" / "nobody"), "--out", str(C5 / "README.md")),
     "README.md/nobody: cannot make the report folder"),
])
def test_grade_command_bad_input_is_one_line(args, words):
    """A wrong lab or folder, an --out that is a file: one line, exit 2, no traceback."""
    p = _lumnet(*args)
    assert p.returncode == 2 and words in p.stdout and "Traceback" not in p.stdout + p.stderr, p.stdout + p.stderr


def test_reference_report_is_current():
    """labs/01_passive/reference/REPORT.md is what `python -m lumnet lab-report passive` writes today."""
    _need_tools()
    fresh = passive_grade.reference_report(RUNS / "report")
    assert fresh == passive_grade.REFERENCE_REPORT.read_text(), \
        "REPORT.md is stale: run `python -m lumnet lab-report passive` and commit it"


def test_grader_pytest_files_grade_one_folder():
    _need_tools()
    run = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "labs/01_passive/grader", "--submission"]
    ok = subprocess.run(run + [str(REF)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert ok.returncode == 0 and f"{len(passive_grade.CHECKS)} passed" in ok.stdout, ok.stdout[-2000:]
    bad = subprocess.run(run + [str(CASES / "cs_half")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert bad.returncode == 1 and "test_check[hand.eq6]" in bad.stdout and "fp1 = 128.3 GHz" in bad.stdout


# ------------------------------------------------------------------------------------------- the student kit
def test_student_kit_holds_the_template_and_the_selfcheck_and_no_reference(tmp_path):
    path = grade.student_kit("passive", tmp_path / "01_passive.tar.gz")
    with tarfile.open(path) as tar:
        names = tar.getnames()
        files = {m.name: tar.extractfile(m).read() for m in tar.getmembers() if m.isfile()}
    top = "01_passive"
    for f in ("README.md", "dtt.sch", "sixth.sch", "dtt.sym", "sixth.sym", "tb_dtt.sch", "tb_sixth.sch"):
        assert files[f"{top}/{f}"] == (STUDENT / f).read_bytes(), f
    for f in ("selfcheck/pyproject.toml", "selfcheck/lumnet/passive_grade.py", "selfcheck/benches/passive/ac.sp.j2",
              "selfcheck/labs/01_passive/grader/lab.toml", "selfcheck/labs/01_passive/grader/test_passive.py",
              "selfcheck/README.md"):
        assert f"{top}/{f}" in files, f
    assert not [n for n in names if "reference" in Path(n).parts or "__pycache__" in n], names
    secret = {p.read_bytes() for p in REF.iterdir() if p.is_file()}
    assert not [n for n, b in files.items() if b in secret], "a reference file is in the kit"
    assert not [n for n in names if n.startswith(f"{top}/selfcheck/circuits") or "tests/" in n]


def _forbidden(with_l1_l2: bool = True) -> dict[str, float]:
    """The figures the task asks students to work out by hand, in the units the grader prints (pH, fF, GHz, none):
    every hand figure of the brief's values, the bounds of eq. 6, the brief's own figures and, unless the
    submission draws them itself, L1 and L2."""
    exp = passive.expected(LAB)
    out = {"k": exp["dtt.k"], "f0": exp["dtt.f0"] / 1e9, "fp1": exp["dtt.fp1"] / 1e9, "fp2": exp["dtt.fp2"] / 1e9,
           "Leq_p1": exp["dtt.Leq_p1"] * 1e12, "Leq_p2": exp["dtt.Leq_p2"] * 1e12, "fs": exp["sixth.fs"] / 1e9,
           "Leq_z": exp["sixth.Leq_z"] * 1e12, "fz": exp["sixth.fz"] / 1e9, "cs_min": exp["sixth.cs_min"] * 1e15,
           "cs_max": exp["sixth.cs_max"] * 1e15, "brief k": LAB.brief["k"], "brief fp1": LAB.brief["fp1_ghz"],
           "brief fp2": LAB.brief["fp2_ghz"], "brief fs": LAB.brief["fs_ghz"]}
    if with_l1_l2:
        out |= {"L1": exp["L1"] * 1e12, "L2": exp["L2"] * 1e12}
    return out


def leaks(text: str, forbidden: dict[str, float], scales=(1.0,)) -> list[str]:
    """Each number in `text` (times each of `scales`) within 0.3 % of a forbidden figure: 'figure: number ...'."""
    out = []
    for m in re.finditer(r"(?<![\w.])-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", text):
        x = float(m.group(0))
        for sc in scales:
            for name, f in forbidden.items():
                if x * sc and abs(x * sc / f - 1) < 0.003:
                    out.append(f"{name}: {m.group(0)} in ...{text[max(0, m.start() - 60):m.end() + 20]!r}")
    return out


def test_leak_scan_finds_what_it_looks_for():
    """The scan below finds the answers where they are printed (as the staff's grader prints them), and passes
    the values the task gives."""
    f = _forbidden()
    assert [x.split(":")[0] for x in leaks("element L1 missing: shunt inductor, L1 = LC (1 + zeta) / zeta, 13.5 pH",
                                           f)] == ["L1"]
    assert leaks("k 0.2828, fp1 128.3 GHz", f) and leaks("CS > 43.44 fF", f) and leaks("fs 178", f)
    assert not leaks("43/43 checks pass; LA 24 pH; CS 50 fF; zeta 0.8; Z21 at 1 GHz", f)
    assert leaks("L1 = 1.35e-11", f, scales=(1.0, 1e12)) and not leaks("LA = 24e-12", f, scales=(1.0, 1e12))
    assert not leaks("L1 13.5 pH", _forbidden(with_l1_l2=False))


@pytest.fixture(scope="module")
def kit_dir(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("kit")
    path = grade.student_kit("passive", tmp / "kit.tar.gz")
    with tarfile.open(path) as tar:         # our own archive; the 'data' filter where this Python has it
        tar.extractall(tmp / "x", **({"filter": "data"} if hasattr(tarfile, "data_filter") else {}))
    return tmp / "x" / "01_passive"


def _selfcheck(kit_dir: Path, *args: str, cwd: Path | None = None) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(kit_dir / "selfcheck"))
    return subprocess.run([sys.executable, "-m", "lumnet", *args], cwd=cwd or kit_dir, capture_output=True, text=True,
                          timeout=600, env=env)


def test_student_kit_hands_out_no_answer_in_its_files(kit_dir):
    """The kit's README examples and its lab file: no answer (the lab file is the student copy: no [brief], no
    element's `how`, `selfcheck = true`), every value the task gives still there."""
    f = _forbidden()
    readme = (kit_dir / "README.md").read_text()
    assert not leaks(readme, f), leaks(readme, f)
    assert not leaks((kit_dir / "selfcheck" / "README.md").read_text(), f)
    lab_file = kit_dir / "selfcheck" / "labs" / "01_passive" / "grader" / "lab.toml"
    text = lab_file.read_text()
    assert not leaks(text, f, scales=(1.0, 1e12, 1e15, 1e-9)), leaks(text, f, scales=(1.0, 1e12, 1e15, 1e-9))
    assert "[brief]" not in [ln.strip() for ln in text.splitlines()] and "how =" not in text
    assert "zeta) / zeta" not in text
    kit_lab = passive.load(lab_file)
    assert kit_lab.selfcheck and kit_lab.derive == ("L1", "L2") and kit_lab.values == LAB.values
    assert not LAB.selfcheck and LAB.brief
    grader = kit_dir / "selfcheck" / "labs" / "01_passive" / "grader"
    for p in (kit_dir / "selfcheck" / "pyproject.toml", grader / "test_passive.py", grader / "conftest.py"):
        assert not leaks(p.read_text(), f), p


@pytest.mark.parametrize("sub, draws_l1_l2, score", [
    ("template", False, r"\d+/43"), ("reference", True, "43/43"), ("cs_half", True, "38/43"),
    ("l1_l2_swapped", True, "38/43"), ("c2_missing", True, r"\d+/43")])
def test_student_kit_selfcheck_prints_no_answer(kit_dir, tmp_path, sub, draws_l1_l2, score):
    """The self-check, as its README says (`python -m lumnet grade passive .` in the folder), on the template as
    handed out, a correct submission and three mistakes: the staff's verdicts, and nothing of what the task asks
    students to work out, in what it prints (summary, comparisons, report.md) or in the pytest grader's output. L1
    and L2 count as answers where the submission does not draw them itself."""
    _need_tools()
    if sub == "template":
        folder = kit_dir
    else:
        folder = tmp_path / sub
        shutil.copytree(REF if sub == "reference" else CASES / sub, folder)
    p = _selfcheck(kit_dir, "grade", "passive", ".", "-v", cwd=folder)
    assert p.returncode == (0 if sub == "reference" else 1), p.stdout + p.stderr
    assert re.search(rf"{folder.name}: {score} checks pass", p.stdout), p.stdout
    report_md = kit_dir / "selfcheck" / "build" / "grades" / "passive" / folder.name / "report.md"
    pytest_out = ""
    if sub in ("template", "cs_half"):
        env = dict(os.environ, PYTHONPATH=str(kit_dir / "selfcheck"))
        t = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                            str(kit_dir / "selfcheck" / "labs" / "01_passive" / "grader"), "--submission", str(folder)],
                           cwd=kit_dir / "selfcheck", capture_output=True, text=True, timeout=600, env=env)
        pytest_out = t.stdout + t.stderr
        assert t.returncode == 1 and "test_check[" in pytest_out, pytest_out[-2000:]
    f = _forbidden(with_l1_l2=not draws_l1_l2)
    for what, text in (("printed", p.stdout + p.stderr), ("report.md", report_md.read_text()),
                       ("pytest", pytest_out)):
        assert not leaks(text, f), (what, leaks(text, f)[:5])
    assert not list(report_md.parent.glob("*.png")), "a plot with the hand singularities marked"
    if sub == "template":
        assert "element L1 missing" in p.stdout and "L2 / L1 = 0.8 and L1 // L2 = LC = 6 pH" in p.stdout
        assert "element LC missing: shunt inductor from the T node to ground, 6 pH" in p.stdout


def test_staff_grader_prints_every_figure(tmp_path):
    """The staff's grader (not the kit's) prints the answers: the template's missing L1 with its value and how it
    follows, the expected hand figures; the same scan that finds nothing in the self-check's output finds each of
    them in the staff's report of the template."""
    g = graded(STUDENT)
    assert "L1 = LC (1 + zeta) / zeta, 13.5 pH" in g.checks["sixth.L1"].message
    assert g.checks["hand.fp1"].expected == "128.3 GHz" and g.checks["hand.k"].expected == "0.2828"
    p = _lumnet("grade", "passive", str(STUDENT), "--out", str(tmp_path), "--no-plots")
    assert p.returncode == 1, p.stdout + p.stderr
    found = {x.split(":")[0] for x in leaks((tmp_path / "student" / "report.md").read_text(), _forbidden())}
    assert {"L1", "L2", "k", "fp1", "fp2", "Leq_p1", "Leq_p2", "fs", "Leq_z", "fz"} <= found, found


def test_student_copy_refuses_a_file_that_is_not_the_staffs():
    with pytest.raises(passive.LabError, match="selfcheck = false"):
        passive.student_copy(passive.student_copy(passive.LAB_TOML.read_text()))


@pytest.fixture(scope="module")
def kit_lab(tmp_path_factory):
    p = tmp_path_factory.mktemp("kitlab") / "lab.toml"
    p.write_text(passive.student_copy(passive.LAB_TOML.read_text()))
    return passive.load(p)


@pytest.mark.parametrize("which", ["zeta", "LC"])
@pytest.mark.parametrize("side", [+1, -1])
def test_selfcheck_l1_l2_rule_just_inside_and_just_past(kit_lab, which, side):
    """The self-check's L1 and L2 (the task's rule, L2/L1 = zeta and L1 // L2 = LC, 1 % each): each term moved
    0.97 and 1.03 of its tolerance, either way, the other term held: inside passes, past fails, for both checks."""
    rel, zeta, lc = kit_lab.tolerance["element_rel"], kit_lab.values["zeta"], kit_lab.values["LC"]
    net = kit_lab.networks["sixth"]
    for frac, ok in ((0.97, True), (1.03, False)):
        z, p = zeta, lc
        if which == "zeta":
            z = zeta * (1 + side * frac * rel)
        else:
            p = lc * (1 + side * frac * rel)
        l1, l2 = p * (1 + z) / z, p * (1 + z)              # L2/L1 = z, L1 // L2 = p
        d = passive_grade.Drawn(net, Path("nokit") / "sixth.sch", values={"L1": l1, "L2": l2})
        for name in ("L1", "L2"):
            c = passive_grade._split_rule(f"sixth.{name}", net.element(name), d, kit_lab)
            assert c.passed is ok, (which, side, frac, name, c.message)


@pytest.mark.parametrize("case", ["reference", "l1_l2_swapped", "cs_half", "c2_missing", "lc_wrong"])
def test_selfcheck_gives_the_staffs_verdicts(kit_lab, case):
    """The self-check prints less, never judges otherwise: every check's pass or fail as the staff's grader gives
    it, on a correct submission and four mistakes."""
    folder = REF if case == "reference" else CASES / case
    staff = graded(folder)
    mine = passive_grade.grade(folder, RUNS / "selfcheck" / case, kit_lab)
    assert {k: c.passed for k, c in mine.checks.items()} == {k: c.passed for k, c in staff.checks.items()}
    assert mine.passed is (case == "reference")
