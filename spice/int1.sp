* int1: integrator 1 (the drawn core): ota1 with its CMFB, Rin with input switches, DAC1 (7 units), C1 trim array
* load: R12 of int2 (10.7 kOhm to its virtual ground), the SA1/SA7 test taps and wire on outp/outn
* sized for RC1 = Rin C1 = 16.7 ns at trim code 16 (k1 = T/RC1 = 0.6); full scale 7 Vr Rin/Ru = 0.6 V diff peak
*
* Sign: INP -> Rin -> summing node sp -> ota1 inp; C1 from sp to outn (and sn to outp), so x1 = outp - outn
* rises while current flows into sp: x1 = +(1/RC1) * integral(vin - FS v_dac). A DAC unit with d = 1 pulls sp
* toward vrefn, i.e. subtracts. Test mode (test = 1): the input switches open and DAC1 units 1-3 and 5-7 are
* tri-stated (en = 0), so unit 4 (dac3, driven by the test latch) alone ramps x1 (finding R5).
* Bus ports highest bit first: dac6..dac0, trim4..trim0.
.subckt int1 inp inn outp outn dac6 dac5 dac4 dac3 dac2 dac1 dac0 trim4 trim3 trim2 trim1 trim0 test ib
+ vrefp vrefn vdd vss
* --- test-mode inverter: static, minimum size
xmt_p testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ testb = en of the idle DAC units (test = their enb and the input switches' gate)
xmt_n testb test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
* --- trim complements for the C1 arrays' PMOS switches (trimcap takes both polarities): static, minimum size
xmtr4_p trimb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ trimb4 for both arrays; static
xmtr4_n trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
xmtr3_p trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ trimb3; static
xmtr3_n trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
xmtr2_p trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ trimb2; static
xmtr2_n trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
xmtr1_p trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ trimb1; static
xmtr1_n trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
xmtr0_p trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ trimb0; static
xmtr0_n trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
* --- output common-mode reference: midpoint of the reference rails (0.6 V); two legs of 5 equal pieces
*     (rppd 1 um x 80 um, ~21 kOhm each): 2 x 105 kOhm, 2.9 uA from the rails; equal pieces keep the midpoint
xrcm1 vrefp vcm1 vss rppd w=1u l=80u b=0 $ upper leg, piece 1
xrcm2 vcm1 vcm2 vss rppd w=1u l=80u b=0 $ upper leg, piece 2
xrcm3 vcm2 vcm3 vss rppd w=1u l=80u b=0 $ upper leg, piece 3
xrcm4 vcm3 vcm4 vss rppd w=1u l=80u b=0 $ upper leg, piece 4
xrcm5 vcm4 vcm vss rppd w=1u l=80u b=0 $ upper leg, piece 5
xrcm6 vcm vcm6 vss rppd w=1u l=80u b=0 $ lower leg, piece 1
xrcm7 vcm6 vcm7 vss rppd w=1u l=80u b=0 $ lower leg, piece 2
xrcm8 vcm7 vcm8 vss rppd w=1u l=80u b=0 $ lower leg, piece 3
xrcm9 vcm8 vcm9 vss rppd w=1u l=80u b=0 $ lower leg, piece 4
xrcm10 vcm9 vrefn vss rppd w=1u l=80u b=0 $ lower leg, piece 5
xccm vcm vss cap_cmim w=20u l=20u $ 0.6 pF: the divider's 52 kOhm and this filter rail noise above 5 MHz
* --- opamp with its CMFB inside
xota sp sn outp outn vcm ib vdd vss ota1 $ two-stage Miller; loop UGF >= 150 MHz at ss_hot
* --- Rin: seven DAC1 unit geometries (8 x 1.5 um x 50.6 um rppd) in parallel per side, each through its own input
*     switch (the same swunit as the always-on one in every DAC unit): 10 kOhm, and Rin/Ru holds at every corner
xrinp1 inp sp test vss rinunit $ INP string 1 of 7
xrinp2 inp sp test vss rinunit $ string 2
xrinp3 inp sp test vss rinunit $ string 3
xrinp4 inp sp test vss rinunit $ string 4
xrinp5 inp sp test vss rinunit $ string 5
xrinp6 inp sp test vss rinunit $ string 6
xrinp7 inp sp test vss rinunit $ string 7
xrinn1 inn sn test vss rinunit $ INN string 1 of 7
xrinn2 inn sn test vss rinunit $ string 2
xrinn3 inn sn test vss rinunit $ string 3
xrinn4 inn sn test vss rinunit $ string 4
xrinn5 inn sn test vss rinunit $ string 5
xrinn6 inn sn test vss rinunit $ string 6
xrinn7 inn sn test vss rinunit $ string 7
* --- DAC1: seven units of 70 kOhm per side; unit k takes dac(k-1). Units 1-3 and 5-7 idle in test mode.
xdac1 dac0 testb test vrefp vrefn sp sn vdd vss dacunit $ unit 1 (SA1's code bit)
xdac2 dac1 testb test vrefp vrefn sp sn vdd vss dacunit $ unit 2
xdac3 dac2 testb test vrefp vrefn sp sn vdd vss dacunit $ unit 3
xdac4 dac3 vdd vss vrefp vrefn sp sn vdd vss dacunit $ unit 4: always enabled, driven by the test latch in test mode
xdac5 dac4 testb test vrefp vrefn sp sn vdd vss dacunit $ unit 5
xdac6 dac5 testb test vrefp vrefn sp sn vdd vss dacunit $ unit 6
xdac7 dac6 testb test vrefp vrefn sp sn vdd vss dacunit $ unit 7 (SA7's code bit)
* --- C1: trimmed feedback capacitors, switches at the summing node (top), 1.67 pF at code 16
xc1p sp outn trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdd trimcap cmid=1.67p $ sp -> outn
xc1n sn outp trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdd trimcap cmid=1.67p $ sn -> outp
* --- estimated wire loads (schematic only; removed once drawn and extracted)
xwsp sp vss cparasitic c=30f $ summing node: 14 strings and 7 units meet here, ~150 um of metal
xwsn sn vss cparasitic c=30f $ as sp
xwop outp vss cparasitic c=20f $ output to C1, R12 and the comparator tap, ~100 um
xwon outn vss cparasitic c=20f $ as outp
.ends int1

