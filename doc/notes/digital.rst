PFD and divider
===============

The PFD compares ``ref`` with the counter's output ``fb`` and drives the pump's switches. The
divider between the ring and the PFD is a TSPC prescaler that halves the ring's tap, followed
by a TSPC counter that divides by 6 + msel, so N = 12, 14, 16 or 18.

PFD
---

Each input passes through the same two-inverter buffer into a static flip-flop with its data
tied high. The flip-flop is the classic six-NAND edge-triggered structure with an active-low
clear, so an output that was set stays set however long the other input takes. When both
outputs are high an AOI21 starts the clear, through a 15 k resistor into a two-inverter buffer
that drives the clear line, and the clear line is also held low while ``en`` is low. ``upb``
and ``dnb`` come from the flip-flop's output through an always-on pass gate and one inverter,
which matches the two inverters of the true path, so each complement crosses within a few
picoseconds of its output.

The reset pulse must be 30 to 50 ps at every corner, with 0.15 fF and with 0.30 fF of wire
load. Gate delays move by about 55 % from the fast to the slow corner, which is more than that
window allows, so the loop is made as short as the gates permit and the rest of the pulse is
the resistor charging the buffer's input. The present cell, its figures at both wire loads and
every attempt at it are in the PFD reset path note. The tables below and the attempts at the
end of this note are those of the earlier cell with 8 k driving the clear line directly.

Prescaler
---------

The prescaler is one 9-transistor TSPC flip-flop whose inverted output is its data, behind an
input inverter that squares up the ring's tap and keeps the flip-flop's clock load off the
ring. It needs no reset, since any state toggles. An output inverter drives the counter.

Counter
-------

The counter is a 2/3 cell under a divide-by-3 program counter, all in TSPC flip-flops. The
program counter steps through three states once per output cycle and is clocked by the 2/3
cell's output. In ``msel`` of its three states the modulus control asks the 2/3 cell to divide
by 3 instead of 2, so one output cycle is 2 x 3 + msel clock cycles.

=====  ====================================  ===============================
msel   2/3 cell divides by 3 in the states   counter ratio (with prescaler)
=====  ====================================  ===============================
0      none                                  6 (12)
1      Q3                                    7 (14)
2      Q3, Q4                                8 (16)
3      all three                             9 (18)
=====  ====================================  ===============================

The 2/3 cell is Q1 next = not (Q1 or Q2 mc), Q2 next = Q1, and the program counter is
Q3 next = not (Q3 or Q4), Q4 next = Q3. Both are self-correcting: the unused state 11 of each
goes to a legal state on the next clock, so the counter needs no reset. The modulus control
is read only in the 2/3 cell's state 01, which comes two clock cycles after the program
counter moves, so it has two clock periods to settle and a change of ``msel`` at any time
takes effect within one output cycle. The output is the buffered Q3, high for one program
state and rising once per count.

Hold
----

The counter's ``hold`` input comes from the controller's ``div_hold``. While it is high the
counter sits in one state, Q1 Q2 Q3 Q4 = 1111, whatever state it was in when the hold rose, and
``fb`` is high. The prescaler and the counter's clock keep running, because the TSPC nodes are
dynamic and would drift on a stopped clock. The hold instead forces a state that reloads itself:

- ``d1`` is forced low, so the 2/3 cell loads Q1 = 1 on every clock and Q2 follows it to 1. The
  program counter's clock ``pc`` is the buffered Q1 and stays high.
- With ``pc`` high the program counter's precharged nodes ``y3`` and ``y4`` would float. Both are
  pulled low, which holds Q3 and Q4 at 1 through their static pull-ups.

State 11 of the 2/3 cell goes to 01 on the next clock, as 10 does, and state 11 of the program
counter goes to 01 and asks for the same modulus as 10. The held state therefore acts as the
state that the counter enters on the clock that raises ``fb``, and the release starts a full
count. The first rising edge of ``fb`` comes on the M-th counter clock after the release
(N = 2M), and every count after it is N.

The release is not synchronised to the ring, and the prescaler is not held, so the first counter
clock comes anywhere within one counter clock period (two ring periods, 0.44 to 0.67 ns in lock)
after the release. When the controller releases the counter on the reference edge that raises
``cp_en``, the first feedback edge therefore falls in a window of that width which ends the
controller's and the counter's delays after the next reference edge, moved by the residual
frequency error. A release within a few picoseconds of a counter clock edge can leave Q1 partly
set for a cycle, as with any asynchronous release; that case was not simulated.

==========  ==========================================  ==================================================
device      function                                    size and reason
==========  ==========================================  ==================================================
``Nph1``    cuts the pull-up of the 2/3 cell's OAI21    2 fins lvt, in series with the critical rise of ``d1``
``Nnh1``    pulls ``d1`` low                            1 fin lvt, ``d1`` is static and drives two gates
``Nnh3``    pulls ``y3`` low                            1 fin rvt, to leak little from the precharged node
``Nnh4``    pulls ``y4`` low                            as ``Nnh3``
==========  ==========================================  ==================================================

