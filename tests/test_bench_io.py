"""Short tests of the bench plumbing in benches/larmod_bench.py: reading ngspice's wrdata tables and logs, and
turning the D pins into codes. Known answers, swapped bits, and missing or garbled files that must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import larmod_bench as b  # noqa: E402


def write_table(path, columns):
    t = np.linspace(0, 100e-9, 1001)
    data = np.column_stack([x for col in columns for x in (t, col(t))])
    np.savetxt(path, data)
    return t


def test_codes_at_reads_d2_as_msb(tmp_path):
    # D = 6 (110) throughout: d2 high, d1 high, d0 low; swapping the bit order would read 3
    path = tmp_path / "m.dat"
    write_table(path, [lambda t: np.full_like(t, 1.2), lambda t: np.full_like(t, 1.2), lambda t: np.zeros_like(t),
                       lambda t: np.zeros_like(t)])
    raw = b.read_table(path, 4)
    codes = b.codes_at(raw, np.array([10e-9, 50e-9]), 1.2)
    assert list(codes) == [6, 6]


def test_codes_at_follows_a_change(tmp_path):
    path = tmp_path / "m.dat"
    write_table(path, [lambda t: np.zeros_like(t), lambda t: np.zeros_like(t), lambda t: 1.2 * (t > 40e-9),
                       lambda t: np.zeros_like(t)])
    raw = b.read_table(path, 4)
    # sampled 3 ns after each time: 30 ns -> 33 ns (low), 40 ns -> 43 ns (high)
    assert list(b.codes_at(raw, np.array([30e-9, 40e-9]), 1.2)) == [0, 1]


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(SystemExit):
        b.read_table(tmp_path / "none.dat", 4)
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 2\nx y z\n")
    with pytest.raises(SystemExit):
        b.read_table(bad, 4)
    short = tmp_path / "short.dat"
    write_table(short, [lambda t: t, lambda t: t])
    with pytest.raises(SystemExit):
        b.read_table(short, 4)      # two columns where four were saved


def test_values_reads_name_equals_number():
    log = "p_vdd_mw = 3.5e+00\nnoise line\np_ref_mw = -1.0\nrc1_ns = 16.7\nbad = abc\n"
    got = b.values(log)
    assert got == {"p_vdd_mw": 3.5, "p_ref_mw": -1.0, "rc1_ns": 16.7}


def test_power_needs_every_part(capsys):
    b.power({"p_vdd_mw": 3.0, "p_ref_mw": 0.5, "p_bias_mw": 0.01})
    assert "power_mw = 3.5100" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        b.power({"p_vdd_mw": 3.0, "p_ref_mw": 0.5})


def test_error_pattern_catches_ngspice_failures():
    for line in ("Error: no such vector", "Timestep too small; time = 1e-9", "doAnalyses: TRAN:  Timestep too small"):
        assert b.ERROR.search(line)
    assert not b.ERROR.search("p_vdd_mw = 3.5")


def test_cosim_lags_reads_icarus_ahead_of_ngspice():
    # the shim prints (Icarus time->ngspice time): 5.6 ps ahead here; a swapped order would give -5.6 ps
    log = ("Error: time reversal (1.82482e-07->1.824763777e-07) in Icarus Shim VPI!\n"
           "Instance: a.xdut.xlogic.alogic   Message: XSPICE time is behind vtime:\np_vdd_mw = 3.5\n")
    lags = b.cosim_lags(log)
    assert len(lags) == 1 and lags[0] == pytest.approx(5.6223e-12, rel=1e-3)
    assert b.cosim_lags("p_vdd_mw = 3.5\n") == []


def test_cosim_lags_fails_on_an_unparsed_message():
    with pytest.raises(SystemExit):
        b.cosim_lags("Error: time reversal (garbled) in Icarus Shim VPI!\n")


def test_tcount_stop_halts_on_any_bit_after_test_rc():
    lines = b.tcount_stop(1.2, 6.05e-7).splitlines()
    assert len(lines) == 8
    assert lines[0] == "stop when time > 6.05e-07 when v(tcount0) > 1.08"
    assert {line.split("v(tcount")[1][0] for line in lines} == set("01234567")
