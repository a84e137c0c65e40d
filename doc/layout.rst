Core layout
===========

The core cell holds both TIAs with their filtered rail vddt, the dummy branch and the first gain stage. It is
drawn by ``layout/core.py``, a KLayout script that places the kit's SG13_dev PCells one at a time and joins
them with explicit wires. The script writes ``build/gds/core.gds``, and ``layout/png.py`` draws the picture
below from it. ``make core`` builds the GDS and runs ``signoff run signoff/core.toml``.

.. image:: core_layout.png

The drawn cell measures 145.1 um by 133.0 um (19,297 um2), inside the 150 um by 150 um that the
architecture allows for the core. The rail capacitors take the lower half of the cell.

Floorplan
---------

The inverters are drawn as columns. A column holds one pMOS unit and one nMOS unit with the same gate and
drain nets, so the two gate contacts of a column drop onto the same track. Rows, track channels and rails
are stacked in one block, listed here from the bottom.

.. list-table:: Stack
   :header-rows: 1

   * - Level
     - Contents
   * - rail bank
     - 36 nMOS gate capacitors of 10 um by 10 um (2 fingers), 9 rows of 4 between vss rails, gates on vddt
       tracks
   * - vss rail
     - Metal1, ptap1 every 3 um
   * - gap
     - source stripes down to the vss rail
   * - TIA nMOS row
     - 24 units of 3 um by 0.25 um (2 fingers) and two dummies, tp and tn drain tracks over it
   * - TIA gates
     - tiap and tian
   * - TIA pMOS row
     - 24 units of 4.5 um by 0.18 um (3 fingers) and two dummies, sources on vddt, drain tracks over it
   * - gap
     - source stripes up to the vddt rail
   * - vddt, vnw and vdd rails
     - Metal1, ntap1 every 3 um on vnw only
   * - gain block a
     - gap, pMOS row, gate channel, nMOS row and gap, 54 units, three dummies
   * - vss rail
     - Metal1, ptap1 every 3 um
   * - gain block b
     - gap, nMOS row, gate channel, pMOS row and gap, 52 units, two dummies
   * - vdd and vnw rails
     - Metal1, ntap1 on vnw
   * - shunt banks
     - 8 nMOS of 3 um by 0.13 um and the load-gate rppd for each half, at the two upper corners

Gain units are pMOS 1.5 um by 0.13 um and nMOS 1 um by 0.18 um. The source stripes of a row cross a
0.9 um gap to their rail, and the drains of the row rise through a via stack to two Metal3 tracks drawn
over the row itself, so no drain stripe runs beside a source stripe beyond the device.

Signal tracks
-------------

Every signal track inside the arrays is Metal3 at the minimum width of 0.2 um, well above the Metal1
stripes and rails. Beyond the array edge a track steps down to Metal2 to pass under the Metal3 spines of
other nets. The vddt tracks of the rail bank stay on Metal2, where the straps land.

The two drain tracks of a row lie 1.45 um apart, one 0.85 um beyond the edge of the active area on the
rail side and one 0.6 um inside it. Each row carries both halves (tp and tn in the TIA, g1p and g1n in
the gain stage), and the halves change places at the array centre so that each half sees the rail for
half the row. The first net of the pair steps across on Metal4 at x = 0, and the second bridges over it
on Metal5 between x = -0.55 um and 0.55 um, where no drain lands. The TIA pMOS row and the pMOS row of block a share one n-well over the three
rails, and block b has its own n-well that reaches over the top vnw rail. Both wells are tied to vnw only.

Vertical Metal3 spines outside the arrays join the tracks of one net across the stack. The photodiode half
has its spines on the left (tp, g1p, lg1) and the dummy half has them mirrored on the right (tn, g1n, lgn1),
with a vss spine on each side that joins every vss rail. Rails of one net are joined over the arrays by
Metal4 straps, placed mirrored about the centre:

.. list-table:: Metal4 straps
   :header-rows: 1

   * - Net
     - Joins
     - Positions (fraction of the half width)
   * - vddt
     - vddt rail and the nine vddt tracks of the rail bank
     - 0.15, 0.45 and 0.75
   * - vdd
     - both vdd rails
     - 0.25 and 0.65
   * - vnw
     - both vnw rails
     - 0.35 and 0.85

