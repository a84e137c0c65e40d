Device sizing
=============

The signal path of funtia is built of self-biased CMOS inverters of ``sg13_lv_nmos``
and ``sg13_lv_pmos``: the pseudo-differential TIA pair, and two gain stages whose
differential gain is a ratio of like inverters. ss_cold (ss, 1.08 V, -40 °C) sets the
sizes, because there the inverters sit within about 100 mV of threshold. This page
holds the chosen sizes, the figures that they give at the four sign-off corners, the
characterisation of the n-well forward bias, and the length sweep from which the
channel lengths were taken. It is a design aid and takes no part in sign-off.

Signal path
-----------

Each TIA half is an inverter of 12 units with an rppd feedback resistor RF. The TIA
pMOS sources sit on a local rail vddt, fed from vdd through rppd and decoupled to vss
by nMOS gate capacitance, and every pMOS well of the TIA and the gain stages sits on
vnw, a forward bias set by the bias cell. The dummy branch on the n side holds the
photodiode's 200 fF at the dummy input's own level.

Each gain-stage half contains three inverters built from one unit (nMOS 1 µm at
0.18 µm, pMOS 1.5 µm at 0.13 µm):

* a transconductor of T units, gate on the stage input;
* a load of L units, whose gate is fed from its own output through rppd, so that it
  is a diode at low frequency and an active inductor at high frequency;
* a cross-coupled inverter of X units, gate on the other half's output.

The differential gain is then near T/(L - X) and the common-mode gain near
T/(L + X), both ratios of like devices, so they hold over corners and photocurrent.
With T = 17, L = 24 and X = 12 the stage gives 1.05 to 1.22 and its common-mode gain
stays between 0.39 and 0.46. The nMOS is drawn at 0.18 µm, where its threshold is
lower than at 0.13 µm, so the nMOS is the stronger device at every corner, which
lowers the inverter's supply gain.

The peaking of the active-inductor load follows the product of the load's Gm and its
gate resistance, and the load's Gm spreads about eight times from ss_cold to ff_cold.
Each gate resistor is therefore shunted by eight nMOS units with their gates at vdd.
They are off at ss_cold (Vgs - Vth of -58 mV), where the peaking is wanted, and
conduct at the faster corners, where it is not. Gain stage 1 is in the core cell and
gain stage 2 is the gain cell, with the same circuit and sizes.

==========  ======================  =====================  =====  ===============================================
Block       Device                  W/L (µm)               Units  Reason
==========  ======================  =====================  =====  ===============================================
core        TIA nMOS                3/0.25, ng=2           12     lower threshold than 0.18 µm at ss_cold
core        TIA pMOS                4.5/0.18, ng=3         12     trip near mid-rail with the forward bias
core        RF                      rppd 1/3.27            1      about 0.90 kOhm at tt, bandwidth at ss_hot
core        rail resistor           rppd 2/0.5             10     about 10 Ohm, 13 mV drop at ss_cold
core        rail decoupling         nMOS 10/10, ng=2       68     about 95 pF, rail corner near 170 MHz
core        dummy MOS               nMOS 0.8/1.2           8      gate at vpd, inverted at every corner
core        dummy MIM               cap_cmim 8 x 8         1      about 97 fF, moves against the MOS share
core        dummy series            rppd 4/0.5             1      the photodiode's 50 Ohm
gain        transconductor          1/0.18 and 1.5/0.13    17     nominal gain 17/(24 - 12)
gain        load                    1/0.18 and 1.5/0.13    24     nominal common-mode gain 17/(24 + 12)
gain        cross-coupled           1/0.18 and 1.5/0.13    12     raises the differential gain only
gain        load gate resistor      rppd 1/1.15            1      about 360 Ohm, peaking under 1 dB at ss_cold
gain        gate resistor shunt     nMOS 2.55/0.13         8      on at ss_hot and the fast corners
bias        n-well replica          pMOS 7.5/2, ng=2       4      sets vnwt (Body-bias generators)
bias        n-well replica          pMOS 0.9/2, ng=2       4      sets vnw (Body-bias generators)
bias        p-well diode            nMOS 5/2, ng=2         4      sets vpw (Body-bias generators)
bias        nbias decoupling        nMOS 10/10             4      about 4.5 pF, keeps ripple off the tail
outbuf      follower                nMOS 2.5/0.13          8      about 300 uA, 10 GHz on 50 fF
==========  ======================  =====================  =====  ===============================================

The gain-stage devices are counted per half. Every matched device is drawn as separate
unit instances, at least eight to a device, except the single resistors.

Figures over the corners
------------------------

The transimpedance, bandwidth and noise come from ``signoff sim signoff/funtia.toml ac``
and ``noise``, the margins and common-mode gains from ``stb``, each at its corner with
``--samples 0``, over iavg = 0, 100 µA and 200 µA (noise at 200 µA, margins at 0 and
200 µA). The peaking of the channel's transimpedance above its 100 MHz value comes from
``benches/wellbias.sp`` at the same three photocurrents. The columns give the range
over photocurrent, or the worst value.

=======  ============  ============  ============  ==========  ==========  ===========  =========  =========
Corner   Zt (dBOhm)    BW (GHz)      Peaking (dB)  Noise (µA)  TIA PM (°)  Load PM (°)  CM gain 1  CM gain 2
=======  ============  ============  ============  ==========  ==========  ===========  =========  =========
ss_cold  61.2 to 61.7  1.62 to 1.64  0.92          0.613       69.3        60.1         0.45       0.46
tt       59.8 to 60.2  2.68 to 2.92  0.80          0.601       70.6        55.2         0.43       0.46
ss_hot   60.1 to 60.2  1.81 to 1.88  0.47          0.757       70.5        61.3         0.44       0.44
ff_cold  59.0 to 59.6  2.96 to 3.30  0.00          0.514       72.8        55.8         0.42       0.46
=======  ============  ============  ============  ==========  ==========  ===========  =========  =========

Every figure meets its target except the bandwidth at ss_cold, which stays about 8 %
short of 1.75 GHz (the design failures page has the attempts). The load phase margin
is the lowest of the two gain stages' load loops. The PRBS-7 transient gives no bit
errors and an eye of at least 97.7 % at ss_cold, tt (``prbs``), and 11.4 mW to 11.7 mW
at tt, above the 8 mW budget and within the specification's 20 mW.

Budget by stage
---------------

