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
build/signoff_mismatch_pfdcp_C`` with C = tt, ss and ff, 30 seeds each, the bench and cells as
in the tree at the time of the runs (the PFD with 473 devices in all).

=============================================  ========  ========  ========
figure                                         tt        ss        ff
=============================================  ========  ========  ========
spe_worst_ps, worst of 30 seeds                343.6     268.3     687.4
seed of the worst                              9         9         24
spe_mean_ps                                    -3.0      -16.6     26.9
spe_sigma_ps                                   132.3     98.8      220.6
seeds within 15 ps                             2         1         4
spe_nominal_ps, no offsets                     -7.85     -8.28     -7.35
charge slope, nominal pass (uA)                10.0      9.0       11.3
charge slope, smallest seed (uA)               6.2       7.3       6.6
bench CPU (s)                                  598       571       601
=============================================  ========  ========  ========

The tt column is the run in ``build/signoff_mismatch_pfdcp_tt2`` (a first tt run, with the
grid that failed at ss and the PFD before its latest change, gave 358.8 ps worst and
-6.56 ps nominal).

The row spe_mismatch (15 ps) and its stretch row spe_tight (5 ps) are missed by far at every
corner. The nominal pass agrees with the loop bench's systematic part (a few ps), but the
offsets spread the zero-charge point by about 100 ps rms, some ten times what the design
review's budget expected (about 3 ps rms). The charge also rises more slowly with the offset
than the pump's DC current would give: the nominal pass gives 10.0 uA at tt against the 20.2 uA
that the pump bench measures at code 4 and 0.35 V, and the slope between two of the three
points ranges from 2.5 to 19.7 uA over the seeds. Where the charge has one sign at all three
points, the zero-charge offset is carried on along the end segment beyond the 20 ps points,
which is how the worst figures reach several hundred picoseconds.

The cause is the pump's ``dump`` node. It rests at vctrl only while the main source and sink
arrays carry equal currents, and nothing else holds it there. With 16 instances a side at
10 mV each the arrays differ by about 1 % (0.2 uA), which pulls the few femtofarads on
``dump`` and the array drains towards a rail between pulses, and each pulse then shares that
charge with vctrl. As a check (not a design) we ran the bench at tt with the pump cell's
``dump`` held at vctrl by an ideal voltage-controlled source that draws nothing from vctrl,
over seeds 1 to 10 (a script outside sign-off, ``build/mismatch_pfdcp_trials/edump``). The
worst zero-charge offset fell to 12.1 ps (seed 5), the sigma to 5.3 ps and the nominal pass
gave -4.37 ps, with a mean slope of 22.1 uA, as the pump's current gives. A unity-gain buffer
that holds ``dump`` at vctrl is the fix that this points to. It changes the pump cell, which
this work did not touch, and 12.1 ps over 10 seeds leaves little margin for the worst of 30.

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

The pfdcp bench took 598, 571 and 601 s of CPU at tt, ss and ff (its ``cpu_s``), about
10 core-minutes a corner and twice what we aimed at. The grid that halved it failed at ss (see
below). The failed vco_mismatch run printed no ``cpu_s``. The present bench took 396 s for the nominal
pass and seeds 1 to 3, about 99 s a pass, so ten seeds come to about 18 core-minutes (an
estimate). Together the two benches add about 48 core-minutes to a CI run.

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
0.06 ps.

**Step collapse after a short grid.** A grid that ended 140 ps after each rising edge (and
60 ps after each falling one) halved the CPU at tt, but at ss every pass stopped at 2.15 to
2.18 ns, just past the grid of the first rising edge, with the PFD and pump still switching.
The grid now runs from 80 ps before each edge to 400 ps after a rising edge and 160 ps after a
falling one.

**Ladder point that would not start.** In the vco_mismatch run one transient of the 352 (seed
3, band 3, 0.5 V) stopped at its first time point, after an operating point at 0.5 V that needed
dynamic gmin stepping. The oscillator bench never takes an operating point at 0.5 V. The bench
now takes every operating point at 0.2 V and steps vctrl up 10 ps into the top point's run.
A run of the present bench over the nominal pass and seeds 1 to 3 (``python3 -m
benches.vco_mismatch --corner tt --seeds 3``, outside sign-off) ran without an error. Seed 3's
band 3 at 0.5 V was measured, the smallest overlap was 5.44 % (seed 3, bands 14 and 15), and the
nominal pass gave 6.995 % against 7.001 % with the operating point at 0.5 V. The full run of ten
seeds with the present bench has not been made.

**Zero-charge offset over mismatch.** spe_mismatch is missed at every corner (343.6, 268.3
and 687.4 ps at tt, ss and ff). Attempts so far:

=====================================================  ==========================================
attempt                                                worst zero-charge offset
=====================================================  ==========================================
pump cell as it stands                                 343.6 ps at tt over 30 seeds
``dump`` held at vctrl by an ideal source (a check)    12.1 ps at tt over 10 seeds, sigma 5.3 ps
two-stage follower on ``dump``, first sizing           14.86 ps at tt over 30 seeds, sigma 5.25 ps
                                                       (``build/pump_pfdcp_tt``)
follower with charge-balanced steering switches        13.00 / 10.89 / 15.34 ps at tt / ss / ff,
(the cell in the tree)                                 sigma 4.34 / 3.91 / 5.00 ps
                                                       (``build/pump_pfdcp_tt2``, ``_ss``, ``_ff``)
=====================================================  ==========================================

The two follower rows are ``signoff sim signoff/loupe_lock.toml pfdcp --corner C`` runs of the
cell as it stood at the time, 30 seeds each. With the follower the row is met at tt and ss and
missed at ff by 0.3 ps. The pump bench's operating point fails at ff with this cell (the
clean-clone run of 501971b), so the follower's start at ff is still to be mended, and only two
design attempts at the row are recorded so far.
