"""Resolution time and misread probability of the sample-isolated sense latch."""

import math

import numpy as np
from scipy.stats import norm


def resolution_time(split, vdd, tau, t0):
    """t_res = t0 + tau ln(VDD / (2 dV)), from PWR to the latch nodes 90% of VDD apart."""
    split = np.asarray(split, dtype=float)
    if np.any(split <= 0):
        raise ValueError("the split must be positive")
    return t0 + tau * np.log(vdd / (2 * split))


def fit_regeneration(splits, times, vdd):
    """tau and t0 from resolution times at two or more splits, by least squares on the ln law."""
    splits = np.asarray(splits, dtype=float)
    times = np.asarray(times, dtype=float)
    if splits.shape != times.shape or splits.size < 2:
        raise ValueError("one time for each split, and at least two splits")
    if np.any(splits <= 0) or len(set(splits)) < 2:
        raise ValueError("the splits must be positive and distinct")
    if not np.all(np.isfinite(times)):
        raise ValueError("a resolution time is not a number")
    x = np.log(vdd / (2 * splits))
    tau, t0 = np.polyfit(x, times, 1)
    if tau <= 0:
        raise ValueError("resolution time does not grow as the split shrinks")
    return tau, t0


def cell_split(i_cell, t_se, t_wl, c_bl, c_l):
    """Bitline split that a cell builds from the word line (t_wl) to the sample end (t_se).

    The cell discharges its bitline and, through the open pass gate, the latch node with it.
    """
    window = t_se - t_wl
    if window < 0:
        raise ValueError("the sample ends before the word line opens")
    return i_cell * window / (c_bl + c_l)


def latch_split(i_cell, t_se, t_wl, c_bl, c_l, r_pass):
    """Split at the latch nodes, which trail the bitline ramp through the pass gate's RC.

    The pass gate sees C_L in series with C_bl, and a ramp through one pole arrives late by
    its time constant once the ramp has run a few of them.
    """
    window = t_se - t_wl
    slope = cell_split(i_cell, t_se, t_wl, c_bl, c_l) / window if window > 0 else 0.0
    lag = r_pass * c_l * c_bl / (c_l + c_bl)
    if lag == 0:
        return slope * window
    return slope * (window - lag * (1 - math.exp(-window / lag)))


def offset_sigma(terms):
    """Offset sigma from (sensitivity, parameter sigma) pairs of independent device parameters."""
    total = 0.0
    for sensitivity, sigma in terms:
        if not (math.isfinite(sensitivity) and math.isfinite(sigma)) or sigma < 0:
            raise ValueError("sensitivity or parameter sigma not a number")
        total += (sensitivity * sigma) ** 2
    return math.sqrt(total)


def total_sigma(offset, noise):
    """Offset and noise are independent and Gaussian, so their sigmas add in quadrature."""
    return math.hypot(offset, noise)


def unresolved_split(vdd, tau, t0, t_available):
    """Smallest net input that still resolves within the time available."""
    if t_available <= t0:
        return math.inf
    return vdd / 2 * math.exp(-(t_available - t0) / tau)


def misread_probability(split, offset, noise, vdd, tau, t0, t_available):
    """Probability that a column reads the wrong value or has not resolved in time.

    The latch sees the split less its offset and noise. It decides wrong when that error
    exceeds the split, and it is late when what is left is under the unresolved split. The
    noise is an estimate from .noise, since ngspice has no periodic noise analysis.
    """
    if split <= 0:
        raise ValueError("the split must be positive")
    sigma = total_sigma(offset, noise)
    if sigma <= 0:
        raise ValueError("offset and noise are both zero")
    margin = split - unresolved_split(vdd, tau, t0, t_available)
    return float(norm.sf(margin / sigma))


def worst_corner(figures):
    """Corner whose figure is largest, from a mapping of corner to figure."""
    if not figures:
        raise ValueError("no corners")
    for corner, value in figures.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"{corner}: figure not a number")
    return max(figures, key=figures.get)
