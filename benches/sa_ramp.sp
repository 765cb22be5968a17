sa_ramp: numerics check of the whole-modulator runs: one StrongARM, self-timed, on a slow ramp, at the modulator's
* time-step settings (Gear, steps of at most 1 ns) and at a reference (Gear, 10 ps, reltol 1e-4)
* The comparator is SA7 of the flash: refp = t20, refn = t8 (threshold +257.1 mV at the nominal ladder), clocked for
* 30 ns, then self-timed as in test mode. x1 ramps from +150 mV to +350 mV and back at 1 mV/ns behind 1 kohm a side.
* A sound setting trips once up and once down, within a few mV of the reference: trap_up/dn_mv and flips.
* Run: signoff sim signoff/larmod.toml sa_ramp --corner tt (design bench; no row of the specification).
vdd vdd 0 {vdd}
vself self 0 pwl(0 0 30n 0 30.1n {vdd})
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vip ips 0 pwl(0 {vicm+0.075} 40n {vicm+0.075} 240n {vicm+0.175} 440n {vicm+0.075})
vin ins 0 pwl(0 {vicm-0.075} 40n {vicm-0.075} 240n {vicm-0.175} 440n {vicm-0.075})
rip ips inp 1k
rin ins inn 1k
vrp refp 0 {vrefn+20/28*(vrefp-vrefn)}
vrn refn 0 {vrefn+8/28*(vrefp-vrefn)}
xsa inp inn inp inn refp refn clk self outp outn vdd 0 strongarm
.control
* the modulator's settings (benches/modulator.sp)
option method=gear
tran 1n 440n uic
let vd = v(inp) - v(inn)
meas tran tup when v(outp)=0.6 rise=1 td=30n
meas tran tdn when v(outp)=0.6 fall=1 td=250n
meas tran up_mv find vd at=tup
meas tran dn_mv find vd at=tdn
let flips = 0
let o = v(outp) gt 0.6
* count output changes after 30 ns on the step's own time points
let tt = time
let n = length(tt)
let i = 1
while i < n
  if tt[i] > 30e-9
    if o[i] ne o[i - 1]
      let flips = flips + 1
    end
  end
  let i = i + 1
end
let modulator_up_mv = up_mv * 1e3
let modulator_dn_mv = dn_mv * 1e3
let modulator_flips = flips
print modulator_up_mv modulator_dn_mv modulator_flips
* the reference
option reltol=1e-4
tran 0.01n 440n uic
let vd = v(inp) - v(inn)
meas tran tup when v(outp)=0.6 rise=1 td=30n
meas tran tdn when v(outp)=0.6 fall=1 td=250n
meas tran up_mv find vd at=tup
meas tran dn_mv find vd at=tdn
let reference_up_mv = up_mv * 1e3
let reference_dn_mv = dn_mv * 1e3
print reference_up_mv reference_dn_mv
.endc
