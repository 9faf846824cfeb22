Model bench
===========

The model bench measures every parameter of the loop model on the cells at the corner being
judged, writes them to ``model_parameters.json`` in its run folder, and then computes the
model's rows from them in the same script. Nothing is taken from another bench or from an
earlier run, so a change in any cell moves the rows of the next run. It runs by hand as
``python3 -m benches.model --corner tt``, and sign-off runs it once a corner as a command bench
with every block in its cell list. The loop bench calls ``measure_parameters`` from it with
only the band and code that it uses.

Every run is on transistors, one ngspice thread each, at most two at a time. The ring's bands
run in two streams of alternate bands, and the smaller decks share the two threads.

Parameters
----------

======================  =============================================================  ==============================
parameter               run                                                            taken as
======================  =============================================================  ==============================
search tuning           oscillator bench circuit (bias, ring, buffer into 50 fF,       buffered output frequency
                        prescaler) with fast high, one transient a band stepping        at each point
                        vctrl through 0.15, 0.2, 0.3, 0.4, 0.5 and 0.55 V
lock tuning             search tuning, plus the band line's gain times its shift       see below
                        when fast falls
pump                    bias cell and two pump cells at one code, up held on in one    up and down currents, amps
                        and down in the other, DC sweep of vctrl down from VDD to
                        0 V in steps of about 25 mV, one deck a code from 4 to 12
R, C1, C2               .ac of the filter cell with pre low, 1 V ac on 0.35 V at       fit of the admittance
                        vctrl, 10 kHz to 1 GHz
preset level and        filter cell with pre high, vctrl forced to 0.2 and 0.3 V       Thevenin equivalent of the
source resistance                                                                      two currents
line time constant      .ac of the bias and ring cells with fast low, 1 V ac in        single-pole fit of vb over
                        series with ibn, band 8, vctrl at 0.35 V, 100 Hz to 100 MHz    the line's input
PFD reset pulse         PFD cell into the pump cell (code 4), ref and fb aligned at    time both up and dn are above
                        500 MHz, second cycle                                          mid supply
PFD delay               the same run                                                   sum of the stage delays from
                                                                                       ref to up
divider delay           prescaler and counter at N = 16, clocked by the ring's tap     sum of the stage delays from
                        inverter from a 4 GHz source, PFD input buffer as the load     the tap to fb
======================  =============================================================  ==============================

Ring tuning
-----------

Each band is one run of the oscillator bench's ``sweep``. Band 0 runs first, beside the other
parameter decks, with windows sized from the bench's 1.1 GHz. The other bands then run in two
streams, and a band's windows are sized from the band before it in its stream (two below it),
or from band 0 for the first of each stream. The points lie closer below 0.2 V, where the V-to-I device turns on and the
gain of band 0 at tt rises from 0.47 to 1.87 GHz/V, and above 0.5 V, where the gain falls off.
At ss the gain of band 15 falls from 1.63 to 0.78 GHz/V between 0.5 and 0.6 V.

The points were chosen from runs of bands 0 and 15 at tt and ss in 25 mV steps from 0.1 to
0.6 V. We compared the model's interpolation (monotone cubic) through candidate sets of points
with a spline through all 21, over 0.2 to 0.5 V.

