"""LVS messages name the device and the parameter that differs, with both values (issue 8).

- The stage drawn from its own sizes: a match and no message. Drawn with Q1 at one emitter less than the schematic
  (Nx 4 vs 5), or with the line Tla 10 % long: no match, and the first message (the one summary() leads with)
  names the device, the parameter and both values. Three LVS runs in all, two at a time, each run once for the
  module (build/test_lvs_messages/).
- lvs.parameter_messages / lvs.pair_leftovers / lvs.verdict on hand-written cross-references (no KLayout): a
  pair that differs by Nx alone, pairs that differ by nothing beyond the comparer's tolerance (just inside and just
  past the 1 % on a line's L, both ways), leftovers of two classes (never paired), ambiguous leftovers, and the
  order of the messages.
- lvs.format_difference: the digits that tell two close values apart, ppm at the default tolerance.
- tests/cases/lvs_messages_l199_xref.out: the cross-reference (the _XREF reader's line) of a real run in which the
  comparer leaves both devices unpaired: layout/tline.py's tline_bend (line drawn 196 um) against
  tests/cases/tline_bend_l199.spice (199 um).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, kit, lvs, spice

OUT = BUILD / "test_lvs_messages"
CASES = ROOT / "tests" / "cases"


# --------------------------------------------------------------------------------------------- the stage in LVS
def _size(dut_text: str, dev: str, param: str) -> float:
    m = re.search(rf"^X{dev}\s.*?\b{param}=(\S+)", dut_text, re.M | re.I)
    assert m, f"no X{dev} with {param}= in the stage's DUT netlist"
    return spice.spice_value(m.group(1))


def _drawn(name: str, draw) -> lvs.LvsResult:
    """LVS of the stage drawn with `draw` ((device, param, value), ...) against the true schematic."""
    from lumnet import estimate, layout, signoff, xschem
    folder = OUT / name
    view = signoff.schematic_view("stage", folder / "view")
    if draw:
        view = signoff.schematic_view("stage", folder / "view",
                                      dut_text=estimate.redrawn(view.dut.read_text(), draw))
    tmp = folder / "layout_tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("TMPDIR", str(tmp))          # the kit's PCell code writes fixed names in /tmp: one folder per run
        gds, _ = layout.build(view.dut, folder / "layout")
    lvs_sch = xschem.lvs_netlist(signoff.CIRCUITS / "stage" / "stage.sch", folder / "lvs_sch")
    return lvs.run(gds, "stage", lvs_sch, run_dir=folder / "lvs")


@pytest.fixture(scope="module")
def stage():
    """{'clean' | 'q1' | 'tla': LvsResult} and the schematic's sizes {'nx': Q1's Nx, 'l_um': Tla's length}."""
    nokit(kit.XSCHEMRC, kit.LVS_DECK, tools=("xschem", "klayout"), python=True)
    from lumnet import signoff
    dut = signoff.schematic_view("stage", OUT / "sizes").dut.read_text()
    nx, l_m = _size(dut, "Q1", "Nx"), _size(dut, "Tla", "l")
    cases = {"clean": (), "q1": (("Q1", "nx", nx - 1),), "tla": (("Tla", "l", l_m * 1.1),)}
    # one after the other: two `klayout -zz` generators started at once have failed to find the kit's SG13_dev
    # PCells (seen on this machine), so the layouts are drawn in turn
    out = {k: _drawn(k, d) for k, d in cases.items()}
    out["sizes"] = {"nx": nx, "l_um": l_m * 1e6}
    return out


def test_stage_clean_matches_with_no_message(stage):
    r = stage["clean"]
    assert r.match and r.mismatches == [], r.summary()


def test_stage_q1_drawn_at_other_nx_names_q1_nx_and_both_values(stage):
    r, nx = stage["q1"], stage["sizes"]["nx"]
    assert not r.match
    assert r.mismatches[0] == f"stage: device Q1: Nx {nx - 1:g} (layout) vs {nx:g} (schematic)", r.mismatches
    assert r.summary().startswith(f"LVS NO MATCH: stage: device Q1: Nx {nx - 1:g} (layout) vs {nx:g} (schematic)")
    assert sum("device Q1:" in m for m in r.mismatches) == 1, r.mismatches


