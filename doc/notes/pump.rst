Charge pump and loop filter
===========================

The pump is a replica-biased current steering pump. Each slice holds one instance of the main
PMOS source, the main NMOS sink and their two replicas. Bit 2, the lowest code used (4) alone,
is four code steps of four single slices, so every array has 16 instances there. The sources are
two-fin slvt devices and the sinks one-fin lvt devices, each carrying 1.25 uA at tt. Bits 3, 1
and 0 are built of double slices (four-fin sources, two-fin sinks, 2.5 uA, the same current per
fin): 16, 4 and 2 of them. An array's relative mismatch goes as the unit's over the root of the
instance count, so bit 3 alone (code 8) matches as well as code 4, and every code from 5 to 12
at least as well: for units whose current a 10 mV offset moves by 12.5 % under the degeneration,
an array's estimated spread is 3.13 % rms at code 4 and at code 8, and 3.06 % at code 5. The pump is signed at codes 4 to 12 only, where bit 2 or bit 3 is on. With
single slices throughout the arrays held 60 slices, 240 transistors; they now hold 38, 152 (see
Fewer instances below). The sinks take their gate line
``nb`` from sixteen diode instances of the same device, fed with 20 uA from two copies of the
bias unit through a PMOS mirror (see the note Mismatch benches). A single-stage amplifier with
an NMOS input pair (four instances a side) drives the PMOS gate line ``pg`` so that the replica
node ``rep`` sits at vctrl, and the main branch then carries equal up and down currents. Its
loads are the same two-fin devices as the sources, so its own node ``an`` sits where ``pg`` does
and its systematic offset stays under 1 mV.

The instances of each array in a code step share a source resistor of 8 k (scaled with R),
which drops 40 mV at the step's 5 uA (4 k for a double step of four double slices, 10 uA). A unit in weak inversion moves its current by about a
quarter for 10 mV, and the resistor halves that, so the up and down currents match about twice
as well over the mismatch seeds. Every other device that takes its gate from ``nb`` or mirrors
``pg`` (the sink diodes, the amplifier's tail and loads, the follower's tail and sink) drops the
same 40 mV across its own resistor, so each keeps its share of the current. The bias currents
go as 1/R, so the drop holds over the passive spread. The degeneration raises the replica node's
impedance, and 2 k in series with the amplifier's 200 fF puts a zero under the loop's crossover
(see Design failures met).

Each switch is a complementary pair that is strong on the side where its array runs short of
headroom. In the up path a 16-fin lvt PMOS carries the current at the top of the control range
and a 4-fin slvt NMOS carries it low in the range, where the source has headroom to spare. The
down path is the mirror image. The steering switches to ``dump`` and the replica's switches,
which are held on, are the same devices, except that the up path's steering NMOS (NUsn) and the
down path's PMOS (NDp, and NRDp in the replica) have eight fins instead of four, which balances
the switches' charge over a reset pulse (see Static phase error below). ``up`` and ``dn`` drive
20 fins of switch gate each, ``upb`` and ``dnb`` 24.

While a switch is off its array's current goes to ``dump``, and a follower holds ``dump`` at
vctrl. Both arrays meet there whenever both switches are off, so in lock the follower carries
only their difference.

The pump does not turn off, and ``en`` goes to nothing inside it. Its bias, arrays, replica
loop and follower run whenever the bias cell does, and while ``en`` is low the PFD, which shares
the enable, holds up and dn low, so the arrays' current goes to ``dump`` and none reaches vctrl.
Nothing in the pump has to settle when it is enabled, which is what keeps the turn-on kick away
(see below). The price is the pump's current during the bias wait and the band search. The
controller loads the pump code four reference cycles before it raises ``cp_en``, so the code's
own switching has settled by then too.

The filter is the R, C1, C2 network with the preset: a 0.42 x VDD divider switched at both
rails, and transmission gates from its tap to vctrl and to the C1 node.

Dump follower
-------------

Without the follower ``dump`` rested at vctrl only while the main arrays carried equal
currents. With offsets they differ by 2.5 uA rms at code 4 (tt), which pulled ``dump`` and the
idle array's drain towards a rail between pulses, and each pulse then shared that charge with
vctrl. The zero-charge offset over the mismatch seeds spread by about 100 ps rms (see the note
Mismatch benches).

The follower is a two-stage amplifier in unity gain from vctrl to ``dump``. Its first stage is
the error amplifier's, doubled in current: a 10 uA tail from ``nb``, an NMOS input pair of
sixteen two-fin slvt instances a side, and one-fin slvt loads, eight a side. The second stage
is twelve two-fin slvt sources driven from ``bo`` against a sink on ``nb``. The sink is twelve
one-fin lvt instances (15 uA) and one device on each bit's gate line, one fin for bit 0 up to
eight for bit 3, so it grows by 1.25 uA a code step: 20 uA at code 4 and 30 uA at code 12. The
two tails, the follower's and the amplifier's, are two and one four-fin instances, since a
tail's offset moves only its current. With the output source and sink as three wide instances
as well, the follower's step overshot by 25 % (settling in 4.1 ns) on one of the three seeds of
``make follower-seeds`` at code 4 (see Stability), so they stay twelve instances each. A
100 fF Miller capacitor in series with 2 k from ``bo`` to ``dump`` compensates it, and 100 fF
on ``dump`` holds the node through a switching edge. Its gate input draws nothing from vctrl.