===============================================  =====================  ==========================
points                                           frequency, worst (%)   gain, worst (%)
===============================================  =====================  ==========================
0.1 to 0.6 V in 0.1 V steps                      0.19                   16.3 (tt, band 0, 0.2 V)
the same and 0.15 V                              0.039                  9.8 (ss, band 15, 0.5 V)
the same and 0.15 and 0.55 V (the bench's)       0.037                  3.4 (tt, band 0, 0.2 V)
0.1 to 0.6 V in 50 mV steps                      0.026                  4.3 (tt, band 0, 0.2 V)
===============================================  =====================  ==========================

Each of the four bands and corners is a run of 21 points in one transient
(``vco.sweep``), at the cells before the band line's rework.

The last line shows that 50 mV steps do no better. The rest of the gain error comes from how
the interpolation estimates the slope at a point, not from the spacing.

The monotone cubic takes its slope at a point from the points on either side, so its curve over
0.2 to 0.5 V rests on the points from 0.15 to 0.55 V alone. The model bench reads its rows only
there, so it leaves out 0.1 and 0.6 V, whose windows are the longest of each band's run. The
loop bench keeps all eight points. Against the eight points at tt the bandwidths moved by 0.07 %
or less, the lock voltages by 0.05 % and the jitter estimate by 0.11 % (runs of the model bench
at tt beside each other, 567 s and 421 s of CPU).

Each run then checks this. Bands 0 and 15 also get 0.25, 0.35 and 0.45 V in their runs. The
bench prints the interpolation's largest frequency error at those points
(``tuning_band0_frequency_pct`` and ``tuning_band15_frequency_pct``) and its largest gain error
against the secants of the merged 50 mV points over 0.2 to 0.5 V (``tuning_band0_gain_pct`` and
``tuning_band15_gain_pct``). It stops with an error when either band's gain is off by more than
10 %, which would move the bandwidth rows by about as much.

Lock tuning
-----------

The search runs with fast high, and the band line then sits on ``ibn`` through its bypass. In
lock fast is low, and the leakage onto ``vb`` through the low-pass resistor moves the line by a
small offset, which it reaches with the line's time constant. The lock tuning is the search
tuning with each band moved by its line gain times that offset:

.. math::

   f_\text{lock}(b, v) = f_\text{search}(b, v) + G_\text{line}(b) \, \Delta V_\text{line}(b, v)

Both parts come from the oscillator bench's functions for the line. ``line_shift`` gives
``vb - ibn`` at an operating point of the bias and ring cells with fast low, and ``line_gain``
gives df/dV of the line from offsets of +-2 mV at 0.35 V. They are carried to every band as
follows.

* The shift is measured at the lowest and highest band, at 0.2 and 0.5 V. Other bands take a
  straight line in band number between the two, and vctrl a straight line between the two
  points, held beyond them. At ss, where the shift is largest, the measured shift at 0.35 V was
  -69.7, -61.9 and -57.0 uV at bands 3, 7 and 11, against -68.0, -58.1 and -48.1 uV carried. The
  9 uV miss at band 11 is 0.3 MHz of the ring.
* The gain is measured at the lowest and highest band, each with windows sized from its own
  lowest frequency. Other bands take the gain as a share of their own Kvco at 0.35 V, with the
  share on a straight line in band number. The line sets the band units' current and vctrl the
  V-to-I's, and both reach the ring through the same current-to-frequency slope, so the share
  follows the number of units switched on (16 plus 2 a band step). At tt, with the earlier 1.5 pF
  line, the gain measured at bands 0, 4, 8, 12 and 15 was 20.1, 29.2, 37.2, 43.9 and 48.4 GHz/V.
  The carried share matched within 0.2 %, where a straight line in the gain itself missed band 8
  by 5.4 %. Every run measures the gain once more at the band of the jitter figure and prints the
  carry's error there (``line_gain_carry_pct``).

The gain is taken at 0.35 V over the whole control range. At ss the line gain at 0.2 and 0.5 V
was within 3.1 % of its value at 0.35 V (38.9, 37.9 and 36.7 GHz/V at band 15, 17.4, 17.3 and
17.0 GHz/V at band 0), so the shift term is off by under 0.05 MHz at the ends of the range.

Pump, filter and band line
--------------------------

Each pump code is its own DC deck, with the code bits, ``en``, ``up`` and ``dn`` from inverters
tied to the rails, as in the pump bench. The sweep runs from the supply down to 0 V, and every
node of the deck has 10 G to ground (``rshunt``), for the reason given under Design failures
met. The bench refuses a sweep that does not reach both rails, or whose currents are not
positive over 0.2 to 0.5 V or do not rise with the code at 0.35 V. The currents fall to zero at
the rails (code 4 at tt: up 20.5 uA at 0.575 V, 7.2 uA at 0.675 V and 0 at 0.7 V; down 6.4 uA at
25 mV and 0 at 0 V), so the model's pump stops pushing vctrl there by itself.

The filter's admittance is Y = s C2 + s C1 / (1 + s R C1). A linear least-squares fit of
Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 gives the start, and a fit of log Y over the 51
frequencies refines it. The bench stops when the fitted network misses the simulated impedance
by more than 2 % at any frequency, because the model's filter would then be the wrong shape.
The preset's level and source resistance are the Thevenin equivalent of the currents at the two
forced voltages, as in the filter bench.

The line's time constant is fitted to 1 / (1 + j w tau) over the points where the response is
above 0.1. Further out, coupling around the resistor sets a floor. The bench stops when the fit
misses by more than 5 %, since the model's line is a single pole.

The PFD's reset pulse is cheap to run (about 13 s of CPU), so it is measured rather than left at
0. The same run gives the delay from ref to up, stage by stage, and the divider deck of the
jitter estimate gives the delay from the ring's tap to fb. Both now run in
``measure_parameters``, and their sums are ``pfd_delay_s`` and ``divider_delay_s`` of the
parameter file. The jitter estimate takes the stage delays from there instead of running the
divider deck again, so the delays cost no extra run. The divider delay is measured at N = 16
only and taken for every ratio. The loop bench leaves it at 0, because the dividers of its settling run are fitted, not the cells.

Rows
----

``bw_min_mhz``, ``bw_max_mhz`` and ``pm_min_deg`` are taken over every ratio and every band whose
lock tuning reaches that ratio's frequency within 0.2 to 0.5 V, each at its own lock point, with
the pump code of the controller's table. ``vctrl_lock_min_v`` and ``vctrl_lock_max_v`` are the
lowest and highest lock points that the band search can leave, over the four ratios and the
count's quantisation. ``lock_us`` is the worst over the four ratios and both ends of the
counter's release window (the earliest release, N - 2 counter clocks' worth of ring cycles
before the next reference edge, and the full count) of the controller RTL run against the model
with this parameter file, each run in a folder of its own, since the logic bench clears its
folder first. The model holds its divider while ``div_hold`` is high, misses the enabling edge
and takes the controller's phase criterion, with the lock window's margin that the bench
measures on the window cell (``window_margin_ps``, from the window deck of the lock window
bench) as its window. ``line_jitter_ps`` is the band line's share of the jitter at
N = 16, worst over the bands that the search can give, each at its lock point. The line's noise
on ``vb`` from .noise, times the square of the line gain measured at that band, is taken as the
ring's frequency noise and passed through the loop. It is one share of ``jitter_ps``, the
whole estimate that the row ``jitter`` reads.

