Design review of the plan
=========================

The plan (architecture.md) was reviewed before any circuit (R1-R11), and its test mode twice more by reading the
plan and the specification (R12-R16; R12 and R13 were also filed as an issue). The first landing was reviewed in
turn (RL1-RL10, RV1-RV5), and so was the second (RL11-RL18, RV6-RV10), both at the end. This table keeps each failing case in the project's terms:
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
     - Not built in the circuit yet: the logic drives CHOP. A circuit CHOP (a crossed set of test TGs, the clocked
       TGs gated off in test mode, an output mux for the test latch; 53 MOS with the blank) ran on the tripshift
       bench at tt and ss_cold without a misfire, but moved the ss_cold trips 17-26 mV further out and was not
       landed (doc/failures.md). The offset itself is measured: cmp bench, 4.90 mV sigma over 30 seeds at tt.
     - signoff/pending (review_R13). Later (test mode issue): model and logic bench with opposite offsets, a
       transistor trim case with opposite offsets.
   * - R14
     - A CHOP toggle turns each comparator's stored decision into its opposite, so the test latch sees set and
       reset together and may misfire: one misfire reads RC 9.7 % low.
     - blocks rc_inferred, rc_trimmed once CHOP is built
     - The sequencer raises BLANK for one CLK cycle on the rise where it sees reversal 2, 4, ..., 16 (two or three
       cycles after the analog reversal) and toggles CHOP at the CLK fall inside it (rtl/larmod_logic.sv). A blank
       gate for retime's test latch (six MOS) was built and taken out again: with it the dc bench stopped at
       ff_cold (doc/failures.md), so the latch is not blanked in this landing (signoff/pending, review_R14).
     - logic bench: BLANK lasts one cycle, CHOP toggles once inside each BLANK and after every second reversal, and a
       latch model that misfires on a toggle outside a blank never misfires (tb/larmod_logic_tb.sv). With the blank
       gate, the retime bench's set and reset inside a blank waited for its end (check_errors 0 at tt and ss_cold; 2
       with BLANK held low; design runs). At the slowest ramps (14.7 cycles a half-ramp) x1 is 58 mV from the trip point at the blank, not
       70 mV (logic bench, printed). Later: the trim bench with every toggle.
   * - R15
     - When test mode starts with x1 beyond the top trip point (after an overload, or one entry in ten at -3 dBFS)
       the first reversal comes at once and the first counted half-ramp is long: up to +3.7 %.
     - blocks rc_inferred after an overload
     - The count runs from the synchronised second reversal after arming to the 18th (rtl/larmod_logic.sv), and the
       trim bench enters test mode from a running -3 dBFS conversion at the band edge.
     - logic bench: entry at x1 = +-400 and +-520 mV, beyond either trip point, with the latch on either side and
       with +-15 mV offsets, gives 168-169 against 169 for the nominal ramp. Later: the trim bench at every corner.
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

Review of the first landing
---------------------------

