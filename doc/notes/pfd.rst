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
