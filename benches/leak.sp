funtia supply leak by stage
.param iavg=0
.option noopiter
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 dc {vdd} ac 0
ipd vpd pdx dc {iavg} ac 0

.control
set num_threads=1
save vdd outp outn xdut.xchannel.tp xdut.xchannel.tn xdut.xchannel.g1p xdut.xchannel.g1n xdut.xchannel.g2p xdut.xchannel.g2n

* stage gains from the photodiode, then the ripple run
alter ipd acmag=1
ac dec 20 1meg 1g
alter ipd acmag=0
alter vsup acmag=1
ac dec 20 1meg 1g

let tia = v(xdut.xchannel.tp) - v(xdut.xchannel.tn)
let gain1 = v(xdut.xchannel.g1p) - v(xdut.xchannel.g1n)
let gain2 = v(xdut.xchannel.g2p) - v(xdut.xchannel.g2n)
let out = v(outp) - v(outn)
let signal_tia = ac1.v(xdut.xchannel.tp) - ac1.v(xdut.xchannel.tn)
let signal_gain1 = ac1.v(xdut.xchannel.g1p) - ac1.v(xdut.xchannel.g1n)
let signal_gain2 = ac1.v(xdut.xchannel.g2p) - ac1.v(xdut.xchannel.g2n)
let signal_out = ac1.v(outp) - ac1.v(outn)

* each stage's own leak, carried to the output by the gain that follows it
let leak_tia = db(mag(tia*signal_out/signal_tia)/mag(v(vdd)))
let leak_gain1 = db(mag((gain1 - tia*signal_gain1/signal_tia)*signal_out/signal_gain1)/mag(v(vdd)))
let leak_gain2 = db(mag((gain2 - gain1*signal_gain2/signal_gain1)*signal_out/signal_gain2)/mag(v(vdd)))
let leak_outbuf = db(mag((out - gain2*signal_out/signal_gain2))/mag(v(vdd)))
meas ac leak_tia_db max leak_tia from=1meg to=1g
meas ac leak_gain1_db max leak_gain1 from=1meg to=1g
meas ac leak_gain2_db max leak_gain2 from=1meg to=1g
meas ac leak_outbuf_db max leak_outbuf from=1meg to=1g
.endc
.end