The TIA alone (tp - tn), the gain of each stage and the transimpedance to the gain 2
outputs are taken at 100 MHz in the closed channel at iavg = 100 µA by
``benches/wellbias.sp``, which also gives the supply current. The offset loop that will
sense the gain 2 outputs sees the gain from pdin to v(g2n) - v(g2p), which is positive
at every corner and photocurrent and spreads by less than 1.4 times.

=======  ==============  ============  ======  ======  =================  ==================  ================  ===========
Corner   TIA Zt (dBOhm)  TIA BW (GHz)  Gain 1  Gain 2  pdin to g2 (kOhm)  Channel Zt (dBOhm)  Channel BW (GHz)  Supply (mA)
=======  ==============  ============  ======  ======  =================  ==================  ================  ===========
ss_cold  59.8            1.63          1.18    1.19    1.34 to 1.43       61.2                1.63              2.6
tt       59.5            2.17          1.09    1.16    1.16 to 1.21       60.0                2.80              9.6
ss_hot   59.9            1.67          1.11    1.13    1.23 to 1.24       60.2                1.85              5.3
ff_cold  58.8            2.62          1.08    1.16    1.05 to 1.12       59.3                3.11              18.4
=======  ==============  ============  ======  ======  =================  ==================  ================  ===========

At ss_cold the TIA alone reaches only about 1.63 GHz, and the channel's bandwidth is
held there by the TIA, not by the gain stages, whose load peaking lifts the response by
about 0.9 dB near 0.84 GHz. A larger RF raises Zt and lowers the noise of every stage
after the TIA, but the TIA's bandwidth then falls roughly as the square root of RF.
RF was raised to 1.06 kOhm for the noise at ss_hot, and the transimpedance at every
corner is at least 59 dBOhm.

N-well forward bias
-------------------

The pMOS n-wells of the gain stages sit on vnw, forward biased against vdd, and those of
the TIA on vnwt, forward biased against vddt. The bias cell makes both, and the p-well
bias vpw, as described under Body-bias generators below.

The two tables below sweep the forward bias on a copy of one TIA half (36 µm nMOS at
0.25 µm, 54 µm pMOS at 0.18 µm) and of one transconductor (17 units) from
``benches/wellbias.sp``, each self-biased at its trip point with its well driven from a
source. The threshold is the model's pMOS ``vth`` at the bias, the current is the
inverter's, and the well current is drawn from the well source.

TIA half
~~~~~~~~

=======  ================  =============  ============  =======  ========  =================
Corner   Forward bias (V)  pMOS vth (mV)  Current (mA)  Gm (mS)  Gm ratio  Well current (nA)
=======  ================  =============  ============  =======  ========  =================
ss_cold  0.0               484            0.164         5.46     1.00      < 0.01
         0.1               468            0.188         5.94     1.09      < 0.01
         0.2               452            0.215         6.47     1.18      < 0.01
         0.3               435            0.246         7.04     1.29      < 0.01
         0.4               416            0.282         7.68     1.41      < 0.01
         0.5               397            0.326         8.40     1.54      < 0.01
tt       0.0               398            0.822         13.02    1.00      < 0.01
         0.1               381            0.883         13.60    1.04      < 0.01
         0.2               364            0.951         14.22    1.09      < 0.01
         0.3               346            1.028         14.90    1.14      0.0239
         0.4               326            1.116         15.65    1.20      0.178
         0.5               304            1.220         16.48    1.27      1.46
ss_hot   0.0               386            0.424         7.29     1.00      3.05
         0.1               368            0.461         7.67     1.05      0.951
         0.2               350            0.502         8.09     1.11      6.09
         0.3               331            0.550         8.55     1.17      36.8
         0.4               310            0.606         9.07     1.24      195
         0.5               286            0.674         9.65     1.32      1.31e+03
ff_cold  0.0               383            1.749         22.69    1.00      < 0.01
         0.1               367            1.857         23.51    1.04      < 0.01
         0.2               350            1.976         24.38    1.07      < 0.01
         0.3               332            2.111         25.33    1.12      < 0.01
         0.4               312            2.263         26.37    1.16      < 0.01
         0.5               291            2.439         27.52    1.21      < 0.01
=======  ================  =============  ============  =======  ========  =================

Transconductor
~~~~~~~~~~~~~~

=======  ================  =============  ============  =======  ========  =================
Corner   Forward bias (V)  pMOS vth (mV)  Current (µA)  Gm (mS)  Gm ratio  Well current (nA)
=======  ================  =============  ============  =======  ========  =================
ss_cold  0.0               522            45.9          1.96     1.00      < 0.01
         0.1               508            53.3          2.17     1.11      < 0.01
         0.2               494            62.0          2.39     1.22      < 0.01
         0.3               478            72.2          2.64     1.35      < 0.01
         0.4               462            84.3          2.92     1.49      < 0.01
         0.5               445            98.8          3.24     1.65      < 0.01
tt       0.0               415            403.6         7.08     1.00      < 0.01
         0.1               401            432.4         7.39     1.04      < 0.01
         0.2               385            464.7         7.72     1.09      < 0.01
         0.3               369            501.4         8.09     1.14      0.0113
         0.4               351            543.7         8.50     1.20      0.084
         0.5               331            593.5         8.96     1.27      0.692
ss_hot   0.0               418            190.5         3.79     1.00      1.39
         0.1               403            206.8         3.99     1.05      0.395
         0.2               387            225.5         4.22     1.11      2.93
         0.3               370            247.1         4.47     1.18      17.4
         0.4               351            272.6         4.75     1.26      92.2
         0.5               331            303.6         5.08     1.34      620
ff_cold  0.0               393            914.4         12.74    1.00      < 0.01
         0.1               378            967.4         13.18    1.03      < 0.01
         0.2               362            1026.5        13.66    1.07      < 0.01
         0.3               346            1092.9        14.18    1.11      < 0.01
         0.4               328            1168.6        14.76    1.16      < 0.01
         0.5               309            1256.5        15.41    1.21      < 0.01
=======  ================  =============  ============  =======  ========  =================

At ss_cold 0.5 V of forward bias raises the TIA's Gm 1.5 times and the
transconductor's 1.65 times, against 1.2 to 1.3 times at ff_cold, where the threshold
is already low. The well current stays below 0.01 nA at the cold corners and reaches
about 1.2 µA for the TIA half and 0.6 µA for the transconductor at 0.5 V and 125 °C.

Body-bias generators
--------------------

The bias cell makes three well nets from the 20 µA reference: vnw for the gain-stage
n-wells, vnwt for the TIA n-wells and vpw for the isolated p-wells of every signal
nMOS. Each forward bias is set by the threshold of a replica at a current taken from
ibias, so it falls with temperature and backs off at the fast process corner.

