Loop bench and its settling run
===============================

The loop bench (``benches/loop.py``) runs at tt, ss and ff in two parts, as the architecture's
bench table has it.

**Preset, search and parameters.** It reads the filter cell's preset level (pre high, the pump
off), runs the controller's binary band search on the ring cell at that level for N = 16, and
takes the pump code that the controller's table gives for the band found. It then measures the
model's parameters for that band and code on the cells at the corner, by the model bench's
own script: the ring's tuning from its fast run (at the model bench's control voltages of 0.15
to 0.55 V, each window sized from the band's frequency at the preset) and the band line's shift, the pump's up and
down currents, R, C1 and C2 fitted from an .ac of the filter cell, the preset level and the
band line's time constant. Nothing is shared with the model bench or kept between runs.

**Settling run.** The bias cell, PFD, pump and filter are on transistors around a fitted ring
and dividers (``ring_model`` in ``behavioural/models.sp``). The ring's frequency is a table of
the measured tuning against vctrl: the search tuning until acquire, then the lock tuning,
reached with the band line's measured time constant, as when fast falls. pre holds vctrl and
the filter's C1 node at the preset from the operating point on. The run starts as the
controller does (design review, cases Q1 and T3): the enabling reference edge comes just after
10 ns, and 50 ps after it (the controller's clock to output and its wire) pre and fast fall and
cp_en rises, so the PFD misses that edge. The counter, held until that edge, gives its first
feedback edge at the early end of its release window, N - 2 ring cycles and the divider's delay
after the edge (the note PFD and divider, Hold), so that the feedback leads the next reference
edge and dn comes first, the worse end for the start. The reference is held low until a
quarter period before the enabling edge, so that no edge comes in the run's first picoseconds.
The time-domain model (``model.Loop``) starts in the same way: its PFD misses the enabling edge
and its divider restarts a full count from the same release phase. The run lasts until 1.2
times the cycle at which the model settles from that start, plus 32 cycles (64 to 300 cycles),
but never less than the model's settling plus the 32 judged cycles and 8 more, so that the cap
never opens the judged window before the model has settled (case T4). It is settled when those
last 32 cycles lie within 1.5 ps of their mean, and the static phase error and the reference
spur are judged on them. Lock takes the controller's own criterion as well. The bench runs the
lock window bench's deck for the window's margin (``window_margin_ps``) and replays the lock
detector on the run's cycles: a cycle whose error passes the margin, or that has no single
feedback edge, is a wide pulse seen two cycles later through the synchroniser, and the windows
of 32 cycles open three cycles after the enabling edge, with the register defaults (four windows
to lock, at most two wide pulses over two windows, a loss at sixteen in one window, a running
sum of two or a window off by four). The run is locked only if it has settled and the detector
declared lock before the step (``controller_lock_ns``, from the enabling edge) and kept it. The fitted feedback then steps back by 300 ps, ramped in
while the feedback is low, and the run goes on for 40 cycles. model_error_pct is the largest
difference between that response and the z-domain model's response to the same step at the
run's lock voltage, as a share of the step (defined in Loop model, section Response to a phase
step). Over the first 40 cycles the bench prints vctrl's lowest level (``start_vctrl_min_v``)
and the time from the enabling edge after which the pump's replica stays within 2 mV of vctrl,
sampled 1 ns before each reference edge, where the pump is quiet (``replica_recovery_ns``).
The lock window's input gate and its inverter load the PFD's outputs as the window cell does in
the top; the whole cell doubled the run's CPU at tt (1287 s against about 600 s), and its wide
output goes nowhere in this run.

The ring's phase is integrated on a capacitor as cycles less ``fnom * time``, so the node stays
small and keeps its precision. The run takes gear steps of up to 40 ps between clock edges.
A chain of XSPICE delay events, 16 ps apart from 80 ps ahead of each reference and feedback
edge, puts breakpoints there, so that ngspice takes short steps across each edge. The chain
carries no signal into the loop.

**In-lock transistor run.** The whole top runs on transistors, in one ngspice run, but for
the lock window cell, which is replaced by its input gate with wide held low (see Design failures
met, Window cell in the in-lock run). With the pump off, ngspice pauses 2 ns in and then at each
feedback edge. At the second edge the bench sets the pump's enable 1 ns later and starts the
reference so that the next feedback edge, foretold from the ring's last four periods, is 200 ps
late at the source. The run then goes on for twelve reference cycles. Every feedback period
must hold exactly 16 ring periods, and on every cycle whose phase error is over 15 ps the
filter's charge must move with the sign of the error. The figure ``locked`` is 1 only when the
settling run settled with the detector's lock held and both checks of the transistor run
hold.

**The model against the transistor run.** The same run's phase errors at its twelve reference
edges are compared with the time-domain model's, started from the run's first error and its
control voltage, with the run's own free-running ring (its last four periods before the pump
starts, against the model's tuning at that voltage) and the settling run's static phase error
as the pump's zero-charge offset (design review, cases M4 and P3). model_error_transistor_pct
is the largest difference over the cycles in percent of the first error (defined in Loop
model, section Response to a phase step), held by the project row
model_agreement_transistor at 20 % at every corner. The 200 ps start is far past the few ps by
which the transistor ring and the pump's zero differ from the model's, so a loop gain off by
two reads well over 20 % (unit tests in ``tests/test_loop_judges.py``).

