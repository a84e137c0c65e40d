Core layout
===========

The core cell holds both TIAs with their filtered rail vddt, the dummy branch and the first gain stage. It is
drawn by ``layout/core.py``, a KLayout script that places the kit's SG13_dev PCells one at a time and joins
them with explicit wires. The script writes ``build/gds/core.gds`` and the well sizes in
``build/gds/core_wells.csv``, and ``layout/png.py`` draws the picture below from the GDS. ``make core`` builds
the GDS and runs ``signoff run signoff/core.toml``.

.. image:: core_layout.png

The drawn cell measures 148.1 um by 201.7 um (29,882 um2). The rail capacitors take the lower 40 % of the
cell, because the 10 Ohm rail filter needs about 95 pF to keep its corner near 170 MHz. The nMOS of both TIAs
and of the gain stage sit in two isolated p-wells on vpw, and the picture leaves out nBuLay.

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
     - 68 nMOS gate capacitors of 10 um by 10 um (2 fingers), 17 rows of 4 between vss rails, gates on vddt
       tracks
   * - ring rail
     - lower side of the TIA island ring, ntap1 every 3 um on vddt
   * - vss rail
     - Metal1 on vss for the TIA nMOS sources, with a line of ptap1 on vpw below it
   * - gap
     - source stripes down to the vss rail
   * - TIA nMOS row
     - 24 units of 3 um by 0.25 um (2 fingers) and two dummies, tp and tn drain tracks over it
   * - TIA gates
     - tiap and tian over the upper side of the island ring
   * - TIA pMOS row
     - 24 units of 4.5 um by 0.18 um (3 fingers) and two dummies in their own n-well, sources on vddt, drain
       tracks over it
   * - gap
     - source stripes up to the vddt rail
   * - vddt rail
     - Metal1 on vddt, with a line of ntap1 on vnwt above it
   * - well break
     - 3.7 um between the vnwt and vnw taps
   * - vdd rail
     - a line of ntap1 on vnw, with Metal1 on vdd above it
   * - gain block a
     - gap, pMOS row, gate channel, nMOS row and gap, 54 units, three dummies
   * - vss rail
     - Metal1 on vss for each nMOS row, with a line of ptap1 on vpw between them
   * - gain block b
     - gap, nMOS row, gate channel, pMOS row and gap, 52 units, two dummies
   * - vdd rail
     - Metal1 on vdd, with a line of ntap1 on vnw above it
   * - shunt banks
     - 8 nMOS of 2.55 um by 0.13 um and the load-gate rppd for each half, at the two upper corners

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
on Metal5 between x = -0.55 um and 0.55 um, where no drain lands.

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
     - vddt rail, the ring rail of the TIA island and the nine vddt tracks of the rail bank
     - 0.15, 0.45 and 0.75
   * - vdd
     - both vdd rails
     - 0.25 and 0.65
   * - vnw
     - both lines of vnw taps
     - 0.35 and 0.85

The ten rppd of 2 um by 0.5 um that feed vddt stand five on each side of the stack, level with the rails,
with one end on the vddt rail and the other on the vdd rail. The rail bank sits directly below the TIA, and
six Metal4 straps carry vddt straight down to its gate tracks.

The feedback resistors hang from the lower ends of the tp and tn spines, so pdin and dmin leave the cell at
the lower corners of the stack by the same route. The dummy branch continues the dmin route downwards
beside the rail bank.

Isolated p-wells
----------------

The nMOS rows of the TIA and of both gain blocks sit in two islands of isolated p-well on vpw, apart from
the substrate (vss), so that vpw can bias their bodies forward. Each island is nBuLay under an unbroken
NWell ring 1.5 um wide, tied to vddt, with the nBuLay flush with the outer edge of the ring. Every active
area inside stands at least 0.4 um from the inner edge of the ring (nmosi.c), and the pMOS n-wells stand
2.25 um beyond the outer edge of the ring (NBL.d).

.. list-table:: Islands
   :header-rows: 1

   * - Island
     - Rows
     - Ring outline (um)
     - Ring taps
   * - TIA
     - TIA nMOS
     - 77.5 by 8.3
     - ring rail below the row, on the vddt straps
   * - gain
     - nMOS rows of both gain blocks
     - 103.3 by 11.0
     - strips in both sides of the ring, joined to vddt down the array edges

