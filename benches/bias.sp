bias check: IBIAS copies into the two opamp ib diodes, and the block's supply power
* The IBIAS pin is fed by the host's 10 uA source (ideal current source: it is the host, outside the IP).
* The supply is the host's rail with 1 ohm and 100 nF; the loads are the ota1/ota2 ib diodes (kit NMOS, w=2u l=1u).
vsup vdds 0 {vdd}
rsup vdds vdd 1
csup vdd 0 100n
vmeas vdd vddb 0 $ 0-V ammeter in the bias block's supply (fixture)
iib vdd ibpin 10u
xb ibpin i1 i2 vddb 0 bias
vm1 i1 d1 0 $ 0-V ammeters (fixtures)
vm2 i2 d2 0
xd1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1
.save i(vm1) i(vm2) i(vmeas) v(vdd)
.control
op
let ib1 = i(vm1)*1e6
let ib2 = i(vm2)*1e6
let pw = i(vmeas)*v(vdd)*1e6
if (ib1 < 1) or (ib2 < 1)
  echo "ERROR: no bias current"
  quit 1
end
echo "ib1_ua = $&ib1"
echo "ib2_ua = $&ib2"
echo "power_uw = $&pw"
.endc
.end
