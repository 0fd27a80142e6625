"""The block's datasheet, written by the sign-off job from its Report (lumnet/signoff.py).

    write(rep, png=None, out=None)

- the LNA (rep.block == "lna"): build/datasheet.md, plots in build/datasheet/: S-parameters and NF over the
  corners with the band and each limit where it applies, S11 and S22 on a Smith chart, mu over 1-300 GHz, Pout and
  gain against Pin with the 1 dB point, the Monte Carlo histograms, the per-stage Friis table, the moonshot and
  stretch rows, the unmet list, the milestone, the table for every view with the views' differences, and a
  Touchstone file of the typical S-parameters per view;
- any other block (the stage): build/datasheet-<block>.md, plots in build/datasheet-<block>/.

Every plot draws one colour per corner (corner_colour: the same in every plot) and one line style per view
(VIEW_STYLE: schematic dotted, annotated solid, extracted dashed).
"""
from __future__ import annotations

import importlib
import math
import shutil
import zlib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from . import BUILD, measure, spec, unmet  # noqa: E402

VIEW_STYLE = {"schematic": ":", "annotated": "-", "extracted": "--"}
STYLE = VIEW_STYLE                                   # the stage's plots use this name
CORNER_COLOURS = {"typ": "#000000",
                  "hbt_bcs": "#1f77b4", "hbt_wcs": "#17becf",     # HBT: blue, cyan
                  "cap_bcs": "#2ca02c", "cap_wcs": "#a6a600",     # MIM cap: green, olive
                  "res_bcs": "#d62728", "res_wcs": "#ff7f0e"}     # rppd: red, orange
_SPARE = ("#9467bd", "#8c564b", "#e377c2", "#7f7f7f")
LIMIT = "#c00000"                                    # every limit drawn in this red
BAND_HZ = (125e9, 155e9)                             # the statement of work's band
F0_HZ = 140e9                                        # the statement of work's spot frequency
Z0 = 50.0


def corner_colour(corner: str) -> str:
    """The corner's colour in every plot; a corner not in the table gets a fixed one of the spares."""
    return CORNER_COLOURS.get(corner) or _SPARE[zlib.crc32(corner.encode()) % len(_SPARE)]


def _lw(corner: str) -> float:
    return 2.0 if corner == "typ" else 1.25


def _views(rep) -> list[str]:
    """The views the report holds, schematic -> annotated -> extracted."""
    got = {f.view for f in rep.figures} | {v for v, _ in rep.curves} | set(rep.mc)
    return sorted(got, key=lambda v: (list(VIEW_STYLE).index(v) if v in VIEW_STYLE else 99, v))


def _corner_key(c: str) -> int:
    return list(CORNER_COLOURS).index(c) if c in CORNER_COLOURS else 99


def _curves(rep, *keys: str):
    """(view, corner, data) for every curve set holding all keys, views and corners in a fixed order."""
    views = _views(rep)
    items = sorted(rep.curves.items(), key=lambda kv: (views.index(kv[0][0]), _corner_key(kv[0][1]), kv[0][1]))
    for (view, corner), d in items:
        if all(k in d and d[k] is not None for k in keys):
            yield view, corner, d


def _row(table: spec.Table, rid: str) -> spec.Row | None:
    try:
        return table.row(rid)
    except KeyError:
        return None


def _line(ax, x, y, view: str, corner: str, **kw):
    """One curve: colour by corner, style by view; gid 'view|corner' (colours_used reads it back)."""
    kw.setdefault("lw", _lw(corner))
    kw.setdefault("zorder", 3 if corner == "typ" else 2)              # typ on top of the corners
    return ax.plot(x, y, VIEW_STYLE.get(view, "-."), color=corner_colour(corner), gid=f"{view}|{corner}", **kw)


def colours_used(fig) -> dict[str, str]:
    """corner -> colour of every artist a plot drew for a corner (from the gid 'view|corner')."""
    out = {}
    for a in fig.findobj(lambda a: isinstance(a.get_gid(), str) and "|" in a.get_gid()):
        c = a.get_gid().split("|")[1]
        col = a.get_color() if isinstance(a, Line2D) else a.get_edgecolor()
        out.setdefault(c, set()).add(matplotlib.colors.to_hex(col))
    return {c: s.pop() if len(s) == 1 else sorted(s) for c, s in out.items()}


def _legend(fig, rep, extra: list | None = None, loc: str = "outside right upper") -> None:
    """One legend for the figure: the corners' colours, the views' styles, then the limits and marks."""
    corners = sorted({c for _, c in rep.curves}, key=lambda c: (_corner_key(c), c))
    h = [Line2D([], [], color=corner_colour(c), lw=_lw(c), label=c) for c in corners]
    h += [Line2D([], [], color="0.3", ls=VIEW_STYLE.get(v, "-."), lw=1.5, label=f"{v} view") for v in _views(rep)]
    fig.legend(handles=h + (extra or []), loc=loc, fontsize=8, frameon=False)


def _band(ax, label: bool = False) -> None:
    """Frequency axis in GHz with the band shaded."""
    ax.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.88", zorder=0,
               label="125-155 GHz band" if label else None)
    ax.set_xlabel("frequency (GHz)")
    ax.grid(True, alpha=0.35)


def _limit_segment(ax, row: spec.Row | None, f1_hz: float, f2_hz: float) -> None:
    """A limit drawn over f1..f2 (a spot limit: a short bar with an arrow to the side that passes)."""
    if row is None:
        return
    x1, x2 = f1_hz / 1e9, f2_hz / 1e9
    ax.plot([x1, x2], [row.limit] * 2, color=LIMIT, lw=2.2, solid_capstyle="butt", zorder=5)
    if x2 - x1 < 10:
        ax.plot([(x1 + x2) / 2], [row.limit], "^" if row.op.startswith(">") else "v", color=LIMIT, ms=8, zorder=5)
    ax.annotate(f"{row.op} {row.limit:g} {row.unit}", (x2, row.limit), xytext=(4, 0), textcoords="offset points",
                ha="left", va="center", color=LIMIT, fontsize=8, zorder=6,
                bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="none", alpha=0.85))


def _limit_handle() -> Line2D:
    return Line2D([], [], color=LIMIT, lw=2.2, label="limit (where it applies)")


def _save(fig, out: Path) -> dict[str, str]:
    used = colours_used(fig)
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return used


