"""Measurements on Larmod's output codes and states: the product code behind the bench figures.

Each function takes plain arrays (codes 0..7, volts, seconds) and raises ValueError on input it can't judge.
"""
import math

import numpy as np

T = 10e-9
FS = 0.6             # input full scale, V differential peak
FSQ = 0.3            # quantizer full scale, V differential
LEVELS = 7
OSR = 32
RC_NOM = 16.7e-9     # integrator-1 RC at trim code 16, nominal
C0_REL, CU_REL = 0.7024, 0.0186   # trim array: C = Cmid (C0_REL + code CU_REL); code 31 = 1.279 Cmid
HALF_RAMPS = 16
SPAN_RC = 6.0        # a half-ramp lasts (12 FSQ / Vr) RC1 = 6.0 RC1 between the SA1 and SA7 trip points


def _codes(codes):
    c = np.asarray(codes, dtype=float)
    if c.ndim != 1 or c.size == 0 or not np.all(np.isfinite(c)):
        raise ValueError("codes must be a non-empty 1-D list of numbers")
    if np.any((c < 0) | (c > LEVELS)) or np.any(c != np.round(c)):
        raise ValueError("codes must be whole numbers 0..7")
    return c


def code_to_level(codes):
    """Output code 0..7 as the DAC level in full-scale units: (2 code - 7) / 7, -1..+1."""
    return (2 * _codes(codes) - LEVELS) / LEVELS


def mean_code_error_pct(codes, vin, settle=32, window=128):
    """Distance of the mean DAC level over `window` codes after `settle` from vin / FS, in % of full scale."""
    c = _codes(codes)
    if c.size < settle + window:
        raise ValueError(f"need {settle + window} codes, got {c.size}")
    return 100.0 * abs(code_to_level(c[settle:settle + window]).mean() - vin / FS)


def worst(values):
    """The largest of a set of figures (each a distance, never negative); a missing value fails."""
    v = [float(x) for x in values]
    if not v or any(not math.isfinite(x) for x in v):
        raise ValueError("a figure is missing or not a number")
    return max(v)


def overloads(x2, fsq=FSQ):
    """Decisions whose quantizer input lies beyond full scale plus half an LSB (|x2| > 8/7 FSQ)."""
    x = np.asarray(x2, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError("no quantizer input samples")
    return int(np.sum(np.abs(x) > (LEVELS + 1) * fsq / LEVELS))


def peak_lsb(x2, fsq=FSQ):
    """Largest quantizer input in LSB (2 FSQ / 7): 4 LSB is full scale plus half an LSB."""
    x = np.asarray(x2, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError("no quantizer input samples")
    return float(np.max(np.abs(x)) / (2 * fsq / LEVELS))


def sqndr_db(levels, bin_, osr=OSR, lobe=2):
    """In-band signal to noise and distortion of a coherent record (sine of `bin_` whole periods).

    Hann window; the signal is the bins bin_ +- lobe. The in-band noise is the other bins 1..N/(2 osr), and the bins
    that the signal took are given the mean of the two bins just outside its lobe. The shaped noise rises as f^4
    across the band, so a band average put into the signal's bins would overstate it (by 1.5 dB at bin 5 of 1024)."""
    x = np.asarray(levels, dtype=float)
    n = x.size
    band = n // (2 * osr)
    if n < 64 or not np.all(np.isfinite(x)):
        raise ValueError("need a record of at least 64 finite samples")
    if not lobe + 1 < bin_ <= band - lobe - 1:
        raise ValueError(f"signal bin {bin_} must lie inside the band 1..{band} with room for its lobe and a bin each side")
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)     # periodic: a coherent tone stays in its three bins
    spec = np.abs(np.fft.rfft((x - x.mean()) * hann)) ** 2
    sig_bins = range(bin_ - lobe, bin_ + lobe + 1)
    noise_bins = [k for k in range(1, band + 1) if k not in sig_bins]
    sig = spec[list(sig_bins)].sum()
    under_signal = len(sig_bins) * (spec[bin_ - lobe - 1] + spec[bin_ + lobe + 1]) / 2
    noise = spec[noise_bins].sum() + under_signal
    if sig <= 0 or noise <= 0:
        raise ValueError("no signal or no noise in the band")
    return 10 * math.log10(sig / noise)


def count_from_reversals(times, t_clk):
    """Test count from the test latch's reversal times: CLK rises from the first reversal to the 17th.

    A model of the sequencer, for benches that read the latch itself: counts the clock edges in (t1, t17]."""
    r = np.sort(np.asarray(times, dtype=float))
    if r.size < HALF_RAMPS + 1:
        raise ValueError(f"need {HALF_RAMPS + 1} reversals, got {r.size}")
    edges = np.asarray(t_clk, dtype=float)
    return int(np.sum((edges > r[0]) & (edges <= r[HALF_RAMPS])))


def rc_from_count(count, t_rev=0.0, eps=0.0, period=T):
    """RC1 inferred from the test count: N T = 16 (6.0 RC1 (1 + eps) + 2 t_rev).

    t_rev is the characterised delay from a trip point to the reversal (comparator, latch, DAC line, opamp lag);
    it lengthens each half-ramp twice (overshoot and return). eps is the nominal slope error from the model."""
    if not (isinstance(count, (int, np.integer)) or float(count).is_integer()) or not 0 < count < 255:
        raise ValueError(f"count {count} is not a measurement (0 = none, 255 = out of range)")
    return (count * period - HALF_RAMPS * 2 * t_rev) / (HALF_RAMPS * SPAN_RC * (1 + eps))


def trim_code(rc1, rc_nom=RC_NOM):
    """The tester's formula: the code that brings RC1 (measured at code 16) to nominal, clipped to 0..31."""
    if not (math.isfinite(rc1) and rc1 > 0):
        raise ValueError(f"RC {rc1} is not a time")
    code = round((rc_nom / rc1 - C0_REL) / CU_REL)
    return int(min(max(code, 0), 31))


def rc_at_code(rc16, code):
    """RC1 at another trim code, from RC1 at code 16 (the capacitor scales, the resistor doesn't)."""
    return rc16 * (C0_REL + code * CU_REL) / (C0_REL + 16 * CU_REL)


def pct_error(measured, reference):
    """Signed error of a figure against its reference, in %."""
    if not (math.isfinite(measured) and math.isfinite(reference)) or reference == 0:
        raise ValueError("missing figure")
    return 100.0 * (measured - reference) / reference
