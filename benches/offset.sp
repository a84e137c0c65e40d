funtia output offset
.param iavg=0
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 {vdd}
ipd vpd pdq dc 0 ac 0
.option noopiter
vphoto pdq pdx 0

.control
set num_threads=1
save vdd outp outn xdut.integ xdut.xchannel.g2p xdut.xchannel.g2n xdut.xchannel.xloop.gref vphoto#branch

* steering stack units: vds - vdss from the model, and drain currents
save @n.xdut.xchannel.xloop.xst0.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst1.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst2.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst3.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst4.nsg13_lv_nmos[vsat]
save @n.xdut.xchannel.xloop.xst5.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst6.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst7.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst8.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst9.nsg13_lv_nmos[vsat]
save @n.xdut.xchannel.xloop.xst10.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst11.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst12.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst13.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xst14.nsg13_lv_nmos[vsat]
save @n.xdut.xchannel.xloop.xsp0.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsp1.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsp2.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsp3.nsg13_lv_nmos[vsat]
save @n.xdut.xchannel.xloop.xsp4.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsp5.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsp6.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsp7.nsg13_lv_nmos[vsat]
save @n.xdut.xchannel.xloop.xsp0.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsp1.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsp2.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsp3.nsg13_lv_nmos[ids]
save @n.xdut.xchannel.xloop.xsp4.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsp5.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsp6.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsp7.nsg13_lv_nmos[ids]
save @n.xdut.xchannel.xloop.xcp0.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcp1.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcp2.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcp3.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcp4.nsg13_lv_pmos[ids]
save @n.xdut.xchannel.xloop.xcp5.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcp6.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcp7.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcp8.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcp9.nsg13_lv_pmos[ids]
save @n.xdut.xchannel.xloop.xsn0.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsn1.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsn2.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsn3.nsg13_lv_nmos[vsat]
save @n.xdut.xchannel.xloop.xsn4.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsn5.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsn6.nsg13_lv_nmos[vsat] @n.xdut.xchannel.xloop.xsn7.nsg13_lv_nmos[vsat]
save @n.xdut.xchannel.xloop.xsn0.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsn1.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsn2.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsn3.nsg13_lv_nmos[ids]
save @n.xdut.xchannel.xloop.xsn4.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsn5.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsn6.nsg13_lv_nmos[ids] @n.xdut.xchannel.xloop.xsn7.nsg13_lv_nmos[ids]
save @n.xdut.xchannel.xloop.xcn0.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcn1.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcn2.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcn3.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcn4.nsg13_lv_pmos[ids]
save @n.xdut.xchannel.xloop.xcn5.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcn6.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcn7.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcn8.nsg13_lv_pmos[ids] @n.xdut.xchannel.xloop.xcn9.nsg13_lv_pmos[ids]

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

* least saturation margin of the tail and steering units over the sweep
let tail_margin_v = vecmin(@n.xdut.xchannel.xloop.xst0.nsg13_lv_nmos[vsat])
let room = vecmin(@n.xdut.xchannel.xloop.xst1.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst2.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst3.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst4.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst5.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst6.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst7.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst8.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst9.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst10.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst11.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst12.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst13.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xst14.nsg13_lv_nmos[vsat])
if room < tail_margin_v
  let tail_margin_v = room