def _ylim_band(ax, ys: list[np.ndarray], fs: list[np.ndarray], pad: float, floor: float | None = None) -> None:
    """y range from what the curves do in the widened band, so the band is read, not the out-of-band tails."""
    sel = [y[(f > 100e9) & (f < 180e9)] for y, f in zip(ys, fs)]
    sel = [s[np.isfinite(s)] for s in sel if len(s)]
    if sel and any(len(s) for s in sel):
        lo, hi = min(s.min() for s in sel if len(s)), max(s.max() for s in sel if len(s))
        ax.set_ylim(max(lo - pad, floor) if floor is not None else lo - pad, hi + pad)


# --------------------------------------------------------------------------------------------- LNA plots
def _edges_ghz(d: dict, f_hz, s21_db) -> tuple[float, float]:
    """The -3 dB edges in GHz: the rows' figures f3db_lo/f3db_hi (GHz) when the curves hold them, else measured."""
    lo, hi = d.get("f3db_lo"), d.get("f3db_hi")
    if lo is None or hi is None or not np.isfinite([lo, hi]).all():
        lo, hi = (x / 1e9 for x in measure.bandwidth_3db(f_hz, s21_db))
    return float(lo), float(hi)


def plot_sparams(rep, out: Path) -> dict[str, str]:
    """S21, S11, S22, S12 (dB) over the sweep; band shaded; S21's spot limit at 140 GHz and its -3 dB points,
    S11's limit over the band."""
    table = spec.load(rep.block)
    fig, axs = plt.subplots(2, 2, figsize=(12.5, 8.4), sharex=True, layout="constrained")
    axs = axs.ravel()
    keys = ("s21", "s11", "s22", "s12")
    ys = {k: [] for k in keys}
    fs = []
    for view, corner, d in _curves(rep, "f_hz", *keys):
        f = np.asarray(d["f_hz"])
        fs.append(f)
        for ax, k in zip(axs, keys):
            y = measure.db(d[k])
            ys[k].append(y)
            _line(ax, f / 1e9, y, view, corner)
        g = measure.db(d["s21"])
        lo, hi = _edges_ghz(d, f, g)
        pk = float(np.max(g)) - 3.0
        axs[0].plot([lo, hi], [pk, pk], "|", color=corner_colour(corner), ms=11, mew=1.6,
                    gid=f"{view}|{corner}")
    for ax, k in zip(axs, keys):
        _band(ax)
        ax.set_ylabel(f"|{k.upper()}| (dB)")
        ax.set_title(f"{k.upper()}", fontsize=10)
    for ax in axs:
        ax.xaxis.set_tick_params(labelbottom=True)
    if fs:
        axs[0].set_xlim(min(f.min() for f in fs) / 1e9, max(f.max() for f in fs) / 1e9)
        top = max(float(np.nanmax(y)) for y in ys["s21"])
        axs[0].set_ylim(top - 16, top + 3)
        _ylim_band(axs[1], ys["s11"], fs, 4, floor=-45)
        _ylim_band(axs[2], ys["s22"], fs, 4, floor=-45)
    _limit_segment(axs[0], _row(table, "s21_140"), F0_HZ - 3e9, F0_HZ + 3e9)
    _limit_segment(axs[1], _row(table, "s11_band"), *BAND_HZ)
    extra = [_limit_handle(), Line2D([], [], color="0.3", ls="none", marker="|", ms=11, mew=1.6,
                                     label="-3 dB points (S21)"),
             matplotlib.patches.Patch(color="0.88", label="125-155 GHz band")]
    _legend(fig, rep, extra)
    return _save(fig, out)


def plot_nf(rep, out: Path) -> dict[str, str]:
    """NF (IEEE) over the sweep from .sp noise (lines) and from .noise (markers: the row's source); the limit over
    the band."""
    table = spec.load(rep.block)
    fig, ax = plt.subplots(figsize=(10, 5.2), layout="constrained")
    ys, fs = [], []
    for view, corner, d in _curves(rep, "f_hz", "nf_db"):
        _line(ax, np.asarray(d["f_hz"]) / 1e9, d["nf_db"], view, corner)
        ys.append(np.asarray(d["nf_db"], float))
        fs.append(np.asarray(d["f_hz"]))
    for view, corner, d in _curves(rep, "f_noise_hz", "nf_noise_db"):
        f = np.asarray(d["f_noise_hz"]) / 1e9
        step = max(1, len(f) // 12)
        ax.plot(f[::step], np.asarray(d["nf_noise_db"])[::step], "o", mfc="none" if view == "schematic" else
                corner_colour(corner), color=corner_colour(corner), ms=4, gid=f"{view}|{corner}")
    _band(ax)
    row = _row(table, "nf_band")
    _limit_segment(ax, row, *BAND_HZ)
    if fs:
        _ylim_band(ax, ys, fs, 1.5, floor=0)
        if row is not None:
            lo, hi = ax.get_ylim()
            ax.set_ylim(lo, max(hi, row.limit + 1.5))
    ax.set_ylabel("noise figure, IEEE (T0 = 290 K) (dB)")
    extra = [_limit_handle(), Line2D([], [], color="0.3", ls="none", marker="o", ms=4, mfc="none",
                                     label=".noise (open: schematic)"),
             Line2D([], [], color="0.3", lw=1, label=".sp noise (lines)")]
    _legend(fig, rep, extra)
    return _save(fig, out)


def plot_smith(rep, out: Path) -> dict[str, str]:
    """S11 and S22 on Smith charts: the whole sweep thin, the band thick, 140 GHz a dot; S11's limit as the
    |S11| circle."""
    import skrf
    table = spec.load(rep.block)
    fig, axs = plt.subplots(1, 2, figsize=(13, 6.0), layout="constrained")
    for ax, k in zip(axs, ("s11", "s22")):
        skrf.plotting.smith(ax=ax, draw_labels=True)
        for a in ax.lines + ax.patches:                                 # the grid light, the data dark
            a.set_color("0.78") if isinstance(a, Line2D) else a.set_edgecolor("0.78")
            a.set_linewidth(0.6)
        for t in ax.texts:
            t.set_color("0.45")
            t.set_fontsize(7)
        for view, corner, d in _curves(rep, "f_hz", k):
            f, s = np.asarray(d["f_hz"]), np.asarray(d[k], complex)
            inb = (f >= BAND_HZ[0]) & (f <= BAND_HZ[1])
            _line(ax, s.real, s.imag, view, corner, lw=0.9, alpha=0.7)
            _line(ax, s[inb].real, s[inb].imag, view, corner, lw=2.2)
            s0 = np.interp(F0_HZ, f, s.real) + 1j * np.interp(F0_HZ, f, s.imag)
            ax.plot([s0.real], [s0.imag], "o", color=corner_colour(corner), ms=5, gid=f"{view}|{corner}")
        ax.set_title(f"{k.upper()}: reflection coefficient (Z0 = {Z0:g} ohm, normalised impedance grid)\n"
                     "thin: the sweep, thick: 125-155 GHz, dot: 140 GHz", fontsize=9)
    row = _row(table, "s11_band")
    if row is not None:
        r = 10 ** (row.limit / 20)
        t = np.linspace(0, 2 * np.pi, 361)
        axs[0].plot(r * np.cos(t), r * np.sin(t), color=LIMIT, lw=1.6)
        axs[0].annotate(f"|S11| = {row.limit:g} dB: in band inside", (0, r), xytext=(0, 6),
                        textcoords="offset points", ha="center", color=LIMIT, fontsize=8,
                        bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="none", alpha=0.85))
    _legend(fig, rep, [_limit_handle()])
    return _save(fig, out)


