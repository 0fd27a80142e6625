"""Where the IHP SG13G2 kit lives, and what a tool needs to see it.

Every caller that needs the kit asks `require(...)`; a missing piece raises `NoKit`
naming the missing path, which the tests turn into a `nokit` skip.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"


class NoKit(RuntimeError):
    """The kit (or a tool of it) is not where it should be."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    return pdk_root() / KIT


def path(rel: str) -> Path:
    """A path inside the kit, e.g. path('libs.tech/ngspice/.spiceinit')."""
    return kit_dir() / rel


SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODELS = "libs.tech/ngspice/models"
KLAYOUT_TECH = "libs.tech/klayout"
DRC_SCRIPT = "libs.tech/klayout/tech/drc/run_drc.py"
LVS_SCRIPT = "libs.tech/klayout/tech/lvs/run_lvs.py"
LVS_DECK = "libs.tech/klayout/tech/lvs/sg13g2.lvs"
XSCHEMRC = "libs.tech/xschem/xschemrc"
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"

TOOLS = {"ngspice": "ngspice", "xschem": "xschem", "klayout": "klayout"}


def require(*rels: str, tools: tuple[str, ...] = ()) -> None:
    """Raise NoKit naming the first kit file or tool that is missing."""
    for rel in rels:
        p = path(rel)
        if not p.exists():
            raise NoKit(f"nokit: {p} not found (PDK_ROOT={pdk_root()})")
    for t in tools:
        if shutil.which(t) is None:
            raise NoKit(f"nokit: tool '{t}' not on PATH")


def python_exe() -> str:
    """The Python that has the klayout module, for the kit's run_drc.py / run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(exe).exists():
        raise NoKit(f"nokit: PYTHON_EXE {exe} not found")
    return exe


def run_script(code: str, arg: str, timeout: int = 600) -> tuple[str | None, str]:
    """Run `code` (a script using klayout.db) in the kit's Python with one argument (a JSON job). The script says
    `OK <payload>` on success and `ERR <why>` on bad input. Returns (the payload of its OK line, None when there is
    none or it failed; its ERR text, else the tail of what it printed)."""
    p = subprocess.run([python_exe(), "-c", code, arg], capture_output=True, text=True, env=env(), timeout=timeout)
    msg = (p.stdout + p.stderr).strip()
    ok = [ln[3:] for ln in msg.splitlines() if ln.startswith("OK ")]
    err = [ln[4:] for ln in msg.splitlines() if ln.startswith("ERR ")]
    if p.returncode != 0 or not ok:
        return None, err[0] if err else msg[-400:]
    return ok[0], ""


def env() -> dict[str, str]:
    """Environment for every kit tool: PDK set to the IHP kit, one thread, KLayout PCells found, and a TMPDIR of
    its own: the kit's PCell library writes and deletes fixed-name files in the temporary folder (e.g.
    via_stack_code_pre.py) at every KLayout run, so two runs at once that share it collide (a PCell comes back
    'not found'). Each call gets a fresh, empty folder (left behind: the kit deletes what it writes)."""
    e = dict(os.environ)
    e["TMPDIR"] = tempfile.mkdtemp(prefix="lumnet-kit-")
    e["PDK_ROOT"] = str(pdk_root())
    e["PDK"] = KIT
    e["OMP_NUM_THREADS"] = "1"
    e["KLAYOUT_PATH"] = str(path(KLAYOUT_TECH))
    return e


def empty_run_folder(folder: Path, marker: str, error: type[Exception], kind: str, advice: str) -> None:
    """Make `folder` an empty run folder of one tool: create it, or empty one that an earlier run of that tool made
    (it holds `marker`). A folder that holds anything else is refused (`error`): it is no `kind`, and emptying it
    could remove another step's files."""
    folder = Path(folder)
    if folder.is_dir() and any(folder.iterdir()):
        if not (folder / marker).is_file():
            raise error(f"{folder}: not empty and not a {kind} (no {marker}): refusing to empty it{advice}")
        shutil.rmtree(folder)
    elif folder.exists() and not folder.is_dir():
        raise error(f"{folder}: a file, not a run folder")
    folder.mkdir(parents=True, exist_ok=True)
