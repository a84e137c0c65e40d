funtia loop stability
.param iavg=0
.option noopiter
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn tiap lf1 lg1 lf2 lg2 integ steer funtia_open
vsup vsrc 0 {vdd}
ipd vpd pdx dc {iavg}

* probes at the loop breaks: series voltage toward the amplifier input, current into the return side
vtia tiap pdin dc 0 ac 0
itia 0 pdin dc 0 ac 0
vload1 lg1 lf1 dc 0 ac 0
iload1 0 lf1 dc 0 ac 0
vload2 lg2 lf2 dc 0 ac 0
iload2 0 lf2 dc 0 ac 0
vloop steer integ dc 0 ac 0
iloop 0 integ dc 0 ac 0

* The well regulators of the bias cell are broken at the replica gates, where each regulator has a
* 0 V source (short in LVS) between the divider tap and the gates.
iwloop 0 xdut.xbias.wm dc 0 ac 0
itloop 0 xdut.xbias.tm dc 0 ac 0

* equal currents into both tia inputs for the common-mode gain of each stage
icmp 0 pdin dc 0 ac 0
icmn 0 xdut.dmin dc 0 ac 0

.control
set num_threads=1
save tiap pdin lg1 lf1 lg2 lf2 steer integ vtia#branch vload1#branch vload2#branch vloop#branch
save xdut.tp xdut.tn xdut.g1p xdut.g1n xdut.g2p xdut.g2n
save xdut.xbias.wm xdut.xbias.wg xdut.xbias.tm xdut.xbias.tg v.xdut.xbias.vwloop#branch v.xdut.xbias.vtloop#branch

* tia loop, broken at the inverter input
alter vtia acmag=1
ac dec 40 1meg 100g
alter vtia acmag=0
alter itia acmag=1
ac dec 40 1meg 100g
alter itia acmag=0

* resistive-feedback loads of the two gain stages, p half
alter vload1 acmag=1
ac dec 40 1meg 100g
alter vload1 acmag=0
alter iload1 acmag=1
ac dec 40 1meg 100g
alter iload1 acmag=0
alter vload2 acmag=1
ac dec 40 1meg 100g
alter vload2 acmag=0
alter iload2 acmag=1
ac dec 40 1meg 100g
alter iload2 acmag=0

* offset loop, broken at the integrator output
alter vloop acmag=1
ac dec 40 1 1g
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 1 1g
alter iloop acmag=0

* well regulators, vnw and vnwt
alter @v.xdut.xbias.vwloop[acmag]=1
ac dec 20 10k 100meg
alter @v.xdut.xbias.vwloop[acmag]=0
alter iwloop acmag=1
ac dec 20 10k 100meg
alter iwloop acmag=0
alter @v.xdut.xbias.vtloop[acmag]=1
ac dec 20 10k 100meg
alter @v.xdut.xbias.vtloop[acmag]=0
alter itloop acmag=1
ac dec 20 10k 100meg
alter itloop acmag=0

* common mode through the closed channel
alter icmp acmag=1
alter icmn acmag=1
ac lin 1 100meg 100meg
alter icmp acmag=0
alter icmn acmag=0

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

* With its load loop broken, a stage's cross-coupled pair is a latch, so the loop gain starts
* near 180 degrees of phase. The phase is wrapped into (-360, 0] before the margin is taken.
setplot ac3
let tv = -ac3.v(lf1)/ac3.v(lg1)
let ti = -(1 + ac4.vload1#branch)/ac4.vload1#branch
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
let load1_phase = 999
meas ac load1_phase find phase when gain=0 fall=last
let load1_wrapped = load1_phase - 360*ceil(load1_phase/360)
let load1_pm_deg = 180 + load1_wrapped

setplot ac5
let tv = -ac5.v(lf2)/ac5.v(lg2)
let ti = -(1 + ac6.vload2#branch)/ac6.vload2#branch
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
let load2_phase = 999
meas ac load2_phase find phase when gain=0 fall=last
let load2_wrapped = load2_phase - 360*ceil(load2_phase/360)
let load2_pm_deg = 180 + load2_wrapped

setplot ac7
let tv = -ac7.v(integ)/ac7.v(steer)
let ti = -(1 + ac8.vloop#branch)/ac8.vloop#branch
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
let loop_phase = 999
meas ac loop_phase find phase when gain=0 fall=1
let loop_pm_deg = 180 + loop_phase

setplot ac9
let tv = -ac9.v(xdut.xbias.wm)/ac9.v(xdut.xbias.wg)
let ti = -(1 + ac10.v.xdut.xbias.vwloop#branch)/ac10.v.xdut.xbias.vwloop#branch
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
let well_phase = 999
meas ac well_phase find phase when gain=0 fall=1
let well_pm_deg = 180 + well_phase

setplot ac11
let tv = -ac11.v(xdut.xbias.tm)/ac11.v(xdut.xbias.tg)
let ti = -(1 + ac12.v.xdut.xbias.vtloop#branch)/ac12.v.xdut.xbias.vtloop#branch
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
let tia_well_phase = 999
meas ac tia_well_phase find phase when gain=0 fall=1
let tia_well_pm_deg = 180 + tia_well_phase

* common-mode gain of each stage at 100 MHz
setplot ac13
let cm_tia = mag(v(xdut.tp) + v(xdut.tn))
let cm_g1 = mag(v(xdut.g1p) + v(xdut.g1n))
let cm_g2 = mag(v(xdut.g2p) + v(xdut.g2n))
let cm_gain1 = -1
let cm_gain2 = -1
if cm_tia > 0
  let cm_gain1 = cm_g1/cm_tia
end
if cm_g1 > 0
  let cm_gain2 = cm_g2/cm_g1
end

* a loop whose gain never reaches unity has no margin to print, and its row stays unmeasured
if ac1.tia_phase < 999
  print ac1.tia_pm_deg
end
if ac3.load1_phase < 999
  if ac5.load2_phase < 999
    let post_pm_deg = ac3.load1_pm_deg
    if ac5.load2_pm_deg < post_pm_deg
      let post_pm_deg = ac5.load2_pm_deg
    end
    print ac3.load1_pm_deg
    print ac5.load2_pm_deg
    print post_pm_deg
  end
end
if ac7.loop_phase < 999
  print ac7.loop_pm_deg
end
if ac9.well_phase < 999
  print ac9.well_pm_deg
end
if ac11.tia_well_phase < 999
  print ac11.tia_well_pm_deg
end
if ac13.cm_gain1 > 0
  print ac13.cm_gain1
end
if ac13.cm_gain2 > 0
  print ac13.cm_gain2
end
.endc
.end
