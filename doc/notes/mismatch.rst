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
spe_3sd_ps         abs(spe_mean_ps) + 3 spe_sigma_ps, held to 15 ps by the project row
                   spe_mismatch_3sd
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

Schematic, from the clean-clone CI run of 80b2247 (``signoff run``, 30 seeds at each corner,
``build/ci_80b2247/spec/pfdcp``), on the pump with degenerated arrays and double slices for bits
3, 1 and 0 and the bias cell with its supply leg (503 devices in all). The column before is the
clean-clone CI run of ddae5cf, on the bias cell of a0f0776 (509 devices). Each seed's offsets go
to the devices in netlist order, and the bias cell comes first, so the two draws differ on every
device.

=============================================  ========  ========  ========  ==========================
figure                                         tt        ss        ff        ddae5cf, tt / ss / ff
=============================================  ========  ========  ========  ==========================
spe_worst_ps, worst of 30 seeds                7.69      7.34      8.04      6.54 / 7.01 / 6.88
seed of the worst                              29        29        29        26 / 3 / 26
second worst (ps)                              3.90      4.18      4.54      6.09 / 6.71 / 6.04
spe_mean_ps                                    -0.79     -0.18     -1.62     -0.60 / 0.21 / -1.71
spe_sigma_ps                                   2.37      2.54      2.23      3.04 / 3.08 / 3.03
spe_3sd_ps, abs(mean) + 3 sd                   7.90      7.79      8.32      9.72 / 9.45 / 10.80
spe_nominal_ps, no offsets                     -0.43     0.16      -1.55     -0.39 / 0.40 / -1.79
icp_nominal_ua, charge slope                   20.4      16.1      26.5      20.6 / 17.5 / 24.8
icp_weakest_ua                                 17.4      14.1      22.5      16.9 / 14.8 / 19.3
seed of the weakest                            13        13        13        18 / 4 / 18
icp_weakest_share                              0.857     0.878     0.847     0.817 / 0.843 / 0.780
bench CPU, cpu_s (s)                           444       461       422       524 / 531 / 499
=============================================  ========  ========  ========  ==========================

The rows spe_mismatch and spe_mismatch_3sd (15 ps each) are met at every corner with 6.7 ps or
more to spare, and the stretch row spe_tight (5 ps) is missed. Seed 29 stands well apart from
the others at every corner (second worst 3.9 to 4.5 ps), so the worst seed now lies near the
3 sd figure. The pump current at code 4 follows the bias unit, which the supply leg made smaller
at ss and larger at ff. The ddae5cf column's 3 sd figures are computed from its mean and sigma.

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

With the beta-multiplier bias cell the draw moved again, and the same cell gave 13.49, 11.08 and
16.47 ps at tt, ss and ff with 5.3 to 6.4 ps rms, past the row at ff (seed 18). The arrays were
then degenerated: each code step's four instances of an array share a source resistor that
drops 40 mV at its 5 uA, which halves the current that a step's mean offset moves (see the note
Charge pump and loop filter). The sigma fell to 3.15 ps at every corner.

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
model bench's lowest bandwidth at ss. That was 5.56 x 0.668 = 3.7 MHz on the cell of this
table, under the 4 MHz of bandwidth_low. With the beta-multiplier bias cell and the degenerated
pump the weakest share at ss is 0.843 (seed 4, clean-clone CI run of ddae5cf) and the model
bench's lowest bandwidth at ss is 5.64 MHz in the same run (model with parameters measured on
the schematic), so the weakest seed's estimate is 5.64 x 0.843 = 4.75 MHz. That is an estimate by scaling, not a model run on the seed.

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
s15_3sd_pct,          the same moves at mean + 3 sd over the seeds (sample standard
s0_3sd_pct            deviation)
overlap_3sd_pct       mean - 3 sd of each seed's smallest overlap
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
that runs fast must still come down to 3.0 GHz at the bottom of band 0, at every point of the
box of process, supply, temperature and passives. The ladder bench runs at tt only, so it
prints the two spreads that decide this, each as its worst seed and at mean + 3 sd, and the
rows hold them to the margins that the box's worst points leave (``make range-box``, the table
Range over the box):

==============================  =================  ==============================================
row                             figure             limit
==============================  =================  ==============================================
range_high_mismatch_crossing    ``s15_pct``        100 (1 - 4.5 GHz / top), top of band 15 at
                                                   0.5 V with fast parts, 100 C, 0.735 V and R
                                                   and C at +20 %
range_high_mismatch_3sd         ``s15_3sd_pct``    the same
range_low_mismatch_crossing     ``s0_pct``         100 (3.0 GHz / bottom - 1), bottom of band 0
                                                   at 0.2 V with slow parts, -40 C, 0.665 V and
                                                   R and C at -20 %
range_low_mismatch_3sd          ``s0_3sd_pct``     the same
==============================  =================  ==============================================

A seed that moves its band edge the other way gives a negative shift, so a bench whose every
seed moves up prints a negative ``s15_pct``. The limits are written as numbers in the sign-off
configuration, with the box's figures beside them, and must be computed again whenever the
ladder or the bias cell moves. With the bias cell's supply leg they are 20.15 % and 43.67 %,
from a top of 5.636 GHz and a bottom of 2.088 GHz (commit 2e28545). On the same tree the
ladder bench gave s15 = 7.03 % (seed 6) and 9.14 % at 3 sd, and s0 = 7.93 % (seed 10) and
16.01 % at 3 sd. The worst of ten seeds lies on average about 1.5 sd above the mean, so the
3 sd figure is the larger at both ends. Before the supply leg the limits came from the passive
crossings of the CI corners, 6.89 and 25.11 %, which the old cell's Vgs/R unit made the worst
points, and band 0's spread was 23.87 % (seed 7) and 32.6 % at 3 sd.

Where the ring's spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We offset one device of the ring cell at a time by +10 mV and measured band 0 at 0.2 V and
band 15 at 0.5 V at tt, each as a window of the ladder bench's own transient (a script outside
sign-off around that bench's circuit, ``build/ring_study/dev0`` and ``dev1``, on the cell of
adb4aac). The devices of one kind in the other stages or pairs gave the same shift within
0.04 %. The share is that of the variance of band 0 over random offsets on every instance,
summed from these shifts.

