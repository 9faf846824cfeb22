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

===========  ======================================================  ==========================
source       run                                                      enters as
===========  ======================================================  ==========================
ring         ISF from 24 charge kicks in one transient, and .noise    ring phase, through
             of the first stage's pull-up and pull-down at 16 bias    1 / (1 + L)
             points of its cycle
control      .noise at vp and vn in the ring cell, referred to vctrl  ring frequency through
             (V-to-I, its resistor, the mirrors and the band units)   Kvco, 1 / (1 + L)
line         .noise on vb (bias cell and low-pass resistor) times     ring frequency,
             the square of the measured df/dV on the line             1 / (1 + L)
filter       4kTR of the fitted R, through the R-C1 branch across C2  ring frequency through
                                                                      Kvco, 1 / (1 + L)
pump         .noise of bias and pump cells with up and down on, at    input time, L / (1 + L)
             the lock point, for the reset pulse's share of a period
PFD          ref-to-up edge path, stage delays from the model         input time, L / (1 + L)
             bench's PFD run and each stage's drive from .noise,
             counted twice for the fb side
divider      tap-to-fb edge path at 4 GHz, stage delays from a        input time, L / (1 + L)
             transient of prescaler and counter, drives from .noise
===========  ======================================================  ==========================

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
the first ring node n0, three cycles apart, each a 24th of a cycle later in phase than the last.
The run is trapezoidal with a step of a 200th of the period. The rising crossings of n0 at half
the supply are fitted by

.. math::

   t_n = t_0 + n T + \sum_{k:\, n > j_k + 1} s_k

where j_k is the edge before kick k. The edge right after each kick is left out, since the kicked
node's own edge is disturbed there. The sensitivity is h(tau_k) = s_k / q in s/C, positive when
the edges come later, at the phase tau_k of the kick after edge j_k. The bench prints the largest
and the mean of h and the fit's rms residual (``isf_fit_residual_ps``).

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
``signoff sim signoff/loupe_lock.toml model --corner C --out build/signoff_jitter_C``. Every figure
is an estimate from simulated sensitivities and device noise.

====================================  ============  ============  ============
figure                                tt            ss            ff
====================================  ============  ============  ============
band, lock point (V)                  6, 0.359      7, 0.240      6, 0.360
ring devices (ps rms)                 4.29          5.06          3.77
control path (ps rms)                 4.26          4.95          3.70
band line (ps rms)                    0.57          0.53          0.69
filter resistor (ps rms)              0.53          0.54          0.45
pump (ps rms)                         0.24          0.32          0.20
PFD (ps rms)                          0.06          0.09          0.04
divider (ps rms)                      0.08          0.11          0.05
total, 1 to 100 MHz (ps rms)          6.10          7.12          5.36
ISF peak and mean (ps/fC)             12.4, 0.18    13.8, 0.21    10.6, 0.07
ISF fit residual (fs)                 1.4           0.3           1.3
bench CPU (s)                         545           593           563
====================================  ============  ============  ============

The plot ``doc/plots/phase_noise_tt.png`` shows each source at the output at tt, made by
``make phase-noise-plot`` (or from a run's ``phase_noise.json`` by
``python3 -m benches.model --replot FILE --plot PNG``). Inside the loop's bandwidth the ring and
control path are held down by the loop, and both peak near 3 MHz, where the loop's
1 / (1 + L) rises above one.

The row ``jitter`` (5 ps) is missed at every corner, worst at ss, and so is the stretch row
``jitter_low`` (1.5 ps). Two sources of about equal size set it. One is the ring's own stage
devices, which are thermal noise (the stage's flicker corner is near 10 kHz). The other is the
control path, in which the mirror diodes of vp and vn and the copy into vn carry over half the
noise power and the band units and the V-to-I most of the rest. That split is from the .noise
contributions at vn at 1 MHz, tt, band 6, in the first form of the control deck.

No circuit was changed for this estimate, so there were no design attempts at the row. The
following figures are the loop model's, at tt, with the run's sources held and the loop changed
around them (``phase_noise.json`` and ``model_parameters.json`` of the tt run):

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

So the row needs both ring-side sources lowered, or one of them and a wider loop. We propose, in
this order: stacked (longer) devices or source resistors for the vp and vn mirror diodes and the
copy, since a mirror passes on its reference's noise as gm / I^2 of it and a higher overdrive
lowers that; more current a stage for the ring's own noise; and one or two pump codes up in the
controller's table, within the 10 MHz bandwidth row. Each of the first two changes the ring's
tuning, so every other bench must be run again after it.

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
