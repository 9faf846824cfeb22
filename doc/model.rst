Loop model
==========

The loop model (``loupe_lock/model.py``) is a sampled model of the charge-pump loop. It takes
every parameter from simulations of the cells at the corner being judged, made by the same
script that judges the rows, so that a slip in any cell moves the model's figures. The model
bench measures them (see Model bench) and writes them as one parameter file.

Parameters
----------

==================  ===============================================================
parameter           measured from
==================  ===============================================================
search tuning       every band's frequency over 0.15 to 0.55 V (0.1 to 0.6 V for
                    the loop bench), fast high, as in the band search (oscillator
                    cell with its bias and loads)
lock tuning         the search tuning moved by the band line's shift when fast
                    falls, as the ring runs in lock
pump                up and down currents of every code 4 to 12 over 0 V to VDD
                    (pump cell)
R, C1, C2           fitted to an .ac of the filter cell with the preset off
preset              the filter cell's preset level and source resistance
line time constant  the band line's low-pass with fast low
PFD reset pulse     the PFD cell with its inputs aligned
PFD delay           the same run, from ref to up through the PFD's stages
divider delay       prescaler and counter at N = 16, from the ring's tap to fb (0
                    for the loop bench, whose dividers are fitted)
window margin       the lock window cell beside the PFD, how much longer than the
                    reset pulse a PFD pulse must last to count as wide
==================  ===============================================================

Small-signal loop
-----------------

We take the phase error e as the feedback edge less the reference edge, late positive. At a
reference edge the PFD and pump put the charge Icp e onto the filter. The filter turns it into
vctrl through its impedance

.. math::

   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2) (1 + s R C_1 C_2 / (C_1 + C_2))}

and the ring into frequency through Kvco (Hz/V). The feedback edge then moves by the ring's
phase over N, in reference periods T. A unit error therefore moves the feedback by g(t), the
impulse response of

.. math::

   G_T(s) = \frac{I_{cp} K_{vco} T}{N} \frac{Z(s)}{s}
          = K \frac{1 + s \tau_z}{s^2 (1 + s \tau_p)}, \quad
   g(t) = K \left(t + (\tau_z - \tau_p)(1 - e^{-t/\tau_p})\right)

with K = Icp Kvco T / (N (C1 + C2)), tz = R C1 and tp = R C1 C2 / (C1 + C2). Sampled at the
following reference edges, the loop gain is

.. math::

   L(z) = \sum_{k \ge 1} g(kT) z^{-k}
        = K \frac{(T + (\tau_z - \tau_p)(1-a)) z^{-1} - (a T + (\tau_z - \tau_p)(1-a)) z^{-2}}
                 {(1 - z^{-1})^2 (1 - a z^{-1})}, \quad a = e^{-T/\tau_p}.

Icp is the mean of the measured up and down currents at the lock point, for the code that the
controller's table gives the band, and Kvco is the slope of the band's lock tuning there. The
bandwidth is the frequency at which the magnitude of L on the unit circle falls through one,
and the phase margin is 180 degrees plus its angle there. The charge lands at the reference
edge, so this loop lags the continuous one by less than the half period that a hold would add
(about 1.3 degrees at 6.5 MHz with the nominal filter, against 4.7 for a half period).

The bench computes the bandwidth and margin at every ratio and every band that can lock that
ratio inside 0.2 to 0.5 V, each at its own lock point.

Loop delay
----------

The feedback edge reaches the PFD the divider's delay after the ring's edge, and the pump
switches the PFD's delay after each input edge. The feedback side of the PFD is the twin of the
reference side, so the two delays add up to one delay d of the charge after the error that it
answers, and the loop samples g that much later:

.. math::

   L_d(z) = \sum_{k \ge 1} g(kT - d) z^{-k}, \quad g(t) = 0 \text{ for } t < 0.

With d = mT + r, 0 <= r < T, b = exp(r / tp) and c = tz - tp, this is

.. math::

   L_d(z) = z^{-m} K \frac{(T + c(1-a) - r - c a (b-1)) z^{-1}
            - (a T + c(1-a) - r (1+a) - 2 c a (b-1)) z^{-2}
            - a (r + c (b-1)) z^{-3}}
           {(1 - z^{-1})^2 (1 - a z^{-1})}

which is the undelayed L(z) exactly when d = 0. A delay of a whole period lowers the margin by
exactly 360 f_c T degrees, since it only multiplies L by 1/z. A shorter delay moves the samples
along g instead of turning the phase of L, and costs less than 360 f_c d (about 0.7 of it in
the nominal loop of ``tests/test_model.py``). The bench prints the margin that the delay costs
at its poorest case (``pm_min_delay_cost_deg``).

Response to a phase step
------------------------

A step of the feedback phase by s at reference edge 0 gives the error sequence

.. math::

   E(z) = \frac{D(z)}{1 + L(z)}, \quad D(z) = \frac{s}{1 - z^{-1}}

which starts at s and settles to zero, since the loop has two integrators.

The row ``model_agreement`` reads ``loop.model_error_pct``. The loop bench's settling run
applies a step of a few hundred picoseconds once it has settled, and measures the error at each
reference edge after it. The figure is the largest difference between that run's errors and the
model's E over the response, in percent of the step:

.. math::

   \text{model\_error\_pct} = 100 \max_k |e_\text{run}[k] - e_\text{model}[k]| / |s|