==========================  =========  ==================  ==================  ========
devices                     instances  band 0, 0.2 V (%)   band 15, 0.5 V (%)  share
                                       rail side, drain    rail side, drain    (band 0)
                                       side of the stack   side of the stack
==========================  =========  ==================  ==================  ========
PMOS diode ``NDp``          4          -3.92, -5.70        -1.86, -3.28        50 %
NMOS diode ``NDn``          4          -2.74, -3.56        -1.37, -2.33        21 %
copy ``NCp``                4          +2.27, +2.88        +1.09, +1.78        14 %
stage sinks ``NSn``         10         +1.03, +1.41        +0.52, +0.93        8 %
stage sources ``NSp``       10         +0.75, +1.11        +0.32, +0.64        5 %
fixed units ``NUfixed``     28         +0.42, +0.20        +0.13, +0.08        2 %
V-to-I ``NV``               1          +1.04               +0.39               0.6 %
inverters ``NIp``, ``NIn``  10         -0.33, -0.31        -0.07, -0.08        0.5 %
switches, enable            6          at most +0.06       at most +0.01       0
==========================  =========  ==================  ==================  ========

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

The bias cell that makes its unit from a unit's Vgs (see Bias cell below) took away seed 8's
fall of every unit. On the tree that joins it with the kept ring above (commit e1a42a1, run
folders ``build/c_mm_tt``, ``c_vco_ffhi`` and ``c_vco_sslo`` of its own worktree) the ladder
bench gave s15 = 7.88 % (seed 6) and s0 = 5.92 % (seed 2). That cell's unit goes as R to the
power -1.33 rather than -1, though, so both passive crossings moved down: band 15 reached only
4.938 GHz with fast parts and R and C at +20 %, and band 0 came down to 2.378 GHz with slow
parts and R and C at -20 %. That left s15 a limit of 8.87 %, one point over its spread, and s0
one of 26.15 %, four times its spread.

We moved the ladder up by raising the fixed group alone, since a fixed unit lifts band 0's
bottom by about three times as much as band 15's top (in share), and the steps and the V-to-I,
which set the fine span and Kvco, stay as they were. Five of the twelve fixed pairs went from
3 to 4 fins. The instance count is unchanged, so every seed draws the same offsets as before and
the two ladder runs compare seed by seed. The variants of 42 and 43 units were run only as the
oscillator bench's sweeps of band 0 and band 15 at the two crossings, on the variant's netlist
outside sign-off (``build/probe/v42_ffhi`` and so on). On the kept ladder those sweeps gave
5.143 and 2.685 GHz, against 5.142 and 2.685 GHz from the full bench.

=================  ==================  ============  ==================  ===============
fixed group        s15, s0 (%)         top, bottom   limits s15, s0 (%)  limit over
                                       (GHz)                             spread, s15, s0
=================  ==================  ============  ==================  ===============
36 units           7.88 (seed 6),      4.938, 2.378  8.87, 26.15         1.13, 4.42
(commit e1a42a1)   5.92 (seed 2)
41 units (kept)    7.70 (seed 6),      5.142, 2.685  12.48, 11.74        1.62, 1.84
                   6.39 (seed 2)
42 units           not run             5.194, 2.746  13.36, 9.25         not run
43 units           not run             5.237, 2.807  14.07, 6.88         not run
=================  ==================  ============  ==================  ===============

With 41 units both crossings keep about the same multiple of their own spread, and band 0 with
slow parts and R and C at -20 % stays under the 2.7 GHz of the stretch row range_low_margin.
With 42 units the bottom passes 2.7 GHz and s0's limit falls to 1.5 times its spread. The
ladder bench on the kept ladder (``signoff sim signoff/loupe_lock.toml vco_mismatch --corner tt
--out build/r2_mm_tt``) gave:

==========================  ==================  ==================
figure                      36 units            41 units
==========================  ==================  ==================
band 0 at 0.2 V, nominal    1.627 GHz           1.843 GHz
fmin_worst_ghz, s0          1.723, 5.92 %       1.961, 6.39 %
band 15 at 0.5 V, nominal   7.212 GHz           7.425 GHz
fmax_worst_ghz, s15         6.644, 7.88 %       6.853, 7.70 %
overlap_worst_pct           5.13 (seed 2, 13)   4.79 (seed 2, 13)
overlap_mean_pct            7.59                7.28
devices with offsets        274                 274
cpu_s                       885                 890
==========================  ==================  ==================

Every seed draws the same offsets on both ladders, and the worst seeds stay the same. s15 fell
by 0.2 point and s0 rose by 0.5 point, which no run has traced to a device. The crossing with
fast parts at 100 C and R and C at +20 %, which no row asks for, still tops out under 4.5 GHz
(4.238 GHz against 4.093 GHz at band 15, 0.5 V, from the same sweeps as the variants,
``build/probe/v41_ffhi100``). With slow
parts at -40 C and R and C at -20 %, also not a row, band 0 at 0.2 V is 2.884 GHz
(``build/r2_vco_sslo``), 3.9 % under 3.0 GHz.

Only fin counts changed, so the CPU stays where it was. The oscillator bench's 18 sweep decks at
tt, run again with ``rusage`` on the 41-unit and the 36-unit netlists one after the other, took
28,073 time points in both, 102,292 against 101,157 Newton iterations and 152.2 against 153.0 s
of analysis (``build/cost/tt``). The bench's ``cpu_s`` at tt was 173 s against 170 s, and the
ladder bench took 890 s against 885 s, each against the run of commit e1a42a1 at another time.

The pump code table, (band + 9) / 2 rounded down, was fixed on an earlier ladder. With 41 fixed
units the search ends up to one band lower than with 36 (at ss on bands 3, 5, 7 and 8 or 9 for
N = 12 to 18 against 4, 5 or 6, 7 and 9; at ff on 2, 3 or 4, 5 and 7 against 3, 4 or 5, 6 and 7),
so the code there can fall by one. The model bench on the kept ladder (schematic, ``signoff sim
signoff/loupe_lock.toml model --corner C --out build/r2_model_C``) gives:

