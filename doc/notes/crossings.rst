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

The bias cell had no bench of its own, so ``benches/bias.sp`` was added. It ramps the supply
with the cell held off, raises ``en`` through an inverter at 5 ns, and loads each line with one
unit as the pump takes its bias: a stacked NMOS unit on ``ibn`` and a stacked PMOS unit on
``ibp``, each with its drain held at 0.35 V. A run takes about 11 s of CPU.

===============  ==============================================================================
figure           meaning
===============  ==============================================================================
ibn_ua           current of the NMOS unit on ``ibn``, mean over the last 20 ns of the 200 ns run
ibp_ua           the same for the PMOS unit on ``ibp``
power_uw         the cell's own supply power at the end of the run
ibn_start_ns     time from ``en`` crossing half the supply to the last sample at which the NMOS
                 unit's current is more than 1 % from its settled value
ibp_start_ns     the same for the PMOS unit
start_ns         the later of the two, printed only when both units carry over 2.5 uA
===============  ==============================================================================

The project row ``bias_start`` holds ``start_ns`` to 100 ns at every corner, the architecture's
start-up budget for the bias cell. The band line behind the ring's low-pass filter takes longer
to settle, and the oscillator bench times that (``line_settle``).
``tests/test_bias_bench.py`` runs the bench around a stand-in bias whose lines come up at known
times, in both orders, and one whose line never comes up.

Results
-------

Bias cell at the corners (``signoff sim signoff/loupe_lock.toml bias --corner C``), schematic:

==================  =======  =======  =======
figure              tt       ss       ff
==================  =======  =======  =======
ibn_ua              5.00     4.40     5.95
ibp_ua              4.76     3.98     5.79
power_uw            26.4     21.9     33.3
start_ns            10.3     16.4     5.9
==================  =======  =======  =======

The generated page holds the crossings as signoff judged them, the latest run of each bench and
crossing. The table below is the earlier set of runs, before the pump's clamp and the mends
described below, schematic, with "hand" marking the runs outside signoff described below:

================================  ==============  ==========  ============  ============
figure                            ss, -40 C       ff, 100 C,  ss, R and C   ff, R and C
                                                  0.665 V     -20 %         +20 %
================================  ==============  ==========  ============  ============
bias start-up (ns)                14.1            7.5         7.7 (hand)    12.6 (hand)
bias unit on ibn (uA)             3.89            6.50        6.57 (hand)   3.97 (hand)
preset source resistance (ohm)    2390            1672        2376 (hand)   1661 (hand)
preset level (share of VDD)       0.425           0.415       0.351 (hand)  0.469 (hand)
preset leakage (nA)               0.040           0.52        0.57 (hand)   0.076 (hand)
PFD reset pulse (ps)              41.1            38.1        36.6 (hand)   39.0 (hand)
pump mismatch, codes 4 to 12 (%)  0.057           0.38        0.27          0.025
pump amplifier settling (ns)      1.83            1.03        1.19          1.21
divider miscounts at band 15      0 (hand, 1e-2)  0           0 (hand)      0 (hand)
divider input at band 15 (GHz)    6.02 (hand)                 8.35 (hand)   4.78 (hand)
lowest band at 0.2 V (GHz)        1.87            2.37        2.95          1.29
highest band at 0.5 V (GHz)       5.98            7.52        8.48          4.57
worst band overlap (%)            7.25            5.97        4.22          8.59
fine span (band steps)            3.01            2.63        2.38          3.12
band line settling (ns)           208             99.2        119.9         169.3
band line shift (uV)              -23.9           -46.5       -89.7         -11.6
================================  ==============  ==========  ============  ============

The oscillator's rows are from the present ring, through ``signoff sim`` with the settings of
the first table, run folders ``build/ring_vco_ss_c`` (its run at -40 C),
``build/ring_vco_ff_hot_low_supply``, ``build/ring_vco_ss_low_passives`` and
``build/ring_vco_ff_high_passives``. The first ring missed the lowest band with slow parts and
passives at -20 % (3.23 GHz) and the highest with fast parts and passives at +20 % (4.47 GHz).

Misses and their fixes
----------------------

