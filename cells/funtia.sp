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
* well junctions that the extraction leaves out, kit isolbox diodes (diodes.lib) sized from the
* drawn core (build/gds/core_wells.csv, written by layout/core.py); the kit has no plain n-well diode,
* so the n-wells use the deep n-well one
xjtpw vpw vddt dpwdnw aw=392.40p pw=159.46u
xjtring vddt vss ddnwpsub ab=640.59p pb=171.46u
xjgpw vpw vddt dpwdnw aw=798.55p pw=216.56u
xjgring vddt vss ddnwpsub ab=1132.39p pb=228.56u
xjtnw vnwt vss ddnwpsub ab=381.91p pb=160.52u
xjanw vnw vss ddnwpsub ab=510.90p pb=211.30u
xjbnw vnw vss ddnwpsub ab=484.07p pb=200.74u

* gain 2 island and wells, taken as those of the drawn gain stage 1 with the ring on vnw
xj2pw vpw vnw dpwdnw aw=798.55p pw=216.56u
xj2ring vnw vss ddnwpsub ab=1132.39p pb=228.56u
xj2anw vnw vss ddnwpsub ab=510.90p pb=211.30u
xj2bnw vnw vss ddnwpsub ab=484.07p pb=200.74u
.ends funtia_open
