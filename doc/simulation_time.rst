Simulation time
===============

A whole ``.ci/run`` must finish within CI's limit of 120 minutes on a machine that may have only 2 cores,
so its processes may sum to at most about 160 CPU-minutes. ``.ci/run`` prints the CPU time of every process
that it waited for at its end. Each testbench of the channel has a budget below, taken from its measured
time with about 15 % of room. The measured times are the wall times of each run folder of a whole
``signoff run signoff/funtia.toml`` with eight runs at once on eight cores, which stands for the CPU time of
the run, summed over the bench. Landed is the run of commit 3f8d72b, before the decks of this page. Now is
the run inside ``.ci/run`` on a clean clone of commit 5aa0df1, with these decks, the present centring and
gain 2's wiring load.

==========  =====  ==============  ===========  ===========
Testbench   Runs   Landed (CPU s)  Now (CPU s)  Budget (s)
==========  =====  ==============  ===========  ===========
prbs        9      3,852           2,077        2,400
psrr        240    2,401           1,477        1,700
offset      120    1,588           1,375        1,600
startup     8      1,515           440          520
model       4      364             318          400
eye         4      294             308          360
stb         8      227             185          220
ac          12     102             75           90
noise       4      50              24           40
==========  =====  ==============  ===========  ===========

The budgets sum to 7,330 s. The whole landed ``signoff run signoff/funtia.toml`` used 175.8 CPU-minutes
(``time`` around it). ``.ci/run`` on the clean clone of 5aa0df1 took 18.5 minutes on eight cores and printed
7,540 CPU-seconds (125.7 CPU-minutes) for everything it ran: the builds, the measurement tests, the core's
configuration and the channel's with its planted faults. The runs above make 6,279 s of it, and the rest,
about 1,260 s, is the faults, the core and the tests. With every bench at its budget the whole run stays
under 145 CPU-minutes, so a configuration that comes later must first make these decks cheaper.

Body bias
---------

The body-bias revision made every operating point dearer: the bias cell grew from about 15 devices to about
110, with two regulator loops that Newton converges slowly, the core gained 32 rail capacitors, and the top
level holds the well junctions. The wall times of the run folders in ``.ci/run`` on a clean clone of commit
7b121d3, whose circuits and testbenches are those of c967b3a, summed over each testbench, are below. That
run had the 8-core machine to itself, with one ngspice process on each core, so each sum stands for the
CPU time. ``model`` and ``eye`` have no run folders and the planted faults are not in the table.

==========  =====  ==================
Testbench   Runs   Wall, summed (s)
==========  =====  ==================
offset      120    1,987
psrr        240    1,615
prbs        9      1,274
stb         8      401
startup     8      400
wells       38     328
wells_off   4      279
ac          12     83
noise       4      29
==========  =====  ==================

The sum is 6,396 s. The whole ``.ci/run`` printed 9,150 CPU-seconds (152.5 CPU-minutes) and took 27 minutes,
inside the budget of about 160 CPU-minutes but with little room. The 230 CPU-minutes printed earlier on commit
cada217 came from a run that shared the machine with ``make crossed``. Against the budgets of the first table,
the offset and stb decks are over, and ``wells`` and ``wells_off`` have none yet. Of the ``wells_off`` time,
about 270 s is the operating point at ss_cold that does not converge.

Deck changes
------------

The CPU time of a testbench is the user time of one ngspice process on one sign-off run folder, from
``/usr/bin/time -f %U ngspice -b run.sp`` with signoff's ``.spiceinit`` beside the deck. The run folder
before a change is the one that ``signoff run signoff/funtia.toml`` wrote for commit 3f8d72b, and the one
after is the one that ``signoff sim signoff/funtia.toml BENCH -j 2`` wrote with the decks of commit 6562ca5
on the same circuits. Both hold the
same ``cells.spice``, with the core extracted from its layout. Each pair ran side by side, one process
each, on an 8-core machine that other simulations shared. A time can therefore vary by about 20 % from one
repeat to the next. The short decks were repeated three times, and the tables give the median. ngspice's
``rusage all`` gives the Newton iterations, and these do not vary from run to run. About 2 to 3.5 s of
every run is ngspice reading and expanding the netlist (the kit's device subcircuits with their
parameters), and no deck option changes that part.

