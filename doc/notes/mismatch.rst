Mismatch benches
================

The ASAP7 models on this machine carry no mismatch, so the benches draw it themselves. Every
transistor instance of the cells under test gets its own threshold offset through the BSIM-CMG
instance parameter ``delvtrand``, drawn from a normal distribution of 10 mV sigma. A device
built from several instances (a pump array, a band unit) gets one draw per instance, as the
cells intend.

Each bench runs its seeds in one ngspice session a corner. The control section first runs a
nominal pass with every offset at zero, and then loops over the fixed seeds. For each seed it
calls ``setseed`` and alters every instance in netlist order:

.. code-block:: text

   setseed 7
   alter @n.xpfd.npr1[delvtrand] = 0.01*sgauss(0)
   alter @n.xcp.xb2s1.xs1.npmain[delvtrand] = 0.01*sgauss(0)
   ...

The names are ngspice's flattened instance names (``n.`` and the instance path), which the
bench builds from the netlist that it includes. An unknown name is an ngspice error and fails
the run. ``alter`` holds through every later analysis of the session, but ``reset`` reloads the
circuit and drops the offsets, so the loops never call it. The draws depend only on the seed
and the netlist's order, so seed 7 gives the same offsets at every corner.

We check that the loop is not inert in three ways. After each draw the bench reads every
instance's ``delvtrand`` back and prints its rms (``offset_rms_mv_nominal``,
``offset_rms_mv_sN``), and it fails unless the nominal pass holds exactly zero and each seed
8 to 12 mV. It also fails if every seed gives the same result. A unit test alters one of two
parallel NMOS instances by 10 mV in a small deck and sees the drain current move (a positive
``delvtrand`` raises an NMOS current: 10 mV on one of two one-fin devices at 0.35 V raised
their sum by 6.6 % at tt).

========================  ==============================================================
setting                   value
========================  ==============================================================
sigma                     10 mV on every transistor instance, whatever its fin count
seeds, pfdcp bench        1 to 30, at every corner
seeds, vco_mismatch       1 to 10, at tt only
draw                      ``setseed N`` then one ``sgauss(0)`` per instance, netlist order
========================  ==============================================================

PFD and pump bench (pfdcp)
--------------------------

The bench holds the bias cell, the PFD and the pump on transistors at the lowest pump code (4),
with offsets on every instance of the three cells (473 with the present PFD). The reference and
feedback inputs come from identical two-inverter drivers fed by sources with 20 ps edges, as
in the loop bench, and the drivers themselves carry no offset. vctrl is held at 0.35 V, the
middle of the control range, by a source through a zero-volt ammeter, so the charge that the
pump gives vctrl in a cycle is the integral of that ammeter's current. We hold vctrl rather
than let it rest on the filter cell because the zero-charge offset is defined at a fixed
vctrl, and a held node gives the charge directly. On the filter the charge would have to be
read as C1 v(c1) + C2 vctrl while C2 shares it with C1 for several nanoseconds after each
pulse, and the 20 uV that one cycle moves vctrl changes nothing at this scale. The lock points
that the band search leaves lie at 0.355 to 0.375 V at every corner in the model bench, near
enough to 0.35 V for the pump's currents, which the pump bench holds flat over 0.2 to 0.5 V.

The pump is enabled 0.2 ns into the run, after an operating point with the PFD cleared. Three
reference cycles follow at 250 MHz, the feedback edge 20 ps early, aligned and 20 ps late, and
each cycle's charge is integrated from 1 ns before its reference edge to 1 ns before the next.
The offsets are measured at the PFD's inputs, halfway up the driven edges, and the bench fails
if one is more than 2 ps off its plan. The charge must rise with the feedback's lag, and the
zero-charge offset is where the three points, joined piecewise linearly, cross zero. That is
the static phase error that the PFD and pump would give the locked loop, positive when the
feedback lags, since in lock the loop settles where the net charge of a cycle is zero.

=================  ===================================================================
figure             meaning
=================  ===================================================================
spe_worst_ps       largest magnitude of the zero-charge offset over the seeds
spe_worst_seed     the seed that gives it
spe_mean_ps        mean over the seeds, signed (positive: feedback late)
spe_sigma_ps       standard deviation over the seeds
spe_nominal_ps     the nominal pass, every offset at zero
icp_ua             mean slope of the charge against the offset over all passes
icp_nominal_ua     that slope in the nominal pass, the pump current at code 4
icp_weakest_ua     the smallest slope over the seeds, and icp_weakest_seed its seed
icp_weakest_share  icp_weakest_ua over icp_nominal_ua
seeds, devices     number of seeds, and of instances given an offset
cpu_s              CPU of the bench and its ngspice run
=================  ===================================================================

