* bias: copies the 10 uA IBIAS pin current into the ib ports of ota1 (ib1) and ota2 (ib2).
* Load: each output feeds a diode-connected NMOS in an opamp (0.4-0.6 V over the corners).
* Sized for copies within a few % over VDD 1.08-1.32 V (wide-swing PMOS cascode, self-cascode NMOS), 0.15 mW budget.
.subckt bias ib ib1 ib2 vdd vss
* MOS junction areas: as/ad/ps/pd left at 0, so the kit's subckt computes them from w and ng.
xmn0a ib ib sn0 vss sg13_lv_nmos w=8u l=2u ng=1 $ IBIAS diode (self-cascode pair, 10 uA in): top 4x wide, saturated
xmn0b sn0 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 $ bottom of the diode pair, near triode; the pair acts as one long device
xmn1a vbpc ib sn1 vss sg13_lv_nmos w=8u l=2u ng=1 $ 10 uA copy, self-cascode: top device shields sn1 from VDD
xmn1b sn1 ib vss vss sg13_lv_nmos w=2u l=2u ng=1 $ bottom of the copy, matched to xmn0b
xrb vbp vbpc vss rppd w=1u l=77u b=0 $ 20 kOhm: 0.2 V between cascode and mirror gates (wide-swing cascode)
xmp0 pm0 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 $ PMOS reference, L 2u; Vsd held at ~0.2 V by its cascode
xmp0c vbp vbpc pm0 vdd sg13_lv_pmos w=16u l=0.5u ng=1 $ reference cascode, 2x wide for a low Vsg
xmp1 pm1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 $ copy to ib1, same Vsd as xmp0 whatever VDD
xmp1c ib1 vbpc pm1 vdd sg13_lv_pmos w=16u l=0.5u ng=1 $ cascode: ib1 may sit 0.4-0.6 V, >= 0.3 V Vsd left at 1.08 V
xmp2 pm2 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 $ copy to ib2
xmp2c ib2 vbpc pm2 vdd sg13_lv_pmos w=16u l=0.5u ng=1 $ cascode of the ib2 copy
.ends bias