=====================================  ==============  ==============  ==============
figure                                 tt              ss              ff
=====================================  ==============  ==============  ==============
bandwidth, lowest (MHz)                5.93 (N 16,     5.68 (N 18,     6.67 (N 14,
                                       band 7)         band 9)         band 5)
bandwidth, highest (MHz)               7.85 (N 16,     7.13 (N 12,     8.55 (N 14,
                                       band 5)         band 3)         band 3)
phase margin, lowest (deg)             66.3            64.6            65.1
lockable ratio and band pairs          11              9               11
lock points (V)                        0.318 to 0.394  0.239 to 0.345  0.327 to 0.448
search at N = 12, 14, 16, 18 (band)    3, 4, 6, 7      3, 5, 7, 8      2, 3 or 4,
                                                       or 9            5, 7
Kvco at the lock points (GHz/V)        2.19 to 3.03    2.14 to 2.67    2.36 to 3.36
pump current, codes 4 to 12 (uA)       20.2 to 60.1    16.7 to 49.5    25.6 to 76.1
jitter estimate (ps rms)               3.39            3.90            2.70
bench CPU (s)                          462             468             526
=====================================  ==============  ==============  ==============

Every row that the bench feeds is met at the three corners. On the 36-unit ladder (the same
bench on an export of commit e1a42a1, ``build/base_model_ss`` and ``build/base_model_ff``) it
gave 5.32 to 7.47 MHz at ss and 6.76 to 9.03 MHz at ff, with phase margins of 64.1 and 65.2
degrees and lock points of 0.254 to 0.411 V. The higher fixed group narrows the bandwidth's
spread, since the ladder's own offset moved toward the table's. A straight line through the
bands at 0.35 V and tt meets zero frequency 6.62 band steps below band 0 on the kept ladder
against 5.96 on the 36-unit one (tuning tables of ``build/r2_vco_tt`` and ``build/c_vco_tt``),
and the code keeps pace with the frequency when the two offsets agree. On the kept ladder the
bandwidth over the bands and ratios lies within 5.68 to 8.55 MHz, which leaves 1.68 MHz above
the 4 MHz of bandwidth_low and 1.45 MHz below the 10 MHz of bandwidth_high. It goes 0.15 MHz
past the 8.4 MHz that the architecture expects at ff, at N = 14 on band 3, where the lock point
(0.448 V) is high and Kvco with it.

We recomputed the loop from each run's own parameter file with other offsets in the table (the
model's crossover at every lockable band and ratio, a script outside sign-off,
``build/probe/table.py``):

=============  ==============  ==============  ==============
table offset   tt (MHz)        ss (MHz)        ff (MHz)
=============  ==============  ==============  ==============
7              5.24 to 6.84    5.10 to 6.05    5.81 to 7.48
8              5.24 to 7.22    5.10 to 6.41    5.81 to 8.09
9 (kept)       5.93 to 7.85    5.68 to 7.13    6.67 to 8.55
10             5.93 to 8.41    5.68 to 7.55    6.67 to 9.15
11             6.61 to 8.87    6.25 to 8.17    7.54 to 9.86
=============  ==============  ==============  ==============

The table stays as it is. An offset of 8 would sit more evenly in the 4 to 10 MHz window (5.10 to
8.09 MHz), but it takes the low end toward the pump's weak seeds. The pfdcp bench's weakest seed
at ss has 0.668 of the nominal pump current (Pump current and its local bias stage, above), which
scales 5.68 MHz to about 3.8 MHz with the kept table and 5.10 MHz to about 3.4 MHz with an offset
of 8 (estimates by scaling, not model runs). That part of case M1 stays with the pump's bias, and
the table is not the place to mend it. The phase margin stays at 63 degrees or more with any
of these offsets.

With the beta-multiplier bias cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias cell then became a beta multiplier with a Vgs/R leg and a boost that charges the band
line (see Bias cell below). It has 27 more transistors, and it comes first in the netlist, so
every ring instance draws another offset on every seed and the worst seeds change. Its unit goes
as R to the power -1.27. On the tree that joins it with the 41-unit ladder (oscillator bench at
the two passive crossings and the ladder bench at tt, ``signoff sim`` into ``build/l_vco_ffhi``,
``l_vco_sslo`` and ``l_mm_tt`` of the landing worktree), band 15 reached 5.030 GHz and band 0
came down to 2.707 GHz, which allow s15 10.54 % and s0 10.83 %. The ladder bench gave s15 =
3.16 % (seed 2) and s0 = 22.04 % (seed 7), so range_low_mismatch_crossing was missed. Seed 7
lifts band 0 at 0.2 V by 22 % and band 15 at 0.5 V by only 6.3 %, and seed 3 lifts them by 14
and 3.8 %. That is the pattern of the ring's mirrors in weak inversion at band 0, not of ``ibn``,
which moves every band alike. The fixed group went back to 36 units, which gives the bottom the
larger margin (``build/m_vco_ffhi``, ``m_vco_sslo``, ``m_mm_tt``, ``m_model_ss``,
``m_model_ff``):

==========================  ====================  ====================
figure                      41 units              36 units (kept)
==========================  ====================  ====================
top with fast parts, R and  5.030 GHz             4.833 GHz
C +20 %, limit of s15       10.54 %               6.89 %
bottom with slow parts, R   2.707 GHz             2.398 GHz
and C -20 %, limit of s0    10.83 %               25.11 %
s15                         3.16 % (seed 2)       3.38 % (seed 2)
s0                          22.04 % (seed 7)      23.87 % (seed 7)
fmin_worst, fmax_worst      2.277, 7.265 GHz      2.040, 7.043 GHz
overlap_worst_pct           6.00                  6.38
model at ss: bandwidth,     not run               5.73 to 7.42 MHz,
phase margin                                      64.2 deg
model at ff: bandwidth,     not run               7.10 to 9.07 MHz,
phase margin                                      65.5 deg
==========================  ====================  ====================

