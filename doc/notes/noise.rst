Jitter estimate
===============

The random jitter of the loop is an estimate, built from simulated sensitivities and device
noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no run
shows the jitter itself. The model bench measures each source's noise with .noise at the cell's
bias points, and the ring's sensitivity with charge kicks in a transient. It then turns every
source into a time noise at the output, shapes it by the loop model at that corner and integrates
it from 1 to 100 MHz at 4 GHz (N = 16). The reference clock is taken as noiseless.

The arithmetic is in ``loupe_lock/noise.py`` and the decks in ``benches/ring_noise.py``. The model
bench prints the total as ``jitter_ps`` and each source's share as ``jitter_SOURCE_ps``, all at the
band that the band search gives for N = 16, each at its lock point. Where the search can end on
two bands the worse total is printed.

Sources
-------

===========  ========================================================  ==========================
source       run                                                       enters as
===========  ========================================================  ==========================
ring         ISF from 24 charge kicks in one transient, and .noise     ring phase, through
             of the first stage's pull-up and pull-down at 16 bias     1 / (1 + L)
             points of its cycle
control      .noise at vp and vn in the ring cell, referred to vctrl   ring frequency through
             (V-to-I, its resistor, the mirrors and the band units)    Kvco, 1 / (1 + L)
line         .noise on vb (bias cell and low-pass resistor) times      ring frequency,
             the square of the measured df/dV on the line              1 / (1 + L)
filter       4kTR of the fitted R, through the R-C1 branch across C2   ring frequency through
                                                                       Kvco, 1 / (1 + L)
pump         .noise of bias and pump cells with up and down on, at     input time, L / (1 + L)
             the lock point, for the reset pulse's share of a period
PFD          ref-to-up edge path, stage delays from the model          input time, L / (1 + L)
             bench's PFD run and each stage's drive from .noise,
             counted twice for the fb side
divider      tap-to-fb edge path at 4 GHz, stage delays from a         input time, L / (1 + L)
             transient of prescaler and counter, drives from .noise
===========  ========================================================  ==========================

Each source is written as a one-sided time-noise PSD S(f) in s^2/Hz, the ring's on the ring side
free-running and the others at the PFD input. The loop model gives L at the lock point, and the
output time noise is

.. math::

   S_\text{out}(f) = \frac{S_\text{ring side}(f)}{|1 + L|^2} + S_\text{input}(f) \left|\frac{L}{1 + L}\right|^2,
   \qquad \sigma = \sqrt{\int_{1\,\text{MHz}}^{100\,\text{MHz}} S_\text{out}(f)\,df}

A frequency noise S_f (Hz^2/Hz) of the ring becomes S_f / ((2 pi f)^2 f_out^2).

Ring sensitivity
----------------

The ring runs at the band and lock voltage in the oscillator bench's circuit (bias, ring, buffer
into 50 fF, prescaler), with fast high. A current source puts 24 triangles of 0.1 fC and 2 ps on
the first ring node n0, two cycles apart, each a 24th of a cycle later in phase than the last.
The run is trapezoidal with a step of a 200th of the period. The rising crossings of n0 at half
the supply are fitted by

.. math::

   t_n = t_0 + n T + \sum_{k:\, n > j_k + 1} s_k

where j_k is the edge before kick k. The edge right after each kick is left out, since the kicked
node's own edge is disturbed there. The sensitivity is h(tau_k) = s_k / q in s/C, positive when
the edges come later, at the phase tau_k of the kick after edge j_k. The bench prints the largest
and the mean of h and the fit's rms residual (``isf_fit_residual_ps``).
With the kicks two cycles apart, one edge measures each kick's step, so the fit takes it exactly
and the residual no longer shows an unsettled edge. Against kicks three cycles apart the run
takes 23,342 time points in place of 32,872, and the ring's share of the jitter at tt moved by
0.11 % (model bench runs at tt beside each other).

Ring device noise
-----------------

