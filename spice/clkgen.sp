* clkgen: buffers the CLK pin into clkc (same phase, comparators decide on its rise) and clkr (inverted, flops take data on its rise)
* load: clkc 7 strongarm clk inputs (~3 fF each) + ~20 fF wire; clkr retime's two clock gates (~80 fF since the second cut) + ~20 fF wire
* sized for: fanout-of-4 stages, edges < 60 ps at ss_cold with the pin driven by 50 ohm and 100 ps edges
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
.subckt clkgen clk clkc clkr vdd vss
* ---- pin stage: small input capacitance (~5 fF) for the 50-ohm pin driver
xm1 a clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 2:1 p/n for equal rise and fall
xm2 a clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ 1x input inverter
* ---- clkc = NOT a: same phase as clk, 4x, drives ~45 fF
xm3 clkc a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ 4x: ~45 fF load in < 60 ps at ss_cold
xm4 clkc a vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 4x
* ---- clkr = NOT(NOT a): inverted, 2x then 4x, drives ~35 fF
xm5 b a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ 2x: a sees 6x in total (FO6 on the 1x pin stage)
xm6 b a vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ 2x
xm7 clkr b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ 4x: ~35 fF in < 60 ps at ss_cold
xm8 clkr b vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 4x
.ends clkgen