Results
-------

Schematic, N = 16, from the loop bench in the clean-clone CI run of a4501d8, whose figures equal
those of the runs at tt, ss and ff on c7131b0 made one corner a process outside CI (``python3 -m
benches.loop --corner CORNER``, the tt run with ``--plot``, which made
``doc/plots/lock_tt.png``). The settling run starts from the controller's own start, with the
feedback released at the early end of its window.

======================================  ========  ========  ========
figure                                  tt        ss        ff
======================================  ========  ========  ========
band, pump code                         7, 8      8, 8      5, 7
preset level (V)                        0.298     0.264     0.329
first phase error after enable (ps)     -486      -293      -299
peak phase error from the preset (ps)   486       1320      856
lowest vctrl, first 40 cycles (V)       0.265     0.255     0.306
replica within 2 mV of vctrl (ns)       3.0       199.0     3.0
settled after (ns from acquire)         520       1056      404
detector's lock (ns from enable)        524       908       524
model's settling (ns)                   548       1120      416
cycles before the step                  197       320       157
lock voltage (V)                        0.306     0.358     0.399
static phase error (ps)                 1.63      2.76      0.64
reference spur (dBc)                    -87.8     -84.3     -87.0
model_error_pct, 300 ps step            0.78      0.66      0.79
undershoot, run and model (ps)          -37.5,    -33.8,    -45.1,
                                        -37.2     -33.7     -44.7
first cycle, run and model (ps)         267, 269  278, 280  251, 254
transistor run: first error (ps)        182       179       184
transistor run: count                   16 each   16 each   16 each
transistor run: correction sign         right     right     right
model_error_transistor_pct              2.14      0.67      2.06
settling run's CPU, by hand (s)         786       1091      760
======================================  ========  ========  ========

The model and the settling run agree within 1 % of the step at every corner, the undershoot
included. The earlier gap of 20 to 26 ps in the undershoot (model_error_pct of 8.8 to 12.9 %)
was measured before the pump's dump follower was added, and the CI run of 80b2247, the first with
it, gave 0.93, 0.54 and 0.77 %. The all-transistor in-lock run, started
200 ps late, follows the model within 2.2 % of its first error at every corner.

At ss the pump's replica comes within 2 mV of vctrl for good only 199 ns after the enabling
edge, while vctrl swings down to 0.255 V and the phase error reaches 1.3 ns. We have not traced
which of the amplifier's limits sets that time. At tt and ff the replica is within 2 mV from the
first sample, 3 ns after the enabling edge.

The reference spur is computed from the fitted ring's edges, so it holds the ripple on vctrl
that the transistor pump and filter make, through the fitted tuning. It does not hold the
ring's own response to supply or substrate coupling, which a noiseless run has none of.

Design failures met
-------------------

**No operating point for the in-lock run at tt.** With the beta-multiplier bias cell and its
line boost, the operating point that gives the in-lock run its bias, band line and pump levels
failed at tt ("timestep too small; trouble with node xbias.enb") after every gmin and source
step, in the clean-clone CI run of 4af129a, while ss and ff converged. The deck now guesses the
bias and band lines at 0.4 V and the cell's inverted enable at 0 V (``.nodeset``). That deck
then converges at tt (``ibn`` 0.4007 V), and at ss and ff its levels move by under 1 uV.

**Step collapse on driven gate nodes.** With a maximum step of 5 to 20 ps the transient stopped
with "timestep too small" on a node between two inverters that carries a wire capacitor. Clock
and control sources behind a 200 ohm or 1 k resistor made it far more frequent. Every control
line is driven by an inverter tied to a rail, with clocks through two inverters. The settling
run, whose only fast nodes are those of the PFD and the drivers, now takes steps of up to 3 ps.
At 5 ps it gave the 2 ps run's phase errors within 0.6 ps over 100 ns at tt, and 2.4 times
faster, but it stopped on the reference driver at ff; 4 ps passed there over 60 ns. Gear
integration at 5 ps drifted by 3 ps from the trapezoidal runs, and neither ``itl4=100``,
``trtol=1``, ``xmu=0.4`` nor 1 fF on the driver's nodes cured the 5 ps failure. Runs with the
ring on transistors keep 2 ps.

**Step collapse at the clock edges, longer runs.** The settling run from the preset runs up to
300 cycles, and at 3 ps steps a corner took over 20 minutes for the settling run alone. A step
of more than about 5 ps that lands on a clock edge makes Newton fail in the transistor PFD and
pump, and ngspice then cuts the step until it gives up. The run now takes gear steps of up to
40 ps between edges, with a chain of XSPICE delay events 8 ps apart from 80 ps ahead of each
reference and feedback edge, whose breakpoints make ngspice
restart with a short step there.
Gear damps the stiff driver nodes over the long steps, and gave the trapezoidal run's figures
within 0.2 ps at tt. The feedback's own chain is held off while its edges lie within 20 ps of
the reference's, whose chain covers both, and that halves the points in lock.

