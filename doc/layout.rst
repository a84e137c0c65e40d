Core layout
===========

The core cell (both TIAs, the dummy branch and the first gain stage) is drawn by ``layout/core.py``, a
KLayout script that places the kit's SG13_dev PCells one at a time and joins them with explicit wires. It
writes ``build/gds/core.gds``, and ``layout/png.py`` draws the picture below from it. ``make core`` builds
the GDS, runs ``signoff run signoff/core.toml`` and lists the channel testbenches that will rerun on the
extracted core once the channel configuration takes its layout.

.. image:: core_layout.png

The drawn cell measures 71.3 um by 45.4 um (3,239 um2), well inside the 150 um by 150 um that the
architecture allows for the core.

Floorplan
---------

The inverters are drawn as columns. A column holds one pMOS unit above or below one nMOS unit with the same
gate and drain nets, so the two gate contacts of a column drop onto the same track. Both stages are stacked
in one block and share the vdd rail and one n-well between their pMOS rows.

.. list-table:: Stack, bottom to top
   :header-rows: 1

   * - Level
     - Contents
   * - vss rail
     - Metal1, ptap1 every 3 um
   * - TIA nMOS drains
     - tp and tn on Metal2, twisted at the centre
   * - TIA nMOS row
     - 16 units of 3 um by 0.18 um (2 fingers) and two dummies
   * - TIA gates
     - tiap and tian
   * - TIA pMOS row
     - 16 units of 6 um by 0.18 um (4 fingers) and two dummies
   * - TIA pMOS drains
     - tp and tn, twisted
   * - vdd rail
     - Metal1, ntap1 every 3 um
   * - gain pMOS drains
     - g1p and g1n, twisted
   * - gain pMOS row
     - 32 units at L = 0.13 um (3 um transconductors, 1.4 um loads) and two dummies
   * - gain gates
     - tp, cm1g and tn
   * - gain nMOS row
     - 32 units at L = 0.13 um (1.5 um and 0.7 um) and two dummies
   * - gain nMOS drains
     - g1p and g1n, twisted
   * - vss rail
     - Metal1, ptap1 every 3 um

Vertical Metal3 spines outside the arrays join the tracks of one net across the stack. The photodiode half
has its spines on the left (tp, g1p) and the dummy half has them mirrored on the right (tn, g1n), with a vss
spine on each side that joins the two vss rails. The feedback resistors hang from the lower ends of the tp
and tn spines, so pdin and dmin leave the cell at its two lower corners by the same route. The two rppd of
the common-mode sense sit on the upper ends of the g1p and g1n spines, and cm1 joins them on Metal2 above
the top rail.

The dummy branch is placed below the dummy-side TIA. Its rd continues the dmin route down from rfn to the
dmx rail. The 8 pMOS capacitor units face that rail in two rows of four, inside their own n-well of
exactly 10 um by 6 um, so the drawn well has the area (60 um2) and perimeter (32 um) of the junction Xjd in
the schematic. The cap_cmim is placed to their left, with its top plate on the dmx rail and its bottom
plate on both vpd tracks.

Common-centroid arrangement
---------------------------

Each row is ordered so that every group of units has its centroid at the row's centre. The first half of
the row repeats the groups in turn, reversing their order on every second pass, and the second half is the
first half mirrored. With two groups (tp and tn sides of the TIA) this gives ``ABBA ABBA ABBA ABBA``. With the
four groups of the gain stage (two transconductors, two loads) it gives ``ABCD DCBA ...`` over 16 columns,
again mirrored. Because the pMOS and nMOS of a column belong to the same group, both rows of a stage share
the same centroid in x and in y. A dummy column at each end of every row has gate, source and drain on its
own rail.

The tp and tn tracks of a channel are placed two pitches apart and exchange places at the array centre,
through the empty slots between them. Each half therefore sees the rail on one side and the device row on
the other for half of its length. The extracted coupling is listed below.

.. list-table:: Extracted coupling of the differential nets (fF)
   :header-rows: 1

   * - Net
     - to vss
     - to vdd
     - to cm1g
     - to the other half
   * - tp
     - 15.1
     - 17.0
     - 7.5
     - 5.9
   * - tn
     - 15.8
     - 15.8
     - 8.1
     - 5.9
   * - g1p
     - 14.7
     - 16.3
     -
     - 5.1
   * - g1n
     - 14.6
     - 16.2
     -
     - 5.1

Ports
-----

Every port is labelled once on its metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vss, vdd
     - Metal1
     - top vss rail and vdd rail, at the centre
   * - vpd
     - Metal2
     - track under the dummy capacitors
   * - pdin
     - Metal1
     - lower pin of rfp, lower left corner
   * - dmin
     - Metal1
     - between rfn and rd, lower right corner
   * - tiap, tian
     - Metal2
     - ends of the TIA gate tracks, left and right
   * - tp, tn, g1p, g1n
     - Metal3
     - spines, left for the photodiode half and right for the dummy half
   * - cm1
     - Metal2
     - line above the top rail
   * - cm1g
     - Metal2
     - gain gate track, left end

Verification
------------