In lock the sources carry the sink's current less the arrays' difference, the up array's
excess current into ``dump``. That difference reaches 8.7 uA at code 12 on the worst of 30
seeds at tt. With the earlier fixed 15 uA sink, such a seed left the sources about 6 uA, their
transconductance fell and the output pole came down onto the first stage's crossover. The sink
that follows the code keeps the sources at about 15 uA or more at every code on such a seed,
which is what the follower had at nominal before. The 2 k resistor moves the Miller zero from
the right half-plane to the left, near the output pole, which the follower's step at ss and
-40 C needed even at nominal (see Stability below).

Loads and sources run at the same current per fin at 15 uA, so the extra sink current moves
``bo`` a little below ``bd``. This leaves ``dump`` 0.4 mV under vctrl at code 4 and 1.2 mV
under at code 12 (tt, no offsets), about 0.1 and 0.2 ps of static phase error by the
sensitivity below.

The sources can supply far more than the array current, so ``dump`` is held whichever way the
arrays differ and while up is held on. The sink takes less than a whole array, so while dn is
held on the idle up array still drives ``dump`` towards the supply, as it did
without the follower. An rvt diode from ``bo`` to ``bd`` then keeps ``bo`` within a threshold of
``bd`` instead of at the supply. Without it the pump bench's operating point failed at ff at
code 9 with dn held on (gmin and source stepping both failed), while the same operating point
from a cold start converged. The diode carries no more than leakage while the follower holds
``dump``.

The offset of the follower is what ``dump`` keeps from vctrl, and it matters: at tt each mV of
``dump`` above vctrl moves the zero-charge offset by -0.19 ps, because the array drains share
the difference with vctrl at each pulse. Sixteen input instances a side hold it to 5.1 mV rms.

Figures of the follower before the code-following sink, schematic, from scripts outside
sign-off around the bias and pump cells (``build/pump_trials``: ``fin_dc4`` and ``fin_dc12``
with the seed loop of the pfdcp bench, and ``fs_*``, ``fpw``, ``fidle_*`` for the rest):

=====================================================  =====================================
figure                                                 value
=====================================================  =====================================
``dump`` less vctrl over 30 seeds, code 4, tt          mean -1.8 mV, 5.1 mV rms, worst -10.3 mV
the same at code 12                                    mean -1.6 mV, 5.1 mV rms, worst -10.6 mV
the same with eight input instances a side             7.0 mV rms, worst 21.1 mV
``dump`` less vctrl, no offsets, 0.2 to 0.5 V          0 to 0.9 mV (largest at ff, 100 C)
settling within 2 mV after a 50 mV step of vctrl       2.8 ns at tt (code 12), 3.9 ns at ss
                                                       and -40 C (code 4), 2.0 ns at ff,
                                                       100 C, 0.665 V, 2.5 ns at ss with R
                                                       and C at -20 %
overshoot after that step                              13 %, 24 %, 9 % and 13 %
``dump`` after a 1 ns lone up pulse, code 12, tt       74 mV low, within 2 mV 3 ns after it
pump at code 12, 0.35 V, pump on its own supply        111 uW at tt, 141 uW at ff, 137 uW at
                                                       ff with 100 C and 0.665 V, 117 uW at ss
                                                       with R and C at -20 %
=====================================================  =====================================