Both crossing rows are met with 36 units, s0 by 1.2 points only. The stretch row
range_high_margin (at least 4.95 GHz at ff with R and C +20 %) is missed there at 4.833 GHz.
A smaller spread at band 0 would need more degeneration on the ring's NMOS side or more pairs
in its diodes, each of which costs devices in every run that holds the ring; it has not been
tried on this bias cell. With fast parts and R and C at +20 %, band 0 at 0.2 V runs at
1.009 GHz, under the 1.1 GHz from which the oscillator bench sizes band 0's windows.

The pfdcp bench on the same tree (``signoff sim signoff/loupe_lock.toml pfdcp --corner ss,ff
--out build/m_pfdcp``) puts its weakest seed's code-4 pump current (seed 4) at 0.849 of the
nominal at ss and 0.786 at ff, against 0.668 at ss before. Scaled by that share, the lowest
bandwidth at ss (5.73 MHz) comes to about 4.9 MHz, an estimate by scaling and not a model run.
The same runs give spe_worst 11.08 ps at ss and 16.47 ps at ff (seed 18 at both), with a spread
of 5.3 and 6.4 ps rms over the 30 seeds, against 9.04 to 9.44 ps and 4.1 to 5.2 ps rms on the
tree before (the pfdcp runs of the loop bench note's cuts). The bias cell's 30 added instances
come first in the netlist, so every PFD and pump instance now draws another offset on every
seed, and the spe_mismatch row (15 ps) is missed at ff on this draw. It stands in
``signoff/pending`` until the pump's or the PFD's matching is improved; no design attempt has
been made on it yet.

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

Bias cell
---------

The tables of this section up to Ladder and CPU are of the Vgs/R cell (commit e1a42a1), which
the beta multiplier of the last subsection replaced. The bias cell's lines set the current of every band unit and of the pump, so one offset in the
cell moves the whole ladder and the pump current at once. We measured this on a study deck
outside sign-off (``build/bias_study/study.py``, operating points only). It holds the bias cell
loaded as the product loads it: the ring cell with ``fast`` high, so that its band units hang on
``ibn`` through the bypass, and the pump cell at code 4 with ``up`` held on and vctrl held at
0.35 V. A stacked NMOS unit on ``ibn`` and a PMOS unit on ``ibp``, drains at 0.35 V as in the
bias bench, carry no offset and read the lines. The deck first gives each device of the bias
cell alone a +10 mV ``delvtrand`` (a positive value strengthens NMOS and PMOS devices alike),
and then runs the ladder's seeds with every instance of the bias cell offset, drawn by
``seed_loop`` of the pfdcp bench. The bias cell comes first in both mismatch benches, so its
draws for a seed are the ones that those benches give it.

Change of the unit current on ``ibn`` for +10 mV on one device at tt, schematic (runs
``build/bias_study/base_tt`` for the beta multiplier of commit adb4aac and
``build/bias_study/runs/final_tt`` for the Vgs/R cell). The pump's code-4 current moves by
about 0.9 times as much in both cells, and the unit on ``ibp`` by about 0.92 times as much, plus
the offsets of its own two pairs.

=======================================  =========  =================================  =========
beta multiplier and Vgs/R core           ibn (%)    Vgs/R cell                         ibn (%)
=======================================  =========  =================================  =========
NM1, PTAT core diode                     -6.96      NNd1a to NNd6a, diode tops, each   -1.10
NPb2, NPb1, PTAT mirror diode            -6.73,     NNd1b to NNd6b, each               -0.58
                                         -4.97
NPd2, NPd1, CTAT mirror diode            -5.73,     NNd1c to NNd6c, each               -0.39
                                         -4.16
NPo4, NPo3, CTAT output copies           +5.44,     NPr1 to NPr8, reference, each      -0.74
                                         +3.84
NPo2, NPo1, PTAT output copies           +5.13,     NPo1 to NPo8, output, each         +0.75
                                         +3.68
NM3, CTAT Vgs device                     -2.27      NA1 to NA6, amplifier on r, each   -0.66
NPa2, NPa1, PTAT mirror                  +2.12,     NB1 to NB6, amplifier on ibn,      +0.69
                                         +1.73      each
NNo1, 3, 5, 7, output diode tops, each   -1.54      NLb, NLa, amplifier load           -0.54,
                                                                                       +0.41
NM2a to NM2h, each                       +1.05      start-up, PMOS line, switches      0.00
NNo2, 4, 6, 8, each                      -0.73
NPc2, NPc1, CTAT mirror                  +0.82,
                                         +0.56
NM4, start-up, PMOS line, switches       +0.06 or
                                         less
root sum of squares                      16.9       root sum of squares                5.0
=======================================  =========  =================================  =========

In the old cell the PMOS mirrors and the output copies ran in weak inversion, where 10 mV is
about 30 % of a device's current, and the PTAT core's 65 mV across R1 made NM1's offset 14 % of
the PTAT current. The core diodes and the four output copies, single instances each, gave most
of the spread.

Spread of the same units with every instance of the bias cell offset, schematic, same decks
(``build/bias_study/runs/base_C``, ``base_tt30``, ``final_C``, ``final_tt30``). At ss and ff one
seed of the old cell (3 and 5) stopped in the study deck's operating point with "timestep too
small" in the pump, so those two columns hold nine seeds.

==============================  ==================  ==================  ==================
unit on ``ibn``, over nominal   tt, seeds 1 to 10   ss, seeds 1 to 10   ff, seeds 1 to 10
==============================  ==================  ==================  ==================
old cell, range                 -32.9 to +14.5 %    -25.9 to +13.0 %    -37.8 to +14.3 %
old cell, rms                   13.7 %              12.0 %              15.9 %
Vgs/R cell, range               -11.5 to +11.5 %    -11.9 to +10.3 %    -11.4 to +12.4 %
Vgs/R cell, rms                 7.2 %               7.2 %               7.4 %
==============================  ==================  ==================  ==================

==============================  ====================  ====================  ====================
at tt                           unit on ``ibn``       pump, code 4          unit on ``ibp``
==============================  ====================  ====================  ====================
old cell, seeds 1 to 10         -32.9 to +14.5 %,     -30.3 to +12.6 %,     -41.4 to +13.7 %,
                                13.7 % rms            12.4 % rms            15.5 % rms
Vgs/R cell, seeds 1 to 10       -11.5 to +11.5 %,     -10.4 to +10.1 %,     -6.0 to +23.5 %,
                                7.2 % rms             6.4 % rms             9.3 % rms
old cell, seeds 1 to 30         16.8 % rms            14.6 % rms            16.4 % rms
Vgs/R cell, seeds 1 to 30       6.6 % rms             5.9 % rms             11.8 % rms
==============================  ====================  ====================  ====================

The root sum of squares of the single-device table (5.0 %) is below the 6.6 % of 30 seeds.
For seeds 1 to 3 the sum of each device's sensitivity times its drawn offset came within
1.3 points of the simulated change (11.6 against 12.9 % for seed 2), so seed 2 is a seed on
which many offsets happen to add, not a failure of the table. The pump's own offsets are not
in these figures. With them as well (``final_cp``, ``base_cp``), its code-4 current spreads by
20.5 % rms over seeds 1 to 10 against 22.6 %, because the pump's local bias stage and arrays
then dominate.

The Vgs/R cell
~~~~~~~~~~~~~~

A unit at 5 uA sits near its zero-temperature-coefficient point (Vgs 0.402, 0.398 and 0.390 V
at -40, 25 and 100 C, tt), so a current of ``ibn`` over a resistor is flat in temperature and
goes as 1/R, with a reference voltage of 0.4 V against the offsets. The cell holds ``r`` at
``ibn`` with an amplifier, so the reference branch carries ``ibn`` over Rb, and a PMOS ratio of
two feeds the unit diode. The design is described in the cell conventions (Bias cell). The
offsets that remain are the unit diode's (which no bias cell can avoid, since the loads see its
average threshold), the amplifier's input pair, and the PMOS ratio. The ratio is degenerated by
0.15 V, all that the output's drain at ``ibn`` leaves at ss and -40 C. Every remaining error is
about a third larger than in an open loop, because ``ibn`` rises with the current.

