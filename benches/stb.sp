funtia loop stability
.param iavg=0
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn tiap cm1 cm1g cm2 cm2g integ steer funtia_open
vsup vsrc 0 {vdd}
ipd vpd pdx dc {iavg}

* probes at the four loop breaks: series voltage toward the amplifier input, current into the return side
vtia tiap pdin dc 0 ac 0
itia 0 pdin dc 0 ac 0
vcm1 cm1g cm1 dc 0 ac 0
icm1 0 cm1 dc 0 ac 0
vcm2 cm2g cm2 dc 0 ac 0
icm2 0 cm2 dc 0 ac 0
vloop steer integ dc 0 ac 0
iloop 0 integ dc 0 ac 0

.control
set num_threads=1
save tiap pdin cm1g cm1 cm2g cm2 steer integ vtia#branch vcm1#branch vcm2#branch vloop#branch

* tia loop, broken at the inverter input
alter vtia acmag=1
ac dec 40 1meg 100g
alter vtia acmag=0
alter itia acmag=1
ac dec 40 1meg 100g
alter itia acmag=0

* common-mode loops of the two gain stages
alter vcm1 acmag=1
ac dec 40 1meg 100g
alter vcm1 acmag=0
alter icm1 acmag=1
ac dec 40 1meg 100g
alter icm1 acmag=0
alter vcm2 acmag=1
ac dec 40 1meg 100g
alter vcm2 acmag=0
alter icm2 acmag=1
ac dec 40 1meg 100g
alter icm2 acmag=0

* offset loop, broken at the integrator output
alter vloop acmag=1
ac dec 40 1 1g
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 1 1g
alter iloop acmag=0

* loop gain by double injection, t = (tv ti - 1) / (tv + ti + 2)
* a failed meas keeps its old value, so each phase starts from an impossible 999
setplot ac1
let tv = -ac1.v(pdin)/ac1.v(tiap)
let ti = -(1 + ac2.vtia#branch)/ac2.vtia#branch
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
let tia_phase = 999
meas ac tia_phase find phase when gain=0 fall=1
let tia_pm_deg = 180 + tia_phase

setplot ac3
let tv = -ac3.v(cm1)/ac3.v(cm1g)
let ti = -(1 + ac4.vcm1#branch)/ac4.vcm1#branch
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
let cm1_phase = 999
meas ac cm1_phase find phase when gain=0 fall=1
let cm1_pm_deg = 180 + cm1_phase

setplot ac5
let tv = -ac5.v(cm2)/ac5.v(cm2g)
let ti = -(1 + ac6.vcm2#branch)/ac6.vcm2#branch
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
let cm2_phase = 999
meas ac cm2_phase find phase when gain=0 fall=1
let cm2_pm_deg = 180 + cm2_phase

setplot ac7
let tv = -ac7.v(integ)/ac7.v(steer)
let ti = -(1 + ac8.vloop#branch)/ac8.vloop#branch
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
let loop_phase = 999
meas ac loop_phase find phase when gain=0 fall=1
let loop_pm_deg = 180 + loop_phase

* a loop whose gain never reaches unity has no margin to print, and its row stays unmeasured
if ac1.tia_phase < 999
  print ac1.tia_pm_deg
end
if ac3.cm1_phase < 999
  if ac5.cm2_phase < 999
    let post_pm_deg = ac3.cm1_pm_deg
    if ac5.cm2_pm_deg < post_pm_deg
      let post_pm_deg = ac5.cm2_pm_deg
    end
    print post_pm_deg
  end
end
if ac7.loop_phase < 999
  print ac7.loop_pm_deg
end
.endc
.end
