Crossings
=========

The three corners pair slow transistors with a hot, low supply and passives at +20 %, and fast
transistors with a cold, high supply and passives at -20 %. The specification's ranges allow
the other pairings too, and four of them move the design the most:

===================  =====================================  ==========================================
crossing             settings                               what it stresses
===================  =====================================  ==========================================
ss, -40 C            ``--corner ss --at temp=-40``          slowest logic, highest thresholds and the
                                                            least bias current
ff, 100 C, 0.665 V   ``--corner ff --at temp=100            most leakage and most bias current on the
                     --at vdd=0.665``                       lowest supply
ss, R and C -20 %    ``--corner ss --at rscale=0.8          1.25 times the bias current with the slow
                     --at cscale=0.8``                      corner's headroom
ff, R and C +20 %    ``--corner ff --at rscale=1.2          least current on the fastest devices, the
                     --at cscale=1.2``                      largest filter and line capacitors
===================  =====================================  ==========================================

The divider bench also runs once more with fast parts at 100 C and 0.665 V, with ``--at
slow_clock=1`` on top (see Dividers at the slowest clock below). That case is the divider's
alone.

``make crossings`` runs each block's shortest bench once at each crossing with ``signoff sim
signoff/loupe_lock.toml BENCH --corner C --at ...``, one run folder each under
``build/crossings``, two simulations at a time (the model bench keeps two going on its own, so
it runs alone). It then writes the page Crossings run (``doc/crossings.rst``) from the run
folders: every row that signoff judged on each run, the figures that no row reads, every miss
and each run's CPU. A run that fails is listed there as a miss with the last line it printed.
The benches are the bias bench (``bias``), the filter, PFD, pump, divider and oscillator
benches, and the model bench for the loop's bandwidth, phase margin, lock points and lock time.
The loop bench is not run at the crossings, because one run costs over 20 core-minutes.

Every figure below and on that page is from the schematic, with 0.15 fF on every local net,
except the model bench's rows, which come from the loop model with parameters measured on the
schematic at that crossing. The PFD was run with its cell as it stood in the tree at the time,
before any change to its reset delay.

Bias bench
----------

The bias bench (``benches/bias.sp``) ramps the supply with the cell held off, raises ``en``
through an inverter at 5 ns, and times the start-up into the loads that the bias cell drives in
the top cell. A stacked NMOS unit on ``ibn`` and a stacked PMOS unit on ``ibp``, each with its
drain held at 0.35 V, carry the currents that the bench reports. In the top cell ``ibn`` feeds
the pump's local bias unit, which the NMOS probe unit stands for, and the ring's band line,
while ``ibp`` goes nowhere but its wire load.

The band line is loaded as the bias wait sees it, with ``fast`` high and the ring enabled at
band 0: the line's 2.5 Meg resistor and 3 pF capacitor (scaled by rscale and cscale), the
16-fin bypass PMOS with its gate at ground, and the gates of the ring's 280 band-unit fins on
``vb``. Those gates are two stacked pairs, 43 fins each for the fixed group, which conducts
into the ring's PMOS diode (the supply here), and 97 fins each for the bit groups, which are
switched off with their drains at ground. We chose this over the ring and pump cells
themselves because it costs a tenth of their CPU with the ring held off and gives the same
start-up. At tt, with
the bias cell and probe units unchanged and the loads replaced, the bench gave:

================================================  ==========  ==================
load on ``ibn``                                   start_ns    analysis time (s)
================================================  ==========  ==================
line and gate loads of the bench                  128.61      23.0
ring and pump cells, ring held off                128.67      235
ring and pump cells, ring enabled and running     128.56      1599 (2 ps steps)
================================================  ==========  ==================

The three runs took steps of up to 10 ps (2 ps with the ring running), from hand copies of
the bench under ``build/hand`` in the worktree ``benchload``. The pump cell was at code 4
with ``en`` low, and ``vctrl`` at the preset, 0.42 x VDD.

The run is 400 ns long, with steps of up to 20 ps. Each line's settled current is the mean over
the last 20 ns, and a line whose mean over the 20 ns before differs by more than 0.1 % has no
settled value, so the bench prints no start-up time for it. A run takes about 12 s of CPU, as
the unloaded 200 ns run with 10 ps steps did (20,022 time points against 20,021).

===============  ==============================================================================
figure           meaning
===============  ==============================================================================
ibn_ua           current of the NMOS unit on ``ibn``, mean over the last 20 ns of the 400 ns run
ibp_ua           the same for the PMOS unit on ``ibp``
power_uw         the cell's own supply power at the end of the run
ibn_start_ns     time from ``en`` crossing half the supply to the last sample at which the NMOS
                 unit's current is more than 1 % from its settled value
