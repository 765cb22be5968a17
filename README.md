# Larmod

Larmod is a second-order continuous-time delta-sigma modulator on IHP SG13G2, the fast ADC front end of a
microcontroller: it samples at 100 MHz and resolves a 1.5625 MHz band (OSR 32) with a 3-bit flash, aiming at 66 dB
SNDR at -3 dBFS within 6 mW. Two active-RC integrators with distributed NRZ feedback form the loop; its
excess-loop-delay compensation is a digital differentiator: the quantizer and its retiming take half a period, and a
pair of resistor DACs driven by the present code and the inverted previous code feed integrator 2, which turns their
difference into the direct path with no summing amplifier. A production test mode measures the loop RC so that a
tester can set the capacitor trim. Devices: sg13_lv MOS, rppd and cap_cmim only.

```
 INP/INN -Rin-[sw]-+--------+                        +---------+          +-------+
                   | int1   |--x1--R12--------------> | int2    |--x2----> | flash |--SR latches--> retime
       DAC1 (7u)-->| ota1   |                 DAC2-->| ota2    |          | 7 SA  |   (flops R, P,  |
          ^        | C1trim |                 DAC3-->| C2trim  |   [TG taps: x1 -> SA1, SA7 in test] test latch)
          |        +--------+                        +---------+          +-------+               |
          +-- flop R (CLK fall): present code -> DAC1, DAC2; flop P: previous code, inverted -> DAC3 ---+
              flop R -> logic (rtl/larmod_logic.sv, d_cosim): encoder -> D register (CLK rise); RC sequencer -> TCOUNT
```

The requirements are those of the Larmod specification and the plan is its architecture document, both cited and
never copied. The project's record of the design review is doc/design_review.rst, its design failures are in
doc/failures.md, and the datasheet is doc/datasheet.md.

## Results

Schematic figures: transistors with estimated wire loads, devices silent in transient. They come from the
verification run of `.ci/run` on a clean clone of commit 437ded2 (2026-12-21), `signoff run` of
signoff/larmod.toml and signoff/larmod_int1.toml, benches as named. That run read sqndr_typical as 65.41 dB with
the former SQNDR estimator, which was biased low (doc/failures.md). The 68.11 dB in the table is the corrected
estimator of model/measure.py on the codes of that same spectrum run. The spectrum is out of CI since the next
verification run (commit 3193fde), where the same simulation did not finish within its 115 minutes, so the row
stands in signoff/pending. The model figures are from
`make coefficients` and the design runs named in doc/failures.md. Every conversion bench picks its trim code at its
corner from a short RC simulation: tt 16 (RC1 16.74 ns at code 16), ss_hot 5 (20.54 ns), ss_cold 6 (20.07 ns),
ff_cold 30 (13.46 ns).

| row (limit) | bench | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| dc_code_error (<= 1 % FS) | dc | 0.223 % | 0.223 | 0.670 | 0.223 | schematic |
| no_overload (0 cycles) | sine | 0 (peak 3.11 LSB) | 0 (3.42) | 0 (3.64) | 0 (3.05) | schematic |
| power (<= 6 mW, tt) | dc | 3.30 mW | (2.72) | (2.72) | (3.83) | schematic |
| startup (<= 2 us) | startup | 0.498 us | 0.492 | 0.502 | 0.498 | schematic |
| sqndr_typical (>= 66 dB, tt) | spectrum (out of CI, `make spectrum`) | 68.11 dB (peak 3.60 LSB, 0 overloads) | | | | schematic |
| opamp1 ugf MHz / pm deg / gain dB / cm_pm deg (>= 120 / 50 / 50 / 45) | ol1 | 214 / 60.4 / 64.9 / 54.8 | 153 / 63.8 / 60.0 / 53.4 | 232 / 61.4 / 67.0 / 53.5 | 272 / 58.1 / 66.8 / 53.3 | schematic |
| opamp2 pm deg / cm_pm deg (>= 50 / 45) | ol2 | 57.9 / 57.5 | 63.7 / 52.9 | 61.7 / 55.7 | 53.2 / 56.0 | schematic |
| dac1_step_sigma (<= 0.1 %) | dac1 | 0.044 % | | | | schematic, 30 seeds |
| comparator_offset_sigma (stretch 5 mV) | cmp | 4.92 mV (met) | | | | schematic, 30 seeds |
| logic_bench, logic_reset (0) | logic, logic_reset | 0, 0 | | | | Icarus |
| loop coefficients | make coefficients | a 0.52, c2 0.65, kd 0.65: worst peak 3.65 LSB over RC 0.95-1.05 | | | | model |

What is not yet met or built is listed in signoff/pending, which CI prints. The test mode runs end to end in the
trim bench, which is out of CI for its cost (`make trim`); its last run met the RC rows at tt only
(doc/datasheet.md). The spectrum bench is out of CI for the same reason (`make spectrum`).

## Commands

    make             # builds what the benches need: the logic for d_cosim (iverilog)
    make conversion  # a short conversion at tt: the whole modulator from power-up, 90 cycles (about 6 CPU-minutes)
    make test        # pytest of the measurement code, then `signoff run` whole on every configuration in signoff/,
                     # then prints signoff/pending (what is not yet met)

`make coefficients` re-derives the loop coefficients in the behavioural model (model/derive_coefficients.py).
`make trim` runs the test mode end to end at the four corners and `make spectrum` the SQNDR spectrum at tt, both for
the record and out of CI for their cost.

The project needs `signoff`, the project's sign-off tool (on this machine's PATH), besides ngspice, Icarus Verilog
and the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands in signoff/pending. `.ci/run` installs the Debian and Python packages that
the project uses and calls `make all` and `make test`.

## Cost

One whole-modulator cycle on transistors (ngspice 45, one thread, KLU, d_cosim logic, 1001 MOS, 547 rppd, 190
cap_cmim) takes about 4.2 s of CPU at tt with Gear and steps of at most 1 ns (startup bench, 90 cycles from
power-up, 376 s, alone on the machine). In steady state a cycle has 93 time points, 42 of them in the 1.3 ns after
CLK rises and 47 in the 1.4 ns after it falls, and about 4.9 Newton iterations a point. The plan hoped for 1.5 s a
cycle. The flash is 447 of the 1001 transistors. Relaxed solver tolerances ran faster but stopped with 'timestep
too small' by chance (doc/failures.md), so the defaults stay.

CI on this 8-core machine (verification run of commit 437ded2, from a clean clone, 2026-12-21) took 105.5 minutes:
`signoff run signoff/larmod.toml` 6095 s with 17 of its 83 runs at a time, then 224 s for
signoff/larmod_int1.toml. The spectrum run alone lasted 101.6 minutes and set the wall time. The dc runs lasted up
to 81 minutes, sine 43, startup 36, ol1 and ol2 4, and cmp 4.3 a sample, all sharing the cores under nice. In the
next verification run (commit 3193fde) each command bench printed the CPU of its ngspice runs (cpu_s_NAME in its
command.log): dc 3420-3819 s, sine 891-971 s and startup 538-586 s at the four corners, 6.0-6.5 s a cycle with the
machine full against 4.2 s alone. Its spectrum did not finish within its 115 minutes, so the spectrum is out of CI
and CI's wall time is now set by the dc runs (about 81 minutes). All of this is over the plan's budget of 180
CPU-minutes and 35 minutes (finding R10, ci_budget in signoff/pending), and on a 2-core machine the run would not
finish in CI's 120 minutes.