A quiet cycle at the end of the same run gives the stage's bias points: n4 (its input), n0 (its
output), vp and vn at 16 phases. At each point the first stage's pull-up (its two PMOS sources and
the inverter PMOS) and pull-down are copied from the netlist with input, output and gate lines
held by sources at those levels, and the stack's inner nodes start from the run's levels. The
current through the output's source is sensed by a 1 ohm
transresistance, so .noise gives the noise current (A^2/Hz) that the half puts on the node. All
32 copies are one deck.

With S_i(tau, f) the noise current of one half at phase tau, the ring's free-running time noise is

.. math::

   S_x(f) = \frac{5}{(2 \pi f)^2} \sum_\text{halves}
     \left[ \overline{h \sqrt{S_i(\cdot, f)}}^{\,2} + \overline{h^2 S_i(\cdot, f_w)}
            - \overline{h \sqrt{S_i(\cdot, f_w)}}^{\,2} \right]

where the bars are means over the cycle and f_w = 4 GHz. The first term is the noise near the
carrier through the sensitivity's mean, which is how flicker reaches the phase. The other two are
the white noise that the cycle's harmonics fold down. The five stages are taken as alike and
independent. The two halves are independent sources, and since h has opposite signs on the rising
and falling edges they are not added before the mean.

Control path and band line
--------------------------

The control path is one source common to every stage. The ring cell alone is solved in lock
(fast low) with ibn and vb held by noiseless sources at the levels of an operating point with the
bias cell, so that the band line's noise stays out. vp sets the pull-ups' current and vn the
pull-downs', and each sets about half of the period. So a controlled source reads
0.5 vp / G_p + 0.5 vn / G_n, with G_p and G_n the DC gains from vctrl to vp and vn (from an .ac of
the same deck), and its .noise referred to vctrl is the path's noise as the ring sees it, with vp
and vn correlated as they are. Times Kvco^2 it is a frequency noise. In a first version that took
the noise at vn alone, noise that enters after the copy into vn counted as if it moved both halves
of the ring, and the bypass device's noise on vb (fast high) was in it, which gave 6.0 ps at tt
against 4.4 ps for this form (a test parameter set at band 6, not a bench run).

The band line's share is the figure that the model bench already printed as ``line_jitter_ps``.
It takes the bias cell's and low-pass resistor's noise on vb from .noise, times the square of the
line gain measured at that band.

Pump and filter
---------------

In lock both pump switches are on for the PFD's reset pulse t_r of every period T. The pump's
noise current with both on is taken at the lock point, and switching it with the share d = t_r / T
passes

.. math::

   S_\text{pump}(f) = d^2 S_i(f) + d (1 - d) S_i(f_\text{ref})

of it. The first term is the noise near the carrier, the second the noise folded from the
window's harmonics. A noise current i on the filter acts as a phase error i T / Icp, so the input
time noise is S_pump (T / Icp)^2. The filter resistor's 4kTR reaches vctrl through
C1 / (C1 + C2 + s R C1 C2), since the pump is a current source.

PFD and divider
---------------

An edge is delayed by noise current on the node that it charges. A stage whose drive I charges
its node for its delay t_d has its crossing moved by the mean of the noise current over t_d, so
by t_d / I per ampere. Taken once a reference period this gives, per stage,

.. math::

   S_e(f) = \left(\frac{t_d}{I}\right)^2 \left[ S_\text{slow}(f) + \frac{S_w}{t_d f_\text{ref}} \right]

with S_w the white noise current at f_w and S_slow the rest (flicker). The drive and its noise
come from .noise of each stage's pull devices with their gates on and the output held at half the
supply. The delays come from the crossings along the path.

============  ==================================================================================
path          stages
============  ==================================================================================
PFD           ref input, ra, rck, the set NAND3 (u2), the output NAND2 (uq), ui, up
divider       ring tap, prescaler input inverter, y, q, its output, counter input inverter, y1,
              q1, q1n, the program counter's clock, y3, q3, q3n, fb
============  ==================================================================================

Results
-------

Schematic with the corner's wire loads, model bench at N = 16, from
``signoff sim signoff/loupe_lock.toml model --corner C --out build/ring_model_C_c``. Every
figure is an estimate from simulated sensitivities and device noise. Where the band search can
end on two bands, the table gives the worse one.