def test_stage_line_drawn_long_names_the_line_l_and_both_values(stage):
    r, l_um = stage["tla"], stage["sizes"]["l_um"]
    assert not r.match
    want = f"stage: device Tla: L {l_um * 1.1:.6g} (layout) vs {l_um:.6g} (schematic), +10.0 % (tolerance 1 %)"
    assert r.mismatches[0] == want, r.mismatches
    assert not any(m.startswith("stage: device") and "Tla" not in m for m in r.mismatches), r.mismatches


# --------------------------------------------------------------------------------------------- hand-written xrefs
NPN = ["we", "le", "Nx", "m"]


def _npn(name: str, nx: float, nets: dict, model: str = "npn13G2") -> dict:
    return {"name": name, "model": model, "params": {"we": 0.07, "le": 0.9, "Nx": nx, "m": 1.0}, "primary": NPN,
            "nets": nets}


def _line(name: str, l_um: float, nets: dict, layout: bool = True) -> dict:
    if layout:
        return {"name": name, "model": "res_topmetal2", "primary": ["L", "W"], "nets": nets,
                "params": {"R": 0.0018 * l_um, "L": l_um, "W": 6.0, "A": 6 * l_um, "P": 2 * l_um + 12}}
    return {"name": name, "model": "RES_TOPMETAL2", "primary": ["R"], "nets": nets,
            "params": {"R": 0.0, "L": l_um, "W": 6.0, "A": 0.0, "P": 0.0}}


def _cap(name: str, w: float, nets: dict, model: str = "CAP_CMIM") -> dict:
    return {"name": name, "model": model, "primary": ["A", "P", "m"], "nets": nets,
            "params": {"w": w, "l": w, "A": w * w, "P": 4 * w, "m": 1.0}}


def _xref(*circuits) -> dict:
    return {"circuits": list(circuits), "top_devices": []}


def _circuit(nets, devices, pins=(), name="blk") -> dict:
    return {"layout": name, "schematic": name.upper(), "status": "nomatch", "nets": [list(n) for n in nets],
            "devices": [list(d) for d in devices], "pins": [list(p) for p in pins], "subcircuits": []}


Q1_LAY = {"C": "$1", "B": "$2", "E": "$3", "S": "gnd"}
Q1_SCH = {"C": "M", "B": "B1", "E": "E1", "S": "GND"}
Q1_NETS = [("$1", "M", "mismatch"), ("$2", "B1", "mismatch"), ("$3", "E1", "mismatch"), ("gnd", "GND", "match")]


def test_pair_differing_by_nx_alone():
    c = _circuit(Q1_NETS, [(_npn("$7", 4, Q1_LAY), _npn("Q1", 5, Q1_SCH, "NPN13G2"), "warning")])
    assert lvs.parameter_messages(_xref(c)) == ["blk: device Q1: Nx 4 (layout) vs 5 (schematic)"]
    match, mism = lvs.verdict(False, _xref(c), [], "blk")
    assert not match and mism[0] == "blk: device Q1: Nx 4 (layout) vs 5 (schematic)"
    assert "blk: net $1 / M: not matched" in mism       # the nets' messages stay, after it


def test_leftovers_paired_by_terminal_nets():
    """The comparer left a layout-only and a schematic-only HBT: the same class on the same nets (through the net
    pairs) are one device; the message says how they were paired."""
    c = _circuit(Q1_NETS, [(None, _npn("Q1", 5, Q1_SCH, "NPN13G2"), "mismatch"),
                           (_npn("$7", 4, Q1_LAY), None, "mismatch")])
    pairs = lvs.pair_leftovers(c)
    assert [(a["name"], b["name"], how) for a, b, how in pairs] == [("$7", "Q1", "terminal nets")]
    msgs = lvs.parameter_messages(_xref(c))
    assert msgs == ["blk: device Q1: Nx 4 (layout) vs 5 (schematic) [layout device $7: the comparer left both "
                    "unpaired; paired by terminal nets]"]
    mism = lvs.verdict(False, _xref(c), [], "blk")[1]
    assert mism[0] == msgs[0] and any("missing in layout" in m for m in mism)