end
let steer_margin_v = vecmin(@n.xdut.xchannel.xloop.xsp0.nsg13_lv_nmos[vsat])
let room = vecmin(@n.xdut.xchannel.xloop.xsp1.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsp2.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsp3.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsp4.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsp5.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsp6.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsp7.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsn0.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsn1.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsn2.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsn3.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsn4.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsn5.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsn6.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let room = vecmin(@n.xdut.xchannel.xloop.xsn7.nsg13_lv_nmos[vsat])
if room < steer_margin_v
  let steer_margin_v = room
end
let stack_margin_v = tail_margin_v
if steer_margin_v < stack_margin_v
  let stack_margin_v = steer_margin_v
end
print tail_margin_v steer_margin_v stack_margin_v

* current through each rf from its tia input: photocurrent and centring current less the steering current
let rf_p = vphoto#branch
let rf_n = 0*vphoto#branch
let rf_p = rf_p + abs(@n.xdut.xchannel.xloop.xcp0.nsg13_lv_pmos[ids])
let rf_n = rf_n + abs(@n.xdut.xchannel.xloop.xcn0.nsg13_lv_pmos[ids])
let rf_p = rf_p + abs(@n.xdut.xchannel.xloop.xcp1.nsg13_lv_pmos[ids])
let rf_n = rf_n + abs(@n.xdut.xchannel.xloop.xcn1.nsg13_lv_pmos[ids])
let rf_p = rf_p + abs(@n.xdut.xchannel.xloop.xcp2.nsg13_lv_pmos[ids])
let rf_n = rf_n + abs(@n.xdut.xchannel.xloop.xcn2.nsg13_lv_pmos[ids])
let rf_p = rf_p + abs(@n.xdut.xchannel.xloop.xcp3.nsg13_lv_pmos[ids])
let rf_n = rf_n + abs(@n.xdut.xchannel.xloop.xcn3.nsg13_lv_pmos[ids])
let rf_p = rf_p + abs(@n.xdut.xchannel.xloop.xcp4.nsg13_lv_pmos[ids])
let rf_n = rf_n + abs(@n.xdut.xchannel.xloop.xcn4.nsg13_lv_pmos[ids])
let rf_p = rf_p + abs(@n.xdut.xchannel.xloop.xcp5.nsg13_lv_pmos[ids])
let rf_n = rf_n + abs(@n.xdut.xchannel.xloop.xcn5.nsg13_lv_pmos[ids])
let rf_p = rf_p + abs(@n.xdut.xchannel.xloop.xcp6.nsg13_lv_pmos[ids])
let rf_n = rf_n + abs(@n.xdut.xchannel.xloop.xcn6.nsg13_lv_pmos[ids])
let rf_p = rf_p + abs(@n.xdut.xchannel.xloop.xcp7.nsg13_lv_pmos[ids])
let rf_n = rf_n + abs(@n.xdut.xchannel.xloop.xcn7.nsg13_lv_pmos[ids])
let rf_p = rf_p + abs(@n.xdut.xchannel.xloop.xcp8.nsg13_lv_pmos[ids])
let rf_n = rf_n + abs(@n.xdut.xchannel.xloop.xcn8.nsg13_lv_pmos[ids])
let rf_p = rf_p + abs(@n.xdut.xchannel.xloop.xcp9.nsg13_lv_pmos[ids])
let rf_n = rf_n + abs(@n.xdut.xchannel.xloop.xcn9.nsg13_lv_pmos[ids])
let rf_p = rf_p - @n.xdut.xchannel.xloop.xsp0.nsg13_lv_nmos[ids]
let rf_n = rf_n - @n.xdut.xchannel.xloop.xsn0.nsg13_lv_nmos[ids]
let rf_p = rf_p - @n.xdut.xchannel.xloop.xsp1.nsg13_lv_nmos[ids]
let rf_n = rf_n - @n.xdut.xchannel.xloop.xsn1.nsg13_lv_nmos[ids]
let rf_p = rf_p - @n.xdut.xchannel.xloop.xsp2.nsg13_lv_nmos[ids]
let rf_n = rf_n - @n.xdut.xchannel.xloop.xsn2.nsg13_lv_nmos[ids]
let rf_p = rf_p - @n.xdut.xchannel.xloop.xsp3.nsg13_lv_nmos[ids]
let rf_n = rf_n - @n.xdut.xchannel.xloop.xsn3.nsg13_lv_nmos[ids]
let rf_p = rf_p - @n.xdut.xchannel.xloop.xsp4.nsg13_lv_nmos[ids]
let rf_n = rf_n - @n.xdut.xchannel.xloop.xsn4.nsg13_lv_nmos[ids]
let rf_p = rf_p - @n.xdut.xchannel.xloop.xsp5.nsg13_lv_nmos[ids]
let rf_n = rf_n - @n.xdut.xchannel.xloop.xsn5.nsg13_lv_nmos[ids]
let rf_p = rf_p - @n.xdut.xchannel.xloop.xsp6.nsg13_lv_nmos[ids]
let rf_n = rf_n - @n.xdut.xchannel.xloop.xsn6.nsg13_lv_nmos[ids]
let rf_p = rf_p - @n.xdut.xchannel.xloop.xsp7.nsg13_lv_nmos[ids]
let rf_n = rf_n - @n.xdut.xchannel.xloop.xsn7.nsg13_lv_nmos[ids]
let rf_cm_ua = 1e6*vecmax(abs(rf_p))
let room = 1e6*vecmax(abs(rf_n))
if room > rf_cm_ua
  let rf_cm_ua = room
end
let rf_dark_ua = 1e6*rf_n[0]
let rf_light_ua = 1e6*rf_n[4]
print rf_cm_ua rf_dark_ua rf_light_ua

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