where k = 0 is the first reference edge that sees the step. The model is taken at the run's own
band, code, ratio and settled vctrl, with parameters measured on the cells at that corner. A
loop gain off by a factor of two gives over 20 %, and so does a response of the wrong sign
(``tests/test_model.py``).

The row ``model_agreement_transistor`` reads ``loop.model_error_transistor_pct``, the same
figure taken against the loop bench's all-transistor in-lock run, which starts with the
feedback about 200 ps late:

.. math::

   \text{model\_error\_transistor\_pct} = 100 \max_k |e_\text{run}[k] - e_\text{model}[k]| / |e_\text{run}[0]|

over the run's twelve reference edges, k = 0 its first. The time-domain model starts from the
run's first error and control voltage, runs its ring at the run's own free-running frequency
and carries the settling run's static phase error as the pump's zero-charge offset, since the
transistor ring runs 0.04 to 0.1 % off its fitted tuning and the pump's zero sits a few ps from
zero. A gain off by two, a correction of the wrong sign and a start with either offset left out
are unit tests (``tests/test_loop_judges.py``).

Band search and lock points
---------------------------

The search keeps a band bit when the count of feedback edges over W = 64 reference cycles is
at most W. The count is W f / (N f_ref) within one, so a trial band is kept for certain below W
edges, dropped for certain at W + 1 or more, and may go either way in between. The model
follows both ways at every such step and so finds every band that the search can end on at the
measured preset level, with the search tuning (fast high). Each of these bands then locks where
its lock tuning (fast low) runs at N f_ref. The rows ``lock_point_low`` and ``lock_point_high``
take the lowest and highest of these over the four ratios.

The tuning is held at its last measured frequency past either end of its points, with no gain
there, and vctrl cannot pass the rails. A band that needs a lock point past its points or a rail
therefore has none. In the time-domain loop it leaves vctrl at the rail, where the ring runs
short of N f_ref and slips, and the controller sees a loss of lock. The lock-point rows count
such a band at that rail (VDD for a band too slow, 0 V for one too fast), so it misses them. The
model bench measures the tuning up to 0.55 V, so its model takes a lock point above 0.55 V as a
loss even though the ring still speeds up a little beyond it. This errs towards a loss, inside a
margin that the rows hold to 0.5 V anyway.

Time-domain loop
----------------

For the controller bench and the lock time the model also runs in time, one reference period at
a time, with the PFD as a tri-state state machine and its reset pulse, the measured pump
currents at vctrl, the filter's two nodes, the preset through its source resistance, the ring
between its search and lock tunings by the band line's time constant, and a divider by N. The
period is cut into 100 steps. A feedback edge is placed the divider's delay after the ring's
phase crosses a whole cycle, and the PFD acts on each input edge its own delay later. An edge
that falls past the end of a period is carried into the next. After every step vctrl and the C1
node are held between 0 V and VDD. The measured pump currents already fall to zero at the rails,
so the clamp only guards against a step's charge overshooting, or a pump table that stops short
of a rail. The step response follows the sampled model within 5 % of the step, and with a delay
of 2 ns it follows the delayed model within 1 % (``tests/test_model.py``).

The model starts as the controller does. The PFD is held clear until ``cp_en`` rises, just after
a reference edge, so that edge is missed and the next feedback or reference edge is the first
that counts. While ``div_hold`` is high the divider gives no edges, and on the reference edge
that releases it the divider starts again with a share of a feedback cycle already done. The
release is asynchronous to the counter's clock, so that share lies between 0 (a full count)
and 2/N (one counter clock, two ring cycles, early). The lock time is taken at both ends of
that window at every ratio, and the loop bench's settling run starts at the early end, where
the first feedback edge leads the next reference edge and dn comes first (the design review,
cases Q1 and T3).

Each period the model also says whether a PFD pulse passed the lock window: up or dn high for
longer than the window margin, beyond the reset pulse that both share. A pulse counts once, in
the period where it passes the margin. The controller bench toggles the controller's ``wide``
input for each, as the lock window cell does. For its cases the model can also carry a static
phase error, as a steady leak that the pump makes up with an up pulse of that length a cycle,
and seeded Gaussian jitter on the feedback edges.

Noise and jitter
----------------

The jitter is an estimate from simulated sensitivities and device noise, since ngspice has no
periodic noise analysis and its devices are silent in transient. The reference is taken as
noiseless. Every source is written as a one-sided time-noise PSD, and the loop at the lock point
shapes it. A source on the ring side (the ring's devices, its control path, the band line and the
filter resistor) is left as 1 / (1 + L) of itself at the output. A source at the PFD input (the
pump, the PFD and the divider) reaches the output as L / (1 + L) of itself, in time, which is
N L / (1 + L) in phase. A frequency noise S_f of the ring is S_f / (2 pi f)^2 in cycles squared
per hertz, over the output frequency N f_ref squared in seconds. The jitter is the root of the
shaped sum integrated from 1 to 100 MHz. How each source is measured is in the Jitter estimate
note.

Divider
-------

The model divides by N with the measured delay, and so it cannot see a counter that fails
above the lock frequency. During the band search the ring can run far above N x 250 MHz (band 12 at the
preset is about 5.2 GHz at tt, which puts 2.6 GHz on the counter). The divider bench's row
``divider_top_band`` holds exactly 2 x (6 + msel) at every ratio with the ring at band 15 and
vctrl at the supply, at every corner, and the model is trusted for the search only with it.
