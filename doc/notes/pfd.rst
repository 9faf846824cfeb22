PFD reset path
==============

When ``ref`` and ``fb`` rise together both flip-flops set, ``up`` and ``dn`` go high, and the
reset loop clears them again. The time both stay high is the reset pulse, which must be 30 to
50 ps at every corner: long enough for both pump switches to turn fully on at ss, and short
enough to keep the pump's noise and ripple down. The limits hold at the signed-off wire load
(0.15 fF on every local net) and with every wire load doubled (0.30 fF), which stands in for
the layout.

The loop runs from the flip-flop outputs ``uq`` and ``dq`` through the clear AOI21 (``rx``
falls), a resistor into the gates of a two-inverter buffer (``rd`` falls slowly), the buffer
(``clrb`` falls), the clear-gated devices of the set NAND3 (``u2`` rises) and the output latch
NAND3 (``uqb`` rises), to the output NAND2 (``uq`` falls). The measured pulse at ``up`` and
``dn`` adds the difference between the falling and the rising delay of the output inverters.

Why the pulse moved with the wire load
--------------------------------------

Gate delays grow by about 55 % from ff to ss, and a window of 30 to 50 ps allows a ratio of
1.67 between the shortest pulse (ff at 0.15 fF) and the longest (ss at 0.30 fF). The resistor's
part moves less, because its capacitance is gate capacitance, which the passive spread does
not scale. The earlier cell (8 k straight into the clear line) gave 33.0 ps at ff and 54.1 ps
at ss with doubled wire loads, a ratio of 1.64 with nothing left for margin. Most of its wire
sensitivity came from stack nodes that the clear edge had to charge: the clear-gated NMOS sat
at the bottom of each NAND3, so ``u2`` and ``uqb`` rose with two more wire loads and their
diffusion behind them, and the AOI's enable PMOS hung the whole PMOS stack node on ``rx``.

We measured where a doubled wire load adds time by doubling one group of nets at a time at ss
(scratch deck, the aligned case of the PFD bench on the cell with the stacks reordered and
8 k, 37.6 ps with no net doubled):

====================================================  ==================
nets doubled                                          pulse change (ps)
====================================================  ==================
input buffers (``ra``, ``rck``, ``fa``, ``fck``)      0.0
output inverters (``ui``, ``ut``, ``di``, ``dt``)     +0.8
AOI21 (``rx``, ``rxm``, ``rxp``, ``enb``)             +1.5
clear line                                            +1.1
set NAND3 (``u2`` and its stack)                      +0.9
output latch NAND3 (``uqb`` and its stack)            -0.1
output NAND2 (``uq``, ``uem1``)                       +0.8
====================================================  ==================

The cell now has the clear-gated NMOS at the top of both NAND3 stacks, the AOI's enable PMOS at
the supply, eight-fin clear PMOS devices in both NAND3s, an eight-fin output NAND2 pull-down, a
twelve-fin AOI pull-down and 15 k into the buffer. The buffer's eight-fin first inverter is
most of the delay's capacitance, and its sixteen-fin second inverter drives the 48 fins of gate
on the clear line.

Results
-------

Schematic, from ``signoff sim signoff/loupe_lock.toml pfd --corner C --at wire=W`` in
``build/wire_loads/W/pfd/C`` (``make wire-loads``, W = 0.15 and 0.30 fF).

========================================  ======  ======  ======  ======  ======  ======
figure                                    tt      ss      ff      tt      ss      ff
wire load (fF)                            0.15    0.15    0.15    0.30    0.30    0.30
========================================  ======  ======  ======  ======  ======  ======
reset pulse, aligned (ps)                 36.3    42.4    31.7    40.0    47.3    34.5
up, fb 100 ps late (ps)                   136.7   143.0   131.9   140.5   148.0   134.9
dn, fb 100 ps early (ps)                  135.0   140.8   130.6   138.7   145.7   133.4
dn, fb late (ps)                          34.9    40.6    30.6    38.7    45.6    33.5
up, fb early (ps)                         34.5    40.0    30.3    38.2    44.8    33.1
worst complement skew (ps)                2.6     3.6     2.0     3.2     4.5     2.4
ref to up delay (ps)                      40.5    53.2    31.6    51.2    68.6    38.9
power at 250 MHz (uW)                     4.1     4.0     5.1     4.8     4.6     5.8
largest level with en low (mV)            0.01    0.03    0.02    0.01    0.03    0.01
========================================  ======  ======  ======  ======  ======  ======