A part whose pump runs weak by mismatch locks no later. ``python3 -m benches.model --weak-pump
JSON SHARE`` runs only the lock time, from a run's ``model_parameters.json`` with every pump
current scaled by SHARE. With the parameters of the clean-clone CI run of a96178c and the
weakest seed's share of the pump current from that run's mismatch bench (seed 13 at each
corner, 0.857, 0.878 and 0.847 at tt, ss and ff), it gave 2.270, 2.270 and 2.014 us, the same as
the nominal part. The detector decides on whole windows of 32 cycles, and the 12 to 15 % less
current did not move lock into a later window.

Besides these the bench prints each ratio's search outcomes and lock points, the Kvco and pump
current ranges, the fitted R, C1 and C2, the preset, the line's time constant, the reset pulse,
the fits' errors and its own CPU time. Any failed run, missing figure or unparsed output makes it
exit non-zero.

Results
-------

Schematic, every block on transistors, from
``SIGNOFF_DIR=build/model_D/CORNER python3 -m benches.model --corner CORNER`` with the cells of
the reworked band line (5 M and 3 pF).

=====================================  ==============  ==============  ==============
figure                                 tt              ss              ff
=====================================  ==============  ==============  ==============
bandwidth, lowest (MHz)                5.90            5.15            6.48
bandwidth, highest (MHz)               6.58            5.92            7.15
phase margin, lowest (deg)             66.9            66.2            64.9
lockable ratio and band pairs          12              12              12
lock point, lowest (V)                 0.355           0.240           0.357
lock point, highest (V)                0.368           0.375           0.365
lock time, worst ratio (us)            1.986           1.986           1.986
line jitter at N = 16 (ps)             0.57            0.53            0.69
search at N = 16, band and lock point  6, 0.359 V      6 or 7,         6, 0.360 V
                                                       0.356 or 0.240
