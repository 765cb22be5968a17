* larmod_logic: the logic of rtl/larmod_logic.sv (encoder and D register, TEST_RC arming, test-latch synchroniser,
* RC sequencer) run by Icarus through ngspice's d_cosim, from build/logic/larmod_logic.vvp (make logic)
* load: flop R's outputs and the test latch (input bridges draw nothing); drives the D and TCOUNT pins (20 fF each)
*
* The bridges stand for the synthesised cells' input and output stages until the logic is laid out by the flow:
* inputs switch at vdd/2 with 50 ps, outputs have 100 ps edges and the register's 100 ps clock-to-Q.
.subckt larmod_logic clk test_rc tl q6 q5 q4 q3 q2 q1 q0 d2 d1 d0 tcount7 tcount6 tcount5 tcount4 tcount3
+ tcount2 tcount1 tcount0 vdd vss
aadc [clk test_rc tl q6 q5 q4 q3 q2 q1 q0] [dclk dtr dtl dq6 dq5 dq4 dq3 dq2 dq1 dq0] lg_in
.model lg_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
alogic [dclk dtr dtl dq6 dq5 dq4 dq3 dq2 dq1 dq0] [dd2 dd1 dd0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dchop dblank] lg_core
.model lg_core d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/larmod_logic.vvp"] delay=100p)
* CHOP and BLANK (dchop, dblank) stay digital: SA1/SA7's swap switches and the latch's blank are not in this circuit yet
aout [dd2 dd1 dd0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [d2 d1 d0 tcount7 tcount6 tcount5 tcount4 tcount3 tcount2
+ tcount1 tcount0] lg_out
.model lg_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
xw2 d2 vss cparasitic c=20f $ output pin and its wire
xw1 d1 vss cparasitic c=20f $ as d2
xw0 d0 vss cparasitic c=20f $ as d2
xwt7 tcount7 vss cparasitic c=20f $ as d2
xwt6 tcount6 vss cparasitic c=20f $ as d2
xwt5 tcount5 vss cparasitic c=20f $ as d2
xwt4 tcount4 vss cparasitic c=20f $ as d2
xwt3 tcount3 vss cparasitic c=20f $ as d2
xwt2 tcount2 vss cparasitic c=20f $ as d2
xwt1 tcount1 vss cparasitic c=20f $ as d2
xwt0 tcount0 vss cparasitic c=20f $ as d2
.ends larmod_logic
