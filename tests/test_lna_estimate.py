"""The LNA's layout estimate, predicted from the stage's extraction (lumnet/estimate.py predict, the structure map
circuits/lna/estimate_from_stage.toml), and its floor-plan core area (lumnet/floorplan.py).

- the committed circuits/lna/layout_estimate.toml is a fresh prediction on the LNA's netlist as it is now (the
  stage's tolerance, estimate.compare) and says it is a prediction;
- every net the map names is a net of the LNA netlist: a planted wrong name fails, naming the file and structure;
- each predicted per-net total is the stage's per-net total of the same structure, scaled (within 1 %), recomputed
  here from the map's rules with a reader of its own;
- MN4's Cs larger (smaller) in a copy of the netlist raises (lowers) MN4's sa and sb, nothing else;
- the bench with the estimate attached runs .op in ngspice, on nodes that the bench has without the estimate
  (a nested name x1.xcas1.e is the node itself, not a new one); a name that is no node fails it;
- floor plan: the area is positive, its parts sum to it, one line by hand, the stage's own drawn area.
"""
from __future__ import annotations

import math
import re
import tomllib
from collections import defaultdict

import pytest

from conftest import nokit
from lumnet import BUILD, ROOT, benches, estimate, floorplan, kit, ngspice, xschem

OUT = BUILD / "test_lna_estimate"
MAP = ROOT / "circuits" / "lna" / "estimate_from_stage.toml"


@pytest.fixture(scope="module")
def texts():
    nokit(kit.XSCHEMRC, tools=("xschem",))
    lna = xschem.netlist(ROOT / "circuits/lna/lna.sch", OUT / "lna").read_text()
    stage = xschem.netlist(ROOT / "circuits/stage/stage.sch", OUT / "stage").read_text()
    return lna, stage


def _predict(texts, **kw):
    return estimate.predict("lna", texts[0], texts[1], **kw)


# ============================================================================== the committed file is the prediction
def test_committed_estimate_is_a_fresh_prediction(texts):
    committed = estimate.read("lna")
    fresh = _predict(texts)
    errs = estimate.compare(committed, fresh)
    assert not errs, (f"{estimate.path('lna')} is not the prediction for the LNA's sizes now "
                      f"(`python -m lumnet estimate lna` writes it anew): " + "; ".join(errs))
    head = estimate.path("lna").read_text().splitlines()[0]
    assert "PREDICTED" in head, f"{estimate.path('lna')}: its header must say it is a prediction: {head}"


def test_compare_gate_edges(texts):
    """The file's gate is the stage's (15 % of the fresh per-net total or 0.5 fF, the larger): just inside passes,
    just past fails, on a large net (the relative limit) and a small one (the absolute limit)."""
    fresh = _predict(texts)
    tot = estimate.per_net(fresh)
    for net, inside, past in (("vcas2", 0.149 * tot["vcas2"], 0.151 * tot["vcas2"]),
                              ("xmn4.n1", 0.49e-15, 0.51e-15)):
        key = (net, "gnd")
        assert not estimate.compare({**fresh, key: fresh[key] + inside}, fresh), net
        errs = estimate.compare({**fresh, key: fresh[key] + past}, fresh)
        assert len(errs) == 1 and f"net {net}:" in errs[0], errs


# ============================================================================== the map names the LNA's nets
def test_every_mapped_net_is_an_lna_net(texts):
    nets = estimate.hier_nets(texts[0], "lna")
    d = tomllib.loads(MAP.read_text())
    named = 0
    for s in d["structure"]:
        for inst in s["instance"]:
            for sn, ln in inst.get("nets", {}).items():
                assert ln in nets, f"{MAP}: structure {s['name']}: {ln} (for {sn}) is not an LNA net"
                named += 1
            for sp in inst.get("split", []):
                assert sp["net"] in nets, f"{MAP}: structure {s['name']}: {sp['net']} is not an LNA net"
                named += 1
    assert named >= 30
    assert {"xcas1.e", "xcas1.m1", "xmn3.n1", "xbias2.r", "b1", "vcc"} <= nets
    assert "xcas1.b" not in nets            # a cell's pin is the net it is wired to (b1), not a net of its own


