"""Our line rules (lumnet/linerules.py) at their limits, on the planted cases of tests/cases/linerules_cases.py: a
two-line layout drawn clean by layout/tline.draw_line (a long bent line T1 and a short line T2 with a 9 um body),
each case one edit of that copy (a deliberate test bug) on one line, just inside (passes) or just past (fails) one
term of one rule, on each side of the signal and at each wall level; the other line must stay clean. And every input
the rules read, removed or garbled: the rules cannot run, say so naming the file and line, and exit 2."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, kit, linerules

OUT = BUILD / "test_linerules_edges"
CASES = ROOT / "tests" / "cases"
LINES = ("T1", "T2")
LEVELS = linerules.WALL_LEVELS
LOWER = linerules.LOWER_LEVELS
PITCH = {"TopVia2": 2.0, "TopVia1": 1.0, "Via4": 0.8, "Via3": 0.8, "Via2": 0.8, "Via1": 0.8}


@pytest.fixture(scope="module")
def cases():
    nokit(python=True)
    p = subprocess.run([kit.python_exe(), str(CASES / "linerules_cases.py"), "lines", str(OUT / "cases")], cwd=ROOT,
                       env=kit.env(), capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stderr
    line = next(ln for ln in p.stdout.splitlines() if ln.startswith("LINERULES_CASES "))
    return json.loads(line[len("LINERULES_CASES "):])


def _check(cases, name, lvs_L=None):
    c = cases[name]
    return linerules.check(c["gds"], "line", c["sidecar"], lvs_L)


def _other(line):
    return next(n for n in LINES if n != line)


# ============================================================================================ the clean layout
def test_clean_layout_passes_and_checks_every_term_over_the_whole_body(cases):
    res = _check(cases, "ok")
    assert res.clean, res.messages
    assert res.lines == ["T1", "T2"] and not res.notes
    for name, body in (("T1", 246.0), ("T2", 9.0)):
        cov = res.coverage[name]
        assert cov["body_um"] == body and cov["signal_um"] == pytest.approx(body, abs=1e-3), cov
        for side in ("left", "right"):
            assert cov["gap_um"][side] > 0 and cov["ground_um"][side] > 0, cov
            assert all(cov["walls_um"][side][lv] > 0 for lv in LEVELS), cov
        assert cov["lower_um"] == pytest.approx(body, abs=1e-3), cov       # the lower region over the whole body
    # the short line is checked over all of its body (nothing left out at its ends: no neighbour, no declared zone)
    cov = res.coverage["T2"]
    for side in ("left", "right"):
        assert cov["gap_um"][side] == pytest.approx(9.0, abs=1e-3)
        assert cov["ground_um"][side] == pytest.approx(9.0, abs=1e-3)
        assert all(cov["walls_um"][side][lv] == pytest.approx(9.0, abs=1e-3) for lv in LEVELS)


# ============================================================================================ single items at limits
def _limits():
    """(case, line, rules that must fire (empty: clean), substrings every message set must hold)."""
    out = []
    for ln in LINES:
        for side in ("left", "right"):
            out += [(f"{ln}_gap_narrow_{side}_in", ln, set(), []),
                    (f"{ln}_gap_narrow_{side}_past", ln, {"LN.xsection"}, [f"in the {side} gap", "gap 7.955 um"]),
                    (f"{ln}_gap_wide_{side}_in", ln, set(), []),
                    (f"{ln}_gap_wide_{side}_past", ln, {"LN.xsection"}, [f"{side} ground strip", "gap 8.045 um"]),
                    (f"{ln}_signal_wide_{side}_in", ln, set(), []),
                    (f"{ln}_signal_wide_{side}_past", ln, {"LN.xsection"},
                     [f"in the {side} gap", "the signal 0.045 um wider there: gap 7.955 um"])]
        out += [(f"{ln}_gap_5um", ln, {"LN.xsection"}, ["left gap", "gap 5.000 um"]),
                (f"{ln}_ground_loss_in", ln, set(), []),
                (f"{ln}_ground_loss_past", ln, {"LN.xsection"}, ["ground strip open from 9.90 to 10.00 um"]),
                (f"{ln}_signal_notch", ln, {"LN.xsection"}, ["drawn 5.94 um wide"]),
                (f"{ln}_plane_hole_in", ln, set(), []),
                (f"{ln}_plane_hole_past", ln, {"LN.walls"}, ["Metal1 plane open", "1.20 x 1.20 um"]),
                (f"{ln}_marker_split", ln, {"LN.marker", "LN.length"}, ["2 marker pieces"]),
                (f"{ln}_length_short_in", ln, set(), []),
                (f"{ln}_length_short_past", ln, {"LN.length"}, ["wanted L_um"]),
                (f"{ln}_length_long_in", ln, set(), []),
                (f"{ln}_length_long_past", ln, {"LN.length"}, ["wanted L_um"]),
                (f"{ln}_marker_short_in", ln, set(), []),
                (f"{ln}_marker_short_past", ln, {"LN.marker", "LN.length"}, ["marker misses 0.020 um"]),
                (f"{ln}_zone_start_4", ln, set(), [])]
        for lv in LEVELS:
            limit = 2.5 * PITCH[lv]
            out += [(f"{ln}_walls_{lv}_in", ln, set(), []),
                    (f"{ln}_walls_{lv}_past", ln, {"LN.walls"},
                     [f"left wall: a {limit + 0.01:.2f} um stretch with no {lv} ", f"at most {limit:g} um"])]
        for tag in ("in_0p45", "out_0p45"):
            out.append((f"{ln}_wall_{tag}", ln, set(), []))
        # a wall moved inwards past 0.5 um: its vias (LN.walls place) and its metal strips (LN.xsection, the lower
        # region) both nearer the signal than the wall's place
        for tag in ("in_0p55", "in_2"):
            out.append((f"{ln}_wall_{tag}", ln, {"LN.walls", "LN.xsection"},
                        ["Metal2, Metal3, Metal4, Metal5, TopMetal1 under the left ground strip inside its wall"]))
        for tag in ("out_0p55", "out_1p25", "out_1p35", "out_2", "none"):
            out.append((f"{ln}_wall{'s' if tag == 'none' else ''}_{tag}", ln, {"LN.walls"}, []))
        # the lower region: metal between the signal's TopMetal2 and the Metal1 plane
        for lv in LOWER:
            out.append((f"{ln}_lower_{lv}", ln, {"LN.xsection"},
                        [f": {lv} under the signal, both gaps and both ground strips inside the walls over 3.00 um",
                         "metal between the signal's TopMetal2 and the Metal1 plane, 0.00 um from the centreline, "
                         "wanted none nearer than 16 um (the walls' inner faces at 16.5 um less 0.5"]))
        for side in ("left", "right"):
            out += [(f"{ln}_lower_{side}_in", ln, set(), []),
                    (f"{ln}_lower_{side}_past", ln, {"LN.xsection"},
                     [f": TopMetal1 under the {side} ground strip inside its wall over", "15.99 um from the centreline"]),
                    (f"{ln}_lower_gap_{side}", ln, {"LN.xsection"},
                     [f": Metal5 under the {side} gap over 1.00 um", "6.50 um from the centreline"])]
        out += [(f"{ln}_lower_signal", ln, {"LN.xsection"}, [": MIM under the signal over 1.00 um"]),
                (f"{ln}_lower_zone_in", ln, set(), []),
                (f"{ln}_lower_zone_past", ln, {"LN.xsection"}, [": Metal4 under the signal over 0.10 um"])]
    out += [("T1_zone_over_half", "T1", {"LN.xsection"}, ["longer than the cross-section's half-width 23 um"]),
            ("T2_zones_cover", "T2", {"LN.xsection", "LN.walls"}, ["cover its whole body (9 um)"])]
    return out


@pytest.mark.parametrize("name,line,rules,says", _limits(), ids=[c[0] for c in _limits()])
def test_single_item_at_its_limit(cases, name, line, rules, says):
    res = _check(cases, name)
    assert set(res.errors) == rules, res.messages
    if not rules:
        assert res.clean
        return
    text = "\n".join(res.messages)
    for s in says:
        assert s in text, (s, res.messages)
    # the planted line fails, the other line passes: every message names the planted line and none the other
    assert all(f"line {line}" in m for m in res.messages), res.messages
    assert not any(f"line {_other(line)}" in m for m in res.messages), res.messages


def _stitch(messages):
    """The levels with a via-free stretch (or no via at all) at the wall's place."""
    return {lv for lv in LEVELS for m in messages if f"no {lv} at the wall's place" in m}


