"""A check that cannot run fails: ngspice's run folder, its result files and its messages (lumnet/ngspice.py), the
benches that read them (lumnet/benches.py), the figures of a sweep (lumnet/measure.py) and the DRC report and log
(lumnet/drc.py). Each case removes or garbles one input and must fail with a message naming the file and what is
missing; never a pass, a zero, NaN or a skip. Only the two tests marked (ngspice) run the simulator; the others feed
the readers hand-made files and text (the extraction's cases are in tests/test_pex.py)."""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import nokit
from lumnet import ROOT, benches, drc, kit, measure, ngspice

CASES = ROOT / "tests" / "cases"
NAN = float("nan")


# --------------------------------------------------------------------------------------------- ngspice: run folder
def test_run_folder_is_emptied_before_each_run(tmp_path):
    """(ngspice) A result of an earlier run in the same folder is gone before the next run: a deck that writes no
    a.dat cannot be read as if it had."""
    nokit(kit.SPICEINIT, kit.MODELS, tools=("ngspice",))
    folder = tmp_path / "run"
    first = ngspice.run("* first\nR1 a 0 1\nV1 a 0 1\n.control\nop\nwrdata a.dat v(a)\n.endc\n.end\n", folder)
    assert first.dat("a.dat", rows=1, columns=2)[0, 1] == pytest.approx(1.0)
    (folder / "stale.txt").write_text("left by hand")
    second = ngspice.run("* second\nR1 a 0 1\nV1 a 0 2\n.control\nop\nwrdata b.dat v(a)\n.endc\n.end\n", folder)
    assert not (folder / "stale.txt").exists()
    with pytest.raises(ngspice.SimError, match=r"run/deck\.sp: ngspice wrote no a\.dat"):
        second.dat("a.dat")
    assert second.dat("b.dat")[0, 1] == pytest.approx(2.0)


def test_a_folder_that_is_no_run_folder_is_refused(tmp_path):
    """A non-empty folder without the .spiceinit every run writes is not emptied (it may hold another step's
    inputs): refused, naming it. An empty folder, or one an earlier run made, is fine."""
    (tmp_path / "inputs").mkdir()
    (tmp_path / "inputs" / "dut.spice").write_text(".subckt x a\n.ends\n")
    with pytest.raises(ngspice.SimError, match=r"inputs: not empty and not a run folder \(no \.spiceinit\)"):
        ngspice.empty_folder(tmp_path / "inputs")
    assert (tmp_path / "inputs" / "dut.spice").exists()
    ours = tmp_path / "ours"
    ours.mkdir()
    (ours / ".spiceinit").write_text("set num_threads=1\n")
    (ours / "old.dat").write_text("1 2\n")
    ngspice.empty_folder(ours)
    assert ours.is_dir() and not any(ours.iterdir())
    ngspice.empty_folder(tmp_path / "new" / "run")
    assert (tmp_path / "new" / "run").is_dir()


# --------------------------------------------------------------------------------------------- ngspice: result files
@pytest.mark.parametrize("content, words", [
    (None, r"deck\.sp: ngspice wrote no sp\.dat"),
    ("", r"deck\.sp: sp\.dat is empty"),
    ("  \n\n", r"deck\.sp: sp\.dat is empty"),
    ("1e9 0.5 0.1\n2e9 Error: no such vector\n", r"deck\.sp: sp\.dat does not read as numbers"),
    ("1e9 0.5 0.1\n2e9 nan 0.2\n", r"deck\.sp: sp\.dat: 1 values are not finite numbers \(the first in row 2, column 2"),
    ("1e9 0.5 0.1\n2e9 inf 0.2\n", r"sp\.dat: 1 values are not finite"),
])
def test_result_file_missing_empty_or_garbled(tmp_path, content, words):
    path = tmp_path / "sp.dat"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ngspice.SimError, match=words):
        ngspice.read_wrdata(path, deck=tmp_path / "deck.sp")


