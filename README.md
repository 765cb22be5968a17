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

Schematic figures: transistors with estimated wire loads, devices silent in transient. The conversion rows and cmp
come from `signoff run signoff/larmod.toml` on commit 1724eba with the conversion decks on Sparse 1.3 (this
landing's benches/modulator.sp), 2026-12-22, the opamp and DAC rows from the run of 9379587 (2026-12-21; their
circuits have not changed since). Every conversion bench picks its trim code at its corner from a short RC
simulation and prints it: tt 16 (RC1 16.74 ns at code 16), ss_hot 6 (20.54 ns), ss_cold 7 (20.07 ns), ff_cold 29
(13.46 ns).

| row (limit) | bench | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| dc_code_error (<= 1 % FS) | dc | 0.223 % | 0.223 | 0.446 | 0.223 | schematic |
| no_overload (0 cycles; 128 cycles after 100) | sine | 0 (peak 3.16 LSB; model 2.76) | 0 (3.26; 3.47) | 0 (3.55; 3.65) | 0 (3.01; 3.44) | schematic (design runs of 2026-12-23 on this landing's netlist); model beside |
| power (<= 6 mW, tt) | dc | 3.28 mW | (2.70) | (2.70) | (3.81) | schematic |
| startup (<= 2 us) | startup | 0.498 us | 0.482 | 0.562 | 0.498 | schematic |
| sqndr_typical (>= 66 dB, tt) | spectrum (out of CI, `make spectrum`) | 68.11 dB on the former coefficients (run of 437ded2) | | | | schematic |
| opamp1 ugf MHz / pm deg / gain dB / cm_pm deg (>= 120 / 50 / 50 / 45) | ol1 | 215 / 60.2 / 65.0 / 54.8 | 153 / 63.6 / 60.2 / 53.4 | 231 / 61.2 / 67.2 / 53.5 | 273 / 57.9 / 66.9 / 53.2 | schematic |
| opamp2 pm deg / cm_pm deg (>= 50 / 45) | ol2 | 57.6 / 57.4 | 63.3 / 52.7 | 61.3 / 55.7 | 52.9 / 55.9 | schematic |
| dac1_step_sigma (<= 0.1 %) | dac1 | 0.044 % | | | | schematic, 30 seeds |
| comparator_offset_sigma (stretch 5 mV) | cmp | 4.90 mV (met) | | | | schematic, 30 seeds |
| logic_bench, logic_reset (0) | logic, logic_reset | 0, 0 | | | | Icarus |
| loop coefficients | make coefficients | a 0.46, c2 0.56, kd 0.68: worst peak 3.66 LSB, worst SQNR 70.1 dB over RC 0.95-1.05 (2^15 codes); ideal ceiling 72.5 dB | | | | model |

The sine bench settles 100 cycles from power-up and records 128 (two periods at the band edge), and prints beside
the transistor peak the model's peak on the same window, with the corner's opamp speeds and loop delay and the RC
of the trim code in use (model/larmod_model.py); the table gives both. The transistor loop runs up to 0.4 LSB
hotter than the model at tt and up to 0.43 LSB cooler at ff_cold, which the model issue calibrates (RL15).

The lost-DAC3 fault (tests/faults/lost_dac3.patch) is caught at tt, ss_hot and ff_cold, while its ss_cold run stops
with 'timestep too small' at 224 ns in a dynamic retime flop (signoff/pending). Static retime flops ran that copy
through (18 overloads), and a clock gate held SA2..SA6 in test mode, but each moved the stops to another run, so
neither landed (doc/failures.md, review_RL11). CLK fall to the DAC2 unit drivers takes 0.55, 0.83, 0.85 and 0.38 ns
at tt, ss_hot, ss_cold and ff_cold, and the latest driver edge 0.875 and 0.895 ns at ss_hot and ss_cold
(benches/loopdelay.sp), inside the plan's 0.9 ns. The crossings beyond the four corners are in doc/crossings.md:
every row held there.

The logic (rtl/larmod_logic.sv) now counts from the second reversal after arming to the 18th and drives CHOP and
BLANK for SA1/SA7's chopping; its Icarus bench passes with offsets, entries beyond the trip points and aborts, but
CHOP and BLANK are not yet wired into the circuit (review_R13, review_R14). The trim bench, entering from a -3 dBFS
conversion, gave at tt TCOUNT 177, RC1 inferred 2.18 % off (row 3 %) and a trimmed RC 1.63 % off (code 15), and at
ss_hot 225, 7.6 % and 6.71 % (code 3 against 6), in design runs of 2026-12-22 (trim_record, schematic, steps of at
most 0.1 ns, 31-40 CPU-minutes each, with a blank gate in retime's latch that this landing leaves out).
Since then SA1 and SA7 sample x1 through test TGs of their own (1724eba). The tripshift bench (benches/tripshift.sp:
int1, the flash and the test latch in test mode, schematic, design runs of 2026-12-22) gives their last-trip errors
against +-257.1 mV: -2.9 and -15.6 mV at tt, -12.2 and 0.0 at ss_hot, +8.8 and +25.6 at ss_cold, -10.2 and -30.8 at
ff_cold (SA7, SA1). The trim bench has not been rerun on this circuit.

What is not yet met or built is listed in signoff/pending, which CI prints. The test mode runs end to end in the
trim bench, which is out of CI for its cost (`make trim`); its last run, before this cut's trim array, met the RC
rows at tt only (doc/datasheet.md). The spectrum bench is out of CI for the same reason (`make spectrum`).

## Commands

    make             # builds what the benches need: the logic for d_cosim (iverilog)
    make conversion  # a short conversion at tt: the whole modulator from power-up, 90 cycles (about 4 CPU-minutes)
    make test        # pytest of the measurement code, then `signoff run` whole on every configuration in signoff/,
                     # then prints signoff/pending (what is not yet met)

`make coefficients` re-derives the loop coefficients in the behavioural model (model/derive_coefficients.py, about
15 minutes on 2 cores). `make crossings` runs each block's shortest bench at the crossings (sweeps/crossings.toml).
`make trim` runs the test mode end to end at the four corners and `make spectrum` the SQNDR spectrum at tt, both for
the record and out of CI for their cost.

The project needs `signoff`, the project's sign-off tool (on this machine's PATH), besides ngspice, Icarus Verilog
and the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands in signoff/pending. `.ci/run` installs the Python packages that the
project imports and calls `make all` and `make test`. The project must sit under a path with no capitals, since
ngspice lower-cases the path of the d_cosim logic (benches/larmod_bench.py refuses such a path).

## Cost

One whole-modulator cycle on transistors (ngspice 45, one thread, KLU, Gear with steps of at most 1 ns, d_cosim
logic; 924 MOS, 547 rppd, 190 cap_cmim) costs 2.24 CPU-s at tt in `make conversion` (201.5 s for 90 cycles), against
2.58 s for commit 737c229 (1001 MOS, 232.2 s), both run side by side on one 8-core machine on 2026-12-21: a ratio
of 0.87. The plan's target is 0.3. The saving is the MOS count alone: SA2..SA6 are clocked-only comparators
(strongarm_clocked, 47 MOS against 61) and each R flop keeps only the test-forcing device that it uses. The time
points (about 92 a cycle, most of them in the nanosecond after each clock edge) and the Newton iterations (about
4.9 an accepted point) did not change. Looser solver tolerances cut the iterations by a third but stop the run
with 'timestep too small', traced to a NaN in the kit's junction model (doc/failures.md).

Side by side again on 2026-12-22 (`make conversion` of each commit at once on one 8-core machine), 737c229 took
317.6 CPU-s and ddde9c5 290.4 s, a ratio of 0.91. A third attempt, one shared clock chain for SA2..SA6 (868 MOS),
took 298.9 s with 6.5 % more time points and was dropped (doc/failures.md). Three attempts are recorded, and the
cost target stays unmet (ci_budget in signoff/pending).

`make signoff` on this machine (8 cores, one simulation a core, 2026-12-21) printed these CPU-s a run: dc 1499,
1457, 1566, 1636 (520 cycles: 2.8-3.1 s a cycle), sine 381, 375, 429, 427 (145 cycles), startup 245, 235, 258, 256
(90 cycles), at tt, ss_hot, ss_cold and ff_cold; cmp 18.6 CPU-minutes for its 30 samples. The conversion benches
sum to 146 CPU-minutes and the whole run to about 200 CPU-minutes, with the lost-DAC3 fault's four sine runs.
The specification part took 28 minutes and the whole of `make signoff` 35 minutes, set by the dc runs. That is
over the plan's 180 CPU-minutes (ci_budget in signoff/pending). A 2-core machine as fast as this one would need
about 100 minutes, and the machine of the earlier CI runs took about 1.6 times this machine's CPU a cycle.

`.ci/run` on a clean clone of e101fe4 with an empty HOME, on the same machine, took 34.6 minutes and 207
CPU-minutes (the specification part 1676 s, the faults 394 s), with both configurations SIGNOFF OPEN and exit 0.
The last landed CI (commit 737c229) took 5377 s on its machine.

`.ci/run` on a clean clone of 80f768f with an empty HOME (2026-12-22, on the same 8-core machine while two other
simulations ran beside it) took 50.1 minutes and exited 0, with both configurations SIGNOFF OPEN (the specification
part 2514 s, the faults 487 s). Its benches printed dc 2059, 1876, 1926, 2112 CPU-s, sine 603, 529, 538, 606 and
startup 319, 302, 304, 329 at tt, ss_hot, ss_cold and ff_cold: 192 CPU-minutes for the conversion benches and
about 250 with the block benches and the four fault runs, over the 180-minute budget. The rows' figures are those
of 9379587 to the last digit, since the analog netlist is the same.

`.ci/run` on a clean clone of 2baa70f with an empty HOME (2026-12-22, on an 8-core machine with nothing else
running) took 37.4 minutes and exited 0, with both configurations SIGNOFF OPEN (the specification part 1812 s, the
faults 429 s). The conversion decks now use Sparse 1.3 in place of KLU (doc/failures.md). Its benches printed dc
1662, 1612, 1745, 1802 CPU-s, sine 419, 410, 437, 482 and startup 287, 285, 312, 315 at tt, ss_hot, ss_cold and
ff_cold: 163 CPU-minutes for the conversion benches, 21 more for the four lost-DAC3 sine runs (the ss_cold one
stops at 36 CPU-s), and about 205 with cmp and the other block benches, over the 180-minute budget (ci_budget).
