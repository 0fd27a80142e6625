"""LVS by itself fails damaged copies of the stage, whatever the other checks say (issue 13).

The stage is drawn once from its own sizes (lumnet.layout.build on the stage's simulation netlist, as
tests/test_lvs_messages.py does), and its LVS netlist is netlisted once (xschem.lvs_netlist of
circuits/stage/stage.sch). Each case runs LVS of that one layout against a COPY of the LVS netlist, edited by a
helper of this file: each edit is a deliberate test bug, stated where it is made. lumnet/ has no switch for any of
them. Eleven LVS runs, two at a time, once for the module (build/test_lvs_damage/).

- A line's L: the stage's Tla 1.5 % long and 1.5 % short in the schematic against the 1 % tolerance of
  signoff/lumnet.lvs fails, naming Tla and L with both values; 0.9 % either way passes. Its W 1.5 % wide fails,
  0.9 % passes.
- A cmim's side: the kit's LVS deck compares cap_cmim on A, P and m (its primary parameters,
  rule_decks/custom_mim_extractor.lvs) and gives it no tolerance (rule_decks/custom_devices.lvs sets tolerances on
  inductors and diodes only), so KLayout's default holds: 1e-6 of the mean of the two values (lumnet.lvs.tolerance).
  One side (w) of Cs 1.2 ppm long puts A 1.2 ppm off (P 0.6 ppm): fails, naming Cs and A; 0.8 ppm passes.
- Two ports swapped in the .subckt line (in and out), the body unchanged: the kit deck alone says "Netlists match"
  (KLayout pairs a top circuit's pins by their nets, never by their place in the list); lumnet.lvs holds the list
  against the block's symbol and fails, naming the two pins. With the body's nets swapped to follow: fails, naming
  the two pins as the comparer paired them.
- The clean run's files, garbled: the .lvsdb truncated, cut before its cross-reference, one net pair marked
  skipped, ambiguous or given no status: each fails naming the file.
"""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import nokit
from lumnet import BUILD, kit, lvs, spice

OUT = BUILD / "test_lvs_damage"


# ------------------------------------------------------------------------------ the deliberate test bugs
def _scaled(text: str, inst: str, param: str, factor: float) -> tuple[str, float]:
    """A copy of the LVS netlist `text` with `param` of instance `inst` multiplied by `factor`; (text, the value
    before). A DELIBERATE TEST BUG: the schematic so edited no longer describes the layout drawn from its sizes."""
    pat = re.compile(rf"^({re.escape(inst)}\s.*?\b{param}=)(\S+)", re.M)
    hits = pat.findall(text)
    assert len(hits) == 1, f"{len(hits)} lines of {inst} with {param}= in the stage's LVS netlist"
    value = spice.spice_value(hits[0][1])
    return pat.sub(lambda m: m.group(1) + f"{value * factor:.12g}", text, count=1), value


def _ports_swapped(text: str, a: str, b: str) -> str:
    """A copy with ports `a` and `b` swapped in the .subckt line, the body unchanged. A DELIBERATE TEST BUG: a parent
    that instantiates the block through its symbol by position now wires its net meant for `a` to the schematic's
    `b`."""
    head = re.compile(rf"^(\.subckt\s+stage\s)(.*)$", re.M | re.I)
    m = head.search(text)
    ports = m.group(2).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text[:m.start(2)] + " ".join(ports) + text[m.end(2):]


def _nets_swapped(text: str, a: str, b: str) -> str:
    """A copy with nets `a` and `b` swapped on every device line of the body (the .subckt line kept). A DELIBERATE
    TEST BUG: with _ports_swapped, the whole schematic says that `a` is what the layout labels `b`."""
    out = []
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][0].upper() in "RCQ":
            n_nets = 4 if tok[0][0].upper() == "Q" else 2
            tok[1:1 + n_nets] = [{a: b, b: a}.get(t, t) for t in tok[1:1 + n_nets]]
            ln = " ".join(tok)
        out.append(ln)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------ the runs