Each pass's row (zero-charge offset, slope and read-back rms) goes to ``pfdcp_seeds.csv`` in
the run's folder.

Results
-------

Schematic, from ``signoff sim signoff/loupe_lock.toml pfdcp --corner C --out
build/pump_pfdcp_C3`` with C = tt, ss and ff, 30 seeds each, the bench and cells as in the
tree (550 devices in all, the pump with its dump follower).

=============================================  ========  ========  ========
figure                                         tt        ss        ff
=============================================  ========  ========  ========
spe_worst_ps, worst of 30 seeds                9.36      9.44      9.04
seed of the worst                              14        14        14
second worst (ps)                              7.02      7.05      7.98
spe_mean_ps                                    0.00      0.65      -0.96
spe_sigma_ps                                   4.23      3.98      4.61
spe_nominal_ps, no offsets                     -0.41     0.45      -1.64
charge slope, nominal pass (uA)                21.1      18.5      24.7
charge slope, smallest seed (uA)               13.6      12.9      14.7
bench CPU (s)                                  807       822       804
=============================================  ========  ========  ========

The row spe_mismatch (15 ps) is met at every corner and the stretch row spe_tight (5 ps) is
missed. The nominal pass is within 1.7 ps of zero and the charge rises with the offset at about
the pump's current. The worst of 30 seeds is a sample, though, and its margin depends on which
offsets the seeds happen to draw. The same cell without the clamp on the follower's ``bo`` has
one device fewer ahead of the arrays in the draw order, so every array instance draws the offset
of its neighbour. It gave 13.00, 10.89 and 15.34 ps (``build/pump_pfdcp_tt2``, ``_ss`` and
``_ff``, seed 1 the worst at every corner), which misses the row at ff by 0.34 ps. With a sigma
of 4 to 4.6 ps a worst of 30 is usually 9 to 12 ps, and a seed of three sigma reaches the limit.

Before the follower the offsets spread the zero-charge point by about 100 ps rms (343.6, 268.3
and 687.4 ps worst at tt, ss and ff, ``build/signoff_mismatch_pfdcp_C``). The cause was the
pump's ``dump`` node, which rested at vctrl only while the main source and sink arrays carried
equal currents. Their difference (2.5 uA rms at code 4, see below) pulled ``dump`` and the
array drains towards a rail between pulses, and each pulse then shared that charge with vctrl.
The follower that now holds ``dump`` at vctrl is described in the note Charge pump and loop
filter.