The ring of the TIA island has its lower side in a rail of its own, and its upper side crosses the TIA gate
channel, which is stretched to 3.06 um for it. The ring of the gain island crosses both gate channels of the
gain stage bare, beside the nMOS rows, where the channels already leave room. Its taps are strips along the
two sides of the ring, broken where the vss rail of the island leaves, and each strip is tied at an empty
slot of the gate channel at its end.

A source rail inside an island carries vss on Metal1 beside each row, as outside, and a line of ptap1 on
vpw of its own, clear of the drain tracks. The TIA rail holds the line below its vss part, and the rail
of the gain stage holds it between the vss parts of its two rows. The pMOS source rails hold their well
taps in the same way, vnwt above the vddt rail and vnw beside both vdd rails. vpw and vddt are joined down
both array edges over the vss spines, on Metal4 and Metal5, and reach their landings beside the spines
through short jogs, so neither crosses a signal track.

The TIA pMOS sit in an n-well on vnwt, block a and block b in n-wells on vnw. ntap1 draws nBuLay 0.24 um
around its active, so the vnwt and vnw taps stand 3.7 um apart (NBL.c). The isolation spacing makes the tp
and tn spines 38.1 um and 45.8 um long.

Extraction holds no well junction. The drawing script writes the size of every well to
``build/gds/core_wells.csv``. The capacitances below come from the kit's isolbox diodes (``dpwdnw`` for a
p-well against its ring and nBuLay, ``ddnwpsub`` for a ring or an n-well against the substrate) at the
operating point of the core testbench at tt. The kit has no diode for an n-well without nBuLay, so the
pMOS n-wells are estimated with ``ddnwpsub`` too.

.. list-table:: Well junctions
   :header-rows: 1

   * - Junction
     - Nets
     - Area (um2)
     - Perimeter (um)
     - Capacitance at tt (fF)
   * - TIA p-well
     - vpw, vddt
     - 392.4
     - 159.5
     - 362
   * - TIA ring
     - vddt, vss
     - 640.6
     - 171.5
     - 90
   * - gain p-well
     - vpw, vddt
     - 798.6
     - 216.6
     - 700
   * - gain ring
     - vddt, vss
     - 1132.4
     - 228.6
     - 129
   * - TIA n-well
     - vnwt, vss
     - 381.9
     - 160.5
     - 85
   * - block a n-well
     - vnw, vss
     - 510.9
     - 211.3
     - 107
   * - block b n-well
     - vnw, vss
     - 484.1
     - 200.7
     - 102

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

Each half's load gate is fed from the half's output through rppd of 1 um by 1.15 um with eight nMOS of
2.55 um by 0.13 um across it (gate at vdd). The eight nMOS stand in a row at the upper corner of the stack,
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

The extraction holds 1,602 fF of wiring capacitance, 961 fF of which is vddt to vss in the rail bank and
adds to its 95 pF. The differential nets are listed below.

.. list-table:: Extracted coupling of the differential nets (fF)
   :header-rows: 1

   * - Net
     - Total
     - to vss and vpw
     - to vdd, vnw and vnwt
     - to vddt
     - to the other half's output
     - to the largest other net
   * - tp
     - 74.2
     - 23.3
     - 5.5
     - 13.2
     - 8.4
     - 9.6 (lgn1)
   * - tn
     - 74.7
     - 23.8
     - 5.5
     - 13.3
     - 8.4
     - 9.4 (lg1)
   * - g1p
     - 113.7
     - 37.8
     - 28.3
     - 2.3
     - 20.2
     - 11.2 (lg1)
   * - g1n
     - 114.3
     - 37.1
     - 28.4
     - 2.2
     - 20.2
     - 16.0 (lgn1)

Wires over an island or a ring couple to vpw or vddt where they would couple to vss over the substrate.
The top level ties lg1 to lf1, and the two together carry 56.5 fF against 58.6 fF for lgn1.

Ports
-----