These paired runs compare the decks on the circuits of 3f8d72b. The ``model`` and ``eye`` benches and
``make eye`` as a whole were not rerun for them. The transistor run of ``make eye``, the ``prbs``
deck at tt and 100 µA with 50 mV of 100 MHz supply ripple, was repeated with both steps: the eye is
87.39 % with 10 ps, as ``runs/eye_compare.csv`` records, and 87.31 % with 15 ps
(``signoff sim signoff/funtia.toml prbs --corner tt --samples 0 --at iavg=0.0001 --at ripple=0.05 -j 1``).
Before figures come from the run folders of commit 3f8d72b, and after figures from the ``signoff sim``
runs named under each table.

Options
-------

``.option noopiter`` skips ngspice's first plain Newton attempt at the operating point. That attempt fails
on this circuit, so gmin stepping follows anyway. The sparse solver keeps the pivot order that it chose in
the failed attempt, with 23,542 fill-ins against 699 when it chooses it in gmin stepping, so every later
factorisation is slow. In one ``psrr`` operating point at tt the Newton iterations fell from 285 to 185,
and at ss_hot from 176 to 76.

``option klu`` (the KLU solver) does not help the decks whose time goes into operating points. With
``noopiter`` in 28 ``psrr`` runs (four corners, both photocurrents, mismatch samples 1 to 6), gmin
stepping took 9,257 iterations with KLU and 5,382 with the default solver. KLU took more in 26 of the 28
runs and the same number in the other two. In three ``stb`` runs the totals were 4,419 with KLU and 4,518
without. ``psrr``, ``ac``, ``stb`` and ``noise`` therefore keep the default solver, and ``noise`` must
keep it anyway, since KLU breaks ``.noise``. In the two transients the iterations are the same with either
solver, and KLU factors in less than half the time, so ``prbs`` uses it. ``startup`` used it too until a
whole run showed that its operating point at 0 V of supply, ss_cold with 200 uA, fails under KLU and
falls back to a transient one, which moved ``settle_us`` from 5.40 us to 6.93 us. It keeps the default
solver.

Each figure below was compared at every run of its bench (for ``leak``, at the 30 samples of one corner).
A change in the last printed digit is given where there is one.

psrr
----

The deck now makes one AC sweep, the ripple run, with one operating point in place of two. The per-stage
leak breakdown needs the signal sweep as well, so it moved to ``benches/leak.sp`` (see below). The deck
also prints the differential ripple at the TIA, gain 1 and gain 2 outputs over the supply,
``ripple_tia_db``, ``ripple_gain1_db`` and ``ripple_gain2_db``, each the highest value from 1 MHz to
1 GHz. The option is ``noopiter``.

=========================  ==============  =============  ===================  ==================  ====================  ===================
Run                        CPU before (s)  CPU after (s)  psrr_db before (dB)  psrr_db after (dB)  psrr_freq_mhz before  psrr_freq_mhz after
=========================  ==============  =============  ===================  ==================  ====================  ===================
tt, 200 µA, sample 12      12.1            6.9            -31.12182            -31.12182           6.310                 6.310
ss_hot, 200 µA, sample 26  9.6             5.2            -27.49448            -27.49448           4.467                 4.467
=========================  ==============  =============  ===================  ==================  ====================  ===================

``signoff sim signoff/funtia.toml psrr -j 2``: all 240 runs (four corners, 0 and 200 µA, 30 samples). The
largest change of ``psrr_db`` is 0.00001 dB (ff_cold, 0 µA, sample 4), and ``psrr_freq_mhz`` is unchanged
in every run. The ``psrr`` and ``psrr_stretch`` rows keep their worst values and places. The whole bench
took 1,189 CPU seconds, ngspice and signoff together, or 5.0 s a run.