``signoff/core.toml`` holds the kit's DRC, netgen LVS, extraction of capacitance and one row, the TIA's
differential bandwidth (tp - tn) from ``benches/core.sp``. That testbench drives the core through the
channel's photodiode model (200 fF and 50 Ohm) with no photocurrent, because the offset loop that would
balance a DC current is not part of the core. It ties tiap to pdin, tian to dmin and cm1g to cm1 as the top
level does, and loads g1p and g1n with the gain cell itself. The limit of 1.2 GHz is 0.8 of the
schematic's worst corner, so wiring that costs the TIA more than a fifth of its bandwidth fails.

.. list-table:: Sign-off of the core
   :header-rows: 1

   * - Check
     - ``signoff/core.toml``
     - Schematic without Xjd
   * - drc
     - pass
     - pass
   * - lvs
     - open, stops on the isolbox
     - pass, 110 devices and 13 ports
   * - pex
     - open, same cause
     - pass, 210.7 fF of wiring
   * - tia_bw
     - open, no extraction
     - pass, 1.436 GHz worst (ss_cold)
   * - faults
     - pass, rd_against_rfn caught by drc
     - pass, also exchanged tiap and tian labels caught by lvs

The right-hand column is the same configuration with a copy of the schematic from which the dummy's n-well
junction Xjd is left out (see below).

.. list-table:: TIA at iavg = 0 (``signoff sim CONFIG core``)
   :header-rows: 1

   * - Corner
     - Bandwidth, schematic (GHz)
     - Bandwidth, schematic without Xjd (GHz)
     - Bandwidth, extracted (GHz)
     - Transimpedance (dBOhm)
   * - tt
     - 2.475
     - 2.487
     - 2.476
     - 58.4
   * - ss_cold
     - 1.523
     - 1.523
     - 1.436
     - 57.4
   * - ss_hot
     - 1.892
     - 1.893
     - 1.823
     - 58.6
   * - ff_cold
     - 3.043
     - 3.093
     - 3.188
     - 57.9

The schematic columns are run with ``--schematic``. The extraction is matched to the schematic without Xjd,
so it carries no junction either. The transimpedance is the same in all three to the digit shown. At
ff_cold the extracted TIA is 3 % faster than its schematic. The cause has not been traced.

Dummy n-well junction
---------------------

The schematic models the junction between the dummy's n-well and the substrate as the kit's ``isolbox``
(Xjd, 10 um by 6 um). Nothing in the flow can match it. Magic extracts no device and no capacitance from a
plain n-well over the substrate (the kit's extraction rules leave the reverse-biased well capacitance
undefined), signoff's comparison has no isolbox device, and its extraction refuses a schematic that holds
one. LVS and extraction of ``signoff/core.toml`` therefore stop on the schematic and stand in
``signoff/pending``.

For LVS to match, Xjd must leave the schematic. The extracted netlist will then carry no junction
capacitance, because Magic finds none, so the drawn well must be accounted for by other means. A
project-supplied extraction (``extracted`` in the cell's configuration) that adds the junction as a
capacitor from dmx to vss is accepted by the sign-off tool, which was tried with 30 fF. Because the drawn
well is exactly the size of Xjd, the junction's value from the schematic applies unchanged.

Drawing a new version
---------------------

The tables at the top of ``layout/core.py`` hold everything that a new schematic changes: the unit sizes
(``UNITS``), the count of units per group (``COUNT``), the resistor and MIM sizes, the dummy well
(``DUMMY_WELL``), the groups of each stage as gate, drain and unit names (``TIA``, ``GAIN``), the stack of
rails, track channels and rows (``STACK``) and the spine offsets (``SPINES``). Placement, track heights and
wire lengths are computed from these.

* A separate TIA supply such as vddt is a second rail entry next to vdd. A row takes the rail two entries
  away on its source side.
* An n-well net such as vnw is a rail entry with ``ntap1`` taps and no devices, placed between the two pMOS
  rows. Rails with no taps take ``None``.
* More groups per stage, such as a cross-coupled pair whose gate is the other half's output, are more
  entries in ``GAIN`` with their gate nets added to the gate channel. A net that appears in more than one
  channel needs a spine.
* Decoupling cap_cmim can be placed over the arrays, since they use Metal1 to Metal3 only. That holds
  about 4 pF at 1.5 fF/um2. Tens of pF take about 7,000 um2 for every 10 pF, which the 150 um by 150 um
  budget leaves beside the arrays.

A trial stack with the rails vddt, vnw and vdd and three groups of gain-stage units per half (transconductor,
load and cross-coupled) was drawn from these tables and passed DRC. Its LVS waits for the schematic.

Planted fault
-------------

``tests/faults/rd_against_rfn.patch`` moves rd 0.4 um closer to rfn, as a designer shortening the dmin
wire might. Their pSD and EXTBlock shapes then stand 0.24 um apart, under the 0.31 um of pSD.b and EXTB.b,
and the ``drc`` check fails. A fault caught by LVS, such as exchanged tiap and tian labels, is caught in
the configuration without Xjd but cannot be used while LVS stops on the isolbox.
