# Design failures

Each failure met while designing: what was seen, its cause, the fix, and the run that shows it. Runs are
`signoff sim signoff/<config>.toml BENCH --corner C` on schematics unless a line says otherwise.

## Loop
- **The plan's first-cut coefficients overload with real delays.** Seen: model/derive_coefficients.py (model),
  a = 0.56, c2 = 0.60, kd = 0.60 with both opamps at the plan's ss_hot loop speeds (150 and 200 MHz), the DAC1 line
  (0.9 ns) and 0.15 ns clock-to-Q: quantizer peak 4.33 LSB and 4 overloads over RC 0.95-1.05 in 3 x 16384 cycles.
  Cause: the first cut came from an ideal run (finding R3). Fix: a = 0.52, c2 = 0.65, kd = 0.65: worst peak
  3.65 LSB, no overload, worst SQNR 71.4 dB (the plan's 72 dB target and the 3.7 LSB peak can't both hold on this
  grid; the peak wins, as the plan says).
- **The coefficient search does not settle on one set** (model/derive_coefficients.py with the delays of the loopdelay
  bench at ss_hot, design runs of 2026-12-21). On 2^14 codes it picked a 0.54, c2 0.59, kd 0.71 (72.2 dB, 3.68 LSB),
  which reads 71.3 dB and 3.94 LSB on 2^15 codes; on 2^15 codes two runs picked a 0.46, c2 0.56, kd 0.68 (70.1 dB,
  3.66 LSB) and a 0.46, c2 0.71, kd 0.56 (71.1 dB, 3.68 LSB, but 3.96 LSB on 2^16). Cause: the quantizer peak grows
  with the record (0.1-0.26 LSB from 2^14 to 2^15 codes near the limit) and SQNR scatters by 0.5-1 dB between
  records, more than the search's 0.3 dB keep rule resolves. Kept: 0.46/0.56/0.68, the lowest peak on every record
  length tried (the plan puts the peak first), drawn in int2; on transistors the sine bench reads 0 overloads and
  a peak of 3.18, 3.52, 3.69 and 3.00 LSB at tt, ss_hot, ss_cold and ff_cold. Next: judge the peak on a fixed
  longer record or several sine phases.
- **The loop-delay bench first read DAC2 against a wrong baseline at ss_hot** (benches/loopdelay.sp). Cause: flop P
  held its arbitrary start state and flipped on the first measured edge. Fix: two clock falls run before the measured
  ones, and every measured value is preset to -1 so that a failed measure stops the run.

## Amplifiers (ota1, ota2, cmfb, bias)
- **The CM loop never crossed 0 dB when probed at the opamp outputs.** Cause: the CMFB loop closes inside the
  opamp (sense resistors to the error amplifier to the first-stage loads), so output probes don't break it. Fix:
  the CM loop is excited in series with vcmo and T = v(sense) / (v(vcmo) - v(sense)) is read (benches ol1, ol2).
- **ol1 gain_db read 116 dB.** Cause: v(out)/v(in) was taken from the voltage-injection run, where the injected
  source drives the output through R12. Fix: a separate AC run driven at the input resistors (63.2 dB at tt).
- **Mirror copies up to 40 % high** (tail 314 uA, sinks 656 uA). Cause: copies of 10 um fingers against a 2 um
  diode. Fix: every copy uses the reference's finger width; ratios by finger count.
- **Output CM 32 mV low.** Cause: the fixed loads' reference ran at 0.6 V Vds while the tail sits at 0.25 V, and
  the CMFB error amplifier's gain is only about 2. Fix: the reference sink sits at the tail's Vds; fixed loads
  widened. 0 to 19 mV remain.
- **ota1's loop UGF fell to 114 MHz at tt under the real int1 load.** Cause: each input string and DAC unit adds
  about 146 fF to the summing node (the 72 um input-switch PMOS and the strip), about 2.7 pF a side in all, ten times
  the first estimate, so the feedback factor fell. Fix: input pair 110 -> 170 uA and Cc 0.65 -> 0.58 pF (ol1 at tt:
  214 MHz, 60.4 deg).
- **The first CM loop gain method was invalid.** Cause: vcmo also sets the opamp's load reference, so exciting it
  fed the output CM forward. The true CM margin was 39-44 deg, failing the 45 deg row: a positive CM loop ran
  through C1/C2, the summing node, the input pair and the tail's output conductance. Fix: the CM loop is broken at
  ctl (a hand copy of the opamp with ctl brought out, checked against spice/ota1.sp by tests/test_ol_copies.py), and
  an L = 2 um tail on its own diode raises the margin to 52-56 deg.
- **int2's coefficients came out 6-7 % low at tt** (int2 bench: k12 -6.3 %, DAC2 -6.7 %, DAC3 -7.0 %). Cause: ota2's
  finite bandwidth against the 3.55 kOhm of R12 and the DAC units in parallel at the summing node acts as an extra
  1/(wu Rs) = 0.12 pF across C2 (AC run: effective C2 2.119 pF). Fix: C2 = 1.88 pF at code 16 (int2 bench at tt: k12
  -0.5 %, DAC2 -0.8 %, DAC3 -0.8 %). int1 has the same effect, -3.3 % on k1 at tt; it is left: the test-mode trim
  measures RC1 with one unit loading the node (0.2 % there) and the model's RC window of +-5 % holds it.

