Plots
=====

The plots here are generated, each by the command beside it.

=================  =========================================================  ==========
file               generator                                                  source
=================  =========================================================  ==========
tuning_tt.png,     ``make tuning-plots`` (``python3 -m benches.vco --corner   schematic
tuning_ss.png,     CORNER --plot FILE``)
tuning_ff.png
lock_tt.png        ``make loop`` (``python3 -m benches.loop --corner tt       settling
                   --plot FILE``)                                             run
phase_noise_       ``make phase-noise-plot`` (``python3 -m benches.model      estimate
tt.png             --corner tt --plot FILE``)                                 from the
                                                                              schematic
=================  =========================================================  ==========

The tuning curves come from the oscillator bench on the ring and bias cells of 80b2247 (unchanged
since), whose band ends and
overlaps equal those of that commit's clean-clone CI run at each corner.

The lock transient is the loop bench's settling run, with bias, PFD, pump and filter on
transistors around the fitted ring and dividers. The phase noise by source is the model
bench's jitter estimate at tt, from .noise and the ring's impulse sensitivity, shaped by the
loop model.
