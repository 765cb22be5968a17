* ota1: two-stage Miller opamp of integrator 1 (NMOS input, NMOS cascode, CT CMFB into PMOS loads).
* Load per side: C1 1.67 pF (trimcap) to a 3.3 kOhm / 2.7 pF summing node (21 switch strings), R12 11.5 kOhm.
* Sized for loop UGF >= 150 MHz at ss_hot with beta ~0.35 (int1 as drawn), PM >= 60 deg, CM PM >= 50, 1.4 mA.
.subckt ota1 inp inn outp outn vcmo ib vdd vss
* MOS junction areas: as/ad/ps/pd left at 0, so the kit's subckt computes them from w and ng.
* bias from ib (10 uA in): NMOS copies for the output sinks, one PMOS reference; the tail has its own L 2u diode
xmb0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 $ ib diode, 5 uA/um; L 1u for the 45x sink copies
xm0 tail ibt vss vss sg13_lv_nmos w=164u l=2u ng=41 $ tail ~350 uA: 41 fingers of the 4u/2u tail diode (ratio set for output CM = vcmo); L 2u: output conductance low enough that the input CM does not steer the output CM
xmb1 xb1 ib vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA into the PMOS reference diode
xmb1c vbp vcmo xb1 vss sg13_lv_nmos w=3.3u l=0.5u ng=1 $ input-pair density at vcmo: xmb1 sits at the tail's Vds, so the loads track the tail
xmbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ PMOS reference diode, 2.5 uA/um, gm/Id 7
xmpc ibc vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 10 uA into the cmfb ib port
xmpr vcas vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 10 uA into the cascode bias replica
xmpt ibt vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 10 uA into the tail diode
xmbt ibt ibt vss vss sg13_lv_nmos w=4u l=2u ng=1 $ tail diode: 2.5 uA/um at L 2u, the tail copies it 41x
* cascode bias: vcas = tail + 10 uA x 15 kOhm + Vgs(cascode), so the input pair keeps Vds ~0.15 V at any corner
xmr3 vcas vcas rr vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ replica of the cascode at its density (10 of 120 uA)
xrr rr tail vss rppd w=1u l=57u b=0 $ 15 kOhm: input pair Vds 0.15 V; the replica current returns through the tail
* first stage
xm1a d1a inp tail vss sg13_lv_nmos w=66u l=0.5u ng=6 $ gm/Id 16 at 170 uA: gm 2.7 mS for loop UGF with beta ~0.35; 6 x 11u: flicker and thermal ~5 nV/rtHz at 1 MHz
xm1b d1b inn tail vss sg13_lv_nmos w=66u l=0.5u ng=6 $ matched to xm1a
xm2a o1n vcas d1a vss sg13_lv_nmos w=50u l=0.5u ng=5 $ cascode at the pair's density: gm ro x ro_in lifts stage-1 gain to ~50; pole > 2 GHz
xm2b o1p vcas d1b vss sg13_lv_nmos w=50u l=0.5u ng=5 $ matched to xm2a
xm3a o1n vbp vdd vdd sg13_lv_pmos w=58.8u l=1u ng=14 $ fixed load ~120 uA (14 fingers, 5 % wider than the 4u reference: output CM within 15 mV of vcmo), L 1u for ro and noise
xm3b o1p vbp vdd vdd sg13_lv_pmos w=58.8u l=1u ng=14 $ matched to xm3a
xm4a o1n ctl vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 $ CMFB load 50 uA (2x the cmfb diode); short L keeps the ctl pole high
xm4b o1p ctl vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 $ matched to xm4a
* second stage: PMOS common source, NMOS sink
xm6a outp o1n vdd vdd sg13_lv_pmos w=192u l=0.26u ng=16 $ gm/Id 12.5 at 480 uA: gm2 6 mS puts p2 near 1 GHz
xm6b outn o1p vdd vdd sg13_lv_pmos w=192u l=0.26u ng=16 $ matched to xm6a
xm7a outp ib vss vss sg13_lv_nmos w=90u l=1u ng=45 $ sink ~480 uA (45 fingers of the 2u diode); L 1u: ro 7 kOhm next to R12 10.7 kOhm
xm7b outn ib vss vss sg13_lv_nmos w=90u l=1u ng=45 $ matched to xm7a
* Miller compensation with nulling resistor
xrza o1n za vss rppd w=2u l=2u b=0 $ Rz ~300 ohm ~ (1 + CL/Cc)/gm2 moves the zero onto p2
xrzb o1p zb vss rppd w=2u l=2u b=0 $ matched to xrza
xcca za outp cap_cmim w=19.6u l=19.6u $ Cc 0.58 pF: gm1/Cc ~740 MHz GBW at tt, loop UGF >= 120 MHz at ss_hot (beta ~0.35)
xccb zb outn cap_cmim w=19.6u l=19.6u $ matched to xcca
* common-mode feedback
xcm outp outn vcmo ctl ibc vdd vss cmfb $ sense both outputs, drive xm4a/b
xcw1 outp vss cparasitic c=10f $ estimated wire, output routing
xcw2 outn vss cparasitic c=10f $ estimated wire, output routing
.ends ota1