def _closer(messages):
    """The levels with vias nearer the signal than the wall's place."""
    return {lv for lv in LEVELS for m in messages if f" {lv} closer to the signal" in m}


@pytest.mark.parametrize("line", LINES)
def test_walls_one_level_at_a_time(cases, line):
    """One level's stretch just past its limit fails at that level only; the others are whole."""
    for lv in LEVELS:
        m = _check(cases, f"{line}_walls_{lv}_past").messages
        assert len(m) == 1 and _stitch(m) == {lv} and not _closer(m), m


@pytest.mark.parametrize("line", LINES)
def test_wall_moved_inwards_and_outwards(cases, line):
    """Inwards, a via centre 0.5 um nearer the signal than its level's drawn rows fails at every level (0.45 passes,
    0.55 fails); outwards, a level fails once none of its vias is within 0.5 um of a drawn row: TopVia2 (one row)
    past 0.5 um, the two-row levels past 1.3 / 1.34 um (1.25 fails TopVia2 only, 1.35 every level)."""
    m = _check(cases, f"{line}_wall_in_0p55").messages
    assert _closer(m) == set(LEVELS) and _stitch(m) == {"TopVia2"}, m
    m = _check(cases, f"{line}_wall_in_2").messages
    assert _closer(m) == set(LEVELS) and _stitch(m) == set(LEVELS), m
    assert any("centres 5.00 .. 5.00 um behind the gap edge" in x and " TopVia2 " in x for x in m), m
    for tag in ("out_0p55", "out_1p25"):
        m = _check(cases, f"{line}_wall_{tag}").messages
        assert len(m) == 1 and _stitch(m) == {"TopVia2"}, (tag, m)
    for tag in ("out_1p35", "out_2"):
        m = _check(cases, f"{line}_wall_{tag}").messages
        assert _stitch(m) == set(LEVELS) and not _closer(m), (tag, m)


