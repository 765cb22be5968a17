"""Re-derive the loop coefficients a, c2 and kd with the measured loop delays (findings RL4, RL10).

Every set runs a -3 dBFS sine in the behavioural loop of larmod_model.py at RC 0.95, 1.00 and 1.05 of nominal and
is judged by its worst SQNR and worst quantizer peak over the three. The choice is the best worst SQNR among the
sets whose worst peak is at most 3.7 LSB; if none holds it, the lowest peak wins. A coarse grid on short records
finds the region and a finer grid around its best sets decides on records of 2^15 codes. The same search with
ideal blocks gives the structure's ceiling.

    python3 derive_coefficients.py [--quick]
"""
import itertools
import os
import sys
from dataclasses import replace
from multiprocessing import Pool

# one BLAS thread a worker: the two workers are all the CPU that the script takes
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

from larmod_model import Loop, run

RCS = (0.95, 1.00, 1.05)
PEAK_MAX = 3.7
KEEP_DB = 0.3
DRAWN = Loop()    # the set drawn in int2, with the loop delays measured at ss_hot

COARSE = list(itertools.product(np.arange(0.40, 0.61, 0.04), np.arange(0.41, 0.84, 0.06), np.arange(0.47, 0.84, 0.06)))
FINE_STEPS = (0.02, 0.03, 0.03)


def real_loop(a, c2, kd, rc):
    # DAC2 and DAC3 strips have a fixed width, so a line's delay goes with the square of the unit resistance
    return replace(DRAWN, a=a, c2=c2, kd=kd, rc_scale=rc,
                   tau_dac2=DRAWN.tau_dac2 * ((DRAWN.c2 + DRAWN.kd) / (c2 + kd)) ** 2,
                   tau_dac3=DRAWN.tau_dac3 * (DRAWN.kd / kd) ** 2)


def ideal_loop(a, c2, kd, rc):
    return Loop(a=a, c2=c2, kd=kd, rc_scale=rc, t_cq=0.0, tau_dac1=1e-13, tau_dac2=1e-13, tau_dac3=1e-13,
                f_loop1=1e12, f_loop2=1e12, a1_db=120.0, a2_db=120.0)


def worst(job):
    make, point, cycles = job
    res = [run(make(*point, rc), cycles=cycles) for rc in RCS]
    return point, min(r["sqnr_db"] for r in res), max(r["peak_lsb"] for r in res)


def best(results):
    ok = [r for r in results if r[2] <= PEAK_MAX]
    return sorted(ok, key=lambda r: -r[1]) or sorted(results, key=lambda r: r[2])


def search(pool, make, cycles, keep=4):
    coarse = pool.map(worst, [(make, p, cycles // 4) for p in COARSE])
    fine = set()
    for (a, c2, kd), _, _ in best(coarse)[:keep]:
        for da, dc, dk in itertools.product((-1, 0, 1), repeat=3):
            fine.add((round(a + da * FINE_STEPS[0], 3), round(c2 + dc * FINE_STEPS[1], 3),
                      round(kd + dk * FINE_STEPS[2], 3)))
    return pool.map(worst, [(make, p, cycles) for p in sorted(fine)])


def show(label, row):
    (a, c2, kd), sq, pk = row
    print(f"{label:32s} a {a:.2f}  c2 {c2:.2f}  kd {kd:.2f}   worst SQNR {sq:5.1f} dB   worst peak {pk:.3f} LSB")


def main():
    # the peak grows with the record: 2^14 codes read 0.1-0.26 LSB lower than 2^15 near the limit
    cycles = 1 << 12 if "--quick" in sys.argv else 1 << 15
    print(f"delays: t_cq {DRAWN.t_cq * 1e9:.2f} ns, DAC1 line {DRAWN.tau_dac1 * 1e9:.2f} ns, DAC2 "
          f"{DRAWN.tau_dac2 * 1e9:.3f} ns and DAC3 {DRAWN.tau_dac3 * 1e9:.3f} ns (as drawn); opamp loops "
          f"{DRAWN.f_loop1 / 1e6:.0f} and {DRAWN.f_loop2 / 1e6:.0f} MHz")
    print(f"-3 dBFS, {cycles} codes, worst over RC {', '.join(f'{r:.2f}' for r in RCS)}, peak limit {PEAK_MAX} LSB")
    with Pool(2) as pool:
        drawn = worst((real_loop, (DRAWN.a, DRAWN.c2, DRAWN.kd), cycles))
        fine = search(pool, real_loop, cycles)
        ideal = search(pool, ideal_loop, cycles)
    ranked = best(fine)
    if ranked[0][2] > PEAK_MAX:
        print("no set on the grid holds the peak limit: the lowest peaks")
    print("best sets, real delays:")
    for row in ranked[:5]:
        show("", row)
    show("drawn", drawn)
    # keep the resistors as drawn unless a set is clearly better
    if drawn[2] <= PEAK_MAX and drawn[1] >= ranked[0][1] - KEEP_DB:
        show(f"choice (drawn, within {KEEP_DB} dB)", drawn)
    else:
        show("choice", ranked[0])
    show("ideal ceiling", best(ideal)[0])


if __name__ == "__main__":
    main()