The unit current times rscale stays between 4.88 and 5.18 uA at tt, ss, ff and both temperature
crossings, against 4.67 to 5.28 uA before, and over -40 to 100 C at tt it moves from 5.06 to
4.89 uA (-0.02 %/K) where the old cell moved from 4.70 to 5.33 uA (+0.09 %/K). Because ``ibn``
itself rises with the current, the unit goes as R to the power -1.33 at a fixed corner: 6.69
and 3.98 uA at tt with R at -20 and +20 %, against 6.27 and 4.16 uA.

Attempts, schematic, study deck at tt unless a line says otherwise (``build/bias_study/v`` and
``runs``); the transistor count is the cell's, 59 before:

===============================================  =========================================  ====
attempt                                          result                                     kept
===============================================  =========================================  ====
ibn over Rb through a one-stage amplifier, two   root sum of squares 7.3 %: the diode of    no
2-fin instances a side; four and eight           four pairs 4.7, the amplifier 3.9, the
degenerated PMOS; old diode of four pairs        ratio 3.7 %; 38 transistors
(``z1``)
unit replica's Vgs across Rb with a common-      the operating point settled with ``pg``    no
source stage onto ``pg`` in place of the         at 0.07 V and 7.5 uA in a unit at tt: the
amplifier (``z3``)                               replica's feed PMOS went into triode and
                                                 the stage lost its gain
four instances a side, eight 1-fin reference     5.31 %; seeds 1 to 10 -6.1 to +12.5 %,     no
and eight 2-fin output PMOS, six 3-high diode    6.9 % rms; 60 transistors, 30.4 uW
strings, two units on ibp (``z4``)
the same with one unit on ibp (``z5``)           band line settling 327 ns at ss against    no
                                                 the 300 ns row: the output current is
                                                 ibn over Rb, small while the 3 pF line
                                                 is low
a four-high start-up detector that holds ``pg``  269 ns at ss (260 ns with a 700 k           no
low until ibn is near 0.3 V (``z6``, ``z7``)     pull-up)
six instances a side, slvt load degenerated      5.02 %; seeds 1 to 10 -9.9 to +12.9 %,     no
by 0.15 V (``z8``)                               7.2 % rms; 63 transistors
sixteen 1-fin output PMOS and eight 4-high       4.26 %, but 85 transistors, and a band     no
diode strings (``z9``)                           sweep of the oscillator bench took 16.6 s
                                                 of CPU against 14.2 s
``z8`` with a 500 k pull-up                      the bias start-up run of the oscillator    no
                                                 bench took 29,561 Newton iterations
                                                 against 15,308 (46 s against 25 s of CPU,
                                                 both at once): the four-high detector's
                                                 nodes sat at a few millivolts
three-high detector, 350 k pull-up (the cell)    5.00 %; 17,166 iterations with a 500 k     yes
                                                 pull-up, 258 ns at ss; 62 transistors,
                                                 28.3 uW
===============================================  =========================================  ====

The cell trades some of the band line's settling for its matching. The output current follows
``ibn``, so after the start-up kick lets go the line approaches its level with a time constant
of about 40 ns at ss, and ``line_settle`` reads 258 ns there against 223 ns before (148 against
147 ns at tt, 83 against 90 ns at ff). For the same reason the oscillator bench's
``bias_start_ns``, which times ``pg`` and ``r`` to 2 %, now follows the line: 80, 145 and 44 ns at
tt, ss and ff against 8, 13 and 4 ns, while the bias bench's ``start_ns`` with one unit on each
line is 6.6, 10.2 and 3.9 ns. With ``en`` low the slvt PMOS leak 0.43 uA at ss and 0.93 uA at ff
and 100 C (0.13 and 0.26 uA before).

Ladder and CPU
~~~~~~~~~~~~~~