def plot_mu(rep, out: Path) -> dict[str, str]:
    """Edwards-Sinsky mu over 1-300 GHz with the line mu = 1 (the row mu_min's limit when the table has it)."""
    table = spec.load(rep.block)
    fig, ax = plt.subplots(figsize=(10, 5), layout="constrained")
    for view, corner, d in _curves(rep, "f_stab_hz", "mu"):
        _line(ax, np.asarray(d["f_stab_hz"]) / 1e9, d["mu"], view, corner)
    row = _row(table, "mu_min")
    lim = row.limit if row is not None else 1.0
    ax.axhline(lim, color=LIMIT, lw=2)
    ax.annotate(f"mu = {lim:g}: unconditionally stable above", (5, lim), xytext=(0, 4), textcoords="offset points",
                color=LIMIT, fontsize=8)
    _band(ax)
    ax.set_yscale("log")
    plain = matplotlib.ticker.FuncFormatter(lambda y, _: f"{y:g}")
    ax.yaxis.set_major_formatter(plain)
    ax.yaxis.set_minor_formatter(plain)
    ax.tick_params(axis="y", which="minor", labelsize=7)
    lo, hi = ax.get_ylim()
    ax.set_ylim(min(lo, 0.8 * lim), max(hi, 1.5 * lim))
    ax.set_xlim(0, 300)
    ax.set_ylabel("mu, Edwards-Sinsky (dimensionless; log scale)")
    _legend(fig, rep, [_limit_handle()])
    return _save(fig, out)


def plot_compression(rep, out: Path) -> dict[str, str]:
    """Pout and gain against available Pin at 140 GHz (.tran), the 1 dB point of each curve and the OP1dB limit."""
    table = spec.load(rep.block)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(12.5, 5), layout="constrained")
    for view, corner, d in _curves(rep, "pin_dbm", "pout_dbm"):
        pin, pout = np.asarray(d["pin_dbm"], float), np.asarray(d["pout_dbm"], float)
        _line(a1, pin, pout, view, corner, marker=".", ms=4)
        _line(a2, pin, pout - pin, view, corner, marker=".", ms=4)
        p1, o1 = d.get("pin_1db_dbm"), d.get("op1db_140")
        if p1 is not None and o1 is not None and np.isfinite([p1, o1]).all():
            kw = dict(color=corner_colour(corner), ms=8, mew=1.5, mfc="white", gid=f"{view}|{corner}")
            a1.plot([p1], [o1], "D", **kw)
            a2.plot([p1], [o1 - p1], "D", **kw)
    row = _row(table, "op1db_140")
    if row is not None:
        a1.axhline(row.limit, color=LIMIT, lw=2)
        a1.annotate(f"output P1dB {row.op} {row.limit:g} {row.unit}", (0.02, row.limit), xycoords=("axes fraction",
                    "data"), xytext=(0, 4), textcoords="offset points", color=LIMIT, fontsize=8)
    a1.set_ylabel("output power at 140 GHz (dBm)")
    a2.set_ylabel("gain at 140 GHz, Pout - Pin (dB)")
    for ax in (a1, a2):
        ax.set_xlabel("available input power at 140 GHz (dBm)")
        ax.grid(True, alpha=0.35)
    a1.set_title("Pout against Pin (.tran + Fourier)", fontsize=10)
    a2.set_title("gain against Pin", fontsize=10)
    extra = [_limit_handle(), Line2D([], [], color="0.3", ls="none", marker="D", mfc="white", ms=8,
                                     label="1 dB compression point")]
    _legend(fig, rep, extra)
    return _save(fig, out)


def _mc_panel(ax, rep, key_fn, xlabel: str, unit: str, row: spec.Row | None = None,
              three_sigma: str | None = None, design: float | None = None) -> None:
    """One histogram per view (MC at typ: typ's colour; the view's line style), common bins, the limit, the mean
    + 3 sigma of each view (purple, the view's style) and the design value (grey) where given."""
    data = {v: np.asarray(key_fn(m), float) for v, m in rep.mc.items() if key_fn(m) is not None}
    data = {v: x[np.isfinite(x)] for v, x in data.items() if x.size}
    if not data:
        ax.text(0.5, 0.5, "no data", ha="center", transform=ax.transAxes)
        return
    edges = np.histogram_bin_edges(np.concatenate(list(data.values())), bins=12)
    col = corner_colour("typ")
    notes = []
    for v, x in data.items():
        ax.hist(x, bins=edges, histtype="step", ls=VIEW_STYLE.get(v, "-."), color=col, lw=1.6, gid=f"{v}|typ")
        if v == "annotated":
            ax.hist(x, bins=edges, color=col, alpha=0.12)
        mu, sd = x.mean(), x.std(ddof=1) if x.size > 1 else 0.0
        note = f"{v}: mean {mu:.3g} {unit}, sigma {sd:.2g} {unit}" + (f" ({100 * sd / abs(mu):.1f} %)" if mu else "")
        if three_sigma:
            m3 = rep.mc[v].get(three_sigma)
            m3 = mu + 3 * sd if m3 is None else m3
            ax.axvline(m3, color=SIGMA3, ls=VIEW_STYLE.get(v, "-."), lw=1.5)
            note += f", mean + 3 sigma {m3:.3g} {unit}"
        notes.append(note)
    if design is not None:
        ax.axvline(design, color="0.5", ls="-.", lw=1.2)
        ax.annotate(f"design {design:g} {unit}", (design, 0.97), xycoords=("data", "axes fraction"), rotation=90,
                    va="top", ha="right", fontsize=7, color="0.35")
    if row is not None:
        ax.axvline(row.limit, color=LIMIT, lw=2)
        ax.annotate(f"{row.op} {row.limit:g} {row.unit}", (row.limit, 0.97), xycoords=("data", "axes fraction"),
                    rotation=90, va="top", ha="right", fontsize=8, color=LIMIT)
    ax.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    ax.set_xlabel(xlabel)
    ax.set_ylabel("runs")
    ax.grid(True, alpha=0.35)
    ax.text(0.0, -0.2, "\n".join(notes), transform=ax.transAxes, fontsize=7, va="top")


