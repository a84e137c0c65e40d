funtia start-up
.param iavg=0
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 pwl(0 0 1u {vdd})
ipd vpd pdx dc {iavg}

.control
set num_threads=1
save outp outn xdut.xchannel.g2p xdut.xchannel.g2n
tran 2n 40u 0 20n
let vdiff = v(outp) - v(outn)
let vg2 = v(xdut.xchannel.g2p) - v(xdut.xchannel.g2n)
set wr_vecnames
set wr_singlescale
wrdata startup.txt vdiff vg2
.endc
.end