Where the spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We split the spread by giving offsets to one group of devices at a time, 15 seeds each at tt
(scripts outside sign-off around the bench's own deck, ``build/pump_trials/g_*``). The cell was
the one with the first follower (eight input instances a side), whose offset then came second.

===============================================  ==================
devices with offsets                             spe_sigma_ps
===============================================  ==================
pump arrays, main and replica                    3.82
dump follower, eight input instances a side      2.02
PFD                                              1.21
code switches and local bias lines               0.46
bias cell                                        0.43
main and replica switches                        0.41
error amplifier                                  0.36
===============================================  ==================

The arrays set the spread. Over 30 seeds with offsets on the arrays alone (present follower,
``build/pump_trials/ga30_base``) the zero-charge offset followed the arrays' DC difference
current at -1.73 ps per uA, with a correlation of -0.997. That is the difference current over
the 21.5 uA pump current, held for 37 ps, the width of the PFD's reset pulse: in lock both
switches are on for the reset pulse, and a difference in the arrays' currents during it must be
paid back by a phase offset. The difference is 2.5 uA rms at code 4 (12 % of the current),
because each instance sits in weak inversion at 1.25 uA and carries 27 % more current for
10 mV. Four arrays of 16 instances give 13 %. The PFD's own offsets (1.2 ps rms) do not
dominate. The follower's offset moves the charge that the array drains share with vctrl at
each pulse (-0.19 ps per mV of ``dump`` above vctrl at tt), so it was widened to sixteen input
instances a side, which took its offset from 7.0 to 5.1 mV rms.

Pump current and its local bias stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same offsets move the pump's current, and with it the loop's bandwidth. The bench reads
the current of each pass from the slope of its charge against the phase offset
(``icp_nominal_ua``, ``icp_weakest_ua``). In the run of the cells of adb4aac at tt the slope
was 21.1 uA in the nominal pass and 13.6 uA on seed 8, a share of 0.645.

Every slice takes its gate line ``nb`` from a local stage: a copy of one bias unit on ``ibn``
(NNr1, NNr2), a PMOS diode (NPr1, NPr2), a PMOS mirror (NPs1, NPs2) and four sink diodes (NNd1
to NNd4). Each sets the current of all 60 slices. We gave each device alone a 10 mV offset
and read the up current at code 4 and 0.35 V with up held on, at tt (scripts outside sign-off,
``build/study/m1_*``, operating points of the bias and pump cells):

=================================  ===================  ===================
device                             cells of adb4aac     present cell
=================================  ===================  ===================
NNr1, NNr2 (bias unit copy)        +5.83, +2.64 %       +2.93, +1.32 % each
                                                        of two units
NPr1, NPr2 (PMOS diode)            -4.52, -2.45 %       -2.29, -1.23 % each
                                                        of two units
NPs1, NPs2 (PMOS mirror)           +4.97, +2.64 %       +1.24, +0.66 % each
                                                        of four units
each sink diode NNd                -6.28 % (four)       -1.62 % (sixteen)
rss of the stage                   16.0 %               9.2 %
=================================  ===================  ===================

The four sink diodes were the largest term: nb is set by their mean offset, 5 mV rms, and a
one-fin sink at 1.25 uA sits in weak inversion, so the slices moved by 13 % rms. The stage now
has sixteen diodes (as many as the arrays at code 4) fed with 20 uA by four PMOS units, and two
bias unit copies with two PMOS diodes. Every unit still runs at its old current, so the pump's
current is unchanged (20.21 uA at code 4, tt). The stage has 22 more devices and draws 20 uA
more.

Degeneration was tried first, since resistors cost less CPU than devices. Ideal resistors on the
sources of NPr2 and NPs2 helped little, because the PMOS units run in moderate inversion at
5 uA, and their drop took the headroom of the bias unit copy at ``pl``:

=============================  =======================  =======================  ==============
resistor on NPr2 and NPs2      NPr1, NPs1 at tt         code 4 current, tt / ss  ``pl``, tt / ss
=============================  =======================  =======================  ==============
none                           -4.52, +4.97 %           20.21 / 17.25 uA         0.259 / 0.221 V
10 k                           -3.11, +3.58 %           19.65 / 16.38 uA         0.214 / 0.180 V
20 k                           -2.17, +2.84 %           18.90 / 15.27 uA         0.174 / 0.148 V
=============================  =======================  =======================  ==============

A seed loop with offsets on one group of devices at a time (the pfdcp bench's draw, the other
devices at zero, operating points at code 4 and tt, ``build/study/mc_*``) gives the spread of
the current as a share of the nominal:

==========================================  =========================  =========================
devices with offsets                        cells of adb4aac           present cell
                                            (sigma, lowest share)      (sigma, lowest share)
==========================================  =========================  =========================
local bias stage, 100 seeds                 14.5 %, 0.670              8.3 %, 0.789
whole pump, 100 seeds                       17.5 %, 0.691              12.2 %, 0.662
bias cell, 30 seeds                         14.6 %, 0.697 (seed 8)     the same cell
bias cell, PFD and pump, 30 seeds           21.6 %, 0.643 (seed 8)     19.0 %, 0.541 (seed 8)
==========================================  =========================  =========================

The stage's spread fell as the sensitivities said. The whole pump's lowest seed stays near 0.66,
since the arrays (16 instances a side at code 4) and the replica's own offsets remain. Seed 8
is the weakest of the full draw on both cells because of the bias cell, which alone takes it
to 0.697; the bias cell's devices come first in the draw and keep their offsets when the pump
changes.

With the present cell the pfdcp bench gave (schematic, ``signoff sim signoff/loupe_lock.toml
pfdcp --corner tt`` and ``--corner ss``, ``--out build/new_pfdcp_tt`` and ``build/new_pfdcp_ss``,
576 devices. The column before is ``build/base_pfdcp_tt``, the cells of adb4aac run on the
same machine. The CPU moves by 10 to 20 % with what else runs beside a bench):

=============================================  ===========  ===========  ===========
figure                                         tt before    tt           ss
=============================================  ===========  ===========  ===========
spe_worst_ps, worst of 30 seeds                9.36 (s14)   10.03 (s26)  10.70 (s26)
second worst (ps)                              7.02         8.63         8.79
spe_sigma_ps                                   4.23         4.56         4.14
spe_nominal_ps                                 -0.24        -0.14        0.65
icp_nominal_ua                                 21.11        21.12        18.53
icp_weakest_ua (seed 8)                        13.62        12.02        12.37
icp_weakest_share                              0.645        0.569        0.668
bench CPU, cpu_s (s)                           411          431          462
=============================================  ===========  ===========  ===========

spe_mismatch stays met. The 22 devices and the four sink devices added to the pump come before
the arrays in the draw, so every array instance now draws another offset, and the worst of 30 is
a new sample: 10.0 ps against 9.4 ps, with a sigma within the spread of earlier samples (see
above). The ss figures before this change are the table above (9.44 ps, 12.9 against 18.5 uA).

The loop's bandwidth goes nearly as the pump current, so the weakest seed's share scales the
model bench's lowest bandwidth at ss (5.56 MHz in the clean-clone run of a604e91). That is an
estimate by scaling, not a model run: 5.56 x 0.668 = 3.7 MHz, under the 4 MHz of bandwidth_low,
as it was before (5.56 x 0.697 = 3.9 MHz). Seed 8 takes it there through the bias cell, whose
own offsets move ``ibn`` by 14.6 % rms, so this part of case M1 of the design review waits on
the bias cell.

Band ladder under mismatch (vco_mismatch)
-----------------------------------------

The bench is the oscillator bench's circuit (bias cell, ring, buffer with its 50 fF load and
the prescaler as a load, ``fast`` high) with offsets on every instance of those four cells
(259 in all), and it measures frequency as that bench does: two periods on the
buffered output after 0.12 ns of settling, at steps of at most 2 ps. For each seed it runs
every band at the bottom (0.2 V) and the top (0.5 V) of the control range, each point its own
transient from an operating point at 0.2 V. For the top point vctrl steps to 0.5 V 10 ps into
the run, in 10 ps, which leaves 0.1 ns of the settling time. A transient is as long as its lowest expected frequency
needs: the bottom of band 0 is expected above 1 GHz, the bottom of each other band above 0.9
times the bottom of the band under it, and
its top above 0.9 times its bottom times the top-to-bottom ratio of the band under it. A point
that runs slower than that fails its measure and the run.

