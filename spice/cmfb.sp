* cmfb: continuous-time common-mode feedback of the Larmod opamps (ota1, ota2).
* Load: ctl drives 2x its own diode in PMOS load gates (~60 fF); senses outputs loaded by 10.7 kOhm / 0.2 pF.
* Sized for CM loop PM >= 55 deg with 1 pF Miller caps: CM gm 0.37 mS, ctl pole > 250 MHz, sense R 100 kOhm.
.subckt cmfb outp outn vcmo ctl ib vdd vss
* MOS junction areas: as/ad/ps/pd left at 0, so the kit's subckt computes them from w and ng.
* bias: 10 uA flows into ib
xmb ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 $ ib diode: 5 uA/um, L 1u as the tail for a 5x copy
xm0 tail ib vss vss sg13_lv_nmos w=10u l=1u ng=5 $ tail 50 uA (5 fingers of the 2u diode); Vds >= 0.15 V at ss_cold with sense at 0.6 V
* resistive sense: 100 kOhm per side, 8 series rppd pieces of 12.4 kOhm (line over 100 um), each its own draw
xrp1 outp sp1 vss rppd w=0.5u l=24u b=0 $ 48 sq of 260 ohm: 100 kOhm loads the output < 10 % of R12
xrp2 sp1 sp2 vss rppd w=0.5u l=24u b=0
xrp3 sp2 sp3 vss rppd w=0.5u l=24u b=0
xrp4 sp3 sp4 vss rppd w=0.5u l=24u b=0
xrp5 sp4 sp5 vss rppd w=0.5u l=24u b=0
xrp6 sp5 sp6 vss rppd w=0.5u l=24u b=0
xrp7 sp6 sp7 vss rppd w=0.5u l=24u b=0
xrp8 sp7 sn vss rppd w=0.5u l=24u b=0
xrn1 outn sn1 vss rppd w=0.5u l=24u b=0 $ n side mirrors p side piece by piece
xrn2 sn1 sn2 vss rppd w=0.5u l=24u b=0
xrn3 sn2 sn3 vss rppd w=0.5u l=24u b=0
xrn4 sn3 sn4 vss rppd w=0.5u l=24u b=0
xrn5 sn4 sn5 vss rppd w=0.5u l=24u b=0
xrn6 sn5 sn6 vss rppd w=0.5u l=24u b=0
xrn7 sn6 sn7 vss rppd w=0.5u l=24u b=0
xrn8 sn7 sn vss rppd w=0.5u l=24u b=0
xcsp outp sn cap_cmim w=8.2u l=8.2u $ 100 fF bypass: sense zero cancels the 100 kOhm x gate pole, HF divider 0.85
xcsn outn sn cap_cmim w=8.2u l=8.2u $ 100 fF bypass, n side
* error amplifier: pair against vcmo, diode loads (gain ~2, no mirror pole)
xm1 ctl sn tail vss sg13_lv_nmos w=10u l=0.5u ng=2 $ gm/Id 15 at 25 uA: low Vgs keeps tail >= 0.15 V at ss_cold
xm2 dum vcmo tail vss sg13_lv_nmos w=10u l=0.5u ng=2 $ reference side, same as xm1
xm3 ctl ctl vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 $ ctl diode 25 uA, gm/Id 8; loads copy it 2x; fT/5 pole > 250 MHz
xm4 dum dum vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 $ dummy diode keeps the pair balanced
.ends cmfb