====================================  ============  ============  ============
figure                                tt            ss            ff
====================================  ============  ============  ============
band, lock point (V)                  7, 0.273      7, 0.259      6, 0.373
ring devices (ps rms)                 2.40          2.79          2.13
control path (ps rms)                 2.40          2.73          2.05
band line (ps rms)                    0.80          0.67          0.88
filter resistor (ps rms)              0.50          0.56          0.46
pump (ps rms)                         0.24          0.33          0.20
PFD (ps rms)                          0.07          0.09          0.04
divider (ps rms)                      0.08          0.12          0.05
total, 1 to 100 MHz (ps rms)          3.53          4.02          3.13
ISF peak and mean (ps/fC)             4.18, -0.02   4.63, -0.07   3.69, -0.02
ISF fit residual (fs)                 1.0           0.3           1.3
bench CPU (s)                         563           562           601
====================================  ============  ============  ============

The plot ``doc/plots/phase_noise_tt.png`` shows each source at the output at tt, made by
``make phase-noise-plot`` (or from a run's ``phase_noise.json`` by
``python3 -m benches.model --replot FILE --plot PNG``). The present plot was drawn from the
tt run above (``build/ring_model_tt_c``, band 7). Inside the loop's bandwidth the ring and control path are held down by the loop,
and both peak near 3 MHz, where the loop's 1 / (1 + L) rises above one.

The row ``jitter`` (5 ps) is met at every corner, worst at ss with 4.02 ps, and the stretch row
``jitter_low`` (1.5 ps) is missed. At the passive crossings the same bench gave 4.21 ps with
slow parts and R and C at -20 % and 3.11 ps with fast parts and R and C at +20 % (see the note
Crossings). The ring's own stage devices and its control path still set
most of it, in about equal parts, and both are thermal noise.

Attempts at the jitter row
--------------------------

The first ring (64-fin sources, 36-fin inverters, 16 fixed units and 10 uA steps, 7.5 k in the
V-to-I, 5 Meg on the band line) missed the row at every corner, in runs of the same bench
(``build/signoff_jitter_C``).

====================================  ============  ============  ============
figure, first ring                    tt            ss            ff
====================================  ============  ============  ============
band, lock point (V)                  6, 0.359      7, 0.240      6, 0.360
ring devices (ps rms)                 4.29          5.06          3.77
control path (ps rms)                 4.26          4.95          3.70
band line (ps rms)                    0.57          0.53          0.69
filter resistor (ps rms)              0.53          0.54          0.45
pump (ps rms)                         0.24          0.32          0.20
total, 1 to 100 MHz (ps rms)          6.10          7.12          5.36
====================================  ============  ============  ============

In the control path the mirror diodes of vp and vn and the copy into vn carried over half the
noise power, and the band units and the V-to-I most of the rest (the .noise contributions at vn
at 1 MHz, tt, band 6, in the first form of the control deck). The loop model, with the tt run's
sources held and the loop changed around them (``phase_noise.json`` and
``model_parameters.json`` of that run), gave these figures:

===============================================  ===========  =============
change                                           bandwidth    jitter (ps)
===============================================  ===========  =============
none                                             6.16 MHz     6.10
pump current x 1.3 (two codes up)                7.87 MHz     5.46
pump current x 1.6                               9.53 MHz     5.03
ring devices' noise power halved                 6.16 MHz     5.29
control path's noise power halved                6.16 MHz     5.30
both halved                                      6.16 MHz     4.35
===============================================  ===========  =============

So both ring-side sources had to fall. A ring scaled by k, with k times the fins on its stage
devices and mirrors, k times the band and V-to-I currents and Rv divided by k, keeps its
tuning curves and lowers both noise powers by about k. The other sources stay as they are, so
k = 3 was taken to bring ss near 4.2 ps. The attempts, each a model bench run as above:

===========================================  ==============  ========  =========  ======  =====  ============================
ring                                         corner          ring      control    line    total  run folder
                                                             (ps)      (ps)       (ps)    (ps)
