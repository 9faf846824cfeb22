Plots
=====

The plots here are generated, each by the command beside it.

.. list-table::
   :header-rows: 1

   * - file
     - generator
     - source
   * - ``tuning_tt.png``, ``tuning_ss.png``, ``tuning_ff.png``
     - ``make tuning-plots`` (``python3 -m benches.vco --corner CORNER --plot FILE``)
     - schematic
   * - ``lock_tt.png``
     - ``make loop`` (``python3 -m benches.loop --corner tt --plot FILE``)
     - settling run
   * - ``phase_noise_tt.png``
     - ``make phase-noise-plot`` (``python3 -m benches.model --corner tt --plot FILE``)
     - estimate from the schematic

The tuning curves come from the oscillator bench on the ring and bias cells of 80b2247
(unchanged since), whose band ends and overlaps equal those of that commit's clean-clone CI run
at each corner.

The lock transient is the loop bench's settling run at tt on c7131b0, with bias, PFD, pump and
filter on transistors around the fitted ring and dividers. The phase noise by source is the
model bench's jitter estimate at tt on the same commit, from .noise and the ring's impulse
sensitivity, shaped by the loop model. Both gave the figures of the release run of a96178c
(Release run), which leaves those benches and cells unchanged.
