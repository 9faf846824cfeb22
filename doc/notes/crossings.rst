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

The generated page holds the crossings as signoff judged them. In short, schematic, with
"hand" marking the runs outside signoff described below and the misses in bold:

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
lowest band at 0.2 V (GHz)        2.06            2.58        **3.23**      1.41
highest band at 0.5 V (GHz)       5.82            7.33        8.22          **4.47**
worst band overlap (%)            6.86            5.70        3.96          bench failed
fine span (band steps)            3.04            2.65        2.38          bench failed
band line settling (ns)           207             98.8        119.5         bench failed
band line shift (uV)              -9.1            -29.2       -51.8         bench failed
================================  ==============  ==========  ============  ============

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
with the ring at 6.02 GHz. The divider bench itself is not mended here, so through signoff the
row ``divider_top_band`` has no figure at that crossing and stays open.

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

**Ring range with R and C at -20 %, slow transistors.** The oscillator bench misses
``range_low`` there: the lowest band at 0.2 V runs at 3.23 GHz, above the 3.0 GHz that the
specification's range needs, so N = 12 cannot lock at the bottom of the control range. The
band units and the V-to-I both go as 1/R, and the slow corner is sized with R at +20 %, so this
crossing carries 1.5 times the ss corner's ring current (2.19 GHz there). The fine span also
falls to 2.38 band steps, under the architecture's 2.5. The ladder was sized at the temperature
crossings only. This miss is not mended here (the ring cell is outside this change), so it is
reported for the pending list with its figure.

**Ring range with R and C at +20 %, fast transistors.** The mirror case: the ring carries 2/3 of
the ff corner's current, and the highest band at 0.5 V reaches 4.47 GHz (``tuning.csv`` of that
run), short of 4.5 GHz. The oscillator bench then stops ("no band reaches the target inside the
control range"), so every row of that run has no value except ``range_low_hot``, whose own run
adds 100 C. This miss is reported for the pending list as well.

Not run
-------

The model bench was not run at the crossings in this pass, for lack of time after the block
benches, so the bandwidth, phase margin, lock-point and lock-time rows have no crossing figures
yet. ``make crossings`` runs it last, alone. With the ring missing the range at both passive
crossings, the lock points there would be expected to leave the control range as well. The loop
bench was not run at the crossings.
