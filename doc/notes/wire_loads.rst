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
0.15 fF side is the ``values.csv`` of the clean-clone CI run of ddae5cf, and its 0.30 fF side
the runs of ``make wire-runs`` in ``build/wire_loads/0.30`` of the checkout of ddae5cf, all on
the schematic of the present cells (the beta-multiplier bias cell, the ring with 36 fixed units
and the pump with degenerated arrays and double slices for bits 3, 1 and 0). The runs were made
with ``make -k -j3 wire-runs WIRE=0.30 WIRE_PICK=paired`` and ``make -k -j4 wire-runs WIRE=0.30
WIRE_PICK=single`` beside each other, and the table with ``python3 -m loupe_lock.wire_table
--thin build/ci_ddae5cf --doubled build/wire_loads/0.30``.

With every wire load doubled, the PFD's reset pulse grows by 2.8 to 4.9 ps and keeps 2.7 ps from
its 50 ps limit at ss (47.3 ps). The static phase error over mismatch rises from 6.54 to 7.04 ps
at tt, from 7.01 to 7.57 ps at ss and from 6.88 to 7.05 ps at ff. The oscillator's top band falls by under 0.4 % (6.341 GHz
at ss), and every oscillator row keeps its margin. The loop stays locked at every corner (static
phase error 0.45 to 3.32 ps, spur -82.7 to -91.4 dBc, model against the run 0.42 to 0.78 %), the
model rows hold at every corner (lowest bandwidth 6.59, 5.77 and 7.16 MHz at tt, ss and ff), the
jitter estimate moves by under 0.02 ps, and power at tt is 1.292 mW against 1.282 mW. The
pump's, filter's, divider's and bias cell's figures move by less than 1 %, and the ladder over
mismatch seeds at tt gives 6.39 % worst overlap at 0.30 fF against 6.38 %.

Misses
------

- The pfdcp bench at ss with doubled wire loads stopped with "timestep too small" on the
  reference driver's middle node at 12.094 ns, 94 ps after the last falling edge of the
  reference, past the end of the bench's 80 ps grid after falling edges (seeds 9, 18 and 25 on
  the pump with single slices). The grid now runs on to 160 ps, 20 ps apart, and the run at ss
  with doubled wire loads gives 7.57 ps (``build/wire_loads/0.30/pfdcp/ss``, made from the
  checkout of 9f748e3's bench by ``signoff sim ... pfdcp --corner ss --at wire=0.30e-15``); at
  tt the longer grid left every pass within 0.001 ps of the CI run of ddae5cf. The pfdcp runs at
  tt and ff with doubled wire loads are of the 80 ps grid.
- The ladder over mismatch seeds stopped at its initial time point at ss with doubled wire
  loads ("timestep too small", trouble with node en), and on the earlier tree its operating point
  failed there at the same node, even with the guess on the enable line that mended the same run
  at ff. Its rows are held at tt, where they are met at 0.30 fF. At ff with doubled wire loads
  the spread s0 reads 27.7 %, past the 25.11 % that the row holds at tt only.
- The divider deck and the other deck benches were not run at the passive crossings (the tool
  item on the pending list); the wire-load runs hold the corners only.