The overlap of bands b and b + 1 is f_top(b) / f_bottom(b + 1) - 1, so it is positive where
the bands overlap and negative at a hole. It is taken against the upper band's bottom, where
the oscillator bench's band_overlap takes it as a share of the lower band's top. The two agree
in sign and differ by the square of the overlap (6.55 % there is 7.0 % here).

====================  ==============================================================
figure                meaning
====================  ==============================================================
overlap_worst_pct     smallest overlap over the 15 band pairs and the seeds
overlap_worst_seed    the seed that gives it
overlap_worst_band    the lower band of that pair
overlap_mean_pct      mean over the seeds of each seed's smallest overlap
overlap_nominal_pct   smallest overlap of the nominal pass
fmin_worst_ghz        highest bottom of band 0 over the seeds (at most 3.0 GHz)
fmax_worst_ghz        lowest top of band 15 over the seeds (at least 4.5 GHz)
seeds, devices        number of seeds, and of instances given an offset
cpu_s                 CPU of the bench and its ngspice run
====================  ==============================================================

Each pass's ladder goes to ``vco_mismatch_ladders.csv`` in the run's folder.

Results
-------

Schematic, from ``signoff sim signoff/loupe_lock.toml vco_mismatch --corner tt --out
build/signoff_mismatch_vco_tt``, made with the bench as it was then, which took the top point's
operating point at 0.5 V and expected band 0 above 1.5 GHz. The run failed: at seed 3 the transient of band 3 at 0.5 V
stopped at its first time point (timestep too small on ``ring`` after an operating point that
needed dynamic gmin stepping), so the bench exited with an error and the row
band_overlap_mismatch has no value. Every other point of the 11 passes was measured, and from
them (read off the run's log, not a bench figure) the smallest overlap was 5.30 % (seed 10,
bands 14 and 15), the mean of each seed's smallest 6.89 % and the nominal pass 7.00 %. Seed 3
lacks the pair of bands 3 and 4. No seed opened a hole.