When the hold rises while ``pc`` is low, ``Nnh3`` and ``Nnh4`` fight the precharge devices until
Q1 reaches 1, which takes at most two counter clocks. In a hand copy of the divider deck at tt
that writes the waveforms, ``y3`` sat at 0.32 V for 0.3 ns at the entry at N = 18 and ``fb``
rose once, cleanly. The controller takes no count in load, so that edge does no harm.

The ports of both dividers are those of the cell conventions. The prescaler's internal
flip-flop output is named ``q``, and the counter's state bits ``q1`` to ``q4``, because
benches set them for the operating point (see below).

Results
-------

The PFD bench (``benches/pfd.sp``) drives ``ref`` and ``fb`` at 250 MHz from one-fin inverters
into eight wire loads, which gives 20 ps edges, and loads each of the four outputs with a
three-fin inverter standing for the pump's switch gates. The figures at tt, ss and ff come from
``signoff sim``, and those at the two crossings from the same deck run by hand with each
crossing's header.

========================================  ======  ======  ======  ==========  ==========
figure                                    tt      ss      ff      slow cold   fast hot
========================================  ======  ======  ======  ==========  ==========
reset pulse, aligned (ps)                 38.6    46.5    33.0    41.1        37.0
up, fb 100 ps late (ps)                   140.7   149.1   134.7   144.0       138.5
dn, fb 100 ps early (ps)                  139.9   148.1   134.1   143.1       137.9
dn, fb late / up, fb early (ps)           37.9    45.2    32.6    40.6        36.0
worst complement skew (ps)                2.8     3.9     2.2     3.1         2.7
ref to up delay (ps)                      37.8    49.8    29.5    43.9        33.7
power at 250 MHz (uW)                     3.0     2.9     3.7     2.3         4.9
largest level with en low (mV)            0.01    0.04    0.02    0.01        0.05
========================================  ======  ======  ======  ==========  ==========

With every wire load doubled (0.30 fF) that earlier cell gave 44.1 ps at tt, 54.1 ps at ss and
37.0 ps at ff, and at ss it left the 30 to 50 ps window by 4 ps, which led to the present cell. The dividers were not run
with doubled wire loads.

The divider bench (``benches/divider.sp``) runs the ring at band 15 with ``fast`` high and
``vctrl`` at the supply, the buffer into 50 fF and the PFD's input buffer on ``fb``. Each
``msel`` gets its own run, which ngspice pauses at every edge of ``fb`` and stops at the fifth
rising one. The ratio is the number of tap rising edges between the third and the fifth
rising edge of ``fb``, over two, and the row holds ``ratio_errors`` at zero.

The runs at N = 12 and 18 also hold and release the counter. At N = 12 the hold rises 0.2 ns
after the start and at N = 18 0.6 ns after it, at two different phases of a running count, and
it falls at 1.5 and 1.8 ns. Each run prints the delay from the fall of ``hold`` at the counter's
pin to the next rising edge of ``fb`` (``release_fb_ps_n12``), twice the counter clocks in
between (``release_count_n12``, which is N for a full count), the ratio of the cycle after that
edge (``release_next_n12``), and the state at the release as the code 8 Q1 + 4 Q2 + 2 Q3 + Q4
(``held_state_n12``), and the same for N = 18. The hold leaves one state, so each ratio has one
release case. The ratio window then lies after the release. The figures below come from
``signoff sim signoff/loupe_lock.toml divider`` at tt, ss and ff on commit b345cf9
(schematic).

========================  ===========  ===========  ===========
figure                    tt           ss           ff
========================  ===========  ===========  ===========
ratio_errors              0            0            0
fin_ghz                   7.50         6.45         8.38
ratio12 to ratio18        exact        exact        exact
release_fb_ps_n12         1549.7       1750.4       1456.0
release_count_n12         12           12           12
release_next_n12          12           12           12
held_state_n12            15           15           15
release_fb_ps_n18         2316.9       2691.6       2110.8
release_count_n18         18           18           18
release_next_n18          18           18           18
held_state_n18            15           15           15
divider power (uW)        12.8 - 14.8  9.4 - 10.8   17.2 - 19.9
========================  ===========  ===========  ===========

Each delay lies between M - 1 and M counter clock periods plus the counter's own delay from
its clock to ``fb``, as it should (at tt the counter clock period is 267 ps, so 1334 to 1601 ps
plus that delay at N = 12). The hold costs the bench little CPU. At tt the four runs took
82,818 Newton iterations against 82,203 for the deck before the hold (a hand copy that printed
its iterations), 0.7 % more. ngspice's analysis time was 183.6 s against 168.5 s, but both ran
beside other work on the machine and the N = 14 and 16 runs, which did not change, took 22 %
more in the later run, so the iterations are the steadier figure.

With slow parts cold (``--at temp=-40`` at ss, outside CI) the same commit divided exactly, with
the ring at 7.19 GHz, and gave 1687.0 and 2499.3 ps, full counts of 12 and 18 and state 15 at
both releases. Its operating point at N = 14 failed until the node ``th`` under the OAI's pull-up
was given its level with the other ``.ic`` lines.