vnw and vnwt come from two regulators of the same circuit, one on vdd and one on vddt.
A divider of rppd units runs from the rail to the well net, and its tap drives the gates
of a pMOS replica whose source and well sit on the rail. The replica's drain current is turned
by a cascoded nMOS mirror and compared at node x with 1.25 µA, one sixteenth of a 20 µA
copy of ibias. x drives an nMOS sink from the well net to vss, so the loop holds the
replica at 1.25 µA and the forward bias at a fixed multiple of the replica's source-gate
voltage. For vnwt the divider is 6 + 4 units and the replica (4 units of 7.5 µm by 2 µm)
runs in weak inversion at about 0.08 µA per square, where that voltage falls with
temperature, and scaled by 1.67 it falls about 1.2 mV/K. For vnw the divider is 6 + 1
units and the replica is 4 units of 0.9 µm by 2 µm, in moderate inversion at about
0.7 µA per square, so the gain-stage level, scaled by 1.17, falls only about 0.5 mV/K.
The gain-stage loads peak more as their forward bias rises, so a gain-stage level as
steep as the TIA's would hold the peaking at ss_cold over 1 dB with any load-gate
resistor that still gives the bandwidth at ss_hot. The divider
carries 14 µA to 19 µA, which is the sink's standing current and keeps its gm up for the
loop's second pole. A cap_cmim of 6 pF with about 10 kOhm in series compensates the loop
across the sink (Miller), and 16 pMOS gate capacitors of 10 µm by 10 µm (about 15 pF)
tie each well net to its own rail above the loop's crossing near 0.5 MHz, vnw to vdd and
vnwt to vddt, because the pMOS sources sit on those rails. With the wells held against
vss the worst supply-rejection samples were 1 dB to 4 dB worse (Design failures, Wells
held against vss). Each loop carries
a 0 V source between the divider tap and the replica gates, which is the break of the
stability testbench and a short in LVS.

vpw is the gate-source voltage of an nMOS diode of four units at 40 µA from a pbias
copy, about 4 µA per square, where it falls less with temperature than in weak
inversion (0.44 V at ss_cold, 0.39 V at ss_hot). The p-well junctions draw only tens of nA, so the diode's
1/gm of about 2 kOhm is driver enough, and 8 gate capacitors hold vpw against vss.

A start-up circuit keeps the regulators from pulling the wells down before the rails are
up. A pbias copy lifts en with the supply, and ready follows en through about 100 kOhm
and 11 pF. Until ready passes mid-rail, a pMOS switch shorts each n-well net to its rail
and an nMOS holds each sink gate low. The wells are then released with no forward bias
and the loops pull them to their level, with no overshoot. Without ibias, en and ready
stay low, the switches stay on and every junction is left unbiased.

========  ===============  ==========================  ======  ==============================================================
Block     Device           Size (µm)                   Units   Reason
========  ===============  ==========================  ======  ==============================================================
vnw       divider          rppd 1/13.5                 6 + 1   ratio 1.17 on the replica, standing current of the sink
vnw       replica          pMOS 0.9/2, ng=2            4       moderate inversion at 1.25 µA, sets the level
vnw       mirror turn      nMOS 2/16                   1 + 1   long for matching at 1.25 µA
vnw       cascodes         nMOS 2/1                    2       hold the copy while x swings from 0.35 V to 0.7 V
vnw       cascode bias     nMOS 1/16                   1       diode at 1.25 µA
vnw       reference        pMOS 4/4                    16 + 2  one sixteenth of a 20 µA copy into x and into the cascode bias
vnw       sink             nMOS 4/0.5                  1       14 µA to 19 µA with no load, 180 µA at ss_hot with 150 µA pushed in
vnw       compensation     cap_cmim 64 x 64            1       about 6 pF across the sink, crossing near 0.5 MHz
vnw       zero resistor    rppd 1/40                   1       about 10 kOhm, moves the zero of the Miller capacitor
vnw       decoupling       pMOS 10/10                  16      about 15 pF to vdd
vnwt      divider          rppd 1/13.5                 6 + 4   ratio 1.67 on the replica
vnwt      replica          pMOS 7.5/2, ng=2            4       weak inversion at 1.25 µA, sets the level
vnwt      decoupling       pMOS 10/10                  16      about 15 pF to vddt
vnwt      other devices    as vnw                              the same circuit on vddt
vpw       source           pMOS 8/1                    1       40 µA from pbias
vpw       diode            nMOS 5/2, ng=2              4       4 µA per square, sets the level
vpw       decoupling       nMOS 10/10                  8       about 7 pF to vss
start-up  en source        pMOS 4/0.5                  1       strong pbias copy, en within millivolts of vdd
start-up  en pull-down     nMOS 0.15/40                1       leaves en low without ibias
start-up  delay resistor   rppd 0.5/190                1       about 100 kOhm
start-up  delay capacitor  nMOS 10/10                  10      about 11 pF, ready about 1 µs behind the supply
start-up  inverter         pMOS 1/0.13, nMOS 0.5/0.13  1       hold is high until ready passes mid-rail
start-up  switch           pMOS 2/0.13                 1       per regulator, shorts the well net to its rail
start-up  sink hold        nMOS 1/1                    1       per regulator, holds the sink gate low
========  ===============  ==========================  ======  ==============================================================

Each level moves with one device size. 10 % more replica width lowers vnwt's forward
bias by 5 mV at ss_cold, 6 mV at tt and ff_cold and 8 mV at ss_hot (measured on the
weak-inversion replica, 4 units of 7.5 µm). One divider unit moved between the two sides
is the coarse step. The vpw diode's width sets vpw in the same way.

The levels at the DC operating point of the channel come from ``signoff sim
signoff/funtia.toml wells`` with ``--samples 0``, the core on its schematic. They do not
change between 0 and 200 µA of photocurrent by more than 0.1 mV. The junction ratio is
the largest well or body junction current plus the current of the vertical bipolar,
over the drain current, among the signal device groups (``wells`` testbench), given at
0 and 200 µA. The power is the whole channel's supply power at the operating point.

=======  ===========  ============  =======  =============  ==============  ============  ==================
Corner   vnw fwd (V)  vnwt fwd (V)  vpw (V)  vnw sink (µA)  vnwt sink (µA)  Power (mW)    Junction ratio (%)
=======  ===========  ============  =======  =============  ==============  ============  ==================
ss_cold  0.715        0.714         0.368    18.7           18.6            4.71, 4.76    0.008, 0.009
tt       0.574        0.574         0.300    16.3           16.2            14.82, 15.00  0.0015, 0.0019
ss_hot   0.520        0.520         0.286    29.5           17.6            7.36, 7.39    0.52, 0.65
ff_cold  0.562        0.561         0.295    17.6           17.7            30.20, 30.63  < 0.0001
=======  ===========  ============  =======  =============  ==============  ============  ==================

