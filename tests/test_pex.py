"""Extraction step (lumnet/pex.py) on the small test cell tests/cases/pex_cell.py.

Needs the kit (else a `nokit` skip) and the kpex venv build/venv-kpex or LUMNET_KPEX (else a failure: CI
must install it).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from lumnet import kit, ngspice, pex

HERE = Path(__file__).resolve().parent
CELL_SCRIPT = HERE / "cases" / "pex_cell.py"
BAD_SPICE = HERE / "cases" / "pex_bad_device.spice"
WORK = pex.ROOT / "build" / "test_pex"
PINS = ["in", "out", "vb", "gnd"]
LINES = [pex.Line("l1", "l1_a", "l1_b", 40.0, 6.0)]
ENDS = [(10.0, 7.0, "l1_a"), (50.0, 7.0, "l1_b")]


def _need_kit() -> None:
    kit.require(kit.KLAYOUT_TECH, kit.SPICEINIT, kit.MODELS, tools=("klayout", "ngspice"))
    kit.python_exe()


def _need_kpex() -> None:
    why = ""
    try:
        pex.kpex_exe()
    except pex.KpexMissing as e:
        why = str(e)
    if why:
        pytest.fail(why, pytrace=False)


@pytest.fixture(scope="module")
def cell_gds() -> Path:
    _need_kit()
    WORK.mkdir(parents=True, exist_ok=True)
    gds = WORK / "pex_cell.gds"
    p = subprocess.run(["klayout", "-zz", "-r", str(CELL_SCRIPT), "-rd", f"out={gds}"], env=kit.env(),
                       capture_output=True, text=True, timeout=300)
    if p.returncode != 0 or not gds.exists():
        pytest.fail(f"{CELL_SCRIPT}: test cell not written: {(p.stdout + p.stderr)[-400:]}", pytrace=False)
    return gds


@pytest.fixture(scope="module")
def extracted(cell_gds):
    _need_kpex()
    text, run = pex.extract(cell_gds, "TOP", "pex_cell_pex", PINS, LINES, ENDS, "gnd", WORK / "x", threads=1)
    return text, run


def test_extraction_runs(extracted):
    text, run = extracted
    assert run.netlist.exists() and run.csv.exists()
    nl = pex.parse_spice(run.netlist, "TOP")
    models = sorted((m, tuple(sorted(p.items()))) for _, m, _, p in nl.devices)
    assert [m for m, _ in models] == ["cap_cmim", "npn13G2"]
    (_, q_nodes, q_prm), = [(d, n, p) for d, m, n, p in nl.devices if m == "npn13G2"]
    assert q_prm["Nx"] == "2" and len(q_nodes) == 4
    (c_prm,) = [p for _, m, _, p in nl.devices if m == "cap_cmim"]
    assert pex.spice_value(c_prm["w"]) == pytest.approx(6e-6) and pex.spice_value(c_prm["l"]) == pytest.approx(6e-6)
    assert nl.caps and all(0 < c < 1e-13 for *_, c in nl.caps)


def test_line_end_nets_named(extracted):
    text, run = extracted
    nl = pex.parse_spice(run.netlist, "TOP")
    labels = {a for p in nl.pins for a in p.split("|")}
    assert {"l1_a", "l1_b", "in", "out", "vb", "gnd"} <= labels
    # the line body is gone: its two ends are different nets (l1_b shares the out pad)
    assert not any({"l1_a", "l1_b"} <= set(p.split("|")) for p in nl.pins)
    (q_nodes,) = [n for _, m, n, _ in nl.devices if m == "npn13G2"]
    assert q_nodes[0] == "l1_a"                      # collector on the near end of the line
    assert re.search(r"^Xl1 l1_a out gnd cpw_w6 l=40u$", text, re.M)
    assert text.splitlines()[2] == ".subckt pex_cell_pex in out vb gnd"


def test_netlist_simulates_op(extracted):
    text, _ = extracted
    deck = f"""* post-layout test cell: .op
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
{text}
* stub line model for the test only
.subckt cpw_w6 a b g l=100u
R1 a b {{0.5*l/100u}}
C1 a g 5f
C2 b g 5f
.ends cpw_w6
X1 in out vb 0 pex_cell_pex
Vin in 0 0
Vout out 0 1.2
Vb vb 0 0.85
.control
op
wrdata op.dat i(vout) v(x1.l1_a)
.endc
.end
"""
    run = ngspice.run(deck, WORK / "op")
    d = run.dat("op.dat")
    ic = -d[0, 1]
    assert 1e-4 < ic < 1e-2, f"collector current {ic} A"
    assert d[0, 3] == pytest.approx(1.2, abs=0.01)


def test_line_end_off_metal_is_clear_error(cell_gds):
    with pytest.raises(pex.PexError, match=r"pex_cell\.gds.*l1_x at \(30, 30\)"):
        pex.extraction_copy(cell_gds, WORK / "bad.gds", "TOP", [(30.0, 30.0, "l1_x")])


def test_unknown_device_names_file_and_line():
    with pytest.raises(pex.PexError, match=r"pex_bad_device\.spice:4: device model 'nmos_foo'"):
        pex.parse_spice(BAD_SPICE, "TOP")


def test_floating_conductor_folded_exactly():
    """A node touching only capacitors (a resistor body under kpex) is removed by star-mesh reduction: the
    capacitance seen between the remaining nodes is unchanged (series 2 fF + 2 fF = 1 fF from a to b)."""
    caps = [("c1", "a", "x", 2e-15), ("c2", "x", "b", 2e-15), ("c3", "a", "b", 0.5e-15)]
    out, folded = pex.fold_floating(caps, {"a", "b"})
    assert folded == ["x"]
    assert len(out) == 1 and {out[0][1], out[0][2]} == {"a", "b"}
    assert out[0][3] == pytest.approx(1.5e-15)


def test_layout_estimate_maps_extracted_nets():
    """Extracted nets get schematic names from line ends, pins and uniquely matched devices; C to an unnamed net
    goes to ground from the named side; the estimate round-trips through its file and lands on x1.<net>."""
    from lumnet import BUILD, estimate
    pex_text = ("X_1 pex_3 Tl_a e gnd npn13G2 Nx=5\nCa Tl_a gnd 1f\nCb pex_3 Tl_b 2f\nCc pex_9 Tl_b 0.5f\n"
                "Cd pex_9 pex_10 3f\nCe out Tl_a 0.25f\n")
    sch_text = ".subckt blk in out gnd\nXQ1 m b e gnd npn13G2 Nx=5\n.ends\n"
    lines = [{"name": "Tl", "nets": ["b", "c"]}]
    caps = estimate.from_extraction(pex_text, lines, ["in", "out", "gnd"], sch_text)
    assert caps == pytest.approx({("b", "gnd"): 1e-15, ("c", "m"): 2e-15, ("c", "gnd"): 0.5e-15,
                                  ("b", "out"): 0.25e-15})
    f = estimate.write("blk", caps, "a test", BUILD / "test_estimate" / "est.toml")
    assert estimate.read("blk", f) == pytest.approx(caps)
    text = estimate.spice(caps, ["in", "out", "gnd"], ["p1", "p2", "0"])
    assert "x1.c x1.m 2e-15" in text and "x1.b p2 2.5e-16" in text
    assert estimate.compare(caps, {k: v * 1.1 for k, v in caps.items()}) == []
    assert estimate.compare(caps, {k: v * 2 for k, v in caps.items()})


# --------------------------------------------------------------------------------------------- cannot run: fails
# kpex replaced by a script (LUMNET_KPEX) that exits 0 and writes what each case says: no fallback to an older
# netlist, no stale one, no empty one; the run folder emptied first.
def _fake_kpex(tmp_path, monkeypatch, body: str) -> Path:
    exe = tmp_path / "fake_kpex.sh"
    exe.write_text("#!/bin/sh\n# a stand-in for kpex in tests/test_pex.py: exits 0\n" + body + "\nexit 0\n")
    exe.chmod(0o755)
    monkeypatch.setenv("LUMNET_KPEX", str(exe))
    return exe


def _old_run(out: Path) -> Path:
    """What an earlier, good run left: its log and its netlist."""
    net = out / "cell__TOP" / "TOP_k25d_pex_netlist.spice"
    net.parent.mkdir(parents=True)
    (out / pex.LOG_NAME).write_text("an earlier run\n")
    net.write_text(".subckt TOP a b\nC1 a b 1f\n.ends TOP\n")
    return net


def test_kpex_writing_nothing_fails_and_no_older_netlist_is_taken(tmp_path, monkeypatch):
    kit.require(tools=("klayout",))
    _fake_kpex(tmp_path, monkeypatch, "")
    out = tmp_path / "kpex"
    old = _old_run(out)
    with pytest.raises(pex.PexError, match=r"kpex/cell__TOP: kpex wrote no TOP_k25d_pex_netlist\.spice"):
        pex.run_kpex(tmp_path / "cell.gds", "TOP", out)
    assert not old.exists(), "the earlier run's netlist must be gone before the run"
    assert (out / pex.LOG_NAME).read_text().startswith(str(tmp_path / "fake_kpex.sh"))


def test_kpex_netlist_older_than_the_run_fails(tmp_path, monkeypatch):
    kit.require(tools=("klayout",))
    # the stand-in writes the netlist with a time stamp of 2020 (a file copied in from elsewhere)
    _fake_kpex(tmp_path, monkeypatch, 'd="$(pwd)/cell__TOP"; mkdir -p "$d"; '
                                      'printf ".subckt TOP a b\\n.ends TOP\\n" > "$d/TOP_k25d_pex_netlist.spice"; '
                                      'touch -d "2020-01-01 00:00:00" "$d/TOP_k25d_pex_netlist.spice"')
    with pytest.raises(pex.PexError, match=r"kpex/cell__TOP: TOP_k25d_pex_netlist\.spice is older than this run "
                                           r"\(written 2020-01-01"):
        pex.run_kpex(tmp_path / "cell.gds", "TOP", tmp_path / "kpex")


def test_kpex_empty_netlist_fails(tmp_path, monkeypatch):
    kit.require(tools=("klayout",))
    _fake_kpex(tmp_path, monkeypatch, 'd="$(pwd)/cell__TOP"; mkdir -p "$d"; : > "$d/TOP_k25d_pex_netlist.spice"')
    with pytest.raises(pex.PexError, match=r"kpex/cell__TOP: TOP_k25d_pex_netlist\.spice is empty"):
        pex.run_kpex(tmp_path / "cell.gds", "TOP", tmp_path / "kpex")


def test_kpex_good_stand_in_passes(tmp_path, monkeypatch):
    """The same stand-in writing a fresh netlist: read, from this run's folder."""
    kit.require(tools=("klayout",))
    _fake_kpex(tmp_path, monkeypatch, 'd="$(pwd)/cell__TOP"; mkdir -p "$d"; '
                                      'printf ".subckt TOP a b\\nC1 a b 1f\\n.ends TOP\\n" > "$d/TOP_k25d_pex_netlist.spice"')
    run = pex.run_kpex(tmp_path / "cell.gds", "TOP", tmp_path / "kpex")
    assert run.netlist == tmp_path / "kpex" / "cell__TOP" / "TOP_k25d_pex_netlist.spice"
    assert pex.parse_spice(run.netlist, "TOP").caps == [("C1", "a", "b", pytest.approx(1e-15))]


