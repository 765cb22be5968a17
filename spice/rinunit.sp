* rinunit: one string of the integrator-1 input resistor: a DAC1 unit's strip (8 x rppd 1.5 um x 50.6 um, 70 kOhm)
* and the input switch at the summing-node end; seven in parallel make Rin = 10 kOhm per side
* sized as dacunit's strip and its always-on swunit, so Rin/Ru holds at every corner; onb = test opens it in test mode
.subckt rinunit in sum onb vss
xr1 in s1 vss rppd w=1.5u l=50.6u b=0 $ segment 1 of 8, each its own instance (own mismatch draw), as dacunit's strip
xr2 s1 s2 vss rppd w=1.5u l=50.6u b=0 $ segment 2
xr3 s2 s3 vss rppd w=1.5u l=50.6u b=0 $ segment 3
xr4 s3 s4 vss rppd w=1.5u l=50.6u b=0 $ segment 4
xr5 s4 s5 vss rppd w=1.5u l=50.6u b=0 $ segment 5
xr6 s5 s6 vss rppd w=1.5u l=50.6u b=0 $ segment 6
xr7 s6 s7 vss rppd w=1.5u l=50.6u b=0 $ segment 7
xr8 s7 s8 vss rppd w=1.5u l=50.6u b=0 $ segment 8, at the switch
xsw sum s8 onb swunit $ input switch at the virtual ground (one PMOS, gate low = on), opened in test mode
.ends rinunit