ibp_start_ns     the same for the PMOS unit
start_ns         the later of the two, printed only when both units carry over 2.5 uA and
                 both lines have settled
===============  ==============================================================================

The project row ``bias_start`` holds ``start_ns`` to 100 ns at every corner, the architecture's
start-up budget for the bias cell. The oscillator bench times the band line itself to 0.1 %
(``line_settle``). ``tests/test_bias_bench.py`` runs the bench around a stand-in bias whose
lines come up at known times, in both orders, one whose line never comes up, one that comes up
at 250 ns and one still moving in the last 40 ns.

Results
-------

Bias cell at the corners and crossings, loaded as above (``signoff sim
signoff/loupe_lock.toml bias --corner C``, and ``python3 -m loupe_lock.crossings run --bench
bias``), schematic, worktree ``benchload`` before its first commit:

==================  =======  =======  =======  ==========  ============  ============  ============
figure              tt       ss       ff       ss, -40 C   ff, 100 C,    ss, R and C   ff, R and C
                                                           0.665 V       -20 %         +20 %
==================  =======  =======  =======  ==========  ============  ============  ============
ibn_ua              5.00     4.40     5.95     3.89        6.50          6.57          3.97
start_ns            128.5    191.0    80.5     187.3       84.4          99.9          155.6
==================  =======  =======  =======  ==========  ============  ============  ============

With one unit on each line and nothing else the same cell gave 10.3, 16.4 and 5.9 ns at tt,
ss and ff. The row ``bias_start`` is now missed at tt, ss, with slow parts cold and with fast
parts and passives at +20 %, and met with 0.1 ns to spare with slow parts and passives at
-20 %. The cores alone start in 4.2 to 13.1 ns at the corners (the oscillator bench's
``bias_start_ns``, see the note Oscillator, bias and output buffer). What sets the figure is
the band line. The four output units charge its 3 pF at about 20 uA (19.7 uA at tt and 16.7 uA at ss at
half its level), so ``vb`` reaches 90 % of its 0.40 V in 68 ns at tt and 100 ns at ss. The
units' 1/gm with the line then gives a tail of 17 ns at tt and 27 ns at ss, and the unit
current comes within 1 % only once ``vb`` is within a few tenths of a millivolt (waveforms of
the bench at tt and ss, ``build/hand/wave_C``). Meeting 100 ns at ss would take about twice
the output current of the bias cell into the line, which would also halve the tail, or a
smaller line capacitor, which the band line's noise budget does not allow. The bias cell is
left as it is until its redesign for matching, which changes its output stage anyway. The
bench holds no guess or probe on the cell's inner nodes, so it serves any bias cell with the
same ports.

The beta multiplier that replaced that cell holds its amplifier on a replica diode and boosts
the line while a diode string on ``ibn`` sinks short of its level (see the note Mismatch
benches, Bias cell). On it the bench gives 15.1, 13.0 and 18.7 ns at tt, ss and ff, 25.7 ns with
slow parts cold, 4.8 ns with fast parts hot at 0.665 V, 24.1 ns with slow parts and passives at
-20 % and 42.6 ns with fast parts and passives at +20 % (schematic, ``signoff sim`` and runs
outside sign-off in ``build/bias_study``).

The generated page holds the crossings as signoff judged them, from one ``make crossings`` run
on the cells of commit 2e28545 (the bias cell with its supply leg, the ring with 36 fixed units
and the pump with degenerated arrays and double slices for bits 3, 1 and 0), run folders under
``build/crossings`` (``python3 -m loupe_lock.crossings run --slots 3``, then ``table``). Every
binding row that ran there is met. The model bench with slow parts cold first stopped on the
divider's noise deck, whose operating point failed on the level node high with the counter's
hold; that deck now starts from the counter's state under uic when its operating point fails,
and the run of 80b2247's bench there is met. The divider at its slowest clock (fast parts,
100 C, 0.665 V, N = 12, band 0 at 0.2 V) divides by exactly 12 with the hold's leakers in place
(the design review, case T5). The filter, PFD and divider decks do not run at the passive
crossings through signoff (the tool item on the pending list).