The ladder over seeds 1 to 10 at tt, schematic, from ``signoff sim signoff/loupe_lock.toml
vco_mismatch --corner tt`` on the Vgs/R cell and ``python3 -m benches.vco_mismatch --corner tt``
on a copy of commit adb4aac, both at once on the same machine. s0 is the highest bottom of band
0 over the nominal one, s15 the lowest top of band 15 under the nominal one. Over these seeds the
unit on ``ibn`` moved by at most 11.5 %, so the rest of the spread (band 0 down to 33 % under
its nominal) comes from the ring's own devices.

==========================  ==================  ==================
figure                      old cell            Vgs/R cell
==========================  ==================  ==================
band 0 at 0.2 V, nominal    1.948 GHz           1.949 GHz
band 0 at 0.2 V, seeds      1.220 to 2.770 GHz  1.309 to 2.107 GHz
band 15 at 0.5 V, nominal   6.518 GHz           6.524 GHz
band 15 at 0.5 V, seeds     4.619 to 8.168 GHz  5.184 to 6.932 GHz
fmin_worst_ghz, s0          2.770, 42.2 %       2.107, 8.1 %
fmax_worst_ghz, s15         4.619, 29.1 %       5.184, 20.5 %
overlap_worst_pct           5.27 (seed 10)      5.77 (seed 2)
devices with offsets        255                 258
cpu_s                       836                 875
==========================  ==================  ==================

The nominal ladder moves with the unit current at each corner. Schematic, oscillator bench
(``signoff sim signoff/loupe_lock.toml vco --corner C`` at tt, ss and ff; ``python3 -m
benches.vco`` at the passive crossings, the old cell on a copy of adb4aac beside it):

=================================  ======================  ======================
corner                             band 0 at 0.2 V (GHz)   band 15 at 0.5 V (GHz)
                                   old / Vgs/R             old / Vgs/R
=================================  ======================  ======================
tt                                 1.948 / 1.949           6.519 / 6.524
ss                                 2.001 / 1.927           6.371 / 6.190
ff                                 1.922 / 2.018           6.599 / 6.868
ss, -40 C                          1.866 / 2.059           5.975 / 6.440
ff, 100 C                          2.116 / 1.915           7.052 / 6.466
ss, R and C -20 %                  2.949 / 2.816           3.916 / 3.789
ff, R and C +20 %                  1.291 / 1.247           4.571 / 4.436
=================================  ======================  ======================

The flat temperature behaviour narrows the ladder's spread over temperature, but the stronger
dependence on R lowers both passive crossings: fast parts with R and C at +20 % now reach only
4.436 GHz, 1.4 % short of 4.5 GHz, where the old cell gave 4.571. The ratio of the lowest bottom
to the highest top that the range needs (at most 3.0 / 4.5) went from 0.645 to 0.635, so a ladder
moved up by about 2.5 % meets both crossings again (2.89 and 4.55 GHz).

The pfdcp bench at tt on the Vgs/R cell (``signoff sim signoff/loupe_lock.toml pfdcp --corner
tt``, schematic, 553 devices) gave spe_worst_ps 13.68 (seed 29), spe_sigma_ps 5.61 and a nominal
pass of -0.24 ps, within the 15 ps row, against 9.36 and 4.23 ps in the run of the Results above.
Three more devices in the bias cell shift every pump instance's draw by three places, and the
clamp on ``bo`` showed that such a shift alone moves the worst of 30 seeds between about 9 and
15 ps (see Results). The figure is most likely a new sample of the same spread, but no run
separates the shift from the cell.

The cell has 62 transistors and 22 resistors where the old one had 59 and 2. Its CPU was
measured beside the old cell's, both runs at once, since the CPU of a run moves by 10 to 40 %
with the machine's load:

==========================================  ===============  ===============
run at tt                                   old cell         Vgs/R cell
==========================================  ===============  ===============
oscillator bench, ``cpu_s``                 157.7 s          157.2 s
bias bench, ngspice analysis time           14.7 s           14.1 s
bias bench, Newton iterations, time points  40,309, 20,021   40,308, 20,021
ladder bench, nominal pass and seed 1       142.8 s          145.6 s
ladder bench, Newton iterations, points     122,800, 28,503  123,229, 29,304
ladder bench, ten seeds, ``cpu_s``          836 s            875 s
==========================================  ===============  ===============

Per time point the two cells cost the same. The ladder bench's ten seeds took 5 % more, most of
it from longer windows where the seeds' ladders differ, since each window is sized from the
band below. The pump bench took 89.8 and 89.3 s (tt, and tt with R and C at -20 %) against 91.0
and 83.4 s in runs at other times.

