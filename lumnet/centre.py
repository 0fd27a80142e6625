"""Centre a block on its table: Nelder-Mead over the sizes its `circuits/<block>/centre.toml` frees, maximising a
soft minimum of the margins of the table's binding .sp rows over the listed corners and views
(-tau ln sum exp(-m / tau): the worst margin leads, the next ones still count, so a row that no size can help does not
drag the others to their limits). Each margin is divided by its aim (centre.toml [aim]: 2 dB of S21, 10 GHz of band
edge, ... ; 1 when none is set), so rows in dB and in GHz weigh alike. Views: the ones centre.toml names (the LNA:
the schematic as drawn and annotated with its layout estimate), else the view the sign-off gates first.
Deterministic: a fixed start (the schematic as drawn), an initial simplex drawn from a fixed seed (scipy, numpy's
default_rng(seed)) and a budget counted in evaluations, never in seconds.

`method = "slp"` in centre.toml: sequential linear programming on the worst margin itself (max t subject to every
margin >= t, each margin linearised by one-sided differences of one grid step, a box trust region that grows on a step that delivers and halves on one that does not; scipy's linprog). Where two
rows trade against each other (the LNA's upper band edge on one view against its gain on the other) the soft
minimum's simplex stalls on the ridge; the linear programme walks along it. Sizes move off the grid while it runs and
are put on the grid at the end (the margins reported are the gridded ones).

    python -m lumnet centre stage [--evals 150] [--write]
    python -m lumnet centre lna --evals 600 --write

A size is named `inst` (the block's own schematic) or `cell/inst` (an instance inside the subcircuit `cell`, drawn in
circuits/<block>/<cell>.sch). `--write` puts the result into the schematics (each size on its instance line); for a
block with a layout, the layout and its estimate then follow with `python -m lumnet estimate <block>`.
"""
from __future__ import annotations

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import BUILD, ROOT, benches, estimate, ngspice, spec

CIRCUITS = ROOT / "circuits"


class CentreError(ValueError):
    """A centre.toml or a schematic that does not fit: names the file and the instance."""


@dataclass(frozen=True)
class Param:
    inst: str          # instance name in the schematic (Tla, Cs, ...)
    kind: str          # "line" (its l, um) or "cap" (the side of a square cmim, um)
    lo: float
    hi: float
    grid: float        # the layout's grid for this size (um)
    cell: str = ""     # the subcircuit that holds the instance ("" : the block itself)

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.inst}" if self.cell else self.inst


def _param(p: dict) -> Param:
    cell, _, inst = p["inst"].rpartition("/")
    return Param(inst, p["kind"], float(p["lo"]), float(p["hi"]), float(p.get("grid", 0.5)), cell)


REFUSED_KEYS = {"faults", "fault_miss_db", "target"}