Every port is labelled once on its metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vss
     - Metal1
     - lowest vss rail of the rail bank, at the centre
   * - vdd, vddt
     - Metal1
     - top vdd rail and vddt rail, at the centre
   * - vnw, vnwt, vpw
     - Metal1
     - top line of vnw taps, line of vnwt taps and line of vpw taps in the gain stage, at the centre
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
lg1 to lf1 as the top level does, biases vnw, vnwt and vpw from the bias cell with 20 uA, and loads g1p
and g1n with the gain cell itself. The limit of 1.68 GHz is 0.8 of the schematic's worst corner with the body
bias (2.107 GHz at ss_hot), so wiring that costs the TIA more than a fifth of its bandwidth fails.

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
     - pass, 2.061 GHz worst (ss_hot)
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
     - 2.652
     - 2.656
     - +0.2 %
     - 58.2
   * - ss_cold
     - 2.256
     - 2.238
     - -0.8 %
     - 58.8
   * - ss_hot
     - 2.107
     - 2.061
     - -2.2 %
     - 58.8
   * - ff_cold
     - 3.100
     - 3.202
     - +3.3 %
     - 57.5

The schematic column is run with ``--schematic``. The transimpedance is the same on both to the digit
shown. At ff_cold the extracted TIA is faster than its schematic. The cause has not been traced.

Isolation check
---------------

signoff's LVS passes a ring with a gap, because Magic reads every p-well over nBuLay as isolated, and the
kit's DRC checks the nmosi rules only inside a closed ring. ``make isolation`` stands in for both. It runs
the kit's KLayout LVS in net-only mode on the drawn core, which derives an isolated p-well from nBuLay and
the holes of the NWell, and ``layout/isolation.py`` reads the netlist that it writes. The check fails unless
the body net of every nMOS with a drain on tp, tn, g1p or g1n and its source on vss stands apart from the
substrate's net and is tied to a net other than vss. It also fails where the taps of a ring or a well reach
no port, which LVS against the schematic does not see either. It takes about 11 s on one thread.

.. list-table:: ``make isolation`` on the drawn core
   :header-rows: 1

   * - Body net
     - Extracted devices
     - Width (um)
     - Tied to
   * - TIA island
     - 2
     - 72
     - vpw
   * - gain island
     - 6
     - 106
     - vpw

KLayout merges parallel units, so the device counts are those of the merged devices. The substrate's net is
tied to vss alone. ``tests/test_isolation.py`` draws the core into a temporary folder with and without
``tests/faults/ring_gap.patch`` and runs the same check on both.

Drawing a new version
---------------------

The tables at the top of ``layout/core.py`` hold everything that a new schematic changes: the unit sizes
(``UNITS``), the counts, the resistor and MIM sizes, the groups of each stage (``TIA``, ``GAIN``), the
split of the gain stage into blocks (``GAIN_BLOCKS``), the order of the gain gate channel (``GAIN_GATES``), the
stack of rails, track channels and rows (``STACK``), the spine offsets (``SPINES``) and the Metal4 straps
(``STRAPS``). Placement, track heights and wire lengths are computed from these.

* A row takes the rail two entries away on its source side, so two rails next to each other need a track
  channel or a gap between them.
* A rail of four entries is split: its own net beside each row that it feeds and a line of taps on the
  fourth net. A ``ring`` entry is the lower side of an island ring with its taps, and a ``gap`` entry is
  plain space of the height given.
* The nMOS rows of the stages in ``ISOLATED`` sit in islands. An island starts at a ring entry or at such a
  row with its gates facing down, and ends at such a row with its gates facing up. A gate channel marked
  ``ring`` is stretched to hold the ring and the NBL.d space.
* A net that appears in more than one channel needs a spine, or a strap if it is a rail. vpw and the ring
  net join down the array edges (``SIDES``).
* A twisted channel holds exactly two nets and draws them over its neighbouring row. Its own height is only
  the gap that the source stripes cross.
* Each pMOS row gets its own n-well, from 0.31 um beyond its active on the gate side to the taps of its
  source rail. Two wells on different nets need the well break between their taps.
* A gain block with an odd count per half must keep its centre dummy and its three shared pairs.

Planted fault
-------------

``tests/faults/rd_against_rfn.patch`` moves rd 0.4 um closer to rfn, as a designer shortening the dmin
wire might. Their pSD and EXTBlock shapes then stand 0.24 um apart, under the 0.31 um of pSD.b and EXTB.b,
and the ``drc`` check fails.

``tests/faults/ring_gap.patch`` cuts a 1 um gap in the upper side of both rings. signoff passes that
drawing, and ``tests/test_isolation.py`` asserts that ``layout/isolation.py`` fails on it, with the bodies of
both islands on the substrate's net.