Beta multiplier and the loaded start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell in the tree is a beta multiplier again, built so that it keeps the Vgs/R cell's
matching and starts the loaded band line in time. The cell conventions (Bias cell) describe it.
A replica diode M1 of two three-high strings takes 5 uA from four PMOS copies of ``pg``, and
M2, two strings of four-fin devices on ``ibr`` with R1 (44 k) in their common source, adds
about 2.5 uA into ``r``. The amplifier and the start-up detector now sit on ``ibr`` rather than
on ``ibn``, and the output branch and the unit diode are unchanged. Four fins an instance put M2
near weak inversion (an eighth of M1's density) without adding offsets, because the benches
draw one offset an instance.

Temperature and R, study deck at tt, operating points, schematic
(``build/bias_study/runs/op_final_*``):

==============================  =============  =============  =============
unit on ``ibn``                 -40 C          25 C           100 C
==============================  =============  =============  =============
Vgs/R cell                      5.06 uA        5.01 uA        4.89 uA
beta multiplier, M2 of 1 fin    4.96 uA        4.93 uA        4.83 uA
the cell                        5.00 uA        5.07 uA        5.09 uA
==============================  =============  =============  =============

With R at -20 and +20 % at tt the unit carries 6.73 and 4.02 uA, so it goes as R to the power
-1.27 (-1.33 for the Vgs/R cell). The replica's own Vgs still rises with the current, so the
exponent can't reach -1. The figures at the corners and crossings are in the cell conventions.
M1 at 2.5 uA a string falls by 0.13 mV/K where the unit's density falls by 0.09 mV/K, and M2's
current rises by about 0.15 %/K, so a quarter of the current from M2 makes the sum flat to
within 1.8 % from -40 to 100 C.

With the 10 mV offsets on every instance of the cell (``seed_loop`` of the pfdcp bench, study
deck at tt, seeds 1 to 30, ``build/bias_study/runs/final3_tt30``), the unit on ``ibn`` spreads by
4.04 % rms (-9.1 to +9.1 %) against 6.6 % for the Vgs/R cell, and the pump's code-4 current by
3.58 % rms against 5.9 %. The unit on ``ibp`` spreads by 11.4 % rms against 11.8 %, and its own
two pairs set most of that. The amplifier's offsets no longer pass through the positive loop of
the loaded diode, and the replica's offsets count only through ``ibr`` over Rb, which is why the
spread fell although the cell has 27 more transistors.

The table of single-device sensitivities was not completed for this cell. With one device at
+10 mV, 4 of the 89 operating points of the study deck did not converge (NPr3, NPo1, NLb and
NOff2, ``build/bias_study/runs/final_singles``): gmin stepping, source stepping and the
transient operating point all failed. Without the kick, or without the boost, each of the four
converges at the first try (``build/bias_study/runs/conv``). A 10 M resistor from ``dt`` or from
``ds`` to ground moved the failures to other devices rather than removing them (``s_rdt``,
``s_both``), so it is not in the cell. All 30 seeds converged, and so did the operating points at
every corner and crossing, but a mismatch bench that takes the cell's operating point with
offsets can meet a seed that does not.

The slow start had one cause. The amplifier compared ``r`` with ``ibn``, so while the band line
was short the reference current followed it: the output current 2 ``ibn``/Rb rose with the
line, and at ss that took 63 uS off the diode's 140 uS, which left a time constant of 40 ns on
3 pF. On ``ibr`` the amplifier sees only the replica, the core settles within a few
nanoseconds, and the line settles on the diode alone (about 25 ns at ss). The rest is the
boost: a diode string on ``ibn`` against two PMOS copies of about 1.6 uA switches an 8-fin PMOS
into ``ibn`` while the string sinks less, which holds ``ibn`` near its level while the line
catches up through the bypass. A window of about 45 ns at tt (3 M and 50 fF from ``enb``)
ends the boost in any case, so that a detector whose trip lies above the final level, as
offsets can make it, can't hold ``ibn`` up.

Attempts, schematic, bias bench unless a line says otherwise (``build/bias_study/brun.py``
around the bench's deck, folders ``build/bias_study/runs/bench_*``), start_ns at tt / ss / ff,
and at ss -40 C / ff 100 C 0.665 V where given:

=================================================  ===============================================  ====
attempt                                            result                                           kept
=================================================  ===============================================  ====
the Vgs/R cell (base)                              125.3 / 212.7 / 71.1 ns                          no
amplifier and kick on a replica M1, M2 of 1-fin    76.2 / 119.3 / 44.4 ns; the 2-fin rvt boost      no
strings (R1 52 k), boost switched by a string on   could not lift ``ibn`` against the bypass,
``ibn`` against two 120 k PMOS copies (``v1a``)    which passes little while ``ibn`` is low
4-fin lvt boost, 90 k copies (``v1b``)             46.5 / 61.3 ns (tt / ss), but the unit fell      no
                                                   by 2.7 % from -40 to 100 C at tt
more PTAT current from the 1-fin M2, R1 35.5 k     4.81, 4.79, 4.70 and 4.50, 4.48, 4.40 uA at      no
and 26 k (``v1c``, ``v1d``, study deck)            -40, 25, 100 C: M2's current rose by only
                                                   0.08 %/K
M2 of 4-fin devices, R1 44 k (``v1e``)             flat, but the study deck's operating point       no
                                                   failed at tt -40 C with the boost's
                                                   comparator in it
a timer (400 k, 100 fF) through a PMOS in series   65.1 / 99.3 / 38.8 ns; the series device         no
with the boost (``v2a``)                           halved the boost
timer on the boost inverter's pull-down, 8-fin     65.8 / 87.8 ns (tt / ss) with 100 k copies;      no
boost (``v3a``, ``v3b``)                           53.6 / 64.9 / 29.3, 51.1 / 37.2 ns with
                                                   90 k, but ``ibn`` rang around the trip, and
                                                   the study deck's operating point failed on
                                                   3 of 30 seeds at tt
10 and 30 fF on the detector's output (``v3c``,    the operating point of seed 1 still failed       no
``v3d``)
the detector string opened by a device on the      47.5 / 67.7 / 33.3, 96.6 / 28.5 ns: at ss        no
timer node outside the window (``v4b``)            -40 C the string weakened as the timer fell
                                                   and held ``ibn`` 7.6 mV high until the
                                                   window closed
slvt device in the string, rvt device under the    14.4 / 55.0 / 9.3, 73.1 / 5.7 ns, but the        no
inverter, 1.2 M (``v5a``)                          oscillator bench's line operating point at
                                                   tight tolerances failed at ss -40 C on the
                                                   string's nodes, which only leakage defined
the same with 100 k copies (``v5b``)               58.0 / 69.9 / 395 ns: at ff the probe's          no
                                                   current alternated by 2 % at every step from
                                                   380 ns on (trapezoidal ringing)
window switch between the detector's PMOS and      101.0 ns at ss, 93.5 at ss -40 C: the            no
``dt``, 800 k (``v6a``)                            switch's source sits near ``dt``, so it
                                                   let go 22 ns after ``en`` at ss
the same with 3 M and 2 M (``v6b``, ``v6c``)       78.6 and 83.5 ns at ss: the trip then lay        no
                                                   about 9 mV short of the level
80 k copies and 3 M (``v6d``)                      16.9 / 31.5 / 18.1, 25.2 / 3.6 ns, but the       no
                                                   oscillator bench's start-up run aborted on
                                                   a time step of 2.5e-22 s at ff with R and C
                                                   +20 %
80 k copies and 2 M (``v6e``)                      28.3 / 59.1 / 10.7, 29.8 / 26.6 ns               no
``v6d`` with 10 fF on ``dt`` (``v7``, the cell)    15.1 / 13.0 / 18.7, 25.7 / 4.8 ns                yes
=================================================  ===============================================  ====

The bias bench's transient with every instance of ``v6d`` offset (``build/bias_study/
mmstart.py``, the same seeds, ``runs/mmstart_v6d_tt``, ``_ss``) starts in 13.5 to 70.6 ns at tt
and 19.9 to 96.3 ns at ss over seeds 1 to 10, and every seed settles on its own offset current.
The slow seeds are those whose detector trips above the final level, so ``ibn`` waits for the
window to close. With 2 M (``v6e``) the window is shorter but the nominal cell at ss lost its
boost early and the seeds at ss took 22.4 to 98.7 ns.