def load(block: str) -> tuple[list[Param], dict]:
    path = CIRCUITS / block / "centre.toml"
    try:
        d = tomllib.loads(path.read_text())
        params = [_param(p) for p in d["param"]]
    except FileNotFoundError:
        raise CentreError(f"{path}: no centring set-up for {block}") from None
    except (KeyError, tomllib.TOMLDecodeError) as e:
        raise CentreError(f"{path}: {e}") from None
    refused = sorted(set(d) & REFUSED_KEYS)
    if refused:
        raise CentreError(f"{path}: {', '.join(refused)}: the optimiser knows no planted fault and no limit but the "
                          "table's (a design is never held weaker so that a fault gets caught; a limit never changes)")
    return params, d


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    """Where the subcircuit `cell` sits in a netlist ("" : the whole text)."""
    if not cell:
        return 0, len(text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise CentreError(f"no .subckt {cell} in the netlist")
    return m.start(), m.end()


def _inst_line(text: str, inst: str, cell: str = "") -> re.Match:
    a, b = _cell_span(text, cell)
    m = re.compile(rf"^X{re.escape(inst)}\s.*$", re.M | re.I).search(text, a, b)
    if not m:
        raise CentreError(f"no instance X{inst} in the netlist" + (f" (.subckt {cell})" if cell else ""))
    return m


def read_value(text: str, p: Param) -> float:
    ln = _inst_line(text, p.inst, p.cell).group(0)
    if p.kind == "line":
        return float(re.search(r"\bl=([0-9.]+)u\b", ln).group(1))
    return float(re.search(r"\bw=([0-9.eE+-]+)", ln).group(1)) * 1e6


def resized(ln: str, p: Param, v: float) -> str:
    """One instance line (netlist or xschem) with its size set: a line's l=..u, a square cap's w= and l= (e-6)."""
    if p.kind == "line":
        return re.sub(r"\bl=[0-9.]+u\b", f"l={v:g}u", ln)
    return re.sub(r"\bl=[0-9.eE+-]+", f"l={v:g}e-6", re.sub(r"\bw=[0-9.eE+-]+", f"w={v:g}e-6", ln))


def set_value(text: str, p: Param, v: float) -> str:
    m = _inst_line(text, p.inst, p.cell)
    return text[:m.start()] + resized(m.group(0), p, v) + text[m.end():]


def snap(p: Param, v: float) -> float:
    return float(min(p.hi, max(p.lo, round(v / p.grid) * p.grid)))


def sp_rows(block: str) -> list[spec.Row]:
    """The binding rows one .sp run measures: the .sp rows, and a .noise row that the .sp noise gives too (the LNA's
    NF over the band: .sp and .noise agree within 0.01 dB, tests/test_lna_independent.py)."""
    return [r for r in spec.load(block).rows if r.binding and (r.bench == "sp" or (r.bench == "noise" and
                                                                                   r.id == "nf_band"))]


def margins(block: str, view: benches.View, corners: list[str], folder: Path, aims: dict | None = None) -> dict:
    """(row, corner) -> margin of every binding row an .sp run measures (sp_rows), positive when met, divided by
    the row's aim when `aims` names one (so that dB and GHz weigh alike)."""
    rows = sp_rows(block)
    aims = aims or {}
    with ThreadPoolExecutor(max_workers=ngspice.jobs()) as pool:
        res = dict(zip(corners, pool.map(lambda c: benches.run_sp(block, view, c, folder / c), corners)))
    return {(r.id, c): r.margin(res[c][r.id]) / float(aims.get(r.id, 1.0)) for r in rows for c in corners}


def _views(block: str, cfg: dict, folder: Path) -> list[benches.View]:
    from . import signoff
    names = cfg.get("views")
    if not names:
        return [signoff.schematic_view(block, folder / "view")]
    return [signoff.schematic_view(block, folder / f"view_{v}", annotate=(v == "annotated"), name=v) for v in names]


def all_margins(block: str, views: list[benches.View], corners: list[str], folder: Path, aims: dict,
                sweep: dict | None = None, limits: dict | None = None) -> dict:
    """(row, corner, view) -> margin over every view (each its own bench), all runs in one pool; `sweep` (points,
    f1, f2) replaces the block's .sp sweep (centre.toml [sweep]: a coarser one while centring)."""
    rows = sp_rows(block)
    tasks = [(v, c) for v in views for c in corners]
    with ThreadPoolExecutor(max_workers=ngspice.jobs()) as pool:
        res = list(pool.map(lambda t: benches.run_sp(block, t[0], t[1], folder / t[0].name / t[1], sweep), tasks))
    limits = limits or {}
    rows = [replace(r, limit=float(limits[r.id])) if r.id in limits else r for r in rows]
    return {(r.id, c, v.name): r.margin(d[r.id]) / float(aims.get(r.id, 1.0))
            for (v, c), d in zip(tasks, res) for r in rows}


def _nan_low(m: np.ndarray) -> np.ndarray:
    """A band edge off the sweep reads NaN (measure.band_edges): the band does not reach, which the optimiser scores
    as a bad point (-10 aims). A bench that could not run raises instead (lumnet.ngspice): never a number here. The
    optimiser proposes sizes; it gates nothing (the sign-off holds every figure, and a NaN fails its row there)."""
    return np.where(np.isnan(m), -10.0, m)


def centre(block: str, evals: int = 150, write: bool = False, only: list[str] | None = None) -> dict:
    """`only`: move just the sizes whose name starts with one of these (e.g. ["lna/", "cascode_mn2/"]: the input)."""
    from scipy.optimize import minimize
    params, cfg = load(block)
    if only:
        params = [p for p in params if any(p.name.startswith(o) for o in only)]
        if not params:
            raise CentreError(f"no size of {block} starts with {', '.join(only)}")
    corners = list(cfg.get("corners", ["typ", "hbt_bcs", "hbt_wcs"]))
    aims = dict(cfg.get("aim", {}))
    sweep = dict(cfg["sweep"]) if "sweep" in cfg else None
    limits: dict = {}                         # every row centred on the table's own limit (a limit never changes)
    folder = BUILD / block / "centre"
    views0 = _views(block, cfg, folder)
    text0 = views0[0].dut.read_text()
    x0 = np.array([read_value(text0, p) for p in params])
    span = np.array([p.hi - p.lo for p in params])
    count = {"n": 0}
    tau = float(cfg.get("tau_db", 0.25))

    plain = next((v for v in views0 if v.name == "schematic"), None)
    stage_text = None
    if cfg.get("repredict") and plain is not None:
        from . import xschem
        st = estimate.load_map(estimate.map_path(block))[0]["stage"]
        stage_text = xschem.netlist(CIRCUITS / st / f"{st}.sch", folder / "stage_sch").read_text()

    def views_of(x, tag: str) -> list[benches.View]:
        text = text0
        for p, v in zip(params, x):
            text = set_value(text, p, snap(p, v))
        d = folder / tag
        d.mkdir(parents=True, exist_ok=True)
        (d / "dut.spice").write_text(text)
        out = []
        for v in views0:
            bench = v.bench
            if v.name == "annotated" and stage_text is not None:
                # the annotated view with the estimate predicted for these sizes (a smaller cmim, less plate C)
                est = estimate.predict(block, lna_text=text, stage_text=stage_text)
                body = plain.bench.read_text()
                bench = d / "bench_annotated.spice"
                bench.write_text(body + estimate.spice(est, estimate.dut_pins(text, block), estimate.instance_pins(body)))
                bench = bench.resolve()
            out.append(benches.View(v.name, (d / "dut.spice").resolve(), bench, v.ce, v.hbts))
        return out

    method = str(cfg.get("method", "nelder-mead"))
    if method not in ("nelder-mead", "slp"):
        raise CentreError(f"{CIRCUITS / block / 'centre.toml'}: method {method!r}: nelder-mead or slp")
    on_grid = method != "slp"
    vectors: dict[tuple, np.ndarray] = {}

    def vector(x) -> np.ndarray:
        """The margins (rows x corners x views, in aims) at the sizes x (on the grid for Nelder-Mead). No planted
        fault enters: a design is never held weaker so that a fault gets caught (faults run in the sign-off)."""
        key = tuple((snap(p, v) if on_grid else float(min(p.hi, max(p.lo, round(v, 3))))) for p, v in zip(params, x))
        if key not in vectors:
            count["n"] += 1
            allm = all_margins(block, views_of(key, "eval"), corners, folder / "eval", aims, sweep, limits)
            vectors[key] = _nan_low(np.array([v for _, v in sorted(allm.items())]))
            if count["n"] % 25 == 0:
                print(f"centre {block}: {count['n']} evaluations, best so far "
                      f"{max(float(m.min()) for m in vectors.values()):.3f}", flush=True)
        return vectors[key]

    def worst(x) -> float:
        """Minus the soft minimum of the margins over rows, corners and views."""
        m = vector(x)
        return -float(m.min() - tau * np.log(np.sum(np.exp(-(m - m.min()) / tau))))

    if method == "slp":
        grid = np.array([p.grid for p in params])
        lo = np.array([p.lo for p in params])
        hi = np.array([p.hi for p in params])
        best = slp(vector, x0, lo, hi, grid, evals, lambda: count["n"],
                   lambda s: print(f"centre {block}: {s}", flush=True))
        best = np.array([snap(p, v) for p, v in zip(params, best)])
    else:
        worst(x0)
        rng = np.random.default_rng(int(cfg.get("seed", 20261217)))
        step = float(cfg.get("simplex_step", 0.08))
        simplex = [x0] + [x0 + np.eye(len(x0))[i] * step * span[i] * rng.choice((-1.0, 1.0)) for i in range(len(x0))]
        res = minimize(worst, x0, method="Nelder-Mead",
                       options={"maxfev": evals, "initial_simplex": np.array(simplex), "xatol": 0.25, "fatol": 0.005})
        best = np.array([snap(p, v) for p, v in zip(params, res.x)])
    m0 = all_margins(block, views_of(x0, "start"), corners, folder / "start", aims, limits=limits)
    m1 = all_margins(block, views_of(best, "best"), corners, folder / "best", aims, limits=limits)
    out = {"params": [(p.name, p.kind, float(a), float(b)) for p, a, b in zip(params, x0, best)],
           "aims": aims, "block": block,
           "worst_start": float(np.nanmin(list(m0.values()))), "worst_best": float(np.nanmin(list(m1.values()))),
           "evals": count["n"], "margins": (m0, m1), "corners": corners, "views": [v.name for v in views0]}
    if cfg.get("friis_corners"):
        # the hand analysis beside the simulation: each stage's gain and NF at the centred sizes (lumnet.friis)
        from . import friis
        bv = views_of(best, "best_friis")[0]
        text = bv.dut.read_text() + "\n" + bv.bench.read_text()
        out["friis"] = {c: friis.compare(text, c, folder / "friis" / c) for c in cfg["friis_corners"]}
    if write:
        write_sch(block, params, best)
    return out


def slp(vector, x0, lo, hi, grid, evals: int, used, say=lambda s: None, grow: float = 1.5,
        start_steps: float = 4.0, max_steps: float = 20.0, min_steps: float = 0.25) -> np.ndarray:
    """Sequential linear programming on the worst margin: at x, each margin m differenced one grid step along each
    size (J), then the linear programme max t s.t. m + J d >= t, |d_i| <= D_i, lo <= x + d <= hi (scipy linprog,
    HiGHS). A step whose worst margin rises is taken, and D grows by `grow` when it delivered at least half of what
    the programme predicted; otherwise D halves, down to `min_steps` grid steps, where it stops. `vector(x)` -> m;
    `used()` counts the evaluations so far: the budget `evals` stops it too. Returns the best x (off the grid)."""
    from scipy.optimize import linprog
    x = np.clip(np.asarray(x0, float), lo, hi)
    m = vector(x)
    delta = start_steps * grid
    n = len(x)
    while used() < evals:
        J = np.zeros((len(m), n))
        for i in range(n):
            xp = x.copy()
            xp[i] = x[i] + grid[i] if x[i] + grid[i] <= hi[i] else x[i] - grid[i]
            J[:, i] = (vector(xp) - m) / (xp[i] - x[i])
        moved = False
        while used() < evals and np.any(delta > min_steps * grid):
            bounds = [(max(-delta[i], lo[i] - x[i]), min(delta[i], hi[i] - x[i])) for i in range(n)] + [(None, None)]
            r = linprog(np.r_[np.zeros(n), -1.0], A_ub=np.c_[-J, np.ones(len(m))], b_ub=m, bounds=bounds,
                        method="highs")
            if r.status != 0:
                delta = delta / 2
                continue
            xn = np.clip(x + r.x[:n], lo, hi)
            mn = vector(xn)
            predicted, gained = r.x[-1] - m.min(), mn.min() - m.min()
            if gained > 0:
                if gained >= 0.5 * predicted:
                    delta = np.minimum(delta * grow, max_steps * grid)
                x, m, moved = xn, mn, True
                break
            delta = delta / 2
        say(f"{used()} evaluations, worst margin {m.min():.3f} (trust region {float(np.max(delta / grid)):.2f} steps)")
        if not moved:
            break
    return x


def write_sch(block: str, params: list[Param], values, sch: Path | None = None) -> list[Path]:
    """Each size onto its instance line (xschem attributes l=..u, w=/l=..e-6): a size of the block's own schematic
    into circuits/<block>/<block>.sch (or `sch`), a size `cell/inst` into circuits/<block>/<cell>.sch."""
    files: dict[Path, str] = {}
    for p, v in zip(params, values):
        f = Path(sch) if (sch and not p.cell) else CIRCUITS / block / f"{p.cell or block}.sch"
        if not f.exists():
            raise CentreError(f"{f}: no schematic for the size {p.name}")
        text = files.get(f) or f.read_text()
        pat = re.compile(rf"^(C \{{[^}}]*\}}[^{{]*\{{name={re.escape(p.inst)}\s[^\n]*)$", re.M)
        m = pat.search(text)
        if not m:
            raise CentreError(f"{f}: no instance named {p.inst}")
        files[f] = text[:m.start(1)] + resized(m.group(1), p, v) + text[m.end(1):]
    for f, text in files.items():
        f.write_text(text)
    return list(files)


def format_result(r: dict) -> str:
    lines = [f"{'size':<18}{'kind':<6}{'start um':>10}{'centred um':>12}"]
    lines += [f"{i:<18}{k:<6}{a:>10g}{b:>12g}" for i, k, a, b in r["params"]]
    m0, m1 = r["margins"]
    aims = r.get("aims", {})
    lines.append(f"\n{'row':<12}{'corner':<10}{'view':<11}{'margin start':>14}{'margin centred':>16}   "
                 f"(in units of the row's aim: {', '.join(f'{k} {v:g}' for k, v in aims.items()) or 'none'})")
    for key in sorted(m0):
        c = key[1] if len(key) > 1 else ""
        v = key[2] if len(key) > 2 else ""
        lines.append(f"{key[0]:<12}{c:<10}{v:<11}{m0[key]:>14.2f}{m1[key]:>16.2f}")
    if r.get("friis"):
        from . import friis
        hand = friis.load_hand()
        for c, fr in r["friis"].items():
            lines += ["", f"{r['views'][0]} view at the centred sizes:", friis.format_table(fr["stages"], hand, fr)]
    lines.append(f"\nworst margin {r['worst_start']:.2f} -> {r['worst_best']:.2f} after {r['evals']} evaluations "
                 f"(corners {', '.join(r['corners'])})")
    return "\n".join(lines)

