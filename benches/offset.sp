funtia output offset
.param iavg=0
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 {vdd}
ipd vpd pdx dc 0

.control
set num_threads=1
save outp outn
dc ipd 0 200u 50u
let offset = 1000*abs(v(outp) - v(outn))
meas dc offset_mv max offset
.endc
.end