@pytest.mark.parametrize("line", LINES)
def test_issue_13_escapes_on_a_line(cases, line):
    """Every wall via removed at every level on both walls, and the gap narrowed from 8 to 5 um: on the short line
    (body 9 um, under the 21 um the rules used to leave out) as on the long one."""
    m = _check(cases, f"{line}_walls_none").messages
    for side in ("left", "right"):
        assert _stitch([x for x in m if f"{side} wall" in x]) == set(LEVELS), m
    m = _check(cases, f"{line}_gap_5um").messages
    assert m and "gap 5.000 um, wanted s = 8 um +- 0.04" in m[0], m


def test_length_short_and_long_measured(cases):
    m = _check(cases, "T2_length_short_past").messages
    assert any("marker 8.980 um long" in x for x in m) and any("signal drawn 8.980 um" in x for x in m), m
    m = _check(cases, "T1_length_long_past").messages
    assert any("marker 246.020 um long" in x for x in m) and any("signal drawn 246.020 um" in x for x in m), m
    m = _check(cases, "T2_marker_short_past").messages
    assert any("marker 8.980 um long" in x for x in m), m


@pytest.mark.parametrize("layer,name", [("Metal3", "nofill_metal3_short"), ("TopMetal1", "nofill_topmetal1_short")])
def test_nofill_one_layer_short_of_the_block(cases, layer, name):
    res = _check(cases, name)
    assert set(res.errors) == {"LN.nofill"} and len(res.messages) == 1, res.messages
    assert f"{layer} nofill" in res.messages[0] and "(172.99, -23.00)-(173.00, 223.00) um" in res.messages[0]