The follower added 17 to 22 uW to the pump, and its code-following sink now adds up to 15 uA
more at code 12 (see Results for the pump's power now). An operating point of the idle
pump at code 0 (en low, the loop bench's line levels) converged at tt, at ss and -40 C and at
ff and 100 C, with ``dump`` within 1 mV of vctrl, in the cell before the code-following sink.

Stability
~~~~~~~~~

The pump bench steps vctrl by 50 mV down and back up with the switches off, at codes 4 and 12,
and prints the follower's overshoot past its final level and the time until ``dump`` stays
within 2 mV of it. ``make follower-seeds`` (``benches/follower.py``) runs the same step at ss
and -40 C on the three pfdcp seeds whose main up array most exceeds the down array at each code,
found from an operating point with up held on and one with down held on at 0.35 V. Its offsets
are the pfdcp bench's draw (bias cell, PFD and pump, netlist order), so a seed here is the seed
of that bench with the same cells. Adding devices to the pump moves every later device's draw,
so two cells are judged on different seeds. The target takes
about 230 to 380 s of CPU.

Schematic, ``make follower-seeds`` at ss and -40 C, on a checkout of 70f5884 (the cell with
single slices, ``build/follower_base_sscold.out``) and on the present cell
(``build/follower/B_ss_-40``), run beside each other:

=============  ====================  =============  ===============  =============  ===============
code           pass                  difference     overshoot,       settling,      overshoot,
                                     (uA, up less   follower (%)     follower (ns)  amplifier (%)
                                     down)
=============  ====================  =============  ===============  =============  ===============
70f5884
4              nominal               0.0            1.9              2.19           0.9
4              s26, s1, s7           3.02, 2.79,    7.1, 5.9,        2.86, 2.77,    1.0, 1.0,
                                     2.75           2.0              2.27           0.6
12             nominal               0.0            0.0              2.42           0.6
12             s7, s21, s9           5.06, 3.70,    0.0, 0.0,        2.48, 2.56,    0.6, 0.7,
                                     3.60           0.0              2.39           0.5
present cell
4              nominal               0.0            1.9              2.19           0.9
4              s1, s9, s26           1.97, 1.84,    0.5, 2.1,        2.48, 2.25,    0.6, 0.8,
                                     1.32           0.5              2.53           0.5
12             nominal               0.0            0.0              2.42           0.6
12             s30, s18, s27         5.09, 3.69,    0.5, 0.8,        2.65, 2.55,    0.7, 0.9,
                                     3.44           0.1              2.22           0.8
=============  ====================  =============  ===============  =============  ===============

The nominal steps of the two cells agree to the digits shown. Over the seeds the worst is 7.1 %
and 2.86 ns on the cell of 70f5884 and 2.1 % and 2.65 ns on the present cell, whose draw gave
smaller differences at code 4. A variant with the follower's output source and sink as three
wide instances each gave 25.0 % and 4.14 ns on its seed 4 at code 4 (difference 2.71 uA,
``build/follower_sscold.out``), so those stay twelve instances. The replica amplifier
overshoots by 1.8 % at most on every pass.

Before the code-following sink and the zero resistor (the cells of adb4aac), every one of six
such seeds rang, up to 178 % overshoot and past the 10 ns window at code 12, and the amplifier
overshot by 29 to 43 % at code 4 before its compensation zero.

The seeds above need the worst arrays of a draw that the cell itself sets. As a check that does
not depend on the draw, a current source into ``dump`` stood in for the arrays' difference on
the nominal cell (scripts outside sign-off, ``build/study/fstep_*``, ss and -40 C):

=========================================  =====================  =====================
follower                                   code 4, 8.7 uA in      code 12, 8.7 uA in
                                           (overshoot, settling)  (overshoot, settling)
=========================================  =====================  =====================
fixed 15 uA sink (the cell before)         99 %, past 9.8 ns      34 %, past 9.8 ns
sink following the code, 1.25 uA a step    83 %, 8.6 ns           9.7 %, 3.5 ns
the same with 2.5 uA a step                31 %, 5.4 ns           0.9 %, 2.1 ns
3 k in series with the Miller capacitor,   15 %, past 9.7 ns      41 %, past 9.8 ns
fixed sink
1.25 uA a step and 2 k (the cell)          53 %, 7.4 ns           0.8 %, 2.5 ns
1.25 uA a step and 4 k                     31 %, 5.5 ns           0 %, 3.1 ns
1.25 uA a step and 150 fF Miller           79 %, 9.3 ns           2.9 %, 3.1 ns
2.5 uA a step and 2 k                      12 %, 3.9 ns           0 %, 2.7 ns
=========================================  =====================  =====================

With 5 uA into ``dump`` at code 4, nearer the worst seed's 3.9 uA, the cell gives 11.9 % and
3.9 ns, and 2.5 uA a step with 2 k gives 2.0 %. We kept 1.25 uA a step, since 2.5 uA would add
another 15 uA at code 12 for a margin that the seeds do not need.

Static phase error
------------------

With ``dump`` held, the pump's systematic part of the static phase error is the charge that its
switches leave on vctrl over a reset pulse. With four fins on every weak switch half the pump
gave vctrl 0.09 fC of up charge a pulse at tt, a zero-charge offset of -4.4 ps in the pfdcp
bench's nominal pass (with the first follower, eight input instances a side). Each switch moved
it, a main switch one way and its steering twin the other, as the channel charge of a switch
that turns off would. The sensitivities, each the nominal pass at tt with one switch changed
(``build/pump_trials``, ``nom.py``):

=============================================  ===================
change from four fins on every weak half       zero-charge offset
=============================================  ===================
none                                           -4.39 ps
NUn at 2 fins, or at 8                         -1.88, -8.47 ps
NUsn at 8 fins                                 -1.83 ps
NDp at 8 fins                                  -2.78 ps
NDsp at 8 fins                                 -6.69 ps
NUp at 20 fins                                 -3.13 ps
NUsp at 20 fins                                -5.72 ps
NDn at 20 fins                                 -5.64 ps
NDsn at 20 fins                                -3.34 ps
NUsn and NDp at 8 fins (the cell)              -0.21 ps
=============================================  ===================

The balance holds over the corners and the control range. The nominal pass of the pfdcp bench
with the present cell, at vctrl held at each level (0.35 V from the sign-off runs in the note
Mismatch benches, the rest from ``nom.py``):

=======  ===========  ===========  ===========
corner   0.2 V        0.35 V       0.5 V
=======  ===========  ===========  ===========
tt       1.06 ps      -0.41 ps     0.90 ps
ss       1.34 ps      0.45 ps      1.69 ps
ff       0.75 ps      -1.64 ps     -0.24 ps
=======  ===========  ===========  ===========

With doubled wire loads it was -0.43 ps at tt and 0.35 V. Ten fins on NDp and NRDp would take
ff at 0.35 V to -0.91 ps but ss at 0.5 V to 3.45 ps, and tt at 0.5 V to 2.31 ps. The balance
depends on the PFD driving each switch and its complement together, as the PFD's pass gate
does. Inverters that delay ``upb`` and ``dnb`` by a gate, as the pump bench's charge case once
had, gave -0.48 fC a pulse at code 4 (-0.10 fC with four fins), which is not a figure of the
product. The pump start bench drives the switches from the PFD.

Pump bench
----------

The bench holds vctrl from a source through an ammeter, with the loop filter on it, and sweeps
it from 0.15 to 0.55 V at every code from 4 to 12, once with up held on and once with down.
Then, with the switches off, it steps vctrl by 50 mV down at 1 ns and back up at 11 ns, at
codes 12 and 4, and times the replica amplifier (``rep``) and the follower (``dump``).

============================  =======================================================================
figure                        meaning
============================  =======================================================================
mismatch_pct                  worst of mismatch_code4_pct to mismatch_code12_pct
mismatch_codeN_pct            \|Iup - Idn\| over their mean at code N, worst over vctrl = 0.2 to 0.5 V
icpN_ua                       up current at code N and vctrl = 0.35 V
settle_codeN_ns               ``rep`` back within 2 mV of its final offset from vctrl after the steps
                              down and up, the slower of the two, at code N
settle_ns                     worse of settle_code4_ns and settle_code12_ns (row pump_settle)
follower_settle_codeN_ns      ``dump`` back within 2 mV of its final level, the slower step, code N
follower_overshoot_codeN_pct  ``dump``'s swing past its final level as a share of the step, the
                              larger of the two steps, code N
follower_settle_ns            worse of the two codes
follower_overshoot_pct        worse of the two codes
============================  =======================================================================

The charge at enable has a bench of its own, the pump start bench (below), because the pump
bench runs once more at ss for the crossing with R and C at -20 %, which judges the sweeps
alone. The step runs take time steps of up to 20 ps, which moved settle_ns by under 5 ps against
2 ps at tt and ff. ``tests/test_pump_bench.py`` runs both benches around a stand-in pump with
known currents, settling, follower damping and kick.

The planted pump fault (``tests/faults/cp_replica_switch_fins.patch``) draws the replica's up
switch NRUp with four fins, as NRUn beside it, in place of the sixteen of NUp. Row
pump_mismatch_low_passives catches it at 68.1 % against 0.41 % on the clean cell (schematic,
``signoff sim signoff/loupe_lock.toml pump --corner ss --at rscale=0.8 --at cscale=0.8`` on a
patched copy, run folder ``/tmp/pfw_run``). The row is held at that one crossing, so the fault
costs one pump run in CI.

Pump start bench
----------------

The bench puts the bias cell, the PFD and the pump on the loop filter (R, C1 and C2 with the
filter cell's values), and reads the charge as C2 vctrl + C1 v(c1). Reference and feedback come
in lock through their own two-inverter drivers, and the PFD, which shares en with the pump, is
cleared while en is low. The pump starts from its operating point at code 4 with en low. The
controller loads the code four reference cycles before cp_en, so the code switches to 8 or 12
and en rises 16 ns later, 1 ns after a reference edge, as a flip-flop clocked by the reference
would raise it. The PFD's first reset pulse comes on the next reference edge, 3 ns after en.

A settled pump gives every cycle the same charge, so the kick is the charge of the first cycle
after en less that of the second. A third run switches the code on the enable edge itself, as
the controller did before the lead, and prints its kick without a row.

=====================  ===========================================================================
figure                 meaning
=====================  ===========================================================================
kick_fc                larger of kick_code8_fc and kick_code12_fc (row pump_kick)
kick_codeN_fc          first cycle's charge after en less the second's, the code switched from 4
                       to N 16 ns before en (magnitude)
kick_edge_fc           the same with the code switched from 4 to 12 on the enable edge
pulse_codeN_fc         the second cycle's charge, one reset pulse of the PFD in lock (positive
                       into vctrl), and pulse_edge_fc the same in the third run
=====================  ===========================================================================

The runs step at 2 ps at most. The pump's charges are far under chgtol, so ngspice never
narrows the step by itself, and the charge rests on the step limit alone. At 3 ps the kick moved
by 2 % at tt and 3.5 % at ff in the earlier form of this case, while 2 ps gave a 1 ps run's kick
and pulse charges within 0.5 %.

Results
-------

Schematic, from ``signoff sim signoff/loupe_lock.toml pump`` with ``--corner tt`` (``--out
build/d3_pump_tt``), ``--corner ss`` (``build/d3_pump_ss``, whose run of the row
pump_mismatch_low_passives gives the column of R and C at -20 %), ``--corner ff``
(``build/d3_pump_ff``) and ``--corner ss --at temp=-40`` (``build/d3_pump_sscold``), and
``signoff sim signoff/loupe_lock.toml pump_start --corner C`` (``build/d3_pstart_C``), on the
cell with degenerated arrays and the compensation zero. The machine ran six to ten other
simulations beside these, so the times are high. The crossing of fast parts with 100 C and
0.665 V is in the crossings run.

=======================================  =======  =======  =======  =========  =========
figure                                   tt       ss       ff       ss, R and  ss, -40 C
                                                                    C -20 %
=======================================  =======  =======  =======  =========  =========
mismatch, worst of codes 4 to 12 (%)     0.046    0.203    0.066    0.408      0.074
code with the worst mismatch             12       12       9        12         7
pump current at code 4, 0.35 V (uA)      19.7     16.3     24.5     21.2       15.9
pump current at code 12, 0.35 V (uA)     58.8     48.6     73.1     63.0       47.4
amplifier settling, code 12 (ns)         0.80     1.51     0.42     0.74       0.86
amplifier settling, code 4 (ns)          0.47     1.07     0.27     0.99       0.46
follower overshoot, code 12 (%)          0.0      0.0      0.0      0.0        0.0
follower overshoot, code 4 (%)           2.0      2.0      1.7      4.2        1.9
follower settling, code 12 (ns)          1.93     3.28     1.07     1.59       2.42
follower settling, code 4 (ns)           1.72     2.89     0.98     2.01       2.19
kick, code switched 16 ns ahead (fC)     0.00011  0.00015  0.00061  not run    not run
kick, code switched on en (fC)           0.0070   0.014    0.0053   not run    not run
settled pulse charge, code 8 (fC)        -0.058   -0.078   -0.032   not run    not run
settled pulse charge, code 12 (fC)       -0.123   -0.146   -0.095   not run    not run
pump bench, analysis time (s)            51.4     40.1     40.9     38.8       42.3
pump start bench, analysis time (s)      257.6    316.1    310.4    not run    not run
=======================================  =======  =======  =======  =========  =========

The present cell, with double slices for bits 3, 1 and 0, gave the same mismatch (with R and C
at -20 % as well), amplifier settling and kick figures to the digits shown at tt, ss and ff in
the clean-clone CI run of ddae5cf; the table's other columns were not run again.

Before the degeneration (the cell of 43600fe, the same benches) the pump gave 0.018, 0.062 and
0.031 % at tt, ss and ff, 0.157 % with R and C at -20 %, 20.2, 17.3 and 24.4 uA at code 4, and
amplifier settling of 2.03, 2.32 and 1.39 ns at code 4. The resistors take 40 mV of the arrays'
headroom, so the mismatch at the top codes grows at ss, where the switches drop most, but stays
a fifth of the 2 % row. The code 4 current falls by 2.5 % at tt and 5.6 % at ss. With the zero,
code 12 is now the slower code for the amplifier at every corner but ss with R and C at -20 %.

The settled pulse charge with the PFD is -0.058 fC at code 8 and -0.123 fC at code 12 at tt,
-1.5 and -2.1 ps of static phase error at the 39 and 59 uA of those codes; the pfdcp bench
judges the static phase error at code 4.

The pump draws its current from the supply at any code whether en is high or low. Before the
degeneration, at code 12 and 0.35 V, on its own supply, it took 135.6 uW at tt and 171.9 uW at
ff (operating points,
``build/study/power_*``), against 111.3 and 141.1 uW for the cells of adb4aac and 0.2 mW
allowed: the local stage draws 20 uA more and the follower's sink 15 uA more at code 12.

The filter cell carries a wire load on its C1 node, as every other local net does. Filter
bench figures, schematic, from ``signoff sim signoff/loupe_lock.toml filter --corner C`` and
``python3 -m loupe_lock.crossings run --bench filter`` on the cell with that load, at the
default reltol (worktree ``benchload`` before its first commit):

=======================================  =======  =======  =======  =========  ============
figure                                   tt       ss       ff       ss, -40 C  ff, 100 C,
                                                                               0.665 V
=======================================  =======  =======  =======  =========  ============
preset source resistance (ohm)           1902     2617     1384     2390       1672
preset level (share of VDD)              0.426    0.398    0.447    0.425      0.415
leakage with the preset off (nA)         0.063    0.571    0.076    0.040      0.522
=======================================  =======  =======  =======  =========  ============

With every wire load doubled (0.30 fF) the filter's figures were unchanged to the digits shown,
on the cell before C1's wire load. With slow parts cold the bench's operating point needs more
Newton iterations a gmin step and a lower gmin floor (see the note Crossings, Misses and their
fixes). Passives against transistors are not run for the filter through signoff.

Turn-on kick
------------

A kick of charge q on the filter moves the loop as a phase error of q / Icp held for one cycle
would, so the same charge matters most at code 4 and the slow corner, where Icp is 17.2 uA. We
bound the kick by the charge that the static phase error limit (15 ps) is worth there:
15 ps x 17.2 uA = 0.26 fC, rounded down to 0.25 fC. A start that meets it disturbs the loop by
less than the phase error that the specification allows in lock. The earlier form of the case,
with the code held and the bench's own inverters pulsing the switches, gave at most 0.0006 fC,
while the earlier cell gave 7.9 fC in it at tt, and each intermediate attempt below gave 0.4 to
0.5 fC. That form could not see the code being loaded, which the controller then did on the
edge that raised cp_en, so the case now loads it and takes the switches from the PFD.

With the code loaded 16 ns ahead the kick is at most 0.00064 fC (ff), and on the enable edge
itself at most 0.013 fC (ss), both far under the bound. The present pump never turns off, so
loading the code only shares the parked bit lines' charge with ``pg`` and ``nb``, and the
switches send the arrays' current to ``dump`` until the PFD's first pulse, 3 ns after en. The
lines recover well within that. After a switch from 4 to 12 with the switches off (scripts
outside sign-off, ``build/study/lead_*``), ``nb`` dipped by 8 mV, ``pg`` moved by 4 mV, ``dump``
by 12 mV and ``rep`` by up to 56 mV, and every one of them was back within 0.1 mV of its final
level 4.1 ns after the switch, for 4 to 8 and 4 to 12, at tt and at ss with -40 C. Nothing was
left 16 ns on. One reference cycle of lead would do for this pump, and four leave room for a pump
whose lines settle more slowly, at no cost in lock time worth counting.

The loop bench's settling run enables the pump 10 ns after the supply ramp, which is sooner than
the pump's own start: ``pg`` comes down from the supply at the amplifier's slew rate and reaches
its level about 15 ns after the ramp at tt. A deck outside sign-off that starts like that run
(bias, PFD, pump and filter on transistors, ideal reference and feedback edges with the feedback
50 ps late, supply ramped in 1 ns, en at 10 ns, code 7, tt) shows the difference. With the
earlier cell vctrl jumped from 0.356 to 0.380 V at the first pulse (16 fC on C2). With the cell
before the follower (not rerun since) it fell by 2.6 mV at the first pulse, where ``pg`` was
still 50 mV high, and then rose by 1.5 mV a cycle, as the 50 ps error asks. In the product the
bias wait (100 ns) comes first.

Fewer instances
---------------

Every run that holds the pump pays for each of its transistors: in a 40 ns piece of the loop
bench's settling run (``perf record`` of ngspice, ``build/prof``) two thirds of the CPU went to
the kit's BSIM-CMG model code and a seventh to the maths library that it calls, a cost that goes
with the instance count whatever a device's current. With single slices throughout the arrays
held 240 of the pump's 421 transistors, 176 of them in slices that code 4 leaves off. Bits 3, 1 and 0 are now double slices (see the first section), and the two
tails are wide instances. The pump holds 324 transistors, and the settling run's cells (bias,
PFD, pump, filter and drivers) 97 fewer out of about 630.

By hand at tt (schematic, ``signoff sim`` of each bench, on a machine shared with three to
seven other simulations, so the CPU figures move by up to a third with the load):

=================================  ======================  ======================
figure                             cell of 70f5884         present cell
=================================  ======================  ======================
pump_mismatch (%)                  0.04598                 0.04596
pump_mismatch_low_passives (%)     0.06993                 0.06995
pump_settle (ns)                   0.8029                  0.8030
pump_kick (fC)                     0.000113                0.000113
spe_worst_ps, pfdcp, 30 seeds      7.76                    6.54
spe_sigma_ps                       3.15                    3.04
icp_weakest_share                  0.824                   0.817
follower-seeds, ss -40 C, worst    7.07 %, 2.86 ns         2.07 %, 2.65 ns
overshoot and settling
=================================  ======================  ======================

The cell of 70f5884 ran from a checkout of that commit beside the present one. The mismatch
figures for it are those of the clean-clone CI run of ebe0272, whose cells are the same. They
come from different draws, since each seed's offsets go to the devices in
netlist order and the netlist changed. Its follower figures are from ``make follower-seeds`` on that
checkout (``build/follower_base_sscold.out``), the present cell's from ``build/follower/B_ss_-40``. The CPU of the loop bench is in the Loop bench note.

Design failures met
-------------------

**Ringing of the replica loop after degeneration.** With the arrays' source resistors in and
200 fF alone on ``pg``, the amplifier took 3.20 ns to settle after the 50 mV step at ss (code 4,
``signoff sim signoff/loupe_lock.toml pump --corner ss``, ``build/d1_pump_ss``) against 2.32 ns
before, and 4.10 ns at ss and -40 C in a deck of the bias cell and pump alone
(``build/study/step_*``), where ``rep`` rang with a period of about 1 ns. The degenerated replica
sink and source raise the impedance of ``rep``, which brings its pole down to the loop's
crossover. A smaller capacitor, 130 fF, made it worse (3.52 ns at ss and 4.71 ns at ss and
-40 C, ``build/d2_pump_*``). With 2 k in series with the 200 fF the step settles without
ringing, in 1.51 ns at ss and 0.86 ns at ss and -40 C (code 12 the slower, ``build/d3_pump_*``).
The deck alone gave 1.06 and 0.44 ns with 2 k, and 1.82 and 1.34 ns with 1 k.

**Follower ringing on a strong up array.** With a fixed 15 uA sink the follower's sources
carried 15 uA less the arrays' difference. At ss and -40 C the nominal step overshot by 24 %
at code 4, and on each of the three seeds with the strongest up array at codes 4 and 12 the
follower rang for the whole 10 ns after the step, up to 178 % at code 12 (``make
follower-seeds``, ``build/follower_base_sscold``). The attempts, with a current into ``dump``
standing in for the difference, are in the second table under Stability. The sink now grows by
1.25 uA a code step and 2 k sits in series with the Miller capacitor, and the worst of the
present cell's seeds overshoots by 11 %.

**A kick case that could not see the code.** The charge-at-enable case held the code and pulsed
the switches from the bench's own inverters, so it read 0.0006 fC whatever the code lines did,
while the controller loaded the code on the edge that raised cp_en. The case now loads the code
with the controller's lead and takes the switches from the PFD (see Turn-on kick).

**Amplifier output range.** The first amplifier had an NMOS and a PMOS input pair, each a
five-transistor stage, with their outputs tied at ``pg``. The PMOS half cannot lift its output
above its own tail node, which is about 0.2 V above vctrl, so at low vctrl ``pg`` stayed at
0.43 V and ``rep`` ran 37 mV above vctrl. The mismatch was 4.5 % at 0.2 V, tt. The NMOS pair
alone, with two-fin slvt instances, works from 0.2 V, and it now sets ``pg`` without a PMOS
pair.

**Amplifier headroom at the top.** A two-stage version with stacked PMOS loads lost its
first stage at 0.5 V, because the stack left the input pair under 0.05 V (2.55 % at tt).
With slvt loads the DC mismatch fell to 0.13 %.

**Oscillation of the replica loop.** The two-stage amplifier with a 100 fF Miller capacitor
oscillated in transient with a period of about 5 ns, ``rep`` swinging from rail to rail. The
replica node adds a gain of about twenty and a pole of its own, so two amplifier stages leave
no phase margin. The amplifier is now one stage with its dominant pole on ``pg`` (200 fF). It
then settled within 1.3 ns after a 50 mV step at tt and ss.

**Slewing at turn-on.** With ``pg`` pulled to the supply while off, the 5 uA tail slewed it
for 17 ns after enable, and the loop took a kick from the down current alone. The code lines
were then gated by the enable, and ``pg`` was held while off at the gate voltage of one array
source run as a diode. The amplifier later turned out to pull that hold down (see the turn-on
kick below).

**Mismatch at ss, top of range.** The single-stage output cannot go below its tail node, and
at ss with 0.5 V the lvt sources needed ``pg`` under that level (3.7 % at code 12). The
sources are now slvt, which lifts ``pg`` by about 0.1 V, and the mismatch at ss was 0.85 %.

**Preset leakage at 100 C.** The divider's tap floats while the preset is off, and the first
rail switches leaked 2.7 nA more from the supply than to ground at ss, all of it through the
tap switches into the filter. Single rvt rail switches with twice the fins on the NMOS brought
ss to 0.29 nA, but the crossing of fast parts, 100 C and 0.665 V then gave 1.30 nA, from the
NMOS side at vctrl = 0.55 V. The rail switches are now stacked rvt pairs (16 and 28 fins), and
the worst of the corners and that crossing is 0.57 nA.

**Operating point of the pump when off.** With the arrays and the amplifier's tail off, the
pump's output, replica and tail nodes had no path but leakage, and at -40 C the operating point
of any deck holding the pump off failed to converge. Those nodes were then parked at ground
while the pump was off. The pump now stays biased, but at code 0 its arrays are still off, and
an operating point of the idle pump at code 0 (as the loop bench takes for its line levels)
again failed at ss and -40 C with ``dump`` left floating. Tied to vctrl while idle, ``dump``
drained the filter after a supply ramp, while ``pg`` was still on its way down from the
supply (vctrl fell by 80 mV in 4 ns at tt, code 7, with no preset). It was then tied to
``rep`` while idle, and the operating point converged at tt, ss, ff and at ss with -40 C and ff
with 100 C and 0.665 V. The follower now drives ``dump`` at every code, the tie and the pump's
enable inverter are gone, and the idle operating point converges without them (see Dump
follower above).

**Follower's operating point in a held-on check.** With the follower's second stage free to run
to the supply, the pump bench's DC sweep at ff (-40 C) failed its operating point at code 9 with
dn held on (``build/pump_pump_ff``, and the clean-clone run of the cell without the clamp). The
idle up array drove ``dump`` to the supply, ``bo`` went to the supply with it, and Newton
started from the up-held sweep's last point failed, with gmin and source stepping too. A cold
operating point of the same state converged, and 50 gmin and source steps instead of the
default did not help. The rvt diode from ``bo`` to ``bd`` keeps ``bo`` within a threshold of
``bd``, and the bench then ran at ff, at ss with -40 C and at ff with 100 C and 0.665 V.

**Offset of the follower.** With eight input instances a side and four two-fin loads a side the
follower kept ``dump`` 7.0 mV rms from vctrl (worst 21.1 mV over 30 seeds at tt), and with
offsets on the follower alone the zero-charge offset spread by 2.0 ps rms. Sixteen input
instances and eight one-fin loads a side, at the same current, took it to 5.1 mV rms.

**Headroom with low passives.** With R and C at -20 % the bias carries 1.25 times its current,
and at ss (0.665 V, 100 C) the 8-fin slvt up switches dropped 94 mV at code 12 with vctrl at
0.5 V. That left the source 71 mV, and ``pg`` had to fall to 0.43 V, within 80 mV of the
amplifier's tail, where the amplifier lost its gain. The replica's offset grew to 4.7 mV and
the mismatch to 2.18 % at 0.5 V, which the present bench also reads for the earlier cell. The
earlier bench did not show it. It ran codes 4 and 12 at the three corners only, and its 5 mV
sweep from 0.1 V ended the window at 0.495 V by rounding, where it reads 1.66 % at this
crossing. The bench now judges the window through a mask with a margin on the sweep's points.
The attempts, each a DC sweep of the cell alone at that crossing and code 12:

=============================================================  ===============  ===============
cell                                                           mismatch at      2 % reached at
                                                               0.5 V (%)
=============================================================  ===============  ===============
earlier cell (8-fin slvt switches, one-fin sources)            2.18             0.50 V
two-fin sources only                                           1.07             0.54 V
16-fin slvt switches of both types, one-fin sources            0.29             0.53 V
two-fin sources and loads, 16 fins on the strong side, slvt    0.02             over 0.55 V
the same with the strong side lvt (present cell)               0.09             over 0.55 V
=============================================================  ===============  ===============

The two-fin sources alone lifted ``pg`` above the amplifier's node ``an`` and left a systematic
offset of 2 to 3 mV, which gave 0.58 % at 0.2 V. Loads of two fins put ``an`` back beside
``pg``.

**Switch leakage at 100 C.** With the 16-fin switches as slvt, the pump bench read 1.11 % at ss
and 0.97 % at ff, 100 C, 0.665 V, both at code 4 and 0.2 V (0.85 % at ss for the earlier cell).
With down held on, the idle up array steers into ``dump``, which rises to the supply, and the
off up switch then leaks into vctrl across 0.46 V (about 0.2 uA at ss, judging by the
mismatch). In lock ``dump`` sits at vctrl and no such leak flows, but the held-on check is the
one that the mismatch row judges. The 16-fin halves are now lvt, which gives 0.38 % at ss and at
that crossing.

**Turn-on kick.** In the lock transient at tt vctrl jumped by about 40 fC onto C2 soon after en
rose. In the pump bench the earlier cell gave 7.9 fC at code 4 and 7.6 fC at
code 12 (tt), while en rising with no pulse at all put only 0.08 fC on a held vctrl at code 12.
The cause was the off state. The amplifier's tail node was parked at ground while the input
pair's gates sat at vctrl, so the pair conducted from ``pg`` into the parking switch and pulled
``pg`` from its hold level of 0.48 V down to 0.17 V, and the hold node itself to 0.23 V. After
en rose, the 5 uA tail took 11 ns to slew ``pg`` back through its 200 fF, the sources meanwhile
carrying several times their current, and ``dump`` sat near the supply, so the first pulse met
a pump far from its balance.
The attempts, each the kick at code 4 and tt with vctrl held by a source and the present sources
and loads (16- and 8-fin slvt switches):

=============================================================  ===========
cell                                                           kick (fC)
=============================================================  ===========
tail parked at the supply instead of ground                    0.54
the same, with ``dump`` and ``rep`` parked at vctrl            0.41
pump kept biased while off, ``dump`` tied to vctrl             under 0.001
=============================================================  ===========

With the tail parked at the supply ``pg`` kept its hold level, but the start of the replica
loop remained: the hold level sat 7 mV under the working ``pg``, and the code lines, parked at
the rails, shared their charge with ``pg`` and ``nb`` when they were switched in. ``rep``
overshot by 90 mV and ``dump`` followed it into the first pulse. The pump is now never turned
off, and the hold circuit, the enable gating of the code lines and the parking of the tail
and ``rep`` are gone. The present cell gives 0.0001 to 0.0006 fC in the pump bench.