The lock window cell came after that run, so its bench was run on its own at the four
crossings, on the cells of a96178c. Its margin past the reset pulse was 50.0 ps with slow parts
at -40 C and 44.6 ps with fast parts at 100 C and 0.665 V (``signoff sim``), and 50.6 ps with
slow parts and R and C at -20 % and 46.9 ps with fast parts and R and C at +20 % (by hand
through the project's deck runner, since its deck is one that signoff refuses there). Each is
inside the 35 to 70 ps of its project rows, and at each crossing the window stayed quiet on the
aligned and short pulses and toggled once on the long one, as at the corners.

The range is no longer judged at these crossings alone. The box of process, supply, temperature
and passives has its own run, ``make range-box``, whose table Range over the box holds every
corner at 3 sd of mismatch, and its two worst points are rows in CI.

Misses and their fixes
----------------------

**Highest band with fast parts hot and passives at +20 %.** With the bias cell of a0f0776, whose
unit was a device's Vgs over a resistor, band 15 at 0.5 V ran at only 3.96 GHz with fast parts,
0.735 V, 100 C and R and C at +20 %, so no band reached 4.5 GHz there. Fast parts, heat and a
high R all lowered that current at once while the ring slowed when hot. The bias cell now takes
three quarters of its unit from a resistor from the supply (note Oscillator, bias and output
buffer, Range over the box), and the same point gives 5.636 GHz.

**Filter bench, slow parts cold.** The operating point failed (gmin and source stepping, then
the transient start, "trouble with node high"), so the preset rows had no value. Each of the
three filters alone converged, and a start placed at the converged voltages of every inner
node converged too, but a start within a few millivolts of them did not, nor did a second fin
in the level inverters, KLU, more iterations, a smaller gmin or a larger abstol. Newton keeps
moving the level nodes by more than the default reltol of 0.1 %. The bench first set
``.option reltol=1e-2``, which converges at once. It now runs at the default reltol with
``.option itl1=1000 gmin=1e-13``: more Newton iterations in each gmin step, and a gmin floor a
tenth of the default. Either alone failed, as did a guess on the off filters' floating nodes at
their converged levels, KLU, pivrel, vntol, abstol and reltol 2e-3 or 5e-4. A shunt of 0.1 Tohm
on every node converged too, but it moved the leakage to 0.074 nA. Any gmin from 1e-15 to
3e-13 gives the same figures. At the crossing the bench gives 2389.7 ohm and 0.0405 nA against
2389.7 ohm and 0.0405 nA at reltol 1e-2. At tt, ss and ff the source resistance is 1902.1, 2617.1
and 1384.0 ohm and the leakage 0.0630, 0.571 and 0.0763 nA, within 0.2 % of a run at the
default options (``signoff sim`` runs and hand runs under ``build/hand/filt_*``, worktree
``benchload``). The cause is in the solver's convergence at -40 C on the slow models, not in
the cell.

**Divider bench, slow parts cold.** The same failure stops the divider bench's operating point
("trouble with node en", at the enable level inverter). The bench first set ``.option
reltol=1e-2`` for it, at every corner. It now runs at the default reltol with a guess of 0.4 V
on ``ibn`` and ``vb``, as the oscillator bench has, and ``.option itl1=1000``. Each alone left
one msel setting without an operating point (the guess alone msel 3, more iterations alone
msel 0), and so did guesses on the controller levels, initial conditions on them, and the
divider state nodes given as guesses in place of initial conditions. With both, it divides
exactly at tt, ss, ff, slow parts cold and fast parts hot on the low supply (table below).
Once the ring was scaled three times, the divider bench also stopped at its first time point
at tt ("trouble with node xcounter.ta"): the 2/3 cell's OAI stack nodes ta and tb sit between
devices that are all off in the start state, and were left floating. The deck gives them their
levels with the other start states.

=====================================  =======  =======  =======  ==========  ============
divider bench, default tolerances      tt       ss       ff       ss, -40 C   ff, 100 C,
                                                                              0.665 V
=====================================  =======  =======  =======  ==========  ============
ratio_errors                           0        0        0        0           0
ring at band 15, vctrl at VDD (GHz)    6.806    6.545    7.009    6.185       7.728
CPU, every run of the deck (s)         229      191      214      261         207
=====================================  =======  =======  =======  ==========  ============

The figures are from ``signoff sim signoff/loupe_lock.toml divider`` at the corners and from
``python3 -m loupe_lock.crossings run --bench divider`` at the crossings, schematic, worktree
``benchload`` before its first commit. At tt the ring ran at 6.807 GHz with reltol 1e-2.

**Model bench, slow parts cold.** The model bench's own filter deck failed its operating point
at ss and -40 C in the same way as the filter bench, so the model rows had no value at that
crossing. It now sets ``reltol=1e-2`` as the filter bench does. At tt, ss, ff and fast parts hot
on the low supply, R, C1, C2, the preset level and its source resistance agree with those at the
default reltol to 0.02 % or better (1902.35 against 1902.13 ohm at tt; run folders under
``build/fdeck``).

**Oscillator bench, slow parts cold with doubled wire loads.** The target run (the band that
reaches 4.5 GHz at 0.5 V) failed its operating point at ss and -40 C with every wire load
doubled ("trouble with node en"), so the stretch row range_high_wire2x had no value there. A
guess on every controller level mended that run but broke the loop bench's band 6 run at ff
with doubled wire loads, and a guess on ``en`` alone converged in both (copies of the two
decks, run by hand). The bench now runs a sweep whose operating point fails
once more with that guess, so every run that converged before is unchanged.

**Passives against transistors on the deck benches.** ``signoff sim`` refuses ``--at rscale``
and ``--at cscale`` on a deck that does not name those parameters itself ("the deck of bench
filter never uses {cscale}"), although the cells that the deck holds do. The filter, PFD and
divider benches are decks of that kind, so at the two passive crossings they were not run
through signoff. The bias bench was one too until it carried the band line's R and C, and it
now runs there through signoff (Results above). The command benches cover part of it there: the oscillator bench prints the
bias unit current and the bias cell's start-up, and the model bench prints the preset's source
resistance and level and the PFD's reset pulse. The four decks were also run at those two
crossings outside signoff, unchanged, through the project's deck runner (``loupe_lock.spice``,
with the header that it writes for the corner and the two parameters). Those figures are marked
"hand" above. They met every limit that the rows set.

**Ring range at the passive crossings.** With slow transistors and R and C at -20 % the first
ring missed ``range_low``: its lowest band at 0.2 V ran at 3.23 GHz, above the 3.0 GHz that the
specification's range needs, so N = 12 could not lock at the bottom of the control range. With
fast transistors and R and C at +20 % its highest band at 0.5 V reached only 4.47 GHz, and the
oscillator bench then stopped ("no band reaches the target inside the control range"). The
band units and the V-to-I both go as 1/R, and the corners pair slow parts with R at +20 % and
fast parts with R at -20 %, so each of these crossings moves every band by about 1.5 times
against the nearer corner. The ladder had been sized at the temperature crossings only.

The fix is a wider ladder with the same control span in band steps. The bias cell sets the
units and was left alone, and a V-to-I that did not go as 1/R would have broken the 1/R scaling
of Kvco that the pump table relies on. Widening the range at a fixed step would have taken a
fifth bit, and a larger step alone would have pushed the fine span at ss (2.59 steps) under
2.5. The least significant bit stays at 6 units (30 uA), bit 1 becomes 13 units and bits 2 and
3 double it, so the steps alternate between 6 and 7 units and span 97 units instead of 90. The
fixed group falls from 48 to 43 units, and the V-to-I's resistor from 2.5 to 2.35 k so that the
fine span keeps pace with the longer mean step. Kvco rises by about 7 %, which the model bench
follows (see the note Jitter estimate). The attempts, all on the ring already widened three
times for jitter (see the note Oscillator, bias and output buffer), are below. The first two
rows and the third's tt and ss figures are tuning tables alone (``benches.vco.table`` on the
variant's netlist, run folders under ``build/ring_dbg``). The kept row's crossing figures are
from the ``signoff sim`` runs above, and its tt and ss figures from those of the corners.

============================  ========  ========  ===========  ==========================
ladder (units), Rv            slow,     fast,     fine span    Kvco, band 8, 0.2 to 0.5 V
                              -20 %     +20 %     at ss        at tt (GHz/V)
                              (GHz)     (GHz)     (steps)
============================  ========  ========  ===========  ==========================
48 fixed, 6/12/24/48, 2.5 k   3.247     4.480     2.59         2.26
42 fixed, 6/13/26/52, 2.3 k   2.891     4.558     2.62         2.46
43 fixed, 6/13/26/52, 2.35 k  2.949     4.571     2.56         2.41
36 fixed, 6/14/28/56, 2.35 k  2.492     5.151     2.05         2.83
41 fixed, 6/14/28/56, 2.35 k  2.685     5.142     2.17         2.86
36 fixed, 6/14/28/56, 2.35 k  2.398     4.833     2.16         2.85
============================  ========  ========  ===========  ==========================

The first row is the miss (run folders ``build/ring_dbg/x0_ssl`` and ``build/ring_dbg/x0_ffh``),
the second ``build/ring_dbg/L1`` and the third, kept, ``build/ring_dbg/L2``. The kept ladder
meets both rows with a margin of 1.7 and 1.6 %, and every oscillator row at tt, ss and ff. The
fine span with slow parts and passives at -20 % stays at 2.38 steps, under the architecture's
2.5, as before. The stretch rows range_low_margin and range_high_margin are missed at these two
crossings (2.949 and 4.571 GHz against 2.7 and 4.95 GHz).

The last two rows came later. The row of 36 fixed units is the ring with degenerated mirrors (the
note Mismatch benches), and the row of 41 units carries the Vgs/R bias cell, whose unit goes as R
to the power -1.33 (``build/r2_vco_sslo`` and ``build/r2_vco_ffhi``, Kvco from ``build/r2_vco_tt``).
The last row is the present cell: 36 fixed units again, with the beta-multiplier bias cell, whose
unit goes as R to the power -1.27 (``build/m_vco_sslo`` and ``build/m_vco_ffhi`` of the landing
worktree, Kvco from the clean-clone CI run of 4af129a). The note Mismatch benches gives the reason
for going back to 36 units.

Dividers at the slowest clock
-----------------------------

The divider bench runs the ring at band 15 with ``vctrl`` at the supply, the fastest clock the
dividers see. Their dynamic nodes float longest at the slowest clock, which is N = 12 at the
bottom of the range, and they leak most with fast parts at 100 C. In lock the program counter's
clock has a period of 1.33 ns at every ratio (a third of the reference period), and at N = 12
the 2/3 cell's clock has the longest period, 0.67 ns at 3.0 GHz. With ``--at slow_clock=1`` the
bench runs the ring at band 0 with ``vctrl`` at 0.2 V, below any lock point of N = 12, and only
msel 0. ``make crossings`` runs it with fast parts at 100 C and 0.665 V (the crossing
``fast_hot_slow_clock`` of ``loupe_lock/crossings.py``, on the divider bench alone).

The ring ran at 2.367 GHz there, so the 2/3 cell's clock had a period of 0.85 ns and the program
counter's 1.69 ns, and the counter divided by exactly 12 (``ratio_errors`` 0, 139 s of CPU, run
folder ``build/crossings/divider_fast_hot_slow_clock`` in the worktree ``benchload``). A hand
copy of that run over 60 ns (``build/droop``) shows how far the stored levels move while they
float. The worst is the program counter's precharged nodes ``y3`` and ``y4``, which fall to
0.619 V (93 % of the supply) before they are read. The stage-1 nodes ``x1`` to ``x4`` rise to
at most 0.049 V while held low. The prescaler's and the 2/3 cell's precharged nodes keep at
least 0.625 V. The divider keeps its margin there, so the cell needs no keeper.