def test_nofill_missing_and_orphan_marker(cases):
    res = _check(cases, "nofill_no_metal3")
    assert set(res.errors) == {"LN.nofill"} and "Metal3 nofill (30/23) absent" in res.messages[0]
    res = _check(cases, "marker_orphan")
    assert set(res.errors) == {"LN.marker"} and "belongs to no line" in res.messages[0]


# ============================================================================================ greatest / least reported
@pytest.mark.parametrize("order", ["ab", "ba"])
def test_longest_stretch_reported_in_either_order(cases, order):
    m = _check(cases, f"T1_walls_two_stretches_{order}").messages
    assert len(m) == 1 and "a 3.21 um stretch with no Via2" in m[0] and "1 more such stretches" in m[0], m


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_nearest_and_farthest_moved_via_reported_in_either_order(cases, order):
    m = _check(cases, f"T1_wall_two_moves_{order}").messages
    tv1 = [x for x in m if "closer" in x and " TopVia1 " in x]
    assert len(tv1) == 1 and "centres 5.58 .. 5.98 um behind the gap edge" in tv1[0], m


# ============================================================================================ LVS length, zones
def test_lvs_length_within_tolerance(cases):
    L = 246.0
    assert _check(cases, "ok", {"T1": L + 0.005, "T2": 9.0}).clean
    res = _check(cases, "ok", {"T1": L + 0.015, "T2": 9.0})
    assert set(res.errors) == {"LN.length"} and "LVS extracted L = 246.015 um" in res.messages[0], res.messages
    res = _check(cases, "ok", {"T2": 9.0})                 # LVS gave no L for T1
    assert set(res.errors) == {"LN.length"} and "line T1: LVS extracted no L" in res.messages[0], res.messages


def test_declared_zone_is_left_out_and_said(cases):
    res = _check(cases, "T2_zone_start_4")
    assert res.clean and any("line T2: start zone 4 um of the body left out" in n for n in res.notes), res.notes
    assert res.coverage["T2"]["ground_um"]["left"] == pytest.approx(5.0, abs=1e-3)
    assert res.coverage["T2"]["gap_um"]["left"] == pytest.approx(9.0, abs=1e-3)      # the gap: the whole body


def test_zones_covering_the_body_fail(cases):
    res = _check(cases, "T2_zones_cover")
    assert any("its declared end zones (4.5 + 5 um) cover its whole body (9 um)" in m for m in res.messages)
    assert any("left ground strip cannot be checked" in m for m in res.messages)
    assert any("left wall: TopVia2 cannot be checked" in m for m in res.messages)
    assert any(m.startswith("LN.xsection: line T2: its lower region cannot be checked") for m in res.messages)


# ============================================================================================ input removed or garbled
def _sidecar(cases, tmp_path, edit, name="side.json"):
    side = json.loads(Path(cases["ok"]["sidecar"]).read_text())
    edit(side)
    p = tmp_path / name
    p.write_text(json.dumps(side, indent=1))
    return p


def _fails(cases, gds, side, says):
    with pytest.raises(linerules.LineRulesError) as exc:
        linerules.check(gds, "line", side)
    for s in says:
        assert s in str(exc.value), str(exc.value)


def test_empty_set_of_lines_fails(cases, tmp_path):
    p = _sidecar(cases, tmp_path, lambda s: s.update(lines=[]))
    _fails(cases, cases["ok"]["gds"], p, [str(p), "'lines' is empty: an empty set of lines is not a pass"])
    p = _sidecar(cases, tmp_path, lambda s: s.pop("lines"), "nolines.json")
    _fails(cases, cases["ok"]["gds"], p, [str(p), "no 'lines' list"])
    with pytest.raises(linerules.LineRulesError, match="empty set of lines"):
        linerules.check(cases["ok"]["gds"], "line", {"lines": []})          # the sidecar as a dict


def test_missing_gds_fails(cases, tmp_path):
    _fails(cases, tmp_path / "none.gds", cases["ok"]["sidecar"], [str(tmp_path / "none.gds"), "GDS not found"])


