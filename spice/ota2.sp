* ota2: two-stage Miller opamp of integrator 2 (NMOS input, NMOS cascode, CT CMFB into PMOS loads).
* Load per side: C2 2.0 pF (trimcap) to a summing node of R12 and 14 dacunit2 strips, the flash (7 StrongARM via TGs).
* Sized for loop UGF >= 200 MHz at ss_hot (167 MHz with int2 as drawn), PM >= 55 deg, CM PM >= 50, A0 >= 50 dB, 1.0 mA.
.subckt ota2 inp inn outp outn vcmo ib vdd vss
* MOS junction areas: as/ad/ps/pd left at 0, so the kit's subckt computes them from w and ng.
* bias from ib (10 uA in): NMOS copies for the output sinks, one PMOS reference; the tail has its own L 2u diode
xmb0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 $ ib diode, 5 uA/um; L 1u for the 35x sink copies
xm0 tail ibt vss vss sg13_lv_nmos w=72u l=2u ng=18 $ tail ~160 uA: 18 fingers of the 4u/2u tail diode (ratio set for output CM = vcmo); L 2u: output conductance low enough that the input CM does not steer the output CM (CM PM)
xmb1 xb1 ib vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA into the PMOS reference diode
xmb1c vbp vcmo xb1 vss sg13_lv_nmos w=3.3u l=0.5u ng=1 $ input-pair density at vcmo: xmb1 sits at the tail's Vds, so the loads track the tail
xmbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ PMOS reference diode, 2.5 uA/um, gm/Id 7
xmpc ibc vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 10 uA into the cmfb ib port
xmpr vcas vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 10 uA into the cascode bias replica
xmpt ibt vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 10 uA into the tail diode
xmbt ibt ibt vss vss sg13_lv_nmos w=4u l=2u ng=1 $ tail diode: 2.5 uA/um at L 2u, the tail copies it 18x
* cascode bias: vcas = tail + 10 uA x 15 kOhm + Vgs(cascode), so the input pair keeps Vds ~0.15 V at any corner
xmr3 vcas vcas rr vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ replica of the cascode near its density (10 of 75 uA)
xrr rr tail vss rppd w=1u l=57u b=0 $ 15 kOhm: input pair Vds 0.15 V; the replica current returns through the tail
* first stage
xm1a d1a inp tail vss sg13_lv_nmos w=27u l=0.5u ng=3 $ gm/Id 15 at 75 uA: gm 1.1 mS, GBW 300 MHz with 0.58 pF
xm1b d1b inn tail vss sg13_lv_nmos w=27u l=0.5u ng=3 $ matched to xm1a
xm2a o1n vcas d1a vss sg13_lv_nmos w=20u l=0.5u ng=2 $ cascode: stage-1 gain ~50; pole > 2 GHz
xm2b o1p vcas d1b vss sg13_lv_nmos w=20u l=0.5u ng=2 $ matched to xm2a
xm3a o1n vbp vdd vdd sg13_lv_pmos w=23.6u l=1u ng=5 $ fixed load ~56 uA (5 fingers, 18 % wider than the 4u reference: centres the cmfb)
xm3b o1p vbp vdd vdd sg13_lv_pmos w=23.6u l=1u ng=5 $ matched to xm3a
xm4a o1n ctl vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 $ CMFB load ~22 uA (1x the cmfb diode): half ota1's CM gm for the smaller Cc
xm4b o1p ctl vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 $ matched to xm4a
* second stage: PMOS common source, NMOS sink
xm6a outp o1n vdd vdd sg13_lv_pmos w=140u l=0.26u ng=12 $ gm/Id 12 at 370 uA: gm2 4.4 mS, p2 near 1 GHz with 0.6 pF
xm6b outn o1p vdd vdd sg13_lv_pmos w=140u l=0.26u ng=12 $ matched to xm6a
xm7a outp ib vss vss sg13_lv_nmos w=70u l=1u ng=35 $ sink ~370 uA (35 fingers of the 2u diode); Vds >= 0.3 V over the swing
xm7b outn ib vss vss sg13_lv_nmos w=70u l=1u ng=35 $ matched to xm7a
* Miller compensation with nulling resistor
xrza o1n za vss rppd w=2u l=3u b=0 $ Rz ~420 ohm > 1/gm2: LHP zero near p2 (Cc small against CL)
xrzb o1p zb vss rppd w=2u l=3u b=0 $ matched to xrza
xcca za outp cap_cmim w=15.5u l=15.5u $ Cc 0.36 pF: gm1/Cc ~480 MHz GBW at tt, loop UGF >= 200 MHz at ss_hot
xccb zb outn cap_cmim w=15.5u l=15.5u $ matched to xcca
* common-mode feedback (same cmfb cell as ota1)
xcm outp outn vcmo ctl ibc vdd vss cmfb $ sense both outputs, drive xm4a/b
xcw1 outp vss cparasitic c=10f $ estimated wire, output routing
xcw2 outn vss cparasitic c=10f $ estimated wire, output routing
.ends ota2