SIGMA3 = "#7b3294"


def plot_mc(rep, out: Path) -> dict[str, str]:
    """The Monte Carlo at typ: each stage's mirror current, DC power (limit, mean + 3 sigma), S21 and NF at 140 GHz
    with their limits; one histogram per view."""
    table = spec.load(rep.block)
    design = (getattr(table, "design", None) or {}).get("ic_ma", {})
    fig, axs = plt.subplots(2, 3, figsize=(13.5, 8.4), layout="constrained")
    axs = axs.ravel()
    for i, n in enumerate(("1", "2", "3")):
        sig = _row(table, f"mc_ic{n}_sigma")
        _mc_panel(axs[i], rep, lambda m, n=n: (m.get("ic_ma") or {}).get(n), f"stage {n} mirror current, Ic (mA)",
                  "mA", design=design.get(n))
        axs[i].set_title(f"stage {n} mirror current" + (f" (sigma {sig.op} {sig.limit:g} {sig.unit})" if sig else ""),
                         fontsize=10)
    _mc_panel(axs[3], rep, lambda m: m.get("pdc_mw"), "DC power from 2.0 V (mW)", "mW", _row(table, "mc_pdc_max"),
              three_sigma="mc_pdc_3sigma")
    _mc_panel(axs[4], rep, lambda m: m.get("s21_140_db"), "S21 at 140 GHz (dB)", "dB", _row(table, "mc_s21_140_min"))
    _mc_panel(axs[5], rep, lambda m: m.get("nf_140_db"), "NF at 140 GHz, IEEE (dB)", "dB",
              _row(table, "mc_nf_140_max"))
    for ax, t in zip(axs[3:], ("DC power", "S21 at 140 GHz", "NF at 140 GHz")):
        ax.set_title(t, fontsize=10)
    runs = sorted({str(m.get("runs")) for m in rep.mc.values()})
    seeds = sorted({str(m.get("seed")) for m in rep.mc.values()})
    fig.suptitle(f"Monte Carlo at typ, kit mismatch sections: {'/'.join(runs)} runs per view, seed {'/'.join(seeds)}",
                 fontsize=10)
    h = [Line2D([], [], color=corner_colour("typ"), ls=VIEW_STYLE.get(v, "-."), lw=1.6, label=f"{v} view")
         for v in rep.mc]
    h += [_limit_handle(), Line2D([], [], color=SIGMA3, lw=1.5, label="mean + 3 sigma\n(the view's style)"),
          Line2D([], [], color="0.5", ls="-.", lw=1.2, label="design value")]
    fig.legend(handles=h, loc="outside right upper", fontsize=8, frameon=False)
    return _save(fig, out)


LNA_PLOTS = {"sparams.png": plot_sparams, "nf.png": plot_nf, "smith.png": plot_smith, "mu.png": plot_mu,
             "compression.png": plot_compression, "mc.png": plot_mc}


# --------------------------------------------------------------------------------------------- LNA text
def _fmt(v, nd: int = 2) -> str:
    """nd decimals; at two, as the CI table prints (spec.num: two significant digits below 0.05 in size)."""
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "n/a"
    return spec.num(float(v)) if nd == 2 else f"{v:.{nd}f}"


def _values(rep, rid: str, view: str) -> dict[str, float]:
    """corner -> value of a row (the figures; else the curves' figure of that id). A figure without a value (None)
    reads NaN, and a NaN stays: it is the corner that could not be measured, the worst of all."""
    got = {f.corner: math.nan if f.value is None else f.value for f in rep.figures if f.row.id == rid
           and f.view == view}
    if not got:
        got = {c: d[rid] for (v, c), d in rep.curves.items() if v == view and isinstance(d.get(rid), (int, float))}
    return {c: float(x) for c, x in got.items()}


def worst(vals: dict[str, float], op: str) -> tuple[str, float] | None:
    """The worst corner of a row and its value: the least value of a row that must be high (op > or >=), the
    greatest of one that must be low (< or <=); a NaN value is worse than any number (the first NaN corner in the
    dict's order). None when there is no value."""
    if not vals:
        return None
    for c, v in vals.items():
        if v is None or math.isnan(v):
            return c, math.nan
    pick = min if op.startswith(">") else max
    c = pick(vals, key=vals.get)
    return c, vals[c]


def _cell(w: tuple[str, float] | None, nd: int = 2, none: str = "n/a") -> str:
    """'value (corner)' of a worst corner, 'n/a (corner)' for a NaN, `none` when nothing was measured."""
    return none if w is None else f"{_fmt(w[1], nd)} ({w[0]})"


def _passes(op: str, limit: float, v: float) -> bool:
    return spec._OPS[op](v, limit)


def section_summary(rep, table: spec.Table, views: list[str]) -> list[str]:
    lines = ["## Specification, worst corner per view", "",
             "| row | what | limit | source | " + " | ".join(f"{v} (corner)" for v in views) + " | pass |",
             "|---|---|---|---|" + "---|" * len(views) + "---|"]
    for r in table.rows + table.mc_rows:
        if not r.binding:
            continue
        cells = []
        for v in views:
            cells.append(_cell(worst(_values(rep, r.id, v), r.op)))
        figs = [f for f in rep.figures if f.row.id == r.id]
        ok = bool(figs) and all(f.ok for f in figs)
        lines.append(f"| {r.id} | {r.what} | {r.op} {r.limit:g} {r.unit} | {r.source} | " + " | ".join(cells)
                     + f" | {'yes' if ok else 'NO'} |")
    return lines + [""]


