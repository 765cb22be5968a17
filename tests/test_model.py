"""The behavioural model's corner table and its sine window (used beside the sine bench's transistor peak)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import larmod_model as lm  # noqa: E402


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        lm.at_corner("nokit_corner")


def test_corner_figures_reach_the_loop():
    loop = lm.at_corner("ss_hot", rc_scale=1.04)
    assert loop.f_loop1 == 153e6 and loop.t_cq == 0.83e-9 and loop.rc_scale == 1.04


def test_window_at_minus_3_dbfs_stays_inside_full_scale():
    got = lm.window(lm.at_corner("tt"), 100, 128, 1.5625e6, delay=2e-9)
    assert got["overloads"] == 0
    assert 3.0 < got["peak_lsb"] < 4.0


def test_window_beyond_full_scale_overloads():
    got = lm.window(lm.at_corner("tt"), 100, 128, 1.5625e6, amplitude_dbfs=3.0, delay=2e-9)
    assert got["overloads"] > 0
