Oscillator, bias and output buffer
==================================

The output clock comes from a five-stage current-starved ring. Its starving current is the sum
of a band current, made of 5 uA units on the bias cell's line, and a current set by ``vctrl``
through a resistor-degenerated device. Both go as 1/R, so the band ladder and Kvco follow the
bias cell and the loop filter's resistor together. The ring's output tap drives a three-stage
inverter buffer into the 50 fF clock load, and a second tap on another stage drives the
prescaler.

Bias cell
---------

The bias cell adds two currents of 2.5 uA each. A beta multiplier (K = 8, 8-fin devices near
weak inversion, R1 = 26 k) gives a current that rises with temperature, and a Vgs/R core (the
Vgs of a 4-fin device held across R2 = 92 k by a follower) gives one that falls. Four copies
of each are summed into four diode-connected units, so ``ibn`` carries 20 uA and any unit on
the line conducts 5 uA. Four units rather than one charge the ring's 3 pF band line within
the bias wait (see Band line below). One NMOS unit feeds a PMOS unit diode for ``ibp``.

Each core has its own start-up. A six-high rvt pull-up and a 16-fin detector on the core's NMOS
gate form an inverter that trips well below the operating point, and while its output is high
a kick device pushes current into the core. In operation the detector's output sits below
0.1 V and the two pull-ups pass 2.5 uA together at tt (5.8 uA at ff and 100 C). The kick of
the Vgs/R core goes into the resistor node, in parallel with the follower, so the detector
sees the current that the kick adds.
With ``en`` low both cores and both lines are held off by switches.

The unit current was checked on a scratch deck of the bias cell alone, with a unit at 0.35 V
on ``ibn`` and the enable stepped 5 ns after the supply.

=====================  =======  ======  ===========  ====================
process, supply        temp     rscale  unit (uA)    at 10 ns after en
=====================  =======  ======  ===========  ====================
tt, 0.70 V             25 C     1.0     5.00         99.5 %
tt, 0.70 V             -40 C    1.0     4.70         99.9 %
tt, 0.70 V             100 C    1.0     5.33         97.7 %
tt, 0.70 V             25 C     0.8     6.27         100 %
tt, 0.70 V             25 C     1.2     4.16         95.2 %
ss, 0.665 V            100 C    1.2     4.40         89.6 %
ff, 0.735 V            -40 C    0.8     5.95         100 %
ss, 0.665 V            -40 C    1.2     3.89         95.1 %
ff, 0.735 V            100 C    0.8     6.77         99.9 %
=====================  =======  ======  ===========  ====================

Every case is within 0.1 % of its final current 20 ns after the enable. The unit current
times rscale stays within 5.0 +- 0.5 uA at every process and temperature. Over -40 to 100 C
at tt it moves from 4.70 to 5.33 uA, so the compensation leaves about +0.09 %/K.

Ring
----

The control current flows into a PMOS diode made of two copies of a ring stage's source, so
each stage carries half of it. A PMOS copy feeds the NMOS diode for the stages' sinks. The
current has three parts, all sunk from the PMOS diode. A unit is the bias cell's 5 uA, and the
ladder is built of stacked pairs of 3-fin devices (three units), with 4-fin pairs in the groups
that need them.

=============  ==============================  ==========================================
part           devices                         current at tt
=============  ==============================  ==========================================
fixed          36 units, enabled by en         180 uA
band bits      6, 14, 28 and 56 units          30 and 40 uA per step, in turn, with en
V-to-I         slvt, 51 fins, 2.35 k           17 uA at 0.2 V to 110 uA at 0.5 V
=============  ==============================  ==========================================

The least significant bit is two pairs, so no step of the ladder rests on a single instance.
Bit 1 is 14 units rather than 12, and bits 2 and 3 double it. The steps then alternate between
6 and 8 units, and the 15 steps span 104 units instead of 90. With a fixed group of 36 units
the range reaches far enough past 3.0 and 4.5 GHz at the passive crossings for a part whose
ring runs fast or slow by mismatch (see Rows and targets and the note Mismatch benches). Each
group has its own slvt switch with two fins a unit, so every group sees the same small drop.
The V-to-I device is slvt and wide so that it still conducts at 0.2 V, and its gain is close
to 1/R because the degeneration is several times 1/gm. Its span over 0.2 to 0.5 V is 92 uA at
tt and 75 uA at ss (R + 20 %), the same within 1 % in band 0 and band 15 (operating points of
the bias and ring cells with ``fast`` low).