def _moonshot(table: spec.Table) -> dict[str, tuple[str, float]]:
    """table.moonshot as row id -> (op, limit), whatever shape the table gives it ((op, limit) or a dict)."""
    out = {}
    for rid, x in (getattr(table, "moonshot", None) or {}).items():
        if isinstance(x, dict):
            out[rid] = (x["op"], float(x["limit"]))
        elif isinstance(x, spec.Row):
            out[rid] = (x.op, x.limit)
        else:
            out[rid] = (x[0], float(x[1]))
    return out


def section_moonshot(rep, table: spec.Table, views: list[str]) -> list[str]:
    lines = ["## Moonshot: what the paper reached in silicon (printed, gating nothing)", ""]
    ms = _moonshot(table)
    if not ms:
        return lines + [f"spec/{table.name}.toml holds no [moonshot] table.", ""]
    lines += ["| row | moonshot | " + " | ".join(f"{v}: worst corner" for v in views) + " | reached |",
              "|---|---|" + "---|" * len(views) + "---|"]
    for rid, (op, lim) in ms.items():
        r = _row(table, rid)
        unit = r.unit if r else ""
        cells, ok = [], True
        for v in views:
            w = worst(_values(rep, rid, v), op)
            cells.append(_cell(w))
            ok = ok and w is not None and _passes(op, lim, w[1])
        lines.append(f"| {rid} | {op} {lim:g} {unit} | " + " | ".join(cells) + f" | {'yes' if ok else 'not yet'} |")
    return lines + [""]


def section_stretch(rep, table: spec.Table, views: list[str]) -> list[str]:
    lines = ["## Stretch rows (measured and printed, gating nothing)", "",
             "| row | what | limit | source | " + " | ".join(f"{v}: worst corner" for v in views) + " | met |",
             "|---|---|---|---|" + "---|" * len(views) + "---|"]
    for r in table.rows + table.mc_rows:
        if r.binding:
            continue
        cells, ok = [], True
        for v in views:
            w = worst(_values(rep, r.id, v), r.op)
            cells.append("not measured" if w is None else
                         f"{'n/a' if math.isnan(w[1]) else format(w[1], '.3g')} ({w[0]})")
            ok = ok and w is not None and r.passes(w[1])
        lines.append(f"| {r.id} | {r.what} | {r.op} {r.limit:g} {r.unit} | {r.source} | " + " | ".join(cells)
                     + f" | {'yes' if ok else 'no'} |")
    return lines + [""]


def section_unmet(rep, table: spec.Table) -> list[str]:
    try:
        lst = unmet.load()
    except unmet.UnmetError as e:
        return ["## Unmet list (spec/unmet.toml)", "", f"**The unmet list cannot be read**: {e}", ""]
    mine = [f.key for f in lst.figures if f.row.split(":")[0] == table.name]
    errs = unmet.signoff_errors(rep.figures, table, lst)
    lines = ["## Unmet list (spec/unmet.toml)", "",
             f"{len(mine)} figures of this table stand on the list"
             + (f": {', '.join(k.split(':', 1)[1] for k in mine)}." if mine else "."), "",
             "```", unmet.format_list(lst), "```", ""]
    if errs:
        lines += ["Against this report the list is not right (CI fails on these):", ""] + [f"- {e}" for e in errs]
        lines.append("")
    return lines


def section_milestone(table: spec.Table) -> list[str]:
    """The first milestone: each row's hand analysis, every row confirmed (a limit never changes)."""
    lines = ["## Milestone", ""]
    ms = getattr(table, "milestone", None)
    if not ms:
        return lines + [f"spec/{table.name}.toml holds no milestone yet.", ""]
    for k, v in ms.items():
        if k != "rows":
            lines.append(f"- {k}: {v}")
    rows = ms.get("rows", {})
    lines += ["", "| row | limit | status | source | hand analysis |", "|---|---|---|---|---|"]
    for r in table.rows + table.mc_rows:
        e = rows.get(r.id, {})
        lines.append(f"| {r.id} | {r.op} {r.limit:g} {r.unit} | {e.get('status', 'not stated')} | {r.source} | "
                     f"{e.get('why', '')} |")
    return lines + [""]


def section_table(rep, views: list[str]) -> list[str]:
    """Every figure side by side over the views (value, margin, pass), and each view's difference from the first."""
    ref = views[0] if views else None
    order = {r.id: i for i, r in enumerate(spec.load(rep.block).rows + spec.load(rep.block).mc_rows)}
    keys = sorted({(f.row.id, f.corner) for f in rep.figures},
                  key=lambda k: (order.get(k[0], len(order)), k[0], _corner_key(k[1]), k[1]))
    by = {(f.row.id, f.corner, f.view): f for f in rep.figures}
    diffs = [v for v in views if v != ref]
    lines = ["## Specification table, every row at every corner and view", "",
             "Value, limit, margin (positive: inside the limit) and pass per view; the last columns are each view "
             f"minus the {ref} view.", "",
             "| row | corner | limit | " + " | ".join(f"{v} | margin | pass" for v in views)
             + "".join(f" | {v} - {ref}" for v in diffs) + " |",
             "|---|---|---|" + "---|---|---|" * len(views) + "---|" * len(diffs)]
    for rid, c in keys:
        figs = [by.get((rid, c, v)) for v in views]
        r = next(f.row for f in figs if f)
        cells = []
        for f in figs:
            cells += ["-", "-", "-"] if f is None else [_fmt(f.value), _fmt(r.margin(f.value)),
                                                          "PASS" if f.ok else "FAIL"]
        dcells = []
        for v in diffs:
            a, b = by.get((rid, c, v)), by.get((rid, c, ref))
            ok = a and b and a.value is not None and b.value is not None
            dcells.append(f"{a.value - b.value:+.2f}" if ok and not math.isnan(a.value - b.value) else "-")
        lines.append(f"| {rid} | {c} | {r.op} {r.limit:g} {r.unit} | " + " | ".join(cells)
                     + "".join(f" | {d}" for d in dcells) + " |")
    return lines + ["", "As CI prints it (row, corner, view, value, limit, margin, pass):", "", "```",
                    spec.format_table(rep.figures), "```", ""]


