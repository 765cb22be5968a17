"""Command benches of the whole Larmod modulator on transistors: dc, sine, spectrum, trim, startup.

Each bench first runs the short RC simulation of its corner (benches share no results): integrator 1's input
resistance (one rinunit, over 7) times its C1 trim array at code 16, from which the tester's formula picks the trim
code (finding R3). Then it runs the modulator deck benches/modulator.sp with that code through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST in $SIGNOFF_DIR, reads the codes and states it wrote, and prints `name = value`.
A failed simulation, a missing or garbled data file or a measurement that can't be made exits non-zero.

    python3 benches/larmod_bench.py rc|dc|sine|spectrum|trim|startup
"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure as m  # noqa: E402
import larmod_model as lm  # noqa: E402

T = m.T
TMAX = 1e-9        # largest time step of the whole-modulator runs (benches/modulator.sp)
TRIM_TMAX = 0.1e-9  # ... and of the test-mode run (see bench_trim)
# Upper levels of the hierarchy, included in every deck; the leaf cells come in $SIGNOFF_NETLIST.
LEVELS_ABOVE = ["rinunit", "dacunit", "ota1", "ota2", "int1", "int2", "flash", "retime", "larmod_logic", "larmod"]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters|"
                   r"mismatched XSPICE/co-simulator", re.M)
# d_cosim's Icarus shim, when ngspice rejects a step after passing an input event on: the event lands late by the
# difference. The logic samples its inputs at CLK rise, 5 ns after the flops' outputs move, and synchronises TL: a lag
# of up to 50 ps (the input bridges' own delay) changes no decision; a larger one fails the bench.
REVERSAL = re.compile(r"time reversal .* in Icarus Shim VPI")
REVERSAL_TIMES = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\)")
COSIM_LAG_MAX = 50e-12
T_REV = 4.0e-9   # reversal delay characterised at tt: mean steady half-ramp 108.5 ns against 6.0 RC1 = 100.4 ns (doc/datasheet.md)
EPS_NOM = 0.0    # nominal slope error of the test ramp (model)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return value


def deck_head(levels=LEVELS_ABOVE):
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    # the levels above are inlined, with $ROOT (the d_cosim logic's path) made the project's root.
    # ngspice lower-cases d_cosim's sim_args, so a root with capitals would leave the logic unconnected (a warning only).
    if "larmod_logic" in levels and str(ROOT) != str(ROOT).lower():
        raise SystemExit(f"the project's path {ROOT} has capitals: ngspice's d_cosim would not find the logic")
    lines += [(ROOT / "spice" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT)) for name in levels]
    return "\n".join(lines) + "\n"


def simulate(name, body, minutes=60):
    """Write and run one deck in $SIGNOFF_DIR; any ngspice error stops the bench."""
    folder = Path(env("SIGNOFF_DIR"))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}: Larmod bench deck, written by benches/larmod_bench.py\n{body}\n.end\n")
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    print(f"cpu_s_{name} = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before:.1f}")
    lags = cosim_lags(log)
    bad = [line for line in log.splitlines() if ERROR.search(line) and not REVERSAL.search(line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"ngspice failed in {name}: {bad[:3] or done.returncode}")
    if lags:
        print(f"cosim_lags_{name} = {len(lags)}")
        print(f"cosim_lag_max_ps_{name} = {max(lags) * 1e12:.3f}")
    if lags and max(lags) > COSIM_LAG_MAX:
        raise SystemExit(f"{name}: the logic ran {max(lags) * 1e12:.1f} ps ahead of the circuit (limit "
                         f"{COSIM_LAG_MAX * 1e12:.0f} ps)")
    return log


def cosim_lags(log):
    """How far Icarus had run ahead of ngspice each time ngspice took back a rejected step after an input event
    (d_cosim cannot roll Icarus back, and its shim prints 'time reversal (Icarus time->ngspice time)'); the event is
    then applied that much late. A reversal line that does not parse fails the run."""
    lags = []
    for line in log.splitlines():
        if REVERSAL.search(line):
            found = REVERSAL_TIMES.search(line)
            if not found:
                raise SystemExit(f"unparsed co-simulation message: {line}")
            lags.append(float(found[1]) - float(found[2]))
    return lags


def values(log):
    """The `name = number` lines of an ngspice log."""
    out = {}
    for match in re.finditer(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        out[match[1]] = float(match[2])
    return out


def rc_probe(code):
    """Integrator-1 RC at a trim code: R of one rinunit over 7 (DC), times the trim array's C (AC at 1 MHz)."""
    bits = " ".join(f"{(code >> k) & 1}" for k in range(4, -1, -1))
    body = deck_head(["rinunit"]) + f"""
.param vsum=0.6
* one input string, switch on, 10 mV across it; the summing-node end held at the virtual-ground voltage
xr rin rsum 0 0 rinunit
vr rin 0 dc 0.61
vs rsum 0 dc 0.6
* the C1 trim array at the code, top at the virtual ground, 1 mV AC on the output plate
xc ctop cbot t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd trimcap cmid=1.67p
vct ctop 0 dc 0.6
vcb cbot 0 dc 0.6 ac 1m
vdd vdd 0 {{vdd}}
""" + "".join(f"vt{k} t{k} 0 dc {{{b}*vdd}}\nvtb{k} tb{k} 0 dc {{{1 - int(b)}*vdd}}\n"
             for k, b in zip(range(4, -1, -1), bits.split())) + """
.control
op
let rin_unit = 0.01 / i(vs)
ac lin 1 1e6 1e6
let c1 = abs(i(vct)) / (2 * pi * 1e6 * 1e-3)
let rc1_ns = op1.rin_unit / 7 * real(c1) * 1e9
print rc1_ns
.endc
"""
    got = values(simulate(f"rc_code{code}", body, minutes=5))
    if "rc1_ns" not in got:
        raise SystemExit("the RC simulation printed no RC")
    return got["rc1_ns"] * 1e-9


