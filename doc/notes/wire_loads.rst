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

Schematic, from the runs of ``make wire-loads`` in ``build/wire_loads/0.30`` and, at 0.15 fF,
the PFD bench at tt, ss and ff and the pump and model benches at tt in ``build/wire_loads/0.15``.
Where the 0.15 fF side was not run here, the 0.15 fF figure below comes from the sign-off run
of the README's Results table, which was made before the PFD change.

=========================================  ======  ======  ======  ======  ======  ======
figure                                     tt      ss      ff      tt      ss      ff
wire load (fF)                             0.15    0.15    0.15    0.30    0.30    0.30
=========================================  ======  ======  ======  ======  ======  ======
PFD reset pulse (ps)                       36.3    42.4    31.7    40.0    47.3    34.5
pump mismatch, codes 4 to 12 (%)           0.023   0.38    0.031   0.023   0.38    0.031
pump turn-on kick (fC)                     0.0002  0.0003  0.0002  0.0002  0.0003  0.0003
pump amplifier settling (ns)               1.14    1.74    0.73    1.15    1.76    0.74
preset source resistance (ohm)             1902    2617    1384    1902    2617    1384
filter leakage, preset off (nA)            0.06    0.57    0.08    0.06    0.57    0.08
divider miscounts at band 15               0       0       0       0       0       0
bias start-up (ns)                                                 10.4    16.5    6.0
lowest band at 0.2 V (GHz)                 2.14    2.19    2.11    2.10    2.15    2.09
highest band at 0.5 V (GHz)                6.36    6.20    6.45    6.27    6.08    6.39
worst adjacent-band overlap (%)            6.55    5.34    7.43    6.51    5.32    7.42
highest band, slow and cold (GHz)                  5.82                    5.72
lowest band, fast and hot (GHz)                            2.31                    2.27
band line settling (ns)                    146     223     89.5    146     223     89.6
band line shift when fast falls (uV)       -27.2   -61.8   -6.8    -27.2   -61.8   -6.8
=========================================  ======  ======  ======  ======  ======  ======

The PFD's reset pulse is the only figure so far that moves by more than a few percent. It
grows by 2.8 to 4.9 ps and keeps 2.7 ps from its 50 ps limit at ss (PFD reset path note). The
filter's figures do not move because its nets carry no switching. The pump's mismatch and
settling move by less than 1 %, and its kick stays under 0.0003 fC. With doubled wire loads the oscillator's top band at tt loses 1.4 % and its bottom
band 1.5 %, and at ss the top band loses 1.9 % and the slow, cold top band 1.7 %. Every
oscillator row keeps its margin (the top band at least 6.08 GHz against 4.5). The model bench at tt gave the same loop rows as the sign-off run (bandwidth 5.90 to
6.58 MHz, phase margin 66.9 deg) with the new PFD, whose reset pulse in its own deck went from
39.0 to 36.7 ps.

Misses
------

- At tt the oscillator bench also ran the crossing rows at tt, and its run at tt and -40 C with
  doubled wire loads failed: the operating point of the band-15 deck did not converge
  ("timestep too small", trouble with node ``en``). That point is not a corner of the
  specification, but the deck should converge there. The figure of ``range_high_cold`` at tt
  is therefore a miss.
- The 0.15 fF side of the table was run here for the PFD bench and, at tt, for the pump and
  model benches only, so the table shows the other benches' 0.15 fF figures as misses.
- The run of ``make wire-loads`` was stopped before pfdcp finished, to free the cores for CI,
  so pfdcp, power, vco_mismatch, model and loop have no figures at 0.30 fF and their rows
  show as misses in the table. A whole run of the target has not been made.

CPU
---

Core-minutes of the finished runs, from ``python -m loupe_lock.cpu`` on each run folder or the
bench's own ``cpu_s``: PFD 0.1 to 0.2 a run, pump 3.4 to 4.4 (two runs a corner, the second at
low passives), filter under 0.1, divider 0.8 to 0.9, bias 0.2, oscillator at tt 5.7 for its two
finished runs (the failed run printed no time), oscillator at ss and ff about 9 each (three
runs), model at tt and 0.15 fF 8.7.
