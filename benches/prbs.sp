funtia prbs-7 transient
.param iavg=100u
.param ripple=0
.option noopiter
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
.include $ROOT/benches/prbs7.sp
vsup vsrc 0 dc {vdd} sin({vdd} {ripple} 100meg)
ipd vpd pdx dc {iavg}
gpattern vpd pdx pattern 0 10u

.control
set num_threads=1
option klu
save outp outn vsrc vsup#branch
tran 5p 104.5n 0 15p
let vdiff = v(outp) - v(outn)
let isupply = -i(vsup)
let vsupply = v(vsrc)
set wr_vecnames
set wr_singlescale
wrdata prbs.txt vdiff isupply vsupply
.endc
.end
