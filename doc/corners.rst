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
testbenches at every crossing, ``wells`` as well, and ``prbs`` at four of them. The configuration includes the channel's own,
so the core is simulated from its extracted layout and every other cell from its schematic, with no
mismatch. The verdict of each row at each crossing is signoff's, and the script writes it to
``runs/crossed.csv``, with every printed figure in ``runs/crossed_figures.csv``. The run below was made on
the circuits of commit c967b3a, with the body bias, on 3 workers and took 76 minutes beside a CI run.

Crossings
---------

The passive corner applies to rppd, cap_cmim and the bipolar models together. vpd is set to the corner's vdd
value.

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
The eye is the lowest of 0, 100 and 200 µA, from ``prbs`` at the four crossings where it ran. The junction
column is the ``wells`` testbench's largest junction and bipolar current against drain current.

=================  ===========  ===========  ============  ===========  ===========  ===========  ===========  =============  ===========  ============
Corner             Zt (dBOhm)   BW (GHz)     Peaking (dB)  Load PM (°)  TIA PM (°)   Loop PM (°)  Noise (µA)   Start-up (µs)  Eye (%)      Junction (%)
=================  ===========  ===========  ============  ===========  ===========  ===========  ===========  =============  ===========  ============
ff_hot_lv_wcs      58.2         2.20         0.15          63.8         69.0         89.2         0.689        7.26                        0.019       
ff_hot_lv_bcs      56.5 (x)     2.31         0.14          65.6         68.3         89.3         0.760        1.34           99.2         0.018       
ff_cold_lv_bcs     58.0         3.19         1.74 (x)      55.4         65.8         87.6         0.554        4.78                        0.000       
ss_cold_lv_bcs     58.3         1.75 (x)     0.38          63.4         63.4         87.7         0.647        0.87           98.8         0.003       
ss_hot_hv_wcs      59.2         2.14         0.19          63.9         66.7         88.7         0.667        8.66                        0.291       
ff_cold_hv_wcs     59.6         3.15         0.34          55.8         70.1         87.5         0.474        6.81                        0.000       
ff_hot_hv_bcs      56.4 (x)     2.40         0.14          67.6         70.7         89.3         0.718        1.22                        0.011       
sf_cold_lv_wcs     59.9         2.77         4.24 (x)      50.3         64.3         87.6         0.529        6.66           85.5         0.000       
sf_typ             58.8         3.34         2.82 (x)      51.5         65.7         88.2         0.598        6.36                        0.000       
sf_cold_hv_wcs     60.0         4.12         3.89 (x)      45.6         67.0         87.4         0.489        6.38                        0.000       
sf_hot_lv_wcs      58.6         2.48         1.55 (x)      57.0         66.5         88.8         0.707        8.40                        0.045       
fs_cold_lv_wcs     59.8         2.21         0.61          60.2         64.9         87.6         0.527        7.19           97.8         0.000       
fs_typ             58.7         2.27         0.26          64.8         66.3         88.2         0.589        6.46                        0.005       
fs_hot_hv_bcs      56.8 (x)     2.10         0.16          70.9         68.5         89.0         0.724        1.26                        0.107       
tt_hot_lv          57.7         2.11         0.29          63.8         66.6         88.9         0.746        5.97                        0.093       
tt_cold_hv         59.1         3.41         1.00 (x)      54.5         67.1         87.5         0.504        5.58                        0.000       
=================  ===========  ===========  ============  ===========  ===========  ===========  ===========  =============  ===========  ============

The low corner (at most 197 kHz), the common-mode gains (at most 0.456), the gain 2 settling (at most
14.3 µs), the load loop margin (at least 45.6° at sf_cold_hv_wcs), the well junction ratio (at most 0.29 %)
and the bit errors (none) hold at every crossing. The offset, integrator, OTA gain and supply rows are held
on 30 mismatch samples at the sign-off corners only, so at the crossings their mismatch-free values are
given here: the gain 2 offset reads at most 9.78 mV (ff_hot_lv_wcs, against 20 mV), the integrator stays at
least 0.292 V from the rails (sf_cold_lv_wcs), and the supply-to-output gain is at most -34.0 dB
(sf_cold_hv_wcs). The steering units' margin reads -2.6 mV at ff_hot_lv_wcs, where the sign-off corners keep
at least 11 mV. The forward bias of the n-wells falls to 0.37 V and 0.39 V at ff_hot_lv_bcs and reaches
0.71 V (TIA wells) at ss_cold_lv_bcs.

What was missed
---------------

Transimpedance falls below 57 dBOhm at the fast hot crossings with bcs passives and 200 µA: 56.37 dBOhm at
ff_hot_hv_bcs, 56.46 at ff_hot_lv_bcs and 56.83 at fs_hot_hv_bcs. RF of 0.90 kOhm, which the bandwidth at
ss_hot needs, is at its smallest there.

Bandwidth at ss_cold_lv_bcs reads 1.746 GHz with no photocurrent, against 1.75 GHz, where the sign-off
corners give at least 1.809 GHz.

Peaking above 1 dB remains on the sf process (4.24 dB at sf_cold_lv_wcs, 3.89 dB at sf_cold_hv_wcs, 2.82 dB
at sf_typ, 1.55 dB at sf_hot_lv_wcs), at ff_cold_lv_bcs (1.74 dB) and at tt_cold_hv (1.004 dB). The gate
shunts follow the nMOS alone (``doc/failures.rst``, Gain-stage loads on the sf process).

The vnwt regulator moves by 14.0 mV at ff_hot_lv_wcs, 12.8 mV at ff_hot_hv_bcs and 11.0 mV at
ff_hot_lv_bcs with 50 µA pushed into vnwt, against the project's 10 mV. The cause has not been traced.

The loop OTA's in-circuit gain falls below the project's 300 at the fast, hot crossings, without mismatch:
246 at ff_hot_lv_bcs, 254 at ff_hot_lv_wcs and 266 at ff_hot_hv_bcs. Its short copies have a low Early
voltage when hot. The loop still holds the gain 2 offset to 9.78 mV there.

Each of these stands in ``signoff/pending`` under a key of its own. The load loop margin on the sf process,
listed there before the body bias, is now met (45.6° at sf_cold_hv_wcs).
