"""Small-signal model of the three-stage nested-Miller (NMC) loop.

"A Design Procedure for CMOS Three-Stage NMC Amplifiers" (IEICE Trans. Fundamentals, 2011),
Sect. 2: stage transconductances gm1..gm3 (stage 1 inverting, stage 2 non-inverting,
stage 3 inverting), Miller capacitors Cm1 (out to stage-1 output) and Cm2 (out to
stage-2 output), load CL, feedback factor beta. Eq. (1) is the closed loop for C1 = C2 = 0
and infinite stage gains; here the loop is built from the nodal equations, so the
stage-output parasitics C1, C2 and output conductances g1..g3 are counted.

Nodal equations (e = vp - vn, currents leaving each node):
    node 1:  (g1 + s(C1 + Cm1)) v1                   - s Cm1 vo = -gm1 e
    node 2:  -gm2 v1 + (g2 + s(C2 + Cm2)) v2          - s Cm2 vo = 0
    out:     -s Cm1 v1 + (gm3 - s Cm2) v2 + (g3 + s(CL + Cm1 + Cm2)) vo = 0
Closed loop with e = vin - beta vo: T(s) = A(s) / (1 + beta A(s)).
The transistor stages add poles and zeros that the paper's model leaves out; sized from the gm/ID
tables (size.py), they enter as optional factors of the stage transconductances:
    stage 1:  gm1 / (1 + s/wf) * (1 + s/(2 wm1)) / (1 + s/wm1)
              (the fold node's pole wf; half the signal passes the stage-1 mirror, pole wm1)
    stage 2:  gm2 / (1 + s/wm2)      (the whole signal passes the stage-2 mirror, pole wm2)
    transit:  stage k also times (1 - s/wtk): the drain charge of the stage's input device answers
              its gate with -s Cdg, Cdg = 0.4 Cgg in saturation ((4/15)/(2/3) of the channel's
              charge partition), a right-half-plane zero at wtk = gm/(0.4 Cgg) = wT/0.4
    load:     the stage-3 load's gate sits on a filtered local diode, so OUT pulls it through the
              load's Cgd: OUT sees gx s/(s + wx) more, gx = gm Cgd / C of the gate node and wx the
              diode's gm over that C
    ADC:      the ADC's capacitor ca behind its switch ra: OUT sees s ca/(1 + s ra ca) more. The
              capacitor holds the previous sample when the amplify phase starts, an initial
              voltage v0 against OUT: in the Laplace domain a current ca v0 into the capacitor
              (kicked_error)
A pole or zero left at 0 is absent.
Polynomials are numpy arrays, highest power first (numpy.polyval order).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class NMC:
    gm1: float
    gm2: float
    gm3: float
    cm1: float
    cm2: float
    cl: float
    beta: float
    c1: float = 0.0
    c2: float = 0.0
    g1: float = 0.0
    g2: float = 0.0
    g3: float = 0.0
    wf: float = 0.0      # fold-node pole of stage 1 (rad/s); 0: absent
    wm1: float = 0.0     # stage-1 mirror pole (rad/s); 0: absent
    wm2: float = 0.0     # stage-2 mirror pole (rad/s); 0: absent
    wt1: float = 0.0     # transit zero of the input pair (rad/s); 0: absent
    wt2: float = 0.0     # transit zero of the stage-2 input device (rad/s); 0: absent
    gx: float = 0.0      # conductance that the load's filtered gate adds at OUT above wx (S)
    wx: float = 0.0      # corner of the load's gate filter (rad/s); 0: absent
    ca: float = 0.0      # the ADC's capacitor behind its switch (F); 0: absent (in cl, if anywhere)
    ra: float = 0.0      # the ADC switch's resistance (ohm)


def _p(*coeffs_low_first: float) -> np.ndarray:
    """Polynomial from coefficients given lowest power first."""
    return np.array(coeffs_low_first[::-1], dtype=float)


def _add(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    if len(a) < len(b):
        a, b = b, a
    out = a.astype(float)
    out[len(a) - len(b):] += b
    return out


def _sub(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    return _add(a, -b)


def _det3(m: list[list[np.ndarray]]) -> np.ndarray:
    mul, add, sub = np.convolve, _add, _sub
    a = mul(m[0][0], sub(mul(m[1][1], m[2][2]), mul(m[1][2], m[2][1])))
    b = mul(m[0][1], sub(mul(m[1][0], m[2][2]), mul(m[1][2], m[2][0])))
    c = mul(m[0][2], sub(mul(m[1][0], m[2][1]), mul(m[1][1], m[2][0])))
    return add(sub(a, b), c)


def stage_factors(p: NMC) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """(N1, D1, N2, D2): stage 1 is gm1 N1/D1, stage 2 is gm2 N2/D2 (polynomials in s)."""
    mul = np.convolve
    n1, d1, n2, d2 = _p(1.0), _p(1.0), _p(1.0), _p(1.0)
    if p.wf > 0:
        d1 = mul(d1, _p(1.0, 1.0 / p.wf))
    if p.wm1 > 0:
        n1 = mul(n1, _p(1.0, 0.5 / p.wm1))
        d1 = mul(d1, _p(1.0, 1.0 / p.wm1))
    if p.wt1 > 0:
        n1 = mul(n1, _p(1.0, -1.0 / p.wt1))
    if p.wm2 > 0:
        d2 = mul(d2, _p(1.0, 1.0 / p.wm2))
    if p.wt2 > 0:
        n2 = mul(n2, _p(1.0, -1.0 / p.wt2))
    return n1, d1, n2, d2


def _nodal(p: NMC) -> tuple[list[list[np.ndarray]], list[np.ndarray]]:
    """The nodal matrix (node 1 times D1, node 2 times D2, out times its branches' denominators)
    and the right-hand side per unit of e."""
    zero = _p(0.0)
    mul = np.convolve
    n1, d1, n2, d2 = stage_factors(p)
    m = [
        [mul(d1, _p(p.g1, p.c1 + p.cm1)), zero, mul(d1, _p(0.0, -p.cm1))],
        [mul(n2, _p(-p.gm2)), mul(d2, _p(p.g2, p.c2 + p.cm2)), mul(d2, _p(0.0, -p.cm2))],
        [_p(0.0, -p.cm1), _p(p.gm3, -p.cm2), _p(p.g3, p.cl + p.cm1 + p.cm2)],
    ]
    if p.wx > 0:
        # out times (1 + s/wx): the load's gate follows OUT through its Cgd above wx
        m[2] = [mul(q, _p(1.0, 1.0 / p.wx)) for q in m[2]]
        m[2][2] = _add(m[2][2], _p(0.0, p.gx / p.wx))
    if p.ca > 0:
        # out times (1 + s ra ca) as well: the ADC's capacitor behind its switch
        m[2] = [mul(q, _p(1.0, p.ra * p.ca)) for q in m[2]]
        m[2][2] = _add(m[2][2], mul(_load_factor(p), _p(0.0, p.ca)))
    return m, [mul(n1, _p(-p.gm1)), zero, zero]


def _load_factor(p: NMC) -> np.ndarray:
    """The factor of the out row other than the ADC branch's."""
    return _p(1.0, 1.0 / p.wx) if p.wx > 0 else _p(1.0)


def open_loop(p: NMC) -> tuple[np.ndarray, np.ndarray]:
    """A(s) = vo/e as (numerator, denominator) from the nodal equations (Cramer's rule)."""
    m, rhs = _nodal(p)
    mo = [[m[r][0], m[r][1], rhs[r]] for r in range(3)]
    num, den = np.trim_zeros(_det3(mo), "f"), np.trim_zeros(_det3(m), "f")
    return num, den


def noise_gain(p: NMC, f: np.ndarray) -> np.ndarray:
    """|vo / i_k|^2 of the closed loop (input at rest, e = -beta vo) for a current i_k into node
    k = 1, 2, out; shape (len(f), 3). The nodal equations above with the node currents on the right."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    n1, d1, n2, d2 = (np.polyval(q, s) for q in stage_factors(p))
    m = np.zeros((len(s), 3, 3), dtype=complex)
    m[:, 0, 0] = p.g1 + s * (p.c1 + p.cm1)
    m[:, 0, 2] = -s * p.cm1 - p.beta * p.gm1 * n1 / d1
    m[:, 1, 0] = -p.gm2 * n2 / d2
    m[:, 1, 1] = p.g2 + s * (p.c2 + p.cm2)
    m[:, 1, 2] = -s * p.cm2
    m[:, 2, 0] = -s * p.cm1
    m[:, 2, 1] = p.gm3 - s * p.cm2
    m[:, 2, 2] = p.g3 + s * (p.cl + p.cm1 + p.cm2)
    if p.wx > 0:
        m[:, 2, 2] += p.gx * s / (s + p.wx)
    if p.ca > 0:
        m[:, 2, 2] += s * p.ca / (1 + s * p.ra * p.ca)
    return np.abs(np.linalg.inv(m)[:, 2, :]) ** 2


def closed_loop(p: NMC) -> tuple[np.ndarray, np.ndarray]:
    """Closed-loop vo/vin = A/(1 + beta A), normalised to a unit constant term of the denominator."""
    num, den = open_loop(p)
    dcl = _add(den, p.beta * num)
    k = dcl[-1]
    return num / k, dcl / k


def step_response(p: NMC, t: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Closed-loop unit step response y(t) and its slope, by residues (distinct poles):
    y = H(0) + sum_i N(p_i) / (p_i D'(p_i)) exp(p_i t)."""
    num, den = closed_loop(p)
    poles = np.roots(den)
    r = np.polyval(num, poles) / np.polyval(np.polyder(den), poles)
    e = np.exp(np.outer(np.asarray(t, dtype=float), poles))
    y = np.polyval(num, 0.0) / np.polyval(den, 0.0) + (e * (r / poles)).sum(axis=1).real
    return y, (e * r).sum(axis=1).real


def error_bound(p: NMC, t: np.ndarray, kick: float = 0.0) -> np.ndarray:
    """An upper bound of the closed loop's relative step error |1 - y(t)/H(0)|: each residue's
    magnitude with its pole's decay, summed. It falls monotonically, so a settling time read off it
    cannot gain from a zero crossing of the ringing. kick: the ADC's capacitor's initial voltage
    against OUT in units of the step (kicked_error)."""
    poles, c = kicked_error(p, kick)
    return (np.abs(c) * np.exp(np.outer(np.asarray(t, dtype=float), poles.real))).sum(axis=1)


def kicked_error(p: NMC, kick: float) -> tuple[np.ndarray, np.ndarray]:
    """The closed loop's error y(t) - y(inf) after a unit output step with the ADC's capacitor
    starting kick (in units of the step) away from OUT, as sum c_i exp(p_i t): (poles p_i,
    coefficients c_i). The step's part is N(p_i) / (p_i D'(p_i)) / H(0); the capacitor's charge
    ca kick, a current into the ra-ca branch at t = 0, gives Nk(p_i) / D'(p_i), Nk from the
    closed-loop nodal matrix with that current on the right (Cramer's rule)."""
    m, rhs = _nodal(p)
    mc = [row[:] for row in m]
    mc[0][2] = _add(m[0][2], p.beta * rhs[0])
    den = np.trim_zeros(_det3(mc), "f")
    poles = np.roots(den)
    dd = np.polyval(np.polyder(den), poles)
    num = np.trim_zeros(_det3([[mc[r][0], mc[r][1], rhs[r]] for r in range(3)]), "f")
    h0 = np.polyval(num, 0.0) / np.polyval(den, 0.0)
    coeff = np.polyval(num, poles) / (poles * dd) / h0
    if kick != 0 and p.ca > 0:
        # the branch's current ca kick / (1 + s ra ca) into out, whose row carries (1 + s ra ca)
        # and the load's factor
        zero = _p(0.0)
        col = [zero, zero, p.ca * kick * _load_factor(p)]
        nk = np.trim_zeros(_det3([[mc[r][0], mc[r][1], col[r]] for r in range(3)]), "f")
        coeff = coeff + np.polyval(nk, poles) / dd
    return poles, coeff


def poles_zeros(p: NMC) -> tuple[np.ndarray, np.ndarray]:
    """Closed-loop poles and zeros (rad/s)."""
    num, den = closed_loop(p)
    return np.roots(den), np.roots(num)


def loop_margins(p: NMC) -> dict[str, float]:
    """DC gain (dB), crossover (Hz), phase margin (deg) and gain margin (dB) of beta*A(j w).

    The gain margin is -|T| in dB where the phase of T first passes -180 deg (inf if it never does).
    """
    num, den = open_loop(p)
    w = np.logspace(0, 12, 4801)
    t = p.beta * np.polyval(num, 1j * w) / np.polyval(den, 1j * w)
    mag = np.abs(t)
    phase = np.unwrap(np.angle(t)) * 180 / np.pi
    a0_db = float(20 * np.log10(mag[0] / p.beta))
    idx = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(idx) == 0:
        return {"a0_db": a0_db, "fc_hz": float("nan"), "pm_deg": float("nan"), "gm_db": float("nan")}
    i = idx[0]
    f = np.log(mag[i]) / (np.log(mag[i]) - np.log(mag[i + 1]))
    wc = np.exp(np.log(w[i]) + f * (np.log(w[i + 1]) - np.log(w[i])))
    ph = phase[i] + f * (phase[i + 1] - phase[i])
    j = np.nonzero(phase < -180)[0]
    gm_db = float(-20 * np.log10(mag[j[0]])) if len(j) else float("inf")
    # negative feedback: T is real and positive at DC; the margin is 180 deg plus its phase
    return {"a0_db": a0_db, "fc_hz": float(wc / (2 * np.pi)), "pm_deg": float(180.0 + ph), "gm_db": gm_db}


# ---- the standard three-pole, two-zero form (Sect. 3, eq. 4) ----

@dataclass(frozen=True)
class Placement:
    """H(s) = k (s + z1 zeta wn)(s + z2 zeta wn) / ((s + alpha zeta wn)(s^2 + 2 zeta wn s + wn^2))."""
    alpha: float
    zeta: float
    z1: float
    z2: float
    wn: float


def placement_of(p: NMC) -> Placement:
    """Read alpha, zeta, wn, z1, z2 off the closed-loop poles and zeros of p.

    Needs one real pole and a complex pair (zeta < 1), and two real zeros; z1 is the
    left-half-plane zero (z1 > 0), z2 the right-half-plane one (z2 < 0).
    """
    poles, zeros = poles_zeros(p)
    cpx = poles[np.abs(poles.imag) > 1e-9 * np.abs(poles)]
    real = poles[np.abs(poles.imag) <= 1e-9 * np.abs(poles)].real
    if len(cpx) != 2 or len(real) != 1:
        raise ValueError(f"closed loop needs one real pole and a complex pair, got {poles}")
    wn = float(np.abs(cpx[0]))
    zeta = float(-cpx[0].real / wn)
    alpha = float(-real[0] / (zeta * wn))
    zr = np.sort(zeros.real)          # LHP zero (negative root) first
    if len(zr) != 2 or np.any(np.abs(zeros.imag) > 1e-6 * np.abs(zeros)):
        raise ValueError(f"closed loop needs two real zeros, got {zeros}")
    z1, z2 = (-zr / (zeta * wn)).tolist()
    return Placement(alpha, zeta, z1, z2, wn)


def b_term(alpha: float, zeta: float, z1: float, z2: float) -> float:
    """Eq. (11)."""
    zz = z1 * z2
    return (zz * (alpha * zeta**2 * (zz - 2 * z1 - 2 * z2) + (alpha - z1 - z2))
            + 2 * zz**2 * zeta**2 + alpha * (z1**2 + z2**2))


def from_placement(pl: Placement, cl: float, beta: float) -> NMC:
    """gm1..gm3, Cm1, Cm2 from the placement, eq. (6)-(10) (C1 = C2 = 0, infinite stage gains)."""
    a, zt, z1, z2, wn = pl.alpha, pl.zeta, pl.z1, pl.z2, pl.wn
    zz = z1 * z2
    core = a * (z1 + z2) - 2 * a * zz * zt**2 - zz
    b = b_term(a, zt, z1, z2)
    gm1 = a * wn * cl / (beta * zt * abs(zz))                       # (6)
    gm2 = wn * cl * core * (z1 + z2) / (zz**2 * zt)                 # (7)
    gm3 = wn * cl * b / (zz**2 * zt)                                # (8)
    cm1 = cl * core / (zz**2 * zt**2)                               # (9)
    cm2 = cl * (z1 + z2) / (abs(zz**3) * zt**2) * b                 # (10)
    return NMC(gm1, gm2, gm3, cm1, cm2, cl, beta)


def recover(p: NMC) -> NMC:
    """gm and C recovered from the closed loop of p (placement, then eq. 6-10)."""
    return from_placement(placement_of(p), p.cl, p.beta)


def _target(pl: Placement) -> tuple[np.ndarray, np.ndarray]:
    """Normalized numerator and denominator of eq. (4), lowest power first, unit constant term."""
    a, zt, z1, z2, wn = pl.alpha, pl.zeta, pl.z1, pl.z2, pl.wn
    num = np.polymul([1 / (z2 * zt * wn), 1], [1 / (z1 * zt * wn), 1])[::-1]
    den = np.polymul([1 / (a * zt * wn), 1], [1 / wn**2, 2 * zt / wn, 1])[::-1]
    return num, den


def solve_with_parasitics(pl: Placement, cl: float, beta: float, c1: float, c2: float) -> NMC:
    """gm1..gm3, Cm1, Cm2 that put the closed loop with C1, C2 on the placement pl.

    Starts from eq. (6)-(10) and matches the five normalized coefficients of eq. (4)
    (three of the denominator, two of the numerator) on the nodal model.
    """
    from scipy.optimize import least_squares

    p0 = from_placement(pl, cl, beta)
    tnum, tden = _target(pl)

    def model(x: np.ndarray) -> NMC:
        gm1, gm2, gm3, cm1, cm2 = np.exp(x)
        return NMC(gm1, gm2, gm3, cm1, cm2, cl, beta, c1=c1, c2=c2)

    def resid(x: np.ndarray) -> np.ndarray:
        num, den = closed_loop(model(x))
        num = num[::-1] / num[::-1][0]
        den = den[::-1]
        if len(num) != 3 or len(den) != 4:
            return np.full(5, 1e3)
        return np.concatenate([num[1:] / tnum[1:] - 1, den[1:] / tden[1:] - 1])

    x0 = np.log([p0.gm1, p0.gm2, p0.gm3, p0.cm1, p0.cm2])
    sol = least_squares(resid, x0, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if np.max(np.abs(sol.fun)) > 1e-3:
        raise ValueError(f"no NMC sizing reaches the placement with C1 = {c1:.3g} F, C2 = {c2:.3g} F")
    return model(sol.x)