The offsets move the whole ladder far more than they open holes, because the bias cell's
cores carry them too. Band 0 at 0.2 V ran from 1.34 to 2.70 GHz over the seeds and band 15 at
0.5 V from 4.30 to 7.43 GHz, so seed 8 misses the top of the output range (4.5 GHz). No row
holds the range under mismatch, but the bias cell's spread belongs in the design review.

Tests
-----

``tests/test_pfdcp.py`` and ``tests/test_vco_mismatch.py`` check the instance list on nested
subcircuits and on the cells, the zero-charge offset on linear charges with their zero on
either side and with unequal slopes, the worst pick with the values in both orders, the
figures of written run outputs (``tests/cases/mismatch_pfdcp_run.txt``,
``mismatch_vco_run.txt``) and their failure when a figure is missing or garbled, an offset is
off its plan, the read-back is wrong or every seed gives the same result. In ngspice they run
the seed loop on two NMOS instances, check that ``delvtrand`` moves the drain current and that
the seeds repeat, and run the ladder's control flow around a stand-in clock of known
frequency.

CPU
---

The pfdcp bench took 807, 822 and 804 s of CPU at tt, ss and ff (its ``cpu_s``) with the dump
follower, two runs at a time on a machine shared with other simulations. The same bench took
662 s at tt with one run at a time, and 598, 571 and 601 s before the follower, which added 77
devices. That is 11 to 14 core-minutes a corner, more than twice what we aimed at. The grid that
halved it failed at ss (see below). The failed vco_mismatch run printed no ``cpu_s``. The present
bench took 396 s for the nominal pass and seeds 1 to 3, about 99 s a pass, so ten seeds come to
about 18 core-minutes (an estimate).

Design failures met
-------------------

**Step collapse after the last source corner.** The first pfdcp runs stopped with "timestep
too small" at 12.045 ns, right after the feedback source's last corner, with trapezoidal and
gear integration and with tighter tolerances alike. The reference source's grid of corners
ended with its own last corner, so the falling edges of the last cycle had none after them.
Both clock sources now hold a last corner at the end of the run, and the grid runs on past the
edges.

**Step collapse without the grid.** With steps of up to 40 ps and no grid the runs stopped on
the first rising edge and on the enable edge. A grid of corners 8 ps apart ran but moved the
zero-charge offsets by 0.4 to 0.7 ps from a run at 2 ps steps, and 4 ps apart agreed within
0.06 ps on the seeds compared then (the nominal pass at tt moves by 0.1 ps between corners 4 and
2 ps apart).

**Step collapse after a short grid.** A grid that ended 140 ps after each rising edge (and
60 ps after each falling one) halved the CPU at tt, but at ss every pass stopped at 2.15 to
2.18 ns, just past the grid of the first rising edge, with the PFD and pump still switching.
The grid then ran from 80 ps before each edge to 400 ps after a rising edge and 160 ps after a
falling one.

**Grid where nothing flows.** After every source corner ngspice cuts its next step to a tenth of
the gap to the following corner, so each corner costs four or five time points, and half of the
grid above lay where the pump carries no charge (the nominal pass's charge flows from 20 to
150 ps after the rising edge at ss, tt and ff). The grid now runs 4 ps apart from 40 ps before to
200 ps after each rising edge and the enable, then 20 ps apart to 400 ps, and 4 ps apart from
20 ps before to 80 ps after each falling edge. A pass takes 2006 time points in place of 3364,
and the tt run 423 s of CPU against 694 s beside it. Every seed's offset moved by at most
0.0004 ps at tt and ss, and spe_worst_ps stayed at 9.360 and 9.442 ps. The nominal pass at tt,
whose edges meet at zero offset, moved from -0.409 to -0.240 ps. That pass is the most sensitive
to where the points fall: corners 2 ps and 1 ps apart give -0.309 and -0.357 ps there, so both
grids lie within about 0.1 ps of the finer ones. A grid that went to 20 ps corners from 40 ps
after each falling edge stopped with "timestep too small" on the reference driver's middle node
45 ps after a falling edge, in the nominal pass and seed 1.

**Grid on the enable.** The enable's grid now runs 4 ps apart from 20 ps before to 120 ps after
it, then 20 ps apart to 200 ps, which takes a pass from 2008 to about 1879 time points. Without
a grid on the enable the nominal pass stopped with "timestep too small" on the reference
driver's middle node 44 ps after the enable at tt. Every seed's offset moved by at most
0.001 ps at tt and ss, and spe_worst_ps stayed at 10.030 and 10.701 ps (figures in the loop
note, Cutting the CPU).

