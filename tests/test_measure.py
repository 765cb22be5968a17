"""Short tests of the measurement code behind the bench figures (model/measure.py).

Each test feeds a signal with a known answer, tight enough to catch a factor of 2, a swapped edge or a sign;
worst-of picks are fed unequal values in both orders; missing or garbled input must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure as m  # noqa: E402


def test_code_to_level_ends_and_sign():
    assert list(m.code_to_level([0, 7, 4, 3])) == pytest.approx([-1, 1, 1 / 7, -1 / 7])


def test_mean_code_error_known_answer():
    # +0.3 V is half of full scale: the ideal mean level is 0.5; codes alternating 5 and 6 average (3/7 + 5/7)/2
    codes = [5, 6] * 80
    expected = 100 * abs((3 / 7 + 5 / 7) / 2 - 0.5)
    assert m.mean_code_error_pct(codes, 0.3) == pytest.approx(expected)
    # a swapped sign of the input is a large error, not a small one
    assert m.mean_code_error_pct(codes, -0.3) == pytest.approx(100 * abs(4 / 7 + 0.5))


def test_mean_code_error_uses_window_after_settle():
    codes = [0] * 32 + [3, 4] * 64
    assert m.mean_code_error_pct(codes, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert m.mean_code_error_pct(codes, 0.0, settle=0) > 5


@pytest.mark.parametrize("bad", [[], [1, 2, 9], [1.5] * 200, [float("nan")] * 200, [[1, 2], [3, 4]]])
def test_mean_code_error_rejects_garbled(bad):
    with pytest.raises(ValueError):
        m.mean_code_error_pct(bad, 0.0)


def test_mean_code_error_rejects_short_record():
    with pytest.raises(ValueError):
        m.mean_code_error_pct([3, 4] * 10, 0.0)


def test_worst_picks_largest_in_both_orders():
    assert m.worst([0.2, 0.7, 0.1]) == 0.7
    assert m.worst([0.7, 0.2, 0.1]) == 0.7
    assert m.worst([0.1, 0.2, 0.7]) == 0.7
    with pytest.raises(ValueError):
        m.worst([])
    with pytest.raises(ValueError):
        m.worst([0.1, float("nan")])


def test_overloads_and_peak():
    lsb = 2 * 0.3 / 7
    x = np.array([0.0, 3.9 * lsb, -3.9 * lsb, 4.1 * lsb, -4.2 * lsb])
    assert m.overloads(x) == 2
    assert m.overloads(-x) == 2
    assert m.peak_lsb(x) == pytest.approx(4.2)
    assert m.peak_lsb(x[::-1]) == pytest.approx(4.2)
    with pytest.raises(ValueError):
        m.overloads([])
    with pytest.raises(ValueError):
        m.peak_lsb([0.1, float("nan")])


def test_sqndr_known_answer():
    # a coherent sine of amplitude A plus white noise of known power: the band holds 1/OSR of the noise
    n, bin_ = 8192, 41
    rng = np.random.default_rng(1)
    t = np.arange(n)
    a, sigma = 0.7, 1e-3
    sine = a * np.sin(2 * np.pi * bin_ * t / n)
    noise = rng.normal(0, sigma, n)
    expected = 10 * math.log10((a ** 2 / 2) / (sigma ** 2 / m.OSR))
    assert m.sqndr_db(sine + noise, bin_) == pytest.approx(expected, abs=1.0)
    # half the amplitude is 6 dB less; twice the noise power is 3 dB less
    assert m.sqndr_db(sine / 2 + noise, bin_) == pytest.approx(expected - 6.02, abs=1.0)
    assert m.sqndr_db(sine + noise * math.sqrt(2), bin_) == pytest.approx(expected - 3.01, abs=1.0)


def shaped_noise_record(seed, n=1024, bin_=5, a=0.7, sigma=1e-2):
    """A coherent sine plus white noise through (1 - z^-1)^2, the second-order NTF, filtered circularly so that the
    record holds whole periods of it; returns the record and its SQNDR by the exact in-band power of that shape
    over bins 1..n/(2 OSR)."""
    white = np.random.default_rng(seed).normal(0, sigma, n)
    shaped = white - 2 * np.roll(white, 1) + np.roll(white, 2)
    k = np.arange(1, n // (2 * m.OSR) + 1)
    inband = 2 / n * sigma ** 2 * np.sum((2 * np.sin(np.pi * k / n)) ** 4)
    return a * np.sin(2 * np.pi * bin_ * np.arange(n) / n) + shaped, (a ** 2 / 2) / inband


def test_sqndr_shaped_noise_unbiased():
    # the bench's case: bin 5 of 1024, noise rising as f^4; the mean noise-to-signal over many records must match
    # the known in-band power within 0.5 dB (a band average put into the signal's bins read 1.5 dB low here)
    ratios, expected = [], None
    for seed in range(200):
        x, expected = shaped_noise_record(seed)
        ratios.append(10 ** (-m.sqndr_db(x, 5) / 10))
    assert 10 * math.log10(1 / np.mean(ratios)) == pytest.approx(10 * math.log10(expected), abs=0.5)


def test_sqndr_white_noise_unbiased_at_the_bench_bin():
    # white noise at bin 5 of 1024: the signal's bins take the noise of their neighbours, so no bias either way
    n, bin_, a, sigma = 1024, 5, 0.7, 1e-3
    t = np.arange(n)
    ratios = []
    for seed in range(200):
        noise = np.random.default_rng(seed).normal(0, sigma, n)
        ratios.append(10 ** (-m.sqndr_db(a * np.sin(2 * np.pi * bin_ * t / n) + noise, bin_) / 10))
    expected = (a ** 2 / 2) / (sigma ** 2 / m.OSR)
    assert 10 * math.log10(1 / np.mean(ratios)) == pytest.approx(10 * math.log10(expected), abs=0.3)


def test_sqndr_tone_beside_the_signal_counts():
    # a spur 40 dB below the signal at bin 12 is in band: SQNDR cannot exceed 40 dB; at bin 40 it is out of band
    n, t = 1024, np.arange(1024)
    x = 0.7 * np.sin(2 * np.pi * 5 * t / n) + 0.007 * np.sin(2 * np.pi * 12 * t / n)
    x += np.random.default_rng(3).normal(0, 1e-6, n)
    assert m.sqndr_db(x, 5) == pytest.approx(40.0, abs=0.5)
    y = 0.7 * np.sin(2 * np.pi * 5 * t / n) + 0.007 * np.sin(2 * np.pi * 40 * t / n)
    y += np.random.default_rng(3).normal(0, 1e-6, n)
    assert m.sqndr_db(y, 5) > 80


def test_sqndr_rejects_bad_input():
    with pytest.raises(ValueError):
        m.sqndr_db(np.zeros(32), 1)
    with pytest.raises(ValueError):
        m.sqndr_db(np.sin(np.arange(1024)), 40)      # bin outside the band
    with pytest.raises(ValueError):
        m.sqndr_db(np.full(1024, np.nan), 5)
    with pytest.raises(ValueError):
        m.sqndr_db(np.sin(2 * np.pi * 3 * np.arange(1024) / 1024), 3)   # no clean bin below the lobe


def test_count_from_reversals():
    t_clk = np.arange(400) * 10e-9
    rev = 3.3e-9 + np.arange(17) * 104e-9       # half-ramps of 10.4 cycles
    assert m.count_from_reversals(rev, t_clk) in (166, 167)
    assert m.count_from_reversals(rev[::-1], t_clk) in (166, 167)
    with pytest.raises(ValueError):
        m.count_from_reversals(rev[:10], t_clk)


def test_rc_from_count_known_answer():
    # RC1 = 16.7 ns, no delay: N T = 16 x 6.0 x 16.7 ns = 1603.2 ns -> N = 160.32
    assert m.rc_from_count(160) == pytest.approx(160 * 10e-9 / 96)
    # a reversal delay of 1 ns lengthens each half-ramp by 2 ns: 32 ns, i.e. 3.2 counts, subtracted
    assert m.rc_from_count(163, t_rev=1e-9) == pytest.approx((1630e-9 - 32e-9) / 96)
    assert m.rc_from_count(163, t_rev=1e-9) < m.rc_from_count(163)
    for bad in (0, 255, 12.5, -3):
        with pytest.raises(ValueError):
            m.rc_from_count(bad)


def test_trim_code_formula_and_direction():
    assert m.trim_code(16.7e-9) == 16
    # RC 10 % high needs less C: a lower code; 10 % low, a higher one
    assert m.trim_code(16.7e-9 * 1.1) < 16 < m.trim_code(16.7e-9 / 1.1)
    assert m.trim_code(16.7e-9 * 1.1) == round((1 / 1.1 - 0.7024) / 0.0186)
    assert m.C0_REL + 16 * m.CU_REL == pytest.approx(1.0)
    assert m.trim_code(16.7e-9 * 2) == 0 and m.trim_code(16.7e-9 / 2) == 31
    with pytest.raises(ValueError):
        m.trim_code(float("nan"))
    with pytest.raises(ValueError):
        m.trim_code(-1e-9)


def test_trim_brings_rc_back():
    for scale in (0.85, 0.95, 1.0, 1.07, 1.2):
        rc16 = 16.7e-9 * scale
        rc = m.rc_at_code(rc16, m.trim_code(rc16))
        assert abs(rc / 16.7e-9 - 1) < 0.012


def test_trim_reaches_the_corners():
    # RC1 at code 16 at ss_hot, ss_cold, tt and ff_cold: each trims to within half a step, and the top code
    # reaches 3 % beyond ff_cold
    for rc16, code in ((20.54e-9, 6), (20.07e-9, 7), (16.74e-9, 16), (13.46e-9, 29)):
        assert m.trim_code(rc16) == code
        assert abs(m.rc_at_code(rc16, code) / 16.7e-9 - 1) < 0.012
    assert m.rc_at_code(13.46e-9, 31) >= 1.03 * 16.7e-9
    assert m.rc_at_code(20.54e-9, 0) < 0.9 * 16.7e-9


def test_pct_error_sign():
    assert m.pct_error(1.03, 1.0) == pytest.approx(3.0)
    assert m.pct_error(0.97, 1.0) == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        m.pct_error(1.0, 0.0)
