"""Run ngspice in batch: one run folder per run, one thread, the kit's .spiceinit beside the deck.

A deck writes its results with `wrdata <name>.dat ...` into its run folder; `read_wrdata` reads them back.
The run folder is emptied before each run: what is read after it was written by that run, never a stale file of an
earlier one. A run that cannot be trusted raises `SimError` naming the deck and what is wrong or missing: a deck
that does not parse (with its line), a non-zero exit, an error line of ngspice's (a `meas` that failed, a vector or
variable that does not exist, a singular matrix, ...), a result file that is missing, empty, short of its rows or
columns, or holds a value that is not a number.
"""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

TIMEOUT_S = 900  # a hung simulator is a failure, never a silent pass


class SimError(RuntimeError):
    """ngspice did not parse, did not converge, or wrote nothing."""


@dataclass
class Run:
    deck: Path
    folder: Path
    stdout: str

    def dat(self, name: str, rows: int | None = None, columns: int | None = None) -> np.ndarray:
        return read_wrdata(self.folder / name, deck=self.deck, rows=rows, columns=columns)


_ERR = re.compile(r"(error|Error|ERROR)[^\n]*", re.M)
_FATAL = ("no such vector", "could not find", "unknown subckt", "unknown model", "timestep too small",
          "singular matrix", "doAnalyses: iteration limit", "cannot open", "not found", "unable to find",
          "no such variable")
# ngspice's own error lines ("Error: ...", "Fatal error: ..."; it exits 0 after most of them in batch mode) and a
# `meas` that found no value ("meas tran pk max v(x) ... failed!": the variable it should set does not exist and
# an `echo $&pk` prints nothing). A note that gmin or source stepping failed is not one: ngspice goes on to the
# next method and says so when all fail ("... could not be simulated", "timestep too small").
_ERROR_LINE = re.compile(r"^\s*(?:fatal\s+)?error\b|^\s*meas\b.*\bfailed!?\s*$", re.I)
# a `meas` over a window that the sweep does not reach reads 0 with its window reversed ("from= 2e-09 to= 1e-09")
_MEAS_WINDOW = re.compile(r"^\s*(\S+)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)", re.M)
MARKER = ".spiceinit"       # what every run folder holds: a folder without it is not one of ours


def jobs() -> int:
    """How many ngspice processes may run at once (LUMNET_JOBS, else the cores this process may use)."""
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    return max(1, int(os.environ.get("LUMNET_JOBS", cores)))


ONE_THREAD = ("\n* LUMNET: one thread per ngspice run. OMP_NUM_THREADS=1 is not enough: ngspice 45 sets its own OpenMP\n"
              "* thread count (num_threads) to the cores it may use; two such runs on two cores spin on each other\n"
              "* (a 10 s .tran took 4 min).\nset num_threads=1\n")


def empty_folder(folder: Path) -> None:
    """Make `folder` an empty run folder: create it, or empty one that an earlier run made (it holds our
    .spiceinit). A folder that holds anything else is refused (SimError): it is no run folder, and emptying it
    could remove inputs of another step."""
    kit.empty_run_folder(folder, MARKER, SimError, "run folder", " for a run; give each run a folder of its own")


def prepare(folder: Path) -> None:
    """An empty run folder with the kit's .spiceinit beside the deck, and one thread per run."""
    kit.require(kit.SPICEINIT, kit.MODELS, tools=("ngspice",))
    empty_folder(folder)
    (folder / MARKER).write_text(kit.path(kit.SPICEINIT).read_text() + ONE_THREAD)


def run(deck_text: str, folder: Path, name: str = "deck.sp", files: dict[str, str] | None = None) -> Run:
    """Write the deck (and `files`: name -> text, inputs the deck includes from its folder) into its own run
    folder, emptied first, and run ngspice there in batch mode."""
    folder = Path(folder)
    prepare(folder)
    for fname, text in (files or {}).items():
        (folder / fname).write_text(text)
    deck = folder / name
    deck.write_text(deck_text)
    try:
        p = subprocess.run(["ngspice", "-b", name], cwd=folder, env=kit.env(), capture_output=True,
                           text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{deck}: ngspice did not finish within {TIMEOUT_S} s") from e
    out = p.stdout + p.stderr
    (folder / (deck.stem + ".log")).write_text(out)
    check(out, deck, p.returncode)
    return Run(deck, folder, out)


def check(out: str, deck: Path, rc: int) -> None:
    """Turn ngspice's own complaints into one clear SimError naming deck and line: a deck that does not parse, a
    non-zero exit, a fatal message, an error line, a `meas` that failed or read a window off the sweep."""
    lines = out.splitlines()
    m = re.search(r"[Ee]rror on line (\d+)", out)
    if m:
        n = int(m.group(1))
        raise SimError(f"{deck}:{n}: ngspice could not parse the deck: "
                       + " | ".join(ln.strip() for ln in lines if "rror" in ln)[:400])
    bad = [ln for ln in lines if any(f in ln.lower() for f in _FATAL) or _ERROR_LINE.search(ln)]
    if rc != 0 or bad:
        fatal = list(dict.fromkeys(ln.strip() for ln in lines if ln.lower().startswith("fatal error")))
        why = " | ".join(dict.fromkeys(fatal + [ln.strip() for ln in (bad or [ln for ln in lines if _ERR.search(ln)]
                                                                       or lines[-5:])]))
        raise SimError(f"{deck}: ngspice failed (exit {rc}): {why[:500]}")
    for name, t_from, t_to in _MEAS_WINDOW.findall(out):
        try:
            reversed_ = float(t_from) > float(t_to)
        except ValueError:
            raise SimError(f"{deck}: meas {name}: window from={t_from} to={t_to} does not read") from None
        if reversed_:
            raise SimError(f"{deck}: meas {name}: its window from={t_from} to={t_to} lies off the sweep (no value)")


def read_wrdata(path: Path, deck: Path | None = None, rows: int | None = None,
                columns: int | None = None) -> np.ndarray:
    """Read a wrdata file: columns (x, y) pairs; complex vectors give (x, re, im). SimError (naming the deck and
    the file) when it is missing, empty, does not read as numbers, holds a value that is not a finite number, or
    has other than `rows` rows or fewer than `columns` columns (where the caller knows them)."""
    path = Path(path)
    where = f"{deck or path}: {path.name}"
    if not path.exists():
        raise SimError(f"{deck or path}: ngspice wrote no {path.name} (analysis failed?)")
    if not path.read_text().strip():
        raise SimError(f"{where} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise SimError(f"{where} does not read as numbers: {e}") from None
    if data.size == 0:
        raise SimError(f"{where} is empty")
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        r, c = bad[0]
        raise SimError(f"{where}: {len(bad)} values are not finite numbers (the first in row {r + 1}, "
                       f"column {c + 1}: {data[r, c]})")
    if rows is not None and data.shape[0] != rows:
        raise SimError(f"{where}: {data.shape[0]} rows, the deck asks for {rows}")
    if columns is not None and data.shape[1] < columns:
        raise SimError(f"{where}: {data.shape[1]} columns, the deck writes {columns}")
    return data


def run_many(items: list[tuple[str, Path, str]]) -> list[Run]:
    """Run several decks, each in its own folder, at most `jobs()` at a time (results in order)."""
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        return list(pool.map(lambda it: run(*it), items))
