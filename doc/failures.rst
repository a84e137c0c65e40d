Design failures
===============

Each entry is a failure met while the channel was built, with its cause and the fix or the state it was
left in. The capacitances of the first entry, the TIA-only bandwidths of the fourth and the node voltages of the fifth
and sixth come from short scratch decks run during design (the cell alone with the kit's corner models),
which are not kept in the project. The other figures come from ``signoff sim`` runs of the testbench named
in the entry (``ac`` unless another is named) on the schematic.

Dummy capacitor in depletion
----------------------------

The dummy's pMOS capacitor, gate at vpd and n-well at the dummy node, sees only 0.56 V to 0.7 V of
gate-to-well voltage. That is below its flat-band voltage, so it works in depletion and not in accumulation.
Its capacitance falls 22 % at ss_cold and rises 14 % at ff_cold, more than the cap_cmim moves the other way.
The mix was set from simulation at the four corners: 8 pMOS units of 2 um by 1 um (77 fF at tt), 103 fF of
cap_cmim and the n-well junction (20 fF). The sum stays within 3.5 % of 200 fF at every corner, where a
70 % MOS share would have been 6 % off at ss_cold.

N-well junction refused as a kit subcircuit
-------------------------------------------

The n-well junction was first drawn as the kit's ``ddnwpsub`` diode, which the sign-off tool rejects as a
subcircuit missing from the cell. It is now the kit's ``isolbox`` with its inner p-well terminal tied to the
n-well, which shorts the inner diode and leaves the same n-well to substrate junction.

Transimpedance collapse at ss_cold
----------------------------------

At ss_cold (1.08 V, -40 C) the self-biased inverters sit below threshold. The TIA keeps most of its
transimpedance because RF sets it, but each gain stage's Gm falls about ten times while its resistive load
stays, so the differential transimpedance drops from 60 dBOhm at tt to 36 dBOhm. The gain and bandwidth rows
stay open at ss_cold and ss_hot. The next attempts are forward bias of the pMOS wells from the bias cell,
referenced to vdd, and a gain stage whose differential load scales with the inverter's own Gm.

TIA bandwidth independent of width
----------------------------------

With the whole channel at tt, the TIA stayed near 2.4 GHz for nMOS widths from 16 um to 40 um, and wider
devices were slower, because Cgg and Cgd grow with Gm. The bandwidth was recovered in the post-amplifier
instead: wider transconductors (1.5 um and 3 um units) with a 290 Ohm feedback resistor give a pole near
5.5 GHz at the same gain. The channel then reaches 1.79 GHz at tt with 200 uA.

Supply leak without mismatch
----------------------------

Even with no mismatch (``psrr`` with ``--samples 0``), the supply gain at tt was -34 dB at 1 MHz. The offset loop left about 2 mV between
the TIA outputs, so the two halves of each later stage sat at different input levels, and an inverter's
supply gain depends on its input level. With mismatch the same mechanism, carried by random offsets,
reaches -9 dB at ff_cold in the worst of 30 samples. The supply rejection row stays open.

Offset loop out of range at ss_cold
-----------------------------------

At ss_cold with 200 uA the OTA output ran into its upper limit before the steering pair had moved 250 uA to
the photodiode side, so the loop gain never reached unity and the ``stb`` testbench found no crossing.
The steering pair was made wider (3 um units) with less degeneration (about 350 Ohm), and its reference was
lowered by 40 mV. The loop now crosses unity at every corner with at least 91 degrees of margin.

PRBS run shorter than the measurement
-------------------------------------

The first PRBS testbench stopped at 103 ns, short of the second pattern period plus the 2 ns delay scan of
the eye measurement, which refused the file. The run now ends at 104.5 ns.

Cross-coupled inverters on the wrong node
-----------------------------------------

The first netlist of the ratio gain stage took the gate of each cross-coupled inverter from the other half's
input instead of its output. The pair then subtracted from the transconductor, and each stage gave a
differential gain of 0.17 to 0.19 and a common-mode gain near 1 at every corner (scratch deck of the whole
channel, iavg = 100 uA). With the gates on the other half's output the stage gain is 1.0 to 1.06 and the
common-mode gain 0.40 to 0.43 with the same sizes.

Load peaking spread over the corners
------------------------------------

With rppd alone in the load inverter's gate, no single value served every corner, because the load's Gm
spreads about eight times from ss_cold to ff_cold and the peaking follows the product of Gm and the gate
resistance. The figures are from the scratch channel deck at iavg = 100 uA:

=====================  ======================  ======================
Gate resistance        ss_cold bandwidth       ff_cold peaking
=====================  ======================  ======================
about 130 Ohm          0.88 GHz                none
about 500 Ohm          1.36 GHz                9.5 dB
about 2 kOhm           1.81 GHz, 9.7 dB peak   33 dB
=====================  ======================  ======================

The cross-coupled pair makes it worse, because the load's conductance falls toward 1/R at high frequency
while the pair's negative conductance stays. Eight nMOS units with the gate at vdd now shunt each gate
resistor. They are off at ss_cold, where the peaking is wanted, and conduct at tt and ff_cold. The channel
peaking is then at most 0.92 dB at every corner and photocurrent.

Noise at ss_hot
---------------

The first ratio design (16 transconductor units, RF of 970 Ohm) measured 0.855 uA at ss_hot with
200 uA (``noise``), against the specification's 0.8 uA. A breakdown by device showed the load gate
resistors and their shunts at 25 % of the noise power and the two RF at 15 %, the rest spread over the
inverters and the offset loop. Raising the transconductor to 17 units and RF to about 1.06 kOhm brought it
to 0.759 uA. A cap_cmim from each load gate to vss, meant to filter the gate resistor noise, was tried
first and rejected, because it raised the peaking to 4 dB to 8 dB at every corner.

Shunt split into narrow units
-----------------------------

The gate-resistor shunt was first four units of 5 um. Split into eight units of 2.5 um, so that each half
has eight instances, it conducted less, because the narrow units have a higher threshold, and the channel
peaking at tt with 200 uA rose from 0.69 dB to 1.29 dB (``benches/wellbias.sp``). Eight units of 3 um with
the gate resistor shortened from 0.95 um to 0.93 um hold the peaking at 0.92 dB or less at every corner.

Common-mode gain with 18 transconductor units
---------------------------------------------

With 18 transconductor units against 24 load and 12 cross-coupled units, the common-mode gain of gain
stage 1 reached 0.499 at ss_cold with no photocurrent (scratch channel deck), too close to the 0.5 target.
17 units give 0.454 there (``stb``).

Well bias over its range
------------------------

A 2 um pMOS diode in the bias cell set 0.535 V of forward bias at ss_cold, and a 2.5 um diode 0.517 V,
both beyond the 0.5 V allowed for vnw. The diode is 4 um wide, which gives 0.485 V at ss_cold and 0.41 V
to 0.44 V at the other corners (``benches/wellbias.sp``).

Bandwidth at ss_cold
--------------------

The bandwidth row is still missed at ss_cold. Each attempt below was run with the ``ac`` testbench at
ss_cold on the schematic, or with the scratch channel deck where marked.

#. Ratio gain stages with the TIA of the first cut (8 units at 0.18 um, RF of 970 Ohm) and 0.44 V of
   forward bias: 1.62 GHz to 1.66 GHz. The TIA alone reached 1.61 GHz, so the TIA limits the channel.
#. A larger gate resistance in the loads (about 0.9 kOhm, with the shunts): 1.86 GHz (scratch), but 3.5 dB
   of peaking at ss_cold and 1.3 dB at tt and ss_hot, and more noise. Rejected.
#. A TIA of 12 units with the nMOS at 0.25 um, where its threshold is lower, and 0.485 V of forward bias:
   the TIA alone reached 1.65 GHz and the channel 1.67 GHz at 1 dB of peaking (scratch). The changes for
   noise at ss_hot (RF of 1.06 kOhm, 17 transconductor units) and the rail filter then took it back to
   1.62 GHz to 1.64 GHz. With 0.517 V of forward bias, beyond the allowed range, it reached 1.74 GHz.

Wider gain-stage pMOS units (2 um) were also tried after the three attempts: 1.74 GHz at ss_cold with
200 uA (scratch), but 2.1 dB of peaking there, 3.0 dB at tt and a common-mode gain of 0.51. With 16
transconductor units and a shorter gate resistor to hold the peaking, the bandwidth fell back to 1.60 GHz
to 1.65 GHz.

The best figure that keeps every other target is 1.62 GHz at iavg = 0, about 8 % short of 1.75 GHz. The
inverters at 1.08 V and -40 C sit within about 100 mV of threshold (the gain 1 transconductor nMOS at
43 mV of Vgs - Vth), and the forward bias that the 0.5 V limit allows is already used.
