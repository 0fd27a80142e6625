"""Draw a block's layout (layout/<block>.py in KLayout, kit PCells) and render a picture of it.

    gds, side = layout.build(netlist, "build/stage/layout")             # the signed-off layout
    layout.render_png(gds, "build/datasheet/layout.png", "stage")

The generator runs as `klayout -zz -r layout/<block>.py -rd netlist=... -rd out=... -rd sidecar=...` with
KLAYOUT_PATH set by kit.env() (without it the SG13_dev PCells silently come back empty) and TMPDIR a folder of its
own (the kit's PCell code writes fixed names in /tmp). It writes the GDS and a JSON sidecar (lines with their nets,
end points and L/W, pins, devices, bounding box) that the flow reads. `generator` runs another copy of the script
(lumnet/faults.py draws a planted fault with a patched copy of layout/ in the fault's own folder).
"""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

from . import ROOT, kit

GENERATORS = ROOT / "layout"
TIMEOUT_S = 900


class LayoutError(RuntimeError):
    """The generator refused the netlist or did not run; the message names the file."""


def build(netlist: str | Path, folder: str | Path, block: str = "stage",
          generators: str | Path = GENERATORS) -> tuple[Path, dict]:
    """Draw `block` from its simulation netlist into folder/<block>.gds with <generators>/<block>.py (default: the
    project's layout/); returns the GDS and the sidecar."""
    kit.require(kit.KLAYOUT_TECH, tools=("klayout",))
    script = Path(generators) / f"{block}.py"
    if not script.is_file():
        raise LayoutError(f"{script}: no layout generator for block '{block}'")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds, side = folder / f"{block}.gds", folder / f"{block}.json"
    for f in (gds, side):
        f.unlink(missing_ok=True)
    cmd = ["klayout", "-zz", "-r", str(script), "-rd", f"netlist={Path(netlist).resolve()}",
           "-rd", f"out={gds}", "-rd", f"sidecar={side}"]
    tmp = folder / "tmp"
    tmp.mkdir(exist_ok=True)
    env = dict(kit.env(), TMPDIR=str(tmp))
    try:
        p = subprocess.run(cmd, cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"{script}: did not finish in {TIMEOUT_S} s") from None
    out = (p.stdout + p.stderr).strip()
    (folder / "generator.out").write_text(out + "\n")
    if p.returncode != 0 or not gds.is_file() or not side.is_file():
        err = [ln for ln in out.splitlines() if "error" in ln.lower()]
        raise LayoutError(f"{script} on {netlist}: {err[-1] if err else out[-600:]}")
    return gds, json.loads(side.read_text())


_RENDER = r"""
import sys
import klayout.lay as lay
gds, png, cell = sys.argv[1:4]
v = lay.LayoutView()
v.load_layout(gds, True)
v.max_hier()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
ly = v.cellview(0).layout()
for c in ly.each_cell():
    if c.name == cell:
        v.select_cell(c.cell_index(), 0)
v.zoom_fit()
v.save_image(png, 1400, 1000)
print("OK")
"""


def render_png(gds: str | Path, png: str | Path, cell: str) -> Path:
    """A PNG of `cell` (all layers, kit layer colours where KLayout finds them)."""
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run([kit.python_exe(), "-c", _RENDER, str(gds), str(png), cell], env=kit.env(),
                       capture_output=True, text=True, timeout=300)
    if p.returncode != 0 or not png.is_file():
        raise LayoutError(f"picture of {gds}: {(p.stdout + p.stderr).strip()[-400:]}")
    return png