## Quantizer and timing (strongarm, flash, retime, clkgen)
- **Flash thresholds at 1.5x nominal on the flash ramp.** Cause: all seven signal pairs kick the shared x bus at once
  while each ladder tap takes only two gates, and the kick depends on gate voltage. Fix: the comparator samples its
  four gates onto 100 fF each through transmission gates that open before the tail turns on and close after
  precharge begins.
- **Sampled gates alone were too slow at ss_cold** (2.31 ns clocked, 1.43 ns self-timed): the tail's fall pulled the
  floating gates down through Cgs. Fix: the 100 fF sampling capacitors (1.21 ns and 0.71 ns).
- **The self-timed loop never started when self was high from t = 0.** Cause: the operating point sat on the ring's
  static state. Fix: benches raise self (test) after the start, as the host does.
- **Comparator offset sigma 8 mV in the first sizing** (latch pair mismatch over a low input-stage gain): latch L 0.2
  and a narrower tail; 5.59 mV at tt over 30 samples (the 5 mV stretch row is still missed).
- **retime: q 18 ps slower than pqb, edges 105 ps at tt.** Fix: a dummy load on pqb and a larger output stage.

- **Self-timed SA1/SA7 tripped 45-70 mV beyond the ladder's thresholds in test mode** (whole modulator, trim deck at
  ss_cold and ss_hot, 110 cycles, Gear with 1 ns steps: x1 ramped between +-0.32 V where +-0.257 V plus the trip
  latency was expected, so the count would read RC1 high by about 25 %). Cause: the sampling TGs close the gates in
  precharge only, and the self-timed loop ran at 0.85 ns, so each evaluation's kick stayed on the gates behind the
  x1 tap's resistance; on a lone comparator with a 3 kOhm source and the ladder's 4 kOhm and 150 fF, the trip points
  on a 4.3 mV/ns ramp were 292.9 mV up and 260.8 mV down (threshold 257.1). A 75 fF cap at the inputs halved the
  shift; slowing the loop removed it. Fix: the self-timed NAND of strongarm (long, weak devices, 0.3/2 um) sets a
  2.7 ns loop at tt: trip points 265.6 / 245.8 mV at tt, 269.9 / 243.7 at ss_cold, 265.7 / 246.8 at ff_cold (midpoints
  within 1.4 mV of 257.1; the rest is trip latency, 2.3-3.0 ns, which the trim formula subtracts as t_rev). A slower
  loop also takes a third of the simulation time in test mode.
- **An earlier reading of the same fault as output chatter** (150-316 mV) came from the trapezoidal rule, not the
  circuit: see the whole-modulator entry on CI time.

## DAC units, trim array, logic
- **A dac1 sample gave +0.23 % (and -0.29 % at a tighter tolerance): the solver, not mismatch.** Cause: with one
  shared fixture for the seven units the operating point did not converge tightly on the summed current. Fix: each
  unit its own fixture and two operating points (all d = 0, all d = 1); sigma 0.051 -> 0.031 %.
- **DAC rise/fall delay mismatch 14 ps at tt, 27 ps at ss_cold.** Fix: one predriver PMOS 4 -> 5 um (< 3 ps).
- **dac1 at ss_cold: some samples settled on a false operating point** (rails off by 120 mV, step 7 % low) that passed
  the old checks. Fix: rshunt = 1e15 and a check that each unit's d = 1 current mirrors its d = 0 current.
- **Logic bench: a broken design hit the cycle limit and printed no figure** (a crash, not a catch). Fix: bounded waits
  of 1500 cycles and a 400k-cycle limit, so a broken design prints its failure count.
- **logic bench: /usr/bin/vvp is Icarus 12 and can't run Icarus 13's output.** Fix: the bench uses the vvp beside the
  iverilog that it ran.

## Whole modulator
- **The operating point of the whole modulator did not converge** (the simulator wandered through 'vmax' warnings for
  minutes, and a failed operating point would leave the latches undefined). Fix: every run starts at power-up with no
  operating point (uic), supplies, rails and bias ramping from 0 in 100 ns; measurement windows begin 50 cycles later.
- **10.6 s of CPU a cycle with the first-cut blocks (1899 transistors).** Cause: PSP transistors through OSDI cost
  about 50-75 us each a time step whatever their size, and ngspice drops trtol to 1 when d_cosim is present. Fix:
  KLU and xtrtol = 7 (same codes and states to 1 mV over a 20-cycle start-up, 1.55x faster); DAC units, trim arrays,
  retime and comparators cut to fewer transistors (see README, Cost).