def section_mc(rep, table: spec.Table) -> list[str]:
    lines = ["## Monte Carlo (kit mismatch sections, fixed seed, at typ)", ""]
    if not rep.mc:
        return lines + ["not run.", ""]
    for view, m in rep.mc.items():
        ics = m.get("ic_ma") or {}
        means = m.get("ic_mean_ma") or {}
        st = "; ".join(f"stage {n} Ic mean {_fmt(means.get(n, np.mean(ics[n])), 3)} mA, sigma "
                       f"{_fmt(m.get(f'mc_ic{n}_sigma'), 1)} % of mean" for n in sorted(ics))
        lines.append(f"- {view}: {m.get('runs')} runs, seed {m.get('seed')}: {st}; DC power max "
                     f"{_fmt(m.get('mc_pdc_max'))} mW, mean + 3 sigma {_fmt(m.get('mc_pdc_3sigma'))} mW; S21(140 GHz)"
                     f" min {_fmt(m.get('mc_s21_140_min'))} dB; NF(140 GHz) max {_fmt(m.get('mc_nf_140_max'))} dB")
    rows = ", ".join(f"{r.id} {r.op} {r.limit:g} {r.unit}" for r in table.mc_rows)
    return lines + ["", f"The MC rows ({rows or 'none'}) stand in the table below at corner `mc`.", "",
                    "![Monte Carlo](PICS/mc.png)", ""]


def _friis_module():
    try:
        return importlib.import_module(f"{__package__}.friis")
    except ModuleNotFoundError:
        return None


def _friis_entries(fr: dict) -> list[tuple[str, str, list[dict], float | None]]:
    """(label, corner, stages, the uncut LNA's NF or None) from rep.friis: corner -> stages, or corner -> a
    lumnet.friis.compare() dict ({"stages", "lna_nf_db"}), either one level down under a view."""
    out = []
    for key, v in fr.items():
        if key == "hand":
            continue
        if isinstance(v, dict) and "stages" not in v:              # a view: corner -> ...
            out += [(f"{key} {lab}", c, st, nf) for lab, c, st, nf in _friis_entries(v)]
        elif isinstance(v, dict):
            out.append((key, key, v["stages"], v.get("lna_nf_db")))
        else:
            out.append((key, key, list(v), None))
    return sorted(out, key=lambda e: (_corner_key(e[1]), e[0]))


def _friis_hand(fr: dict, mod) -> dict | None:
    if isinstance(fr.get("hand"), dict):
        return fr["hand"]
    if mod is not None and hasattr(mod, "load_hand"):
        try:
            return mod.load_hand()
        except (ValueError, OSError):                            # no hand file yet: the simulated side alone
            return None
    return None


def section_friis(rep) -> list[str]:
    """Per-stage available gain, NF and Friis contribution beside the hand analysis (rep.friis, when the
    sign-off computed it); lumnet.friis.format_table prints it when that module is there."""
    lines = ["## Per-stage gain and noise contribution (Friis) beside the hand analysis", ""]
    fr = getattr(rep, "friis", None)
    if not fr:
        return lines + ["not computed (the report holds no per-stage figures).", ""]
    mod = _friis_module()
    entries = _friis_entries(fr)
    hand = _friis_hand(fr, mod)
    if mod is not None and hasattr(mod, "format_table"):
        texts = []
        for label, c, st, nf in entries:
            try:
                st = [dict(x, corner=x.get("corner", c)) for x in st]
                texts += [f"{label}:", "", "```", mod.format_table(st, hand), "```", ""]
            except Exception as e:  # another module's formatter: say it failed and print ours
                lines += [f"(lumnet.friis.format_table failed at {label}: {type(e).__name__} {e}; our table "
                          "instead)", ""]
                break
        else:
            return lines + texts
    hkeys = sorted({k for _, _, st, _ in entries for s in st for k in s if k.startswith("hand")})
    lines += ["| corner | stage | GA (dB) | NF (dB) | Friis term (F-1)/G_before | share of F-1 (%) | "
              + " | ".join(hkeys) + (" |" if hkeys else "|"),
              "|---|---|---|---|---|---|" + "---|" * len(hkeys)]
    for label, _, st, nf in entries:
        for s in st:
            lines.append(f"| {label} | {s.get('name')} | {_fmt(s.get('ga_db'))} | {_fmt(s.get('nf_db'))} | "
                         f"{_fmt(s.get('term'), 3)} | {_fmt(s.get('share_pct'), 1)} | "
                         + " | ".join(_fmt(s.get(k)) if isinstance(s.get(k), (int, float)) else str(s.get(k, "-"))
                                      for k in hkeys) + (" |" if hkeys else "|"))
        terms = [s.get("term") for s in st]
        if terms and all(isinstance(t, (int, float)) for t in terms):
            tot = 10 * math.log10(1 + sum(terms))
            lines.append(f"| {label} | total (Friis){f'; uncut LNA {nf:.2f} dB' if nf is not None else ''} | | "
                         f"{tot:.2f} | {sum(terms):.3f} | 100 |" + " |" * len(hkeys))
    return lines + [""]


def write_touchstone(rep, pics: Path) -> list[Path]:
    """The typical S-parameters of each view as a 2-port Touchstone file (50 ohm, scikit-rf)."""
    import skrf
    out = []
    for view, corner, d in _curves(rep, "f_hz", "s11", "s21", "s12", "s22"):
        if corner != "typ":
            continue
        s = np.stack([np.stack([d["s11"], d["s12"]], -1), np.stack([d["s21"], d["s22"]], -1)], -2)
        name = f"{rep.block}_typ_{view}"
        ntw = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(d["f_hz"], float), unit="Hz"),
                           s=np.asarray(s, complex), z0=Z0, name=name,
                           comments=f"LUMNET {rep.block}, {view} view, typ corner: ngspice .sp with the IHP SG13G2 "
                                    f"models, GSG pads included, {Z0:g} ohm ports")
        ntw.write_touchstone(name, dir=str(pics), skrf_comment=True)
        out.append(pics / f"{name}.s2p")
    return out


def section_touchstone(rep, files: list[Path], pics: Path) -> list[str]:
    lines = ["## Touchstone", ""]
    if not files:
        return lines + ["no typical S-parameters in the report.", ""]
    for p in files:
        view = p.stem.split("_typ_")[-1]
        d = rep.curves[(view, "typ")]
        s21 = measure.at(d["f_hz"], measure.db(d["s21"]), F0_HZ)
        lines.append(f"- [{pics.name}/{p.name}]({pics.name}/{p.name}): {view} view, typ, "
                     f"{d['f_hz'][0] / 1e9:g}-{d['f_hz'][-1] / 1e9:g} GHz, {len(d['f_hz'])} points, "
                     f"S21(140 GHz) {s21:.2f} dB")
    return lines + [""]


