"""Shared test plumbing: the one skip (`nokit`: a kit.NoKit from any test or fixture, on a person's machine only;
under CI=true it fails and so does any other skip or xfail), and the table and unmet list printed at the end of
every run."""
from __future__ import annotations

import json
import os

import pytest

from lumnet import BUILD, kit, spec, unmet

# CI sets CI=true: there a missing kit or tool must not turn into a green run with no simulation in it.
CI = os.environ.get("CI", "").strip().lower() in ("true", "1", "yes")


def nokit(*rels: str, tools: tuple[str, ...] = (), python: bool = False) -> None:
    """Raise kit.NoKit (a `nokit` skip, or a failure under CI=true, see below) when the kit or one of its tools is
    missing."""
    kit.require(*rels, tools=tools)
    if python:
        kit.python_exe()


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A kit.NoKit raised anywhere in a test or its fixtures names the missing path: a `nokit` skip on a person's
    machine, a failure under CI=true (the message alone, no traceback). Under CI=true nothing else may be skipped
    or xfailed either: such a test fails, naming the reason it gave."""
    outcome = yield
    rep = outcome.get_result()
    if call.excinfo is not None and call.excinfo.errisinstance(kit.NoKit):
        if CI:
            rep.outcome = "failed"
            rep.longrepr = call.excinfo.getrepr(style="value", chain=False)   # 'nokit: <path> ...'
        else:
            rep.outcome = "skipped"
            rep.longrepr = (str(item.path), item.location[1] or 0, str(call.excinfo.value))  # 'nokit: <path> ...'
    elif CI and (rep.skipped or hasattr(rep, "wasxfail")):
        why = getattr(rep, "wasxfail", None) or (rep.longrepr[2] if isinstance(rep.longrepr, tuple) else rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"CI=true allows no skip or xfail (only the unmet list holds what is not met): {why}"
        if hasattr(rep, "wasxfail"):
            del rep.wasxfail


def pytest_sessionfinish(session, exitstatus):
    """Under CI=true a skip that no test report carried (a module skipped at collection) fails the run too."""
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    if CI and tr is not None and tr.stats.get("skipped") and session.exitstatus == 0:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def _print_signoff(tr, block: str) -> None:
    """A block's sign-off summary (build/signoff/<block>.json): its table, MC, faults, and what else it holds."""
    summary = BUILD / "signoff" / f"{block}.json"
    if not summary.exists():
        return
    d = json.loads(summary.read_text())
    table = spec.load(block)
    tr.section(f"{block}: specification table (row, corner, view, value, limit, margin, pass)")
    figs = [spec.Figure(table.row(x["row"]), x["corner"], x["view"], x["value"]) for x in d["table"]]
    tr.write_line(spec.format_table(figs))
    from lumnet import signoff
    from lumnet.__main__ import format_mc
    for ln in format_mc(d.get("mc", {})):
        tr.write_line(ln)
    if table.moonshot:
        tr.write_line(signoff.format_moonshot(figs, table))
    if d.get("drive"):
        tr.write_line("the bias under drive (gating nothing; the model's vce_max is 1.6 V at DC):")
        tr.write_line(signoff.format_drive(d["drive"]))
    if d.get("level") != "schematic":
        tr.write_line(f"DRC errors: {d['drc'].get('errors')}   LVS match: {d['lvs'].get('match')}")
    for e in d.get("estimate", {}).get("errors", []):
        tr.write_line(f"layout estimate: {e}")
    for f in d.get("faults", []):
        tr.write_line(f"fault {f['fault']:<17} {f['check']:<5} {'caught' if f['caught'] else 'MISSED'}: "
                      f"{f['detail'][:110]}")
    tr.write_line(f"times (s): {d.get('seconds')}")


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    """CI prints each signed-off block's table (when its sign-off ran) and THE unmet list, whatever happened."""
    tr = terminalreporter
    for block in ("stage", "lna"):
        if getattr(config, f"_lumnet_{block}_ran", False):
            _print_signoff(tr, block)
    if getattr(config, "_lumnet_cpw_ran", False):
        from lumnet import cpw
        tr.section(f"our line at {cpw.F_REF_HZ / 1e9:g} GHz: THE model (Heinrich) and two other closed forms")
        tr.write_line(cpw.format_compare())
    lab1 = getattr(config, "_lumnet_lab1", None)
    if lab1 is not None:
        from lumnet import passive_grade
        p, n = lab1.score()
        tr.section(f"lab 1 reference: {p}/{n} checks; hand against .ac within 3 % (bench; the full network beside)")
        for ln in passive_grade.comparisons(lab1) + ["printed, gating nothing:"] + ["  " + x for x in lab1.printed]:
            tr.write_line(ln)
    tr.section("unmet list")
    tr.write_line(unmet.text())
    if CI and tr.stats.get("skipped"):
        tr.section("CI=true allows no skip: this run fails", red=True)
        for r in tr.stats["skipped"]:
            tr.write_line(f"skipped: {r.nodeid or r.fspath}: {r.longrepr[2] if isinstance(r.longrepr, tuple) else r.longrepr}")
