"""Re-derive the loop coefficients with the real delays (issue: loop first; findings R2, R3).

For each (a, c2, kd) on a grid, the behavioural loop of larmod_model.py runs a -3 dBFS sine for 2^14 cycles at
RC 0.95, 1.00 and 1.05 of nominal, with both opamps at the plan's ss_hot loop speeds (150 and 200 MHz), the DAC1
line delay (0.9 ns), the DAC2/DAC3 line delays (RC 1 ns and 2.5 ns) and the flops' clock-to-Q (0.15 ns). It prints
the worst SQNR and the worst quantizer peak over the three RCs. Targets: peak <= 3.7 LSB, SQNR >= 72 dB; where
both can't hold, the peak wins.

Also prints the ideal discrete-time reference from pydsm (the NTF of the same order and OSR).

    python3 model/derive_coefficients.py [--quick]
"""
import itertools
import sys
from multiprocessing import Pool

import numpy as np

from larmod_model import Loop, run, OSR, sine_input
from measure import sqndr_db

GRID = list(itertools.product([0.52, 0.56, 0.60], [0.55, 0.60, 0.65], [0.60, 0.65, 0.70]))
RCS = (0.95, 1.00, 1.05)


def worst(args):
    (a, c2, kd), cycles = args
    res = [run(Loop(a=a, c2=c2, kd=kd, rc_scale=rc), cycles=cycles) for rc in RCS]
    return a, c2, kd, min(r["sqnr_db"] for r in res), max(r["peak_lsb"] for r in res), sum(r["overloads"] for r in res)


def ideal_reference(cycles=1 << 14):
    """SQNR of pydsm's ideal second-order NTF (OSR 32, 3-bit, max gain 1.5) on the same sine."""
    from pydsm.delsig import synthesizeNTF, simulateDSM
    ntf = synthesizeNTF(2, OSR, 0, 1.5, 0)
    u, bin_ = sine_input(cycles, -3.0, substeps=1)
    v, _, _, _ = simulateDSM(u / 0.6 * 7, ntf, 8)     # pydsm's quantizer levels are the odd integers
    return sqndr_db(np.asarray(v).ravel() / 7, bin_)


def main():
    cycles = 1 << 12 if "--quick" in sys.argv else 1 << 14
    try:
        print(f"pydsm ideal 2nd-order NTF, 3-bit, -3 dBFS: SQNR = {ideal_reference(cycles):.1f} dB")
    except ImportError as error:
        print(f"pydsm not available: {error}")
    print("   a    c2    kd   worst SQNR dB  worst peak LSB  overloads   (RC 0.95, 1.00, 1.05)")
    with Pool(2) as pool:
        for a, c2, kd, sq, pk, ov in pool.imap(worst, [(g, cycles) for g in GRID]):
            mark = " <- peak and SQNR" if pk <= 3.7 and sq >= 72 else (" <- peak" if pk <= 3.7 else "")
            print(f"{a:5.2f} {c2:5.2f} {kd:5.2f} {sq:12.1f} {pk:15.3f} {ov:10d}{mark}", flush=True)


if __name__ == "__main__":
    main()
