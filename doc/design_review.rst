Design review of the plan
=========================

The plan (architecture.md) was reviewed before any circuit, and a second time by reading the plan and the
specification (the cases S1 and S2, filed as an issue). This table keeps each failing case in the project's terms:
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
     - trim bench at every corner (rc_inferred, rc_trimmed). Later (model issue): model sweep of N against RC.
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
     - trim bench at every corner. Later: crossings run.
   * - R5
     - In test mode all seven DAC1 units load the virtual ground; finite GBW steals slope (4-5 %).
     - blocks rc_inferred, rc_trimmed
     - The six idle units are tri-stated (dacunit ``en`` = NOT test); only unit 4 loads the node.
     - trim bench at ss_hot.
   * - R6
     - The test latch toggles in normal mode, so the first counted half-ramp is partial.
     - blocks rc_inferred when TEST_RC rises mid-conversion
     - Latch preset while TEST_RC = 0 (retime); the count starts at the first reversal after arming.
     - trim bench enters test mode from a running conversion; logic bench cases (entry mid-ramp, TEST_RC rising
       mid-conversion).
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
     - logic bench case (power-up with TEST_RC = 1 then 0). Later: the Icarus reset test (logic_reset row).
   * - R9
     - A DAC1 allocation of 0.14 % per resistor equals the row limit.
     - margin on model_sndr
     - 8 x 1.5 um x 50.6 um per strip (607 um2): 0.06 % per strip.
     - dac1 bench, 30 fixed-seed samples. Later (model issue): model SNDR over mismatch seeds.
   * - R10
     - CI CPU over the 30-minute aim.
     - margin (CI time)
     - CPU of one cycle measured and recorded in README.md; Gear with 1 ns steps from power-up (a 0.1 ns start-up
       limit made of breakpoints cost 5x), 0.1 ns in the trim run, which ends once TCOUNT is valid; a 128-cycle
       sine record; long records run in the model. Not met: the CI run takes several times 250 CPU-minutes
       (README.md, Cost).
     - README.md (CPU a cycle, CI wall time).
   * - R11
     - Input and trim switches at the 0.6 V virtual ground lose their overdrive at ss_cold 1.08 V.
     - margin on dc_code_error
     - swunit: PMOS with its n-well at the summing node plus a small NMOS, <= 350 ohm at ss_cold; the same switch,
       always on, in every DAC1 unit (Rin/Ru holds at every corner).
     - dc bench at ss_cold. Later: crossings run.
   * - S1
     - Counting only in-window cycles locks to CLK when a half-ramp lasts a whole number of cycles (e.g. RC1 16.0 ns
       with 2 ns overshoot): N = 144 or 160 where 153.6 is right, up to 6 % error, not monotonic.
     - blocks rc_inferred, rc_trimmed
     - Count every CLK cycle from the first reversal to the 17th (rtl/larmod_logic.sv) and subtract the
       characterised reversal delay, 16 x 2 t_rev, in the formula (model/measure.py: rc_from_count).
     - logic bench case with 9.6-cycle half-ramps; trim bench at every corner. Later: fine RC sweep in the model.
   * - S2
     - Comparator offsets of SA1 and SA7 move the ramp span by the same error in all 16 half-ramps: at 5 mV sigma
       each, 1.4 % of RC per sigma, against the 3 % and 5 % rows.
     - blocks rc_inferred, rc_trimmed (on mismatch)
     - Not fixed in this cut (still open): the fix (swap SA1/SA7 input and reference pairs on half the half-ramps)
       changes the flash and the logic.
     - signoff/pending row S2; cmp bench prints the offset sigma (stretch row).
