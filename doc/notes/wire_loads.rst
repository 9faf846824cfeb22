Wire loads
==========

Nothing analog is drawn on ASAP7 here, so the layout step is replaced by doubling every wire
load: the corner parameter ``wire``, the capacitor on every local net, goes from 0.15 fF to
0.30 fF. The sensitivity table (Wire-load sensitivity) gives every row at both wire loads and
how its margin moves.

Runs
----

``make wire-loads`` runs every bench of the sign-off configuration that has corners (the logic
bench has none) at tt, ss and ff with ``signoff sim ... --corner C --at wire=0.30e-15``, each
bench and corner in its own folder ``build/wire_loads/0.30/BENCH/C``, and then writes the
table. The benches are taken from the configuration, shortest first. Benches with one ngspice
process run two at a time, and the model and loop benches, which run two processes each, run
one at a time after them. ``make wire-loads WIRE=0.15`` makes the same runs at the signed-off
wire load in ``build/wire_loads/0.15``, and ``make wire-table`` only writes the table again.

``--corner`` replaces each row's own corners, so a row that is held at one corner (the
oscillator's crossings, the pump at low passives, power) also runs at the other two. That
costs the oscillator bench three runs a corner, and the table shows those rows at the extra
corners where a run gave a figure. ``signoff sim`` exits with 1 for a missed row as well as for
a crash, so the target keeps every finished run's log with its exit status, and the table,
not the exit status, tells a figure from a miss.

Results
-------

The generated page Wire-load sensitivity (``doc/wire_loads.rst``, written by
``loupe_lock/wire_table.py``) holds every row at both wire loads and how its margin moves. Its
0.15 fF side is the ``values.csv`` of the clean-clone CI run of 80b2247, and its 0.30 fF side
the runs of ``make wire-runs`` in ``build/wire_loads/0.30`` of the same cells (commit 2e28545,
the bias cell with its supply leg), all on the schematic. The runs were made with ``make -k -j1
wire-runs WIRE=0.30 WIRE_PICK=paired`` and ``make -k -j3 wire-runs WIRE=0.30 WIRE_PICK=single``
beside each other, and the table with ``python3 -m loupe_lock.wire_table --thin build/ci_80b2247
--doubled build/wire_loads/0.30``. A row shows miss on its 0.15 fF side at a corner where the CI
run does not hold it.

Every run finished, and every row that ran is met at 0.30 fF. The PFD's reset pulse grows by 2.8
to 4.9 ps and keeps 2.7 ps from its 50 ps limit at ss (47.3 ps). The static phase error over
mismatch rises by 0.3 to 1.2 ps, to 8.85 ps at worst (tt), and its abs(mean) + 3 sd to 8.99 ps.
The oscillator's top band falls by under 0.5 % (5.922 GHz at ss), and the box's two worst points
move by under 0.2 %. The loop stays locked at every corner (static phase error 0.66 to 2.87 ps,
spur -86.7 to -89.0 dBc, model against the run 0.66 to 0.73 %), the model rows hold (lowest
bandwidth 6.18, 5.96 and 7.43 MHz at tt, ss and ff), the jitter estimate moves by under 0.02 ps,
and power at tt is 1.291 mW against 1.281 mW. The ladder over mismatch seeds runs at every corner
with doubled wire loads, ss included, which stopped at its first time point on the earlier bias
cell, and its spreads at 3 sd stay under the limits that the box leaves (s15 12.5 % at ff, s0
17.4 % at ff).

The lock window cell, the counter's hold in the model and the loop's start from the
controller's sequence came after that table, so the benches that they changed were run again
at 0.30 fF on a clean clone of a96178c (``signoff sim ... --at wire=0.30e-15``, folders
``build/wire_loads/0.30`` of that clone), outside the generated table. Every row that they hold
is met. The lock window's margin past the reset pulse grows to 52.7, 64.4 and 43.9 ps at tt, ss
and ff (45.8, 55.5 and 38.9 ps at 0.15 fF), inside its 35 to 70 ps. The model bench gives the
same lock times (2.270, 2.270 and 2.014 us), a lowest bandwidth of 6.18, 5.96 and 7.43 MHz and
jitter within 0.02 ps. The loop stays locked from the controller's start at every corner, with
static phase errors of 1.60, 2.68 and 0.62 ps, spurs of -87.5, -88.8 and -87.3 dBc, the model
against the settling run within 0.82 % and against the all-transistor run within 2.7 %. At ss
the pump's replica is back within 2 mV of vctrl 3.0 ns after the enabling edge, against 199 ns
at 0.15 fF, while vctrl dips to 0.234 V against 0.255 V.

Misses
------

- None at 0.30 fF. The filter, PFD and divider decks were not run at the passive crossings (the
  tool item on the pending list); the wire-load runs hold the corners only.