leak
----

``benches/leak.sp`` is the former ``psrr`` deck without ``psrr_db``: the signal sweep from the photodiode,
then the ripple sweep, and the four ``leak_*_db`` figures as before, with ``noopiter``. It needs a bench
entry in ``signoff/funtia.toml`` (``name = "leak"``, ``deck = "benches/leak.sp"``). No row uses it, so
``signoff run`` leaves it out. For this test it was run from a configuration in ``build/`` that includes
``signoff/funtia.toml`` and adds that entry:
``signoff sim CONFIG leak --corner ss_hot --at iavg=0.0002 --samples 30 -j 2``. Over the 30 samples, the
largest change of any ``leak_*_db`` figure against the former ``psrr`` runs is 0.00001 dB. For sample 26,
the worst ``psrr`` run:

==============  ===========  ==========
Figure          Before (dB)  After (dB)
==============  ===========  ==========
leak_tia_db     -27.73102    -27.73102
leak_gain1_db   -37.24048    -37.24048
leak_gain2_db   -53.72602    -53.72602
leak_outbuf_db  -62.37699    -62.37699
==============  ===========  ==========

The 30 runs took 199 CPU seconds, or 6.6 s a run.

prbs
----

The run length stays at 104.5 ns (two PRBS-7 periods and the latency scan, as ``benches/measure.py``
checks). The largest time step went from 10 ps to 15 ps, and the deck adds ``noopiter`` and KLU. The 5 ps
step argument and the saved nodes are unchanged.

===============  ==============  =============  ====================  ==============  =============  =================  ================  ===============  ==============
Run              CPU before (s)  CPU after (s)  errors before, after  eye_pct before  eye_pct after  latency_ps before  latency_ps after  power_mw before  power_mw after
===============  ==============  =============  ====================  ==============  =============  =================  ================  ===============  ==============
tt, 100 µA       423.2           289.9          0, 0                  96.94           96.74          68                 68                11.594           11.594
ss_cold, 200 µA  426.5           298.4          0, 0                  93.37           93.13          298                300               2.92711          2.92712
===============  ==============  =============  ====================  ==============  =============  =================  ================  ===============  ==============

The other runs of the bench, not timed (``errors`` 0 and ``power_mw`` the same in each):

===============  ==============  =============  =================  ================
Run              eye_pct before  eye_pct after  latency_ps before  latency_ps after
===============  ==============  =============  =================  ================
tt, 0 µA         97.40           97.41          74                 74
tt, 200 µA       96.18           95.70          62                 64
ss_cold, 0 µA    93.59           93.50          312                312
ss_hot, 0 µA     98.85           98.90          230                230
ss_hot, 200 µA   98.69           98.85          222                222
ff_cold, 0 µA    99.31           99.19          20                 22
ff_cold, 200 µA  99.27           99.27          232                10
===============  ==============  =============  =================  ================

``signoff sim signoff/funtia.toml prbs -j 2``: all 9 runs. ``errors`` stays 0 and ``power_mw`` moves by at
most 0.00001 mW. ``latency_ps`` moves by one step of the 2 ps phase scan or not at all, except at ff_cold
with 200 µA. There the eye has two maxima 222 ps apart that differ by less than 0.1 points: before,
99.27 % at 232 ps and 99.03 % at 10 ps; after, 99.18 % at 232 ps and 99.27 % at 10 ps. The best phase
moves from one to the other. The whole bench took 1,777 CPU seconds, or 197 s a run.

The eye, in percent, moves by up to 0.49 points (tt, 200 µA). That is more than its printed precision, but
it is the size of the time-step error itself. Runs with a 5 ps largest step give a reference for each
step:

