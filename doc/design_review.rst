Design review of the plan
=========================

The plan (architecture.md) was reviewed before any circuit (R1-R11), and its test mode twice more by reading the
plan and the specification (R12-R16; R12 and R13 were also filed as an issue). This table keeps each failing case in the project's terms:
its severity, the fix or the reason for none, and the test or run that covers it. "Later" names the part that
brings the test; until then the row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Test mode with CLK-clocked comparators: reversals sit on one lattice, the count moves in steps of 16,
       RC error up to 7.5 %.
     - blocks rc_inferred, rc_trimmed
     - SA1/SA7 self-timed in test mode (strongarm ``self`` = ``test``); the test latch drives DAC1 unit 4 directly,
       with no flop between them (retime).
     - trim bench at every corner (``make trim``; out of CI for its cost, so rc_inferred and rc_trimmed stand in
       signoff/pending). Later (model issue): model sweep of N against RC.
   * - R2
     - DAC2/DAC3 units drawn as long 1.5 um strips are RC lines that filter the one-cycle differentiator pulse;
       one-instance strips hide it in ngspice.
     - blocks no_overload and the conversion rows
     - C2 = 2 pF; DAC2 53.9 kOhm and DAC3 107.7 kOhm at 0.5 um in 8 series pieces each (spice/int2.sp); every strip
       over 100 um in >= 8 instances; line delays in the model (model/larmod_model.py).
     - sine bench at every corner (overloads, peak_lsb); model/derive_coefficients.py with the line delays.
   * - R3
     - The first-cut coefficients came from an ideal run; with real delays the quantizer overloads at RC 0.95x and
       at ff_cold with code 16.
     - blocks no_overload
     - Coefficients re-derived with the real delays: a = 0.52, c2 = 0.65, kd = 0.65 (worst peak 3.65 LSB over RC
       0.95-1.05; the plan's 0.56/0.60/0.60 reached 4.3 LSB and overloaded). Every conversion bench picks its trim
       code at its corner from a short RC simulation and prints it.
     - sine bench at every corner (peak printed); model/derive_coefficients.py (RC 0.95, 1.00, 1.05).
   * - R4
     - Self-timed comparators on a fast ring decide too late at ss_cold; the detection delay varies over corners.
     - blocks rc_inferred
     - Self-timed StrongARM with no fixed window; the count is taken between reversals so additive delays enter
       only as a characterised constant (see S1). The self-timed loop runs at 2.7 ns (tt), not at 1 GHz: at 0.85 ns
       the evaluation kick stayed on the sampled gates and moved the trip points by 20-70 mV (doc/failures.md).
     - trim bench at every corner (``make trim``). Later: crossings run.
   * - R5
     - In test mode all seven DAC1 units load the virtual ground; finite GBW steals slope (4-5 %).
     - blocks rc_inferred, rc_trimmed
     - The six idle units are tri-stated (dacunit ``en`` = NOT test); only unit 4 loads the node.
     - trim bench at ss_hot (``make trim``).
   * - R6
     - The test latch toggles in normal mode, so the first counted half-ramp is partial.
     - blocks rc_inferred when TEST_RC rises mid-conversion
     - Latch preset while TEST_RC = 0 (retime); the count starts at the first reversal after arming.
     - trim bench enters test mode from a running conversion (``make trim``); logic bench cases (entry mid-ramp,
       TEST_RC rising mid-conversion).
   * - R7
     - D registered from the SR latches races the next decision.
     - margin (silicon)
     - The encoder reads flop R (stable from nT + T/2 to (n+1)T + T/2); D is registered at CLK rise.
     - dc and sine benches read D through the real register; the logic bench checks the one-cycle latency.
   * - R8
     - Power-up with TEST_RC = 1 leaves the sequencer and TCOUNT unknown; a reset on TEST_RC would stick D at 0.
     - margin; logic_reset
     - Arm only on a synchronised 0->1 after >= 2 cycles at 0; TCOUNT = 0 unless valid; D has no reset; the
       datasheet asks the host to hold TEST_RC low at power-up.
     - logic bench case (power-up with TEST_RC = 1 then 0); the Icarus reset test (logic_reset row).
   * - R9
     - A DAC1 allocation of 0.14 % per resistor equals the row limit.
     - margin on model_sndr
     - 8 x 1.5 um x 50.6 um per strip (607 um2): 0.06 % per strip.
     - dac1 bench, 30 fixed-seed samples. Later (model issue): model SNDR over mismatch seeds.
   * - R10
     - CI CPU over the 30-minute aim.
     - margin (CI time)
     - CPU of one cycle measured and recorded in README.md; Gear with 1 ns steps from power-up (a 0.1 ns start-up
       limit made of breakpoints cost 5x); the trim and spectrum benches out of CI (``make trim``, ``make spectrum``);
       a one-period sine record; long records run in the model. Not met: about 4.2 CPU-s a cycle alone and 6.0-6.5
       with the machine full, against 1.5; the spectrum ran 101.6 and over 115 minutes in two CI runs (README.md,
       Cost; ci_budget in signoff/pending).
     - README.md (CPU a cycle, CI wall time).
   * - R11
     - Input and trim switches at the 0.6 V virtual ground lose their overdrive at ss_cold 1.08 V.
     - margin on dc_code_error
     - swunit: one PMOS with its n-well at the summing node, <= 350 ohm at ss_cold; the same switch,
       always on, in every DAC1 unit (Rin/Ru holds at every corner).
     - dc bench at ss_cold. Later: crossings run.
   * - R12
     - Counting only the cycles with x1 inside the window locks to CLK when a half-ramp lasts a whole number of
       cycles (RC1 16.0 ns with 2 ns of overshoot and return): N = 144 or 160 where 153.6 is right, up to 6 %
       error, and the count is not monotonic. Also filed as case 1 of the issue on the second plan review.
     - blocks rc_inferred, rc_trimmed
     - Every CLK cycle between two synchronised reversals 16 half-ramps apart is counted (rtl/larmod_logic.sv),
       and the characterised reversal delay, 16 x 2 t_rev, is taken out in the formula (model/measure.py:
       rc_from_count).
     - logic bench: 9.6-cycle half-ramps give 153 or 154, and a sweep of half-ramps from 9.00 to 11.00 cycles in
       0.05 steps stays within one count of 16 x the half-ramp and monotonic (tb/larmod_logic_tb.sv). Later (test
       mode issue): trim bench at every corner in CI; fine RC sweep in the model.
   * - R13
     - Comparator offsets of SA1 and SA7 move the ramp span by the same error in all 16 half-ramps: at 5 mV sigma
       each, 1.4 % of RC per sigma, against the 3 % and 5 % rows. Also filed as case 2 of the issue on the second
       plan review.
     - blocks rc_inferred, rc_trimmed on mismatch
     - Not built yet: CHOP (swap the signal and reference pairs of SA1 and SA7 and their outputs after every second
       reversal) changes the flash, retime and the logic. The offset itself is measured: cmp bench, 4.92 mV sigma
       over 30 seeds at tt.
     - signoff/pending (review_R13). Later (test mode issue): model and logic bench with opposite offsets, a
       transistor trim case with opposite offsets.
   * - R14
     - A CHOP toggle turns each comparator's stored decision into its opposite, so the test latch sees set and
       reset together and may misfire: one misfire reads RC 9.7 % low.
     - blocks rc_inferred, rc_trimmed once CHOP is built
     - Not built yet: the sequencer blanks the latch's set and reset for one cycle and toggles CHOP inside the
       blank, two or three cycles after a reversal. retime's test latch already has the blank input in the plan's
       port list.
     - signoff/pending (review_R14). Later: logic bench (blank and CHOP order), trim bench with every toggle.
   * - R15
     - When test mode starts with x1 beyond the top trip point (after an overload, or one entry in ten at -3 dBFS)
       the first reversal comes at once and the first counted half-ramp is long: up to +3.7 %.
     - blocks rc_inferred after an overload
     - Not built yet: the count runs from the second reversal after arming to the 18th (the logic of this cut
       counts from the first to the 17th).
     - signoff/pending (review_R15). Later: logic bench with entry beyond each trip point; trim bench entering
       from a running -3 dBFS conversion.
   * - R16
     - The reversal delay t_rev spreads over the corners by twice its allotment; at ff_cold the count error reaches
       the 3 % limit before the tap switches are counted.
     - margin on rc_inferred
     - t_rev is characterised at tt (4.0 ns, benches/larmod_bench.py) and subtracted. Not built yet: the table of
       t_rev over supply and temperature at typical process for the tester. The whole-modulator trim runs showed
       a larger effect than the delay spread: SA1 and SA7 trip 20-70 mV beyond the ladder thresholds in test mode
       outside tt (doc/failures.md).
     - signoff/pending (rc_inferred, rc_trimmed). Later: trim bench at every corner with its t_rev entry printed;
       t_rev table in the datasheet.