@pytest.mark.parametrize("points,says", [
    ([[0, 200], [13, "x"]], "points_um[1]: 'x' is not a number"),
    ([[0, 200], [13]], "points_um[1] [13] is not an (x, y) pair"),
    ([[0, 200]], "'points_um' [[0, 200]] needs at least 2 (x, y) points"),
    ([[0, 200], [13, 201]], "is not a horizontal or vertical run"),
    ("0,200;13,200", "needs at least 2 (x, y) points"),
    ([[0, 200], [3, 200]], "no body to check"),
])
def test_garbled_points_fail_naming_file_and_line(cases, tmp_path, points, says):
    p = _sidecar(cases, tmp_path, lambda s: s["lines"][1].update(points_um=points))
    line_no = next(i for i, t in enumerate(p.read_text().splitlines(), 1) if '"name": "T2"' in t)
    _fails(cases, cases["ok"]["gds"], p, [f"{p}:{line_no}: lines[1] (line T2)", says])


@pytest.mark.parametrize("edit,says", [
    (lambda ln: ln.pop("W_um"), "no 'W_um'"),
    (lambda ln: ln.update(W_um=-6), "W_um: -6 is not positive"),
    (lambda ln: ln.update(L_um="9u"), "L_um: '9u' is not a number"),
    (lambda ln: ln.update(end_zones_um=[4]), "'end_zones_um' [4] is not [start, end]"),
])
def test_garbled_line_fields_fail(cases, tmp_path, edit, says):
    p = _sidecar(cases, tmp_path, lambda s: edit(s["lines"][1]))
    _fails(cases, cases["ok"]["gds"], p, [str(p), "(line T2)", says])


def test_missing_layer_fails(cases):
    c = cases["no_via3_layer"]
    _fails(cases, c["gds"], c["sidecar"], [c["gds"], "has nothing on Via3 (49/0)", "cannot run"])


def test_missing_cell_fails(cases):
    with pytest.raises(linerules.LineRulesError, match=r"no cell 'stage' \(top cells: line\)"):
        linerules.check(cases["ok"]["gds"], "stage", cases["ok"]["sidecar"])