The eight rppd of 2 um by 1 um that feed vddt stand four on each side of the stack, level with the rails,
with one end on the vddt rail and the other on the vdd rail. The rail bank sits directly below the TIA, and
six Metal4 straps carry vddt straight down to its nine gate tracks.

The feedback resistors hang from the lower ends of the tp and tn spines, so pdin and dmin leave the cell at
the lower corners of the stack by the same route. The dummy branch continues the dmin route downwards
beside the rail bank.

Common-centroid arrangement
---------------------------

Each group of units is placed so that its two halves share one centroid in x and in y. In the TIA rows the
halves take turns as ``ABBA`` and the second half of the row mirrors the first. Because the pMOS and nMOS of
a column belong to the same half, the centroid also holds between the rows.

The gain stage has 17 transconductor, 24 load and 12 cross-coupled units per half, 106 columns in all. One
row of them would be about 190 um wide, so the stage is split into two blocks. Loads and cross-coupled
units divide evenly (12 and 6 per half in each block), and each block mirrors them about its centre. The
17 transconductors are split 9 and 8, which keeps the count per half equal in each block and so the centroid
in y. An odd count of units per half cannot sit on a mirrored row of evenly spaced columns with equal
centroids, so block a has a dummy column at its centre, and its three innermost transconductor pairs are
shared between the halves: half a takes the columns at +1, +2 and -3 pitches, half b the columns at -1, -2
and +3. Every other pair belongs to one half. The centroids of the six groups, computed from the
placement, coincide between the halves in x and in y to the grid.

The gate channel of both blocks runs tp, lgn1, g1n, g1p, lg1 and tn from the bottom, with one empty slot
between neighbours and two between g1n and g1p. Each TIA output therefore lies beside the other half's
load gate, which moves in phase with it, and never beside a node of opposite phase. Block a has its pMOS row below the channel and block b its nMOS row, so every net
in the channel sees the pMOS row in one block and the nMOS row in the other.

Shunt banks
-----------

Each half's load gate is fed from the half's output through rppd of 0.5 um by 0.93 um with eight nMOS of
3 um by 0.13 um across it (gate at vdd). The eight nMOS stand in a row at the upper corner of the stack,
their drains on a Metal2 bar joined to the half's output spine and their sources on a Metal1 bar, with the
rppd at the inner end of the row. On the photodiode half the source bar is the port lf1. On the dummy half
it runs out to the lgn1 spine. A row of ptap1 above each bank keeps its nMOS within the 20 um of LU.b.

Dummy branch
------------

rd (4 um by 0.5 um) continues the dmin route down to the dmx rail. Eight nMOS gate capacitors of 0.8 um by
1.2 um face that rail in two rows of four, with their gates on two vpd tracks and their own ptap1 rows,
which are joined to the vss spine. The cap_cmim of 8 um by 8 um is placed to the right, with its top plate
on the dmx rail and its bottom plate on both vpd tracks.

Wiring capacitance
------------------

The extraction holds 1,028 fF of wiring capacitance, 514 fF of which is vddt to vss in the rail bank and
adds to its 50 pF. The differential nets are listed below.

.. list-table:: Extracted coupling of the differential nets (fF)
   :header-rows: 1

   * - Net
     - Total
     - to vss
     - to vdd and vnw
     - to vddt
     - to the other half's output
     - to the largest other net
   * - tp
     - 73.5
     - 23.4
     - 7.0
     - 10.6
     - 8.4
     - 9.6 (lgn1)
   * - tn
     - 74.0
     - 23.8
     - 7.1
     - 10.6
     - 8.4
     - 9.4 (lg1)
   * - g1p
     - 112.9
     - 37.2
     - 29.8
     -
     - 20.2
     - 11.1 (lg1)
   * - g1n
     - 113.6
     - 36.5
     - 29.9
     -
     - 20.2
     - 16.5 (lgn1)

The top level ties lg1 to lf1, and the two together carry 56.7 fF against 58.9 fF for lgn1.