@pytest.mark.parametrize("old,new,structure", [
    ('"xmn4.n1"', '"xmn4.n11"', "tee n1"),        # one character past a net
    ('"xcas2.e"', '"xcas2.b"', "cascode"),        # a pin of the cell, not a net there
    ('"xbias3.rbr"', '"xbias3.rb"', "bias"),
])
def test_planted_wrong_net_fails_naming_file_and_structure(texts, old, new, structure):
    bad = OUT / "maps" / f"{structure.replace(' ', '_')}.toml"
    bad.parent.mkdir(parents=True, exist_ok=True)
    text = MAP.read_text()
    assert old in text
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(estimate.EstimateError) as e:
        _predict(texts, map_file=bad)
    msg = str(e.value)
    assert str(bad) in msg and f"structure '{structure}'" in msg and new.strip('"') in msg, msg
    assert re.search(rf"{re.escape(str(bad))}:\d+:", msg), msg
    # just inside: the same map unplanted predicts
    good = OUT / "maps" / "good.toml"
    good.write_text(text)
    assert _predict(texts, map_file=good)


def test_unowned_stage_cap_and_bad_map_fail(texts):
    stage = estimate.read("stage")
    extra = {**stage, ("n1", "sa"): 0.2e-15}          # a stage cap between two structures nobody claims
    with pytest.raises(estimate.EstimateError, match=r"\(n1, sa\).*owned by no structure"):
        _predict(texts, stage_caps=extra)
    bad = OUT / "maps" / "broken.toml"
    bad.write_text(MAP.read_text().replace("[[structure]]", "[[structure]", 1))
    with pytest.raises(estimate.EstimateError, match=re.escape(str(bad))):
        _predict(texts, map_file=bad)