def test_kpex_folder_that_is_not_ours_is_refused(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "stage.gds").write_bytes(b"\0")
    with pytest.raises(pex.PexError, match=r"layout: not empty and not a kpex run folder \(no kpex_run\.log\)"):
        pex.empty_run_folder(tmp_path / "layout")
    assert (tmp_path / "layout" / "stage.gds").exists()


@pytest.mark.parametrize("text, words", [
    (None, r"none\.spice: no such netlist"),
    ("", r"none\.spice: empty netlist"),
    (".subckt TOP a b\nC1 a b 1f\n", r"none\.spice: \.subckt TOP has no \.ends: the netlist is cut short"),
    (".subckt OTHER a b\n.ends\n", r"none\.spice: no \.subckt TOP"),
    (".subckt TOP a b\nC1 a b abc\n.ends\n", r"none\.spice:2: capacitor value not understood"),
])
def test_kpex_netlist_missing_empty_or_cut(tmp_path, text, words):
    path = tmp_path / "none.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pex.PexError, match=words):
        pex.parse_spice(path, "TOP")


def test_unparsed_netlist_line_fails_the_subcircuit(tmp_path):
    """A line of a kind the post-layout netlist does not model (an inductor) is no silent drop: subckt refuses it."""
    path = tmp_path / "x.spice"
    path.write_text(".subckt TOP a b\nC1 a b 1f\nL1 a b 1p\n.ends\n")
    nl = pex.parse_spice(path, "TOP")
    with pytest.raises(pex.PexError, match=r"lines the post-layout netlist does not model: \['x\.spice:3: L1 a b 1p'\]"):
        pex.subckt(nl, "top", ["a", "b"], [], "gnd", source=str(path))