A part whose ring runs fast or slow by mismatch needs more than those margins, so the ring's
mirrors were degenerated and the ladder moved again (last row, on the degenerated ring, from
``signoff sim`` into ``build/match_vco_ss_lowrc_c`` and ``build/match_vco_ff_highrc_c``, and the
tt run ``build/match_vco_tt_c``). The margins are now 17 and 14 %, both stretch rows are met at
these crossings, and the fine span with slow parts and passives at -20 % falls to 2.05 steps,
with an overlap of 2.47 %. The note Mismatch benches has the spreads that set these margins.

Model bench at the crossings
----------------------------

The model bench meets every row that gates at all four crossings. Its figures come from the
loop model with parameters measured on the schematic at that crossing (``make crossings`` on the
present cells, as above):

==================================  ==============  ==============  ==============  ==============
figure                              ss, -40 C       ff, 100 C,      ss, R and C     ff, R and C
                                                    0.665 V         -20 %           +20 %
==================================  ==============  ==============  ==============  ==============
bandwidth (MHz)                     4.85 to 7.59    6.03 to 7.77    5.16 to 6.63    6.91 to 9.28
phase margin, least (deg)           63.9            64.3            62.7            61.1
lock points (V)                     0.303 to 0.355  0.281 to 0.349  0.226 to 0.340  0.345 to 0.385
lock time (us)                      2.002           2.002           2.002           2.002
jitter, N = 16 (ps rms, estimate)   3.55            3.26            3.71            3.05
band line's share (ps rms)          0.58            0.82            0.74            0.73
==================================  ==============  ==============  ==============  ==============

The band line's share stays under its 1.5 ps budget at every crossing, as case Q3 of the design
review asks. The lowest bandwidth, 4.85 MHz with slow parts cold, is the nearest to its row.

The loop bench is not run at the crossings, because one run costs over 20 core-minutes.