===============  ============  =======  =================  ===========  ==========
Run              Largest step  eye_pct  Newton iterations  Time points  latency_ps
===============  ============  =======  =================  ===========  ==========
tt, 100 µA       5 ps          96.825   50,047             21,676       66
tt, 100 µA       10 ps         96.940   27,985             11,226       68
tt, 100 µA       15 ps         96.737   19,764             7,684        68
tt, 100 µA       20 ps         96.510   15,187             5,867        70
tt, 100 µA       40 ps         94.793   9,196              3,393        76
tt, 200 µA       5 ps          96.166                                   62
tt, 200 µA       10 ps         96.183                                   62
tt, 200 µA       15 ps         95.697                                   64
ss_cold, 200 µA  5 ps          93.484   53,636             21,676       298
ss_cold, 200 µA  10 ps         93.366                                   298
ss_cold, 200 µA  15 ps         93.127   20,882             7,684        300
ss_hot, 200 µA   5 ps          98.773                                   220
ss_hot, 200 µA   10 ps         98.688                                   222
ss_hot, 200 µA   15 ps         98.850                                   222
===============  ============  =======  =================  ===========  ==========

Against the 5 ps runs, the eye at 10 ps is off by up to 0.12 points and at 15 ps by up to 0.47, and the
waveform error grows with the square of the step. At tt and 100 µA its largest value at the run's own time
points in the second period is 0.10 mV at 10 ps, 0.45 mV at 20 ps and 1.39 mV at 40 ps, of a 28 mV swing.
By that square law, a 20 ps step would put the eye at tt and 200 µA about 0.9 points off, so 15 ps is the
coarsest step tried that keeps every eye within half a point. The lowest eye, 93.13 % at ss_cold, is still
33 points above the 60 % row, and the step cuts the Newton iterations by 29 %. With a 40 ps step,
``.option trtol=1``, ``chgtol=1e-15`` or ``newtrunc`` kept the same 3,393 time points, because the local
truncation error does not limit the step here. ``chgtol=1e-16`` let it limit the step (4,469 points and
676 rejected), but the eye was still 1.0 points low, at more CPU time than a 20 ps step.

A 20 ps step in ``prbs`` would cut its Newton iterations by 46 % in place of 29 %. At tt and 100 µA it
moved the eye by 0.43 points against the 10 ps run, and by the square law it would move it by about 0.9
points at tt and 200 µA. It was not taken,
because a step that moves the eye by most of a point is coarser than the eye measurement needs.

offset
------

The deck keeps its sweep of five photocurrents and its two AC analyses at 1 mHz for the OTA gain, each with
its own operating point, and adds ``noopiter``. It also saves the vds - vdsat and drain current of every tail,
steering and centring unit for the project's rows on the steering stack. KLU made its operating points
slower, 40 s against 13 s at ff_cold, so the deck keeps the default solver. The run folders are those of
commit 60bb661, run again without the option.

=================  ===============  ============  ============================================
Run                CPU without (s)  CPU with (s)  Figures, the same without and with
=================  ===============  ============  ============================================
tt, sample 1       13.4             9.1           ota_gain 1023.726
ss_hot, sample 14  12.4             10.3          offset_mv 5.0566, ota_gain 443.249
ss_hot, sample 11  13.5             9.6           ota_gain 423.586, steer_margin_v 0.0087680
=================  ===============  ============  ============================================

Every other printed figure agrees to eight digits. The offset bench was not run with the landed deck on the
present circuits, because the landed deck does not print the stack figures.

startup
-------

The run stays 40 µs long with the same 1 µs supply ramp. The largest time step went from 5 ns to 20 ns.
``noopiter`` changes nothing in this deck. The table's runs were made with KLU, which the deck no longer
uses. Without it the runs take about 55 s each at the load of a whole run.

==============  ==============  =============  ================  ===============  ===================  ==================
Run             CPU before (s)  CPU after (s)  settle_us before  settle_us after  settle_g2_us before  settle_g2_us after
==============  ==============  =============  ================  ===============  ===================  ==================
tt, 200 µA      255.6           81.3           6.55637           6.55661          5.59368              5.59380
ss_hot, 200 µA  229.7           71.9           9.21332           9.21351          9.49257              9.49269
==============  ==============  =============  ================  ===============  ===================  ==================