At ss_hot the vnw sink carries the divider's 14 µA and about 16 µA from the gain-stage
n-wells. Over the sign-off's 30 mismatch samples at ss_hot and 200 µA the forward bias
of vnw stays between 0.515 V and 0.524 V, that of vnwt between 0.516 V and 0.526 V, vpw
between 0.281 V and 0.290 V, and the junction ratio at or below 0.81 %. The resistor
corner moves the levels by 0.1 mV, because only ratios of rppd set them. With 150 µA
pushed into vnw the forward bias falls by 1.6 mV at ss_hot, with 50 µA into vnwt by
1.1 mV, and 2 µA drawn from vpw lowers it by 8.7 mV. Without ibias no well net
carries more than 0.05 V of forward bias.

The loops' phase margins from ``benches/stb.sp`` are 70.7° to 87.5° for vnw and 67.3°
to 80.6° for vnwt, lowest at ff_cold. After a 1 µs supply ramp (``benches/startup.sp``)
every forward bias rises to its final value without overshoot and stays within 5 mV of
it from 4.2 µs (ff_cold) to 6.8 µs (ss_hot) after the ramp.

The transfer from the vdd port to each well net, with the channel at its operating
point, is given below at 10 MHz, 100 MHz and 1 GHz.

=======  ===================  ===================  ===================
Corner   vnw (dB)             vnwt (dB)            vpw (dB)
=======  ===================  ===================  ===================
ss_cold  -33.3, -32.4, -33.0  -39.3, -42.5, -60.2  -36.2, -40.5, -41.0
tt       -32.1, -34.5, -35.3  -36.5, -44.8, -62.0  -37.4, -41.1, -41.8
ss_hot   -10.1, -26.9, -33.0  -20.5, -38.4, -59.5  -35.1, -39.5, -40.0
ff_cold  -36.4, -36.2, -37.5  -39.9, -45.8, -64.3  -38.6, -42.5, -43.3
=======  ===================  ===================  ===================

Below the loops' crossing both n-well nets follow their rails, as their level must. At
ss_hot the forward-biased junctions of the gain stages tie vnw to vdd through about
3 kOhm, which the 15 pF of decoupling overcomes only above about 5 MHz, so vnw still
follows a third of the ripple at 10 MHz there. The supply-rejection testbench with five
mismatch samples at ss_cold and ss_hot gives the same figures, within 0.2 dB, as with
the three well nets held by ideal sources at the same levels. The generators add less
than 0.001 µA to the input-referred noise at ss_hot and 200 µA, because their noise
reaches both halves alike.

TIA rail and dummy branch
-------------------------

The rail filter is eight rppd of 2 µm by 1 µm in parallel, about 20 Ohm, against 36
nMOS gate capacitors of 10 µm by 10 µm, about 50 pF. The table gives the drop from the
vdd port to vddt, the frequency at which the ripple on vddt falls to 0.707 of the ripple
at the port, and the ripple left at 1 GHz. The drop is largest at ff_cold, where the
TIA pair draws the most current, and stays under 15 mV at ss_cold.

The dummy branch copies the photodiode's 200 fF with two parts that move in opposite
directions over the corners. Eight nMOS gate capacitors have the gate at vpd, source
and drain on the dummy node and the body at vss. Between 0.53 V (ss_cold) and 0.73 V
(ff_cold) of gate voltage they are in inversion, so their capacitance follows the oxide
thickness, about 8 % low at ss and 8 % high at ff. A cap_cmim from the dummy node to vpd
moves the other way with the capacitor corner. The two shares are nearly equal, about
103 fF of MOS and 97 fF of MIM at tt. The junctions and the channel's depletion
capacitance to the substrate are part of the MOS model, and capacitance to vss or to a
quiet vpd is AC ground for the supply alike, so only the total at the dummy input counts. Every
part is a device that the models, the LVS comparison and the extraction all know.

The units are 1.2 µm long because a long channel has the lower threshold. At ss_cold
the model gives a threshold of 0.398 V and at least 137 mV of overdrive.

``benches/wellbias.sp`` measures a copy of the branch, series rppd included, held at
the dummy input's own DC level, at iavg = 0 and 200 µA. The bench photodiode with its
50 Ohm reads 200 fF at 100 MHz and 199.2 fF at 1 GHz in the same way.

=======  ===============  =======================  =====================
Corner   Dummy input (V)  Dummy at 100 MHz (fF)    Dummy at 1 GHz (fF)
=======  ===============  =======================  =====================
ss_cold  0.529 to 0.545   197.9 to 200.0           197.0 to 199.1
tt       0.556 to 0.567   200.3 to 200.8           199.5 to 200.0
ss_hot   0.516 to 0.530   200.7 to 201.7           199.8 to 200.8
ff_cold  0.590 to 0.598   199.0 to 199.2           198.3 to 198.5
=======  ===============  =======================  =====================

The dummy stays within 2.2 fF of the photodiode at both frequencies. Most of what remains
is at ss_cold, where the overdrive is smallest and the capacitance falls 2 fF as the
dummy input rises 16 mV from 0 to 200 µA.

Operating points
----------------

One unit of each signal device of the p half in the closed channel at iavg = 100 µA,
from ``benches/wellbias.sp``. The load and cross-coupled devices of gain stage 2 sit
at the same levels as those of gain stage 1. The gain 1 transconductor's nMOS has the
least overdrive at ss_cold, because the TIA output sits about 40 mV below the gain
stage's own output level.

==========================  ===============  ===============  ======================  ===============  ===============  ======================
Device                      Id ss_cold (µA)  gm ss_cold (mS)  Vgs - Vth ss_cold (mV)  Id ff_cold (µA)  gm ff_cold (mS)  Vgs - Vth ff_cold (mV)
==========================  ===============  ===============  ======================  ===============  ===============  ======================
TIA nmos                    23.90            0.348            100                     140.36           1.039            261
TIA pmos                    23.17            0.293            127                     139.43           0.834            324
Gain 1 transconductor nmos  3.38             0.066            43                      34.36            0.303            208
Gain 1 transconductor pmos  8.43             0.119            104                     103.26           0.505            394
Gain 1 load nmos            7.11             0.109            86                      82.32            0.499            328
Gain 1 load pmos            4.24             0.077            61                      51.57            0.356            275
Gain 1 cross nmos           6.30             0.101            79                      85.49            0.509            334
Gain 1 cross pmos           4.87             0.084            69                      49.36            0.348            268
Gain 2 transconductor nmos  6.99             0.108            86                      81.16            0.493            328
Gain 2 transconductor pmos  4.33             0.078            62                      52.54            0.361            276
==========================  ===============  ===============  ======================  ===============  ===============  ======================