Ports
-----

Every port is labelled once on its metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vss, vdd, vnw
     - Metal1
     - middle vss rail, top vdd and vnw rails, at the centre
   * - vpd
     - Metal2
     - lower vpd track of the dummy capacitors
   * - pdin
     - Metal1
     - lower pin of rfp, left of the rail bank
   * - dmin
     - Metal1
     - between rfn and rd, right of the rail bank
   * - tiap, tian
     - Metal3
     - ends of the TIA gate tracks, left and right
   * - tp, tn, g1p, g1n, lg1
     - Metal3
     - spines, left for the photodiode half and right for the dummy half
   * - lf1
     - Metal1
     - source bar of the left shunt bank

Verification
------------

``signoff/core.toml`` holds the kit's DRC, netgen LVS, extraction of capacitance and one row, the TIA's
differential bandwidth (tp - tn) from ``benches/core.sp``. That testbench drives the core through the
channel's photodiode model (200 fF and 50 Ohm) with no photocurrent. It ties tiap to pdin, tian to dmin and
lg1 to lf1 as the top level does, biases vnw from the bias cell with 20 uA, and loads g1p and g1n with the
gain cell itself. The limit of 1.39 GHz is 0.8 of the schematic's worst corner (1.74 GHz at ss_cold).

The layout draws the dummy branch with nMOS capacitors and no n-well junction, and the results below were
run against the schematic of that dummy. LVS stops on any earlier schematic that still holds the isolbox
Xjd, because no extraction can match it.

.. list-table:: Sign-off of the core against the schematic of the nMOS dummy
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - pass
   * - lvs
     - pass
   * - pex
     - pass
   * - tia_bw
     - pass, 1.720 GHz worst (ss_cold)
   * - faults
     - pass, rd_against_rfn caught by drc
   * - verdict
     - SIGNOFF PASS

.. list-table:: TIA at iavg = 0 (``signoff sim CONFIG core --corner C``)
   :header-rows: 1

   * - Corner
     - Bandwidth, schematic (GHz)
     - Bandwidth, extracted (GHz)
     - Change
     - Transimpedance (dBOhm)
   * - tt
     - 2.277
     - 2.263
     - -0.6 %
     - 59.5
   * - ss_cold
     - 1.742
     - 1.720
     - -1.3 %
     - 59.9
   * - ss_hot
     - 1.778
     - 1.735
     - -2.4 %
     - 60.0
   * - ff_cold
     - 2.731
     - 2.797
     - +2.4 %
     - 58.8

The schematic column is run with ``--schematic`` and was not run again for the present drawing. The
transimpedance is the same on both to the digit shown. At ff_cold the extracted TIA is faster than its
schematic. The cause has not been traced.

Drawing a new version
---------------------

The tables at the top of ``layout/core.py`` hold everything that a new schematic changes: the unit sizes
(``UNITS``), the counts, the resistor and MIM sizes, the groups of each stage (``TIA``, ``GAIN``), the
split of the gain stage into blocks (``GAIN_BLOCKS``), the order of the gain gate channel (``GAIN_GATES``), the
stack of rails, track channels and rows (``STACK``), the spine offsets (``SPINES``) and the Metal4 straps
(``STRAPS``). Placement, track heights and wire lengths are computed from these.

* A row takes the rail two entries away on its source side, so two rails next to each other need an empty
  track channel between them.
* A net that appears in more than one channel needs a spine, or a strap if it is a rail.
* A twisted channel holds exactly two nets and draws them over its neighbouring row. Its own height is only
  the gap that the source stripes cross.
* Each run of pMOS rows without an nMOS row between them gets one n-well, which takes in a vnw rail placed
  two entries beyond its last row.
* A gain block with an odd count per half must keep its centre dummy and its three shared pairs.

Planted fault
-------------

``tests/faults/rd_against_rfn.patch`` moves rd 0.4 um closer to rfn, as a designer shortening the dmin
wire might. Their pSD and EXTBlock shapes then stand 0.24 um apart, under the 0.31 um of pSD.b and EXTB.b,
and the ``drc`` check fails.
