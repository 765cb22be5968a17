"""Larmod behavioural model: the second-order continuous-time loop of architecture.md, with its real delays.

Signals are differential volts. Cycle n: the flash samples x2 at t = nT and decides v[n] in {-7,-5,...,+7}/7;
flop R takes v[n] and flop P takes v[n-1] at nT + T/2 + t_cq, where every DAC switches (NRZ).

    INT1:  dx1i/dt = (u(t) - FS * d1(t)) / RC1 - x1i / (A1 * RC1 / r1)       (r1: Rin over the summing node's R)
           dx1/dt  = (x1i - x1) / tau1                                      (opamp-1 loop lag, 1 / 2 pi f_loop1)
    INT2:  dx2i/dt = k12 x1 / T - ((c2 + kd) d2(t) - kd d3(t)) FSq / T - x2i / (A2 * T / k2leak)
           dx2/dt  = (x2i - x2) / tau2
    DAC lines (distributed RC, first moment RC/6):  dd/dt = (v - d) / tau_line
           d1 <- v[n] (DAC1), d2 <- v[n] (DAC2), d3 <- v[n-1] (DAC3, driven by flop P's inverted output)
    quantizer:  v[n] = clip(2 floor(x2(nT) 7 / (2 FSq)) + 1, -7, 7) / 7   (thresholds 0, +-2/7, +-4/7, +-6/7 FSq)

INT2's present-minus-previous pair (c2 + kd) v[n] - kd v[n-1] = c2 v[n] + kd (v[n] - v[n-1]) is the
digital-differentiator direct path that compensates the half-period loop delay. Coefficients in the plan's
normalisation: a = k1 k12 FS / FSq with k1 = T / RC1.

Each linear stretch between switching instants is integrated exactly (zero-order hold on the input over
sub-steps of T / substeps, matrix exponential), so a record of 2^14 cycles takes about a second.
"""
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

from measure import overloads, peak_lsb, sqndr_db

T = 10e-9            # clock period, s (fs = 100 MHz)
FS = 0.6             # input full scale, V differential peak (VREFP - VREFN)
FSQ = 0.3            # quantizer full scale, V differential (ladder thresholds at +-2/7, 4/7, 6/7 of FSQ)
OSR = 32
LEVELS = 7           # DAC units; the code v is an odd integer -7..7 over 7


@dataclass(frozen=True)
class Loop:
    """Loop coefficients and the real delays of the blocks (all at one corner)."""
    k1: float = 0.6          # T / RC1 at trim code 16 (RC1 = 16.7 ns)
    a: float = 0.46          # k1 k12 FS / FSQ (model/derive_coefficients.py, as drawn in int2; first cut 0.56)
    c2: float = 0.56         # DAC2 minus its differentiator part (first cut 0.60)
    kd: float = 0.68         # DAC3 (previous code) weight: the loop-delay compensation (first cut 0.60)
    rc_scale: float = 1.0    # RC of both integrators over nominal (the trim residual and the kit's spread)
    f_loop1: float = 150e6   # integrator-1 loop unity-gain frequency, Hz (plan's minimum at ss_hot)
    f_loop2: float = 200e6   # integrator-2 loop unity-gain frequency, Hz
    a1_db: float = 60.0      # opamp DC gains
    a2_db: float = 50.0
    # delays at ss_hot (benches/loopdelay.sp): each line's mean delay from its driver edge to the summing node;
    # DAC2 and DAC3 measured with the c2 = kd = 0.65 strips and scaled with the square of their length
    tau_dac1: float = 1.03e-9
    tau_dac2: float = 0.148e-9
    tau_dac3: float = 0.398e-9
    t_cq: float = 0.83e-9    # CLK fall to the DAC unit drivers' edges (clkgen, flops R and P, unit drive)

    @property
    def k12(self):
        return self.a * FSQ / (self.k1 * FS)


STATES = ("x1i", "x1", "x2i", "x2", "d1", "d2", "d3")

# Block figures at each sign-off corner, schematic: each opamp's loop unity-gain frequency and DC gain under its real
# load (ol1 from the sign-off run of 9379587, ol2 rerun on 2026-12-23) and CLK fall to the DAC2 unit drivers
# (benches/loopdelay.sp, run of 9379587). The DAC lines keep their ss_hot delays.
# The model issue replaces this table by block simulations inside the bench.
CORNERS = {
    "tt": dict(f_loop1=215e6, a1_db=65.0, f_loop2=246e6, a2_db=66.1, t_cq=0.55e-9),
    "ss_hot": dict(f_loop1=153e6, a1_db=60.2, f_loop2=168e6, a2_db=61.3, t_cq=0.83e-9),
    "ss_cold": dict(f_loop1=231e6, a1_db=67.2, f_loop2=257e6, a2_db=68.0, t_cq=0.85e-9),
    "ff_cold": dict(f_loop1=273e6, a1_db=66.9, f_loop2=326e6, a2_db=68.1, t_cq=0.38e-9),
}


def at_corner(corner, rc_scale=1.0):
    """The drawn loop with the block figures of a sign-off corner and the RC of the trim code in use."""
    if corner not in CORNERS:
        raise ValueError(f"no block figures for corner {corner!r}")
    return replace(Loop(), rc_scale=rc_scale, **CORNERS[corner])


