"""Figures from simulated data: S-parameter band figures, noise, P1dB. Frequencies in Hz, powers in dBm.

A sweep that holds no point, or whose x and y differ in length, is an error (ValueError naming what): a figure of
nothing is never a number. An edge the data do not reach (a -3 dB edge off the sweep, a P1dB the power sweep does
not compress to) reads NaN on purpose: a figure that fails its row.
"""
from __future__ import annotations

import numpy as np

K_BOLTZMANN = 1.380649e-23
T0_K = 290.0


class EmptySweep(ValueError):
    """A figure asked of a sweep that holds no point, or of x and y that differ in length."""


def sweep(x, y, what: str = "sweep") -> tuple[np.ndarray, np.ndarray]:
    """x and y as float arrays of one length, at least one point (EmptySweep otherwise)."""
    x, y = np.asarray(x, float).ravel(), np.asarray(y).ravel()
    if x.size == 0 or y.size == 0:
        raise EmptySweep(f"{what}: empty ({x.size} x values, {y.size} y values): nothing to measure")
    if x.size != y.size:
        raise EmptySweep(f"{what}: {x.size} x values against {y.size} y values")
    return x, y


def db(x) -> np.ndarray:
    return 20 * np.log10(np.abs(x))


def at(f_hz, y, f0_hz: float) -> float:
    """y at f0 (linear interpolation), f0 must lie inside the sweep."""
    f_hz, y = sweep(f_hz, y)
    if not f_hz.min() <= f0_hz <= f_hz.max():
        raise ValueError(f"{f0_hz / 1e9:g} GHz lies outside the sweep {f_hz.min() / 1e9:g}-{f_hz.max() / 1e9:g} GHz")
    return float(np.interp(f0_hz, f_hz, np.asarray(y)))


def band(f_hz, y, f1_hz: float, f2_hz: float) -> np.ndarray:
    """y over f1..f2 (1 Hz of slack at each end); ValueError when the sweep does not reach both ends of the band
    (a figure over part of the band is not the band's) or no point lies in it."""
    f_hz, y = sweep(f_hz, y)
    if f_hz.min() > f1_hz + 1 or f_hz.max() < f2_hz - 1:
        raise ValueError(f"the sweep {f_hz.min() / 1e9:g}-{f_hz.max() / 1e9:g} GHz does not cover the band "
                         f"{f1_hz / 1e9:g}-{f2_hz / 1e9:g} GHz")
    sel = (f_hz >= f1_hz - 1) & (f_hz <= f2_hz + 1)
    if not sel.any():
        raise ValueError(f"no points in {f1_hz / 1e9:g}-{f2_hz / 1e9:g} GHz")
    return np.asarray(y)[sel]


def worst_in_band(f_hz, y, f1_hz: float, f2_hz: float) -> float:
    """The highest y over f1..f2 (the worst of a figure where lower is better: S11, NF); NaN if any point is."""
    return float(np.max(band(f_hz, y, f1_hz, f2_hz)))


def least_in_band(f_hz, y, f1_hz: float, f2_hz: float) -> float:
    """The lowest y over f1..f2 (the worst of a figure where higher is better); NaN if any point is."""
    return float(np.min(band(f_hz, y, f1_hz, f2_hz)))


def least(f_hz, y) -> tuple[float, float]:
    """The lowest y over the whole sweep and where it sits: (y, f); NaN and the first NaN point if any is NaN."""
    f_hz, y = sweep(f_hz, y)
    y = np.asarray(y, float)
    k = int(np.argmin(y))            # numpy's argmin stops at the first NaN: a NaN point is the least
    return float(y[k]), float(f_hz[k])


def flatness_db(f_hz, s21_db, f1_hz: float, f2_hz: float) -> float:
    """Peak S21 over the whole sweep minus its lowest value inside f1..f2."""
    f_hz, s21_db = sweep(f_hz, s21_db)
    return float(np.max(s21_db) - least_in_band(f_hz, s21_db, f1_hz, f2_hz))


def bandwidth_3db(f_hz, s21_db) -> tuple[float, float]:
    """Edges (Hz) of the -3 dB band around the peak; the sweep edge if it does not fall below. (NaN, NaN) when any
    point is NaN: a band whose peak or edge may hide in the NaN is not measured."""
    f_hz, g = sweep(f_hz, s21_db)
    g = np.asarray(g, float)
    if np.isnan(g).any():
        return float("nan"), float("nan")
    k = int(np.argmax(g))
    lim = g[k] - 3.0
    lo, hi = k, k
    while lo > 0 and g[lo - 1] >= lim:
        lo -= 1
    while hi < len(g) - 1 and g[hi + 1] >= lim:
        hi += 1
    f_lo = f_hz[lo] if lo == 0 else float(np.interp(lim, [g[lo - 1], g[lo]], [f_hz[lo - 1], f_hz[lo]]))
    f_hi = f_hz[hi] if hi == len(g) - 1 else float(np.interp(lim, [g[hi + 1], g[hi]], [f_hz[hi + 1], f_hz[hi]]))
    return float(f_lo), float(f_hi)


