funtia differential transimpedance
.param iavg=100u
.option noopiter
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 {vdd}
ipd vpd pdx dc {iavg} ac 1

.control
set num_threads=1
save outp outn
ac dec 40 1k 30g
let zt = mag(v(outp) - v(outn))
set wr_vecnames
set wr_singlescale
wrdata ac.txt zt
.endc
.end