**Step collapse at ff.** With gear steps of 40 ps and the default tolerances the settling run
stopped at ff (-40 C) with "timestep too small", 8 to 20 ps after a reference or feedback edge
(at 21.4 ns in the CI run, and at 13 to 45 ns in variants), the trouble node mostly the
reference driver's middle node. Trapezoidal steps, a 20 ps or 10 ps maximum step, marks 4 ps
apart, ``itl4=40``, ``gmin=1e-14``, ``cshunt=1e-17`` and first-order gear each failed as well,
the 10 ps step only at 121 ns. ``abstol=1e-13 vntol=1e-7`` carried the run to 45 ns, and with
``reltol=1e-4`` as well the whole 623 ns run at ff completed in 569 s of CPU. The settling run
now uses those three tolerances at every corner.

**Step taken before the run settled.** With the step placed at 1.1 times the model's settling
the ff run was judged not settled (CI run, 113 cycles before the step): its error undershot to
-5.9 ps and crept back by 3.4 ps over the last 40 cycles, while the model had settled in 73. The
step then waited twice the model's settling, at most 300 cycles, which gave 178 cycles at ff.
Once the pump had its follower the runs settled at 0.91 to 0.98 of the model's time (684 against
696 ns at tt, 1016 against 1112 ns at ss, 316 against 332 ns at ff, CI run of 41c8cf5), and the
step now waits 1.3 times the model's settling, still at most 300 cycles.

**Operating point with the PFD.** The operating point did not converge with the transistor PFD
and a feedback input that starts at mid-rail, so the settling run ramps the supply from zero
in 1 ns and the fitted feedback starts low.

**Phase node at the operating point.** The phase capacitor's leak resistor carried the DC value
of the frequency error, which put the node near -9e8 cycles, where the relative tolerance no
longer resolves a cycle. The phase current is held off at the operating point.

**Preset against the start value.** Holding ``pre`` high while starting vctrl by ``.ic`` pulled
vctrl to zero during the supply ramp. The settling run keeps ``pre`` low.

**Start value lost.** The settling deck once lacked the ``.ic`` of vctrl and the C1 node, so
its runs started from zero while the bench reported the fitted start. It now sets both.

**Slow band line in the short runs.** The transistor runs first found no second feedback edge,
since the ring ran at 0.45 GHz for tens of nanoseconds: the bias cell's four units charge the
band line's capacitor (then 1.5 pF) at about 14 mV/ns, and the ring reached 4.09 GHz only after 80 ns. That is
within the bias cell's 100 ns start budget and the controller's bias wait, but too long for a
bench.