The gate-resistor shunt units carry no DC current. The eight units of one half conduct
0.06 mS at ss_cold (Vgs - Vth of -58 mV), 0.63 mS at ss_hot, 1.5 mS at tt and 3.5 mS at
ff_cold (119 mV), against 1.6 mS for the 610 Ohm rppd that they shunt.

Supply leak without mismatch
----------------------------

``signoff sim signoff/funtia.toml psrr --samples 0`` gave the supply-to-output gain
with no mismatch, and each stage's own leak carried to the output (that split is now
printed by ``benches/leak.sp``). With common-mode gains under 0.5 the two gain stages
leak 40 dB to 66 dB below the supply, and the TIA pair dominates. Its leak grows with
photocurrent, because the offset loop's steering halves then carry unequal currents.
The mismatch samples of the psrr row were not run here.

=======  =========  =========  =============  ================  ================
Corner   iavg (µA)  psrr (dB)  TIA leak (dB)  Gain 1 leak (dB)  Gain 2 leak (dB)
=======  =========  =========  =============  ================  ================
ss_cold  0          -42.5      -42.7          -51.4             -64.7
         200        -29.7      -31.5          -40.1             -46.5
tt       0          -41.0      -40.7          -48.4             -54.7
         200        -32.2      -32.4          -55.8             -65.9
ss_hot   0          -44.6      -44.7          -58.7             -64.7
         200        -27.3      -27.7          -44.4             -50.4
ff_cold  0          -40.4      -39.5          -45.1             -56.3
         200        -32.9      -32.4          -50.6             -66.5
=======  =========  =========  =============  ================  ================

Stability testbench
-------------------

``benches/stb.sp`` breaks the TIA loop at the inverter input, each gain stage's p-half
load loop between the far end of its gate resistor (lf1, lf2) and the load gate (lg1,
lg2), and the offset loop at the integrator, and finds each loop gain by double
injection. With its load loop broken, a stage's cross-coupled pair is a latch, so the
load loop gain starts near 180° of phase at low frequency. The phase at the last unity
crossing is wrapped into (-360°, 0°] before the margin is taken. The same testbench
drives equal currents into pdin and dmin and prints each stage's common-mode gain at
100 MHz as cm_gain1 (gain 1 over the TIA) and cm_gain2 (gain 2 over gain 1).

Testbenches
-----------

``benches/wellbias.sp`` selects its corner by the four ``.lib`` lines, ``.temp`` and
the ``vdd`` and ``vpd`` parameters near its top, and the photocurrent by ``iavg``. It
includes the cells' netlists from ``build/netlist``, so ``make netlists`` comes first,
and it is run from a directory that holds the kit's ngspice ``.spiceinit``, with ROOT
set to the project's root.

.. code-block:: sh

   ROOT=/path/to/funtia PDK=ihp-sg13g2 ngspice -b /path/to/funtia/benches/wellbias.sp

Length sweep
------------

The channel lengths were taken from a sweep of eight lengths at tt and ss_cold, before
the well bias was added. Its figures are for wells tied to the sources.

Testbench
~~~~~~~~~

The figures come from ``benches/sizing.sp``. Three lines near its top select the
corner, and as committed they select tt (``mos_tt``, 27 °C, VDD = 1.2 V). The ss_cold
figures come from the same deck with those lines set to ``mos_ss``, -40 °C and
VDD = 1.08 V. The deck is run from a directory that holds a copy of the kit's ngspice
``.spiceinit``, and it prints three tables with one line per quantity and one column
per channel length.

.. code-block:: sh

   PDK=ihp-sg13g2 ngspice -b /path/to/funtia/benches/sizing.sp

The conditions are these:

* The nMOS is 10 µm wide in 5 fingers. The pMOS is wider by Wp/Wn, the ratio that
  puts the tt trip voltage at VDD/2 (600 mV). The ratio is found by bisection at each
  length and is kept at ss_cold, so the ss_cold inverter has the tt geometry.
* pMOS fingers are held near 2 µm. The kit's MOS models are specified for widths up
  to 10 µm, and with wider fingers the trip voltage falls again as the pMOS grows.
* Vth is the gate voltage at which the drain current is 100 nA × W/L, with
  \|VDS\| = 50 mV and the bulk tied to the source. The model's own ``vth`` at the
  inverter bias is listed beside it.
* The inverter is biased with its input shorted to its output. The current and the
  per-device gm, gds and ``vth`` are operating-point outputs of the model. Gm, the
  total gds, Cgg and Cgd are taken from a 1 MHz ac run of two copies held at the trip
  voltage, one driven at the gate and one at the drain. The ac run is needed because
  the PSP ``cgg`` output leaves out the overlap capacitance.
* A = Gm / (gdsn + gdsp) with Gm = gmn + gmp. Cgg is the gate capacitance of both
  devices with the output held. Cgs+Cgb is Cgg without the gate-drain part, which is
  the Miller-free input capacitance. fT = Gm / (2π Cgg). Per-µm figures are per µm
  of nMOS width.
* σ(VT) uses the kit's mismatch parameters for the low-voltage MOS models,
  3.9 mV·µm (nMOS) and 2.2 mV·µm (pMOS) over √(W L), here for one 10 µm device.
  The kit's σ(L) is 2 nm, and the β error from length alone is 2 nm / L for one
  instance.

Mismatch and width ratio
~~~~~~~~~~~~~~~~~~~~~~~~

======  ==========  ==========  ===============  =====  ==========================
L (µm)  σVT n (mV)  σVT p (mV)  σβ/β from L (%)  Wp/Wn  Wp/Wn for VDD/2 at ss_cold
======  ==========  ==========  ===============  =====  ==========================
0.13    3.42        1.93        1.54             1.609  1.949
0.15    3.18        1.80        1.33             2.324  2.433
0.18    2.91        1.64        1.11             3.286  3.431
0.20    2.76        1.56        1.00             3.801  4.085
0.25    2.47        1.39        0.80             4.733  5.496
0.30    2.25        1.27        0.67             5.340  6.584
0.40    1.95        1.10        0.50             6.052  8.102
0.50    1.74        0.98        0.40             6.454  9.126
======  ==========  ==========  ===============  =====  ==========================