def section_signoff(rep, table: spec.Table, views: list[str]) -> list[str]:
    lines = ["## Sign-off checks", ""]
    absent = [v for v in table.views if v not in views]
    if getattr(rep, "level", "layout") == "schematic" or not (rep.drc or rep.lvs or rep.layout):
        lines.append("- Layout: none yet; DRC, LVS and extraction not run"
                     + (f"; the {', '.join(absent)} view{'s' if len(absent) > 1 else ''} "
                        "stand on the unmet list" if absent else ""))
    else:
        lines += [f"- DRC: {rep.drc.get('errors')} errors over {rep.drc.get('rules_checked')} rules",
                  f"- LVS: {'match' if rep.lvs.get('match') else 'NO MATCH'}",
                  f"- Extraction: {rep.extraction.get('what', rep.extraction.get('error'))}",
                  f"- Layout: {rep.layout.get('area_mm2')} mm2, bounding box {rep.layout.get('bbox_um')} um"]
    if rep.estimate:
        errs = rep.estimate.get("errors") or []
        lines.append(f"- Layout estimate {rep.estimate.get('committed')} against {rep.estimate.get('fresh')}: "
                     + ("current" if not errs else "; ".join(map(str, errs[:5]))))
    if rep.faults:
        lines += ["", "| planted fault | check | caught | detail |", "|---|---|---|---|"]
        lines += [f"| {f.get('what', f.get('fault'))} | {f.get('check')} | {'yes' if f.get('caught') else 'NO'} | "
                  f"{str(f.get('detail', ''))[:160]} |" for f in rep.faults]
    return lines + [""]


def write_lna(rep, png: Path | None, out: Path) -> Path:
    pics = out.parent / out.stem
    pics.mkdir(parents=True, exist_ok=True)
    for name, fn in LNA_PLOTS.items():
        fn(rep, pics / name)
    ts = write_touchstone(rep, pics)
    table = spec.load(rep.block)
    views = [v for v in _views(rep) if any(f.view == v for f in rep.figures)] or _views(rep)
    lines = [f"# Datasheet: `{rep.block}`", "",
             "Three-stage cascode SiGe LNA for D band (125-155 GHz) in IHP SG13G2 at 2.0 V, on our GSG pads. Figures "
             f"from ngspice 45 with the kit models at the corners {', '.join(table.corners)}, on the views "
             f"{', '.join(views)} (annotated: the schematic with circuits/{rep.block}/layout_estimate.toml attached "
             "in the bench)" + "".join(f"; the {v} view is not measured yet" for v in table.views if v not in views)
             + ". In every plot one colour is one corner, dotted is the schematic view, solid the "
             "annotated, dashed the extracted; red is a limit, drawn where it applies; grey shading is the band.", ""]
    lines += section_summary(rep, table, views)
    lines += section_moonshot(rep, table, views)
    lines += section_stretch(rep, table, views)
    lines += section_unmet(rep, table)
    lines += section_milestone(table)
    lines += ["## S-parameters over the corners", "", "![S-parameters](PICS/sparams.png)", "",
              "## Noise figure over the corners", "", "![NF](PICS/nf.png)", "",
              "## S11 and S22 on the Smith chart", "", "![Smith chart](PICS/smith.png)", "",
              "## Stability: mu over 1-300 GHz", "", "![mu](PICS/mu.png)", "",
              "## Compression at 140 GHz", "", "![Pout and gain against Pin](PICS/compression.png)", ""]
    lines += section_mc(rep, table)
    lines += section_friis(rep)
    lines += section_touchstone(rep, ts, pics)
    lines += section_table(rep, views)
    lines += section_signoff(rep, table, views)
    lines += _layout_picture(png, pics)
    out.write_text("\n".join(lines).replace("PICS/", f"{pics.name}/"))
    return out


def _layout_picture(png: Path | None, pics: Path) -> list[str]:
    if not png or not Path(png).exists():
        return []
    dst = pics / "layout.png"
    if Path(png).resolve() != dst.resolve():
        shutil.copy(png, dst)
    return ["## Layout", "", f"![layout]({pics.name}/layout.png)", ""]


# --------------------------------------------------------------------------------------------- the stage
def _plot_sparams(rep, out: Path) -> None:
    fig, axs = plt.subplots(1, 3, figsize=(14, 4.2))
    for (view, corner), d in sorted(rep.curves.items()):
        if "s21" not in d:
            continue
        f = d["f_hz"] / 1e9
        lw = 1.8 if corner == "typ" else 0.8
        for ax, k in zip(axs, ("s21", "s11", "s22")):
            ax.plot(f, measure.db(d[k]), STYLE.get(view, ":"), lw=lw, label=f"{view} {corner}")
    for ax, k in zip(axs, ("S21", "S11", "S22")):
        ax.set_title(f"{k} (dB)")
        _band_axes(ax)
    axs[0].axhline(rep_limit(rep, "s21_140"), color="r", lw=0.8)
    axs[1].axhline(rep_limit(rep, "s11_band"), color="r", lw=0.8)
    axs[2].legend(fontsize=6, ncol=2)
    _save_stage(fig, out)


def _band_axes(ax) -> None:
    """Frequency axis in GHz with the 125-155 GHz band shaded."""
    ax.set_xlabel("GHz")
    ax.axvspan(125, 155, color="0.9")
    ax.grid(True, alpha=0.4)


def _save_stage(fig, out: Path) -> None:
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def _plot_nf(rep, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(6, 4))
    for (view, corner), d in sorted(rep.curves.items()):
        if "nf_db" in d:
            ax.plot(d["f_hz"] / 1e9, d["nf_db"], STYLE.get(view, ":"), lw=1.8 if corner == "typ" else 0.8,
                    label=f"{view} {corner}")
    ax.axhline(rep_limit(rep, "nf_band"), color="r", lw=0.8)
    _band_axes(ax)
    ax.set_ylabel("NF (dB, .sp noise)")
    ax.legend(fontsize=6, ncol=2)
    _save_stage(fig, out)