Kvco at the lock points (GHz/V)        2.12 to 2.63    1.87 to 2.39    2.34 to 2.80
pump current, codes 4 to 12 (uA)       20.2 to 59.9    17.2 to 50.8    24.4 to 72.5
R (k), C1 (pF), C2 (pF)                7.50, 17.0,     9.00, 20.4,     6.00, 13.6,
                                       0.700           0.840           0.560
preset level (V, share of VDD)         0.298, 0.426    0.264, 0.398    0.328, 0.447
preset source (ohm)                    1902            2617            1384
line time constant (us)                15.0            21.4            9.6
line shift, bands 0 and 15 (uV)        -28, -27        -76, -38        -16, -2
line gain at the N = 16 band (GHz/V)   33.3            29.2            38.4
line gain carry error (%)              0.08            -0.20           0.04
PFD reset pulse (ps)                   39.0            46.5            33.4
tuning check, gain (%)                 0.72, 1.59      0.62, 0.97      1.91, 1.48
bench CPU (s)                          482             505             509
bench wall time, two threads (s)       245             262             259
=====================================  ==============  ==============  ==============

Every row that the bench feeds holds at every corner. At ss the N = 16 and N = 18 counts can
end on two bands each, and the lower lock point of 0.240 V (band 7 at N = 16) is the lowest of
any corner. The lock time comes out the same at every corner and ratio, so at these corners the
controller's own steps set it. The stretch row ``lock_fast`` (1.5 us) is missed at 1.986 us.

On the ring with degenerated mirrors, its ladder of 41 fixed units and the Vgs/R bias cell
(commit 0ffa47a, ``signoff sim signoff/loupe_lock.toml model --corner C --out build/r2_model_C``)
the bandwidth is 5.93 to 7.85, 5.68 to 7.13 and 6.67 to 8.55 MHz at tt, ss and ff, the phase
margin at least 64.6 degrees, and the lock points lie within 0.239 to 0.448 V. The note Mismatch
benches (Range on a mismatched part) has the whole table and the pump table's offsets compared.
On the present cells (36 fixed units and the beta-multiplier bias cell, ``build/m_model_ss`` and
``build/m_model_ff`` of the landing worktree) the bandwidth is 5.73 to 7.42 MHz at ss and 7.10 to
9.07 MHz at ff, with phase margins of 64.2 and 65.5 degrees and lock points of 0.271 to
0.422 V. The clean-clone CI run of 4af129a gives the figures at every corner (README).

The CPU times above were taken on a machine shared with other simulations. A second run at tt,
with a load of about six runs on its eight cores, took 539 s. A run of each part alone at tt
gave the pump decks 24 s, the PFD run 13 s, the line gains at bands 0 and 15 12 s, the jitter
figure's line noise and gain 6.5 s, the four lock-time runs 23 s, and the filter, line and
shift decks 3 s together. The 16 tuning runs take the rest, about 400 to 460 s. Three corners
cost about 25 core-minutes.

Rails and delays
----------------

The pump is swept to the rails, the model holds vctrl, C1 and the tuning at their limits (the
Loop model document, Band search and lock points), and the PFD and divider delays enter L(z) and
the time-domain loop. The figures are the model's, with parameters measured on the schematic.
The column before is ``signoff sim signoff/loupe_lock.toml model --corner tt`` on 6e69a6f
(``build/rails_base_tt`` of the worktree ``rails``), and the columns after are the same command
at each corner on ff9306d (``build/rails_new_tt``, ``build/rails_new_ss`` and
``build/rails_new_ff``).

=====================================  ============  ============  ============  ============
figure                                 tt, before    tt            ss            ff
=====================================  ============  ============  ============  ============
bandwidth, lowest (MHz)                6.400         6.396         5.636         7.064
bandwidth, highest (MHz)               8.021         8.016         7.117         8.687
phase margin, lowest (deg)             66.18         65.93         64.28         65.35
margin that the delay costs (deg)                    0.252         0.333         0.147
PFD and divider delay (ps)             42.0, 89.0    42.0, 89.0    55.5, 117.6   32.7, 68.6
lock point, lowest (V)                 0.2834        0.2834        0.2712        0.3206
lock point, highest (V)                0.3848        0.3848        0.3685        0.4223
search outcomes that cannot lock                     0             0             0
lock time, worst ratio (us)            2.002         2.002         2.002         2.002
jitter estimate (ps rms)               3.286         3.294         3.769         2.822
bench CPU (s)                          692           724           598           680
=====================================  ============  ============  ============  ============