``signoff sim signoff/funtia.toml startup -j 2``: all 8 runs. The largest change is 0.69 ns in
``settle_us`` (ss_cold, 200 µA) and 0.51 ns in ``settle_g2_us`` (ff_cold, 200 µA). Both are under the
printed precision of 1 ns. At 0 µA both figures stay 0, because the outputs never leave the 20 mV band
after the ramp (at most 0.5 mV for ``vdiff`` and 0.7 mV for ``vg2``, before and after). At ss_hot with
200 µA, a 50 ns step moved ``settle_us`` by 1.75 ns, so 20 ns is the coarsest step tried that keeps the
figures within 1 ns. The whole bench took 396 CPU seconds, or 50 s a run.

stb
---

The deck adds ``noopiter`` and keeps its nine AC analyses at 40 points a decade. At 20 points a decade the
load 2 phase at ff_cold moved by 0.015 degrees, and the CPU time fell by only about 1.5 s of 16 s, so the
sweeps stay as they were.

=============  ==============  =============  ==========  ===========  ===========  ========  ========
Run            CPU before (s)  CPU after (s)  tia_pm_deg  post_pm_deg  loop_pm_deg  cm_gain1  cm_gain2
=============  ==============  =============  ==========  ===========  ===========  ========  ========
tt, 200 µA     53.8            36.7           65.9864     52.7347      88.6238      0.395647  0.462378
ss_cold, 0 µA  37.2            26.2           64.0982     60.4258      87.2472      0.441112  0.441705
ff_cold, 0 µA  49.1            39.3           68.179      57.9687      87.0285      0.41313   0.452746
=============  ==============  =============  ==========  ===========  ===========  ========  ========

``signoff sim signoff/funtia.toml stb -j 1``: all 8 runs. Every phase and margin is the same to the last
printed digit, and the common-mode gains differ by at most 1e-10. The figures above hold before and after.
Tian's loop gain needs its two injections at the same operating point, and ngspice computes that point
again for every AC analysis (``noopac`` applies only to linear circuits), so the nine operating points
remain. The Newton iterations of the three runs fell from 7,218 to 4,518.

ac
--

The deck adds ``noopiter`` and keeps its sweep of 40 points a decade from 1 kHz to 30 GHz.

=============  ==============  =============  ========  =======  =========  ==========
Run            CPU before (s)  CPU after (s)  zt_dbohm  bw_ghz   f_low_khz  zt_peak_db
=============  ==============  =============  ========  =======  =========  ==========
tt, 100 µA     9.8             8.2            59.836    2.69497  151.146    1.5475
ss_cold, 0 µA  9.2             8.6            61.0153   1.49311  176.812    1.26386
=============  ==============  =============  ========  =======  =========  ==========

``signoff sim signoff/funtia.toml ac -j 1``: all 12 runs, each figure the same as before to the printed
digit. The figures above hold before and after. The Newton iterations fell from 297 to 197 at tt and from
388 to 288 at ss_cold.

noise
-----

The deck no longer runs a separate ``op`` for the shot-noise line. It prints ``pd_shot_uarms`` from the
photodiode source's own current, ``@ipd[dc]``, with the same formula, so the ``.noise`` analysis's
operating point is the only one. The deck adds ``noopiter``, and no KLU.

==============  ==============  =============  ================  ===============  ===========================
Run             CPU before (s)  CPU after (s)  irn_uarms before  irn_uarms after  pd_shot_uarms before, after
==============  ==============  =============  ================  ===============  ===========================
tt, 200 µA      18.8            8.1            0.5962676560      0.5962676562     0.3347959123
ss_hot, 200 µA  9.9             5.5            0.7522354872      0.7522354874     0.3347959123
==============  ==============  =============  ================  ===============  ===========================

``signoff sim signoff/funtia.toml noise -j 1``: all 4 runs. ``irn_uarms`` differs by at most 6e-10 uA and
``pd_shot_uarms`` not at all.