def _plot_p1db(rep, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(6, 4))
    for (view, corner), d in sorted(rep.curves.items()):
        if "pout_dbm" in d and corner in ("typ", "hbt_wcs", "hbt_bcs"):
            ax.plot(d["pin_dbm"], d["pout_dbm"] - d["pin_dbm"], STYLE.get(view, ":") + "o", ms=3,
                    label=f"{view} {corner}")
    ax.set_xlabel("available input power (dBm)")
    ax.set_ylabel("gain at 140 GHz from .tran (dB)")
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=7)
    _save_stage(fig, out)


def _plot_mc(rep, out: Path) -> None:
    fig, axs = plt.subplots(1, 2, figsize=(10, 3.8))
    for view, m in rep.mc.items():
        axs[0].hist(m["ic_ma"], bins=10, alpha=0.5, label=view)
        axs[1].hist(m["pdc_mw"], bins=10, alpha=0.5, label=view)
    axs[0].set_xlabel("mirror output current, Ic of the CE HBT (mA)")
    axs[1].set_xlabel("DC power (mW)")
    axs[1].axvline(rep_limit(rep, "mc_pdc_max"), color="r", lw=0.8)
    for ax in axs:
        ax.legend(fontsize=7)
        ax.grid(True, alpha=0.4)
    _save_stage(fig, out)


def rep_limit(rep, rid: str) -> float:
    return spec.load(rep.block).row(rid).limit


def write_stage(rep, png: Path | None, out: Path) -> Path:
    """The one-stage block's datasheet (today's content)."""
    pics = out.parent / out.stem
    pics.mkdir(parents=True, exist_ok=True)
    _plot_sparams(rep, pics / "sparams.png")
    _plot_nf(rep, pics / "nf.png")
    _plot_p1db(rep, pics / "p1db.png")
    _plot_mc(rep, pics / "mc.png")
    table = spec.load(rep.block)
    lines = [f"# Datasheet: `{rep.block}`", "",
             "One D-band cascode stage in IHP SG13G2 (2.0 V), for the LUMNET LNA course. Figures from ngspice 45 "
             f"with the kit models, on the views {', '.join(table.views)}, at the corners "
             f"{', '.join(table.corners)}. The annotated view is the schematic with its layout estimate "
             f"(circuits/{rep.block}/layout_estimate.toml: the interconnect C of the signed-off layout on the "
             "schematic's nets, in the bench, never in the block; see lumnet/estimate.py).", ""]
    heads = [v if v in table.gated_views else f"{v} (printed, not gated)" for v in table.views]
    lines += ["## Specification, worst case over corners", "",
              "Pass: every corner of every gated view (" + ", ".join(table.gated_views) + "); the differences "
              "between the views: `python -m lumnet signoff " + rep.block + "` prints them side by side.", "",
              "| row | what | limit | source | " + " | ".join(heads) + " | pass |",
              "|---|---|---|---|" + "---|" * len(table.views) + "---|"]
    for r in table.rows + table.mc_rows:
        worst_of = {}
        for view in table.views:
            vals = {f.corner: f.value for f in rep.figures if f.row.id == r.id and f.view == view}
            w = worst(vals, r.op)
            worst_of[view] = None if w is None else w[1]
        gated = [f for f in rep.figures if f.row.id == r.id and f.view in table.gated_views]
        ok = bool(gated) and all(f.ok for f in gated)
        lines.append(f"| {r.id} | {r.what} | {r.op} {r.limit:g} {r.unit} | {r.source} | "
                     + " | ".join(_fmt(worst_of.get(v)) for v in table.views) + f" | {'yes' if ok else 'NO'} |")
    lines += ["", "## Monte Carlo (kit mismatch sections, fixed seed)", ""]
    for view, m in rep.mc.items():
        lines.append(f"- {view}: {m['runs']} runs, seed {m['seed']}: mirror current (Ic of the CE HBT) mean "
                     f"{m['ic_mean_ma']:.3f} mA, sigma {m['ic_sigma_ma']:.3f} mA "
                     f"({100 * m['ic_sigma_ma'] / m['ic_mean_ma']:.1f} %); DC power max {m['mc_pdc_max']:.2f} mW; "
                     f"S21(140 GHz) min {m['mc_s21_140_min']:.2f} dB")
    lines += ["", "## Sign-off", "",
              f"- DRC (kit deck, no density): {rep.drc.get('errors')} errors over {rep.drc.get('rules_checked')} rules",
              f"- LVS (kit deck + res_topmetal2 tolerance, signoff/lumnet.lvs): "
              f"{'match' if rep.lvs.get('match') else 'NO MATCH ' + '; '.join(rep.lvs.get('mismatches', [])[:5])}",
              f"- Extraction: {rep.extraction.get('what', rep.extraction.get('error'))}",
              f"- Layout: {rep.layout.get('area_mm2')} mm2, bounding box {rep.layout.get('bbox_um')} um",
              f"- Layout estimate against this extraction: "
              f"{'current' if rep.estimate and not rep.estimate.get('errors') else rep.estimate.get('errors')}", "",
              "| planted fault | check | caught | detail |", "|---|---|---|---|"]
    for f in rep.faults:
        lines.append(f"| {f['what']} | {f['check']} | {'yes' if f['caught'] else 'NO'} | {f['detail'][:160]} |")
    lines += ["", "## Plots", "", "![S-parameters](PICS/sparams.png)", "", "![NF](PICS/nf.png)", "",
              "![P1dB](PICS/p1db.png)", "", "![Monte Carlo](PICS/mc.png)", ""]
    lines += _layout_picture(png, pics)
    lines += ["## Full table", "", "```", spec.format_table(rep.figures), "```", "",
              "```", unmet.text(), "```", ""]
    out.write_text("\n".join(lines).replace("PICS/", f"{pics.name}/"))
    return out


# --------------------------------------------------------------------------------------------- entry
def path(block: str) -> Path:
    """Where the block's datasheet goes: build/datasheet.md for the LNA, build/datasheet-<block>.md otherwise."""
    return BUILD / ("datasheet.md" if block == "lna" else f"datasheet-{block}.md")


def write(rep, png: Path | None = None, out: Path | None = None) -> Path:
    """Write the block's datasheet (plots in the folder named after it, beside it); returns its path."""
    out = Path(out or path(rep.block))
    out.parent.mkdir(parents=True, exist_ok=True)
    return write_lna(rep, png, out) if rep.block == "lna" else write_stage(rep, png, out)