The earlier figures of the bench, on the oscillator as drawn at the time, were 6.63, 6.36 and
6.84 GHz at tt, ss and ff, with every ratio exact.

The bench runs at ngspice's default tolerances. Its operating point with slow parts cold needs
a guess of 0.4 V on the band line and up to 1000 Newton iterations a gmin step, in place of the
reltol of 1e-2 it used to set (see the note Crossings, Misses and their fixes). On the ring of
that time it divided exactly at tt, ss, ff and both temperature crossings, with the ring at 6.81,
6.54 and 7.01 GHz at tt, ss and ff. Against the same deck at reltol 1e-2 at tt it takes 29,188
time points against 29,184 and 13 % more Newton iterations (118,826 against 105,420), and 255 s
of CPU against 202 s in a run beside it (hand copies, ``build/hand/divt_*`` in the worktree
``benchload``). ngspice's analysis time starts again at each ``reset``, so the deck now prints
it after every run. The CPU table used to take the last run's alone, 41 to 66 s a corner, about
a quarter of the bench's CPU.

With ``--at slow_clock=1`` the bench runs the ring at band 0 with ``vctrl`` at 0.2 V and only
N = 12, the slowest clock in the control range. With fast parts at 100 C and 0.665 V the ring
ran at 2.37 GHz and the counter divided by exactly 12, with its floating nodes well inside
their levels (the note Crossings, Dividers at the slowest clock).

Before the oscillator was drawn the same bench was run on an 8 GHz pulse source through an
inverter at tt, ss and ff, with every ratio exact. A scratch deck drove the dividers from such
a source at 9 to 26 GHz at tt, ss, ff, slow cold and fast hot, and every ratio was exact at
every frequency. That is more than three times the highest ring frequency measured at band 15
with ``vctrl`` at the supply (7.2 GHz, fast and hot). On the same deck at tt and ss the counter
settled after one short cycle from six random states of every dynamic node and from a supply
ramp, and from the second output edge after each of seven ``msel`` changes at random times
every cycle had the new ratio.

Design failures met
-------------------

**Glitch on a TSPC output.** The first counter kept each state bit in its natural polarity,
so some dynamic outputs stayed high across a clock edge. The third stage of a 9-transistor TSPC
flip-flop then discharges its output while the precharged node is still evaluating, and the
outputs dipped to 0.2 V. That put an extra rising edge on ``fb`` in every cycle. We reassigned
the states so that the bit on each dynamic output is high for one cycle at a time, which the
flip-flop passes without a dip. An output held low never dips.

**No operating point for the dividers.** With the clock held for the operating point, many of
the dividers' nodes are set by leakage alone and ngspice's source and gmin stepping fail, even
with a 1 Tohm shunt on every node. A 10 Gohm shunt works but leaks 70 pA from dynamic nodes. The
benches give the flip-flop outputs one legal state with ``.ic`` instead, and the scratch decks
ramp the supply with ``uic``. The same failure was seen on a chain of stacked lvt inverters at
slow and cold, where a 1 Tohm shunt is enough.

**PFD with the enable low at the operating point.** At ff the operating point with ``en`` low
failed, for the same reason. The bench now drops ``en`` after the first nanosecond, which also
tests that a running PFD is stopped.

**Integration step.** With a maximum step of 2.8 ps the trapezoidal rule aborted at ff on the
prescaler's input, driven from a pulse source. The PFD bench and the scratch decks use 1 ps.
The divider bench uses 2 ps, as the oscillator bench does, and ran clean at tt, ss and ff.

**Gate loads with tied terminals.** Load devices with source, drain and bulk on one rail made
the matrix singular. The loads are now inverters driving a wire load.

**Bench arithmetic.** Counting edges as the mean of a 0/1 vector times its length did not
give an exact integer, so a correct divider scored one ratio error at tt. The count is now
rounded. Figures computed after a run are also lost when the next run starts a new plot, so
each is printed at once and sums are carried in control variables. A copy of the bench with
``msel1`` and ``msel0`` swapped at the counter gave ratios 12, 16, 14, 18 and two errors.

Attempts at the reset pulse
---------------------------

=======================================================  ======  ======  ======
attempt                                                  tt      ss      ff
=======================================================  ======  ======  ======
one-fin lvt gates, NAND2 of the outputs, enable NAND     60.0    80.1    46.3
AOI21 clear, one-fin lvt                                 65.9    86.8    not run
slvt, two-fin flip-flop gates, no resistor               42.5    54.1    34.4
as above with 25 k in the clear line                     73.7    87.0    63.9
slvt, output latch and AOI21 upsized, no resistor        26.5    33.5    21.7
as above with 10 k                                       42.0    50.0    36.1
as above with 8 k (the cell)                             38.6    46.5    33.0
=======================================================  ======  ======  ======

The last three rows show the resistor's part moving from 14.4 ps at ff to 16.5 ps at ss for
10 k, against 21.7 to 33.5 ps for the gates.
