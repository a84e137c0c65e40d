* funtia receive channel, top level

.subckt funtia vdd vss vpd pdin ibias outp outn
xchannel vdd vss vpd pdin ibias outp outn pdin lg1 lg1 lg2 lg2 integ integ funtia_open
.ends funtia

* The feedback loops are closed by the wrapper above. The stability testbench breaks them
* at these pairs: tiap against pdin, lg1 against lf1 and lg2 against lf2 (the p-half load
* of each gain stage), steer against integ.
.subckt funtia_open vdd vss vpd pdin ibias outp outn tiap lf1 lg1 lf2 lg2 integ steer
xcore vdd vss vpd vnw pdin dmin tiap dmin tp tn lf1 lg1 g1p g1n vnwt vpw vddt core
xgain vdd vss vnw g1p g1n g2p g2n lf2 lg2 lgn2 vpw gain
xloop vdd vss pdin dmin g2p g2n integ steer ibias sref dcloop
xout vdd vss g2n g2p outp outn ibias fbias outbuf
xbias vdd vss ibias pbias fbias sref vnw vddt vnwt vpw bias

* estimated wire loads
cpdin pdin vss 10f
cdmin dmin vss 10f
cg1p g1p vss 10f
cg1n g1n vss 10f
cg2p g2p vss 10f
cg2n g2n vss 10f
cvnw vnw vss 20f
cinteg integ vss 5f
coutp outp vss 15f
coutn outn vss 15f

* wiring inside gain stage 2, taken from the extraction of the drawn gain stage 1 (core cell,
* nets g1p, g1n, lg1 with lf1, and lgn1), which is the same circuit: 113 fF on each output of
* which 20 fF lies between them, and 57 fF on each load gate
cw2p g2p vss 93f
cw2n g2n vss 93f
cw2x g2p g2n 20f
cwlg2 lg2 vss 57f
cwlgn2 lgn2 vss 57f
.ends funtia_open
