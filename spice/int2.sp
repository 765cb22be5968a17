* int2: integrator 2 with the loop-delay compensation: ota2 with its CMFB, R12, DAC2 (present code, c2 + kd),
*       DAC3 (inverted previous code, kd), C2 trim array; the DAC2/DAC3 difference is the direct path
* load: the flash (seven StrongARM input pairs through their taps) and wire on outp/outn
* sized for a = k1 k12 FS/FSq = 0.46, c2 = 0.56, kd = 0.68 (model/derive_coefficients.py), C2 2.0 pF effective
*
* Each cycle INT2 integrates (c2 + kd) v[n] - kd v[n-1] = c2 v[n] + kd (v[n] - v[n-1]): DAC2 units take q (flop R,
* the present code), DAC3 units take pqb (flop P inverted, the previous code), both switching at CLK fall. A unit
* with d = 1 subtracts, so a DAC3 unit fed with NOT v[n-1] adds kd v[n-1]. No summing amplifier is needed.
* Per unit: R = 7 Vr T / (coefficient FSq C2): DAC2 56.5 kOhm, DAC3 102.9 kOhm; R12 = T / (k12 C2) = 13.0 kOhm.
* Sign as int1: x1p -> R12 -> sp -> ota2 inp, C2 from sp to outn, so x2 = outp - outn rises with x1.
.subckt int2 x1p x1n outp outn q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0 trim4 trim3 trim2 trim1 trim0
+ ib vrefp vrefn vdd vss
* --- output common-mode reference: midpoint of the reference rails (0.6 V), as in int1
xrcm1 vrefp vcm1 vss rppd w=1u l=80u b=0 $ upper leg, piece 1 of 5 (~21 kOhm each)
xrcm2 vcm1 vcm2 vss rppd w=1u l=80u b=0 $ upper leg, piece 2
xrcm3 vcm2 vcm3 vss rppd w=1u l=80u b=0 $ upper leg, piece 3
xrcm4 vcm3 vcm4 vss rppd w=1u l=80u b=0 $ upper leg, piece 4
xrcm5 vcm4 vcm vss rppd w=1u l=80u b=0 $ upper leg, piece 5
xrcm6 vcm vcm6 vss rppd w=1u l=80u b=0 $ lower leg, piece 1
xrcm7 vcm6 vcm7 vss rppd w=1u l=80u b=0 $ lower leg, piece 2
xrcm8 vcm7 vcm8 vss rppd w=1u l=80u b=0 $ lower leg, piece 3
xrcm9 vcm8 vcm9 vss rppd w=1u l=80u b=0 $ lower leg, piece 4
xrcm10 vcm9 vrefn vss rppd w=1u l=80u b=0 $ lower leg, piece 5
xccm vcm vss cap_cmim w=20u l=20u $ 0.6 pF filter on the CM reference
* --- opamp with its CMFB inside
xota sp sn outp outn vcm ib vdd vss ota2 $ loop UGF >= 200 MHz at ss_hot, drives the flash and its kickback
* --- R12: 13.0 kOhm per side, 1 um x 50.4 um rppd (under 100 um: one instance; exempt from matching, INT1's gain
*     shapes its error)
xr12p x1p sp vss rppd w=1u l=50.4u b=0 $ x1p -> sp
xr12n x1n sn vss rppd w=1u l=50.4u b=0 $ x1n -> sn
* --- DAC2: present code, 56.5 kOhm per side: 0.5 um x 8 x 13.6 um (109 um in all, line RC ~0.5 ns)
xd2u1 q0 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=13.6u $ unit 1
xd2u2 q1 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=13.6u $ unit 2
xd2u3 q2 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=13.6u $ unit 3
xd2u4 q3 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=13.6u $ unit 4
xd2u5 q4 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=13.6u $ unit 5
xd2u6 q5 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=13.6u $ unit 6
xd2u7 q6 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=13.6u $ unit 7
* --- DAC3: inverted previous code, 102.9 kOhm per side: 0.5 um x 8 x 24.9 um (199 um, line RC ~2 ns)
xd3u1 pqb0 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=24.9u $ unit 1
xd3u2 pqb1 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=24.9u $ unit 2
xd3u3 pqb2 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=24.9u $ unit 3
xd3u4 pqb3 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=24.9u $ unit 4
xd3u5 pqb4 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=24.9u $ unit 5
xd3u6 pqb5 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=24.9u $ unit 6
xd3u7 pqb6 vrefp vrefn sp sn vdd vss dacunit2 w=0.5u lseg=24.9u $ unit 7
* --- trim complements for the C2 arrays' PMOS switches (trimcap takes both polarities): static, minimum size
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
* --- C2: trimmed feedback capacitors, switches at the summing node, same code as C1. Drawn 1.88 pF at code 16: ota2's
*     finite GBW adds 1/(wu Rs) in parallel (Rs = R12 || DAC2 || DAC3 = 3.72 kOhm, wu = 2 pi 380 MHz at tt: 0.11 pF),
*     so the integrator acts as 2.0 pF. With 2.0 pF drawn k12, DAC2 and DAC3 came out 5-7 % low (benches/int2.sp);
*     with 1.88 pF the AC error is -1.4 (ss_hot) .. +1.0 % (ss_cold), +0.1 % at tt
xc2p sp outn trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdd trimcap cmid=1.88p $ sp -> outn
xc2n sn outp trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdd trimcap cmid=1.88p $ sn -> outp
* --- estimated wire loads (schematic only)
xwsp sp vss cparasitic c=30f $ summing node: 14 units and R12 meet here
xwsn sn vss cparasitic c=30f $ as sp
xwop outp vss cparasitic c=30f $ output to C2 and across the flash, ~150 um
xwon outn vss cparasitic c=30f $ as outp
.ends int2
