Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix or the state it was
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

Dummy n-well junction not comparable
------------------------------------

The first LVS of the drawn core stopped on the schematic, because the dummy's n-well junction Xjd is an
``isolbox``. Magic extracts no device and no capacitance from a plain n-well, and the sign-off comparison
has no isolbox device, so neither LVS nor extraction runs on ``signoff/core.toml``. With Xjd left out of a
copy of the schematic the drawn core matches. The rows stay in ``signoff/pending`` until the schematic
drops the isolbox and the junction capacitance is supplied another way.

Common-mode line shorted to ground
----------------------------------

The first layout joined the two gain-stage rppd at the height of the top vss rail, where the cm1 line on
Metal2 ran through the rail's via stacks. The extraction reported the ports vss and cm1 shorted. The
resistors now start 0.8 um above the stack, so cm1 runs clear of the rail.

Resistor implants too close
---------------------------

With rd placed 0.9 um below rfn, the pSD and EXTBlock of the two resistors stood 0.24 um apart, under the
0.31 um of pSD.b and EXTB.b. The gap is now 1.3 um. The same slip is kept as the planted layout fault.

Lone via pads under the minimum area
------------------------------------

Single-cut via stacks at spine ends that no track reaches left islands of Metal2, Metal3 and Metal4 under
the 0.144 um2 of M2.d, M3.d and M4.d. Those stacks are now 2 by 2. Where such a stack landed on a track that
already had its own Via2, the two broke V2.b (0.22 um), so the track's own via is left out there.

Differential tracks cost TIA bandwidth
--------------------------------------

With tp and tn on adjacent Metal2 tracks across the 63 um arrays, the extracted coupling between them was
22 fF and the TIA bandwidth at ss_cold fell from 1.52 GHz (schematic) to 1.38 GHz. A vss shield track
between the halves and on both sides of them added more to ground than it removed and gave 1.29 GHz. The
tracks are now two pitches apart with nothing between them (1.46 GHz), and they exchange places at the
array centre, because without the twist tn had 19.5 fF to vdd against 13.1 fF for tp. With the twist the
figures are 15.8 fF and 17.0 fF and the bandwidth is 1.44 GHz. All figures are from the ``core`` testbench
at ss_cold on the extraction against the schematic without Xjd.

Tap turned into a pnp
---------------------

In the dummy well drawn to the size of Xjd, an ntap1 0.8 um tall between the two rows of capacitor units
reached 0.01 um into the pSD that the pMOS PCell draws 0.3 um beyond its active. Part of the tap became p+
inside the tap's nBuLay, and Magic extracted a pnpMPA on dmx that the schematic does not have. The taps are
now 0.6 um tall.

Off-grid placement
------------------

Spreading four capacitor units evenly across the 10 um dummy well gave a gap off the 5 nm grid, and the
kit's DRC reported every layer of those units as off grid. The gap is now rounded down to the grid.
