"""Our coplanar line primitive through the kit's DRC and our LVS wrapper, with planted faults (faults/tline/: scripts
that edit a copy of the clean line's GDS, each a deliberate test bug).

The line: 200 um centreline with one bend ((0,0) -> (120,0) -> (120,80)), w = 6 um, 2 um stubs outside the
TopMetal2.res marker, so LVS must extract res_topmetal2 L = 196 um, W = 6 um (tests/cases/tline_bend.spice).
Layouts are drawn by layout/tline.py in the kit's Python (it has klayout.db) into build/test_tline/.
"""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

import pytest

from lumnet import BUILD, ROOT, drc, faults, kit, lvs

CASES = ROOT / "tests" / "cases"
OUT = BUILD / "test_tline"
CELL = "tline_bend"
POINTS = "0,0;120,0;120,80"


def _need_kit():
    kit.require(kit.DRC_SCRIPT, kit.LVS_DECK, tools=("klayout",))
    kit.python_exe()


def _draw(name: str, *extra: str) -> tuple[Path, dict]:
    out = OUT / f"{name}.gds"
    p = subprocess.run([kit.python_exe(), str(ROOT / "layout" / "tline.py"), "--out", str(out), "--cell", CELL,
                        "--points", POINTS, "--w", "6", "--labels", "a,b,gnd", *extra],
                       capture_output=True, text=True, env=kit.env(), timeout=300)
    assert p.returncode == 0, p.stderr
    return out, json.loads(p.stdout.strip().splitlines()[-1])


@pytest.fixture(scope="module")
def layouts():
    _need_kit()
    OUT.mkdir(parents=True, exist_ok=True)
    good, info = _draw("tline_bend")
    side = {"lines": [{"name": CELL, "W_um": 6.0, "points_um": [[float(v) for v in p.split(",")]
                                                                 for p in POINTS.split(";")]}]}
    cut = _planted(good, side, "signal_cut")        # 3 um of signal removed 60 um along: DRC-clean, open line
    gap = _planted(good, side, "signal_gap_1um")    # 1 um TopMetal2 gap: TM2.b (min space 2.0 um)
    return {"good": good, "cut": cut, "gap": gap, "info": info}


def _planted(good: Path, side: dict, name: str) -> Path:
    """The clean line's GDS edited by the deliberate test bug faults/tline/<name>.py, into a copy."""
    out = OUT / f"fault_{name}" / f"{CELL}.gds"
    edit = faults.edit_gds(faults.find("tline", name).path, good, side, out, CELL)
    assert edit["line"] == CELL and edit["at_um"][0] < 60 < edit["at_um"][2], edit     # on the first run, at 60 um
    return out


def test_drawn_dimensions(layouts):
    info = layouts["info"]
    assert info["length_um"] == pytest.approx(200.0)
    assert info["res_length_um"] == pytest.approx(196.0)
    assert info["width_um"] == pytest.approx(6.0)


@pytest.mark.slow
def test_drc_clean_full_deck(layouts):
    res = drc.run(layouts["good"], CELL, mp=1, run_dir=OUT / "drc_good")
    assert res.clean, res.summary()
    assert "Slt.c.M1" in res.categories and "TM2.b" in res.categories


def test_drc_catches_tm2_gap(layouts):
    res = drc.run(layouts["gap"], CELL, mp=1, tables=("topmetal2",), run_dir=OUT / "drc_gap")
    assert res.errors.get("TM2.b", 0) >= 1, res.summary()


def test_drc_that_did_not_run_raises(layouts):
    with pytest.raises(drc.DrcError):
        drc.run(layouts["good"], "no_such_cell", mp=1, tables=("topmetal2",), run_dir=OUT / "drc_nocell")


def test_lvs_match_and_extracted_size(layouts):
    res = lvs.run(layouts["good"], CELL, CASES / "tline_bend.spice", run_dir=OUT / "lvs_good")
    assert res.match, res.summary()
    lines = [d for d in res.devices if d[1] == "res_topmetal2"]
    assert len(lines) == 1
    assert lines[0][2]["L"] == pytest.approx(196.0, abs=1e-3)
    assert lines[0][2]["W"] == pytest.approx(6.0, abs=1e-3)
    assert "res_topmetal2" in res.extracted.read_text()


def test_lvs_cut_line_does_not_match(layouts):
    res = lvs.run(layouts["cut"], CELL, CASES / "tline_bend.spice", run_dir=OUT / "lvs_cut")
    assert not res.match
    assert faults.lvs_catch(faults.find("tline", "signal_cut"), res)[0], res.mismatches


def test_lvs_length_outside_tolerance_fails(layouts):
    res = lvs.run(layouts["good"], CELL, CASES / "tline_bend_l199.spice", run_dir=OUT / "lvs_l199")
    assert not res.match
    assert any("res_topmetal2" in m.lower() or "RES_TOPMETAL2" in m for m in res.mismatches), res.mismatches


def test_lvs_width_outside_tolerance_fails(layouts):
    res = lvs.run(layouts["good"], CELL, CASES / "tline_bend_w6p2.spice", run_dir=OUT / "lvs_w6p2")
    assert not res.match


def test_lvs_length_inside_tolerance_matches(layouts):
    res = lvs.run(layouts["good"], CELL, CASES / "tline_bend_l197p5.spice", run_dir=OUT / "lvs_l197p5")
    assert res.match, res.summary()


def test_lvs_tolerance_comes_from_our_deck(layouts):
    # the same 0.77 % long schematic fails with the tolerance off: the kit compares L exactly
    res = lvs.run(layouts["good"], CELL, CASES / "tline_bend_l197p5.spice", run_dir=OUT / "lvs_l197p5_exact",
                  tol_rel=0.0)
    assert not res.match


def test_bad_centreline_is_a_clear_error():
    _need_kit()
    p = subprocess.run([kit.python_exe(), str(ROOT / "layout" / "tline.py"), "--out", str(OUT / "bad.gds"),
                        "--points", "0,0;50,10"], capture_output=True, text=True, env=kit.env(), timeout=120)
    assert p.returncode == 2
    assert "segment 0" in p.stderr and "Traceback" not in p.stderr


def _cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([kit.python_exe(), str(ROOT / "layout" / "tline.py"), "--out", str(OUT / "w.gds"), *args],
                          capture_output=True, text=True, env=kit.env(), timeout=120)


def test_bend_only_where_the_line_model_follows():
    """circuits/tline/README.md (bends): the centreline model holds for a bend up to w = BEND_W_MAX_UM (6 um);
    a wider line must be straight. Just inside (w = 6 bent, w = 10 straight) draws, just past (w = 10 bent) is
    refused with the reason."""
    _need_kit()
    OUT.mkdir(parents=True, exist_ok=True)
    assert _cli("--points", POINTS, "--w", "6").returncode == 0
    assert _cli("--points", "0,0;120,0", "--w", "10").returncode == 0
    p = _cli("--points", POINTS, "--w", "10")
    assert p.returncode == 2
    assert "must be straight" in p.stderr and "Traceback" not in p.stderr


def test_stub_default_is_the_line_models():
    """The default stub of the primitive is lumnet.cpw.STUB_UM: res_length = centreline - 2 * STUB_UM."""
    from lumnet import cpw
    _need_kit()
    OUT.mkdir(parents=True, exist_ok=True)
    p = _cli("--points", "0,0;100,0", "--w", "6")
    assert p.returncode == 0, p.stderr
    info = json.loads(p.stdout.strip().splitlines()[-1])
    assert info["res_length_um"] == pytest.approx(100.0 - 2 * cpw.STUB_UM)