def test_leftovers_paired_by_name_and_a_line_either_way_round():
    named = _circuit([], [(None, _cap("CS", 5.3, {"mim_top": "SA", "mim_btm": "SB"}), "mismatch"),
                          (_cap("CS", 6.0, {"mim_top": None, "mim_btm": None}, "cap_cmim"), None, "mismatch")])
    assert [how for _, _, how in lvs.pair_leftovers(named)] == ["name"]
    assert lvs.parameter_messages(_xref(named)) == [
        "blk: device CS: A 36 (layout) vs 28.09 (schematic), P 24 (layout) vs 21.2 (schematic) "
        "[layout device CS: the comparer left both unpaired; paired by name]"]
    # a line drawn from b to a is the schematic's line from a to b
    swapped = _circuit([("a", "A", "match"), ("b", "B", "match")],
                       [(None, _line("TLA", 86.5, {"A": "A", "B": "B"}, layout=False), "mismatch"),
                        (_line("$1", 95.15, {"A": "b", "B": "a"}), None, "mismatch")])
    assert lvs.parameter_messages(_xref(swapped), names={"TLA": "Tla"}) == [
        "blk: device Tla: L 95.15 (layout) vs 86.5 (schematic), +10.0 % (tolerance 1 %) "
        "[layout device $1: the comparer left both unpaired; paired by terminal nets]"]


@pytest.mark.parametrize("l_sch, differs", [(197.9, False), (198.0, True), (194.1, False), (194.0, True)])
def test_line_length_tolerance_either_side(l_sch, differs):
    """196 um drawn: 1 % of the mean of the two lengths is the comparer's band (1.9695 um at 197.9)."""
    c = _circuit([("a", "A", "match"), ("b", "B", "match")],
                 [(_line("$1", 196.0, {"A": "a", "B": "b"}), _line("T", l_sch, {"A": "A", "B": "B"}, False),
                   "warning" if differs else "match")])
    msgs = lvs.parameter_messages(_xref(c))
    assert msgs == ([f"blk: device T: L 196 (layout) vs {l_sch:g} (schematic), "
                     f"{(196.0 - l_sch) / l_sch * 100:+.1f} % (tolerance 1 %)"] if differs else [])


def test_pair_differing_by_nothing_beyond_tolerance():
    """Float noise (5.300000000000001 vs 5.3), parameters the layout's class does not compare (the line's R, A, P,
    zero in the schematic; a cap's w and l) and a line 0.5 % long: no message, paired or left over."""
    cap_l, cap_s = _cap("$2", 5.300000000000001, {"mim_top": "sa", "mim_btm": "sb"}, "cap_cmim"), \
        _cap("CS", 5.3, {"mim_top": "SA", "mim_btm": "SB"})
    nets = [("sa", "SA", "match"), ("sb", "SB", "match"), ("a", "A", "mismatch"), ("b", "B", "mismatch")]
    c = _circuit(nets, [(cap_l, cap_s, "match"),
                        (None, _line("TE", 197.0, {"A": "A", "B": "B"}, False), "mismatch"),
                        (_line("$1", 196.0, {"A": "a", "B": "b"}), None, "mismatch")])
    assert len(lvs.pair_leftovers(c)) == 1
    assert lvs.parameter_messages(_xref(c)) == []
    assert lvs.parameter_differences(cap_l, cap_s) == []
    assert lvs.parameter_differences(_line("$1", 196.0, {}), _line("TE", 197.0, {}, False)) == []


def test_leftovers_of_different_classes_are_not_paired():
    c = _circuit([("a", "A", "mismatch"), ("b", "B", "mismatch")],
                 [(None, _cap("C1", 10.0, {"mim_top": "A", "mim_btm": "B"}), "mismatch"),
                  (_line("$1", 196.0, {"A": "a", "B": "b"}), None, "mismatch")])
    assert lvs.pair_leftovers(c) == []
    assert lvs.parameter_messages(_xref(c)) == []
    mism = lvs.verdict(False, _xref(c), [], "blk")[1]
    assert any("C1 CAP_CMIM" in m and "missing in layout" in m for m in mism)
    assert any("$1 res_topmetal2" in m and "extra in layout" in m for m in mism)


def test_ambiguous_leftovers_stay_unpaired():
    """Two layout lines on the same nets and one schematic line there: which one is meant cannot be told."""
    nets = [("a", "A", "mismatch"), ("b", "B", "mismatch")]
    c = _circuit(nets, [(None, _line("T1", 100.0, {"A": "A", "B": "B"}, False), "mismatch"),
                        (_line("$1", 90.0, {"A": "a", "B": "b"}), None, "mismatch"),
                        (_line("$2", 80.0, {"A": "a", "B": "b"}), None, "mismatch")])
    assert lvs.pair_leftovers(c) == []
    # an open terminal gives no nets to pair by
    c = _circuit(nets, [(None, _line("T1", 100.0, {"A": "A", "B": "B"}, False), "mismatch"),
                        (_line("$1", 90.0, {"A": "a", "B": None}), None, "mismatch")])
    assert lvs.pair_leftovers(c) == []