def band_cover_db(f_hz, s21_db, f1_hz: float, f2_hz: float) -> tuple[float, float]:
    """How near the -3 dB band around the S21 peak is to no longer covering f1..f2, in dB of S21: (margin, where).

    The band around the peak (bandwidth_3db) covers f1..f2 exactly when S21 stays at or above peak - 3 dB from
    min(f1, f_peak) to max(f2, f_peak): the stretch between the required band and the peak belongs to it too. The
    margin is the lowest S21 over that stretch (the sweep's points inside it and S21 interpolated at f1 and f2)
    minus (peak - 3 dB): positive, the band covers f1..f2 and a local dip of that depth at `where` (Hz) breaks it;
    negative, it does not cover. Unlike the edges' distance from f1 and f2 (GHz), it sees a dip inside the band
    that nearly splits it. NaN (and NaN) when any point is NaN; ValueError when the sweep does not reach f1..f2."""
    f_hz, g = sweep(f_hz, s21_db)
    g = np.asarray(g, float)
    band(f_hz, g, f1_hz, f2_hz)                          # the sweep must reach both ends of the band
    if np.isnan(g).any() or np.isnan(f_hz).any():
        return float("nan"), float("nan")
    k = int(np.argmax(g))
    a, b = min(f1_hz, f_hz[k]), max(f2_hz, f_hz[k])
    inside = (f_hz >= a) & (f_hz <= b)
    fs = np.concatenate([f_hz[inside], [f1_hz, f2_hz]])
    gs = np.concatenate([g[inside], np.interp([f1_hz, f2_hz], f_hz, g)])
    j = int(np.argmin(gs))
    return float(gs[j] - (g[k] - 3.0)), float(fs[j])


T_SIM_K = 300.15   # ngspice's default circuit temperature (27 C)


def nf_from_input_noise(inoise_v_per_rthz, r_source_ohm: float = 50.0, t_k: float = T0_K) -> np.ndarray:
    """Noise figure (dB, IEEE: referred to T0 = 290 K) from .noise's input-referred noise with an S-parameter port
    as the source.

    In .noise the ports' 50 ohm are noiseless, so inoise^2 holds the added noise only (generated at the circuit
    temperature, as it is): F = 1 + inoise^2 / (4 k T0 R). With t_k = T_SIM_K it gives what ngspice's .sp NF
    gives (checked on a 6 dB resistive pad: 6.00 dB from both at 300.15 K; the IEEE figure of that pad is 6.11 dB)."""
    return 10 * np.log10(1 + np.asarray(inoise_v_per_rthz) ** 2 / (4 * K_BOLTZMANN * t_k * r_source_ohm))


def nf_ieee_db(nf_sim_db, t_sim_k: float = T_SIM_K) -> np.ndarray:
    """ngspice's .sp noise figure (referred to the circuit temperature) as the IEEE figure (T0 = 290 K):
    the added noise N_a = (F_sim - 1) k T_sim is kept, the reference becomes k T0: F = 1 + (F_sim - 1) T_sim / T0."""
    f_sim = 10 ** (np.asarray(nf_sim_db, float) / 10)
    return 10 * np.log10(1 + (f_sim - 1) * t_sim_k / T0_K)


def mu_stability(s11, s12, s21, s22) -> np.ndarray:
    """Edwards-Sinsky mu (IEEE MTT-40(12), 1992): the distance from the centre of the Smith chart to the nearest
    unstable point of the output plane; mu > 1 is necessary and sufficient for unconditional stability.
    mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21."""
    s11, s12, s21, s22 = (np.asarray(x, complex) for x in (s11, s12, s21, s22))
    d = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + np.abs(s12 * s21))


def port_available_dbm(amplitude_v: float, z0_ohm: float = 50.0) -> float:
    """Available power of a port source of open-circuit amplitude A behind z0: A^2/(8 z0)."""
    return 10 * np.log10(amplitude_v ** 2 / (8 * z0_ohm) / 1e-3)


def load_dbm(amplitude_v, r_load_ohm: float = 50.0) -> np.ndarray:
    """Power in a resistive load from the fundamental's amplitude."""
    return 10 * np.log10(np.asarray(amplitude_v) ** 2 / (2 * r_load_ohm) / 1e-3)


def p1db_in(pin_dbm, pout_dbm) -> float:
    """Input power (dBm) at the 1 dB compression point (see p1db_out); NaN when the sweep does not compress."""
    p1 = p1db_out(pin_dbm, pout_dbm)
    if np.isnan(p1):
        return float("nan")
    from scipy.interpolate import PchipInterpolator
    from scipy.optimize import brentq
    pin, pout = np.asarray(pin_dbm, float), np.asarray(pout_dbm, float)
    g = PchipInterpolator(pin, pout - pin)
    return float(brentq(lambda p: float(p + g(p)) - p1, pin[0], pin[-1]))


def p1db_out(pin_dbm, pout_dbm) -> float:
    """Output-referred 1 dB compression point: where gain falls 1 dB below its small-signal value.

    The small-signal gain is the gain at the lowest input power. Returns NaN when the sweep does not compress.
    """
    pin, pout = sweep(pin_dbm, pout_dbm, "power sweep")
    pout = np.asarray(pout, float)
    if np.isnan(pout).any() or np.isnan(pin).any():
        return float("nan")
    gain = pout - pin
    drop = gain[0] - gain
    k = np.nonzero(drop >= 1.0)[0]
    if len(k) == 0:
        return float("nan")
    from scipy.interpolate import PchipInterpolator
    from scipy.optimize import brentq
    k = int(k[0])
    g = PchipInterpolator(pin, gain)            # monotone cubic through the sweep: no overshoot between points
    x = brentq(lambda p: float(g(pin[0]) - g(p)) - 1.0, pin[k - 1], pin[k])
    return float(x + g(x))
