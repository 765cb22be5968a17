# Larmod datasheet (first cut)

Second-order continuous-time delta-sigma modulator, IHP SG13G2: 100 MHz clock, 1.5625 MHz band (OSR 32), 3-bit
output code every cycle, full scale 0.6 V differential peak, with a production test mode that measures integrator 1's
RC so that a tester can set the capacitor trim. Every figure below names the run that made it and whether it comes
from the schematic (transistors, estimated wire loads, devices silent in transient), the model, or an extracted
layout (none yet: nothing is drawn in this cut).

## Pins

| pin | dir | level | note |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | one supply; -40 to 105 C |
| INP, INN | in | CM 0.6 V, +-0.3 V each | 10 kOhm input resistors per side (seven 70 kOhm strings); switches at the virtual-ground end open in test mode |
| CLK | in | 0-VDD, 100 MHz, 50 % | rise: the flash decides; fall: flops R and P take the code and every DAC switches |
| IBIAS | in | 10 uA into the pin | the only bias |
| VREFP, VREFN | in | 0.9 V, 0.3 V | DAC rails and flash ladder; VREFP - VREFN = full scale; the rails carry about 0.2 mA: drive them from a buffer of about 1 ohm with 100 nF at the pins |
| TRIM[4:0] | in | CMOS | capacitor trim of both integrators; 16 is mid (C = Cmid (0.7024 + 0.0186 code)); code 31 reaches 1.279 Cmid |
| TEST_RC | in | CMOS, asynchronous | 1 = test mode; hold it low at power-up and for at least 2 cycles before each measurement |
| D[2:0] | out | CMOS | code 0..7 each cycle, registered at CLK rise, latency 1 cycle; the DAC level is (2 D - 7)/7 of full scale |
| TCOUNT[7:0] | out | CMOS | 0 until a measurement completes, then the count (255 = out of range) |

## Loop

Coefficients (model/derive_coefficients.py, model, with the delays of benches/loopdelay.sp at ss_hot): a = k1 k12
FS/FSq = 0.46, c2 = 0.56, kd = 0.68 with k1 = 0.6 (RC1 = 16.7 ns at code 16). CLK fall to the DAC unit drivers'
edges takes 0.55 ns at tt, 0.83 ns at ss_hot, 0.85 ns at ss_cold and 0.38 ns at ff_cold (schematic, loopdelay
bench), against the 0.3 ns that the plan allotted at ss_hot: clkgen and the flops take about 0.58 ns of it at ss_hot. INT2 integrates (c2 + kd) v[n] - kd v[n-1]: DAC2 takes the present code from flop R,
DAC3 the inverted previous code from flop P.

## Test mode and trim

1. Hold TEST_RC low for at least 2 cycles, trim code 16, then raise TEST_RC. The input switches open, DAC1 units 1-3
   and 5-7 tri-state, SA1 and SA7 take x1 through their taps and run self-timed, and the test latch alone drives DAC1
   unit 4: x1 ramps at Vr/(7 RC1) between the trip points of SA1 and SA7 (+-6/7 of 0.3 V).
2. The logic counts every CLK cycle from the second reversal after arming to the 18th (16 half-ramps):
   N T = 16 (6.0 RC1 + 2 t_rev), where t_rev is the delay from a trip point to the reversal. The first reversal
   is not a count end, because x1 may enter test mode beyond a trip point (after an overload), and then the first
   half-ramp is long. After reversals 2, 4, ..., 16 the logic raises BLANK for one CLK cycle and toggles CHOP at
   the CLK fall inside it. CHOP is to swap the input pairs of SA1 and SA7 and their outputs, and BLANK to make the
   test latch ignore them meanwhile, so that successive top and successive bottom reversals see each comparator's
   offset with opposite signs and the offsets cancel in the count (each half-ramp lasts |V(i+1) - V(i)| / slope,
   so the end reversals weigh one and the inner ones two). Neither is wired into the circuit yet: SA1 and SA7 run
   unchopped (signoff/pending).
3. RC1 = (N T - 32 t_rev) / 96; code = round((16.7 ns / RC1 - 0.7024) / 0.0186), clipped to 0..31
   (model/measure.py: rc_from_count, trim_code).

The array reaches every corner with codes to spare. With RC1 at code 16 from the int1-only RC simulation (schematic),
the formula picks code 16 at tt (16.74 ns), 6 at ss_hot (20.54 ns), 7 at ss_cold (20.07 ns) and 29 at ff_cold
(13.46 ns), each within 0.2 % of 16.7 ns. Code 31 at ff_cold gives 17.22 ns, 3.1 % beyond nominal, and code 0 at
ss_hot 14.44 ns. A step is 1.86 % of Cmid, so the rounding leaves at most 1.14 % (half a step at ss_hot's code).

t_rev = 4.0 ns is the value characterised at tt (benches/larmod_bench.py T_REV). The trim bench (schematic, Gear with
0.1 ns steps, the run ending once TCOUNT is valid) runs the test mode end to end with the logic in the loop. It is out
of CI for its cost (50-80 CPU-minutes a corner) and runs with `make trim`. Its last run at the four corners, made
before this cut, gave at tt TCOUNT = 174 (steady half-ramps 108.7 ns against 6.0 RC1 = 100.4 ns), RC1 inferred 0.31 %
from the simulated 16.74 ns, code 16 from the count and from the RC, and trimmed RC 0.24 % off. That was an earlier
circuit. On this one the count's RC misses the 3 % row at tt as well. At the other corners the half-ramps are longer
than 6.0 RC1 + 8 ns: ss_hot 224 (7.1 %), ss_cold 247 (21.6 %), ff_cold 134 (6.2 %). The excess is not a delay. In test
mode SA1 and SA7 trip 20-70 mV beyond the ladder's thresholds at ss_cold, from the precharge kick that the lower
sampled gate keeps in the self-timed loop's short sampling window (doc/failures.md), and it grows over a run.
rc_inferred stays unmet at every corner, and rc_trimmed outside tt (signoff/pending). A lone SA7 with its tap TGs
behind 200 ohm on a 4.3 mV/ns ramp trips with a symmetric lag, +13/-10 mV at tt and +15/-19 mV at ss_cold, which the
count takes as delay; it does not show the whole modulator's 20-70 mV. The logic's count was checked in Icarus
(tb/larmod_logic_tb.sv: half-ramps of 9.00 to 11.00 cycles in 0.05 steps, within one count of 16 x the half-ramp and
monotonic at a fixed phase) and through d_cosim in ngspice (benches/logic_cosim.sp: 16 x 9.6 cycles gave 153).
Integrator 1 in test mode ramps at -1.35 % from Vr/(7 RC1) at tt (benches/int1.sp, schematic).

## Performance

The table of results, with the run behind each figure, is in README.md (Results). The figures come from the
verification run of .ci/run on a clean clone, schematic, at the four corners.