def test_class_drawn_otherwise():
    c = _circuit(Q1_NETS, [(_npn("$7", 5, Q1_LAY, "npn13G2l"), _npn("Q1", 5, Q1_SCH, "NPN13G2"), "warning")])
    assert lvs.parameter_messages(_xref(c)) == ["blk: device Q1: class npn13G2l (layout) vs NPN13G2 (schematic)"]


def test_parameter_messages_lead_in_every_circuit_and_the_summary():
    """Each circuit's device sizes come before any circuit's nets, pins and comparer messages; summary() shows the
    first 12, so it leads with them."""
    first = _circuit([(None, "X", "mismatch"), ("$9", None, "mismatch")],
                     [(_line("$1", 196.0, {"A": "a", "B": "b"}), _line("T", 199.0, {"A": "A", "B": "B"}, False),
                       "warning")],
                     pins=[(None, "X", "mismatch")], name="sub")
    second = _circuit(Q1_NETS, [(_npn("$7", 4, Q1_LAY), _npn("Q1", 5, Q1_SCH, "NPN13G2"), "warning")])
    match, mism = lvs.verdict(False, _xref(first, second), ["Net $9 is not matching any net"], "blk")
    assert not match
    assert mism[:2] == ["sub: device T: L 196 (layout) vs 199 (schematic), -1.5 % (tolerance 1 %)",
                        "blk: device Q1: Nx 4 (layout) vs 5 (schematic)"]
    assert mism[2:] == ["sub: net X unmatched (schematic only)", "sub: net $9 unmatched (layout only)",
                        "sub: pin X unmatched (schematic only)", "blk: net $1 / M: not matched",
                        "blk: net $2 / B1: not matched", "blk: net $3 / E1: not matched",
                        "Net $9 is not matching any net"]
    r = lvs.LvsResult(gds=Path("x.gds"), cell="blk", schematic=Path("x.spice"), run_dir=Path("."), match=match,
                      mismatches=mism, extracted=Path("x.cir"), lvsdb=Path("x.lvsdb"), log=Path("x.log"))
    assert r.summary().startswith("LVS NO MATCH: sub: device T: L 196 (layout) vs 199 (schematic)")
    assert r.summary().endswith("[x.lvsdb]")             # the comparer's report is named


def test_real_run_leftovers_paired():
    """The comparer left the drawn line ($1, 196 um) and the schematic's (R1, 199 um) unpaired, and their nets
    too: the labelled layout nets a, b are the schematic's A, B by name, and so the lines are one."""
    x = lvs.read_xref((CASES / "lvs_messages_l199_xref.out").read_text())
    match, mism = lvs.verdict(False, x, [], "tline_bend")
    assert not match
    assert mism[0] == ("tline_bend: device 1: L 196 (layout) vs 199 (schematic), -1.5 % (tolerance 1 %) "
                       "[layout device $1: the comparer left both unpaired; paired by terminal nets]")
    assert any("missing in layout" in m for m in mism[1:])
    # at the run's own tolerance: 2 % would take 199 um in
    assert lvs.parameter_messages(x, tol_rel=0.02) == []


def test_format_difference_digits_and_ppm():
    """Values that print alike at 6 digits get the digits that tell them apart; a difference under 0.1 % at the
    default tolerance (1e-6) is given in ppm; a wider tolerance in %."""
    assert lvs.format_difference("Nx", 4, 5) == "Nx 4 (layout) vs 5 (schematic)"
    assert lvs.format_difference("A", 28.09, 28.09 * (1 + 1.2e-6)) == \
        "A 28.09 (layout) vs 28.09003 (schematic), -1.2 ppm (tolerance 1 ppm)"
    assert lvs.format_difference("L", 86.5, 86.5 * 1.015, 0.01) == \
        "L 86.5 (layout) vs 87.7975 (schematic), -1.5 % (tolerance 1 %)"


def test_schematic_names():
    text = ".subckt stage a b\nRTla a b res_topmetal2 l=86.5u w=6u\nQQ1 m b1 e1 gnd npn13G2 Nx=5\n" \
           "* RX comment\nCCs a b cap_cmim w=5u l=5u\nRCS a b 1k\n.ends\n"
    names = lvs.schematic_names(text)
    assert names["TLA"] == "Tla" and names["Q1"] == "Q1"
    assert "CS" not in names                               # Cs and CS would both be CS: left as KLayout names it
