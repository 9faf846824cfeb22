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

Band ladder under mismatch (vco_mismatch)
-----------------------------------------

The bench is the oscillator bench's circuit (bias cell, ring, buffer with its 50 fF load and
the prescaler as a load, ``fast`` high) with offsets on every instance of those four cells
(271 in all), and it measures frequency as that bench does: two periods on the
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
s15_pct, s15_seed     largest fall of band 15's top at 0.5 V below the nominal pass, in %
                      of the nominal top, and the seed that gives it
s0_pct, s0_seed       largest rise of band 0's bottom at 0.2 V above the nominal pass, in %
                      of the nominal bottom, and the seed that gives it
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
cores and the ring's mirrors carry them too. In the clean-clone CI run of adb4aac, with the
ring of single-instance mirrors, band 0 at 0.2 V ran from 1.22 to 2.77 GHz over the seeds
(1.95 GHz nominal) and band 15 at 0.5 V from 4.62 to 8.17 GHz (6.52 GHz nominal). The section
below holds that spread to the range.

Range on a mismatched part
--------------------------

A part whose ring runs slow by mismatch must still reach 4.5 GHz at the top of band 15, and one
that runs fast must still come down to 3.0 GHz at the bottom of band 0, at every corner and
crossing. The ladder bench runs at tt only, so it prints the two spreads that decide this and
the rows hold them to the margins that the oscillator bench measures at the crossings:

==============================  ==============  =================================================
row                             figure          limit
==============================  ==============  =================================================
range_high_mismatch_crossing    ``s15_pct``     100 (1 - 4.5 GHz / top), top of band 15 at 0.5 V
                                                with fast parts and R and C at +20 %
range_low_mismatch_crossing     ``s0_pct``      100 (3.0 GHz / bottom - 1), bottom of band 0 at
                                                0.2 V with slow parts and R and C at -20 %
==============================  ==============  =================================================

These two passive crossings are the worst of all corners and crossings at each end, because
there the band units (which go as 1/R) move against the transistors. A seed that moves its
band edge the other way gives a negative shift, so a bench whose every seed moves up prints a
negative ``s15_pct``. The limits are written as numbers in the sign-off configuration, with
the crossing figures and their runs beside them, and must be computed again whenever the
ladder moves. With the ring and ladder of this note they are 12.64 % and 20.38 %, from a top
of 5.151 GHz (``signoff sim signoff/loupe_lock.toml vco --corner ff --at rscale=1.2 --at
cscale=1.2 --out build/match_vco_ff_highrc_c``) and a bottom of 2.492 GHz (the same at ``--corner ss
--at rscale=0.8 --at cscale=0.8``, ``build/match_vco_ss_lowrc_c``), both on the schematic in the
worktree of this change.

Where the ring's spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We offset one device of the ring cell at a time by +10 mV and measured band 0 at 0.2 V and
band 15 at 0.5 V at tt, each as a window of the ladder bench's own transient (a script outside
sign-off around that bench's circuit, ``build/ring_study/dev0`` and ``dev1``, on the cell of
adb4aac). The devices of one kind in the other stages or pairs gave the same shift within
0.04 %. The share is that of the variance of band 0 over random offsets on every instance,
summed from these shifts.

=========================  =========  ==================  ==================  ========
devices                    instances  band 0, 0.2 V (%)   band 15, 0.5 V (%)  share
                                      rail side, drain    rail side, drain    (band 0)
                                      side of the stack   side of the stack
=========================  =========  ==================  ==================  ========
PMOS diode ``NDp``         4          -3.92, -5.70        -1.86, -3.28        50 %
NMOS diode ``NDn``         4          -2.74, -3.56        -1.37, -2.33        21 %
copy ``NCp``               4          +2.27, +2.88        +1.09, +1.78        14 %
stage sinks ``NSn``        10         +1.03, +1.41        +0.52, +0.93        8 %
stage sources ``NSp``      10         +0.75, +1.11        +0.32, +0.64        5 %
fixed units ``NUfixed``    28         +0.42, +0.20        +0.13, +0.08        2 %
V-to-I ``NV``              1          +1.04               +0.39               0.6 %
inverters ``NIp``, ``NIn`` 10         -0.33, -0.31        -0.07, -0.08        0.5 %
switches, enable           6          at most +0.06       at most +0.01       0
=========================  =========  ==================  ==================  ========

