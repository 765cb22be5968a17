* larmod: the whole modulator: bias, clock buffers, integrator 1 and 2 (with the loop-delay differentiator), the
* flash, the retiming flops and test latch, and the logic (through d_cosim); all pins of architecture.md
* load: pins only (D and TCOUNT are the logic's outputs); 100 MHz, 1.5625 MHz band, 3-bit, <= 6 mW
*
* Pins, in the order of the plan's table: supplies, input, clock, bias, rails, trim, test, outputs (buses highest
* bit first). Estimated wire loads: the kit's cparasitic on the long nets between blocks (schematic only).
.subckt larmod vdd vss inp inn clk ibias vrefp vrefn trim4 trim3 trim2 trim1 trim0 test_rc d2 d1 d0
+ tcount7 tcount6 tcount5 tcount4 tcount3 tcount2 tcount1 tcount0
xbias ibias ib1 ib2 vdd vss bias $ IBIAS mirrors: 10 uA into each opamp
xclk clk clkc clkr vdd vss clkgen $ clkc: comparators (decide at CLK rise); clkr = inverted: flops at CLK fall
xint1 inp inn x1p x1n q6 q5 q4 q3 q2 q1 q0 trim4 trim3 trim2 trim1 trim0 test_rc ib1 vrefp vrefn vdd vss int1
xint2 x1p x1n x2p x2n q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0 trim4 trim3 trim2 trim1 trim0 ib2
+ vrefp vrefn vdd vss int2
xflash x2p x2n x1p x1n test_rc clkc vrefp vrefn th6 th5 th4 th3 th2 th1 th0 vdd vss flash
xret th6 th5 th4 th3 th2 th1 th0 test_rc tl clkr q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0 vdd vss
+ retime
xlogic clkc test_rc tl q6 q5 q4 q3 q2 q1 q0 d2 d1 d0 tcount7 tcount6 tcount5 tcount4 tcount3 tcount2 tcount1 tcount0
+ vdd vss larmod_logic
* --- estimated wire loads between blocks
xw1p x1p vss cparasitic c=20f $ x1 to int2's R12 and the two comparator taps, ~150 um
xw1n x1n vss cparasitic c=20f $ as x1p
xw2p x2p vss cparasitic c=20f $ x2 across the seven comparators, ~150 um
xw2n x2n vss cparasitic c=20f $ as x2p
xwq6 q6 vss cparasitic c=15f $ code line to DAC1 and DAC2 units, ~100 um
xwq5 q5 vss cparasitic c=15f $ as q6
xwq4 q4 vss cparasitic c=15f $ as q6
xwq3 q3 vss cparasitic c=15f $ as q6
xwq2 q2 vss cparasitic c=15f $ as q6
xwq1 q1 vss cparasitic c=15f $ as q6
xwq0 q0 vss cparasitic c=15f $ as q6
xwp6 pqb6 vss cparasitic c=10f $ previous-code line to DAC3, ~70 um
xwp5 pqb5 vss cparasitic c=10f $ as pqb6
xwp4 pqb4 vss cparasitic c=10f $ as pqb6
xwp3 pqb3 vss cparasitic c=10f $ as pqb6
xwp2 pqb2 vss cparasitic c=10f $ as pqb6
xwp1 pqb1 vss cparasitic c=10f $ as pqb6
xwp0 pqb0 vss cparasitic c=10f $ as pqb6
xwck clkc vss cparasitic c=20f $ comparator clock, ~150 um
xwcr clkr vss cparasitic c=30f $ flop clock, ~200 um
xwtl tl vss cparasitic c=10f $ test latch to DAC1 unit 4 mux and the logic
xwts test_rc vss cparasitic c=30f $ TEST_RC to int1, the flash, retime and the logic, ~250 um
.ends larmod
