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

Specification: ../shared/specification.md (cited, never copied); plan: architecture.md; the project's record of the
design review: doc/design_review.rst; design failures: doc/failures.md; datasheet: doc/datasheet.md.

## Results

Schematic figures (transistors with estimated wire loads, devices silent in transient) from the verification run of
`.ci/run` on a clean clone of commit 1db83fc (2026-12-21), `signoff run signoff/larmod.toml`, benches as named
(build/signoff/larmod). The four block decks (ol1, ol2, dac1, cmp) show each corner from the run of commit 20fe287;
this run's report gives their worst values, the same (UGF 153.1 MHz, PM 58.1 deg, gain 60.0 dB, CM PM 53.3 deg;
53.2 / 52.9 deg; 0.0437 %; 4.92 mV). The model figures are from `make coefficients`. The run ended SIGNOFF FAIL on
sqndr_typical alone (65.41 dB); every other failing row stands in signoff/pending.

| row (limit) | bench | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| dc_code_error (<= 1 % FS) | dc | 0.223 % | 0.223 | 0.670 | 0.223 | schematic |
| no_overload (0 cycles) | sine | 0 (peak 3.26 LSB) | 0 (3.26) | 0 (3.72) | 0 (3.27) | schematic |
| power (<= 6 mW, tt) | dc | 3.30 mW | (2.72) | (2.72) | (3.83) | schematic |
| startup (<= 2 us) | startup | 0.498 us | 0.492 | 0.502 | 0.498 | schematic |
| sqndr_typical (>= 66 dB, tt) | spectrum | 65.41 dB: not met (peak 3.60 LSB, 0 overloads; 67.08 dB in the run of 20fe287, another start state) | | | | schematic |
| rc_inferred (<= 3 %) | trim | 0.31 % (count 174) | 7.1 % (224) | 21.6 % (247) | 6.2 % (134) | schematic |
| rc_trimmed (<= 5 %) | trim | 0.24 % (code 16 = 16) | 7.1 % (2 against 5) | 13.4 % (0 against 6) | 1.8 % (31 against 30) | schematic |
| opamp1 ugf MHz / pm deg / gain dB / cm_pm deg (>= 120 / 50 / 50 / 45) | ol1 | 214 / 60.4 / 64.9 / 54.8 | 153 / 63.8 / 60.0 / 53.4 | 232 / 61.4 / 67.0 / 53.5 | 272 / 58.1 / 66.8 / 53.3 | schematic |
| opamp2 pm deg / cm_pm deg (>= 50 / 45) | ol2 | 57.9 / 57.5 | 63.7 / 52.9 | 61.7 / 55.7 | 53.2 / 56.0 | schematic |
| dac1_step_sigma (<= 0.1 %) | dac1 | 0.044 % | | | | schematic, 30 seeds |
| comparator_offset_sigma (stretch 5 mV) | cmp | 4.92 mV (met) | | | | schematic, 30 seeds |
| logic_bench, logic_reset (0) | logic, logic_reset | 0, 0 | | | | Icarus |
| loop coefficients | make coefficients | a 0.52, c2 0.65, kd 0.65: worst SQNR 71.4 dB, peak 3.65 LSB over RC 0.95-1.05 | | | | model |

Trim codes picked by the RC simulation of each bench: tt 16 (RC1 16.74 ns), ss_hot 5 (20.54 ns), ss_cold 6
(20.07 ns), ff_cold 30 (13.46 ns). The trim bench runs the test mode end to end with the logic in the loop and reads
TCOUNT once it is valid; outside tt the half-ramps are longer than the formula allows for, because SA1 and SA7 trip
20-70 mV beyond the ladder's thresholds in test mode (doc/failures.md). What is not yet met or built is listed in
signoff/pending, which CI prints.

## Commands

    make          # builds what the benches need: the logic for d_cosim (iverilog)
    make test     # pytest of the measurement code, then `signoff run` whole on every configuration in signoff/,
                  # then prints signoff/pending (what is not yet met)

`make coefficients` re-derives the loop coefficients in the behavioural model (model/derive_coefficients.py).

The project needs `signoff`, the project's sign-off tool (on this machine's PATH), besides ngspice, Icarus Verilog
and the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failing item stands in signoff/pending. `.ci/run` installs the Debian and Python packages that the
project uses and calls `make all` and `make test`.

## Cost

- One whole-modulator cycle on transistors (ngspice 45, one thread, KLU, d_cosim logic, about 1000 MOS, 547 rppd),
  tt, Gear with steps of at most 1 ns (design runs of 2026-12-21): 94 time points a cycle in steady state, 77 of
  them in the nanosecond after each clock edge, about 4.4 Newton iterations a time point (rusage of a 70-cycle run), 86 % of the
  time in the PSP model loads (measured earlier with 0.1 ns steps); 3.5 s of CPU a cycle over 70 cycles from power-up with five runs
  on the machine (245 s). Test mode, 0.1 ns steps: about 16 s a cycle (trim run at tt: 4760 s for 60 start-up and 280
  test-mode cycles). The
  plan hoped for 1-2 s a cycle. The former start-up step limit (0.1 ns through 60 cycles, made of breakpoints) cost
  470 time points a cycle and is gone.
- Design runs under load (eight to nine runs at once on this 8-CPU machine): spectrum (1089 cycles, tt) 4811 s of
  CPU and 82 minutes; dc (520 cycles) 2305-2515 s; trim (0.1 ns, to 3.4 us) 3132 s at ss_hot, 3750 s at ss_cold.
- CI: the verification run of commit 1db83fc took 5581 s from a clean clone (apt, pip, make, pytest and signoff;
  `signoff run` 5565 s, seventeen runs at once): the spectrum (tt) and the four trim runs at normal priority, the
  rest under nice. Its ngspice CPU is several times the plan's 250 CPU-minute budget (finding R10, not met) and the
  wall time three times the specification's 30-minute aim.