**No operating point when cold.** An operating point of the whole top at full supply gave the
ring its exact frequency from the first cycle at tt (4.0015 GHz against 4.0 GHz fitted), but at
ff (-40 C) it failed to converge. Two causes were found: the pump's output, replica and tail
nodes floated while it was off (the pump now stays biased while off, with its steering node
then tied to its replica; it is now held at the filter's voltage by a follower, as the Pump note says), and the TSPC counter's
dynamic nodes float with its clock held, which is inherent to it (at tt its first stage rests
near mid-rail). Starting the bias and band lines by ``.ic`` under a supply ramp did not serve
either: until the logic is up the band line's bypass conducts and pulls the line down with the
bias line, and the ring then ran 3 to 5 % slow. The short runs now start at full supply without
an operating point (``uic``), with the bias and band lines at the levels of an operating point
of the bias, pump and ring cells alone, ``fast`` low, and the ring and dividers given a state.
At ff the ring is within 0.1 % of the fitted frequency after 1 ns.

**Pump started 0.7 V off under uic.** After the pump was made to stay biased while off, the
in-lock run gave correction_ok = 0 at tt: for three cycles after the pump's enable the filter
lost about 4 fC a cycle while the feedback was 41 to 50 ps late. Under ``uic`` every node
without an ``.ic`` starts at zero in each capacitor's initial charge, the supplies included, so
the 200 fF compensation capacitor between the source gate pg and the supply started with
0.5 V across it instead of 0.19 V, and pg began near 1.2 V with the source array off. The short
runs now give the supplies an ``.ic`` too. With it pg sits at its operating level (0.515 V at
tt) from the start, the up pulses shrink from 80 to 56 ps over the first four cycles and the
correction sign holds (``make loop`` at tt).

**Feedback count.** The in-lock check compared ten feedback edges with the eleven reference
edges that its run held, so it failed on any run. It now takes the first ten reference edges.

**Correction sign from vctrl.** The in-lock check first compared the sign of each cycle's
phase error with the change of vctrl from one cycle to the next, on cycles over 5 ps, and
failed at tt and ss with the feedback still 20 to 36 ps late. After each pump pulse C2 shares
its charge with C1 for about 5 ns, so vctrl falls between pulses that add charge. The check now
takes the filter's charge, C1 v(c1) + C2 v(vctrl), which rose on every such cycle. It judges
only cycles over 15 ps, the static phase error limit, since the pump's zero-charge point can
stand anywhere inside it (the settling runs put it 3 to 6 ps from zero).

**Window cell in the in-lock run.** With the whole lock window cell in the top, the in-lock
transistor run stopped with "timestep too small" at ff (10.8 ns, about 95 ps after the first
reference edge) and at tt (54.8 ns), the trouble node reported as the reference driver's middle
node and KLU reporting a singular matrix at a resistor of the window's second delay copy; ss
ran through. Gear integration, the sparse solver, ``itl4=100``, ``xmu=0.2``, a larger gmin,
``rshunt``, an ``.ic`` of the window's nodes, 40 ps reference edges, 1 fF or gate loads on the
delay copies' nodes and a 1.5 ps maximum step (which then stopped at 14.98 ns) each failed; a
1 ps step passed the first edge, at a cost that the run cannot carry. Cutting a copy of the cell
down in turn put the stop in the two delay copies: without them the run passed, and with them
and the clock inverters alone it failed. The in-lock and settling runs now load the PFD's
outputs with the window's input gate and its inverter only (``window_input``), with wide held
low. The lock window bench runs the whole cell at every corner, and the model bench times lock
with the window's margin measured there.

Timing
------

In the clean-clone CI run of a4501d8 the loop bench took 1094, 1340 and 966 s of CPU at tt, ss
and ff (56.7 core-minutes) with two benches sharing two cores, against 1218, 1514 and 953 s in
that of a96178c, which ran the same decks, and 957, 1353 and 1045 s in that of 80b2247. From the controller's start the settling run lasts 197, 320 and 157 cycles
before the step at tt, ss and ff, where it lasted 300, 300 and 178 from the chosen start, and
the in-lock run now holds the window's input gate and twelve cycles in place of ten. Run by hand
on c7131b0 with four such runs on eight cores, the settling runs took 786, 1091 and 760 s and
the whole bench 1268, 1555 and 1252 s.

The all-transistor run from the preset (``make loop-transistor``, outside CI) holds every block
on transistors, 2 ps steps, with the supply ramped at the start and the controller's start: the
counter held, ``pre`` and ``fast`` high through the 300 ns bias wait, then all of them switched
50 ps after the enabling reference edge, and 800 ns more. Its last run, at tt on c7131b0, used
6829 s of CPU (114 minutes) for 553,318 time points. It locked. The released counter gave a
first phase error of -104 ps, inside the release window whose early end (-486 ps) the settling
run takes, and that error was the largest. vctrl came down from the preset (0.298 V) to no
lower than 0.292 V and ended at 0.305 V. The error stayed within 15 ps from 256 ns after the
enable, and the bench's settling criterion held from cycle 111 (448 ns). Its last 32 of 199
cycles gave a static phase error of 1.55 ps and a reference spur of -87.4 dBc from the
transistor ring's own edges, against 1.63 ps and -87.8 dBc from the settling run of the CI run
of a96178c at tt. The mean error of the 32 cycles before those was 1.90 ps, so the run had not
quite stopped creeping. At about two hours a corner it cannot replace the two-run form, which
stays at every corner.

CPU of every bench in CI
------------------------

Core-minutes of each bench run in the clean-clone CI run of a4501d8 (empty HOME, the run held
to two cores by ``taskset -c 0,1``, so that signoff ran two benches at a time as on a machine of
two cores; 79 minutes of wall time, SIGNOFF PASS with every spec item and both planted faults of
every landing in it), as ``make cpu-table`` printed them. It sums to 151.8 core-minutes, under
the 200 of the budget. The two planted faults that run only with ``--release`` are not in it;
in the release run of a96178c the faults took 734 s of wall time on five cores (note Release
run).

=================  ====  =========  ===============================================
bench              runs  core-min   runs (s)
=================  ====  =========  ===============================================
bias               3     0.7        ff 14, ss 14, tt 14
divider            3     5.8        ff 105, ss 123, tt 123
filter             3     0.0        ff 0, ss 0, tt 0
flow               1     6.0        tt 360
lock_window        3     1.7        ff 37, ss 33, tt 34
logic              2     2.7        planted fault 74, tt 85
loop               3     56.7       ff 966, ss 1340, tt 1094
model              3     22.4       ff 417, ss 474, tt 450
pfd                3     0.9        ff 19, ss 19, tt 18
pfdcp              3     15.8       ff 308, ss 306, tt 336
power              1     3.5        tt 207
pump               5     1.9        planted fault 21, ff 23, ss 22, ss with R and C
                                    at -20 % 21, tt 26
pump_start         3     6.0        ff 119, ss 124, tt 119
range_ends         2     0.5        ff, 100 C, R and C +20 % 15, ss, -40 C, R and C
                                    -20 % 13
vco                6     15.3       ff 175, ff 100 C 167, ss 127, ss -40 C 182, ss
                                    doubled wires 142, tt 125
vco_mismatch       1     12.0       tt 719
total              45    151.8
=================  ====  =========  ===============================================

The clean-clone run of a96178c, whose decks are the same, summed 156.2 core-minutes (loop 61.4,
model 25.8), and that of 80b2247 165.6. Against 80b2247 the loop bench, with its longer start from the
controller's sequence and its twelve-cycle in-lock run, rose by 0.8 core-minutes and the model
bench by 0.2, the logic bench's phase-lock cases add 2.0 and the lock window bench is new (1.7). The pfdcp, ladder mismatch,
divider and flow benches, whose decks did not change, moved by 1 to 6 core-minutes between these
runs, which we take to be the host's. The recorded CPU moves with the host by a quarter or more,
which the budget's margin has to absorb.

Cutting the CPU
---------------

The clean-clone run of 41c8cf5, on an idle machine, was green (SIGNOFF OPEN, 33 of 36 spec items
passed, pytest 433 passed) in 41 minutes of wall time, but took 220.6 core-minutes of bench CPU, past the 200 that a machine of two cores allows: loop 89.7, pfdcp
35.2, model 29.1, vco 23.4, vco_mismatch 18.1, pump 12.1, power 9.4, divider 2.1, logic 0.6,
bias 0.5, pfd 0.3, filter 0.0. The dump follower and its clamp had added about a fifth to every
run that holds the pump (loop, pfdcp, pump, power). A deck with the PFD, pump and bias cells
took 32.7 s of CPU for 3.5 ns, against 2.7 s without the pump, at six Newton iterations a
time point. Each change below was tried on a copy of that run's decks (run folders under
``build/steptest``), with the figures compared against the run's own:

=========================================  ==========================================================  =========
change                                     result                                                      kept
=========================================  ==========================================================  =========
settling run, steps of up to 80 ps         "timestep too small" at 33 ns at tt                          no
settling run, reltol 3e-4                  ff took 1132 s of CPU against 1100 s, no saving              no
settling run, KLU                          past 1560 s of CPU at tt without finishing (1513 s before)   no
in-lock run, steps of up to 3 ps           stopped at 0.11 ns at ff (trouble with the reference         no
                                           driver's middle node)
in-lock run, abstol 1e-10                  85,424 iterations against 85,920, no saving                  no
in-lock run, KLU                           477 s against 565 s beside it, feedback edges within         yes
                                           0.01 ps of Sparse 1.3's
model bench's PFD deck, KLU                19.4 s against 32.6 s, 5,814 iterations against 10,970       yes
pfdcp, KLU                                 995 s at tt against 700 s, gmin stepping at every seed       no
ring sweep decks, KLU                      30.3 s both ways                                             no
ring sweep decks, steps of up to 3 ps      24 % less CPU, but frequencies 0.1 to 0.18 % lower           no
                                           (4 ps stopped at the vctrl step)
pump bench, dc steps of 0.02 V             no saving, and the solver moved code 4's mismatch            no
                                           from 0.015 to 0.033 %
oscillator start-up run, steps of up to    start-up and line settling within 0.4 % at tt, ss, ff,       yes
200 ps past the enable's edge grid         both temperature crossings and doubled wires, about two
                                           thirds of the CPU
sweep windows sized from the band below    6 to 17 % shorter decks; the model bench at tt gave          yes
at each control voltage                    bandwidth 6.305 against 6.296 MHz and the same phase
                                           margin and lock points to 0.1 %
free run of 11 ns in place of 14 ns        two feedback edges still inside it at every corner           yes
                                           (power bench at tt, ss, ff with doubled wires)
ladder over mismatch seeds: both points    83 s of CPU a pass against 99 s in CI; band edges within     yes
of a band in one run, one ring period a    0.06 % and worst overlaps within 0.02 points of the CI
point                                      run's, seeds 1 and 2 at tt (``build/vmm2``)
=========================================  ==========================================================  =========

The clean-clone run of a604e91 then took 244.9 core-minutes.
The changes below were measured on copies of a bench's decks or on a run of the bench at one
corner beside a run of the base, with ngspice's own time points and iterations beside the CPU,
since the CPU moves with the load:

=========================================  ==========================================================  =========
change                                     result                                                      kept
=========================================  ==========================================================  =========
settling run, step at 1.3 times the        step at 259 cycles at tt and 140 at ff in place of 300      yes
model's settling in place of twice         and 198, ss still at 300; the runs below settled at 676
                                           and 316 ns at tt and ff, 32 cycles well inside that
settling run, each mark's ramp as long     23,016 time points over 150 ns at tt either way: each       no
as the marks' spacing                      mark makes one breakpoint already
settling run, marks from 48 ps ahead of    over 150 ns, 17,970 time points against 23,016 at tt,       no
each edge, 13 after a falling edge, the    19,145 against 24,200 at ff, 16,760 against 21,734 at ss,
later stages falling with m1               phase errors within 0.5 ps of the base while acquiring;
                                           the whole tt run stopped with "timestep too small" at
                                           1101 ns, 47 ps ahead of a reference edge
the same, with all 21 marks on both        20,420 time points over 150 ns at tt; the whole run          no
edges                                      stopped at the same time point
marks from 48 ps ahead, 13 after a         whole runs: tt 828 s of CPU for 299 cycles (settled at      no
falling edge, the later stages falling     676 ns, spe_ps 1.06, spur -93.1 dBc, against 684 ns,
half a space after m0                      1.00 ps and -96.0 dBc in the base's 340 cycles), ff 571 s
                                           for 180 cycles (316 ns, 0.49 ps, -93.8 dBc), but ss
                                           stopped with "timestep too small" at 1273 ns on the
                                           reference driver's middle node
19 marks after a rising edge and 11        16,809 time points over 150 ns at tt against 17,970; not     no
after a falling one                        kept, for the margin after the PFD's reset
pfdcp, grid 4 ps apart only from 40 ps     62,273 time points against 104,295 at tt, 423 s against      yes
before to 200 ps after a rising edge       694 s; every seed within 0.0004 ps (see Mismatch, step
(then 20 ps apart to 400 ps) and from      collapse after a short grid)
20 ps before to 80 ps after a falling one
model bench: tuning points 0.15 to 0.55    353,214 iterations against 549,604 at tt, 421 s against      yes
V, line level and noise in one run, KLU    567 s; rows within 0.07 %, jitter shares within 0.25 %
on the pump decks, shorter PFD and
divider runs, kicks two cycles apart
pump bench, settling run at steps of up    14,185 time points against 23,632 at tt; settle_ns moved     yes
to 20 ps                                   by 0.8 ps at tt and 4.4 ps at ff, every other figure
                                           unchanged
pump bench, charge-at-enable runs at       kick_fc moved by 2.0 % at tt and 3.5 % at ff                 no
steps of up to 3 ps
oscillator sweeps, source stepping first   125.8 s against 155.7 s at tt, but 178.6 s against 158.9 s   no
for the operating point                    at -40 C, where it fails and falls back; about 1
                                           core-minute a CI run
oscillator sweeps, windows that halt on    band 8 at tt ran past 11 minutes of CPU without finishing,  no
their own clock edges                      against 5.9 s
=========================================  ==========================================================  =========

With the kept cuts in, and the oscillator bench's runs at tt and ff with doubled wire loads left
to ``make wire-loads``, the clean-clone run of adb4aac took 178.1 core-minutes (CPU of every
bench in CI above). Against a604e91 the loop took 79.0 core-minutes in place of 102.6, pfdcp
24.3 in place of 42.0, the model 24.2 in place of 31.6 and the pump 7.9 in place of 13.7.

The pump's start, its follower and its local bias stage (see the notes Charge pump and loop
filter and Mismatch benches) were costed at tt on an otherwise quiet machine, each run beside
its base (ngspice's analysis time and time points):

=========================================  ==========================================================
change                                     cost
=========================================  ==========================================================
charge at enable moved to the pump start   pump bench 36.7 s and 2,146 time points against 82.4 s and
bench, with the PFD, the code loaded       14,185 (the base with its old kick case); pump start bench
16 ns ahead of en for codes 8 and 12,      154.1 s and 30,972 time points, three runs of up to 24.5 ns
and the code switched on en                at 2 ps; the pump bench runs four times in CI and the pump
                                           start bench three, about +110 % on this pair of benches
amplifier and follower steps at code 4     about 1,000 time points at 20 ps, inside the pump bench
                                           figure above
26 devices in the pump (22 in the local    pump bench 36.7 s against 35.4 s with the cells of adb4aac;
bias stage, 4 in the follower's sink)      pfdcp 431 s of cpu_s against 411 s (386 s of transient
                                           analysis against 370 s, 62,258 time points against 62,273);
                                           about 4 % on every run that holds the pump
=========================================  ==========================================================

Scaled by the CI run of a604e91, these add about 12 core-minutes to the pump benches (13.7
before) and about 5 to the loop, pfdcp, model and power benches, some 17 in all. Most of it
is the 16 ns of lead that the start runs step through at 2 ps before anything is measured. The
start bench's case with the code switched on en is about a fifth of that bench. Devices that
set no matched current (the amplifier's and follower's tails, the follower's output source and
its fixed sink, 32 instances) could each be one instance of many fins, which would take back
more than the 26 added here, but that change has not been made or measured.

The clean-clone run of 58096f7 left main at about 200 to 205 core-minutes on an idle machine.
The cuts below were each run beside their base (the tree of 0cabcf7, whose cells and benches
are those of 58096f7) at the same corner on a machine shared with one or two other workers,
with the process's own CPU (user time) and ngspice's iterations and time points. Run folders
are under ``build`` in the worktree ``cpu``.

=========================================  ==========================================================  =========
change                                     result                                                      kept
=========================================  ==========================================================  =========
divider bench: each msel run paused at     tt 127.0 s of CPU against 184.4 s; ratio_errors 0,           yes
every edge of fb and stopped at the fifth  divider_uw 13.3638, 12.7564, 12.2166 and 11.5748, fin_ghz
rising one, no first run for the period    6.80604, each the same to every printed digit
                                           (``dt/new``, ``dt/base``); ss 142.8 s against 206.5 s and
                                           ff 137.0 s against 203.4 s of analysis, each figure again
                                           the same (``div_new_*``, ``div_base_*``)
in-lock transistor run: one ngspice run    tt 479.5 s against 545.0 s, ss 429.1 against 516.9, ff       yes
that pauses at the feedback edges and      507.9 against 545.0 (the bench's in-lock part, line levels
places the enable and reference itself,    included); iterations 92,271, 88,268 and 97,879 against
in place of a free run and a second run    105,530, 100,870 and 111,759; count and correction sign
that repeats it                            right at every corner; first_error_ps 41.63, 39.58 and
                                           43.57 against 41.20, 39.29 and 42.77, and last_error_ps
                                           -47.80, -30.81 and -71.32 against -48.25, -31.04 and
                                           -71.63, since the next feedback edge is now foretold from
                                           the ring's last four periods, 0.3 to 0.8 ps short at
                                           every corner (``inlock_new_*``, ``inlock_base_*``)
power bench, the same single run           tt cpu_s 539.7 against 597.0; 94,868 iterations against      yes
                                           108,734; power_mw 1.31722 against 1.31720, fout_ghz 4.505
                                           both (``power_new_tt``, ``power_base_tt``)
pfdcp, the enable's grid 4 ps apart from   cpu_s 585.5, 526.1 and 508.0 against 617.7, 550.7 and       yes
20 ps before to 120 ps after it, then 20   527.7 at tt, ss and ff; 58,246, 58,231 and 58,220 time
ps apart to 200 ps                         points against 62,258, 62,258 and 62,264; every seed's
                                           offset within 0.001 ps, spe_worst_ps 10.0303, 10.7012 and
                                           10.1274 against 10.0306, 10.7012 and 10.1274, icp_ua
                                           within 0.02 % (``pfdcp_new_*``, ``pfdcp_base_*``)
pfdcp, no grid on the enable               stopped with "timestep too small" 44 ps after the enable     no
                                           at tt, on the reference driver's middle node
pump start bench, KLU                      tt 213.1 s against 223.3 s, the same 30,972 time points      no
                                           and 63,933 iterations; kick_code8_fc 4.296e-5 against
                                           4.359e-5; a saving within the spread of the load
divider bench, KLU                         tt 140.1 s against 137.0 s beside it, figures in the fifth   no
                                           digit (``dt/klu``, ``dt/newc``)
pump bench, KLU                            tt 33.0 s against 42.2 s, 18,475 iterations against          no
                                           22,002, mismatch_pct 0.01798 against 0.01787, but at ff
                                           the operating point of one code's dc sweep failed
                                           (``pump_klu_*``, ``pump_base_tt``)
=========================================  ==========================================================  =========

The whole loop bench at tt with the single in-lock run (``loop_new_tt``) gave locked = 1 and the
settling run's figures of the CI run of 58096f7 to every digit (settled after 660 ns, spe_ps
1.1377, spur_dbc -93.01, model_error_pct 0.4648), in 1679.5 s of cpu_s, of which the in-lock
run took 370.5 s.

We also asked whether the settling run could stop on a measured criterion rather than at 1.3
times the model's settling, from the settling runs of the CI run of 58096f7. The bench's own
criterion (the last 32 cycles within 1.5 ps of their mean) holds from cycle 181 at tt, 256 at
ss and 109 at ff, but the phase error still creeps there: the static phase error over that
window is 2.76, 5.06 and 1.16 ps, against 1.14, 2.77 and 0.53 ps at the planned step (cycles
259, 300 and 140). Adding a limit of 0.1 ps between the means of the window's two halves
would move the step to cycle 239 at tt and 132 at ff, and leave ss at its 300-cycle cap, for
about 28 cycles of 5 s and a static phase error 0.07 and 0.04 ps larger. That is about 2
core-minutes for CI, so it has not been built.

Measured so, the kept cuts take about 3.1 core-minutes from the divider bench (57 to 66 s a
corner), 3.2 from the loop bench (37 to 88 s a corner, an eighth of the in-lock run's
iterations), 1.0 from the power bench and 1.3 from pfdcp, some 8.6 core-minutes of a CI run in
all. That leaves main at an estimated 191 to 196 core-minutes on an idle machine, a thin
margin under 200, so the budget stays on the pending list until an idle run measures it.
Most of the CPU left is in the loop's settling run (about 63 core-minutes), whose rejected step
schemes are listed above.

The clean-clone run of ebe0272 then took 243.2 core-minutes.
Two cuts followed, each measured at tt by hand on this tree against a run of the bench on
70f5884 (``signoff sim signoff/loupe_lock.toml loop --corner tt``, ``build/signoff/loupe_lock.sim.loop``),
on a machine shared with three to seven other simulations. The CPU of ngspice moves with that
load: three in-lock runs with the same 92,350 iterations took 360, 483 and 490 s. Iterations and
time points are the steadier figures.

=========================================  ==========================================================  =========
change                                     result                                                      kept
=========================================  ==========================================================  =========
pump with 97 fewer transistors: bits 3, 1  421 transistors to 324, of about 630 in the settling run's   yes
and 0 in double slices, the two tails as   cells; the pump's figures unchanged, pfdcp on a new draw
wide instances (note Charge pump and loop  (note Charge pump and loop filter, Fewer instances)
filter, Fewer instances)
the same with the follower's output        a seed's follower step overshot by 25 % at ss and -40 C     no
source and sink as three wide instances    (``make follower-seeds``)
each (115 fewer)
settling run, step marks 16 ps apart (13   first 150 ns: tt 16,229 time points and 52,365 iterations    yes
of them) in place of 8 ps (25)             against 22,689 and 66,919, 233 s against 294 s; ff 17,567
                                           against 24,399, 261 s against 335 s; phase errors within
                                           0.75 ps and vctrl within 0.03 mV of the 8 ps run while
                                           acquiring (``build/marks``); whole 1250 ns runs at ss and
                                           ff with the tt ring table ran through
marks 24 ps apart (9 of them)              "timestep too small" on the reference driver's middle node   no
                                           at 3.2 ns at tt and 9.4 ns at ff
marks 16 ps apart, steps of up to 80 ps    "timestep too small" at 101 ns at tt and 25 ns at ff (ss     no
                                           ran its 150 ns)
=========================================  ==========================================================  =========

The whole loop bench at tt with both cuts (``build/loop16/tt``) took 1821 s of user CPU against
2159 s: the settling run 1153 s against 1528 s over the same 269 cycles, the in-lock run 483 s
against 490 s. It gave locked = 1, settled after 744 ns against 700 ns (the model 728 ns),
spe_ps 1.080 against 1.021, spur_dbc -92.35 against -91.61 and model_error_pct 0.584 against
0.415.

The clean-clone runs of ddae5cf and 9f748e3 then summed 226.2 and 224.8 core-minutes. The
changes below were each run at tt beside the clean-clone run of 9f748e3 (``build/signoff``
of that run) or beside a copy of the same deck, on a machine shared with two to six other
simulations. Run folders are under ``build/periods``, ``build/psx``, ``build/pfx`` and
``build/stx``.

=========================================  ==========================================================  =========
change                                     result                                                      kept
=========================================  ==========================================================  =========
loop bench: the lock band's tuning at the  one run of 32 s in place of about 100 s; the tuning within   yes
model bench's six control voltages, its    0.06 %; the whole bench at tt (``signoff sim loop``)
windows sized from 0.7 of the band's       locked, spe_ps 1.199 against 1.080, spur_dbc -88.77
preset frequency in place of 1.1 GHz       against -92.35, model_error_pct 0.523 against 0.584, with
                                           the step below
settling run, step at 1.2 times the        step at 251 cycles at tt in place of 269 (settled after      yes
model's settling in place of 1.3           716 ns), 137 at ff in place of 146, ss still at 300;
                                           settling run 1010 s of CPU at tt against 1308 s
power bench over three reference cycles    tt 365 s of CPU against 620 s; power_mw 1.2845 against       yes
in place of ten                            1.2816 and fout_ghz 4.5065 against 4.5026
oscillator windows of one period in        vco bench at tt 200 s against 237 s and model bench 592 s    no
place of two                               against 648 s, but band 8's Kvco at tt read 2.80 GHz/V
                                           against 2.89 (two periods) and 2.94 (1 ns of settling and
                                           six periods); the first window after the operating point
                                           runs high while the ring settles
chgtol 1e-18 on the oscillator sweeps      band 8 at 0.3 and 0.4 V took 17.8 to 21.7 s of CPU against  no
(steps of up to 2, 5 and 10 ps)            11.5 s; frequencies 0.04 to 0.06 % higher
pfdcp without the step grids, chgtol       three seeds and the nominal pass: 20,978 iterations         no
1e-18                                      against 25,286, but seed 2's zero-charge offset moved by
                                           0.74 ps (-2.61 against -1.87 ps); with the grids kept,
                                           34,836 iterations
pump start bench, chgtol 1e-18 and steps   6,080 time points against 30,972; against fixed steps of     no
of up to 20 ps                             0.5 ps the pulses came within 1.4 % at tt and 0.5 % at ff,
                                           where the fixed 2 ps steps of the bench are 3 % and 16 %
                                           off; but on the stand-in pump of the unit tests, whose
                                           switches carry no charge, the kick read 0.66 fC against
                                           0.14
the same with corners 2 ps apart through   cells: 13,194 time points, pulses within 0.6 % of the        no
every pulse                                0.5 ps run and the enable case's kick within 0.1 %; the
                                           stand-in's kick 0.08 to 0.29 fC over chgtol, trtol, the
                                           step limit and gear, against 0.14
corners 2 ps apart and steps of up to 10   "timestep too small" on ``xbias.enb`` about 1 ns after the  no
or 20 ps, default chgtol, trap or gear     enable, at tt
settling run, chgtol 1e-18                 first 150 ns at tt still running after six minutes, where    no
                                           the base took 157 s of CPU beside it
settling run without the step marks,       "timestep too small" on the reference driver's middle node   no
chgtol 1e-18, steps of up to 40 or 80 ps   at 15.5 ns and 1.5 ns
=========================================  ==========================================================  =========

The CPU of one run moves with the load on the machine, and most for the largest decks. The
loop bench's in-lock run at tt took 92,381 iterations and 459 s of CPU beside two to six other
simulations, against 92,354 iterations and 685 s in the clean-clone run of 9f748e3 on eight
busy cores, while the pump start bench's run at ff took 209 s against 216 s.