Each stage is an inverter of 116 fins between a stacked PMOS source and a stacked NMOS sink of
2 x 192 fins. The PMOS diode is eight stacked pairs of 48 fins, and the copy and the NMOS
diode are four pairs of 96 fins, so each has the fins of two stages but averages the offsets
of more instances. A diode's offset moves every stage at once, which is why these three were
split and the stages were not. Every mirror branch is degenerated by a resistor at its rail,
150 ohm a stage's worth of fins on the PMOS side and 300 ohm on the NMOS side, scaled by
``rscale`` so that the drop is the same at every passive corner. The PMOS side's drop comes off
the gate line ``vp``, and the V-to-I device below it needs about 0.1 V across it, so it is held
to half the NMOS side's. Together these halve the ring's frequency spread from threshold offsets (see the
note Mismatch benches). The sources and the diodes are slvt, which lifts the PMOS gate line by
about 60 mV and leaves the V-to-I device and the band units room to stay saturated at
0.665 V. The stacks double the sources' length, which lowers their flicker, and the ring is
only lightly starved, with its range set by the band current.

The degeneration also speeds up the top bands. A stage device carries no current at the start
of its edge, so its resistor drops nothing and the device sees the whole gate drive of the
degenerated diode. That extra drive grows with the current, so on the former ladder band 15 at
0.5 V rose from 6.52 to 7.21 GHz at tt while band 0 at 0.2 V moved by 1 %, and Kvco rose by
about 15 %.

The sizes come from the jitter. The ring's stage devices and its control path each set about
half of it, and both are thermal noise, whose power relative to the current falls as the
current rises. So every device that carries the control current is three times as wide as in
the first ring (64-fin sources, 36-fin inverters, 16 units of fixed current, 10 uA steps and
7.5 k), with three times the currents and a third of the V-to-I's resistor, which keeps the
tuning curves and lowers both noise powers by about three. The ring takes about 1.0 mW at
4.5 GHz at tt instead of 0.36 mW. The taps and the wire loads on the ring's nodes did not grow,
so inverters of 108 fins ran 8.9 % faster in every band, and 116 fins bring the bands back to
within 0.9 % of the first ring at tt (117 fins gave -0.4 %).

Every stage drives a tap inverter of 4/5 fins. The tap of stage 4 is ``out`` and that of
stage 2 is ``tap``. The taps of stages 0, 1 and 3 drive dummy inverters equal to the buffer's
input. With ``en`` low the band bits are taken off their switches (a transmission gate and a
pull-down on each), the V-to-I is opened at its foot, the PMOS gate line goes to the supply
and the ring's nodes are held at alternate levels. The band line stays on ``ibn``.

Band line
---------

The band units' gate line ``vb`` is ``ibn`` through Rlp = 2.5 Meg onto Clp = 3 pF, a pole at
21 kHz (15 kHz at ss and 33 kHz at ff with their passives). The line moves every stage at
once, with a df/dV of 26 to 50 GHz/V, about fifteen times Kvco. Above the pole the resistor's
noise on ``vb`` is 4kT/(R (2 pi f C)^2) and the bias cell's noise is divided by
(2 pi f R C)^2, so the resistor's share of the jitter goes as df/dV / (C sqrt(R)). We hold C
to 3 pF, because the bypassed line must charge within the bias wait. R would be larger for
noise, but the gate leakage of the band units flows through it (see below), and 2.5 Meg keeps
the shift within its row.