The nMOS threshold falls with length much faster than the pMOS threshold because of
the halo implants, so the pMOS must grow from 1.6 to 6.5 times the nMOS width to keep
the tt trip voltage at VDD/2. The last column is the ratio that would centre the trip
voltage at ss_cold instead.

Inverter at tt
~~~~~~~~~~~~~~

======  ============  ====================  =========  =========  ===============  ===========  ==========  ====  ===========  ===============  ========
L (µm)  Vth n/p (mV)  vth at bias n/p (mV)  Trip (mV)  I (µA/µm)  gm/Id n/p (1/V)  Gm/Id (1/V)  Gm (µS/µm)  A     Cgg (fF/µm)  Cgs+Cgb (fF/µm)  fT (GHz)
======  ============  ====================  =========  =========  ===============  ===========  ==========  ====  ===========  ===============  ========
0.13    443/447       450/415               600        21.11      10.1/9.1         19.2         404.7       17.1  3.25         2.18             19.9
0.15    412/438       426/407               600        25.96      9.2/8.9          18.1         470.3       19.9  4.69         3.35             16.0
0.18    375/427       394/397               600        31.79      8.3/8.7          16.9         537.7       23.0  7.17         5.45             11.9
0.20    357/420       378/392               600        34.30      7.8/8.5          16.3         560.6       24.6  8.86         6.94             10.1
0.25    324/408       347/383               600        37.20      7.1/8.3          15.4         572.1       27.7  13.04        10.74            7.0
0.30    301/399       327/377               600        37.44      6.7/8.1          14.8         554.1       30.4  17.10        14.56            5.2
0.40    274/388       302/369               600        34.98      6.3/7.9          14.1         493.8       34.6  24.95        22.11            3.2
0.50    257/381       286/364               600        31.71      6.0/7.7          13.7         435.4       38.0  32.59        29.58            2.1
======  ============  ====================  =========  =========  ===============  ===========  ==========  ====  ===========  ===============  ========

Inverter at ss_cold
~~~~~~~~~~~~~~~~~~~

With the tt ratio the ss_cold trip voltage lies between 527 and 539 mV, against
VDD/2 = 540 mV.

======  ============  ====================  =========  =========  ===============  ===========  ==========  ====  ===========  ===============  ========
L (µm)  Vth n/p (mV)  vth at bias n/p (mV)  Trip (mV)  I (µA/µm)  gm/Id n/p (1/V)  Gm/Id (1/V)  Gm (µS/µm)  A     Cgg (fF/µm)  Cgs+Cgb (fF/µm)  fT (GHz)
======  ============  ====================  =========  =========  ===============  ===========  ==========  ====  ===========  ===============  ========
0.13    539/564       520/521               536        1.88       23.3/24.8        48.0         90.4        20.2  2.83         1.79             5.1
0.15    512/542       502/501               539        3.17       20.2/22.3        42.5         134.5       23.3  4.10         2.79             5.2
0.18    478/521       475/483               539        5.23       17.3/19.8        37.1         193.9       27.0  6.32         4.65             4.9
0.20    460/511       460/475               538        6.41       16.1/18.7        34.8         223.4       28.9  7.85         5.99             4.5
0.25    428/494       433/462               535        8.55       14.3/17.0        31.3         267.3       32.7  11.68        9.46             3.6
0.30    406/483       414/454               533        9.73       13.2/16.0        29.2         284.1       35.5  15.43        12.98            2.9
0.40    378/470       390/445               529        10.49      12.0/14.8        26.9         281.9       39.9  22.72        19.99            2.0
0.50    360/462       374/439               527        10.33      11.4/14.2        25.6         264.3       43.3  29.86        26.96            1.4
======  ============  ====================  =========  =========  ===============  ===========  ==========  ====  ===========  ===============  ========

Inverter sized for Gm = 10 mS at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The nMOS width is 10 mS divided by the ss_cold Gm per µm, rounded to 0.1 µm and split
into fingers of about 2 µm, and the pMOS is at the tt ratio. The deck simulates these
sizes at both corners, and Gm at ss_cold lands between 9.98 and 10.03 mS. "A with
RF" is Gm / (gdsn + gdsp + 1/RF) with RF = 900 Ω, the open-loop gain when the
feedback resistor is the only load. "RF Cgd pole" is 1 / (2π RF Cgd).

======  =======  =======  ===========  =========  ==============  ==========  ===============  ====  =========  =================
L (µm)  Wn (µm)  Wp (µm)  Fingers n/p  I tt (mA)  I ss_cold (mA)  Gm tt (mS)  Gm ss_cold (mS)  A tt  A ss_cold  A with RF ss_cold
======  =======  =======  ===========  =========  ==============  ==========  ===============  ====  =========  =================
0.13    110.6    178.0    55/88        2.34       0.208           44.8        10.01            17.1  20.2       6.23
0.15    74.3     172.7    37/86        1.93       0.236           35.0        10.00            19.9  23.3       6.49
0.18    51.6     169.6    26/85        1.64       0.269           27.8        9.99             23.1  27.0       6.75
0.20    44.8     170.3    22/84        1.54       0.288           25.1        10.03            24.6  28.9       6.88
0.25    37.4     177.0    19/90        1.39       0.319           21.4        9.98             27.7  32.7       7.05
0.30    35.2     188.0    18/96        1.32       0.342           19.5        9.98             30.5  35.6       7.17
0.40    35.5     214.8    18/109       1.24       0.372           17.5        10.00            34.6  39.9       7.35
0.50    37.8     244.0    19/123       1.20       0.390           16.5        9.99             38.0  43.4       7.45
======  =======  =======  ===========  =========  ==============  ==========  ===============  ====  =========  =================

======  ===========  ================  ====================  ================  ================  =========================  ==========
L (µm)  Cgg tt (fF)  Cgg ss_cold (fF)  Cgs+Cgb ss_cold (fF)  Cgd ss_cold (fF)  fT ss_cold (GHz)  RF Cgd pole ss_cold (GHz)  σVT n (mV)
======  ===========  ================  ====================  ================  ================  =========================  ==========
0.13    347          302               192                   110               5.3               1.61                       1.03
0.15    341          297               204                   94                5.4               1.89                       1.17
0.18    365          321               237                   84                5.0               2.12                       1.28
0.20    393          348               266                   81                4.6               2.17                       1.30
0.25    484          433               352                   81                3.7               2.17                       1.28
0.30    599          540               455                   85                2.9               2.08                       1.20
0.40    882          803               708                   96                2.0               1.85                       1.03
0.50    1228         1125              1017                  108               1.4               1.64                       0.90
======  ===========  ================  ====================  ================  ================  =========================  ==========

