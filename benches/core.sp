funtia core transimpedance
* photodiode, supply impedance and wire loads as in the channel fixture
.include $ROOT/build/netlist/gain.spice
.include $ROOT/build/netlist/bias.spice
vsup vsrc 0 {vdd}
rsup vsrc vsup1 1
lsup vsup1 vdd 1n
vpdsrc vpd 0 {vpd}
cpd vpd pdx 200f
rpd pdx pdin 50
ipd vpd pdx dc 0 ac 1

xdut vdd 0 vpd vnw pdin dmin pdin dmin tp tn lf1 lf1 g1p g1n vnwt vpw vddt core

* well bias as in the channel
ibias vdd ibias 20u
xbias vdd 0 ibias pbias fbias sref vnw vddt vnwt vpw bias

* next stage and wires
xnext vdd 0 vnw g1p g1n g2p g2n lf2 lf2 lgn2 vpw gain
cpdin pdin 0 10f
cdmin dmin 0 10f
ctp tp 0 5f
ctn tn 0 5f
cg1p g1p 0 10f
cg1n g1n 0 10f
cg2p g2p 0 25f
cg2n g2n 0 25f
cvnw vnw 0 20f

.control
set num_threads=1
save tp tn
ac dec 40 1meg 30g
let zt_db = db(mag(v(tp) - v(tn)))
let tia_zt = -999
meas ac tia_zt find zt_db at=10meg
let corner_db = tia_zt - 3
let tia_cut = -1
meas ac tia_cut when zt_db=corner_db fall=1

* a measure that failed keeps its start value, so nothing is printed for it
if tia_zt > -999
  let tia_zt_dbohm = tia_zt
  print tia_zt_dbohm
  if tia_cut > 0
    let tia_bw_ghz = tia_cut/1e9
    print tia_bw_ghz
  end
end
.endc
.end