def tcount_stop(vdd, after):
    """ngspice stop conditions that end a run once TCOUNT is valid: the logic holds TCOUNT at 0 until then and sets
    all its bits at one event, so the run halts on the first time point after `after` where any bit passes 0.9 vdd,
    with every rising bit at the same level."""
    return "\n".join(f"stop when time > {after:.6g} when v(tcount{k}) > {0.9 * vdd:.4g}" for k in range(8))


def modulator(name, params, stop_cycles, saves, vin=((0.0, 0.0),), minutes=120, tmax=TMAX, stop_when=""):
    """Run benches/modulator.sp with the given .params and a differential input of (time, volts) steps;
    returns the wrdata table (time, value pairs for each of `saves`) and the printed figures."""
    vicm = float(env("SIGNOFF_VICM"))
    pwl = {+1: [], -1: []}
    for i, (t0, v) in enumerate(vin):
        t1 = vin[i + 1][0] - 0.2e-9 if i + 1 < len(vin) else 1.0
        for side in (+1, -1):
            pwl[side] += [f"{t0:.6g} {vicm + side * v / 2:.6g}", f"{t1:.6g} {vicm + side * v / 2:.6g}"]
    nodes = sorted(set(re.findall(r"[vi]\(([^)]+)\)", " ".join(saves))))
    trim = params.pop("trim")
    params.setdefault("sine_amp", 0)
    params.setdefault("sine_freq", 1e6)
    text = (ROOT / "benches" / "modulator.sp").read_text()
    for key, value in {"@STOP_WHEN@": stop_when, "@TMAX@": f"{tmax:.4g}", "@STOP@": f"{stop_cycles * T:.6g}",
                       "@FROM@": f"{(START + 10) * T:.6g}", "@SAVES@": " ".join(saves),
                       "@NODES@": " ".join(f"v({n})" for n in nodes), "@VINP_PWL@": " ".join(pwl[+1]),
                       "@VINN_PWL@": " ".join(pwl[-1]), "@VDD@": env("SIGNOFF_VDD"),
                       "@VREFP@": env("SIGNOFF_VREFP"), "@VREFN@": env("SIGNOFF_VREFN")}.items():
        text = text.replace(key, value)
    body = deck_head() + f".param trim={trim}\n" + "".join(f".param {k}={v}\n" for k, v in params.items()) + text
    log = simulate(name, body, minutes)
    return read_table(Path(env("SIGNOFF_DIR")) / "modulator.dat", len(saves)), values(log)


