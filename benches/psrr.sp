funtia supply rejection
.param iavg=0
.option noopiter
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 dc {vdd} ac 1
ipd vpd pdx dc {iavg}

.control
set num_threads=1
save vdd outp outn xdut.xchannel.tp xdut.xchannel.tn xdut.xchannel.g1p xdut.xchannel.g1n xdut.xchannel.g2p xdut.xchannel.g2n

* ripple run only, stage leaks in leak.sp
ac dec 20 1meg 1g

let out = v(outp) - v(outn)
let ratio = db(mag(out)/mag(v(vdd)))
meas ac psrr_db max ratio from=1meg to=1g
set wr_vecnames
set wr_singlescale
wrdata psrr.txt ratio

* frequency of the worst point, the sweep spans exactly 1 MHz to 1 GHz
let worst = ratio ge vecmax(ratio)
let psrr_freq_mhz = vecmax(real(frequency)*worst)/1e6
print psrr_freq_mhz

* ripple at stage outputs
let ripple_tia = db(mag(v(xdut.xchannel.tp) - v(xdut.xchannel.tn))/mag(v(vdd)))
let ripple_gain1 = db(mag(v(xdut.xchannel.g1p) - v(xdut.xchannel.g1n))/mag(v(vdd)))
let ripple_gain2 = db(mag(v(xdut.xchannel.g2p) - v(xdut.xchannel.g2n))/mag(v(vdd)))
meas ac ripple_tia_db max ripple_tia from=1meg to=1g
meas ac ripple_gain1_db max ripple_gain1 from=1meg to=1g
meas ac ripple_gain2_db max ripple_gain2 from=1meg to=1g
.endc
.end
