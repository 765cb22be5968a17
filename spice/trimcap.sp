* trimcap: integrating capacitor with a 5-bit binary trim, C(top-bot) = 0.7024 cmid + code x 0.0186 cmid (code 16 = cmid)
* load: top = integrator summing node (0.6 V virtual ground, where the switches sit, R11); bot = opamp output (0.6 +- 0.26 V)
* sized for cmid = 1.67 pF (int1; int2 sets 1.88p): unit 31.1 fF, step 1.86 % of cmid; code 31 = 1.279 cmid
*
* Each branch k (weight 2^k): top - PMOS switch k - inner node ik - 2^k unit caps - bot. Two devices a branch, no inverter:
* the switch takes trimbk (low = on), and a small PMOS from ik to bot, gate trimk, ties an off branch's inner node to bot
* (its caps then hold no charge and nothing floats; DC only, so minimum size; it passes bot's 0.34..0.86 V with the
* gate at 0, weakly at the low end, and the node follows bot through the branch caps anyway). Trim lines in both
* polarities: the trimbk come from five static inverters in the integrator (one set for its two arrays).
* Switch: PMOS only, 12 um a unit cap, L min, n-well at vdd. At ss_cold an NMOS at 0.6 V is off (R11), so the PMOS
* carried the old transmission gate alone there. Ron x C per branch (trimcap bench): 61 ps tt, 77 ps ss_hot, 246 ps
* ss_cold, 45 ps ff_cold (the old gate: 32 / 71 / 252 / 11); the zero stays above 0.6 GHz. Top to ground ~410 fF.
* Wells at vdd, not at top: a well tied to top would put its junction between top and bot in every off branch, a
* nonlinear capacitance across the integrator.
* Each unit cap is its own instance (own mismatch draw).
* cap_cmim: 1.5 fF/um2 plus 40 aF/um of perimeter; the square side is solved for the wanted value.
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
.subckt trimcap top bot trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdd cmid=1.67p
.param cu_ff = {0.0186*cmid*1e15}
.param c0_ff = {0.7024*cmid*1e15}
.param au = {(sqrt(0.0064 + 1.5*cu_ff) - 0.08)/1.5*1e-6}
.param a0 = {(sqrt(0.0064 + 1.5*c0_ff) - 0.08)/1.5*1e-6}
* --- fixed part, no switch
xc0 top bot cap_cmim w={a0} l={a0} $ C0 = 0.7024 cmid: 1.173 pF, 27.9 um square for int1
* --- branch 0: 1 Cu
xms0 top trimb0 i0 vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ unit switch: Vsg 0.6 V; ~2 kOhm at tt, ~7 kOhm at ss_cold (x 29 fF)
xmt0 i0 trim0 bot vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tie to bot when off (trim0 = 0): DC only, minimum size
xc0_1 i0 bot cap_cmim w={au} l={au} $ Cu = 0.0186 cmid = 31.1 fF, 4.50 um square
* --- branch 1: 2 Cu
xms1 top trimb1 i1 vdd sg13_lv_pmos w=24u l=0.13u ng=4 $ 2 x unit switch: same Ron x C
xmt1 i1 trim1 bot vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tie to bot when off
xc1_1 i1 bot cap_cmim w={au} l={au} $ Cu
xc1_2 i1 bot cap_cmim w={au} l={au} $ Cu
* --- branch 2: 4 Cu
xms2 top trimb2 i2 vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ 4 x unit switch: same Ron x C
xmt2 i2 trim2 bot vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tie to bot when off
xc2_1 i2 bot cap_cmim w={au} l={au} $ Cu
xc2_2 i2 bot cap_cmim w={au} l={au} $ Cu
xc2_3 i2 bot cap_cmim w={au} l={au} $ Cu
xc2_4 i2 bot cap_cmim w={au} l={au} $ Cu
* --- branch 3: 8 Cu
xms3 top trimb3 i3 vdd sg13_lv_pmos w=96u l=0.13u ng=16 $ 8 x unit switch: same Ron x C
xmt3 i3 trim3 bot vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tie to bot when off
xc3_1 i3 bot cap_cmim w={au} l={au} $ Cu
xc3_2 i3 bot cap_cmim w={au} l={au} $ Cu
xc3_3 i3 bot cap_cmim w={au} l={au} $ Cu
xc3_4 i3 bot cap_cmim w={au} l={au} $ Cu
xc3_5 i3 bot cap_cmim w={au} l={au} $ Cu
xc3_6 i3 bot cap_cmim w={au} l={au} $ Cu
xc3_7 i3 bot cap_cmim w={au} l={au} $ Cu
xc3_8 i3 bot cap_cmim w={au} l={au} $ Cu
* --- branch 4: 16 Cu
xms4 top trimb4 i4 vdd sg13_lv_pmos w=192u l=0.13u ng=32 $ 16 x unit switch: same Ron x C
xmt4 i4 trim4 bot vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tie to bot when off
xc4_1 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_2 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_3 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_4 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_5 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_6 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_7 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_8 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_9 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_10 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_11 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_12 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_13 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_14 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_15 i4 bot cap_cmim w={au} l={au} $ Cu
xc4_16 i4 bot cap_cmim w={au} l={au} $ Cu
.ends trimcap
