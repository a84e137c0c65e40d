funtia input-referred noise
.param iavg=200u
.option noopiter
.include $ROOT/benches/fixture.sp
xdut vdd 0 vpd pdin ibias outp outn funtia
vsup vsrc 0 {vdd}
ipd vpd pdx dc {iavg} ac 1

.control
set num_threads=1
noise v(outp, outn) ipd dec 40 1meg 1.75g
set wr_vecnames
set wr_singlescale
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let irn_uarms = inoise_total*1e6
print irn_uarms

* shot noise of the photocurrent over the same band, for information only
let pd_shot_uarms = 1e6*sqrt(2*1.602177e-19*@ipd[dc]*(1.75e9 - 1e6))
print pd_shot_uarms
.endc
.end