def state_matrices(p: Loop):
    """A and B of ds/dt = A s + B w, with w = (u, v_now, v_prev)."""
    rc1 = T / p.k1 * p.rc_scale
    k12 = p.k12 / p.rc_scale
    tau1, tau2 = 1 / (2 * np.pi * p.f_loop1), 1 / (2 * np.pi * p.f_loop2)
    leak1 = 2.0 / (10 ** (p.a1_db / 20) * rc1)             # summing node: Rin || DAC1 = Rin / 2
    leak2 = 3.0 * k12 / (10 ** (p.a2_db / 20) * T)         # R12 || DAC2 || DAC3 ~ R12 / 3
    A = np.zeros((7, 7))
    B = np.zeros((7, 3))
    i = {name: n for n, name in enumerate(STATES)}
    A[i["x1i"], i["x1i"]] = -leak1
    A[i["x1i"], i["d1"]] = -FS / rc1
    B[i["x1i"], 0] = 1 / rc1
    A[i["x1"], i["x1i"]], A[i["x1"], i["x1"]] = 1 / tau1, -1 / tau1
    A[i["x2i"], i["x2i"]] = -leak2
    A[i["x2i"], i["x1"]] = k12 / T
    A[i["x2i"], i["d2"]] = -(p.c2 + p.kd) * FSQ / T / p.rc_scale
    A[i["x2i"], i["d3"]] = p.kd * FSQ / T / p.rc_scale
    A[i["x2"], i["x2i"]], A[i["x2"], i["x2"]] = 1 / tau2, -1 / tau2
    for name, tau, col in (("d1", p.tau_dac1, 1), ("d2", p.tau_dac2, 1), ("d3", p.tau_dac3, 2)):
        A[i[name], i[name]] = -1 / tau
        B[i[name], col] = 1 / tau
    return A, B


def discretise(A, B, dt):
    """Exact zero-order-hold step of length dt: s' = Ad s + Bd w."""
    n, m = B.shape
    big = np.zeros((n + m, n + m))
    big[:n, :n], big[:n, n:] = A, B
    e = expm(big * dt)
    return e[:n, :n], e[:n, n:]


def quantize(x2):
    """Flash decision: the odd code -7..7 nearest below-threshold, over 7 (thresholds 0, +-2/7, +-4/7, +-6/7 FSQ)."""
    k = np.floor(x2 * LEVELS / (2 * FSQ)) * 2 + 1
    return float(np.clip(k, -LEVELS, LEVELS)) / LEVELS


def integrate_nrz(p: Loop, u, substeps=8):
    """Run the loop over the input samples u (one value a sub-step, len = cycles * substeps).

    Returns (v, x2 at each decision) for every cycle."""
    A, B = state_matrices(p)
    t_sw = T / 2 + p.t_cq
    dt = T / substeps
    k_sw = int(t_sw // dt)
    rest = t_sw - k_sw * dt
    Ad, Bd = discretise(A, B, dt)
    Aa, Ba = discretise(A, B, rest)
    Ab, Bb = discretise(A, B, dt - rest)
    cycles = len(u) // substeps
    s = np.zeros(len(STATES))
    v_now = v_prev = 1.0 / LEVELS
    codes = np.empty(cycles)
    x2s = np.empty(cycles)
    for n in range(cycles):
        x2s[n] = s[3]
        v_new = quantize(s[3])
        codes[n] = v_new
        base = n * substeps
        for j in range(substeps):
            w = np.array([u[base + j], v_now, v_prev])
            if j == k_sw:  # the DAC edge falls inside this sub-step
                s = Aa @ s + Ba @ w
                v_prev, v_now = v_now, v_new
                w = np.array([u[base + j], v_now, v_prev])
                s = Ab @ s + Bb @ w
            else:
                s = Ad @ s + Bd @ w
    return codes, x2s


def sine_input(cycles, amplitude_dbfs=-3.0, bin_=None, settle=0, substeps=8):
    """A sine with bin_ whole periods in `cycles` (coherent over any `cycles`-long window), as a differential
    voltage, one value a sub-step, for settle + cycles cycles."""
    if bin_ is None:
        bin_ = int(cycles / (2 * OSR) / 3) | 1
    t = (np.arange((cycles + settle) * substeps) + 0.5) / substeps
    return FS * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * bin_ * t / cycles), bin_


def tone(cycles, freq, amplitude_dbfs=-3.0, delay=0.0, substeps=8):
    """A sine of `freq` from t = 0, as the bench's source gives it, seen by a loop whose first decision is at
    `delay` (the bench's first CLK rise); one value a sub-step."""
    t = (np.arange(cycles * substeps) + 0.5) / substeps * T + delay
    return FS * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * freq * t)


def window(p: Loop, settle, cycles, freq, amplitude_dbfs=-3.0, delay=0.0):
    """Quantizer peak and overloads over the decisions settle .. settle + cycles - 1 of a run from rest."""
    _, x2s = integrate_nrz(p, tone(settle + cycles, freq, amplitude_dbfs, delay))
    return dict(peak_lsb=peak_lsb(x2s[settle:]), overloads=overloads(x2s[settle:]))


def run(p: Loop, cycles=1 << 14, amplitude_dbfs=-3.0, settle=256):
    """SQNR and quantizer peak of a coherent sine, over `cycles` codes after `settle`."""
    u, bin_ = sine_input(cycles, amplitude_dbfs, settle=settle)
    codes, x2s = integrate_nrz(p, u)
    return dict(sqnr_db=sqndr_db(codes[settle:], bin_), peak_lsb=peak_lsb(x2s[settle:]),
                overloads=overloads(x2s[settle:]))


if __name__ == "__main__":
    import sys
    p = Loop()
    print(run(p, cycles=1 << 13))