Consequences for the TIA
~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the self-biased inverter sits at the nMOS threshold. At 0.13 µm the trip
voltage (536 mV) is close to the model's vth at that bias (520 mV) and below the
constant-current Vth (539 mV). Gm/Id is 48 1/V there, and the current is 1.88 µA/µm
against 21.11 µA/µm at tt. Longer channels lower the nMOS
threshold through the halo implants, from 539 mV at 0.13 µm to 360 mV at 0.5 µm at
ss_cold. This raises the current per µm up to 0.4 µm and Gm per µm up to 0.3 µm, but
Cgg per µm grows faster, so Gm/Cgg is highest at 0.15 µm and falls to 1.4 GHz at
0.5 µm.

The 390 fF input node leaves 190 fF for the amplifier and wiring beside the 200 fF
photodiode. No length in the sweep meets this with 10 mS at ss_cold. The smallest Cgg
is 297 fF (0.15 µm) and the smallest Miller-free part is 192 fF (0.13 µm), both
before wiring. A self-biased inverter with 10 mS at ss_cold therefore cannot keep
the input node within 390 fF, and the TIA plan must relax the Gm target, the
capacitance budget or the bias of the core.

Cgd is placed across RF in the TIA. With 900 Ω it forms a feedback pole between 1.6
and 2.2 GHz at ss_cold for every length, below the 3.5 GHz target, so it must be
included in the loop design. Cgd is smallest at 0.20 and 0.25 µm (81 fF).

The intrinsic gain is at least 20 at ss_cold, so an open-loop gain near 5 is set by
the load. With RF as the only load, A is 6.23 to 7.45 at ss_cold.

An inverter sized at ss_cold has far more Gm at tt (35.0 mS at 0.15 µm and 44.8 mS at
0.13 µm). Longer channels narrow the spread (16.5 mS at 0.5 µm). The TIA loop
stability at tt must be checked with these values. The tt supply current of one such
inverter is 1.20 to 2.34 mA, depending on length.

Length for a Gm of 10 mS at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For an inverter sized at ss_cold, L = 0.15 µm gives the highest
Gm/Cgg at ss_cold and the lowest gate capacitance for 10 mS (297 fF), and it needs
74.3 µm and 1.93 mA at tt where 0.13 µm needs 110.6 µm and 2.34 mA, with more gain
(23.3 against 20.2 at ss_cold).

At 0.15 µm the inverter for Gm = 10 mS at ss_cold has Wn = 74.3 µm in 37 fingers and
Wp = 172.7 µm in 86 fingers (Wp/Wn = 2.324). Its nMOS σ(VT) is 1.17 mV.

===================  =====  =======
Quantity             tt     ss_cold
===================  =====  =======
Supply current (mA)  1.930  0.236
Trip voltage (mV)    600    539
Gm (mS)              34.95  10.00
A                    19.9   23.3
A with RF (900 Ω)    12.18  6.49
Cgg (fF)             341.0  297.2
Cgs+Cgb (fF)         245.2  203.8
Cgd (fF)             95.8   93.5
fT (GHz)             16.3   5.4
RF Cgd pole (GHz)    1.85   1.89
===================  =====  =======

Offset cancellation loop
------------------------

The loop senses the gain 2 outputs (g2p, g2n) through 21 kOhm of rppd each, which
keeps the OTA gate capacitance off the signal path. The photodiode side passes three
inverting stages up to g2p, the same parity as the TIA output tp, so the loop sign
did not change when the sense point moved. The OTA output drives the photodiode-side
steering gate (steer), and the dummy-side gate (gref) is held at sref through rg and
decoupled by cg. The integrating capacitor ci sits between the two gates, so an empty
capacitor starts the pair balanced and both gates carry the same supply ripple. With
light the photodiode-side gate rises, which also lifts the steering sources and keeps
the steering tail out of triode.

With 200 uA the photodiode half of the steering pair carries most of the tail, and its
drain (pdin) carries supply ripple. Near triode its output conductance turns that ripple
into a differential current that the dummy half does not match, which set the supply
rejection at ss_hot. The divider rgd lowers gref, the steering sources and the tail node
together, so the photodiode half keeps more drain voltage. A deeper divider puts the tail
into triode, and longer steering devices raise their saturation voltage, so both lose.

The OTA is a current-mirror OTA whose only high-impedance node is its output. The input
pair carries about 90 nA per unit from a 1.4 µA tail into the pMOS diode loads ol1 (node
od, gate ib) and ol2 (node oe, gate ia). Eight short pMOS units on each diode node copy
one eighth of the load current. om1 sources the copy of od into integ, and om2
feeds the copy of oe into a cascoded nMOS mirror (on1 and oc1 as the diode, on2 and oc2 as
the output), which sinks it from integ. The output pole stays on ci, as with a
five-transistor OTA, but the output swings from below 0.45 V to within 0.25 V of vdd
whatever the input level. This matters because the gain 2 outputs sit at 0.53 V to 0.65 V,
while integ must reach from 0.53 V in the dark up to 0.85 V at ss_cold with 200 µA.

The DC gain is the input pair's gm/Id times the Early voltage of the om1 units at their
source-drain voltage. It is lowest near the top of the swing at ss_hot, where om1 keeps
0.265 V and a gm/gds near 440. The mirror ratio sets the loop transconductance.
Degeneration would lower the gain by the same factor, so the pair has none. Each diode
load is eight fingers of the copy unit's own width and length, and om1 and om2 are the
same units, so both sides share one ratio of 1:8. It measures 0.125 to 0.126 at the four
corners. The sink units are 0.15 µm wide to keep their gate voltage near 0.17 V at ss_hot,
where 2 µm units sat at 66 mV and left the diode side out of saturation. oc1 biases the
cascodes from the same current, so the drains of on1 and on2 sit within 4 mV of each
other.

The copies and the sink mirror are short because every device of the OTA lies inside the
loop, about a decade above its crossing. In weak inversion the transit time of a channel
grows with the square of its length and does not fall with current. Copies of 1 µm by
16 µm delayed their drain current by about 100 ns, and together with the 8 µm sink mirror
and the diode nodes they took the loop's phase to -146° at 0.8 MHz at ff_cold. The margin
at the crossing stayed at 76°, but 1/(1 + T) and with it the transimpedance rose by
1.7 dB near 750 kHz. With 4 µm copies and sink units the rise is at most 0.44 dB, and the
design failures page has the trace. The price is OTA gain, which fell from 606 to 512 at
ss_hot and from 883 to 541 at ss_cold without mismatch.