def test_result_file_short_of_rows_or_columns(tmp_path):
    path = tmp_path / "sp.dat"
    np.savetxt(path, np.ones((160, 14)))
    with pytest.raises(ngspice.SimError, match=r"deck\.sp: sp\.dat: 160 rows, the deck asks for 161"):
        ngspice.read_wrdata(path, deck=tmp_path / "deck.sp", rows=161, columns=14)
    with pytest.raises(ngspice.SimError, match=r"deck\.sp: sp\.dat: 14 columns, the deck writes 16"):
        ngspice.read_wrdata(path, deck=tmp_path / "deck.sp", rows=160, columns=16)
    assert ngspice.read_wrdata(path, rows=160, columns=14).shape == (160, 14)


# --------------------------------------------------------------------------------------------- ngspice: messages
DECK = Path("build/x/deck.sp")
CLEAN = "Circuit: * t\nNo. of Data Rows : 108\npk = 1.5e+00 at= 2.0e-10\nvcepk xq1 1.5\n"


@pytest.mark.parametrize("out, rc, words", [
    (CLEAN + " meas tran pk2 max v(a) from=0 to=1n failed!\n", 0, r"deck\.sp: ngspice failed \(exit 0\): meas tran pk2"),
    (CLEAN + "Error: measure  w  when(WHEN) : out of interval\n", 0, r"deck\.sp: ngspice failed.*out of interval"),
    (CLEAN + "Error: &pk2: no such variable.\n", 0, r"deck\.sp: ngspice failed.*no such variable"),
    (CLEAN + "Error: no such vector nosuch\n", 0, r"deck\.sp: ngspice failed.*no such vector nosuch"),
    (CLEAN + "Fatal error: instance vcc is a shorted VSRC\n", 0, r"deck\.sp: ngspice failed.*shorted VSRC"),
    (CLEAN, 1, r"deck\.sp: ngspice failed \(exit 1\)"),
    (CLEAN + "av = 0.000000e+00 from=  2.000000e-09 to=  1.000000e-09\n", 0,
     r"deck\.sp: meas av: its window from=2.000000e-09 to=1.000000e-09 lies off the sweep"),
    ("Error on line 7 :\n  r1 a 0 xx\n", 1, r"deck\.sp:7: ngspice could not parse the deck"),
])
def test_ngspice_messages_fail_the_run(out, rc, words):
    with pytest.raises(ngspice.SimError, match=words):
        ngspice.check(out, DECK, rc)