@pytest.fixture(scope="module")
def stage():
    """{case: LvsResult} of the one stage layout against each copy of its LVS netlist, with 'values': the
    schematic's Tla L and W (um) and Cs w (m), and 'clean_sch': the unedited LVS netlist."""
    nokit(kit.XSCHEMRC, kit.LVS_DECK, kit.KLAYOUT_TECH, tools=("xschem", "klayout"), python=True)
    from lumnet import layout, signoff, xschem
    if OUT.exists():
        shutil.rmtree(OUT)
    view = signoff.schematic_view("stage", OUT / "view")
    tmp = OUT / "layout_tmp"
    tmp.mkdir(parents=True)
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("TMPDIR", str(tmp))          # the kit's PCell code writes fixed names in /tmp: one folder per run
        gds, _ = layout.build(view.dut, OUT / "layout")
    clean = xschem.lvs_netlist(signoff.CIRCUITS / "stage" / "stage.sch", OUT / "lvs_sch").read_text()
    cases, values = {"clean": clean}, {}
    # each of these is a deliberate test bug on a copy of the LVS netlist (see the helpers above)
    for name, f in (("l_long", 1.015), ("l_short", 0.985), ("l_long_in", 1.009), ("l_short_in", 0.991)):
        cases[name], values["tla_l"] = _scaled(clean, "RTla", "l", f)
    for name, f in (("w_wide", 1.015), ("w_wide_in", 1.009)):
        cases[name], values["tla_w"] = _scaled(clean, "RTla", "w", f)
    for name, f in (("cs_long", 1 + 1.2e-6), ("cs_long_in", 1 + 0.8e-6)):
        cases[name], values["cs_w"] = _scaled(clean, "CCs", "w", f)
    cases["ports_swapped"] = _ports_swapped(clean, "in", "out")
    cases["ports_and_nets_swapped"] = _nets_swapped(_ports_swapped(clean, "in", "out"), "in", "out")

    def one(name: str):
        sch = OUT / "sch" / f"{name}.spice"
        sch.parent.mkdir(parents=True, exist_ok=True)
        sch.write_text(cases[name])
        return name, lvs.run(gds, "stage", sch, run_dir=OUT / "lvs" / name)

    with ThreadPoolExecutor(max_workers=2) as pool:        # lvs.run gives each run its own TMPDIR
        out = dict(pool.map(one, cases))
    out["values"] = {"tla_l_um": values["tla_l"] * 1e6, "tla_w_um": values["tla_w"] * 1e6, "cs_w": values["cs_w"]}
    out["clean_sch"] = OUT / "sch" / "clean.spice"
    return out


def test_clean_copy_matches(stage):
    r = stage["clean"]
    assert r.match and r.mismatches == [] and r.notes == [], r.summary()


@pytest.mark.parametrize("case, factor, rel", [("l_long", 1.015, "-1.5"), ("l_short", 0.985, "+1.5")])
def test_line_length_just_past_tolerance_fails(stage, case, factor, rel):
    r, l_um = stage[case], stage["values"]["tla_l_um"]
    assert not r.match
    assert r.mismatches[0] == (f"stage: device Tla: L {l_um:.6g} (layout) vs {l_um * factor:.6g} (schematic), "
                               f"{rel} % (tolerance 1 %)"), r.mismatches
    assert not any("device" in m and "Tla" not in m for m in r.mismatches), r.mismatches


@pytest.mark.parametrize("case", ["l_long_in", "l_short_in", "w_wide_in"])
def test_line_just_inside_tolerance_matches(stage, case):
    r = stage[case]
    assert r.match and r.mismatches == [], r.summary()


def test_line_width_just_past_tolerance_fails(stage):
    r, w_um = stage["w_wide"], stage["values"]["tla_w_um"]
    assert not r.match
    assert r.mismatches[0] == (f"stage: device Tla: W {w_um:.6g} (layout) vs {w_um * 1.015:.6g} (schematic), "
                               f"-1.5 % (tolerance 1 %)"), r.mismatches


def test_cmim_tolerance_is_the_kit_default():
    """The compare band the cmim cases sit on either side of: what lumnet.lvs says the kit deck leaves on cap_cmim,
    checked against the kit's own deck files."""
    assert lvs.tolerance("cap_cmim", "A") == (0.0, 1e-6) and lvs.tolerance("cap_cmim", "P") == (0.0, 1e-6)
    nokit(kit.LVS_DECK)
    decks = kit.path(kit.LVS_DECK).parent / "rule_decks"
    mim = (decks / "custom_mim_extractor.lvs").read_text()
    for prm in ("A", "P", "m"):          # the compared (primary) parameters
        assert re.search(rf"DeviceParameterDefinition\.new\('{prm}',[^)]*true\)", mim), prm
    files = sorted(decks.glob("*.lvs")) + [kit.path(kit.LVS_DECK)]
    tolerances = [ln for f in files for ln in f.read_text().splitlines()
                  if ("EqualDeviceParameters" in ln or "tolerance(" in ln) and not ln.strip().startswith("#")]
    assert tolerances and not any("mim" in ln.lower() or "cap" in ln.lower() for ln in tolerances), tolerances
    assert "EqualDeviceParameters" not in mim and "tolerance" not in mim


def test_cmim_side_just_past_what_lvs_compares_fails(stage):
    r, w = stage["cs_long"], stage["values"]["cs_w"]
    area_lay = (w * 1e6) ** 2
    area_sch = (w * 1e6) * (w * 1e6 * (1 + 1.2e-6))
    assert not r.match
    assert r.mismatches[0] == (f"stage: device Cs: A {area_lay:.7g} (layout) vs {area_sch:.7g} (schematic), "
                               f"-1.2 ppm (tolerance 1 ppm)"), r.mismatches
    assert not any("device" in m and "Cs" not in m for m in r.mismatches), r.mismatches


def test_cmim_side_just_inside_matches(stage):
    r = stage["cs_long_in"]
    assert r.match and r.mismatches == [], r.summary()


