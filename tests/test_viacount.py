"""The via stacks as drawn (lumnet/viacount.py): counted in the GDS, the extracted view's R and L.

- the clean stage: every stack the schematic carries counts as the generator recorded it, level by level;
- Q1's emitter stack thinned (the deliberate test bug faults/stage/q1e_thin.py, a script that edits a copy of the
  drawn GDS): one via per level, R 0.99 -> about 30 ohm by the ITF's RPV, L larger (a narrower bar), and
  `differences` names the stack, each level and both counts;
- one via fewer at one level is seen (counts are exact, not a tolerance), none fewer is not;
- bad input: a missing GDS, a level with no via left (an open), a sidecar without stacks: one message naming the
  file and the stack, never a traceback; the thinning script on a layout without the stack fails naming the script.
"""
from __future__ import annotations

import copy

import pytest

from conftest import nokit
from lumnet import BUILD, faults, kit, layout, signoff, viacount, viastack

OUT = BUILD / "test_viacount"


@pytest.fixture(scope="module")
def drawn():
    nokit(kit.XSCHEMRC, tools=("xschem", "klayout"), python=True)
    v = signoff.schematic_view("stage", OUT / "view")
    gds, side = layout.build(v.dut, OUT / "layout")
    return gds, side


def test_clean_stage_counts_as_recorded(drawn):
    gds, side = drawn
    got = {s.name: s for s in viacount.counted(gds, "stage", side)}
    rec = {s.name: s for s in viastack.required(side)}
    assert set(got) == set(rec) and "Q1.E" in got
    for name, s in rec.items():
        assert got[name].vias == s.vias, name
        assert got[name].r_ohm() == pytest.approx(s.r_ohm(), rel=1e-9), name
        assert got[name].l_h() == pytest.approx(s.l_h(), rel=0.05), name      # the counted extent, not the box
    assert viacount.differences(list(got.values()), list(rec.values())) == []


def test_thinned_emitter_stack(drawn):
    gds, side = drawn
    edit = faults.edit_gds(faults.find("stage", "q1e_thin").path, gds, side, OUT / "thin" / "stage.gds", "stage")
    bad = OUT / "thin" / "stage.gds"
    assert edit["stack"] == "Q1.E" and all(after == 1 for _, after in edit["vias_before_after"].values())
    got = {s.name: s for s in viacount.counted(bad, "stage", side)}
    rec = {s.name: s for s in viastack.required(side)}
    q = got["Q1.E"]
    assert set(q.vias.values()) == {1}
    rpv = sum(viastack.itf().rpv_ohm[lv] for lv in q.vias)
    assert q.r_ohm() == pytest.approx(rpv, rel=1e-9) and 20 < q.r_ohm() < 40
    assert rec["Q1.E"].r_ohm() < 1.5 and q.l_h() > 1.5 * rec["Q1.E"].l_h()
    assert all(got[n].vias == rec[n].vias for n in rec if n != "Q1.E")
    diff = viacount.differences(list(got.values()), list(rec.values()))
    assert len(diff) == 1 and "Q1.E" in diff[0] and "Via2 1 (record 57)" in diff[0], diff


def test_one_via_fewer_is_seen(drawn):
    """Counts are exact: a record one via above the drawing differs; the drawing itself does not."""
    gds, side = drawn
    got = viacount.counted(gds, "stage", side)
    more = [viastack.Stack(s.bottom, s.top, {k: n + (1 if k == "Via2" and s.name == "Q1.E" else 0)
                                             for k, n in s.vias.items()}, s.w_um, s.l_um, s.name, s.net)
            for s in got]
    assert len(viacount.differences(got, more)) == 1
    assert viacount.differences(got, got) == []


def test_bad_input_names_file_and_stack(drawn, tmp_path):
    gds, side = drawn
    with pytest.raises(viacount.ViaCountError, match=r"nokit\.gds: GDS not found"):
        viacount.counted(tmp_path / "nokit.gds", "stage", side)
    no_q1e = dict(side, stacks=[r for r in side["stacks"] if r["name"] != "Q1.E"])
    with pytest.raises(faults.FaultError, match=r"faults/stage/q1e_thin\.py: the GDS edit failed: .*no stack Q1\.E"):
        faults.edit_gds(faults.find("stage", "q1e_thin").path, gds, no_q1e, tmp_path / "x.gds", "stage")
    off = copy.deepcopy(side)
    rec = next(r for r in off["stacks"] if r["name"] == "Q1.E")
    x0, y0, x1, y1 = rec["via_box_um"]["Via3"]
    rec["via_box_um"]["Via3"] = [x0 + 500, y0 + 500, x1 + 500, y1 + 500]        # a box where no via is
    with pytest.raises(viacount.ViaCountError, match=r"stack Q1\.E \(e1\): no via at Via3 in its box \(an open\)"):
        viacount.counted(gds, "stage", off)
    with pytest.raises(viacount.ViaCountError, match=r"no stack records"):
        viacount.counted(gds, "stage", {"gds": str(gds)})
