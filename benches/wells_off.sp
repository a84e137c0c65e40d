funtia well and body bias without the bias current
.param iavg=0
.option noopiter
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 {vdd}
ipd vpd pdx dc {iavg}

.control
set num_threads=1

* At ss_cold the unbiased channel has no direct operating point, and ngspice falls back to its
* transient one, which is a power-up with ibias at zero.
alter ibias dc=0
op
let off_nw = v(vdd) - v(xdut.xchannel.vnw)
let off_nwt = v(xdut.xchannel.vddt) - v(xdut.xchannel.vnwt)
let off_pw = v(xdut.xchannel.vpw)
let fwd_off_max_v = off_nw
if off_nwt > fwd_off_max_v
  let fwd_off_max_v = off_nwt
end
if off_pw > fwd_off_max_v
  let fwd_off_max_v = off_pw
end
print off_nw off_nwt off_pw fwd_off_max_v
.endc
.end