At the passive crossings the bias bench gives 24.1 ns with slow parts and R and C at -20 % and
42.6 ns with fast parts and R and C at +20 % (``runs/bench_v7_*``). On ``v6d`` the second printed
395.0 ns, because the probe's current alternated between 4.02 and 3.49 uA from one time point to
the next through the whole run while ``ibn`` itself stayed within 0.001 mV of its level from
200 ns on. That was trapezoidal ringing of the probe's current, which the bench can't tell from
a slow start. The same ringing, at about 2 %, came with the 100 k copies at ff (``v5b``). The
10 fF on ``dt`` ended both the ringing and the abort in the oscillator bench.


The cell has 89 transistors and 29 resistors, against 62 and 22. Its CPU was measured beside the Vgs/R cell's on a copy of commit
e1a42a1, both runs at once:

==========================================  ==============  ==============
run at tt                                   Vgs/R cell      the cell
==========================================  ==============  ==============
bias bench, ngspice analysis time           12.9 s          17.8 s
bias bench, Newton iterations, time points  40,213, 20,021  40,234, 20,021
oscillator bench, ``cpu_s``                 156.8 s         197.9 s
==========================================  ==============  ==============

The bias bench (``build/bias_study/runs/bench_cpu2_*``) takes as many time points and iterations,
and about 35 % more time for each, from the 27 added transistors. The oscillator bench
(``python3 -m benches.vco --corner tt``, ``build/cpu2_vco_final``, ``build/cpu2_vco_base``)
takes 26 % more, because the bias cell is simulated in every band's transient (``v6d`` took
205.1 s against 172.7 s in an earlier pair). Over the oscillator bench's twelve runs at three
corners that is about 8 more core-minutes in CI. The same bench gives ``line_settle`` 26.2 ns at
tt against 148.2 ns, 27.8 ns at ff, and 48.8 ns at ss against 258 ns (``signoff sim
signoff/loupe_lock.toml vco --corner ss``, ``build/v7_vco_ss``, where every row of the bench is
met, ``range_high_cold`` included, and the line settles in 42.4 ns at ss and -40 C). Its
``bias_start_ns`` is 3.0 ns at tt and 6.7 ns at ss against 80 and 145 ns, because ``pg`` and
``r`` no longer follow the line. With ``en`` low the cell leaks 0.52 uA at ss, against 0.43 uA.
With fast parts and R and C at +20 % (``build/v7_vco_ff_rc12``) band 15 reaches 4.833 GHz at
0.5 V and band 0 runs at 1.009 GHz at 0.2 V, below the 1.1 GHz from which the bench sizes band
0's windows.

The pfdcp bench at tt on this cell (``signoff sim signoff/loupe_lock.toml pfdcp --corner tt``,
``build/final_pfdcp_tt``, schematic, 606 devices, cell ``v6d``) took every seed's operating
point and gave spe_worst_ps 13.49 (seed 18), spe_sigma_ps 5.79 and a nominal pass of -0.11 ps,
within the 15 ps row, against 13.68 and 5.61 ps with the Vgs/R cell. The weakest seed's pump
current is 17.5 uA, 0.82 of the nominal 21.4 uA. It took 523 s of CPU. The 10 fF of ``v7`` change
no operating point, and the pfdcp and ladder benches were not run on ``v7``.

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
the beta-multiplier bias cell ahead of the pump            13.49 / 11.08 / 16.47 ps at tt / ss / ff,
in the draw (cell of 43600fe)                              sigma 5.8 / 5.3 / 6.4 ps (clean-clone CI
                                                           run of 4af129a, and ``build/base_pfdcp_ff``)
arrays degenerated by 40 mV a code step, every ``nb``      7.76 / 6.65 / 9.63 ps at tt / ss / ff,
and ``pg`` user likewise, zero in the amplifier's          sigma 3.15 / 3.18 / 3.15 ps
compensation (the cell in the tree)                        (``build/d3_pfdcp_tt``, ``_ss``,
                                                           ``build/d4_pfdcp_ff``)
=========================================================  ==========================================

The degenerated arrays are the first change in the table that halves the spread itself rather
than drawing another sample of it. Before the zero went into the amplifier's compensation the
same arrays gave 9.68 ps at ff (``build/d1_pfdcp_ff``), so the zero moves the offsets by under
0.1 ps.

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

**Slow loaded start of the bias cell.** With the ring's band line on ``ibn`` the Vgs/R cell took
125.3, 212.7 and 71.1 ns at tt, ss and ff against the 100 ns of ``bias_start``. Its amplifier
compared ``r`` with ``ibn``, so the reference and output currents followed the 3 pF line while it
charged. Near the level that positive loop cancelled almost half of the diode's transconductance
(63 of 140 uS at ss), which left a 40 ns time constant, and the three-high kick let go about
100 mV short. The amplifier and the kick now look at a replica diode, so the line settles on the
unit diode alone (about 25 ns at ss), and a boost driven by a diode string on ``ibn`` against a
copy of the final current charges the line until it is a few millivolts short, inside a window
of about 45 ns at tt. The attempts are in the section Bias cell above.