The pulse keeps 1.7 ps from its lower limit at ff with 0.15 fF and 2.7 ps from its upper limit
at ss with 0.30 fF. Against the earlier cell, the reference-to-up delay is 2 to 3 ps longer and
the power about 1 uW higher, from the larger devices on the clear line. The crossings (slow
parts cold, fast parts hot) were not run on this cell.

Design failures met
-------------------

**Runt clear pulse.** With the resistor driving the clear line directly and 14 k or more on
the faster flip-flop, the loop let go before the clear line was low: the outputs cleared while
the line was still on its way down, ``rx`` rose again, and the line never went below 0.29 V. The
lock-out NAND gates (``u3``, ``u4``) then never latched, and the flip-flops set again while
``ref`` was high, for about 2 ns after every edge. The aligned pulse still measured 47 ps, but
the 100 ps offset runs gave a 51 ps ``up`` pulse, the power rose to 49 uW, and a scratch deck
showed ``up`` and ``dn`` toggling. The resistor now drives the buffer's gates, and the buffer
pulls the clear line fully to ground for the whole pulse (within 13 mV at every corner and
wire load in the scratch deck).

Attempts
--------

Aligned reset pulse in ps from the scratch deck (the PFD bench's aligned case on each variant).
Each row adds to the one above it unless it says otherwise.

====================================================================  ========  ========
attempt                                                               ff, 0.15  ss, 0.30
====================================================================  ========  ========
earlier cell, 8 k into the clear line                                 33.0      54.1
clear-gated NMOS at the top of the set and latch NAND3 stacks, 8 k    25.3      43.0
as above, 12 k                                                        28.2      47.5
latch's clear PMOS at 4 fins, 8 k                                     26.6      44.7
clear PMOS of both NAND3s at 8 fins, 8 k                              26.4      42.9
same, rvt transmission gate in place of the resistor                  29.5      51.8
same, sram transmission gate                                          33.8      60.5
same, lvt transmission gate                                           26.7      46.4
AOI enable PMOS at the supply, 8 k                                    25.3      40.6
as above, 14 k                                                        30.6      47.9
as above, 16 k                                                        32.2      50.2
clear NMOS of both NAND3s larger, 12 k                                30.8      49.0
output NAND2 pull-down at 8 fins (not the row above), 8 k             23.4      37.1
as above, 14 k                                                        28.5      44.2
AOI pull-down at 8 fins, 18 k                                         30.5      45.8
AOI pull-down at 12 fins, 21 k (runt clear pulse, see above)          32.4      47.3
buffered clear, 4 and 12 fins, 20 k                                   29.6      47.7
buffered clear, 2 and 8 fins, 20 k                                    27.3      47.6
buffered clear, 8 and 16 fins, 12 k                                   28.7      43.4
buffered clear, 8 and 16 fins, 16 k                                   32.7      48.6
buffered clear, 8 and 16 fins, 15 k (the cell)                        31.7      47.3
====================================================================  ========  ========

A transistor in place of the resistor spreads more over the corners than the ideal resistor
does, so the resistor stays. The clear line's lowest level was checked from the 14 k row with
the AOI enable PMOS at the supply onwards: that row and the 21 k row had the runt clear pulse
(0.33 V at ff, 0.29 V at ss at 14 k), and the rows between them were not checked.

Lock window
-----------

The controller's lock criterion needs the phase error, which the PFD gives as the width of its
output pulses. The cell ``lock_window`` flags every ``up`` or ``dn`` pulse that stays high longer
than a window, the PFD's own reset pulse plus a margin of at least 35 ps at every corner. It
changes the level of ``wide`` once for each such pulse, so that the controller can read a
one-bit Gray count of wide pulses through two flops at the reference rate.

=======  =========  ======================================================================
port     direction  meaning
=======  =========  ======================================================================
vdd      supply
vss      supply
en       input      high to run, and low clears ``wide`` and holds it low
up       input      the PFD's ``up``, three fins of gate (two lvt PMOS fins, one lvt NMOS)
dn       input      the PFD's ``dn``, three fins of gate as on ``up``
wide     output     changes level once for each ``up`` or ``dn`` pulse longer than the window
=======  =========  ======================================================================

Design
~~~~~~

A NOR of ``up`` and ``dn`` and an inverter give ``pulse``, which is high while either output is
high. The trailing output rises inside the leading one and both fall together at the reset, so
``pulse`` lasts as long as the longer of the two, the phase error plus the reset pulse.

``pulse`` starts a delay built from two copies of the PFD's clear path. Each copy has the AOI21
with its enable devices, Rd at 15 k scaled by rscale, and the 8-fin and 16-fin inverters of the
clear buffer, and carries the clear line's 48 fins of gate. Three 4-fin inverters after the
copies give ``clock``. The second copy takes ``pulse`` (through ``start1``) on its AOI's other
input, as the PFD's AOI takes the earlier flip-flop, so that the end of a pulse releases both
copies at once.

A NAND latch, the flag, sets when ``clock`` rises while ``pulse`` is still high, and clears when
``clock`` falls after the pulse has ended. The window is thus decided at one gate, by the
pulse's falling edge against the clock's rising edge, and does not depend on the level of
``wide``. Two inverters pass the flag to a master-slave toggle flop, whose slave drives ``wide``.
A long pulse sets the flag once, so it toggles ``wide`` once however long it lasts, and about
0.1 ns after it ends (ss, doubled wire loads) the copies and the flag are ready for the next.
``wide`` changes within about 0.2 ns of the start of a wide pulse at every corner.

With ``en`` low the copies' enable legs hold ``clock`` high, as the PFD holds its clear line,
and the flag and both latches of the toggle flop are forced. ``wide`` goes low and stays low,
and the operating point with ``en`` low has a single solution.

The cell has 84 transistors and two resistors. It adds three fins of gate to each of ``up`` and
``dn``, half the load of the pump switch that the PFD bench puts on each line. The aligned reset
pulse in the window's bench is within 0.1 ps of the PFD bench's at tt, ss and ff.

Bench
~~~~~

The bench (``benches/lock_window.sp``) drives the PFD and the window from ref and fb through
one-fin inverters, as the PFD bench does, and raises ``en`` before the first edge of each run.
It runs the aligned case, then a bisection on the fb offset with one pulse a run (six runs for
``up`` between 16 and 80 ps, four for ``dn`` within 8 ps of the ``up`` threshold), then five
pulses 0.5 ns apart with the offset 10 ps short of and past each threshold and one aligned, with
``wide`` low and high. Its last run has three long pulses at the 4 ns reference period, ``dn``
for 0.5 ns, then ``up`` for 3.7 ns and ``up`` for 0.3 ns, after which ``en`` falls.

=================  ===========================================================================
figure             meaning
=================  ===========================================================================
reset_ps           both-high pulse with ref and fb aligned
window_up_ps       width of ``up`` at the threshold, the mean of the longest pulse that left
                   ``wide`` alone and the shortest that toggled it
window_dn_ps       the same for ``dn``
window_ps          the shorter of the two windows
margin_ps          window_ps less reset_ps
toggles_aligned    toggles for an aligned pulse, with ``wide`` low and with ``wide`` high
toggles_short      toggles for an ``up`` and a ``dn`` pulse 10 ps of offset short of the threshold
toggles_long       toggles for an ``up`` and a ``dn`` pulse 10 ps past the threshold, and for
                   each of the three long pulses
disabled_mv        ``wide`` 0.2 ns after ``en`` falls
=================  ===========================================================================

Figures over the corners
~~~~~~~~~~~~~~~~~~~~~~~~

Schematic, from ``signoff sim signoff/loupe_lock.toml lock_window --corner C -j 1`` with the
``--at`` settings below, each run in its own folder ``build/lock_window/RUN`` of the worktree
``window``. Every toggle count was as the rows ask (0 aligned, 0 short, 1 long) in every run, and
``disabled_mv`` was below 0.03 mV.

======================  ======  ======  ======  ======  ======  ====================
run                     reset   window  window  window  margin  ``--at``
                        (ps)    up      dn      (ps)    (ps)
                                (ps)    (ps)
======================  ======  ======  ======  ======  ======  ====================
``tt``                  36.3    83.1    82.0    82.0    45.8
``ss``                  42.3    99.4    97.8    97.8    55.5
``ff``                  31.7    71.4    70.7    70.7    38.9
``ss_cold``             38.8    89.9    88.8    88.8    50.0    temp=-40
``ff_hot``              35.1    80.8    79.6    79.6    44.6    temp=100, vdd=0.665
``ss_wire``             47.3    112.5   111.7   111.7   64.4    wire=0.30e-15
``ff_wire``             34.5    79.3    78.5    78.5    43.9    wire=0.30e-15
======================  ======  ======  ======  ======  ======  ====================

The margin runs from 38.9 ps (ff) to 64.4 ps (ss with doubled wire loads). It spreads more than
the reset pulse does, because the NOR, the flag and the inverters around the copies are small
gates on wire loads. With ``wide`` high the threshold lay within the 1 ps of the search of that
with ``wide`` low, at ff and at ss with doubled wire loads (scratch deck on the bench's run
decks). A run took 42 to 61 s of analysis time at tt, ss and ff, about 20 s of it in the
bisection and 20 s in the long pulses, and up to 75 s at the crossings and with doubled wire
loads, which ran three at a time beside other work.

Failures met
~~~~~~~~~~~~

**Window that moved with wide.** The first cell sampled ``pulse`` exclusive-or ``wide`` into the
toggle flop on the clock's edge. The data then took a different path for each level of ``wide``,
and at ss with doubled wire loads the window was 86.1 ps with ``wide`` high against 100.4 ps with
``wide`` low, so a ``dn`` pulse 10 ps short of the threshold toggled. Sizing the data gate, the
loads on its inputs and the master latch for equal edges moved the difference to 9 ps and then
17 ps the other way. The flag now decides the window before the toggle flop, from ``pulse`` and
``clock`` alone.

**No operating point with slow parts cold.** The first cell had no operating point at ss,
-40 C, after gmin and source stepping. With ``en`` low its master latch was forced by ``en``,
but its slave was held only through the clock. The slave's forward gate is now a NOR on the
inverted ``en``, and the operating point converges at every corner and crossing run.

**Reference edge lost in the PFD.** The long-pulse run first had two ``up`` pulses of 3.9 ns, the
second reference edge 100 ps after the feedback edge that ended the first. At ss with doubled
wire loads the PFD's clear line was still asserted when that edge came, so the PFD lost it and
the second pulse never started. The run now has 3.7 ns and a 300 ps gap. In a scratch deck two
long ``up`` pulses toggled ``wide`` once each with gaps down to 70 ps at ff and 110 ps at ss with
doubled wire loads. At closer gaps the PFD itself lost the edge and gave a ``dn`` pulse from the
next feedback edge, which toggled ``wide`` once.

**Step collapse at 2 ps.** The long-pulse run with steps of up to 2 ps stopped at ff with
"timestep too small" on ``ref``, and 3 and 5 ps steps failed on the same node in the PFD bench's
circuit. Every run takes steps of 1 ps.

Sizing attempts
~~~~~~~~~~~~~~~

Window in ps from the scratch deck (the bench's run decks, the ``up`` threshold with ``wide``
low in 1 ps steps), on the cell with the flag. The reset pulse is 31.7 ps at ff and 47.3 ps at
ss with doubled wire loads.

======================================================  ===========  ===========
attempt                                                 ff, 0.15 fF  ss, 0.30 fF
======================================================  ===========  ===========
three copies, one 2-fin clock inverter                  95.4         146.6
two copies, one 2-fin clock inverter                    69.4         109.4
as above, the flag's hold NAND3 at 2 fins               69.4         108.4
three 2-fin clock inverters                             74.4         119.5
three 4-fin clock inverters                             72.4         113.5
toggle flop clocked through two inverters (the cell)    71.4         112.5
======================================================  ===========  ===========

Three copies put the margin at 99 ps with doubled wire loads at ss, and two copies with one
clock inverter left 37.7 ps at ff. Three 2-fin inverters gave ff its margin but took ss with
doubled wire loads to 72 ps, and at 4 fins the same three inverters spread less.