Every row that the bench feeds holds at every corner. The lowest margin falls by the delay's
cost alone, and the bandwidths move by under 0.1 %. No lock point comes near the end of the
measured tuning, so the lock points are unchanged to 0.1 mV, and the lock time is unchanged
too. The jitter estimate rises by 0.01 ps at tt through the delay in the loop's shaping. Against
the clean-clone CI run of ddae5cf (README) the figures at ss and ff are within 0.01 MHz, 0.01 V
and 0.01 ps, and the margin is 0.3 and 0.15 degrees lower. The CPU times were taken beside two
other workers' simulations, and the pump decks alone cost the same as before (Design failures
met), so the spread of 598 to 724 s is the machine's load.

Design failures met
-------------------

**Pump deck of all codes.** The first pump deck held all nine codes, 18 pump cells on one bias
cell and one pair of level inverters. Its operating point needed gmin stepping and took 36 s of
the deck's 50 s, and its currents at the ends of the sweep differed from a deck of one code by up
to 1.5 % (code 4, up at 0.6 V, 21.72 against 22.04 uA). The shared level and bias lines carried
the gates of 18 cells, and their gate leakage is the likely cause, which was not traced further.
Each code now has its own deck, about 3 s each.

**Pump deck under KLU.** The pump decks ran under KLU, which took a quarter fewer iterations.
With the degenerated pump the operating point of the code 4 deck failed at ff in the clean-clone
CI run of 72e4a54 (source stepping, then "trouble with node high"), so the bench gave no rows at
ff. The same deck converged under Sparse 1.3 (``build/mp`` of the worktree ``degen``), at 3.8 s
of CPU a code at tt against 2.1 s under KLU, about 15 s a corner for nine codes. The pump decks
now run on Sparse 1.3, and the bench at ff then met every row (``signoff sim
signoff/loupe_lock.toml model --corner ff``, ``build/fix_model_ff``, bandwidth 7.07 to
8.69 MHz, phase margin 65.5 deg, jitter 2.82 ps rms).

**Pump sweep to 0 V.** With the sweep widened from 0.1 to 0.6 V to 0 V to VDD and run upwards, the
code 4 deck at ff failed its first operating point at 0 V (gmin and source stepping, then
"trouble with node high", after about 140 s of CPU), so the bench gave no rows at ff
(``build/rails_new_ff_failed`` of the worktree ``rails``). Two sweeps from 0.35 V out to each
rail failed at code 7 on the way down, at 25 mV, and more than doubled the decks' CPU at tt. Raising itl2 to 1000 with gmin at 1e-15 converged but took 62 s for the one deck. The sweep
now runs down from the supply, which converged at every code but code 9 at ff, where the point
at 0 V still failed. With ``rshunt`` at 10 G every code converges at tt and ff. At tt and code 4
the shunt moved the currents by at most 0.02 % from 0.1 V to the supply, and by 4 % at 25 mV
(4.69 against 4.50 uA up), where the up pump's amplifier is out of its range. The nine decks
took 25.8 s of CPU at tt and 62.0 s at ff, with the two corners run side by side, and the old
sweep took 26.1 s at tt.

**Filter fit.** The linear start of the filter fit first solved for C1 + C2, R C1 C2 and R C1
without scaling its columns, which differ in size by many decades, and refused the nominal
network.
Its columns are now scaled to unit length before the solve.

Not run
-------

The crossings and the doubled wire loads were run through this bench (the notes Crossings and
Wire loads), before the pump was swept to the rails and the delays entered the model. They have
not been run again since, so the new pump deck is untried at the crossings. Its jitter estimate
is described in the Jitter estimate note, and adds about 60 to 90 s of CPU a corner.