# ============================================================================== per-net totals: the stage's, scaled
def _device(text: str, sub: str, cell: str, dev: str, model: str) -> dict[str, str]:
    """Parameters (lower-case keys) of device `dev` (a `model`) in the subckt that `cell` (an X line in .subckt
    `sub`, or '' for sub itself) calls."""
    body = re.search(rf"^\.subckt {sub}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
    if cell:
        line = re.search(rf"^{cell}\s.*$", body, re.M | re.I).group(0)
        sub = [t for t in line.split() if "=" not in t][-1]
        body = re.search(rf"^\.subckt {sub}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
    line = re.search(rf"^X{dev}\s.*\b{model}\b.*$", body, re.M | re.I).group(0)
    return dict(t.lower().split("=") for t in line.split() if "=" in t)


def _cmim(text: str, sub: str, cell: str, dev: str) -> tuple[float, float]:
    """w, l (m) of cmim `dev` (see _device)."""
    prm = _device(text, sub, cell, dev, "cap_cmim")
    return float(prm["w"]), float(prm["l"])


def _nx(text: str, sub: str, cell: str, dev: str) -> int:
    """Nx of HBT `dev` (see _device)."""
    return int(_device(text, sub, cell, dev, "npn13G2")["nx"])


def _expected_per_net(lna: str, stage: str) -> dict[str, float]:
    """The map's rules read again, on their own: each structure's stage caps, its stage per-net totals, scaled by
    its law, on each instance's nets (a split net: its share per partner)."""
    d = tomllib.loads(MAP.read_text())
    caps = estimate.read("stage")
    out: dict[str, float] = defaultdict(float)
    for s in d["structure"]:
        own, span = set(s["nets"]), set(s["nets"]) | set(s.get("touch", []))
        mine = {(a, b): c for (a, b), c in caps.items()
                if (a in own and (b == "gnd" or b in span)) or (b in own and a in span)}
        for inst in s["instance"]:
            def scale(a, b):
                law = s.get("laws", {}).get(f"{a}/{b}", s.get("law", "fixed"))
                if law == "fixed":
                    return 1.0
                if law == "drawn":
                    # the file of the stage drawn with this cell's HBT sizes, named here on its own
                    parts = [f"{d}_nx{_nx(lna, 'lna', inst['cell'], d)}" for d in sorted(s["same"]) if d.startswith("Q")
                             and _nx(stage, "stage", "", d) != _nx(lna, "lna", inst["cell"], d)]
                    if not parts:
                        return 1.0
                    drawn = estimate.read("stage", ROOT / "circuits/stage/drawn" / ("_".join(parts) + ".toml"))
                    return drawn.get((a, b), 0.0) / caps[(a, b)] if caps[(a, b)] > 0 else 1.0
                kind, dev = law.split(":")
                (ws, ls), (wl, ll) = _cmim(stage, "stage", "", dev), _cmim(lna, "lna", inst["cell"], dev)
                return wl * ll / (ws * ls) if kind == "area" else (wl + ll) / (ws + ls)
            for (a, b), c in mine.items():
                c *= scale(a, b)
                for x, y in ((a, b), (b, a)):
                    if x == "gnd":
                        continue
                    if x in inst.get("nets", {}):
                        out[inst["nets"][x]] += c
                    for sp in inst.get("split", []):
                        if sp["stage"] == x:
                            out[sp["net"]] += c * sp["weights"].get(y, 0.0)
    return out


def test_per_net_totals_are_the_stage_structures_scaled(texts):
    pred = estimate.per_net(_predict(texts))
    exp = _expected_per_net(*texts)
    assert set(pred) == set(exp), set(pred) ^ set(exp)
    bad = [f"{n}: predicted {pred[n] * 1e15:.3f} fF, the stage's structures {exp[n] * 1e15:.3f} fF"
           for n in exp if abs(pred[n] - exp[n]) > 0.01 * exp[n] + 1e-20]
    assert not bad, "; ".join(bad)
    # the first cascode's m splits, it does not grow: m1 + m is the stage's m (its Nx are the stage's); the gain
    # stages' Q1 at Nx=4: their m and e are the stage's drawn so (circuits/stage/drawn/Q1_nx4.toml)
    stage_m = estimate.per_net(estimate.read("stage"))["m"]
    assert math.isclose(pred["xcas1.m1"] + pred["xcas1.m"], stage_m, rel_tol=1e-9)
    nx = {d: _nx(texts[0], "lna", "XCAS2", d) for d in ("Q1", "Q2")}
    assert (nx["Q1"], _nx(texts[1], "stage", "", "Q1")) == (4, 5)
    name = "_".join(f"{d}_nx{n}" for d, n in nx.items() if n != _nx(texts[1], "stage", "", d))
    drawn = estimate.per_net(estimate.read("stage", ROOT / "circuits/stage/drawn" / f"{name}.toml"))
    assert math.isclose(pred["xcas2.m"], drawn["m"], rel_tol=1e-9)
    assert math.isclose(pred["xcas2.e"], drawn["e1"], rel_tol=1e-9)
    assert drawn["e1"] < 0.9 * estimate.per_net(estimate.read("stage"))["e1"]     # a smaller device, less C


def test_every_stage_cap_is_placed(texts):
    """Nothing of the stage's estimate is lost: each stage capacitor lands once per instance of its structure."""
    d = tomllib.loads(MAP.read_text())
    n_inst = {s["name"]: len(s["instance"]) for s in d["structure"]}
    seen = defaultdict(set)
    for c in estimate.contributions("lna", *texts):
        seen[c.stage_pair].add((c.structure, c.cell))
    stage = estimate.read("stage")
    assert set(seen) == set(stage)
    for pair, who in seen.items():
        structs = {s for s, _ in who}
        assert len(structs) == 1 and len(who) == n_inst[structs.pop()], (pair, who)


# ============================================================================== a planted size moves it the right way
@pytest.mark.parametrize("factor", [1.2, 0.8])
def test_planted_cs_size_moves_mn4_only(texts, factor):
    lna, stage = texts
    body = re.search(r"^\.subckt net6_mn4\b.*?^\.ends", lna, re.M | re.S).group(0)
    line = re.search(r"^XCs .*$", body, re.M).group(0)
    w = float(re.search(r"\bw=(\S+)", line).group(1))
    l_ = float(re.search(r"\bl=(\S+)", line).group(1))
    new_line = re.sub(r"\bw=\S+", f"w={w * factor:.4g}", re.sub(r"\bl=\S+", f"l={l_ * factor:.4g}", line))
    planted = lna.replace(body, body.replace(line, new_line))
    assert planted != lna
    a, b = estimate.per_net(_predict(texts)), estimate.per_net(estimate.predict("lna", planted, stage))
    for n in ("xmn4.sa", "xmn4.sb"):
        assert (b[n] > a[n] * 1.05) if factor > 1 else (b[n] < a[n] * 0.95), (n, a[n], b[n])
    assert all(math.isclose(a[n], b[n], rel_tol=1e-12) for n in a if not n.startswith("xmn4.s")), \
        "a Cs of MN4 moved a net outside MN4's Cs"


# ============================================================================== ngspice takes the nested node names
def _deck(tb: str, extra: str) -> str:
    libs = "\n".join(f".lib {lib} {sec}" for lib, sec in benches.libs("typ"))
    return (f"* tb_lna with the predicted layout estimate (tests/test_lna_estimate.py)\n{libs}\n"
            f".include {ROOT}/circuits/tline/cpw.lib\n{tb}\n{extra}\n.control\nop\ndisplay\n.endc\n.end\n")


def _nodes(out: str) -> set[str]:
    return set(re.findall(r"^\s+(\S+)\s*:\s*voltage", out, re.M))


def test_bench_with_the_estimate_runs_op_on_the_real_nodes():
    nokit(kit.SPICEINIT, kit.XSCHEMRC, kit.MODELS, tools=("ngspice", "xschem"))
    tb = xschem.netlist(ROOT / "circuits/lna/tb_lna.sch", OUT / "tb", block=False).read_text()
    caps = estimate.read("lna")
    est = estimate.spice(caps, estimate.dut_pins(tb, "lna"), estimate.instance_pins(tb, "x1"))
    assert "x1.xcas1.e" in est and "x1.xmn3.n1" in est
    bad = est + "Cbad x1.xcas1.ee 0 1f\n"            # just past: a name that is no node of the bench
    runs = [(_deck(tb, ""), OUT / "op_plain", "deck.sp"), (_deck(tb, est), OUT / "op_est", "deck.sp")]
    plain, with_est = ngspice.run_many(runs)
    nodes = _nodes(plain.stdout)
    used = {t for ln in est.splitlines() if ln.startswith("Cest") for t in ln.split()[1:3]} - {"0"}
    assert len(used) > 40
    missing = sorted(n for n in used if n.lower() not in nodes)
    assert not missing, f"estimate nodes that the bench does not have: {missing}"
    assert _nodes(with_est.stdout) == nodes, "the estimate made nodes of its own"
    with pytest.raises(ngspice.SimError, match="x1.xcas1.ee"):
        ngspice.run(_deck(tb, bad), OUT / "op_bad")


# ============================================================================== floor plan
def test_floorplan_one_line_by_hand():
    text = ".subckt one a b gnd\nXT a b gnd cpw_w6 l=100u stub=2u\n.ends\n"
    area, parts = floorplan.core_area_mm2(text)
    # (100 um + 2 x 2 um stubs) x (6 + 2 x 8 + 2 x 12 = 46 um) = 4784 um2, over the packing factor
    assert math.isclose(parts["lines"], 4784e-6, rel_tol=1e-12)
    assert math.isclose(area, 4784e-6 / floorplan.PACKING, rel_tol=1e-12)
    assert math.isclose(sum(parts.values()), area, rel_tol=1e-12)
    with pytest.raises(floorplan.FloorplanError, match="Rx"):
        floorplan.core_area_mm2(text.replace(".ends", "Rx a b 50\n.ends"))


def test_floorplan_lna_and_the_stage_it_is_measured_on(texts):
    nokit(kit.KLAYOUT_TECH, tools=("klayout",))
    lna, stage = texts
    from lumnet import layout
    side = layout.build(OUT / "stage" / "stage.spice", OUT / "stage_layout", "stage")[1]
    area, parts = floorplan.core_area_mm2(lna, "lna", side)
    assert area > 0 and all(v >= 0 for v in parts.values())
    assert math.isclose(sum(parts.values()), area, rel_tol=1e-12)
    assert set(parts) == set(floorplan.PARTS)
    assert parts["cascode cores"] > 0 and parts["bias rows"] > 0
    # the rules with the stated packing give the stage's drawn area back (the calibration holds)
    s_area, _ = floorplan.core_area_mm2(stage, "stage", side)
    assert abs(s_area / side["area_mm2"] - 1) < 0.05, (s_area, side["area_mm2"])
    print(f"\nLNA core area (floor plan, stretch row {floorplan.STRETCH_MM2} mm2, gates nothing):\n"
          + floorplan.format_breakdown(area, parts))


# ============================================================================================== the drawn: law
def _with_nx(lna: str, cell: str, nx: int) -> str:
    body = re.search(rf"^\.subckt {cell}\b.*?^\.ends", lna, re.M | re.S | re.I)
    new = re.sub(r"^(XQ1\s.*npn13G2\s+Nx=)\d+", rf"\g<1>{nx}", body.group(0), flags=re.M)
    return lna[:body.start()] + new + lna[body.end():]


def test_drawn_law_refuses_a_size_the_stage_was_not_drawn_at(texts):
    """The gain stages' Q1 at Nx=3: no extraction of the stage drawn so is committed: the prediction stops, naming
    the map file and structure and the command that would draw it; at Nx=5 (the stage's own) it needs none."""
    with pytest.raises(estimate.EstimateError) as e:
        _predict((_with_nx(texts[0], "cascode", 3), texts[1]))
    msg = str(e.value)
    assert "estimate_from_stage.toml" in msg and "'cascode'" in msg and "--draw Q1:nx=3" in msg, msg
    assert "drawn/Q1_nx3" in msg, msg
    five = estimate.per_net(_predict((_with_nx(texts[0], "cascode", 5), texts[1])))
    stage = estimate.per_net(estimate.read("stage"))
    assert math.isclose(five["xcas2.e"], stage["e1"], rel_tol=1e-9)


def test_parse_draw_and_redrawn_refuse_bad_input():
    assert estimate.parse_draw("Q1:Nx=4") == (("Q1", "nx", 4.0),)
    assert estimate.parse_draw("Q2:nx=5, Q1:Nx=4") == (("Q1", "nx", 4.0), ("Q2", "nx", 5.0))
    assert estimate.drawn_path("stage", estimate.parse_draw("Q2:nx=5,Q1:nx=4")).name == "Q1_nx4_Q2_nx5.toml"
    for bad in ("Q1:Nx", "Q1=4", "Q1:Nx=four", "", "Q1:nx=4,"):
        with pytest.raises(estimate.EstimateError, match="needs <device>:<param>=<number>"):
            estimate.parse_draw(bad)
    with pytest.raises(estimate.EstimateError, match="a device named twice"):
        estimate.parse_draw("Q1:nx=4,q1:nx=3")
    text = "XQ1 m b e gnd npn13G2 Nx=5\nXQ2 c v m gnd npn13G2 Nx=4\n"
    two = estimate.redrawn(text, estimate.parse_draw("Q1:nx=4,Q2:nx=5"))
    assert "XQ1 m b e gnd npn13G2 Nx=4" in two and "XQ2 c v m gnd npn13G2 Nx=5" in two
    assert "QQ1 m b e gnd npn13G2 le=900e-9 Nx=3 m=1" in estimate.redrawn(
        "QQ1 m b e gnd npn13G2 le=900e-9 Nx=5 m=1\n", (("Q1", "nx", 3.0),), lvs=True)
    with pytest.raises(estimate.EstimateError, match="0 lines of the simulation netlist carry Q9"):
        estimate.redrawn(text, (("Q9", "nx", 4.0),))


def test_draw_command_with_a_wrong_device_says_so():
    import subprocess
    import sys
    r = subprocess.run([sys.executable, "-m", "lumnet", "estimate", "stage", "--draw", "Q9:nx=4"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 2 and "Q9" in r.stdout and "Traceback" not in r.stdout + r.stderr, r.stdout + r.stderr


DRAWN = sorted((ROOT / "circuits/stage/drawn").glob("*.toml"))


@pytest.mark.parametrize("path", DRAWN, ids=[p.stem for p in DRAWN])
def test_committed_drawn_extraction_is_fresh(path):
    """Each circuits/stage/drawn/<sizes>.toml is the stage drawn at those sizes (its name), kit DRC clean, LVS
    matched against the schematic so edited, and extracted again now (the stage estimate's tolerance); a copy off
    by 30 % on the redrawn devices' nets fails the same comparison."""
    from lumnet import signoff
    nokit(kit.SPICEINIT, kit.XSCHEMRC, kit.DRC_SCRIPT, kit.LVS_DECK, tools=("ngspice", "xschem", "klayout"),
          python=True)
    draw = estimate.parse_draw(",".join(re.sub(r"^(Q\w+?)_nx(\d+)$", r"\1:nx=\2", x)
                                        for x in re.findall(r"Q\w+?_nx\d+", path.stem)))
    assert estimate.drawn_path("stage", draw) == path
    fresh, lay = signoff.redrawn_extraction("stage", draw, OUT / f"drawn_{path.stem}")
    assert fresh is not None, f"DRC {lay['drc'].summary()}; {lay['lvs'].summary()}"
    committed = estimate.read("stage", path)
    assert estimate.compare(committed, fresh) == []
    off = {k: c * (1.3 if {"e1", "c2"} & set(k) else 1.0) for k, c in committed.items()}
    assert estimate.compare(off, fresh) != []