A diode's offset moves every stage at once, and the PMOS diode's moves both the sources and,
through the copy, the sinks, so the three diode and copy pairs gave 85 % of the variance while
each stage's own devices average over five stages. The mirrors sit in weak inversion at band
0 (0.6 uA a fin), about 19 %/10 mV of current against 10 %/10 mV at band 15, which is why band
0 moves twice as far. The sum gives 13.9 % rms at band 0 and 7.9 % at band 15. Ten seeds with
offsets on the ring cell alone gave 14.3 % and 7.5 % rms (``build/ring_study/seeds_vco``), and
ten with offsets on the bias cell alone 12.3 % and 10.1 % (``seeds_bias``). The bias cell's
spread is the matter of its own note, since its ``ibn`` sets every unit.

The fix
~~~~~~~

Degeneration by resistors costs no devices, so it came first. Each mirror branch has its own
resistor at the rail, 150 ohm a stage's worth of fins on the PMOS side and 300 ohm on the NMOS
side, scaled by ``rscale``, so the drop is the same at every passive corner. The PMOS side gets
less because its drop comes off ``vp``, where the V-to-I device runs out of headroom first. With
slow parts, band 15 at 0.5 V put ``vp`` at 0.381 V and the V-to-I's source at 0.273 V before
the change and at 0.321 and 0.260 V with 150 ohm, while 300 ohm left the V-to-I device in
triode (34 mV across it). The NMOS side has room, since the copy's drain at ``vn`` (0.44 V at
that point) is far below its gate drive. Degeneration scaled every mirror's shift at band 0 by
0.51 to 0.75 and at band 15 by 0.27 to 0.63. Then the diodes and the copy were split into more
stacked pairs of fewer fins, which leaves their currents alone and averages their offsets: the
PMOS diode into eight pairs, the copy and the NMOS diode into four.

=========================  =========  ==================  ==================  ========
devices, present cell      instances  band 0, 0.2 V (%)   band 15, 0.5 V (%)  share
                                      each instance       each instance       (band 0)
=========================  =========  ==================  ==================  ========
PMOS diode ``NDp``         16         -0.81, -1.16        -0.26, -0.51        33 %
copy ``NCp``               8          +0.91, +1.13        +0.34, +0.59        17 %
NMOS diode ``NDn``         8          -0.81, -1.01        -0.20, -0.39        14 %
stage sources ``NSp``      10         +0.62, +0.91        +0.20, +0.52        12 %
stage sinks ``NSn``        10         +0.61, +0.83        +0.19, +0.45        11 %
fixed units ``NUfixed``    24         +0.51, +0.24        +0.16, +0.09        8 %
V-to-I ``NV``              1          +1.25               +0.37               3 %
=========================  =========  ==================  ==================  ========

The sum gives 7.0 % rms at band 0 and 3.2 % at band 15, half of what it was
(``build/ring_study/d_final``). Ten seeds with offsets on the ring cell alone gave 7.1 % and
2.6 % rms (``seeds_vco_final``), with s0 = 8.07 % and s15 = 6.43 %. The diodes are static, so
further pairs would each cost a device in every run that holds the ring for a few tenths of a
percent; the stage devices, the next largest part, would cost ten devices for each halving and
are in the ring's noise decks as well.

Degeneration also widened the ladder. At the start of each edge the stage device carries no
current yet, so its resistor drops nothing and the device sees the full gate drive of the
degenerated diode, which lifts the top bands most, where that drop is largest. On the ladder
of adb4aac, band 15 at 0.5 V went from 6.52 to 7.21 GHz at tt and band 0 at 0.2 V moved by 1 %.
With the present ladder, Kvco at band 8 is 2.86 GHz/V against 2.48 GHz/V before, and the band
means of Kvco at tt lie within 2.62 to 2.87 GHz/V against 2.19 to 2.60 GHz/V.

The ladder was then moved down and widened, so that the two crossings leave the margins that
the spreads need, larger at the bottom since band 0 moves twice as far. The fixed group fell
from 43 to 36 units and bits 1 to 3 rose from 13, 26 and 52 units to 14, 28 and 56, so the
steps alternate between 6 and 8 units. The V-to-I is unchanged.

