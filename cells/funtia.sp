* funtia receive channel, top level

.subckt funtia vdd vss vpd pdin ibias outp outn
xchannel vdd vss vpd pdin ibias outp outn pdin cm1 cm1 cm2 cm2 integ integ funtia_open
.ends funtia

* The four feedback loops are closed by the wrapper above. The stability testbench breaks
* them at these pairs: tiap against pdin, cm1g against cm1, cm2g against cm2, steer against integ.
.subckt funtia_open vdd vss vpd pdin ibias outp outn tiap cm1 cm1g cm2 cm2g integ steer
xcore vdd vss vpd pdin dmin tiap dmin tp tn cm1 cm1g g1p g1n core
xgain vdd vss g1p g1n g2p g2n cm2 cm2g gain
xloop vdd vss pdin dmin g2p g2n integ steer ibias pbias sref dcloop
xout vdd vss g2n g2p outp outn ibias fbias outbuf
xbias vdd vss ibias pbias fbias sref bias

* estimated wire loads
cpdin pdin vss 10f
cdmin dmin vss 10f
ctp tp vss 5f
ctn tn vss 5f
cg1p g1p vss 10f
cg1n g1n vss 10f
cg2p g2p vss 10f
cg2n g2n vss 10f
cinteg integ vss 5f
coutp outp vss 15f
coutn outn vss 15f
.ends funtia_open
