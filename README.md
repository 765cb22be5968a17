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

Schematic figures: transistors with estimated wire loads, devices silent in transient. Every row but sqndr_typical and the loop
coefficients (their runs are named in the table) comes from the clean-clone CI run of 6da95b6 (`signoff run signoff/larmod.toml`, 2026-12-23), whose sine figures equal the design
runs of the same netlist. Every conversion bench picks its trim code at its corner from a short RC
simulation and prints it: tt 16 (RC1 16.74 ns at code 16), ss_hot 6 (20.54 ns), ss_cold 7 (20.07 ns), ff_cold 29
(13.46 ns).

| row (limit) | bench | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| dc_code_error (<= 1 % FS) | dc | 0.223 % | 0.223 | 0.446 | 0.223 | schematic |
| no_overload (0 cycles; 128 cycles after 100) | sine | 0 (peak 3.16 LSB; model 2.76) | 0 (3.26; 3.47) | 0 (3.55; 3.65) | 0 (3.01; 3.44) | schematic; model beside |
| power (<= 6 mW, tt) | dc | 3.28 mW | (2.70) | (2.70) | (3.81) | schematic |
| startup (<= 2 us) | startup | 0.498 us | 0.482 | 0.562 | 0.498 | schematic |
| sqndr_typical (>= 66 dB, tt) | spectrum (out of CI, `make spectrum`) | 65.81 dB, 68 % of the in-band noise in bin 1 (design run of 9aca94a, 2026-12-22; RL18) | | | | schematic |
| opamp1 ugf MHz / pm deg / gain dB / cm_pm deg (>= 120 / 50 / 50 / 45) | ol1 | 214 / 60.1 / 65.0 / 54.7 | 153 / 63.5 / 60.2 / 53.4 | 231 / 61.0 / 67.2 / 53.4 | 272 / 57.8 / 66.9 / 53.2 | schematic |
| opamp2 pm deg / cm_pm deg (>= 50 / 45) | ol2 | 57.8 / 57.5 | 63.5 / 52.8 | 61.2 / 55.8 | 53.2 / 56.1 | schematic |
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
trim bench, which is out of CI for its cost (`make trim`); its last run, on an earlier circuit, met the RC rows at
tt only, and on this circuit rc_inferred fails at tt as well (doc/datasheet.md). The spectrum bench is out of CI for
the same reason (`make spectrum`).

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

One whole-modulator cycle on transistors (ngspice 45, one thread, Gear with steps of at most 1 ns, d_cosim logic;
924 MOS, 547 rppd, 190 cap_cmim) cost 2.24 CPU-s at tt alone in `make conversion` (90 cycles, 2026-12-21, then with
KLU; the decks now use Sparse 1.3, about 11 % more), 0.87 of commit 737c229's run side by side on one machine, against the plan's target of 0.3. Three
attempts at the target are recorded in doc/failures.md, and ci_budget stays in signoff/pending.

`.ci/run` on a clean clone of 6da95b6 with an empty HOME (2026-12-23, 8 cores, one simulation a core) printed these
CPU-s a run:

| bench | cycles | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| dc | 520 | 1988 | 1977 | 2065 | 2192 |
| sine | 229 | 824 | 826 | 904 | 939 |
| startup | 90 | 315 | 309 | 360 | 347 |

The conversion benches sum to 217 CPU-minutes (3.5-4.2 CPU-s a cycle with the machine full). cmp's 30 samples
print no CPU. The specification part took 2208 s, set by the dc runs, and the fault reruns 741 s (the lost-DAC3 sine runs
686, 681 and 736 CPU-s at tt, ss_hot and ff_cold; the ss_cold one stops at 224 ns after 43 s): 49.3 minutes in all,
exit 0, both configurations SIGNOFF OPEN. The spectrum (about 1090
cycles) and the trim bench stay out of CI (signoff/pending); the history of earlier CI runs is in the commit log.
