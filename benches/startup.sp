funtia start-up
.param iavg=0
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 pwl(0 0 1u {vdd})
ipd vpd pdx dc {iavg}

.control
set num_threads=1
save outp outn xdut.xchannel.g2p xdut.xchannel.g2n
save vdd xdut.xchannel.vnw xdut.xchannel.vddt xdut.xchannel.vnwt xdut.xchannel.vpw
tran 2n 40u 0 20n
let vdiff = v(outp) - v(outn)
let vg2 = v(xdut.xchannel.g2p) - v(xdut.xchannel.g2n)
set wr_vecnames
set wr_singlescale
wrdata startup.txt vdiff vg2

* forward bias of each well net: its peak over the final value, and the time after the ramp at
* which it last leaves a 5 mV band around the final value
let fwd_nw = v(vdd) - v(xdut.xchannel.vnw)
let fwd_nwt = v(xdut.xchannel.vddt) - v(xdut.xchannel.vnwt)
let fwd_pw = v(xdut.xchannel.vpw)
let points = length(time)
let index = vector(points)
let well_overshoot_mv = 0
let well_settle_us = 0
foreach net nw nwt pw
  let final = fwd_{$net}[points - 1]
  let excess = 1e3*(vecmax(fwd_{$net}) - final)
  if excess > well_overshoot_mv
    let well_overshoot_mv = excess
  end
  let outside = abs(fwd_{$net} - final) gt 5m
  let last = vecmax(outside*index)
  let settle = 1e6*(time[last] - 1u)
  if settle > well_settle_us
    let well_settle_us = settle
  end
end
print well_overshoot_mv well_settle_us
.endc
.end
