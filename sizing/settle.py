"""Linear settling of the three-pole, two-zero closed loop.

"A Design Procedure for CMOS Three-Stage NMC Amplifiers" (IEICE Trans. Fundamentals, 2011),
Sect. 3: the normalized form of eq. (4) and its settling error eq. (5) with a1, a2, a3 and A;
the search of alpha, zeta, z1, z2 and wn*ts follows the paper's hints (zeta about 0.85 for
0.1%, alpha 0.8 to 1.0, zeros |z| >= 2) and keeps the placement of least wn*ts.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

import numpy as np

from .nmc import Placement


def coefficients(alpha: float, zeta: float, z1: float, z2: float) -> tuple[float, float, float]:
    """a1, a2, a3 of eq. (5)."""
    den = 1 - 2 * alpha * zeta**2 + alpha**2 * zeta**2
    zz = z1 * z2
    a1 = (z1 - alpha) * (z2 - alpha) / (zz * den)
    a2 = (alpha * (z1 + z2) - alpha**2 + zz * alpha * zeta**2 * (alpha - 2)) / (zz * den)
    big_a = (alpha**2 * zeta**2 + alpha * zeta**2 * (z1 + z2) - alpha
             - alpha**2 * zeta**2 * (z1 + z2) + alpha * zz * zeta**2 * (1 - 2 * zeta**2 + alpha * zeta**2))
    a3 = big_a / (zz * zeta * den * np.sqrt(1 - zeta**2))
    return a1, a2, a3


def error(tn: np.ndarray | float, alpha: float, zeta: float, z1: float, z2: float) -> np.ndarray:
    """Settling error (s(inf) - s(t))/s(inf) at normalized time tn = wn*t, eq. (5)."""
    a1, a2, a3 = coefficients(alpha, zeta, z1, z2)
    tn = np.asarray(tn, dtype=float)
    wd = tn * np.sqrt(1 - zeta**2)
    return (a1 * np.exp(-alpha * zeta * tn)
            + np.exp(-zeta * tn) * (a2 * np.cos(wd) + a3 * np.sin(wd)))


def settle_time_norm(alpha: float, zeta: float, z1: float, z2: float, eps: float,
                     tmax: float = 60.0, n: int = 24001) -> float:
    """Least wn*ts after which |error| stays within eps (last exit from the band)."""
    tn = np.linspace(0.0, tmax, n)
    out = np.nonzero(np.abs(error(tn, alpha, zeta, z1, z2)) > eps)[0]
    if len(out) == 0:
        return 0.0
    i = out[-1]
    if i + 1 >= n:
        return float("inf")
    e0, e1 = abs(error(tn[i], alpha, zeta, z1, z2)) - eps, abs(error(tn[i + 1], alpha, zeta, z1, z2)) - eps
    return float(tn[i] + (tn[i + 1] - tn[i]) * e0 / (e0 - e1))


def robust_time_norm(alpha: float, zeta: float, z1: float, z2: float, eps: float,
                     d_alpha: float = 0.10, d_zeta: float = 0.05) -> float:
    """Worst wn*ts over alpha +-10% and zeta +-5%: the margin for process spread that the
    paper asks of the placement (Sect. 3), so that no lucky zero crossing of the
    oscillatory term is chosen."""
    return max(settle_time_norm(alpha * fa, min(zeta * fz, 0.999), z1, z2, eps, n=12001)
               for fa in (1 - d_alpha, 1.0, 1 + d_alpha) for fz in (1 - d_zeta, 1.0, 1 + d_zeta))


@dataclass(frozen=True)
class Search:
    placement: Placement     # with wn = 1 (normalized)
    wn_ts: float


def search(eps: float,
           alphas: Sequence[float] = tuple(np.round(np.arange(0.80, 1.001, 0.05), 3)),
           zetas: Sequence[float] = tuple(np.round(np.arange(0.70, 0.951, 0.05), 3)),
           z2s: Sequence[float] = (-2.0, -2.25, -2.5, -3.0),
           z1_over_z2: Sequence[float] = (1.05, 1.1, 1.2)) -> Search:
    """Placement of least robust wn*ts for settling error eps over the paper's ranges.

    The right-half-plane zero z2 is kept at |z2| >= 2 and the left-half-plane zero
    slightly above it (z1 = r |z2|, r 1.05 to 1.2: eq. (2)-(3) put the two about 10% apart).
    """
    best = None
    for a in alphas:
        for zt in zetas:
            for z2 in z2s:
                for r in z1_over_z2:
                    z1 = r * abs(z2)
                    t = robust_time_norm(a, zt, z1, z2, eps)
                    if best is None or t < best.wn_ts:
                        best = Search(Placement(a, zt, z1, z2, 1.0), t)
    assert best is not None
    return best


def settle_time(t: np.ndarray, y: np.ndarray, band: float) -> float:
    """Time of the last exit of y from final +- band (band in the units of y), from t[0]."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    out = np.nonzero(np.abs(y - y[-1]) > band)[0]
    if len(out) == 0:
        return 0.0
    i = out[-1]
    if i + 1 >= len(t):
        return float("inf")
    e0, e1 = abs(y[i] - y[-1]) - band, abs(y[i + 1] - y[-1]) - band
    return float(t[i] - t[0] + (t[i + 1] - t[i]) * e0 / (e0 - e1))


def worst_case(responses: Sequence[tuple[np.ndarray, np.ndarray]], rel_band: float) -> dict[str, float]:
    """Worst settling over step responses of both polarities, given as a list of two (t, y).

    Each response is judged against its own step (final - initial) times rel_band; the
    order of the list does not matter. Returns the worst time, and the rising and
    falling times.
    """
    if len(responses) != 2:
        raise ValueError(f"expected two step responses (one each polarity), got {len(responses)}")
    times = {}
    for t, y in responses:
        y = np.asarray(y, dtype=float)
        step = y[-1] - y[0]
        if step == 0:
            raise ValueError("a step response with no step")
        key = "rise" if step > 0 else "fall"
        if key in times:
            raise ValueError(f"both responses are {key}s: one of each polarity is needed")
        times[key] = settle_time(t, y, abs(step) * rel_band)
    return {"worst": max(times.values()), **times}
