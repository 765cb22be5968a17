* swunit: one PMOS switch at the 0.6 V virtual ground (integrator input switch, and its always-on copy in each DAC1 unit)
* load: a 70 kOhm rppd string on b, the integrator summing node on a; onb = active-low gate (test, or vss in a DAC unit)
* sized for Ron <= 350 ohm (0.5 % of 70 kOhm) at ss_cold 1.08 V -40 C with both ends near 0.6 V (R11)
* ports: a = summing-node side (the n-well is tied here: a stays at 0.6 V in every mode), b = resistor side, onb = gate.
* One PMOS, no NMOS and no inverter: at ss_cold an NMOS at 0.6 V (Vgs 0.48 V, 0.6 V back bias) is off, so the PMOS
* carries the switch alone where it is sized; the same switch sits in every Rin string and DAC1 strip, so Rin/Ru
* holds at every corner whatever its Ron. Its gate takes `test` directly (input switch) or vss (always on).
* Ron with both ends at 0.6 V (dev check): 128 tt / 309 ss_cold / 168 ss_hot / 92 ff_cold ohm; ~63 fF at a when on.
* drain/source areas and perimeters: left at 0, the kit's subckt computes them from w and ng
.subckt swunit a b onb
xmp a onb b a sg13_lv_pmos w=72u l=0.13u ng=12 $ Vsg 0.6 V vs Vth 0.47 V at ss_cold; well at a (no back bias): 72 um for ~310 ohm
.ends swunit