While ``fast`` is high a 16-fin slvt PMOS shorts the resistor (0.5 to 1 k at 0.4 V), so the
line follows ``ibn`` through the bias wait and the search. The bypass is driven by ``fast``
alone, and a disabled ring is turned off at its band switches rather than by grounding the
line. The line therefore charges during the bias wait whether or not the ring is enabled yet,
and a disabled ring draws no band current while the bias is on. Its supply then carries only
the leakage of the slvt band switches, 2.2 uA at ss and 4.3 uA at ff and 100 C at band 8 (the
ring's supply current at the end of the start-up run), against 1.5 and 2.5 uA when the off
state grounded the line.

Nothing on ``vb`` conducts to a rail, because a leak I there moves the ring by I R df/dV when
``fast`` falls. What remains is the gate leakage of the band unit devices, 280 fins in all,
and the bypass's own leakage. At ss a 1-fin lvt device with its gate at 0.4 V leaks about
0.06 pA with its drain high and 0.14 pA with its drain at ground, so the units of a group
that is switched off leak more than those that conduct, and band 0 shifts the most. The
bypass is a PMOS alone, since an NMOS half of the same size added 13 pA from ``vb`` to
ground. The shift below is ``line_shift``, an operating point of the bias and ring cells with
``fast`` low. It holds about -2 uV from the 1 Tohm shunt that the simulator puts on every
node.

=========================  =======  =======  =======  ==========  =================
vb - ibn (uV), fast low    tt       ss       ff       ss, -40 C   ff, 100 C, 0.665 V
=========================  =======  =======  =======  ==========  =================
band 0, vctrl 0.2 V        -44.9    -107.8   -17.2    -28.5       -61.9
band 8, vctrl 0.35 V       -36.0    -84.0    -12.3    -23.9       -46.5
band 15, vctrl 0.5 V       -28.3    -64.7    -9.5     -20.5       -32.9
=========================  =======  =======  =======  ==========  =================

The row ``line_shift`` reads band 8, where ss gives -84 uV against 100 uV (-89.7 uV with R and
C at -20 %). Band 0 at ss goes past 100 uV and moves the ring by about 3 MHz, which the model's
lock tuning carries. When ``fast`` falls, the bypass's gate charge lifts ``vb`` by a
further 66 uV at tt, 53 uV at ss and 92 uV at ff (a transient of the start-up deck with
``fast`` falling at 400 ns, ring held off, measured with the 5 Meg line). That kick is charge
on Clp and does not depend on R. It decays with R C, now 7.5 us at tt, and the loop follows
that drift of at most 4 MHz.

With the bias enabled into the bypassed line (the bench's start-up run), ``vb`` comes within
0.1 % of its final value 147 ns after the enable at tt, 223 ns at ss and 90 ns at ff, and in
208 ns at ss and -40 C and 99 ns at ff, 100 C and 0.665 V. The bias wait is 300 ns. The four output
units of the bias cell charge the line with 20 uA, and their 1/gm (4.8 k at tt, 6.2 k at ss)
with the bypass sets the last time constant, about 25 ns at ss. The band units load the line
with their gates alone, so the running ring does not change this. The same run at tt with the
ring enabled at the bias enable and oscillating (2 ps steps, 15 minutes of one core) settled
in 146.2 ns, as with the ring held off, with 0.35 uV of ripple left on ``vb``.

The line's share of the jitter is the noise on ``vb`` from ``line_noise`` (the bias cell, the
low-pass with its resistor and the ring's gate load, fast low) times ``line_gain`` squared,
divided by (2 pi f)^2 and by the squared magnitude of 1 + L, integrated from 1 to 100 MHz
and divided by 4 GHz. The model bench prints it as ``jitter_line_ps`` at the lock point of
N = 16 (see the note Jitter estimate). The resistor gives nearly all of it, so halving R
raised it by about the square root of two.

========================================  =========  =========  =========
line's share, schematic                   tt         ss         ff
========================================  =========  =========  =========
df/dV of the line, band 8 (GHz/V)         37.0       30.7       42.7
band at N = 16, lock point (V)            7, 0.273   7, 0.259   6, 0.373
jitter, 1 to 100 MHz at 4 GHz (ps rms)    0.80       0.67       0.88
with Rlp = 5 Meg, first ring (ps rms)     0.57       0.53       0.69
========================================  =========  =========  =========

The figures are from ``signoff sim signoff/loupe_lock.toml model --corner C --out
build/ring_model_C_c`` and, for df/dV, the oscillator bench
runs of the Results section. With the resistor shorted, the bias cell's own noise gave about
18 ps at every corner in an earlier calculation with the first ring.

Buffer
------

The buffer is three inverters of 4/5, 12/15 and 40/50 fins (NMOS/PMOS), a fanout of about
three. The PMOS devices are a quarter wider, which gives equal edges of about 16 ps on 50 fF
at tt.

Oscillator bench
----------------

``python3 -m benches.vco`` runs the bias cell into the ring's ``ibn``, the ring's ``out``
into the buffer with 50 fF on its output, and the ring's ``tap`` into the prescaler, which
drives an inverter as the counter's clock input. Every block has its own supply source, so
its power is measured alone. The enables, ``fast`` and the band bits come through inverters
from the bench supply, and ``vctrl`` through 1 k from a source. ``fast`` is held high, so the
band line follows ``ibn`` at once and every run starts from a settled operating point.

Each band is one trap transient that steps ``vctrl`` through 0.2, 0.35 and 0.5 V. Each step
gets a window of 0.12 ns to settle and then two periods of the buffered output, measured at
mid supply. The ring starts from alternating levels and its period is steady to 0.01 ps from
the first cycle, so no longer settling is needed. The maximum step is 2 ps, which is 75 to
240 steps a cycle. Larger steps abort on ASAP7 (see below), and a run at 0.5 ps differed by
0.17 % in frequency. The operating point at the start of each run is given a guess of 0.4 V on
``ibn`` and on ``vb`` (the latter plus any offset put on the line).

The bench then runs band 8 at 0.3 and 0.4 V for Kvco, band 8 at 0.35 V with the band line
offset by -2 and +2 mV for its df/dV, an operating point of the bias and ring cells with
``fast`` low for the line's shift, the band and control voltage that give 4.5 GHz for the
duty cycle and the block powers, and a start-up of the bias cell. The start-up run holds the
ring off, so it can take 50 ps steps, and runs 500 ns. A disabled ring leaves its line on
``ibn``, and ``fast`` is high, so the run charges the ring's own line capacitor through the
bypass as the bias wait does. It writes ``tuning.csv`` to the run folder, and ``--plot FILE``
draws the tuning curves of every band. A corner takes about three minutes of one core.

Other benches import the same runs from the bench module:

==================================  ===========================================================
function                            returns
==================================  ===========================================================
``frequency``, ``tuning_curve``,    ring frequency at one point, one band's curve, every band
``table``
``line_gain(context, band)``        df/dV of the band line in Hz/V, at 0.35 V, from +-2 mV
``line_shift(context, band, v)``    ``vb`` - ``ibn`` in volts, operating point with ``fast`` low
``line_noise(context, band, v)``    (Hz, V^2/Hz), one-sided noise on ``vb`` from ``.noise``,
                                    100 kHz to 1 GHz, 20 points a decade, ``fast`` low
``line_settle_ns(context)``         bias enable to ``vb`` within 0.1 % of its final level
==================================  ===========================================================

The ring has one operating point with ``fast`` low, every stage near its trip level, so it is
static in ``line_shift`` and ``line_noise``. Both are solved from a guess of 0.4 V on the line
and half the supply on the ring's nodes, and the operating point uses tighter tolerances than
ngspice's default (reltol 1e-6, abstol 1e-15 A), because the leakage on ``vb`` is only a few
picoamperes. ``line_noise`` leaves the solver at its default, Sparse 1.3, because ``.noise``
fails under KLU, and it fails on a missing, garbled or too narrow spectrum.

========================  =================================================================
figure                    meaning
========================  =================================================================
fmin_ghz                  band 0 at 0.2 V
fmax_ghz                  band 15 at 0.5 V
overlap_min_pct           worst (top of band b - bottom of band b+1) / top of band b
kvco_ghz_per_v            band 8, from 0.3 to 0.4 V
kvco_band_min/max         smallest and largest mean gain of a band from 0.2 to 0.5 V
fine_span_steps_min       smallest span of a band from 0.2 to 0.5 V in its own band steps
dfdv_line_ghz_per_v       band 8 at 0.35 V, df/dV of an offset on the band line, fast high
line_shift_uv             band 8 at 0.35 V, ``vb`` - ``ibn`` with ``fast`` low
duty_pct, ring_mw, ...    at the band and vctrl that give 4.5 GHz, buffer loaded
unit_ua                   a unit on ``ibn`` at 0.35 V, at that same point
bias_start_ns             enable to the bias cell's ``pg`` and ``pc`` within 2 % of final
bias_off_na, bias_on_uw   bias supply before the enable and after settling
line_settle_ns            enable to ``vb`` within 0.1 % of final, ring held off, fast high
========================  =================================================================

Results
-------

Schematic, from ``signoff sim signoff/loupe_lock.toml vco --corner C -j 1 --out
build/match_vco_C_c`` on the ring with degenerated mirrors and the ladder of 36 fixed units.

=========================  =========  =========  =========
figure                     tt         ss         ff
=========================  =========  =========  =========
fmin_ghz                   1.626      1.679      1.592
fmax_ghz                   7.212      6.445      7.584
overlap_min_pct            7.27       4.32       9.41
kvco_ghz_per_v (band 8)    2.86       2.34       3.15
kvco, least band mean      2.62       1.54       2.77
kvco, largest band mean    2.87       2.47       3.73
fine_span_steps_min        2.56       2.24       2.76
dfdv_line_ghz_per_v        42.3       32.6       49.5
line_shift_uv              -36.9      -86.9      -13.4
4.5 GHz at band, vctrl     7, 0.47    8, 0.37    7, 0.47
duty_pct                   49.87      49.58      50.04
ring_mw                    0.997      0.837      1.257
buffer_mw                  0.132      0.118      0.147
bias_uw                    26.4       21.9       33.3
unit_ua                    5.00       4.40       5.95
bias_start_ns              8.0        13.1       4.2
bias_off_na                12.5       129        1.25
line_settle_ns             147        223        90
cpu_s                      185        173        181
=========================  =========  =========  =========

Against the ring of single-instance mirrors and 43 fixed units (clean-clone CI run of adb4aac),
fmin fell from 1.948, 2.001 and 1.922 GHz at tt, ss and ff, fmax rose from 6.519, 6.371 and
6.599 GHz, and Kvco at band 8 rose from 2.48, 2.21 and 2.69 GHz/V. The smallest band mean of
Kvco at ss fell from 1.85 to 1.54 GHz/V, because at the top bands the PMOS side's drop leaves
the V-to-I device little room, and the fine span at ss fell from 2.56 to 2.24 steps. The bands
whose gain falls most (10 to 15) start above 4.7 GHz at ss, past the highest lock frequency of
4.5 GHz. The model's lock points and its Kvco at
lock are in the note Jitter estimate.

The crossings and the doubled wire loads (``wire`` = 0.30 fF) follow, from the runs that the
rows range_high_cold and range_high_wire2x add to the corner runs above and from
``build/match_vco_ss_lowrc_c`` (``--corner ss --at rscale=0.8 --at cscale=0.8``) and
``build/match_vco_ff_highrc_c`` (``--corner ff --at rscale=1.2 --at cscale=1.2``). The crossing of
fast parts at 100 C and 0.665 V was not run on this ring; on the ring before it gave fmin
2.367 and fmax 7.525 GHz, far inside the range.

=========================  ==============  ==============  ==============  ==============  ==============  ==============
figure                     ss -40 C        ss R C -20 %    ff R C +20 %    tt 2x           ss 2x           ff 2x
=========================  ==============  ==============  ==============  ==============  ==============  ==============
fmin_ghz                   1.571           2.492           1.063           1.617           1.667           1.585
fmax_ghz                   6.656           8.010           5.151           7.196           6.419           7.580
overlap_min_pct            7.44            2.47            10.12           7.27            4.32            9.42
kvco_ghz_per_v (band 8)    2.83            2.51            2.22            2.85            2.34            3.15
kvco, least band mean      2.46            1.16            1.91            2.62            1.53            2.76
kvco, largest band mean    2.74            3.35            2.70            2.86            2.46            3.74
fine_span_steps_min        2.71            2.05            2.89            2.55            2.24            2.76
dfdv_line_ghz_per_v        44.0            26.0            42.2            42.4            32.5            49.4
line_shift_uv              -25.4           -93.2           -12.9           -36.9           -86.9           -13.4
4.5 GHz at band, vctrl     8, 0.43         3, 0.44         13, 0.47        7, 0.48         8, 0.37         7, 0.48
duty_pct                   50.01           49.67           49.65           49.85           49.58           50.02
ring_mw                    0.737           0.853           1.200           1.004           0.844           1.263
buffer_mw                  0.116           0.118           0.150           0.133           0.119           0.140
bias_uw                    18.6            32.1            23.2            26.4            21.9            33.3
unit_ua                    3.89            6.57            3.97            5.00            4.40            5.95
bias_start_ns              11.0            6.6             4.9             8.1             13.2            4.2
bias_off_na                0.472           131             1.24            13.8            144             1.27
line_settle_ns             208             120             169             147             223             90
=========================  ==============  ==============  ==============  ==============  ==============  ==============

Each band is above the one below it at every control voltage and every corner. The tuning
curves are drawn by ``python3 -m benches.vco --plot FILE``. The divider bench, which runs the
prescaler and counter on this ring at band 15, was run again on the ring before the mirrors
were degenerated (``signoff sim signoff/loupe_lock.toml divider --corner C``, run folders
``build/ring_divider_ss`` and ``build/ring_divider_ff``) and divided exactly at every ratio,
with the ring at 6.55 GHz at ss and 7.01 GHz at ff. On the present ring it divided exactly at
ff with the ring at 8.03 GHz (``build/match_divider_ff_c``).

Design failures met
-------------------

The first CTAT leg was a resistor across the beta multiplier's diode. It made the zero-current
state strongly stable, with its threshold close to the operating point, and the core stuck at
1 to 3 uA at the slow and cold corners with the start-up still injecting. The CTAT current now
comes from its own Vgs/R core and is added in the output mirror.

A start-up detector of 2 fins left its output at 0.3 to 0.5 V in operation, and the kick
device went on adding up to 1.5 uA. The detector is now 16 fins, and its output sits below
0.1 V at every corner.

The Vgs/R core's first kick pulled its PMOS gate line straight to ground. At ss and at -40 C
the follower then sat in triode, the detector never saw the current, and the core latched at
12 to 18 uA. The kick now goes into the resistor node.

The Vgs/R loop closes through the follower node with only wire load on it, and at the enable
edge it rang until ngspice stopped with a time step too small. A 20 fF capacitor on that node
makes it the loop's dominant pole. The lines ``pg``, ``pc``, ``ibn`` and ``ibp`` also carry
20 fF.

The all-off operating point of the bias cell does not converge at ff and -40 C (every node
comes out as nan). The bench's start-up run therefore ramps the supply from zero under uic
with the enable low.

With ASAP7 under trap, ngspice aborts with a time step too small, naming a gate node such as
a band bit or an enable, once the maximum step reaches 3 ps at ff (4 ps at tt). It rejects no
time point on its own with these models, so the maximum step sets both stability and
accuracy. The bench uses 2 ps. The start-up run, with the ring held off, aborted at the enable
edge with a 200 ps step and runs at 50 ps.

The prescaler's output node floats while its clock is low, and every operating point took 7
to 8 s of source stepping. The bench gives that node an initial state.

Running a second operating point after an ``alter`` in the same deck once gave nan on every
node. Each band is now one transient that steps ``vctrl``, which also saves two operating
points a band.

An NMOS enable switch in series with the control current had only about 0.35 V of gate drive
and dropped 90 mV, and lvt band switches dropped 70 mV more. Together they pushed the V-to-I
device into triode at the top bands, and at ss band 15 gained only 0.16 GHz from 0.35 to 0.5 V.
The series switch is gone (a disabled ring now opens its band switches instead),
the band switches are slvt with two fins a unit, and the PMOS diode and sources are slvt.

The first start-up run measured the ring's band line while a disabled ring held it at ground,
and the run was changed to measure ``ibn``. The line now stays on ``ibn`` with the ring off,
and the run times ``vb`` itself.

With three-high pull-ups in the start-up, each passed 6.5 uA against its detector at ff and
100 C, and the cell drew 47 uW there. Six-high stacks bring that to 3 uA each and the cell to
39 uW.

With 2 pF on the band line and three units carrying ``ibn``, the bypassed line took 136 ns to
come within 2 % at ss. Four units and 1.5 pF bring it to 84 ns, with the pole unchanged.

After those two changes the start-up run aborted again right after the enable edge at tt, ff
and ss at -40 C, now with a 50 ps step. ngspice takes a long step straight into the kick. The
enable source now has a corner every 5 ps for 5 ns after its edge, which holds the step down
while the cores start.

With 667 k and 1.5 pF the band line alone gave 3.8 ps rms at tt, 3.1 ps at ss and 4.5 ps at
ff (the calculation of the Band line section, band 8), against its budget of 1.5 ps and at ff
close to the whole 5 ps limit. C of 6 pF alone gave 0.95, 0.79 and 1.14 ps, but the bias cell
charges the bypassed line with 20 uA, and the line then needs well over the bias wait. The
attempts are in the table below, and the line is now 5 Meg and 3 pF with a PMOS bypass.

The NMOS that grounded ``vb`` while the ring was off leaked through Rlp while it ran. With
``fast`` low, ``vb`` sat 69 uV below ``ibn`` at tt, 714 uV at ss, 8.5 uV at ff and 1.1 mV at ff
and 100 C with 0.665 V (band 8, 0.35 V). The last moves the ring by about 1 %, after the
search has chosen its band, and with R raised 7.5 times it would have grown in proportion.
The switch is gone, and a disabled ring opens its band switches instead.

A transmission gate of 16 fins a side as the bypass charged the 3 pF line in 215 ns at ss, but
its NMOS half leaked 13 pA from ``vb`` to ground, and the line sat 86 uV below ``ibn`` at tt
and 137 uV at ss. The slvt PMOS alone leaks a third of that and charges the line in 223 ns.
Its kick when ``fast`` falls is larger (92 uV at ff against 23 uV), but it decays.

With the band-bit gates in the cell the start-up run aborted at ss with a time step too small
on ``en`` at 0.99 ns, inside the 2 ns supply ramp, with the 50 ps maximum step. The supply and
the ramped drivers now have a corner every 20 ps.

The operating point of the bias and ring cells with ``fast`` low failed (nan on every node) at
band 15 and 0.5 V at ff and at band 12 and 0.45 V at ss and -40 C. With ngspice's 1 pA current
tolerance the shift also moved by up to 5 uV with the route to the solution. It now starts
from 0.4 V on the line and half the supply on the ring's nodes, with tighter tolerances, and
converged at bands 0, 4, 8, 12 and 15 at tt, ss, ff and both crossings.

Once the line stayed on ``ibn`` with the ring off, ``ibn`` in the start-up run carried the
3 pF line, and its 98 % point moved from 8 ns to 94 ns at tt, timing the line rather than the
bias cell. ``bias_start_ns`` now times the bias cell's gate lines ``pg`` and ``pc`` to 2 %,
8.0 ns at tt against the 8.1 ns of the old measure.

Three times the fins on every device of the ring and its control path, with the band units
tripled as 3-fin pairs, tripled the units' gate leakage on ``vb`` too. With Rlp at 5 Meg the
shift reached -158 uV at ss in band 8 (-199 uV in band 0) against the row's 100 uV. Rlp is
now 2.5 Meg, which gives -84 uV, and the line's share of the jitter rose from 0.57 to 0.80 ps
at tt.

The widened ring with inverters of 108 fins, three times 36, ran 8.9 % faster than the first
ring at tt (band 0 at 0.2 V, 2.327 against 2.137 GHz), because the taps and wire loads on its
nodes stayed as they were. 120 fins gave 2.077 GHz, 117 fins put every band 0.1 to 0.4 % below
the first ring and 116 fins 0.5 to 0.8 % above. At 117 fins the model's band search could end
on band 9 at N = 18 (lock at 0.272 V), which the first ring did not, so 116 was kept.

With the widened ring the operating point of the bench's band 8 run failed at ss and -40 C
("timestep too small", trouble with the supply's branch), and passed when started from 0.4 V
on ``ibn`` and ``vb``. The same guess without the line's offset then failed the model bench's
line-gain run at ff (band 6, line at -2 mV, trouble with ``en``), which passed once the guess
on ``vb`` carried the offset. The bench now gives that guess in every sweep. The operating
point of band 15 at tt and -40 C with 0.30 fF wires, which failed on the first ring (trouble
with ``en``), passed on the widened ring before the ladder change, without the guess
(``build/ring_vco_tt_wire030``), and on the present cell with it (``build/ring_vco_tt_wire030_c``).

The attempts on the band line follow. The share is the line's jitter from ``.noise`` of the
line at band 8 and 0.35 V with the previous bench's df/dV (37.2, 30.5 and 43.1 GHz/V) and
Kvco, through the loop of the Band line section. The charge time is ``vb`` within 0.1 % at ss
from the start-up run, with the bypass driven by ``fast`` alone. The shift is at band 8.

=================  ================  ==================  ==========  ===================
R and C            bypass            share tt, ss, ff    settled at  vb - ibn tt, ss, ff
                                     (ps)                ss (ns)     (uV)
=================  ================  ==================  ==========  ===================
667 k, 1.5 pF      gate, 4 a side    3.77, 3.13, 4.51    137         -69, -714, -8.5
667 k, 6 pF        gate, 4 a side    0.95, 0.79, 1.14    not run     not run
667 k, 8 pF        gate, 4 a side    0.71, 0.59, 0.86    not run     not run
1 Meg, 5 pF        gate, 4 a side    0.91, 0.76, 1.10    not run     not run
1 Meg, 6 pF        gate, 4 a side    0.76, 0.63, 0.92    not run     not run
1 Meg, 8 pF        gate, 4 a side    0.57, 0.47, 0.69    not run     not run
1.5 Meg, 6 pF      gate, 4 a side    0.62, 0.51, 0.74    not run     not run
2 Meg, 4 pF        gate, 4 a side    0.80, 0.66, 0.96    not run     not run
6 Meg, 2.5 pF      gate, 16 a side   0.73, 0.60, 0.88    not run     -104, -165, -92
5 Meg, 3 pF        gate, 4 a side    as below            268         not run
5 Meg, 3 pF        gate, 16 a side   0.66, 0.55, 0.80    215         -86, -137, -79
5 Meg, 3 pF        lvt PMOS, 16      as below            234         not run
5 Meg, 3 pF        slvt PMOS, 8      as below            249         not run
5 Meg, 3 pF, kept  slvt PMOS, 16     0.66, 0.55, 0.80    223         -27, -62, -7
=================  ================  ==================  ==========  ===================

The first row's shift is that of the off switch, and the rows after it have none. The 8-fin
PMOS kicked the line by 32 uV at tt and 44 uV at ff when ``fast`` fell, half the 16-fin one,
but left only 51 ns of the bias wait at ss.

Rows and targets
----------------

No row of the oscillator bench was missed at tt, ss or ff, nor at the slow-cold and the two
passive crossings, on the present ring. The rows range_low, range_high, band_overlap,
line_settle and line_shift, and range_high_cold, range_low_hot and range_high_wire2x in their
own runs, were met in every run of the Results section. The stretch rows range_low_margin (at
most 2.7 GHz) and range_high_margin (at least 4.95 GHz) are now met at the passive crossings
too (2.492 and 5.151 GHz). Stretch rows gate nothing.

The passive crossings set the ladder. The band units and the V-to-I both go as 1/R, and the
corners pair slow parts with R at +20 % and fast parts with R at -20 %, so each passive
crossing moves every band by about 1.5 times against the nearer corner. The ladder of 43 fixed
units gave 2.949 and 4.571 GHz there, a margin of 1.7 and 1.6 %, which a part whose ring runs
fast or slow by mismatch does not keep. The present ring and ladder give 2.492 and 5.151 GHz,
margins of 20.4 % (3.0/2.492 - 1) and 12.6 % (1 - 4.5/5.151). Those are the limits of the rows
range_low_mismatch_crossing and range_high_mismatch_crossing on the ladder bench, which are in
the note Mismatch benches with the attempts. The earlier attempts on the ladder are in the note
Crossings.

The plan's targets that are not rows stand as follows.

=====================================  ==========================  =================================
target                                 plan                        worst measured
=====================================  ==========================  =================================
Kvco at band 8                         about 2.1 GHz/V             2.34 to 3.15 GHz/V
Kvco over the bands                    nearly equal                1.16 to 3.35 GHz/V, slow parts
                                                                   and passives at -20 %
fine span over 0.2 to 0.5 V            at least 2.5 band steps     2.24 steps at ss, 2.05 with
                                                                   passives at -20 %
ring power at 4.5 GHz                  at most 4 mW                1.42 mW at ff and 100 C
buffer at 4.5 GHz                      45 to 55 %, at most 1.5 mW  49.58 %, 0.152 mW
bias power                             at most 0.05 mW             39 uW at ff and 100 C
bias start                             within 100 ns of en         13 ns at ss (``pg``, ``pc``)
band line settled to 0.1 %             inside the 300 ns wait      223 ns at ss
band line's jitter share               at most 1.5 ps              0.88 ps at ff (band 6), before
                                                                   the mirrors were degenerated
band line shift when fast falls        no leakage path on ``vb``   -87 uV at ss (band 8, the row),
                                                                   -93 uV with passives at -20 %
=====================================  ==========================  =================================

The fine span misses the plan's 2.5 steps at ss, where the steps of 8 units and the flattened
top bands leave 2.24 steps, and with slow parts and passives at -20 % (2.05 steps, the band
means of Kvco spread from 1.16 to 3.35 GHz/V). The bands still overlap by 4.3 and 2.5 % there.
The top bands flatten at ss because the PMOS side's degeneration takes headroom from the V-to-I
device, and those bands start above 4.7 GHz at ss, past any lock point. Kvco at the lock points rose
with the degeneration, and the model bench at ff puts the largest bandwidth at 9.01 MHz, inside
the row's 10 MHz (note Mismatch benches). The loop takes Kvco from this
bench at every band, so the spread is carried into the model rather than designed out.

The ladder bench over mismatch seeds gave a smallest overlap of 5.11 % on the present ring
(``build/match_mismatch_tt_c``), so band_overlap_mismatch is met. The kick when ``fast`` falls
was measured on a scratch transient only, with the 5 Meg line.