==========  ===============  ================  =====  ============================================
Block       Device           Size (µm)         Units  Reason
==========  ===============  ================  =====  ============================================
OTA         input pair       4/4               8 + 8  weak inversion, tail node above 0.25 V at ss_cold
OTA         diode loads      2/4, 8 fingers    8 + 8  eight copy units, one ratio at every corner
OTA         copies           0.25/4            8 + 8  transit delay far above the loop crossing
OTA         sink mirror      0.15/4            8 + 8  gate voltage near 0.17 V at ss_hot, short
OTA         sink cascodes    0.15/4            8 + 8  biased from the diode side of the mirror
OTA         tail             1/10              1      1.36 uA to 1.64 uA from nbias
OTA         input isolation  rppd 0.5/40       1 + 1  about 21 kOhm ahead of each OTA input
integrator  ci               cap_cmim 56 x 56  1      4.7 pF between the steering gates
integrator  rg               rppd 0.5/8        1      reference gate from sref
integrator  cg               cap_cmim 20 x 20  1      0.6 pF on the reference gate
integrator  rgd              rppd 0.5/250      1      divider with rg, lowers the reference gate
centring    pMOS sources     2.5/1             10+10  five tail units of current per side
centring    degeneration     rppd 1/8          1 + 1  about 0.16 V at 66 uA, lowers the centring noise
centring    reference diode  2.5/1             2      pref, one tail unit of current
centring    reference rppd   rppd 1/40         1      five times the centring resistance
centring    pref decoupling  cap_cmim 20 x 20  1      holds pref to vss above about 20 MHz
centring    tail replica     2/1               1      one tail unit on nbias
centring    steer replica    3/0.25            1      on gref, puts the replica drain at the tail node
centring    replica rppd     rppd 1/7.5        1      the degeneration drop at one tail unit
steering    pair             3/0.25            8 + 8  unchanged from the first cut
steering    degeneration     rppd 1/1          1 + 1  unchanged
steering    tail             2/1               15     on nbias, in triode (design failures page)
==========  ===============  ================  =====  ============================================

One unit of each OTA device, without mismatch, from a copy of the offset testbench with
device probes (schematic). Drain-source voltages are magnitudes. Where two are given,
they are for 0 and 200 µA.

======  ==========  =============  ============  ==============  ==============  ================
Device  tt Id (nA)  tt VDS (V)     tt Vdsat (V)  ss_hot Id (nA)  ss_hot VDS (V)  ss_hot Vdsat (V)
======  ==========  =============  ============  ==============  ==============  ================
oi1     90.3        0.428, 0.438   0.109         85.2            0.329, 0.339    0.143
ol1     90.3        0.363          0.116         85.2            0.350           0.150
om1     11.4        0.629, 0.428   0.116         10.7            0.510, 0.265    0.150
om2     11.4        0.788          0.116         10.7            0.701           0.150
on1     11.4        0.189          0.114         10.7            0.174           0.149
on2     11.4        0.190, 0.192   0.114         10.7            0.176, 0.178    0.149
oc1     11.4        0.213          0.114         10.7            0.199           0.149
oc2     11.4        0.371, 0.570   0.114         10.7            0.389, 0.632    0.148
ot      1443        0.400, 0.389   0.264         1361            0.396, 0.385    0.343
======  ==========  =============  ============  ==============  ==============  ================

The centring sources take their current from a replica of one tail unit. The replica sits on
nbias under one rppd of 7.5 times the degeneration and one steering unit whose gate is gref,
so its drain sits where the tail's drain sits at no light and it carries the tail's real
current per unit, which the tail in triode sets below its nominal 20 µA. That current feeds a
pMOS diode of two units (pref), and ten units of the same size on each side copy five times
it into pdin and dmin. The common-mode current through each RF is then the centring current
less half the tail, about -35 µA in the dark. The triode tail rises with the tail node as the
photocurrent grows, so it takes up part of the photocurrent's common mode, and the RF current
reaches about +40 µA at 200 µA (``offset`` testbench without mismatch, core extracted, other cells
schematic, -38 µA to +41 µA over the four corners). The centring units and the pMOS diode are degenerated by rppd
at the same drop, so the ratio holds and the centring noise falls. The ``offset`` testbench
prints the RF current and the saturation margin of every tail and steering unit over the
photocurrent sweep.

The loop corner follows Gm/ci times the steering transconductance, RF and the gain of
the two post-amplifier stages. The AC coupling into the followers (about 96 kHz) keeps
the low corner above 60 kHz at every corner on its own.

The project's rows on the loop gave the following with the core extracted and without
mismatch (``signoff sim`` with ``--samples 0``). The columns are taken at 0 and 200 µA, the
low corner and the rise also at 100 µA, and the start-up at 200 µA. The rise is the largest
rise of the transimpedance above its 100 MHz value below 30 MHz, read from the ``ac``
table.

=======  ========  =============  ==============  ============  ==========  =========  ==========
Corner   OTA gain  Gain 2 offset  Integrator      Loop margin   Low corner  Rise (dB)  Start-up
                   (mV)           margin (V)      (°)           (kHz)                  (µs)
=======  ========  =============  ==============  ============  ==========  =========  ==========
tt       1016      0.26           0.428           87.9 to 88.6  136 to 151  0.30       6.6
ss_cold  541       0.21           0.253           87.2 to 88.1  167 to 185  0.44       5.6
ss_hot   512       0.48           0.265           88.6 to 89.2  96 to 103   0.23       9.2
ff_cold  1332      0.22           0.542           87.0 to 88.0  186 to 213  0.39       4.6
=======  ========  =============  ==============  ============  ==========  =========  ==========

With 30 mismatch samples at ss_hot the ``offset`` testbench gives at worst an OTA gain of
454, 5.73 mV at the gain 2 outputs, 6.09 mV at the outputs and 0.250 V of integrator
margin, against 532, 3.42 mV and 0.249 V in the whole run of e67fa1a with the 16 µm copies.
The smaller copies and sink units match less well, which is the likely cause of the larger
gain 2 offset. The ``psrr`` testbench with 30 samples at ss_hot gives -27.49 dB at worst
(sample 26, 200 µA), against -27.53 dB in that run. The other corners have not been rerun
with mismatch since the change.
