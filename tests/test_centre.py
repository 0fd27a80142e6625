"""The committed centring (lumnet/centre.py) and the via-stack writer: sizes in and out of the schematic, the
evaluation budget counted, a bad set-up named."""
from __future__ import annotations

import re
import shutil

import numpy as np
import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, centre, kit, viastack, xschem

SCH = ROOT / "circuits" / "stage" / "stage.sch"


def test_setup_reads_and_bounds_hold_the_drawn_sizes():
    params, cfg = centre.load("stage")
    text = xschem.netlist(SCH, BUILD / "test_centre" / "net").read_text() if shutil.which("xschem") else None
    assert {p.inst for p in params} >= {"Tla", "Tl1", "Ts1", "Ts2", "Tl2", "Tlb", "Cs", "Cin"}
    assert not set(cfg) & centre.REFUSED_KEYS          # no planted fault, no other limit
    if text is not None:
        for p in params:
            assert p.lo <= centre.read_value(text, p) <= p.hi, p.inst


@pytest.mark.parametrize("line", ['faults = ["cs_half"]', "fault_miss_db = 0.3", "target = { nf_band = 10.0 }"])
def test_setup_with_a_fault_or_a_target_is_refused(tmp_path, monkeypatch, line):
    """The optimiser knows no planted fault (a design is never held weaker so that a fault gets caught) and no limit
    but the table's: a centre.toml that names one is refused, naming the file and the key."""
    d = tmp_path / "stage"
    d.mkdir()
    (d / "centre.toml").write_text(line + "\n" + (ROOT / "circuits" / "stage" / "centre.toml").read_text())
    monkeypatch.setattr(centre, "CIRCUITS", tmp_path)
    key = line.split()[0]
    with pytest.raises(centre.CentreError, match=rf"stage/centre.toml: {key}: the optimiser knows no planted fault"):
        centre.load("stage")


def test_the_optimiser_imports_no_fault():
    text = (ROOT / "lumnet" / "centre.py").read_text()
    assert "faults" not in [ln.split()[1] for ln in text.splitlines() if ln.startswith(("from .", "import "))]
    assert "from .faults" not in text and "FAULTS" not in text


def test_missing_setup_is_named():
    with pytest.raises(centre.CentreError, match=r"nokit_block/centre.toml: no centring set-up"):
        centre.load("nokit_block")


def test_sizes_round_trip_through_the_netlist_and_the_schematic(tmp_path):
    params, _ = centre.load("stage")
    line = next(p for p in params if p.inst == "Tla")
    cap = next(p for p in params if p.inst == "Cs")
    text = "XTla c2 n1 gnd cpw_w6 l=86.5u stub=2u\nXCs net11 net12 cap_cmim w=5.3e-6 l=5.3e-6 m=1\n"
    t2 = centre.set_value(centre.set_value(text, line, 80.0), cap, 6.1)
    assert centre.read_value(t2, line) == 80.0 and centre.read_value(t2, cap) == pytest.approx(6.1)
    assert "stub=2u" in t2 and "m=1" in t2
    assert centre.snap(line, 80.26) == 80.5 and centre.snap(line, 1e6) == line.hi and centre.snap(line, -5) == line.lo
    sch = tmp_path / "stage.sch"
    shutil.copy(SCH, sch)
    centre.write_sch("stage", [line, cap], [81.5, 6.0], sch)
    s = sch.read_text()
    assert re.search(rf"name={line.inst} w=\d+ l=81.5u", s) and re.search(rf"name={cap.inst} .*w=6e-6 l=6e-6", s)
    assert s.count("\n") == SCH.read_text().count("\n")


def test_viastack_writer_restores_the_layouts_counts(tmp_path):
    nokit(kit.KLAYOUT_TECH, tools=("xschem", "klayout"))
    from lumnet import layout
    dut = xschem.netlist(SCH, BUILD / "test_centre" / "sch")
    _, side = layout.build(dut, BUILD / "test_centre" / "layout", "stage")
    stacks = viastack.required(side)
    sch = tmp_path / "stage.sch"
    sch.write_text(re.sub(r'(name=VQ2B model=\S+ vias=")[^"]*(")', r"\1via1=1 topvia1=1\2", SCH.read_text()))
    assert viastack.write_sch(sch, stacks) == []
    assert sch.read_text() == SCH.read_text()


def test_centre_counts_its_evaluations():
    nokit(kit.SPICEINIT, kit.XSCHEMRC, tools=("ngspice", "xschem"))
    r = centre.centre("stage", evals=3)
    assert r["evals"] <= 4 and r["worst_best"] >= r["worst_start"] - 1e-9
    assert "faults" not in r
    assert "worst margin" in centre.format_result(r)


# ------------------------------------------------------------------ method slp on problems solved by hand
def _counted(vec):
    seen = {}

    def vector(x):
        key = tuple(np.round(x, 9))
        if key not in seen:
            seen[key] = vec(np.asarray(x, float))
        return seen[key]
    return vector, lambda: len(seen)


def test_slp_walks_the_ridge_to_the_max_min():
    """Two margins that trade against each other, m1 = x0 - x1, m2 = 2 - x0 - x1 (x0 in [0, 3], x1 in [0, 1]):
    the worst is largest at x1 = 0, x0 = 1, where both are 1 (by hand). From x = (0, 0.5), worst -0.5, the linear
    programmes reach it within 1 % in a counted budget; a simplex on the soft minimum need not."""
    vector, used = _counted(lambda x: np.array([x[0] - x[1], 2 - x[0] - x[1]]))
    x = centre.slp(vector, [0.0, 0.5], np.array([0.0, 0.0]), np.array([3.0, 1.0]), np.array([0.05, 0.05]), 400, used)
    m = vector(x)
    assert m.min() == pytest.approx(1.0, abs=0.01) and x[0] == pytest.approx(1.0, abs=0.02) and x[1] < 0.02
    assert used() <= 400


def test_slp_counts_its_budget():
    """A budget of 5 evaluations stops it after the first one's differences (the start plus one per size: 3),
    short of the optimum (worst margin 1.0 at x = (1, 0) by hand)."""
    vector, used = _counted(lambda x: np.array([x[0] - x[1], 2 - x[0] - x[1]]))
    lo, hi, grid = np.array([0.0, 0.0]), np.array([3.0, 1.0]), np.array([0.05, 0.05])
    x = centre.slp(vector, [0.0, 0.5], lo, hi, grid, 5, used)
    assert used() <= 6 and vector(x).min() < 1.0 - 0.01