===========================================  ==============  ========  =========  ======  =====  ============================
x 3, 117-fin inverters, Rlp 2.5 Meg          tt, band 6      2.47      2.44       0.81    3.61   ``build/ring_model_tt_a1``
x 3, 116-fin inverters, Rlp 2.5 Meg          tt, band 6      2.49      2.46       0.82    3.65   ``build/ring_model_tt_a2``
as above                                     ss, band 6      2.85      2.79       0.68    4.10   ``build/ring_model_ss``
as above                                     ff, band 6      2.20      2.14       0.98    3.26   ``build/ring_model_ff``
as above, wider ladder (kept)                tt, band 7      2.40      2.40       0.80    3.53   ``build/ring_model_tt_c``
as above                                     ss, band 7      2.79      2.73       0.67    4.02   ``build/ring_model_ss_c``
as above                                     ff, band 6      2.13      2.05       0.88    3.13   ``build/ring_model_ff_c``
===========================================  ==============  ========  =========  ======  =====  ============================

The ring and control figures fell by the square root of three, as expected. The band line's
share rose by the square root of two, because the band units' gate leakage grew with their
width and Rlp was halved to hold the line's shift (see the note Oscillator, bias and output
buffer). The inverters are 116 fins rather than 108, since the taps and wire loads did not
grow, and at ss the band search no longer ends on band 7 at N = 16 with this ring, so ss is
given at band 6. The kept cell adds the wider band ladder of the note Crossings, which raises
Kvco by about 7 % and the bandwidth with it. Its search ends on two bands at N = 14 and 16 at
tt, and the worse, band 7 at 0.273 V, is the one in the table.

The loop figures of the kept cell, from the same runs, against the first ring:

=====================================  ====================  ====================  ====================
figure                                 tt                    ss                    ff
=====================================  ====================  ====================  ====================
lock points (V), first ring            0.355 to 0.368        0.240 to 0.375        0.357 to 0.365
lock points (V)                        0.273 to 0.384        0.256 to 0.367        0.364 to 0.400
Kvco at lock (GHz/V), first ring       2.12 to 2.63          1.87 to 2.39          2.34 to 2.80
Kvco at lock (GHz/V)                   2.27 to 2.73          2.00 to 2.48          2.51 to 2.98
bandwidth (MHz), first ring            5.90 to 6.58          5.15 to 5.92          6.48 to 7.15
bandwidth (MHz)                        6.30 to 7.10          5.55 to 6.35          6.93 to 7.69
phase margin (deg), least              66.7                  65.7                  65.4
=====================================  ====================  ====================  ====================

The first ring's phase margins were 66.9, 66.2 and 64.9 degrees. The pump cell changed
between some of these runs, and each run read it as it stood.

Failures met
------------

**No AC value on the held sources.** The first held-node decks gave each hold a DC value only,
and ngspice aborted every .noise with "Noise input source has no AC value". Every hold and the
pump's held vctrl now carry ac 1.

**A held copy off its operating point.** In the first bench run at tt one of the 32 ring copies
(pull-up, output at 0.677 V, input at 0.368 V) solved to -6.8e6 A through its hold, with a flat
4e-9 A/sqrt(Hz), and the ring's share came out at 1254 ps. The same deck under another header had
solved to 13.8 uA. Each copy's stack nodes now start from the sensitivity run's own levels
(.nodeset), and a run fails when any hold carries more than 1 mA.

Not included
------------

The estimate leaves out the reference's noise, the supply and substrate, the buffer after the
ring, and the bias cell's noise reaching the ring by any path other than the band line. The
ring's sensitivity is taken at n0 alone and for kicks of one size. Noise on the ring's internal
stack nodes counts only through the output node's short-circuit current, and the five stages are
taken as alike. The PFD and divider estimate takes each stage's drive at full gate swing and its
output at half the supply, and leaves out the edges' own slopes at the next stage's input. The
pump's noise while one switch is on for a static phase error is left out. Every figure comes from
the schematic, with the wire loads of the corner and not doubled.