The larger Kvco reaches the loop. The model bench at ff (``signoff sim signoff/loupe_lock.toml
model --corner ff --out build/match_model_ff_c``, schematic) gives a bandwidth of 7.04 to
9.01 MHz against 6.94 to 7.69 MHz in the CI run of adb4aac, inside the row's 10 MHz, with the
Kvco at the lock points at 2.59 to 3.39 GHz/V against 2.51 to 2.98 GHz/V. The phase margin is
65.5 degrees, the lock points lie at 0.320 to 0.408 V, and the jitter estimate fell from 3.10
to 2.75 ps rms (ring 2.09 to 1.75 ps, control path 2.06 to 1.89 ps), since the resistors lower
the mirrors' noise current. The pump code table is unchanged, so with the lower fixed group the
lock bands at ff moved up by up to one band and can take a higher code, which adds to the
bandwidth.

Attempts
~~~~~~~~

Each row is the ladder bench at tt with the bias cell of adb4aac, so its seed 8 carries that
cell's own fall of about 26 % at band 15. The column "ring alone" is ten seeds with offsets on
the ring cell only (``build/ring_study/seeds_*``). The crossing figures are band 15 at 0.5 V with
fast parts and R and C at +20 %, and band 0 at 0.2 V with slow parts and R and C at -20 %, with
the limits that they give.

================================  ============  ============  ============  ==================
ring and ladder                   s15, s0 (%)   ring alone    top, bottom   limits s15, s0
                                                s15, s0 (%)   (GHz)         (%)
================================  ============  ============  ============  ==================
single-instance mirrors, 43       29.1, 42.2    17.2, 14.1    4.571, 2.949  1.55, 1.73
fixed units (adb4aac)
degeneration 150/300 ohm, 43      29.6, 16.5    13.2, 9.5     5.186, 2.941  13.2, 2.0
fixed units
degeneration, PMOS diode 8 and    29.2, 19.2    8.0, 17.3     4.941, 2.620  8.93, 14.50
copy 4 pairs, 38 fixed units
the same with the NMOS diode 4    29.7, 17.1    6.4, 8.1      5.151, 2.492  12.64, 20.38
pairs, 36 fixed units, steps of
6 and 8 units (kept)
================================  ============  ============  ============  ==================

The runs are the clean-clone CI run of adb4aac and the note Crossings for the first row;
``python3 -m benches.vco_mismatch --corner tt`` on the variant's netlist and crossing runs of
the oscillator bench's band 0 and band 15 sweeps for the second (``build/ring_study/mm_degen``,
``x_p150n300``); ``signoff sim`` into ``build/match_mismatch_tt_a``,
``build/match_vco_ff_highrc_a`` and ``build/match_vco_ss_lowrc_a`` for the third; and
``build/match_mismatch_tt_c`` with the crossing runs above for the kept cell. The ring alone
meets both limits of the kept cell. With the bias cell of adb4aac, range_low_mismatch_crossing
is met (17.1 % against 20.38 %) and range_high_mismatch_crossing is missed, because that cell's
seed 8 lowers every unit and s15 stays at 29 to 30 % in every attempt. That row stands as
pending until the bias cell's ``ibn`` is matched.

The draws follow the netlist's order, so a change in the ring's instance count gives its
devices other offsets, and a worst of ten can move by a factor of two between draws of nearly
the same spread (s0 of the ring alone was 17.3 % with the third cell and 8.1 % with the kept
one, whose summed shifts predict 7.3 and 7.0 % rms). The rms is the better measure of a
change, and the rows judge the worst.

CPU
~~~

The kept cell has 193 transistors against 177 and 26 resistors against 2. The oscillator bench
at tt, run beside the cell of adb4aac at the same time on the same load, took 189.4 s of CPU
against 178.8 s (+5.9 %), with 37,770 time points against 36,898 and 167.8 s of transient
analysis against 154.5 s (``build/ring_study/cost_final2``, ``cost_base2``). Both of those ran
the bench with band 0 expected above 1.1 GHz, which the crossing with fast parts and R and C at
+20 % now needs (1.06 GHz); with the former 1.5 GHz the cell of adb4aac took 35,698 time points,
so that change costs 3.4 % of the points. The ladder bench over the nominal pass and seeds 1
and 2 (``--seeds 2``), run beside the same bench on the tree of adb4aac, took 228.4 s against
224.8 s (+1.6 %, ``build/ring_study/mm_new_s2``, ``mm_base_s2``). The model bench at ff, run one
after the other on the same load, took 601.0 s against 600.1 s (``model_new_ff2``,
``model_base_ff2``). The full ladder run of the kept cell recorded 941 s
(``build/match_mismatch_tt_c``), against 745.5 s in the CI run of adb4aac, because the machine
was busier; the runs side by side are the measure. The power bench and the loop bench's
transistor runs hold the same ring and grow by 16 transistors of 500 to 600; they were not run.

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