def test_ports_swapped_in_subckt_line_fails_naming_both_pins(stage):
    r = stage["ports_swapped"]
    sch = OUT / "sch" / "ports_swapped.spice"
    line = next(i for i, ln in enumerate(sch.read_text().splitlines(), 1) if ln.lower().startswith(".subckt"))
    sym = Path("circuits") / "stage" / "stage.sym"
    assert not r.match
    assert r.mismatches == [
        f"stage: pin in (layout) pairs with out (schematic): port 1 of the .subckt line ({sch}:{line}) is out, where "
        f"the symbol {sym} has in",
        f"stage: pin out (layout) pairs with in (schematic): port 2 of the .subckt line ({sch}:{line}) is in, where "
        f"the symbol {sym} has out"], r.mismatches
    # what KLayout made of it (0.30.8 with the kit's deck): a match, every pin paired by its net and name
    assert lvs.log_verdict((r.run_dir / "lumnet_lvs.out").read_text()) is True


def test_ports_and_nets_swapped_fails_naming_both_pins(stage):
    r = stage["ports_and_nets_swapped"]
    assert not r.match
    assert r.mismatches[:2] == ["stage: pin in (layout) pairs with out (schematic)",
                                "stage: pin out (layout) pairs with in (schematic)"], r.mismatches


# ------------------------------------------------------------------------------ garbled outputs of the clean run
def _copy_run(stage, name: str) -> tuple[Path, Path]:
    """The clean run's .lvsdb, output and extracted netlist copied to a folder of their own: (.lvsdb, output)."""
    src, dst = stage["clean"].run_dir, OUT / "garbled" / name
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    for f in ("stage.lvsdb", "lumnet_lvs.out", "stage_extracted.cir"):
        shutil.copy(src / f, dst / f)
    return dst / "stage.lvsdb", dst / "lumnet_lvs.out"


def _first_net_pair_status(lvsdb: Path, status: str) -> None:
    """A DELIBERATE TEST BUG: the first matched net pair of the cross-reference (`N(a b 1)` after the .lvsdb's
    top-level `Z(`) given another status word (S skipped, W with a warning) or none ('')."""
    text = lvsdb.read_text()
    z = re.search(r"^Z\($", text, re.M)
    m = re.compile(r"^(\s+N\(\S+ \S+) 1\)$", re.M).search(text, z.end())
    lvsdb.write_text(text[:m.start()] + m.group(1) + (f" {status}" if status else "") + ")" + text[m.end():])


@pytest.mark.parametrize("status, says", [("S", "skipped by the comparer (not compared)"),
                                          ("W", "ambiguous (matched with a warning)"),
                                          ("", "undecided (the comparer gave no status)")])
def test_net_pair_not_a_match_fails_naming_the_file(stage, status, says):
    lvsdb, out = _copy_run(stage, f"net_{status or 'none'}")
    _first_net_pair_status(lvsdb, status)
    r = lvs.parse(lvsdb, out, "stage", stage["clean_sch"])
    assert not r.match
    assert len(r.mismatches) == 1 and r.mismatches[0].startswith("stage: net ") and r.mismatches[0].endswith(says)
    assert r.summary().endswith(f"[{lvsdb}]")


def test_truncated_lvsdb_fails_naming_the_file(stage):
    lvsdb, out = _copy_run(stage, "truncated")
    text = lvsdb.read_text()
    lvsdb.write_text(text[:len(text) // 2])
    with pytest.raises(lvs.LvsError, match=re.escape(f"{lvsdb}: KLayout cannot read it")):
        lvs.parse(lvsdb, out, "stage", stage["clean_sch"])


def test_lvsdb_cut_before_its_cross_reference_fails_naming_the_file(stage):
    lvsdb, out = _copy_run(stage, "no_xref")
    text = lvsdb.read_text()
    lvsdb.write_text(text[:re.search(r"^Z\($", text, re.M).start()])
    with pytest.raises(lvs.LvsError, match=re.escape(f"{lvsdb}: the .lvsdb holds no cross-reference section")):
        lvs.parse(lvsdb, out, "stage", stage["clean_sch"])


def test_missing_or_empty_lvsdb_and_no_verdict_fail_naming_the_file(stage):
    lvsdb, out = _copy_run(stage, "missing")
    lvsdb.write_text("")
    with pytest.raises(lvs.LvsError, match=re.escape(f"{lvsdb}: the LVS report (.lvsdb) is empty")):
        lvs.parse(lvsdb, out, "stage", stage["clean_sch"])
    lvsdb.unlink()
    with pytest.raises(lvs.LvsError, match=re.escape(f"{lvsdb}: the LVS report (.lvsdb) is missing")):
        lvs.parse(lvsdb, out, "stage", stage["clean_sch"])
    lvsdb, out = _copy_run(stage, "no_verdict")
    out.write_text("\n".join(ln for ln in out.read_text().splitlines() if "Netlists match" not in ln) + "\n")
    with pytest.raises(lvs.LvsError, match=re.escape(f"{out}: no verdict")):
        lvs.parse(lvsdb, out, "stage", stage["clean_sch"])


def test_clean_run_parsed_again_matches(stage):
    """parse() on the untouched copy of the clean run: the garbling above is all that fails those copies."""
    lvsdb, out = _copy_run(stage, "untouched")
    r = lvs.parse(lvsdb, out, "stage", stage["clean_sch"])
    assert r.match and r.mismatches == [], r.summary()