**Filter bench, slow parts cold.** The operating point failed (gmin and source stepping, then
the transient start, "trouble with node high"), so the preset rows had no value. Each of the
three filters alone converged, and a start placed at the converged voltages of every inner
node converged too, but a start within a few millivolts of them did not, nor did a second fin
in the level inverters, KLU, more iterations, a smaller gmin or a larger abstol. Newton keeps
moving the level nodes by more than the default reltol of 0.1 %. With ``.option reltol=1e-2``
in the bench the point converges at once, and ``reltol=5e-3`` converges as well. The bench now
sets 1e-2. Its figures at that crossing (2389.7 ohm, 0.0404 nA) equal those of a run at the
default reltol started at the answer to five digits, and at tt, ss and ff they are unchanged to
the digits printed (1902.3, 2617.1 and 1384.0 ohm, 0.063, 0.570 and 0.076 nA). The cause is in
the solver's convergence at -40 C on the slow models, not in the cell, which was left alone.

**Divider bench, slow parts cold.** The same failure stops the divider bench's operating point
("trouble with node en", at the enable level inverter). A copy of the deck outside the project
with ``.option reltol=1e-2`` (``loupe_lock.spice`` at ss and -40 C) divided exactly at every ratio
with the ring at 6.02 GHz, and the bench now sets that option. Once the ring was scaled three
times, the divider bench also stopped at its first time point at tt ("trouble with node
xcounter.ta"): the 2/3 cell's OAI stack nodes ta and tb sit between devices that are all off in
the start state, and were left floating. The deck now gives them their levels with the other
start states, and at tt it divides exactly with the ring at 6.807 GHz (6.806 GHz at the default
reltol of 1e-3, the same counts).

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
bias never uses {cscale}"), although the cells that the deck holds do. The bias, filter, PFD
and divider benches are decks of that kind, so at the two passive crossings they were not run
through signoff. The command benches cover part of it there: the oscillator bench prints the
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
============================  ========  ========  ===========  ==========================

The first row is the miss (run folders ``build/ring_dbg/x0_ssl`` and ``build/ring_dbg/x0_ffh``),
the second ``build/ring_dbg/L1`` and the third, kept, ``build/ring_dbg/L2``. The kept ladder
meets both rows with a margin of 1.7 and 1.6 %, and every oscillator row at tt, ss and ff. The
fine span with slow parts and passives at -20 % stays at 2.38 steps, under the architecture's
2.5, as before. The stretch rows range_low_margin and range_high_margin are missed at these two
crossings (2.949 and 4.571 GHz against 2.7 and 4.95 GHz).

A part whose ring runs fast or slow by mismatch needs more than those margins, so the ring's
mirrors were degenerated and the ladder moved again (last row, on the degenerated ring, from
``signoff sim`` into ``build/match_vco_ss_lowrc_c`` and ``build/match_vco_ff_highrc_c``, and the
tt run ``build/match_vco_tt_c``). The margins are now 17 and 14 %, both stretch rows are met at
these crossings, and the fine span with slow parts and passives at -20 % falls to 2.05 steps,
with an overlap of 2.47 %. The note Mismatch benches has the spreads that set these margins.

Model bench at the crossings
----------------------------

The model bench has now run at all four crossings (``signoff sim signoff/loupe_lock.toml model``
with the settings of the first table, through ``make crossings``), and meets every row that
gates there. Its figures come from the loop model with parameters measured on the schematic at
that crossing:

==================================  ==============  ==============  ==============  ==============
figure                              ss, -40 C       ff, 100 C,      ss, R and C     ff, R and C
                                                    0.665 V         -20 %           +20 %
==================================  ==============  ==============  ==============  ==============
bandwidth (MHz)                     5.30 to 6.73    6.20 to 7.32    4.79 to 5.79    6.61 to 7.72
phase margin, least (deg)           65.2            64.6            61.7            63.7
lock points (V)                     0.264 to 0.384  0.277 to 0.336  0.220 to 0.342  0.329 to 0.464
lock time (us)                      2.114           1.986           1.986           2.114
jitter, N = 16 (ps rms, estimate)   3.85            3.61            4.21            3.11
==================================  ==============  ==============  ==============  ==============

Which run made each figure of the generated page: the pump bench at all four crossings, the
divider bench at the two temperature crossings, and the oscillator and model benches with slow
parts cold were run on the present cells (the pump with the clamp in its dump follower) after
the mends above. The bias, filter and PFD benches, the oscillator bench at the other three
crossings and the model bench at the other three are the earlier runs on the same ring, bias,
filter and PFD, before the clamp and before the oscillator bench's sweep windows were sized
from the band below; the model bench's pump parameters at those three therefore come from the
pump without its clamp. The loop bench is not run at the crossings, because one run costs over
20 core-minutes, and the divider deck was not run again at the passive crossings (the tool item
on the pending list).
