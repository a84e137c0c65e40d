funtia output offset
.param iavg=0
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 {vdd}
ipd vpd pdx dc 0 ac 0

.control
set num_threads=1
save vdd outp outn xdut.integ xdut.xchannel.g2p xdut.xchannel.g2n xdut.xchannel.xloop.gref

* photocurrent sweep
dc ipd 0 200u 50u
let offset = 1000*abs(v(outp) - v(outn))
meas dc offset_mv max offset
let offset_g2_mv = 1000*vecmax(abs(v(xdut.xchannel.g2p) - v(xdut.xchannel.g2n)))
print offset_g2_mv

* integrator distance from the rails
let integ_margin_v = vecmin(v(xdut.integ))
let room = vecmin(v(vdd) - v(xdut.integ))
if room < integ_margin_v
  let integ_margin_v = room
end
let room = vecmin(v(xdut.xchannel.xloop.gref))
if room < integ_margin_v
  let integ_margin_v = room
end
let room = vecmin(v(vdd) - v(xdut.xchannel.xloop.gref))
if room < integ_margin_v
  let integ_margin_v = room
end
print integ_margin_v

* ota dc gain in the closed loop, at no light and at full light
* 1 mHz lies far below the ota output pole, so the ratio is the dc gain
alter ipd acmag=1
ac lin 1 1m 1m
alter ipd dc=200u
ac lin 1 1m 1m
let gain_dark = mag(ac1.v(xdut.integ)/(ac1.v(xdut.xchannel.g2p) - ac1.v(xdut.xchannel.g2n)))
let gain_light = mag(ac2.v(xdut.integ)/(ac2.v(xdut.xchannel.g2p) - ac2.v(xdut.xchannel.g2n)))
let ota_gain = gain_dark
if gain_light < ota_gain
  let ota_gain = gain_light
end
print ota_gain
.endc
.end