The conversion path as landed at 737c229 was reviewed by reading every block, bench and document and by design
runs of the whole modulator (RL1-RL10). A second reading worked the budgets across the next three issues
(RV1-RV5). Each finding is kept here with its state in this cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - RL1
     - A converting cycle costs about 4.2 CPU-s alone on the CI machine: 1001 MOS, 4.85 Newton iterations an
       accepted point, 17 % of the points rejected. CI took about 400 CPU-minutes and can't finish on 2 cores.
     - blocks CI on 2 cores, and rows out of CI
     - Partly fixed. SA2..SA6 are strongarm_clocked (the mode mux and completion gate left out) and each R flop keeps
       only the forcing device that it uses: 924 MOS against 1001 and 10 % less CPU a cycle (40-cycle start-up copies
       at tt, side by side: 2.50 and 2.25 CPU-s). cmp costs about a seventh (RL7), and CI runs one simulation a core
       (RL8). Loosened tolerances were traced instead of taken: their stops are a NaN from the kit's junction model
       (doc/failures.md). The 1.2 CPU-s target is not met. A third attempt, one shared clock chain for SA2..SA6,
       removed 56 MOS but added 6.5 % time points and saved nothing (doc/failures.md).
     - the CPU that every bench prints (cpu_s_NAME); README, Cost. ci_budget stands in signoff/pending.
   * - RL2
     - SA1 and SA7 trip 20-70 mV beyond their thresholds in test mode outside tt.
     - blocks rc_inferred, rc_trimmed
     - Partly fixed. benches/tripshift.sp reproduces the shift with int1, the flash and the test latch. Its first
       cause, the precharge kick returning through the x1 tap and the sampling TG in series, is removed: SA1 and
       SA7 sample x1 and their taps through wide TGs of their own (1724eba; last-trip errors -2.9/-15.6 mV at tt,
       -12.2/0.0 ss_hot, +8.8/+25.6 ss_cold, -10.2/-30.8 ff_cold, schematic). The second, int1's output CM
       after the entry kick, has a design (a test-mode summing-node clamp and a slow cmfb path: errors within
       +-8 mV but ff_cold's -8.0/-14.5) that is not landed (doc/failures.md). The trim bench was not rerun.
     - benches/tripshift.sp at four corners; signoff/pending (rc_inferred, rc_trimmed).
   * - RL3
     - The trim bench needs steps of at most 0.1 ns, so it costs 50-80 CPU-minutes a corner.
     - blocks the trim rows in CI
     - Not fixed. With 1 ns steps a zero-input entry at tt ran through (TCOUNT as with 0.1 ns, about four times a
       conversion cycle's CPU), but from a -3 dBFS entry the runs stop (tt 608.6 ns, ss_cold 949.4 ns, ss_hot
       2.37 us); at tt the first invalid operation is in the kit's PSP model of flop R1's master gate, which test
       mode leaves transparent (doc/failures.md). With Sparse 1.3 in place of KLU the tt run got 566 ns into
       test mode before stopping, on an overflow in the PSP model of flop P5 (doc/failures.md). The trim bench
       keeps 0.1 ns steps.
     - signoff/pending (rc_inferred, rc_trimmed).
   * - RL4
     - CLK fall to the DAC edges is 0.55 ns at tt, not the 0.15 ns that the coefficients assumed.
     - margin on no_overload
     - Measured at every corner by benches/loopdelay.sp: CLK fall to the DAC unit drivers 0.55 ns at tt, 0.83 at
       ss_hot, 0.85 at ss_cold, 0.38 at ff_cold, over the plan's 0.3 ns at ss_hot (clkgen and the flops take 0.58 ns
       of it). Not shortened; the coefficients were re-derived with it and applied to int2 (RL10).
     - benches/loopdelay.sp at every corner; model/derive_coefficients.py; sine bench peak at every corner.
   * - RL5
     - ol1 breaks the loop in a hand copy of int1, so the extracted int1 would never be in that loop.
     - blocks int1_extracted_ugf
     - Not fixed in this cut: comes with the drawn int1 (loop-break pins fbp, fbn).
     - signoff/pending (larmod_int1 row).
   * - RL6
     - sqndr_typical is out of CI, and one 1024-code record scatters by 2.4-2.8 dB with its start phase.
     - row out of CI; thin margin
     - Not fixed: at the new cycle cost a 1089-cycle run takes about 41 CPU-minutes alone here, over the 30-minute
       bound for one run. sqndr_typical stays in signoff/pending with its last figure.
     - signoff/pending (sqndr_typical); ``make spectrum``.
   * - RL7
     - cmp ramped 2560 ns at 50 ps steps in each of its 30 samples.
     - CI time
     - A coarse ramp of 2 mV a cycle brackets the offset, then a fine ramp of 0.1 mV a cycle over 4 mV reads it;
       the self-timed run ramps over 10 mV around it. 460 + 45 + 150 ns a sample instead of 2560 + 45 + 540 ns.
     - cmp bench: 4.91 mV sigma over 30 samples at tt (4.92 with the slow ramp), 18.6 CPU-minutes for the 30 samples with the
       machine full.
   * - RL8
     - CI ran 2 x cores + 1 simulations at once, which cost 1.5x the CPU a cycle.
     - CI time
     - make test runs signoff with its default of one simulation a core.
     - CI's CPU sum in README.
   * - RL9
     - The trim array's top code reached only 1.7 % beyond what ff_cold needs.
     - margin on rc_trimmed
     - C = Cmid (0.7024 + 0.0186 code): code 31 reaches 1.279 Cmid, 3.1 % beyond what ff_cold needs; the formula
       picks codes 16, 6, 7 and 29 at tt, ss_hot, ss_cold and ff_cold (half a step at most 1.14 %).
     - tests/test_measure.py (codes at the four corners); trimcap bench; crossings run.
   * - RL10
     - The coefficients sat about 1 dB under what the structure reaches at the same peak; the 72 dB stretch row
       is at the structure's ideal ceiling.
     - margin on model_sndr and the stretch row
     - model/derive_coefficients.py searches a coarse grid, then a fine one on 2^15-code records, with the measured
       delays, and prints the ideal ceiling (72.5 dB at 3.68 LSB). The choice, a 0.46, c2 0.56, kd 0.68 (R12 13.0
       kOhm, DAC2 56.5 kOhm, DAC3 102.9 kOhm), reads 70.1 dB and 3.66 LSB; the former set reads 70.9 dB at 3.81 LSB,
       over the limit. The choice is not firm: a rerun picked another set within the records' scatter, and on 2^16
       codes every set's peak passes 3.7 LSB (the choice 3.83, the former set 3.86).
     - model/derive_coefficients.py (prints the ideal ceiling beside its choice). Later: the model bench.
   * - RV1
     - The CPU table was costed at the alone cost, and the side-by-side yardstick was to be deleted.
     - CI time
     - Budgets read from the CPU printed in CI; the startup bench and ``make conversion`` stay as the yardstick.
     - README, Cost.
   * - RV2
     - Reading start-up from the dc run fails (start-up takes 49-61 cycles).
     - withdrawn
     - The startup row keeps its own bench.
     - startup bench at every corner.
   * - RV3
     - The CPU table left out runs that benches must make (trim about 310 cycles, the model's code choice, the
       agreement row's block runs, the model-figure fault).
     - CI time
     - Costed in the plan's table.
     - Later issues (trim bench in CI, model bench).
   * - RV4
     - Dropping sqndr_typical from the lock contradicts the specification.
     - withdrawn
     - The row stays locked.
     - signoff/pending (sqndr_typical) until the spectrum is back in CI.
   * - RV5
     - The crossings and the trim widening were planned after the corners close, and the fast crossing was at high
       supply.
     - margin on every corner row
     - ``make crossings`` (sweeps/crossings.toml): ff MOS at 105 C and 1.08 V, ss MOS with fast passives, ff MOS
       with slow passives, on each block's shortest bench.
     - doc/crossings.md.

Review of the second landing
----------------------------

The corners landing (9aca94a) was reviewed by reading the changed netlists, benches and documents, by a clean-clone
CI run and by the model (RL11-RL18). A last reading worked the budgets and the order of the next issues (RV6-RV10).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - RL11
     - Undriven nodes: the dynamic flop P clocking constant data in test mode, R's master transparent onto
       switching comparators with R's slave off, SA1's test-enable NAND holding its inner node through a device
       near threshold. The traced 'timestep too small' stops all begin at these devices.
     - blocks the lost-DAC3 fault at ss_cold, the trim bench's step limit
     - Not fixed in this landing. Static TG flops with weak keepers for R and P (both clocks held in test mode, P
       forced like R, pqb3 = NOT tl at once) ran the lost-DAC3 copy through at ss_cold but stopped the dc deck at
       ff_cold at 2.502 us; a clock gate holding SA2..SA6 in precharge, with ties on strongarm's mode-gated NAND
       nodes, stopped the tt sine at 155 ns. Both were taken out (doc/failures.md): the stops move with every
       netlist change, so their cause is not yet found.
     - retime and flash benches; the lost-DAC3 sine run at ss_cold; signoff/pending (review_RL11,
       larmod:faults:lost_dac3).
   * - RL12
     - Trip span at ff_cold 22-30 mV short (reference taps t8/t20 settle slower than the self-timed window).
     - blocks rc_inferred
     - Later (test-mode issue): t8/t20 decoupled or buffered, x1's CM from the ladder's midpoint, the tripshift
       bench bracketing each trip.
     - tripshift bench at four corners; signoff/pending (rc_inferred).
   * - RL13
     - td's process part (the mean sampling wait, half the weak self-timed loop) is 1.1-1.6 % of RC at
       ss_passives_fast against 1.0 %, and the trim bench subtracts a fixed 4.0 ns.
     - margin on rc_inferred
     - Later (test-mode issue): a faster loop once the taps settle, td_nom from tt runs over supply and
       temperature, eps_nom from the int1 bench.
     - signoff/pending (rc_inferred, review_R16).
   * - RL14
     - A one-cycle BLANK leaves 5 ns for a comparator to decide again after a CHOP toggle (5.4 ns needed at the
       slow crossings).
     - blocks rc_inferred once CHOP is wired
     - Later (test-mode issue): a two-cycle blank with the toggle at its first CLK fall.
     - signoff/pending (review_R14).
   * - RL15
     - no_overload was judged on 64 cycles that may hold start-up residue, and the transistor peaks sat at the
       model's maximum over 2^17 codes.
     - margin on no_overload
     - The sine bench settles 100 cycles and records 128 (two band-edge periods), and prints the model's peak on
       the same window with the corner's block figures and the RC of the code in use. The calibration of the
       model to the transistors' peak, and the overload margin on 2^17 codes, come with the model issue.
     - sine bench at every corner (peak_lsb, model_peak_lsb).
   * - RL16
     - Every row in CI needs about 480 CPU-minutes; the 1.2 CPU-s cycle target was missed after three attempts.
     - rows out of CI
     - CI within 80 minutes on 8 cores with the fault reruns; ci_budget stays listed with its best figure; the
       2-core risk is accepted.
     - README, Cost; signoff/pending (ci_budget).
   * - RL17
     - Test-mode fixes on local branches (CM clamp, CHOP) never landed.
     - risk of losing the fixes
     - The branches did not survive the move to a new checkout; the test-mode issue rebuilds them from
       doc/failures.md.
     - Later (test-mode issue): tripshift bench; CI.
   * - RL18
     - sqndr_typical read 65.81 dB at tt with 68 % of the in-band noise in bin 1, and a 2112-cycle run showed a
       slow wander that a longer settle does not remove.
     - blocks sqndr_typical
     - Later (second stage of the conversion issue): find the slow mode in saved states of a longer run and
       remove it, then a settle set by the tail's measured decay, with the model's mean and spread of 16 records
       beside the figure.
     - signoff/pending (sqndr_typical).
   * - RV6
     - With the trim bench in CI the run takes 75-81 minutes on 8 cores.
     - CI time
     - The trim bench joins CI with the test-mode issue, priced from a loaded run after RL11.
     - README, Cost (the 1 ns trim copies' CPU a test-mode cycle).
   * - RV7
     - The conversion issue's runs depend on each other and would not fit one session before its CI.
     - CI time
     - The issue lands in two stages, each green first; no coefficient change in it; the lost-DAC3 patch follows
       int2.
     - this landing (the first stage).
   * - RV8
     - 3.8 LSB on 2^17 codes is out of reach for the current set; the delay budget named ss_hot only.
     - margin on no_overload
     - The overload budget is no overload in the calibrated model over the trimmed RC window, the clock-to-DAC
       delay the first lever; the delay budget covers both slow corners (0.9 ns).
     - benches/loopdelay.sp at four corners; later the model bench.
   * - RV9
     - A 1 ns self-timed loop would make a test-mode cycle cost 5-8 conversion cycles.
     - CI time
     - The loop's cost is measured on a 20-cycle trim copy before it is chosen (test-mode issue).
     - Later (test-mode issue).
   * - RV10
     - With every row in CI first, CI could not land from a 2-core session.
     - CI on 2 cores
     - The trim bench waits for the test-mode issue; the 2-core risk stays accepted.
     - README, Cost.
