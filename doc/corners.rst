Crossed corners
===============

The sign-off corners (tt, ss_cold, ss_hot and ff_cold) pair slow devices with a low supply and fast
devices with a high supply and cold. The channel was also run at sixteen crossings that the
specification's ranges allow and the sign-off corners leave out: fast devices hot at 1.08 V, slow devices
at 1.32 V, fast devices against slow passives and slow devices against fast ones, the skewed sf and fs
processes (slow nMOS with fast pMOS, and the reverse), and typical devices at the ends of supply and
temperature. The sign-off corners themselves are unchanged.

``make crossed`` runs ``benches/crossed.py``, which calls ``signoff sim benches/crossed.toml BENCH
--corner C --samples 0`` for the ``ac``, ``stb``, ``offset``, ``startup``, ``psrr`` and ``noise``
testbenches at every crossing, and ``prbs`` at four of them. The configuration includes the channel's own,
so the core is simulated from its extracted layout and every other cell from its schematic, with no
mismatch. The verdict of each row at each crossing is signoff's, and the script writes it to
``runs/crossed.csv``, with every printed figure in ``runs/crossed_figures.csv``. The run below was made on
the circuits of commit 89e250c with 4 workers and took 53 minutes, part of it beside other runs.

Crossings
---------

The passive corner applies to rppd, cap_cmim and the bipolar models together. vpd follows vdd.

=================  =======  =======  =========  ========
Corner             Process  vdd (V)  Temp (°C)  Passives
=================  =======  =======  =========  ========
ff_hot_lv_wcs      ff       1.08     125        wcs
ff_hot_lv_bcs      ff       1.08     125        bcs
ff_cold_lv_bcs     ff       1.08     -40        bcs
ss_cold_lv_bcs     ss       1.08     -40        bcs
ss_hot_hv_wcs      ss       1.32     125        wcs
ff_cold_hv_wcs     ff       1.32     -40        wcs
ff_hot_hv_bcs      ff       1.32     125        bcs
sf_cold_lv_wcs     sf       1.08     -40        wcs
sf_typ             sf       1.2      27         typical
sf_cold_hv_wcs     sf       1.32     -40        wcs
sf_hot_lv_wcs      sf       1.08     125        wcs
fs_cold_lv_wcs     fs       1.08     -40        wcs
fs_typ             fs       1.2      27         typical
fs_hot_hv_bcs      fs       1.32     125        bcs
tt_hot_lv          tt       1.08     125        typical
tt_cold_hv         tt       1.32     -40        typical
=================  =======  =======  =========  ========

Results
-------

Each figure is the worst over the photocurrents that its row names (0, 100 and 200 µA for the ``ac``
rows, 0 and 200 µA for the others, 200 µA for noise). An (x) marks a row that signoff printed as missed.
The eye is the lowest of 0, 100 and 200 µA, from ``prbs`` at the four crossings where it ran.

=================  ==========  ========  ============  ===========  ==========  ===========  ==========  =============  =======
Corner             Zt (dBOhm)  BW (GHz)  Peaking (dB)  Load PM (°)  TIA PM (°)  Loop PM (°)  Noise (µA)  Start-up (µs)  Eye (%)
=================  ==========  ========  ============  ===========  ==========  ===========  ==========  =============  =======
ff_hot_lv_wcs      59.1        2.10      0.44          61.5         68.9        89.0         0.676       8.80
ff_hot_lv_bcs      57.5        2.28      0.43          62.9         68.2        89.1         0.736       1.30           98.7
ff_cold_lv_bcs     59.2        3.04      3.76 (x)      48.6         65.2        87.2         0.554       4.90
ss_cold_lv_bcs     59.2        1.46 (x)  0.54          62.3         64.6        87.3         0.697       4.69           96.9
ss_hot_hv_wcs      60.1        1.97      0.40          61.7         66.5        88.5         0.657       8.95
ff_cold_hv_wcs     60.3        2.79      0.56          51.4         69.3        87.1         0.479       6.90
ff_hot_hv_bcs      57.3        2.27      0.16          67.6         70.4        89.0         0.694       1.17
sf_cold_lv_wcs     61.1        2.50      6.30 (x)      47.9         64.0        87.2         0.535       6.82           77.3
sf_typ             59.8        3.17      5.39 (x)      44.8 (x)     65.1        87.8         0.598       6.49
sf_cold_hv_wcs     60.9        3.70      7.38 (x)      36.1 (x)     66.0        87.0         0.494       6.50
sf_hot_lv_wcs      59.7        2.46      3.27 (x)      52.7         66.4        88.6         0.696       8.89
fs_cold_lv_wcs     61.0        1.91      1.54 (x)      55.8         64.6        87.2         0.536       7.34           97.0
fs_typ             59.6        2.05      0.31          63.3         66.1        87.9         0.589       6.63
fs_hot_hv_bcs      57.8        1.98      0.19          71.8         68.3        88.8         0.699       1.20
tt_hot_lv          58.8        2.05      0.94          60.0         66.6        88.7         0.732       7.16
tt_cold_hv         59.9        3.14      2.22 (x)      48.2         66.3        87.0         0.511       5.65
=================  ==========  ========  ============  ===========  ==========  ===========  ==========  =============  =======

The low corner (at most 213 kHz), the common-mode gains (at most 0.473), the gain 2 settling (at most
13.5 µs) and the bit errors (none) hold at every crossing. The offset, integrator, OTA gain and supply rows
are held on 30 mismatch samples at the sign-off corners only, so at the crossings their mismatch-free values
are given here: the gain 2 offset
reads at most 9.85 mV (ff_hot_lv_wcs, against 20 mV), the integrator stays at least 0.265 V from the rails
(sf_cold_lv_wcs), and the supply-to-output gain is at most -33.4 dB (sf_cold_hv_wcs). Zt comes closest to
its limit at ff_hot_hv_bcs (57.3 dBOhm, against 57), where the small rppd of the bcs corner sets the TIA's
feedback resistance.

What was missed
---------------

Bandwidth at ss_cold_lv_bcs (1.46 GHz) is the ss_cold shortfall of the sign-off corners, slightly worse
because the bcs rppd lowers the TIA's feedback resistance and the load peaking. It stands with the bw row
in ``signoff/pending``.

Peaking above 1 dB at seven crossings is the zt_peaking row's miss, already pending. It is largest on the
sf process (7.38 dB at sf_cold_hv_wcs) and at the cold, fast crossings.

The load loop margin of the gain stages (postamp_stability, at least 45°) is missed on the sf process:
44.8° at sf_typ and 36.1° at sf_cold_hv_wcs, both with 200 µA. The sign-off corners give at least
52.7°. It stands in ``signoff/pending`` under its own key. Its cause and the trial behind it are in
``doc/failures.rst`` (Gain-stage loads on the sf process).

The loop OTA's in-circuit gain falls below the project's 300 at the fast, hot crossings, without mismatch:
251 at ff_hot_lv_bcs, 258 at ff_hot_lv_wcs and 272 at ff_hot_hv_bcs. Its short 0.25/4 copies, chosen to
remove the loop's rise near 750 kHz, have a low Early voltage when hot. The loop still holds the gain 2
offset to 9.85 mV there. This also stands in ``signoff/pending`` under its own key.

At sf_cold_lv_wcs the PRBS eye opens 77.3 %, the lowest found, against the function row's 60 %, with no
bit errors. The ringing of the loads above is what closes it.