- **'Timestep too small' at 322 ns with a 0.2 ns maximum step** (whole modulator, tt, start-up). Cause: the opamps
  wake from 0 V during the power-up with fast edges around; the coarser step left the Newton iterations too far
  from the solution at one step. Fix then: back to 0.1 ns (the kit notes' range); the 40-cycle start-up then runs.
  Later fix (below): 0.1 ns steps only through the start-up.
- **CI did not finish in its 7200 s** (the run of commit c8c7f44). Cause: about 5.4 s of CPU a cycle with 0.1 ns steps
  (6.5 s in steady state, 144 time points and 540 Newton iterations a cycle, 86 % of it in the PSP model loads), and
  the 1128-cycle spectrum alone near 100 minutes. Tried, in a 20- to 60-cycle copy of the tt deck (Newton iterations
  counted by ngspice's rusage): trapezoidal integration with 1 ns steps and trtol 15, 2.3x fewer iterations, but a
  lone StrongARM on a slow ramp then decided wrongly: clocked, decisions flipped at random from 25 mV below the
  threshold; self-timed, the output chattered over 150-316 mV around a 257 mV threshold, where Gear with 10 ps steps
  and reltol 1e-4 trips once each way at 271/265 mV. The trapezoidal rule does not damp the latch's fast
  regenerative mode. Gear with 0.5 ns and trtol 15 stopped at 243 ns. Fix: Gear with steps of at most 1 ns (the lone
  comparator decides as the 10 ps reference does, clocked and self-timed; 1.4x fewer iterations than 0.1 ns), 0.1 ns
  through the start-up (next entry), and shorter records where the specification leaves the length free (sine
  record 128 cycles, start-up bench 90).
- **Gear with 1 ns steps: 'timestep too small' in the start-up** (tt 194 ns, ss_cold 325 ns; reproduced at tt from a
  copy that saves every node from 190 ns). Cause: at the still-low supply (the host's 1 ohm and 100 nF give a 100 ns
  time constant) the middle comparator regenerated slowly, 2.5 ns after CLK rose, and a 0.3 ns step across that
  regeneration left Newton no way back; more iterations a point (itl4 40 or 100) stopped at the same time, and rshunt
  1e12 alone did not help. Fix: a bench-side 0-V PWL source with a corner every 0.1 ns holds the steps at 0.1 ns
  through the start-up (60 cycles).
- **Trim bench at tt, Gear with 1 ns steps after the start-up: 'timestep too small' at 1.24 us**, in test mode,
  mid-ramp, with SA1/SA7 cycling self-timed every 2.7 ns (about 230 time points a cycle there); at ff_cold at 1.80 us;
  the ss_hot and ss_cold runs ran through. Not fixed: a 0.1 ns limit for the whole run costs about 1.5x the CPU,
  which CI's time does not allow; the trim rows are listed in signoff/pending with this reason.
  Later (design runs of 2026-12-21, whole trim bench from power-up): steps of at most 0.5 ns stopped the same way at
  1.42 us (tt), 0.2 ns at 1.84 us (tt) and 2.15 us (ff_cold, after 3789 s of CPU). Fix: the trim bench takes steps
  of at most 0.1 ns for its whole run; the conversion benches keep 1 ns.
- **Trim bench at ff_cold: 'timestep too small' at 461 ns**, 56 ns after TEST_RC rises (verification run of
  .ci/run). Cause: not yet found; the self-timed SA1/SA7 oscillate fastest at ff_cold. Next: reltol = 1e-4 in the
  test-mode run, as the kit notes advise. Listed in signoff/pending (rc_inferred, rc_trimmed).
- **CI failed after 6609 s** (the run of commit 3838488): SIGNOFF FAIL on the specification; the part of its output on
  record does not name the failing row. Taken as the cause: the four dc runs, at a lower priority than the spectrum
  and trim runs, were the only runs left at 104 minutes in the verification run of 20fe287 (39 CPU-minutes each),
  and their limit is 110 minutes, when that CI run ended. Underneath: cost. The start-up step limit (a
  PWL source with a corner every 0.1 ns through 60 cycles) cost 470 time points a cycle against 94 with 1 ns steps
  (design run of the startup bench at tt, 2026-12-21: 31,055 points in 90 cycles, 15.7 CPU-minutes alone): ngspice
  cuts the step tenfold after every breakpoint and restarts at first order. Fix: no start-up limit. Gear with 1 ns
  steps now runs through the start-up at all four corners (70-cycle design runs from power-up: 5661, 5488, 5756
  and 6006 points at tt, ss_hot, ss_cold and ff_cold; 245-273 s each with five runs at once), where the earlier
  comparator (0.85 ns self-timed loop) stopped at 194 ns. Tried and dropped: a clock with smooth edges and no
  breakpoints (a tanh of a sine, 100 ps 10-90 %) stopped with 'timestep too small' at 206 ns, and at 421 ns behind a
  smooth start-up limit (a 1 pF capacitor on a 0.87 GHz sine until 400 ns, 0.1 ns steps by the truncation error,
  40 % more points over 70 cycles): the clock source's breakpoints are kept.
- **Test mode: SA1/SA7 trip 20-70 mV beyond the ladder's threshold in the whole modulator** (ss_cold, design runs of
  2026-12-21 with x1, SA1/SA7 outputs and SA7's four sampled gates saved, 0.1-0.2 ns steps, to 1.6 us). SA7 tripped
  at +39, +42, +49, +56 mV over its 257.1 mV threshold on four successive up-ramps and released at +2 to +28 mV;
  SA1 mirrored this (-42 to -58 mV). This, not a loop delay, is the 16.5 ns 't_rev' of the trim bench at ss_cold and
  the lengthening of the half-ramps over a run (146 -> 153 ns). At the trip the sampled gates are balanced (the
  comparator decides right on what it holds), but the gate of the lower input, near 0.47-0.53 V, holds 25-48 mV
  above its source: each precharge kicks the gates up by about 60 mV, and in the self-timed loop's 1.3 ns sampling
  window that gate relaxes with about 2.2 ns (its TG near mid-rail at 1.08 V: the NMOS source at 0.48 V with body
  effect, the PMOS below its threshold); the upper gate, near 0.7 V, tracks within 2-7 mV. A lone SA7 with the same
  tap TGs behind 200 ohm on a 4.3 mV/ns ramp shows only a symmetric delay (+15/-19 mV at ss_cold), so that bench
  does not reproduce it. Tried in the whole modulator at ss_cold (to 1 us): a fast NAND pull-up with a slower
  pull-down (longer sampling window; pull-down L 2 and 4 um), and sampling TGs of 6/8 um: trips still +22 to +72 mV.
  Not fixed; the trim rows stay in signoff/pending with this cause. Next: boost the sampling TGs of SA1/SA7 or move
  the x1 tap common mode away from mid-rail, and a lone-comparator bench with the modulator's kick paths.
- **sqndr_typical 65.41 dB at tt, below its 66 dB row** (design run of the spectrum bench of 2026-12-21 with steps of
  at most 1 ns from power-up, schematic), where the verification run of 20fe287 (0.1 ns steps through the first 60
  cycles, 1 ns after) gave 67.08 dB: the same circuit and the same steady-state step limit from a different start
  state. Peak 3.60 LSB, no overload, 3.30 mW. The largest in-band bins lie at the band edge (bins 14 and 15 of 16,
  -73.7 and -72.5 dB from the signal) and at bin 1 (-76.2 dB). The model (model/larmod_model.py, the same
  estimator: 1024 codes, Hann, sine at bin 5) gives 67.95 dB mean with 0.33 dB standard deviation over 40
  consecutive records, and 70.84 dB over one 40960-code record: the 1024-code estimate reads about 3 dB below a
  long record (the Hann main lobe takes noise from above the band edge into bins 15-16), which the plan's budget
  (SQNR >= 72 in long records) did not count. The transistor loop reads 0.9-2.5 dB below the model on the same
  estimator; cause not found. The model points at loop delay: with the flop-to-DAC delay t_cq at 0.5 and 1.0 ns
  instead of 0.15 ns, the same estimator gives 66.57 and 66.17 dB (12 records each) and the quantizer peak rises from
  3.48 to 3.65 and 3.69 LSB, near the transistor peaks (3.54-3.60 LSB at tt); a 100 MHz integrator-1 loop gives
  66.77 dB. Next: measure the transistor loop's delay from CLK fall to the DAC edges and re-derive kd with it, and
  look at the comparators' sampled-gate memory (test-mode entry above). Fixed later by correcting the estimator, not the circuit (entry "The SQNDR estimator read 2-3 dB low"): the same
  record reads 68.11 dB. A spectrum with steps
  of at most 0.5 ns (the kit notes: check a step by halving it) was started to see whether the 1 ns step adds
  in-band error, and stopped after an hour to leave CI's verification run the machine: not checked.
- **Relaxed solver tolerances for speed stop with 'timestep too small'** (design runs of 2026-12-21: the startup deck
  at tt, 70 cycles from power-up, five runs at once, rusage of each). Defaults (Gear, reltol 1e-3, chgtol 1e-14,
  trtol 7): 295 s, 5662 accepted and 1347 rejected points, 27,523 Newton iterations. chgtol 1e-13 ran through in
  216 s (3279 points); chgtol 1e-13 with trtol 14, chgtol 3e-13 and chgtol 1e-12 stopped with 'timestep too small'
  at 537, 164 and 482 ns; chgtol 1e-12 with trtol 14 ran through in 153 s; reltol 2e-3 and trtol 14 alone gave 257
  and 259 s. Cause: larger steps across the comparators' regeneration leave Newton no way back, as with the 0.2-0.5 ns
  step limits before. The same setting passes or fails by chance: chgtol 1e-13, which ran through the 70 cycles,
  stopped the same way in the dc bench at tt (362 ns) and ss_hot (883 ns). Kept: the default tolerances. Removing the logic (d_cosim and its bridges)
  saved only 2 %, so the events of the logic are not what costs.
- **The cause of the 'timestep too small' stops under chgtol 1e-13: a NaN from the kit's MOS junction model**
  (design runs of 2026-12-21 on copies of the dc deck: tt stops at 362.548 ns, ss_hot at 882.859 ns, both
  deterministic, with KLU and with the sparse solver alike). ngspice names no node, so the deck was run under gdb
  with the SSE invalid-operation trap armed (MXCSR bit 7 cleared) a little before the stop: the first invalid
  operation is a square root of a negative number in psp103.osdi, in the device xret.xmq3u (the 80 um series
  NMOS of q3's output NAND) at tt and xret.xmq0p (q0's 32 um output PMOS) at ss_hot. The code is JUNCAP2's
  SRH term, wsrhstep = 1 - sqrt(1 - 2 psi* / (vbi - vjsrh)), whose argument is zero to rounding once a drain
  junction is forward-biased beyond vbi - 2 psi*: a Newton iterate that puts a fast output node about 0.6 V
  beyond a rail gets a NaN current, and every smaller step from then on fails too. The OSDI model has no junction
  limiting, so only the first iterate's distance from the solution keeps this away. With chgtol 1e-13 the steps
  across the flop and comparator edges grow to about 70 ps and the predictor overshoots; at the default chgtol
  they stay short. Removing xmq3u moved the tt run past 362.5 ns. Not fixed, since the model is the kit's. The
  default tolerances stay, and the same check (gdb, trap on invalid operations) is how the test-mode stops of
  RL3 are to be traced.
- **A whole-modulator run in a folder with capitals converted nothing** (design run of 2026-12-21, root /tmp/helperA:
  D stayed at 0). Cause: ngspice lower-cases d_cosim's sim_args, so the logic's .vvp was not found and the
  co-simulation ran with no inputs, with only the warning 'mismatched XSPICE/co-simulator input counts'. Fix:
  benches/larmod_bench.py refuses a project path with capitals and fails a run whose log carries that warning.
- **A clock with no breakpoints costs more, not less** (40-cycle start-up copies at tt, 2026-12-21): a sine clock gave
  21 % fewer accepted points but 55 % more Newton iterations and 45 % more rejected points; a tanh-shaped clock
  stopped with KLU at 206 ns. The pulse's corners put short steps on the edges, where Newton then converges in a few
  iterations. The pulse stays.
- **No-overload bench at the band edge with 60 settle cycles: 4 overloads, peak 4.67 LSB at ss_cold** (sine bench,
  schematic, design run of 2026-12-21, the record cut to one period at 1.5625 MHz to save CPU). Cause: the -3 dBFS
  sine is on from power-up, and with it the start-up at ss_cold ends only near cycle 78 (x2 pinned at -11 LSB to
  cycle 50, then a swing to -5 and +4.5 LSB), where a zero input settles by cycle 50. Fix: 80 settle cycles before the
  64-cycle record.
- **The SQNDR estimator read 2-3 dB low** (model/measure.py sqndr_db, used by the spectrum bench and the model). Seen:
  the 1024-code estimate sat about 3 dB below a long record of the same loop (entry above). Cause, two faults of
  the estimator: np.hanning is the symmetric Hann window, so a coherent tone is not held in its three bins and leaks
  into the whole band at about -80 dBc a bin; and the noise under the signal's five bins was taken as the band
  average, although the shaped noise rises as f^4 and those bins hold about 2 % of it (1.5 dB at bin 5 of 1024).
  On a sine with circularly shaped (1 - z^-1)^2 noise of known in-band power (tests/test_measure.py) the old
  estimator read 75.1 dB for 95.6 dB. Fix: the periodic Hann window, and the signal's bins take the mean of the two
  bins beside the lobe: 95.4 dB on the same records, and unbiased on white noise at the same bin. On the model
  (16 records of 1024 codes, sine phase stepped, design run of 2026-12-21) the mean went from 67.3 to 69.8 dB, near
  the 70.7-70.8 dB of long records. One 1024-code record still scatters by 2.4-2.8 dB (standard deviation over the
  start phase), so the spectrum bench's figure is one draw; the 0.33 dB spread quoted above came from consecutive
  records of one run, which repeat the noiseless loop's pattern, not from independent start states.
- **The loop delay is 0.54 ns, not the 0.15 ns that the coefficients were derived for** (whole modulator at tt,
  75 cycles, a design bench in a copy of the project, not committed: CLK fall to the DAC driver outputs 0.55 ns,
  clkr rise 0.21 ns, flop outputs 0.38 ns; the middle comparator's sampled gates trail x2 by 0.30 ns and its TGs
  open 0.31 ns after CLK rise, so the effective delay is 0.55 - 0.31 + 0.30 ns). The DAC line lags (0.91, 0.16,
  0.37 ns for DAC1, DAC2, DAC3) match the model's. With the measured delay the model's mean SQNDR stays within
  its scatter (66.9-67.5 dB on the old estimator from 0.15 to 1.0 ns), but the quantizer peak at the ss_hot opamp
  speeds reaches 3.77 LSB at RC 0.95, over the 3.7 LSB target; a = 0.48 with c2 and kd unchanged (R12 12.5 kOhm)
  holds 3.69 LSB in the model. Not applied yet: the transistor sine bench shows 3.05-3.64 LSB and no overload at
  the four corners. The clock-to-DAC path (0.35 ns from clkr at tt) is also over the plan's 0.3 ns at ss_hot.
- **CI run of 3193fde failed: the spectrum run was stopped at its 115-minute limit** (verification run from a clean
  clone, 2026-12-21), where the same deck took 101.6 minutes in the run of 437ded2. Cause: with 17 runs on the 8
  cores, a whole-modulator cycle costs 6.0-6.5 CPU-s against 4.2 s alone (startup bench, cpu_s_startup), and the
  spread between two runs on one machine is over 10 %, so a 1089-cycle run can't be held inside CI's 120 minutes.
  Fix for now: the spectrum is out of CI (`make spectrum`) and sqndr_typical stands in signoff/pending. The real
  fix is a cheaper cycle (ci_budget).
- **Fewer transistors did not make the cycle cheaper: one shared clock chain for SA2..SA6** (the third attempt at the
  cost target, design runs of 2026-12-22, not committed). The five clocked comparators' own clock chains (14 MOS
  each) were replaced by one chain of about five times the width in flash.sp, sized until SA2..SA6 sampled within
  -3..+2 ps of SA1 at the four corners (flash bench); thresholds unchanged at ss_hot. The modulator went from 924
  to 868 MOS. `make conversion` at tt side by side on one machine: 298.9 CPU-s against 290.4 s for ddde9c5 and
  317.6 s for 737c229, with 7870 accepted time points against 7391 (+6.5 %); the CPU per accepted point fell by 3.3 %
  for 6 % fewer transistors. A baseline deck with rusage (90 cycles, tt): 7392 accepted and 1833 rejected points,
  36,102 Newton iterations, matrix load 263 of about 300 s. The rejections are truncation-error rejections (itl4 40
  changed nothing), and the logic and rshunt cost under 2 %. The change was dropped. The cost is points times
  iterations times the evaluation of every device, small or not, and the points follow the edges; cutting devices
  buys about half its share. With three attempts recorded (the first landing's cuts, 0.87x of 737c229, and this one),
  ci_budget stays pending with its best figure.
- **Test mode with 1 ns steps: through at tt from a zero input, 'timestep too small' from a -3 dBFS entry** (RL3,
  copies of the trim deck with the step limit raised from 0.1 to 1 ns, design runs of 2026-12-22). Entering from a
  zero-input conversion, with the logic of ddde9c5, the tt run went through: TCOUNT 174 as with 0.1 ns steps, 17
  reversals, half-ramps growing from 104 to 111 ns over the run, 2459 CPU-s for 241 cycles (about 12.5 CPU-s a
  test-mode cycle, four times a conversion cycle, with 240 accepted points a cycle from the self-timed loops).
  Entering from a running -3 dBFS conversion (R6, R15) the tt run stopped 3.5 ns after TEST_RC rose (608.56 ns),
  the ss_cold run at 949.4 ns and the ss_hot run at 2.37 us. Traced as before (gdb, the SSE invalid-operation trap armed shortly before the
  stop): the first invalid operation is again in psp103.osdi, in xret.xr1.xm2, the PMOS of flop R1's master
  transmission gate, which test mode leaves transparent. Not fixed: the trim bench keeps steps of at most 0.1 ns,
  and RL3 stays open.
- **The dc bench at ff_cold stopped with 'timestep too small' at 2.312 us once retime's test latch had a blank
  gate** (CI check run of 5f1f605 on a clean clone, 2026-12-22). The gate (six MOS: BLANK holds the latch's set
  from SA7 and its reset from SA1) only loads thermo6 and thermo0 a little more in conversion, and the retime bench
  passed with it, but the run never enters test mode, so the stop is another chance divergence of the kind traced
  before (Newton iterates that leave the kit's junction model), moved by the changed netlist. Not traced for lack of
  time. The gate was taken out, and the modulator's analog netlist is again that of ddde9c5, whose dc runs went
  through at every corner; BLANK and CHOP stay digital outputs of the logic. The trim record runs of the same day
  (tt and ss_hot, 0.1 ns steps) were made with the gate in.
- **Test-mode trip shift, first cause: the lower sampled gate behind the x1 tap** (RL2; benches/tripshift.sp, a
  short bench with int1, the flash and retime's test latch in test mode, TEST_RC at 200 ns, 1 us at 0.1 ns steps,
  schematic). SA1 and SA7 used to see x1 through a TG tap into the same node as their clocked TGs, so each
  precharge kick had to return through two switches in series near mid-rail. In 1724eba they sample x1 and their
  ladder taps through wide TGs of their own (8u/16u) straight onto the four sampled gates, enabled from the
  self-timed loop. The tripshift bench then gave these last-trip errors against +-257.1 mV (SA7, SA1; negative is
  inside the window): tt -2.9 and -15.6 mV, ss_hot -12.2 and 0.0, ss_cold +8.8 and +25.6, ff_cold -10.2 and -30.8,
  where the trim bench had shown 20-70 mV outside. The remaining span error follows x1's common mode, which sat
  18-35 mV above the ladder's at tt, ss_hot and ff_cold: a CM difference between the signal and reference pairs
  changes their gm ratio, so both trips move inward, and CHOP cannot cancel a span error.
- **Test-mode trip shift, second cause: int1's output CM** (design runs of 2026-12-22 on the tripshift bench). Two
  parts, both from ota1's weak input-CM rejection (0.2-0.3 V of output CM per volt, the tail at 0.24 V and 6.3 kOhm,
  the CMFB's DC gain about 2). Opening the input switches kicks the summing-node CM up by about 0.34 V, and in test
  mode only DAC1 unit 4 (70 kOhm a side) brings it back, with a 310 ns time constant: at tt the summing CM at the
  trips fell from 299 to 27 mV and x1's CM followed from 72.6 to 3.1 mV. The static CM error of ota1 alone is
  -0.1, -4.6, -24.8 and +5.8 mV at tt, ss_hot, ss_cold and ff_cold. Tried: a tail three times wider (output
  conductance up, offsets worse), a tail diode matched to the tail's Vds (spread 31 to 17 mV only), a slow path
  sourcing into ctl (wrong sign, +90 mV), a slow amplifier driving the ctl sink directly (up to -10.7 mV left), a
  clamp alone with the former cmfb (ss_cold trips +41 mV outward, since the static -25 mV is then exposed). The
  design that worked adds a test-mode clamp of 10 kOhm from each summing node to each reference rail, switched at
  the rail end, and a slow integrating path in cmfb (5 uA pair into 1.5 pF trimming the ctl diode current); the
  static CM error is then -0.2 to -1.8 mV at every corner. Tripshift last-trip errors with it (SA7, SA1): tt +1.7
  and +6.0 mV, ss_hot -1.6 and +4.5, ss_cold -0.3 and +1.4, ff_cold -8.0 and -14.5, with x1's CM within about 3 mV
  of the rail midpoint only from 600-800 ns on (the slow path winds up during the entry kick). The ladder taps
  themselves sit 9-24 mV below the midpoint at the deciding sample, pulled by the comparators' own sampling. ol1
  and ol2 still met their rows at tt and ss_hot (ol1 214.4 MHz, 60.1 deg, CM 53.4 deg at tt), and ota1 with its
  cmfb draws 1.69 mW at tt. Not landed: the conversion benches were not run on it in time (cmfb is shared by both
  opamps), so it is kept on the local branch cm-wip and rc_inferred stays pending.
- **CHOP for SA1 and SA7 in the circuit: works, but not landed** (design runs of 2026-12-22, kept on the local
  branch chop-wip). A second, crossed set of test TGs (refp to ga, tn to gb, refn to gc, tp to gd) with its own
  enable, an output mux for the test latch, and a blank gate in retime's latch: 22 MOS a comparator and 53 in all.
  The clocked sampling TGs also run in the self-timed loop and drive the references onto gb and gd every
  precharge, so they must be gated off in test mode (en = NOR(clki, clkt, self)). The tripshift bench at tt and
  ss_cold ran with CHOP toggled inside the blank after every second reversal and no misfire, and the retime bench
  passed its blank case. But at ss_cold the last trips moved 17-26 mV further out than without CHOP (the doubled
  load on the enable NAND delays the test TGs; not traced), a faster enable NAND gave a misfire after the first
  toggle at ss_cold, and the cmp row moved from 4.895 to 4.902 mV. Not landed; review_R13 and review_R14 stay in
  signoff/pending.
- **ff_cold conversion runs stopped with 'timestep too small' after 1724eba** (verification run of 2026-12-22:
  sine at 1.182 us and dc at 4.712 us; tt, ss_hot and ss_cold went through). Traced on the sine deck by trapping
  the first invalid floating-point operation (a preloaded handler that arms the SSE trap and names the OSDI
  instance from the evaluation's handle): the first one is in the kit's PSP model of xflash.xsa0.xmt8, the lower
  device of SA1's test-enable NAND, whose inner node nx is held in conversion only by the upper device near its
  threshold. No
  overflow or division by zero came before it, in the models or in the linear solver. The same deck with ngspice's
  Sparse 1.3 in place of KLU ran through (sine 0 overloads, peak 2.861 LSB, 462.7 CPU-s; dc 0.223 %, 1865.8
  CPU-s). ngspice refactors a KLU matrix on the pivot order of its first
  factorization and takes a new order only on an exactly zero pivot (src/maths/KLU/klusmp.c, SMPluFac), so a
  pivot that has become small mid-run can throw a Newton iterate far off. That this is the mechanism is not
  proven, since the two solvers round differently. The conversion decks now use Sparse 1.3 (benches/modulator.sp):
  the sine run at tt cost 397 CPU-s against 356.8 with KLU in the verification run, about 11 % more. With it every
  conversion row ran through at the four corners (verification run of 2026-12-22), but the lost-DAC3 copy's sine
  run at ss_cold stopped at 224 ns, where KLU goes on. Its first invalid operation is in xret.xp5.xm6, and the RL3
  stop below begins in xret.xp5.xm3: flop P5 again, a dynamic C2MOS flop whose output floats for half a period.
  So the solver swap moves these stops and does not remove their cause. The common thread of the traced stops is
  a node held only by capacitance or a near-off device (SA1's NAND node nx, the dynamic flops' m and q), where a
  Newton iterate has nothing but the devices' charge derivatives to hold it. Static flops, or keepers on the
  floating nodes, are the next thing to try (they cost devices in every cycle); the fault stays in
  signoff/pending.
- **Test mode with 1 ns steps still stops with Sparse 1.3** (RL3, the trim deck at tt from a -3 dBFS entry with the
  step limit raised to 1 ns and KLU replaced by Sparse 1.3, design run of 2026-12-22 on 1724eba). The run got
  further than with KLU (566 ns into test mode, 1.171 us, against 3.5 ns) and then stopped with 'timestep too
  small' after 798 CPU-s. With the same preloaded trap, the first exception is an overflow in the kit's PSP model
  of xret.xp5.xm3 (flop P5), followed by invalid operations in every model: a Newton iterate left the range of the
  exponentials, not a NaN from the solver. Which node led it there is not traced. The trim bench keeps steps of at
  most 0.1 ns.
- **Static retime flops (RL11) ran the lost-DAC3 copy through at ss_cold, then stopped the dc deck at ff_cold.** The
  dynamic C2MOS flop P and R's dynamic slave were replaced by static TG master-slave flops with weak always-on
  keepers (no series stack, so no inner node), both flops' clocks were held in test mode, P was forced there like
  R, and pqb3 followed tl at once through a TG, so that DAC3 unit 4 switched with DAC2 unit 4; the mode-gated stacks
  in retime got ties (commit a1f89c1, 228 MOS against 159). Retime bench at four corners: check_errors 0, skew at
  most 5.8 ps, edges at most 84 ps; loopdelay's latest driver edge 856.9 ps at ss_hot and 869.6 ps at ss_cold (874.6
  and 894.5 before). On it the lost-DAC3 copy's sine at ss_cold, which stops at 224 ns in flop P5 on the dynamic
  flops, ran through with 18 overloads (peak 6.64 LSB), and the sine runs of 128 cycles after 100 met no_overload at
  the four corners (peaks 3.30, 3.61, 3.90, 3.21 LSB at tt, ss_hot, ss_cold, ff_cold; startup at ss_cold 0.478 us).
  But the dc deck at ff_cold stopped with 'timestep too small' at 2.502 us (design runs of 2026-12-23, schematic),
  so CI would have failed, and the flops were taken out again before landing: retime is 9aca94a's, the lost-DAC3
  fault stays pending at ss_cold, and the static flops wait for a cause of these stops that is not chance.
  Together with the clock gate below, the same static flops ran the dc deck at ff_cold through (0.446 %) and
  stopped the tt sine at 155 ns: each netlist change moves where a run stops, which the traces so far put in the
  kit's PSP model (psp103.osdi) under Newton iterates far from the solution, not at one undriven node.
- **A clock gate for the comparators stopped the tt conversion at 155 ns** (design runs of 2026-12-23, not landed).
  To hold SA2..SA6 in precharge in test mode (RL11), all seven comparators took their clock through one TG gate in
  flash.sp (8u/16u, a 1u pull-down in test mode), SA2..SA6's clock buffer was retuned for the slower edge, and
  strongarm's three mode-gated NAND inner nodes got ties to vdd. The flash bench was fine (thresholds within one
  0.5 mV ramp step, sampling skew 1.8 ps at tt and 1.5 ps at ss_cold, thermo1..5 still in test mode), cmp read
  4.902 mV, and the lost-DAC3 copy at ss_cold ran through (33 overloads). But the sine deck at tt, and the trim
  deck at tt, which shares its first 600 ns, stopped with 'timestep too small' at 155.35 ns, in the start-up, with
  the steps grown to 0.6 ns while SA7, SA1, SA2 and SA6 regenerated from a small input. A copy of the trim deck at
  ss_cold with 1 ns steps stopped 10 ns after TEST_RC rose (614.8 ns). Under gdb, with the SSE
  invalid-operation trap armed at 154.6 ns, the first invalid operation at tt is again in the kit's PSP model
  (psp103.osdi); its instance was not named in the time left. The dc deck at ff_cold ran through on it (0.446 %).
  The gate was left out: SA2..SA6 keep clocking in test mode (review_RL11 in signoff/pending).
- **The lone self-timed comparator does not decide right at 1 ns steps** (benches/sa_ramp.sp at tt, design run of
  2026-12-23 on 1bebc40's strongarm): at the modulator's settings SA7 tripped up at 171.7 mV and flipped 8 times on
  a ramp where the 10 ps reference trips at 282.5 mV (down 277.0 against 278.0). benches/modulator.sp said that
  this bench agreed, from a run on an earlier comparator; on this one it does not, and when it began to disagree
  was not traced. So test mode needs the trim bench's 0.1 ns steps whatever the solver does (RL3), and
  modulator.sp's comment now says what this run showed.