**Ladder point that would not start.** In the vco_mismatch run one transient of the 352 (seed
3, band 3, 0.5 V) stopped at its first time point, after an operating point at 0.5 V that needed
dynamic gmin stepping. The oscillator bench never takes an operating point at 0.5 V. The bench
now takes every operating point at 0.2 V and steps vctrl up 10 ps into the top point's run.
A run of the present bench over the nominal pass and seeds 1 to 3 (``python3 -m
benches.vco_mismatch --corner tt --seeds 3``, outside sign-off) ran without an error. Seed 3's
band 3 at 0.5 V was measured, the smallest overlap was 5.44 % (seed 3, bands 14 and 15), and the
nominal pass gave 6.995 % against 7.001 % with the operating point at 0.5 V. The full run of ten
seeds with the present bench has not been made.

**Zero-charge offset over mismatch.** spe_mismatch was missed at every corner before the pump
had a follower on ``dump`` (343.6, 268.3 and 687.4 ps at tt, ss and ff). Each row below is 30
seeds unless it says otherwise, from ``signoff sim signoff/loupe_lock.toml pfdcp --corner C``
where the folder is a ``build/pump_pfdcp_*`` one, and from scripts outside sign-off around the
bench's deck (``build/pump_trials``) otherwise.

=========================================================  ==========================================
attempt                                                    worst zero-charge offset
=========================================================  ==========================================
pump cell without a follower                               343.6 ps at tt, sigma 132.3 ps
``dump`` held at vctrl by an ideal source (a check)        12.1 ps at tt over 10 seeds, sigma 5.3 ps,
                                                           and 14.2 ps over 30 seeds, sigma 4.4 ps,
                                                           nominal -4.4 ps (``ideal_30``)
two-stage follower, eight input instances a side           11.9 ps at tt, sigma 5.4 ps, nominal
                                                           -4.4 ps (``b1_30``)
the same with NUsn and NDp at eight fins (charge balance)  14.86 ps at tt, sigma 5.25 ps, nominal
                                                           -0.24 ps (``build/pump_pfdcp_tt``)
sixteen input instances a side, no idle tie of ``dump``    13.00 / 10.89 / 15.34 ps at tt / ss / ff,
                                                           sigma 4.34 / 3.91 / 5.00 ps
                                                           (``build/pump_pfdcp_tt2``, ``_ss``, ``_ff``)
the same with a clamp on ``bo`` (the cell in the tree)     9.36 / 9.44 / 9.04 ps at tt / ss / ff,
                                                           sigma 4.23 / 3.98 / 4.61 ps
                                                           (``build/pump_pfdcp_tt3``, ``_ss3``, ``_ff3``)
bit 2's array instances as stacked pairs (not kept)        spread of the arrays alone 4.29 ps rms
                                                           against 4.34 ps at tt (``ga30_stack``)
NDp and NRDp at ten fins (not kept)                        seed 1 of the cell without the clamp
                                                           -14.42 ps at ff and -12.00 ps at tt
                                                           (``d10_ff_s1``, ``d10_tt_s1``)
=========================================================  ==========================================

The 11.9 ps of the first follower came with a systematic -4.4 ps that happened to pull its worst
seeds back. The clamp on ``bo`` changed nothing in the follower's working range (the nominal
pass moved by 0.17 ps at tt), but it is the last device of the pump's own list, so every array
instance drew the offset of its neighbour, and seed 1's large difference current was gone. The
last two follower rows differ by the clamp alone, and the change between them is the spread of
a worst of 30.

Each stacked pair was two devices of twice the fins in series, so each instance of bit 2's
arrays drew two offsets. Per device the current moved 0.13 to 0.16 uA for 10 mV against 0.34 uA,
but over 80 seeds at DC the arrays' difference current fell only from 2.51 to 2.03 uA rms
(``mmB_base``, ``mmB_stack``), the code-4 current fell by 7 %, the pairs add 64 devices to every
bench that holds the pump, and the zero-charge spread did not move. Ten fins on NDp and NRDp
pull the nominal pass at ff and 0.35 V from -1.64 to -0.91 ps, but lift it at ss and 0.5 V from
1.69 to 3.45 ps (see the note Charge pump and loop filter), so the balance that is kept is the
one centred over the control range.

