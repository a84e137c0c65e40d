* common testbench fixture: supply impedance, photodiode, bias, loads
* the deck adds vsup (vsrc to ground), ipd (vpd into pdx) and the channel xdut
.include $ROOT/cells/funtia.sp

rsup vsrc vsup1 1
lsup vsup1 vdd 1n
vpdsrc vpd 0 {vpd}
cpd vpd pdx 200f
rpd pdx pdin 50
ibias vdd ibias 20u
cloadp outp 0 50f
cloadn outn 0 50f