def read_table(path, columns):
    """wrdata writes time/value pairs for each vector; returns {column index: (t, v)}."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"no readable data in {path}: {error}")
    if raw.shape[1] != 2 * columns or raw.shape[0] < 10:
        raise SystemExit(f"{path}: expected {2 * columns} columns, found {raw.shape}")
    return raw


def sample(raw, col, times):
    return np.interp(times, raw[:, 2 * col], raw[:, 2 * col + 1])


def codes_at(raw, times, vdd):
    """The D[2:0] code registered at each CLK rise, read 3 ns later (bridge and register delays)."""
    bits = [(sample(raw, k, times + 3e-9) > vdd / 2).astype(int) for k in range(3)]   # columns d2, d1, d0
    return bits[0] * 4 + bits[1] * 2 + bits[2]


def chosen_trim():
    rc16 = rc_probe(16)
    code = m.trim_code(rc16)
    print(f"rc16_ns = {rc16 * 1e9:.4f}")
    print(f"trim_code = {code}")
    return rc16, code


CLK_DELAY = 2e-9          # first CLK rise in benches/modulator.sp
START = 40                # cycles from power-up (t = 0) before any measurement window (see the startup bench)
DC_PER = 160              # cycles at each DC level: 32 to settle, 128 averaged (the specification's row)
SINE = (100, 128)         # settle from power-up (ss_cold recovers by cycle 78 with the sine on); two band-edge periods
BAND_EDGE = 1 / (2 * m.OSR * T)
SPECTRUM = (64, 1024)     # 40 of start-up and 24 in the loop: the spectrum sets CI's wall time
TRIM_START = 60           # TEST_RC rises once the start-up is over at every corner (0.50-0.61 us, startup bench)
TRIM_CYCLES = 320         # test mode: arming, two first ramps and 16 half-ramps to the 18th reversal (about 310 at ss_hot)
STARTUP_CYCLES = 90       # 0.9 us from the supply ramp (the row's limit is 2 us): codes valid 20 cycles before the end
SAVES_CONV = ["v(d2)", "v(d1)", "v(d0)", "v(xdut.x2p)-v(xdut.x2n)"]


def clk_rises(cycles):
    return CLK_DELAY + T * np.arange(cycles)


def bench_dc():
    vdd = float(env("SIGNOFF_VDD"))
    _, code = chosen_trim()
    inputs = (-0.3, 0.0, 0.3)       # -0.5, 0 and +0.5 of full scale, V differential
    per = DC_PER
    cycles = START + per * len(inputs)
    params = dict(trim=code, test_at=1)
    # the first level holds from power-up; each later level starts 1 ns after a CLK rise
    steps = ((0.0, inputs[0]),) + tuple(((START + i * per) * T + CLK_DELAY + 1e-9, v)
                                        for i, v in enumerate(inputs) if i > 0)
    raw, got = modulator("dc", params, cycles, SAVES_CONV, vin=steps)
    rises = clk_rises(cycles)
    errors = []
    for i, v in enumerate(inputs):
        # D at rise n + 1 carries the decision of rise n: the window of level i is rises START + i per + 1 ...
        codes = codes_at(raw, rises[START + i * per + 1:START + (i + 1) * per], vdd)
        err = m.mean_code_error_pct(codes, v, settle=31)
        name = ["neg", "zero", "pos"][i]
        print(f"code_err_{name}_pct = {err:.4f}")
        print(f"mean_code_{name} = {codes[31:159].mean():.4f}")
        errors.append(err)
    print(f"code_err_pct = {m.worst(errors):.4f}")
    power(got)


def power(got):
    need = ("p_vdd_mw", "p_ref_mw", "p_bias_mw")
    if any(k not in got for k in need):
        raise SystemExit("power measures missing")
    print(f"power_mw = {sum(got[k] for k in need):.4f}")


def bench_sine(settle, cycles, name="sine"):
    vdd = float(env("SIGNOFF_VDD"))
    rc16, code = chosen_trim()
    bin_ = 5 if name == "spectrum" else round(BAND_EDGE * cycles * T)
    freq = bin_ / (cycles * T)
    amp = m.FS * 10 ** (-3 / 20)
    params = dict(trim=code, sine_amp=amp, sine_freq=freq, test_at=1)
    raw, got = modulator(name, params, settle + cycles + 1, SAVES_CONV)
    rises = clk_rises(settle + cycles + 1)
    x2 = sample(raw, 3, rises + 0.1e-9)[settle:settle + cycles]
    print(f"overloads = {m.overloads(x2)}")
    print(f"peak_lsb = {m.peak_lsb(x2):.3f}")
    # the model on the same window, with this corner's block figures and the RC of the code in use
    loop = lm.at_corner(env("SIGNOFF_CORNER"), m.rc_at_code(rc16, code) / m.RC_NOM)
    model = lm.window(loop, settle, cycles, freq, delay=CLK_DELAY)
    print(f"model_overloads = {model['overloads']}")
    print(f"model_peak_lsb = {model['peak_lsb']:.3f}")
    if name == "spectrum":
        # D at rise n+1 carries the decision of rise n: the record is the codes of rises settle+1 .. settle+cycles
        codes = codes_at(raw, rises, vdd)[settle + 1:settle + cycles + 1]
        print(f"sqndr_db = {m.sqndr_db(m.code_to_level(codes), bin_):.2f}")
    power(got)


def bench_trim():
    vdd = float(env("SIGNOFF_VDD"))
    rc16 = rc_probe(16)
    print(f"rc16_ns = {rc16 * 1e9:.4f}")
    code_rc = m.trim_code(rc16)
    # power-up, converting a -3 dBFS sine at the band edge, then TEST_RC rises mid-conversion (R6, R15), 3 ns after a
    # CLK rise; trim code 16
    cycles = TRIM_START + TRIM_CYCLES
    test_at = TRIM_START * T + CLK_DELAY + 3e-9
    params = dict(trim=16, test_at=test_at, sine_amp=m.FS * 10 ** (-3 / 20), sine_freq=1.5625e6)
    saves = ["v(tcount7)", "v(tcount6)", "v(tcount5)", "v(tcount4)", "v(tcount3)", "v(tcount2)", "v(tcount1)",
             "v(tcount0)", "v(xdut.tl)"]
    # steps of at most 0.1 ns: with larger ones the test-mode run stopped with 'timestep too small' at tt (1 ns: 1.24 us;
    # 0.5 ns: 1.42 us; 0.2 ns: 1.84 us) and at ff_cold (1 ns: 1.80 us; 0.2 ns: 2.15 us) (doc/failures.md)
    # the run ends once TCOUNT is valid (at the latest after `cycles`); TCOUNT is read at its last time point
    raw, got = modulator("trim", params, cycles, saves, tmax=TRIM_TMAX, stop_when=tcount_stop(vdd, test_at))
    end = raw[-1, 0]
    print(f"end_us = {end * 1e6:.4f}")
    bits = [int(sample(raw, k, np.array([end]))[0] > vdd / 2) for k in range(8)]
    count = int("".join(map(str, bits)), 2)
    print(f"count = {count}")
    tl_t, tl_v = raw[:, 16], raw[:, 17]
    flips = np.nonzero(np.diff((tl_v > vdd / 2).astype(int)))[0]
    print(f"reversals = {len(flips)}")
    if len(flips) >= 3:
        # the mean half-ramp from the latch itself (not quantised by CLK): P = 6.0 RC1 + 2 t_rev
        half = float(np.mean(np.diff(tl_t[flips])))
        print(f"half_ramp_ns = {half * 1e9:.4f}")
        print(f"t_rev_ns = {(half - m.SPAN_RC * rc16) / 2 * 1e9:.4f}")
    try:
        rc_inf = m.rc_from_count(count, T_REV, EPS_NOM)
    except ValueError as error:     # 0 or 255: measure.rc_from_count's own check
        raise SystemExit(f"TCOUNT at the end of the run ({len(flips)} test-latch changes): {error}")
    print(f"rc_inferred_ns = {rc_inf * 1e9:.4f}")
    print(f"rc_err_pct = {abs(m.pct_error(rc_inf, rc16)):.3f}")
    code = m.trim_code(rc_inf)
    print(f"code_from_count = {code}")
    print(f"code_from_rc = {code_rc}")
    print(f"code_diff = {abs(code - code_rc)}")
    rc_trim = rc_probe(code)
    print(f"rc_trimmed_ns = {rc_trim * 1e9:.4f}")
    print(f"trimmed_err_pct = {abs(m.pct_error(rc_trim, m.RC_NOM)):.3f}")


def bench_startup():
    vdd = float(env("SIGNOFF_VDD"))
    _, code = chosen_trim()
    cycles = STARTUP_CYCLES
    params = dict(trim=code, test_at=1)
    saves = ["v(d2)", "v(d1)", "v(d0)", "(v(xdut.x1p)+v(xdut.x1n))/2", "(v(xdut.x2p)+v(xdut.x2n))/2"]
    raw, got = modulator("startup", params, cycles, saves)
    t = raw[:, 0]
    settle = []
    for col in (3, 4):
        cm = raw[:, 2 * col + 1]
        final = cm[t > t[-1] - 100e-9].mean()
        outside = np.nonzero(np.abs(cm - final) > 0.02)[0]
        if outside.size and outside[-1] + 1 >= t.size:
            raise SystemExit(f"the common mode of integrator {col - 2} is still moving at the end of the run")
        settle.append(t[outside[-1] + 1] if outside.size else t[0])
        print(f"cm{col - 2}_final_v = {final:.4f}")
    codes = codes_at(raw, clk_rises(cycles), vdd)
    # valid codes: from here on the zero-input loop toggles around mid-scale (codes 2..5) and never sticks at a rail
    bad = np.nonzero((codes < 2) | (codes > 5))[0]
    t_codes = clk_rises(cycles)[bad[-1] + 1] if bad.size else clk_rises(cycles)[0]
    if bad.size and bad[-1] >= cycles - 20:
        raise SystemExit("codes are still not valid at the end of the run")
    settle.append(t_codes)
    print(f"codes_valid_us = {t_codes * 1e6:.4f}")
    print(f"settle_us = {max(settle) * 1e6:.4f}")


if __name__ == "__main__":
    benches = {"rc": chosen_trim, "dc": bench_dc, "sine": lambda: bench_sine(*SINE), "spectrum": lambda: bench_sine(*SPECTRUM, "spectrum"),
               "trim": bench_trim, "startup": bench_startup}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: larmod_bench.py {'|'.join(benches)}")
    benches[sys.argv[1]]()
