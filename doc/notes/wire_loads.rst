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
0.15 fF side is the ``values.csv`` of the clean-clone CI run named there, and its 0.30 fF side the
runs of ``make wire-loads`` in ``build/wire_loads/0.30``, all on the schematic. Those runs were
made on the present cells, with the benches as they stood at the time: the block benches, pfdcp,
power and the oscillator bench before KLU in the transistor runs and before the sweep windows
were sized from the band below (changes that leave the figures the same to a few hundredths of a
percent, see the Loop bench note), the model bench before its divider noise deck and band line
decks were mended (both converged there), and the ladder over mismatch seeds in its earlier form
with two runs a band and two periods a point.

In short, with the wire load doubled: the PFD's reset pulse grows by 2.8 to 4.9 ps and keeps
2.7 ps from its 50 ps limit at ss (47.3 ps). The static phase error over mismatch rises from
9.04 to 9.44 ps to 10.19 to 10.43 ps, still 4.6 ps inside 15 ps. The oscillator's top band falls
by about 0.5 % (6.331 GHz at ss), and every oscillator row keeps its margin. The loop stays
locked at every corner (static phase error 0.42 to 2.61 ps, spur -95.1 to -97.9 dBc, model
against the run 0.42 to 0.83 %), the model rows hold (bandwidth 5.65 to 7.68 MHz), the jitter
estimate is 3.12 to 3.97 ps, and power at tt is 1.309 mW. The pump's, filter's, divider's and
bias cell's figures move by less than 1 %.

Misses
------

- The ladder over mismatch seeds failed its operating point at ff with doubled wire loads
  ("trouble with node en"), so the table has no figure for it there. Its row is held at tt,
  where it gives 5.26 % at 0.30 fF, and at ss it gives 4.21 %. The miss is on the pending list.
- The divider deck and the other deck benches were not run at the passive crossings (the tool
  item on the pending list); the wire-load runs hold the corners only.