def test_ngspice_clean_output_and_stepping_notes_pass():
    """What a good run prints passes, and so does ngspice's note that one stepping method failed before the next
    one converged (a failure of the operating point itself is an error line or a time-step message)."""
    ngspice.check(CLEAN, DECK, 0)
    ngspice.check(CLEAN + "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                  "Note: True gmin stepping completed\n", DECK, 0)
    ngspice.check(CLEAN + "av = 1.0e+00 from= 1.0e-09 to= 2.0e-09\n", DECK, 0)


def test_failed_meas_in_a_real_run(tmp_path):
    """(ngspice) A `meas` whose condition never holds: ngspice exits 0 and echoes an empty value; the run fails,
    naming the deck and the meas."""
    nokit(kit.SPICEINIT, kit.MODELS, tools=("ngspice",))
    deck = ("* meas that finds nothing\nV1 a 0 sin(0 1 1e9)\nR1 a 0 1k\n.control\ntran 10p 1n\n"
            "meas tran w WHEN v(a)=5\necho \"w $&w\"\n.endc\n.end\n")
    with pytest.raises(ngspice.SimError, match=r"meas/deck\.sp: ngspice failed \(exit 0\):.*meas tran w when v\(a\)=5"):
        ngspice.run(deck, tmp_path / "meas")


# --------------------------------------------------------------------------------------------- the benches
def _fake_view(tmp_path) -> benches.View:
    dut = tmp_path / "dut.spice"
    dut.write_text(".subckt stage in out vcc vbo gnd\nXQ1 c1 b1 e1 gnd npn13G2 Nx=5\nXQ2 out vcas c1 gnd npn13G2 "
                   "Nx=5\n.ends\n")
    bench = tmp_path / "bench.spice"
    bench.write_text("x1 p1 p2 vcc vbo 0 stage\n")
    return benches.View("schematic", dut, bench, "XQ1", benches.hbts(dut.read_text()))


def _fake_ngspice(monkeypatch, stdout: str = "", files: dict | None = None):
    """ngspice.run (and run_many) replaced: the deck is not run; the run folder gets `files`, the run `stdout`."""
    def fake_run(text, folder, name="deck.sp", extra=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for fname, data in (files or {}).items():
            np.savetxt(folder / fname, np.atleast_2d(data))
        return ngspice.Run(folder / name, folder, stdout)
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name="deck.sp", files=None: fake_run(text, folder, name))
    monkeypatch.setattr(ngspice, "run_many", lambda items: [fake_run(*it) for it in items])


def test_bench_sweep_short_of_points_fails(tmp_path, monkeypatch):
    """run_sp on an sp.dat with one point fewer than the sweep asks for (an analysis cut short): an error naming the
    deck, never a figure from part of the band."""
    _fake_ngspice(monkeypatch, files={"sp.dat": np.ones((8, 16))})
    with pytest.raises(ngspice.SimError, match=r"deck\.sp: sp\.dat: 8 rows, the deck asks for 9"):
        benches.run_sp("stage", _fake_view(tmp_path), "typ", tmp_path / "sp", sweep=dict(points=9, f1=100e9, f2=180e9))


def test_bench_op_short_of_a_vector_fails(tmp_path, monkeypatch):
    """run_op on an op.dat that lacks the last HBT's Vce: an error naming the deck, not an IndexError or a Vce
    dropped from the highest."""
    _fake_ngspice(monkeypatch, files={"op.dat": [0, -7e-3, 0, 1e-3, 0, 0.8]})         # icc, ic, one Vce of two
    with pytest.raises(ngspice.SimError, match=r"deck\.sp: op\.dat: 6 columns, the deck writes 8"):
        benches.run_op("stage", _fake_view(tmp_path), "typ", tmp_path / "op")


def test_bench_tran_missing_peak_fails(tmp_path, monkeypatch):
    """run_tran where one HBT's peak Vce is missing at one amplitude (its meas echoed nothing): an error naming the
    deck and the HBT, never a NaN left in the peaks."""
    pins = (-30, -20)
    four = "".join(f" 1 1.4e+11 {0.01 * (k + 1):g} 1 0\n" for k in range(2))
    peaks = "vcepk XQ1 0.9\nvcepk XQ1 1.0\nvcepk XQ2 1.2\nvcepk XQ2 \n"
    _fake_ngspice(monkeypatch, stdout=four + peaks)
    with pytest.raises(ngspice.SimError, match=r"deck\.sp: 1 peak Vce results of XQ2 for 2 amplitudes"):
        benches.run_tran("stage", _fake_view(tmp_path), "typ", tmp_path / "tran", pin_dbm=pins)


def _mc_stdout(runs: int, points: int, nf: bool = False, skip: int | None = None) -> str:
    out = []
    for k in range(runs):
        if k == skip:
            continue
        out.append(f"mcrun {k} icc 7.5e-3 ic 1.0e-3")
        out.append(f"mcsp {k} " + " ".join(["6.5"] * points))
    return "\n".join(out) + "\n"


def test_bench_mc_run_short_of_points_fails(tmp_path, monkeypatch):
    """The stage's MC with one run's S21 sweep short of a point: an error naming the deck and the run."""
    text = _mc_stdout(3, 9).replace("mcsp 1 " + " ".join(["6.5"] * 9), "mcsp 1 " + " ".join(["6.5"] * 8))
    _fake_ngspice(monkeypatch, stdout=text)
    with pytest.raises(ngspice.SimError, match=r"deck\.sp: mcsp of run 1 holds 8 points, the sweep 9"):
        benches.run_mc("stage", _fake_view(tmp_path), tmp_path / "mc", runs=3, seed=1)
    _fake_ngspice(monkeypatch, stdout=_mc_stdout(3, 9, skip=2))
    with pytest.raises(ngspice.SimError, match=r"deck\.sp: 2/2 of 3 Monte Carlo runs reported"):
        benches.run_mc("stage", _fake_view(tmp_path), tmp_path / "mc", runs=3, seed=1)


def test_no_bench_turns_an_error_into_a_figure():
    """No `except` in the bench and measure modules swallows a failed run into a default: each error reaches the
    caller (the sign-off fails). The one `except` there turns a garbled settings.toml into an error naming it."""
    for mod in ("benches", "measure", "ngspice"):
        text = (ROOT / "lumnet" / f"{mod}.py").read_text()
        handlers = re.findall(r"^\s*except\b.*$", text, re.M)
        for h in handlers:
            body = text[text.index(h):].splitlines()[1]
            assert "raise" in body, f"lumnet/{mod}.py: '{h.strip()}' does not raise: {body.strip()}"


# --------------------------------------------------------------------------------------------- measure
@pytest.mark.parametrize("call", [
    lambda f, y: measure.at(f, y, 140e9),
    lambda f, y: measure.band(f, y, 125e9, 155e9),
    lambda f, y: measure.worst_in_band(f, y, 125e9, 155e9),
    lambda f, y: measure.least_in_band(f, y, 125e9, 155e9),
    lambda f, y: measure.flatness_db(f, y, 125e9, 155e9),
    lambda f, y: measure.bandwidth_3db(f, y),
    lambda f, y: measure.least(f, y),
    lambda f, y: measure.p1db_out(f, y),
    lambda f, y: benches.band_edges(f, y),
], ids=["at", "band", "worst_in_band", "least_in_band", "flatness", "bandwidth_3db", "least", "p1db_out",
        "band_edges"])
def test_empty_sweep_is_an_error(call):
    with pytest.raises(measure.EmptySweep, match="empty"):
        call([], [])
    with pytest.raises(measure.EmptySweep, match="3 x values against 2 y values"):
        call([125e9, 140e9, 155e9], [1.0, 2.0])


def test_sweep_that_misses_part_of_the_band_is_an_error():
    f = np.linspace(130e9, 180e9, 11)
    with pytest.raises(ValueError, match=r"the sweep 130-180 GHz does not cover the band 125-155 GHz"):
        measure.worst_in_band(f, np.ones_like(f), 125e9, 155e9)


def test_edges_off_the_sweep_read_nan_and_fail_the_row():
    """Kept on purpose: an edge the sweep does not reach is NaN (a row that cannot pass), not the sweep's end."""
    from lumnet import spec
    f = np.linspace(100e9, 180e9, 81)
    g = 20 - 3 * ((f - 170e9) / 30e9) ** 2            # peak at 170 GHz, the upper edge beyond 180 GHz
    e = benches.band_edges(f, g)
    assert math.isnan(e["f3db_hi"]) and math.isnan(e["bw3db"]) and e["f3db_lo"] == pytest.approx(140.0, abs=0.1)
    row = spec.Row("x", "f3db_hi", "f3db_hi", "GHz", ">=", 155.0, "b")
    assert not spec.Figure(row, "typ", "schematic", e["f3db_hi"]).ok
    g[40] = NAN                                       # a NaN in the curve: no edge is measured
    assert all(math.isnan(x) for x in measure.bandwidth_3db(f, g))
    assert math.isnan(measure.p1db_out([-30, -20, -10], [-20, NAN, -2]))


# --------------------------------------------------------------------------------------------- DRC report
def _damaged(tmp_path, src: str, old: str, new: str, count: int = 1) -> Path:
    text = (CASES / "drc" / src).read_text()
    assert text.count(old) >= 1, old
    out = tmp_path / src
    out.write_text(text.replace(old, new, count))
    return out


@pytest.mark.parametrize("src, old, new, words", [
    ("one_error.lyrdb", "<category>'TM2.b'</category>", "<category></category>", r"one_error\.lyrdb: item 1 has no category"),
    ("one_error.lyrdb", "<category>'TM2.b'</category>", "", r"one_error\.lyrdb: item 1 has no category"),
    ("one_error.lyrdb", "<category>'TM2.b'</category>", "<category>'TM2.x'</category>",
     r"one_error\.lyrdb: item 1 is of category 'TM2\.x', which the report does not list"),
    ("clean.lyrdb", " <items>\n </items>\n", "", r"clean\.lyrdb: no <items> element"),
    ("clean.lyrdb", "<report-database>", "<report>", r"clean\.lyrdb: not readable XML"),
    ("clean.lyrdb", "<name>TM2.a</name>", "<name></name>", r"clean\.lyrdb: category \d+ under '<categories>' has no name"),
])
def test_drc_report_garbled(tmp_path, src, old, new, words):
    path = _damaged(tmp_path, src, old, new)
    with pytest.raises(drc.DrcError, match=words):
        drc.parse_lyrdb(path)


def test_drc_report_empty_or_not_a_report(tmp_path):
    (tmp_path / "empty.lyrdb").write_text("")
    with pytest.raises(drc.DrcError, match=r"empty\.lyrdb: empty file"):
        drc.parse_lyrdb(tmp_path / "empty.lyrdb")
    (tmp_path / "other.lyrdb").write_text("<?xml version='1.0'?><netlist><categories/><items/></netlist>")
    with pytest.raises(drc.DrcError, match=r"other\.lyrdb: <netlist> is not a KLayout report database"):
        drc.parse_lyrdb(tmp_path / "other.lyrdb")


# the main deck's log lines of the three tables that report no rule where nothing asks for one, and run_drc.py's
# verdict lines, as the kit writes them (seen on a full run here)
LOG = "\n".join(f"2026-12-17 10:27:13 +0000: Memory Usage (408776K) : {line}" for line in drc.LOG_TABLES.values())
PASSED = "17-Dec-2026 | INFO    | \u2705 --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- \u2705\n"
FAILED = "17-Dec-2026 | ERROR   | Violated rules are : {'TM2.b'}\n"


def test_drc_run_that_is_whole_passes():
    e0, cats = drc.parse_lyrdb(CASES / "drc" / "clean.lyrdb")
    drc.check_ran(CASES / "drc" / "clean.lyrdb", e0, cats, PASSED, LOG)
    e1, cats = drc.parse_lyrdb(CASES / "drc" / "one_error.lyrdb")
    drc.check_ran(CASES / "drc" / "one_error.lyrdb", e1, cats, FAILED, LOG)


@pytest.mark.parametrize("table", sorted(drc.TABLE_PROBES))
def test_drc_report_missing_one_table(tmp_path, table):
    """Each table of the main deck, its probe rule dropped from an otherwise whole report: that table alone is
    named, with the report."""
    rule = drc.TABLE_PROBES[table]
    path = _damaged(tmp_path, "clean.lyrdb", f"<name>{rule}</name>", "<name>dropped.for.the.test</name>")
    e, cats = drc.parse_lyrdb(path)
    with pytest.raises(drc.DrcError, match=rf"clean\.lyrdb: 1 probe rules missing: {re.escape(rule)} \(table "
                                           rf"{table}\): those tables did not run"):
        drc.check_ran(path, e, cats, PASSED, LOG)


def test_drc_extra_deck_missing():
    e, cats = drc.parse_lyrdb(CASES / "drc" / "no_extra_deck.lyrdb")
    with pytest.raises(drc.DrcError, match=r"no_extra_deck\.lyrdb: 1 probe rules missing: Slt\.c\.M1 \(table "
                                           r"sg13g2_maximal\)"):
        drc.check_ran(CASES / "drc" / "no_extra_deck.lyrdb", e, cats, PASSED, LOG)


@pytest.mark.parametrize("table", sorted(drc.LOG_TABLES))
def test_drc_log_missing_a_quiet_table(table):
    e, cats = drc.parse_lyrdb(CASES / "drc" / "clean.lyrdb")
    log = LOG.replace(drc.LOG_TABLES[table], "something else")
    with pytest.raises(drc.DrcError, match=rf"clean\.lyrdb: the deck's logs beside it do not show the table\(s\) "
                                           rf"{table} starting"):
        drc.check_ran(CASES / "drc" / "clean.lyrdb", e, cats, PASSED, log)
    # a run of named tables runs none of them
    assert drc.log_tables_missing("", tables=("topmetal2",)) == []


def test_drc_log_without_verdict_or_disagreeing():
    e0, cats = drc.parse_lyrdb(CASES / "drc" / "clean.lyrdb")
    with pytest.raises(drc.DrcError, match=r"clean\.lyrdb: run_drc\.py's output gives no verdict"):
        drc.check_ran(CASES / "drc" / "clean.lyrdb", e0, cats, "Running IHP-SG13G2 main checks\n", LOG)
    with pytest.raises(drc.DrcError, match=r"clean\.lyrdb: run_drc\.py reports violated rules \['TM2\.b'\], the "
                                           r"report's items none"):
        drc.check_ran(CASES / "drc" / "clean.lyrdb", e0, cats, FAILED, LOG)
    e1, cats = drc.parse_lyrdb(CASES / "drc" / "one_error.lyrdb")
    with pytest.raises(drc.DrcError, match=r"run_drc\.py reports violated rules none, the report's items \['TM2\.b'\]"):
        drc.check_ran(CASES / "drc" / "one_error.lyrdb", e1, cats, PASSED, LOG)


def test_drc_probes_cover_every_table_of_the_kit():
    """Each table file of the kit's main deck (rule_decks/feol, beol, pin) has a probe, and the probe is a rule that
    table writes; the tables without one are the three the log holds (geometry, forbidden)."""
    nokit(kit.DRC_SCRIPT)
    decks = kit.path(kit.DRC_SCRIPT).parent / "rule_decks"

    def writes(path: Path, rule: str) -> bool:
        """Whether a deck file writes `rule`: its output('...') names, a #{...} in one standing for a word."""
        for name in re.findall(r"output\(\s*['\"]([^'\"]+)['\"]", path.read_text()):
            pat = r"\w+".join(re.escape(part) for part in re.split(r"#\{[^}]*\}", name))
            if re.fullmatch(pat, rule):
                return True
        return False
    seen = set()
    for f in sorted(decks.glob("*/*.drc")):
        table = "_".join(f.stem.split("_")[2:])
        seen.add(table)
        if table in drc.LOG_TABLES:
            continue
        assert table in drc.TABLE_PROBES, f"{f}: table {table} has no probe in lumnet/drc.py"
        assert writes(f, drc.TABLE_PROBES[table]), f"{f}: does not write {drc.TABLE_PROBES[table]}"
    assert set(drc.TABLE_PROBES) | set(drc.LOG_TABLES) == seen
    assert writes(decks / "sg13g2_maximal.drc", drc.EXTRA_PROBE)
    for rule in drc.TABLE_PROBES.values():            # a probe the extra deck also writes would not tell
        assert not writes(decks / "sg13g2_maximal.drc", rule), rule


def test_drc_run_stops_on_a_missing_report(tmp_path, monkeypatch):
    """drc.run where the deck wrote no report (run_drc.py replaced by a script that exits 0 and writes nothing):
    an error naming the run folder."""
    nokit(kit.DRC_SCRIPT, tools=("klayout",))
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"\0")
    fake = tmp_path / "fake_run_drc.py"
    fake.write_text("print('KLayout DRC Check Passed')\n")
    monkeypatch.setattr(kit, "path", lambda rel, _p=kit.path: fake if rel == kit.DRC_SCRIPT else _p(rel))
    with pytest.raises(drc.DrcError, match=r"expected one report in .*run, found \[\]"):
        drc.run(gds, "x", run_dir=tmp_path / "run")
    shutil.rmtree(tmp_path / "run")
