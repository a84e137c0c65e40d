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
commit 03f983a with 4 workers and took 51 minutes.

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
ff_hot_lv_wcs      59.1        2.09      0.66          61.4         68.9        84.4         0.673       8.72
ff_hot_lv_bcs      57.5        2.27      0.59          62.9         68.2        84.5         0.734       4.68           98.8
ff_cold_lv_bcs     59.1        3.04      3.76 (x)      48.6         65.2        76.5         0.554       4.59
ss_cold_lv_bcs     59.2        1.46 (x)  1.67 (x)      62.3         64.6        77.9         0.697       4.52           96.8
ss_hot_hv_wcs      60.1        1.97      0.75          61.7         66.5        83.5         0.657       8.87
ff_cold_hv_wcs     60.3        2.79      1.73 (x)      51.4         69.3        76.2         0.479       6.39
ff_hot_hv_bcs      57.3        2.27      0.59          67.6         70.4        84.2         0.691       1.10
sf_cold_lv_wcs     61.1        2.50      6.30 (x)      47.9         64.0        77.0         0.535       6.39           77.4
sf_typ             59.8        3.18      5.39 (x)      44.8 (x)     65.1        80.1         0.598       6.20
sf_cold_hv_wcs     60.9        3.70      7.39 (x)      36.1 (x)     66.0        76.1         0.494       6.11
sf_hot_lv_wcs      59.7        2.46      3.27 (x)      52.7         66.3        83.8         0.696       8.69
fs_cold_lv_wcs     61.0        1.91      1.60 (x)      55.8         64.6        77.5         0.536       7.02           97.0
fs_typ             59.6        2.05      1.14 (x)      63.3         66.1        80.5         0.589       6.49
fs_hot_hv_bcs      57.8        1.98      0.62          71.7         68.3        84.0         0.698       5.37
tt_hot_lv          58.8        2.05      0.94          60.0         66.6        84.0         0.732       7.24
tt_cold_hv         59.9        3.14      2.22 (x)      48.2         66.3        76.4         0.511       5.40
=================  ==========  ========  ============  ===========  ==========  ===========  ==========  =============  =======

The low corner (at most 194 kHz), the common-mode gains (at most 0.473), the gain 2 settling (at most
9.8 µs) and the bit errors (none) hold at every crossing. Without mismatch the offset rows read at most
3.96 mV at the gain 2 outputs (ff_hot_lv_wcs), the integrator stays at least 0.265 V from the rails
(sf_cold_lv_wcs), and the supply-to-output gain is at most -33.3 dB (sf_cold_hv_wcs). The loop OTA's
gain falls to 378 at ff_hot_lv_bcs and 384 at ff_hot_lv_wcs, which is the least margin to its 300 found
here. These rows are held on 30 mismatch samples at the sign-off corners only, so at the crossings the
figures above are their mismatch-free values. Zt comes closest to its limit at ff_hot_hv_bcs (57.3 dBOhm,
against 57), where the small rppd of the bcs corner sets the TIA's feedback resistance.

What was missed
---------------

Bandwidth at ss_cold_lv_bcs (1.46 GHz) is the ss_cold shortfall of the sign-off corners, slightly worse
because the bcs rppd lowers the TIA's feedback resistance and the load peaking. It stands with the bw row
in ``signoff/pending``.

Peaking above 1 dB at eleven crossings is the zt_peaking row's miss, already pending. It is largest on the
sf process (7.39 dB at sf_cold_hv_wcs) and at the cold, fast crossings.

The load loop margin of the gain stages (postamp_stability, at least 45°) is missed on the sf process:
44.8° at sf_typ and 36.1° at sf_cold_hv_wcs, both with 200 µA. The sign-off corners give at least
52.7°. This is the new find of the crossed runs, and it stands in ``signoff/pending`` under its own key.
Its cause and the trial behind it are in ``doc/failures.rst`` (Gain-stage loads on the sf process).

At sf_cold_lv_wcs the PRBS eye opens 77.4 %, the lowest found, against the function row's 60 %, with no
bit errors. The ringing of the loads above is what closes it.