# ============================================================================================ command line
def _cli(*args):
    return subprocess.run([sys.executable, "-m", "lumnet.linerules", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_cli_exit_codes(cases, tmp_path):
    ok, bad = cases["ok"], cases["T2_walls_Via3_past"]
    p = _cli(ok["gds"], ok["sidecar"], "--cell", "line")
    assert p.returncode == 0 and "line rules clean (2 lines" in p.stdout, p.stdout + p.stderr
    p = _cli(bad["gds"], bad["sidecar"], "--cell", "line")
    assert p.returncode == 1 and "LN.walls: line T2 left wall: a 2.01 um stretch with no Via3" in p.stdout, \
        p.stdout + p.stderr
    broken = tmp_path / "broken.json"
    broken.write_text('{\n "lines": [\n  {"name": "T1",,}\n ]\n}\n')
    empty = tmp_path / "empty.json"
    empty.write_text('{"cell": "line", "lines": []}')
    garbled = _sidecar(cases, tmp_path, lambda s: s["lines"][1].update(points_um=[[0, 200], ["a", 200]]), "g.json")
    nolayer = cases["no_via3_layer"]
    for args, says in (((tmp_path / "none.gds", ok["sidecar"]), "none.gds: GDS not found"),
                       ((ok["gds"], tmp_path / "none.json"), "none.json: sidecar not found"),
                       ((ok["gds"], broken), "broken.json:3:17: not valid JSON"),
                       ((ok["gds"], empty), "empty.json: 'lines' is empty"),
                       ((ok["gds"], garbled), "g.json:"),
                       ((nolayer["gds"], nolayer["sidecar"]), "has nothing on Via3 (49/0)"),
                       ((ok["gds"], ok["sidecar"], "--cell", "stage"), "no cell 'stage' (top cells: line)")):
        p = _cli(*args, *(() if "--cell" in args else ("--cell", "line")))
        assert p.returncode == 2, (args, p.stdout, p.stderr)
        assert says in p.stderr and "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr


def _levels(message: str) -> list[str]:
    """The levels a lower-region message names ("line T1: Metal2, Metal3 under ...")."""
    return message.split(": ", 2)[2].split(" under ", 1)[0].split(", ")


def test_lower_region_one_level_at_a_time(cases):
    """A plate on one level between the signal and the plane fails naming that level and no other: each of Metal2 ..
    Metal5, MIM and TopMetal1 is read."""
    for line in LINES:
        for lv in LOWER:
            m = _check(cases, f"{line}_lower_{lv}").messages
            assert len(m) == 1 and _levels(m[0]) == [lv], (lv, m)


# ============================================================================================ junctions (a tee)
def test_tee_clean_and_what_it_leaves_out(cases):
    """Three lines joined at a tee (tests/cases/linerules_cases.py tee): the side line's gaps cross the through
    lines' upper ground strips near their ends, and theirs cross the side line's start: left out there, and said."""
    res = _check(cases, "tee_ok")
    assert res.clean, res.messages
    assert any(n.startswith("line A: line C's signal and gaps cross the cross-section at (89.00, 3.00)-(96.50, 24.00)")
               for n in res.notes), res.notes
    cov = res.coverage["A"]
    assert cov["gap_um"]["left"] == pytest.approx(94.5, abs=1e-3)       # the gap: never left out
    assert cov["ground_um"]["left"] == pytest.approx(94.5 - 7.5, abs=1e-3)
    assert cov["walls_um"]["left"]["TopVia2"] == pytest.approx(94.5 - 10.0, abs=1e-3)


def test_tee_walls_left_out_only_near_the_band(cases):
    assert _check(cases, "tee_A_walls_in").clean
    m = _check(cases, "tee_A_walls_past").messages
    assert _stitch([x for x in m if x.startswith("LN.walls: line A left wall")]) == set(LEVELS), m


def test_tee_gap_checked_in_the_end_window(cases):
    m = _check(cases, "tee_A_gap_in_window").messages
    assert m == ["LN.xsection: line A: TopMetal2 in the left gap over 2.00 um at (86.50, 10.95)-(88.50, 10.96) um: "
                 "gap 7.950 um, wanted s = 8 um +- 0.04 (W = 6 um)"], m


def test_tee_ground_left_out_only_inside_the_band(cases):
    m = _check(cases, "tee_A_ground_outside_band").messages
    assert any(x.startswith("LN.xsection: line A: left ground strip not TopMetal2 over 2.00 um at (86.50, 11.04)")
               and "gap 10.000 um there" in x for x in m), m


def test_band_crossing_mid_body_is_not_left_out(cases):
    """A line whose band crosses another in the middle of its body (farther than END_UM from its ends): the ground
    strip and wall there fail; nothing is left out and no note says so."""
    res = _check(cases, "tee_with_d")
    assert any(m.startswith("LN.xsection: line A: left ground strip not TopMetal2 over 8.00 um at (39.00, 11.04)")
               for m in res.messages), res.messages
    assert _stitch([m for m in res.messages if m.startswith("LN.walls: line A left wall")]) == set(LEVELS)
    assert not any(n.startswith("line A: line D's") for n in res.notes), res.notes


def test_tee_lower_region(cases):
    """Under the through line's signal nothing is left out, in its end window either; behind its gap edge metal is
    left out only where its walls are (the side line's band + 2.5 um), as the wall vias are."""
    m = _check(cases, "tee_A_lower_signal_in_window").messages
    assert len(m) == 1 and m[0].startswith("LN.xsection: line A: Metal5 under the signal over 2.00 um at "
                                           "(90.00, -1.00)-(92.00, 1.00) um"), m
    assert _check(cases, "tee_A_lower_ground_in").clean
    m = _check(cases, "tee_A_lower_ground_past").messages
    assert len(m) == 1 and m[0].startswith("LN.xsection: line A: TopMetal1 under the left ground strip inside its "
                                           "wall over 1.80 um at (84.50, 11.50)-(86.30, 13.00) um"), m
