Design review
=============

The plan was reviewed before design by reviewers who saw only the requirements and the plan,
and each finding was worked as a concrete failing case. The table keeps each finding with its
fix and the test or run that covers it. Where that test belongs to a part not built yet (the
noise estimate, the mismatch benches), the finding stands in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ladder needing Kvco of 2.67 GHz/V with the filter sized for 1.5 GHz/V crosses at
       10.2 MHz at tt and 11.4 MHz with ss passives, past the 10 MHz window.
     - serious
     - Kvco about 2.1 GHz/V, filter 7.5 k, 17 p, 0.7 p, pump code set from the found band so
       that Icp Kvco / N holds, bias and V-to-I both scaling as 1/R.
     - Rows bandwidth_low, bandwidth_high and phase_margin of the model bench. The model is
       measured on the cells at every corner.
   * - R2
     - The search keeps the highest band slow at the preset, so with the preset at VDD/2 the
       lock point reaches 0.546 V at ss, past the pump's matched range.
     - serious
     - Preset at 0.42 x VDD, W = 64 cycles, measured tuning and pump curves to the rails in
       the model.
     - Rows lock_point_low and lock_point_high of the model bench, and the logic bench's
       case ``end_band_locks``.
   * - R3
     - Thermal noise of the 5 uA reference mirrored about 100 to 1 onto the band line moves
       every stage at once and gives 16 to 20 ps rms.
     - serious
     - Band mirror gate line low-passed below 0.3 MHz, its resistor shorted by ``fast``
       during bias wait and search. The jitter estimate adds the line as one common source
       through the measured df/dV.
     - The oscillator bench prints the line's df/dV (``vco.dfdv_line_ghz_per_v``), and the
       model bench the line's share of jitter (``model.line_jitter_ps``) and, among the other
       sources, ``model.jitter_line_ps`` (0.80 ps at tt with the present ring). Row jitter is
       met at every corner in the clean-clone CI run of 41c8cf5 (3.53, 4.02 and 3.13 ps at tt,
       ss and ff, an estimate from the schematic; the band line 0.80, 0.67 and 0.88 ps).
   * - R4
     - One instance per 4 uA pump unit gives 15 to 20 % current sigma each, and 12 to 14 ps
       random static phase error at ss, past 15 ps with the systematic part.
     - serious
     - Each matched array is at least 16 unit instances at the lowest code, amplifier input
       pair at least 4 a side.
     - The pump cell has 16 instances in each array at code 4 and four two-fin instances a
       side in the amplifier's pair, and a follower with a clamp holds the steering node at
       vctrl. Row spe_mismatch of the pfdcp bench (30 seeds, lowest code, 10 mV sigma) is met
       at every corner in the clean-clone CI run of 41c8cf5: 9.36, 9.44 and 9.04 ps at tt, ss
       and ff, against 15 ps (schematic).
   * - R5
     - A 1 us all-transistor settling run takes 30 to 55 minutes a corner, and a fault
       aimed at it would push CI past its time.
     - serious
     - Loop bench in two runs (fitted ring and dividers for settling, ten reference cycles on
       transistors in lock). All-transistor settling kept as a timed make target.
     - ``make loop-transistor`` at tt: 900 ns on every block's transistors took 92.8 minutes
       and locked, so the two-run form stays at every corner. The loop bench's note keeps the
       timing and the CI wall time of the two-run bench.
   * - R6
     - A ring too fast and a correct band 0 give the same search decisions, cal_fail was
       judged at the wrong voltage, and lock wait had no exit.
     - serious
     - End bands go to acquire, lock wait times out after 2 us, sets cal_fail and turns the
       pump off.
     - Controller bench cases (ring too fast, too slow, legal locks on bands 0 and 15). The
       logic bench's cases ``calibration_fails`` and ``end_band_locks`` hold them.
   * - R7
     - A loop off by 1 % could be declared locked and never flagged.
     - serious
     - Running sum of window differences after lock, and a single-window threshold of four.
     - The logic bench's case ``loss_of_lock`` (a slip at a rail is flagged, a 1 % drift
       inside the range stays locked), and the planted lock-detector fault, which it catches.
   * - R8
     - Hot with R +20 % and cold with R -20 % nearly cancel the beta multiplier's spread,
       while the slow-cold and fast-hot crossings miss both ends of the ladder.
     - serious
     - A CTAT leg makes the unit current 1/R and flat in temperature, and the range rows also
       run the crossings.
     - Rows range_high_cold and range_low_hot of the oscillator bench.
   * - R9
     - Presetting vctrl alone charges C1 through R with a 160 to 220 ns time constant.
     - minor
     - Preset both vctrl and the C1 node during bias wait.
     - The filter cell presets both nodes through its own transmission gates. Project rows
       preset_source (under 3 k) and preset_leakage (under 1 nA) of the filter bench.
   * - R10
     - The first count of about 690 cycles left under one lock window of margin.
     - minor
     - Windows of 32 cycles from acquire, lock on four of them, 2.3 us budget.
     - Row lock_time (the controller RTL in Icarus against the model, at every corner's
       parameters).
   * - R11
     - A 0.7 us run leaves up to 8 ps of a 1 ns phase step in the static phase error at ss.
     - minor
     - The settling run is long enough for its step and spe_ps is taken only over its
       settled end.
     - The loop bench's settling run starts from the preset and takes its phase step only
       after 1.3 times the model's settling (at most 300 cycles), and judges lock and spe_ps
       on the 32 cycles before the step (rows spe_loop and lock_corners). In the clean-clone
       CI run of 41c8cf5, with the step at twice the model's settling, the run settled at 684,
       1016 and 316 ns at tt, ss and ff, the step came at 300, 300 and 198 cycles, and spe_ps
       was 1.00, 2.64 and 0.44 ps.
   * - R12
     - A single-instance band MSB leaves a hole between bands 7 and 8 in 14 to 26 % of parts.
     - minor
     - Every band unit is several instances.
     - The oscillator cell's instance counts, and stretch row band_overlap_mismatch of the
       vco_mismatch bench (ten seeds at tt), which runs in the sign-off: worst overlap 5.28 %
       in the clean-clone CI run of 41c8cf5 (schematic).
   * - R13
     - The -35 dBc ripple limit is 4.4 mV only at 2 GHz/V.
     - minor
     - The ripple budget is stated at 3 GHz/V (3 mV).
     - Row spur of the loop bench, from the settling run's ring edges.
   * - S1
     - At tt and N = 18 the search tries band 12 (about 5.2 GHz at the preset), which puts
       2.6 GHz on the counter. A counter good only to 2.5 GHz drops edges, the count reads
       low, the search keeps ever higher bands and the loop never locks. The ideal divider
       of the model and the near-lock loop benches would not show it.
     - serious
     - The prescaler and counter must divide exactly at every ratio with the ring at band 15
       and vctrl at the supply, at every corner.
     - Project row divider_top_band of the divider bench (ring at band 15, vctrl at the
       supply, every msel), at every corner. The crossings run is pending.
   * - S2
     - The jitter estimate passed the bias cell's noise through the band line's low-pass but
       left out the thermal noise of that low-pass resistor. At 265 k and 2 pF it alone gives
       about 6 ps rms, so the total is near 7 ps while the row would print about 3.2 ps.
     - serious
     - The resistor's noise is a source common to all stages through the measured df/dV, and
       the low-pass C is sized so that the line stays within its 1.5 ps budget.
     - The model bench's ``line_jitter_ps`` takes the line's .noise with its resistor, and
       the jitter estimate carries it as one source. Row jitter is met at every corner in the
       clean-clone CI run of 41c8cf5 (3.53, 4.02 and 3.13 ps, estimate).
   * - L1
     - With the band line at 667 k and 1.5 pF, its resistor's 4kTR alone integrates to 3.7 ps
       rms at tt, and a .noise run of the line gives 5.4 ps at ff, past the 5 ps limit on its
       own.
     - serious
     - The line's capacitor is raised so that (df/dV)^2 4kT/(R C^2) fits the line's 1.5 ps
       budget at every corner.
     - Figure ``model.line_jitter_ps`` of the model bench at every corner (the line's .noise
       with its resistor, through the low-pass, the measured df/dV and the model's loop). The
       line is now 2.5 M and 3 pF (0.80, 0.67 and 0.88 ps at tt, ss and ff in the clean-clone
       CI run of 41c8cf5, an estimate); the oscillator note keeps the attempts.
   * - L2
     - The line's off switch leaks through the low-pass resistor, so the line sits up to
       1.1 mV below ibn once fast falls, which moves the ring about 1 % after the search.
     - serious
     - No leakage path on the filtered node, and the model takes its lock tuning with fast
       low.
     - Project row line_shift (vb - ibn with fast low, within 100 uV), and the lock-point
       rows of the model, which take the shifted tuning.
   * - L3
     - At ss with R and C at -20 %, the pump carries 1.25 times its current with the slow
       corner's headroom, and misses 2 % near 0.5 V at the higher codes.
     - serious
     - Headroom for 1.25 times the current at 0.665 V and 0.5 V at every code 4 to 12, and the
       pump bench covers those codes.
     - The pump bench at every code 4 to 12, and its project row held at ss with the passives
       at -20 %.
   * - L4
     - The settling run started at the fitted lock point, while the controller releases the
       loop from the preset, about 150 MHz from lock, so a pull-in fault would pass every row.
     - serious
     - The settling run starts from the filter cell's preset with the band and code of the
       search and a phase error, and runs until settled.
     - Rows lock_corners, spe_loop and spur, from the loop bench's settling run.
   * - L5
     - CI took 25 to 30 minutes on 8 cores and about 110 core-minutes, and the work ahead adds
       benches and faults, while CI machines may have only 2 cores.
     - serious
     - A budget of 200 core-minutes, measured bench by bench.
     - The CPU table of the loop note, from a clean-clone CI run.
   * - L6
     - vctrl jumps about 40 fC within a nanosecond of cp_en rising, before the loop pulls it
       back.
     - minor
     - Find the cause of the kick and bound it.
     - The pump bench's figure for the charge put on vctrl at enable with up and dn low, and
       its project row.
   * - N1
     - The work ahead at first estimate needs about 450 core-minutes, which a machine of 2
       cores cannot finish within 120 minutes.
     - serious
     - Every bench in a measured CPU table with its sum under 200 core-minutes. The model's
       tuning uses the fast run plus the line's measured shift, not a second slow sweep.
     - The CPU table of the loop note, from a clean-clone CI run. The run of adb4aac summed to
       178.1 core-minutes, after the run of a604e91 had taken 244.9 and the cuts tried were
       recorded there.
   * - N2
     - From the preset the phase error peaks near 860 ps, so comparing the model over that
       start judges the start-up, not the loop.
     - serious
     - After the settling run has settled and been judged, a phase step of a few hundred ps,
       and the model compared over the response to it.
     - Row model_agreement, and the unit tests of model_error_pct (loop gain off by two,
       wrong sign).
   * - N3
     - A 1 % drift of the ring after lock is tracked by the loop, so a correct detector stays
       locked and the planned loss case could not pass.
     - serious
     - The loss case drives the ring past the control range so the loop slips, and a 1 %
       drift inside the range must stay locked.
     - Both cases in the logic bench (row logic_bench).
   * - N4
     - The model took R and C from the corner's scale factors alone, so a filter capacitor a
       decade off would not move a model row.
     - serious
     - Every model parameter is measured on the cells at the corner by the model bench.
     - The model rows, which read the model bench.
   * - N5
     - At 6 pF the band line needs about 340 ns to settle within 2 %, past the bias wait, so
       the first search count runs on a short line.
     - serious
     - The line settles within 0.1 % inside the 300 ns bias wait at every corner.
     - Project row line_settle (the oscillator bench's start-up run, timed at vb with its
       final capacitor, within 300 ns), and the lock-point rows.
   * - N6
     - The static phase error budget took 9 ps as 3 sigma.
     - minor
     - With the measured systematic part the random part must stay under about 9.5 ps, worst
       of 30 seeds.
     - Row spe_mismatch of the pfdcp bench, met at every corner in the clean-clone CI run of
       41c8cf5 (see R4). The worst seed sits 5.6 ps inside the limit, about 1.3 sigma of the
       seeds' spread, so the margin is a statistical one.
   * - N7
     - The settling run's fitted ring holds one band, so the controller cannot search inside
       it.
     - minor
     - With the manual band and pump code set, the controller goes from bias wait straight to
       acquire.
     - The logic bench's manual-code case.
   * - N8
     - The pump override could set codes 13 to 15, where the pump is not signed for matching.
     - minor
     - Every pump code, the override included, is held to 4 to 12.
     - The logic bench's override case.
   * - M1
     - One 10 mV offset in the bias core, its output copies, the pump's local bias stage or the
       ring's copy mirrors moves every band and the pump current at once (band 15 at 0.5 V from
       4.62 to 8.17 GHz over the ladder's seeds at tt, the pump current down to 0.645 of its
       nominal).
     - serious
     - Repeated unit instances where one device sets a current for many, and a ladder whose
       margins hold the range over the seeds.
     - The ladder bench's rows range_low_mismatch and range_high_mismatch at tt, and its
       project rows range_high_mismatch_crossing and range_low_mismatch_crossing, which hold
       the spreads s15 and s0 to the margins of the passive crossings (3.38 and 23.87 % against
       6.89 and 25.11 % on the ring with degenerated mirrors and 36 fixed units). The bias cell
       is a beta multiplier with a Vgs/R leg, built of repeated and degenerated devices (unit
       spread 4.0 % rms over 30 seeds at tt against 16.8 %). The pump's arrays and every device
       on ``nb`` and ``pg`` are degenerated by 40 mV. The pfdcp bench prints its weakest seed's
       pump current, 0.824, 0.858 and 0.787 of nominal at tt, ss and ff (schematic, runs in the
       Mismatch benches note).
   * - M2
     - The lock detector counts feedback edges only, so lock is declared 128 cycles after
       acquire at every corner while the phase still slews.
     - serious
     - A phase criterion for lock.
     - Not built yet. It stands in ``signoff/pending`` (review_lock_phase).
   * - M3
     - A ring 0.5 % short at the rail slips slowly, and locked toggles without cal_fail.
     - serious
     - The phase criterion refuses the lock, and a loss soon after a lock ends in cal_fail.
     - Not built yet (review_lock_phase in ``signoff/pending``).
   * - M4
     - The model agreement row compares the model with a run built from its own parameters.
     - serious
     - A second comparison with the all-transistor in-lock run.
     - Not built yet (review_model_transistor in ``signoff/pending``).
   * - M5
     - The dump follower's sink is fixed, so its output devices carry 15 uA less the arrays'
       difference, and at code 12 on a strong seed the follower rings (up to 178 % overshoot at
       ss and -40 C).
     - serious
     - An output sink that grows with the pump code, and a zero resistor in the Miller path.
     - The pump bench's follower step at codes 4 and 12 at every corner, and
       ``make follower-seeds`` on the three pfdcp seeds with the strongest up array at ss and
       -40 C (worst 11 % overshoot, 4.5 ns settling), recorded in the Charge pump note.
   * - M6
     - The code was loaded on the edge that raised cp_en, so the kick case held the code and
       measured nothing.
     - minor
     - The controller loads the code four reference cycles ahead of cp_en.
     - Row pump_kick on the pump start bench, with the PFD driving the pump and the code
       switched from 4 to 8 and to 12 16 ns ahead of en, at every corner; the switch on the
       enable edge is printed beside it. The logic bench's case code_leads_enable.
   * - M7
     - The replica amplifier was stepped only at code 12, where it is most damped.
     - minor
     - Judge the step at code 4 as well.
     - Row pump_settle, the worse of codes 4 and 12, at every corner and at ss and -40 C in the
       crossings run.
   * - M8
     - The model's pump and tuning run on past their measured points and vctrl is not clamped,
       so the model can lock above the supply.
     - minor
     - Pump swept to VDD, vctrl and C1 clamped, tuning held flat past its last point.
     - Not built yet (review_model_rails in ``signoff/pending``).
   * - M9
     - The bias bench loaded ibn with one unit, while the product hangs the ring's 3 pF band line
       on it.
     - minor
     - Load the bench as the product does.
     - Row bias_start on the loaded bench at every corner. With the line boost of the bias cell
       the start takes 15.1, 13.0 and 18.7 ns at tt, ss and ff (125.3 and 212.7 ns at tt and ss
       before it), and 25.7 and 4.8 ns at the crossings ss -40 C and ff 100 C 0.665 V.
   * - M10
     - The divider bench ran at reltol 1e-2 at every corner.
     - minor
     - The default tolerances, with a guess on the band line and more iterations for the cold
       operating point.
     - Row divider_top_band at the default tolerances at every corner, and at ss and -40 C and
       ff, 100 C and 0.665 V in the crossings run. The filter bench runs at the default
       tolerances too.
   * - M11
     - The divider and PFD delays are measured but left out of L(z).
     - minor
     - A delay term in the model.
     - Not built yet (review_model_rails in ``signoff/pending``).
   * - M12
     - Two tables gave different model-agreement figures for the same run.
     - minor
     - Each table names the run that made it.
     - Not built yet (review_model_transistor in ``signoff/pending``).
   * - M13
     - pg and nb in the pump and c1 in the filter carried no wire load, and no run covered the
       dividers' slowest clock with fast parts hot.
     - minor
     - Wire loads on those nets, and a divider case at N = 12 with band 0 at 0.2 V.
     - The pump and filter cells' wire capacitors, and the crossings run's case at ff, 100 C and
       0.665 V with the slowest clock (divides by 12, dynamic nodes no lower than 0.619 V).
   * - P1
     - A phase window 15 ps past the reset pulse drops lock on a good part, since the worst
       seed's static phase error and the ring's jitter put a pulse past it on about 8 % of
       cycles.
     - serious
     - A margin of at least 35 ps past the longest reset pulse, its delay built from the reset
       path's own stages, wide pulses counted against a threshold.
     - Not built yet (review_lock_phase in ``signoff/pending``).
   * - P2
     - A limit on band 15's spread alone does not keep the range, and moving the ladder keeps
       its ratio of bottom to top.
     - serious
     - Separate spreads s15 and s0, with crossing rows on both.
     - The ladder bench's s15 and s0 and its project rows range_high_mismatch_crossing and
       range_low_mismatch_crossing (see M1).
   * - P3
     - The transistor comparison fails a correct model from a 41 ps start.
     - serious
     - The model takes the run's own ring frequency and offset, a later start and about 12
       cycles.
     - Not built yet (review_model_transistor in ``signoff/pending``).
   * - P4
     - Averaging the bias path by instances alone would cost about 130 core-minutes.
     - serious
     - Each change costed in the CPU table before it lands.
     - The CPU table of the loop note, from the clean-clone CI run, with each change's cost at
       one corner beside it.
   * - P5
     - A kick case on the enable edge checks a sequence that the controller no longer makes.
     - serious
     - pump_kick judged with the code switched at the controller's lead, the enable-edge case
       kept as a printed figure.
     - Row pump_kick on the pump start bench (see M6). The enable-edge switch gave 0.0071,
       0.013 and 0.0051 fC at tt, ss and ff on the pump start bench, well under the 0.25 fC
       row, not the 1 fC first estimated, since this pump's lines settle within 4.1 ns.

   * - Q1
     - cp_en rises just after a reference edge, so the PFD misses that edge and the free-running
       feedback comes first. At tt, code 12, dn stayed high for 3.6 ns and vctrl fell from 0.298
       to 0.047 V, while the model and the loop bench start from a chosen phase.
     - serious
     - Start the loop at a known phase (the dividers held and released by the enabling edge), or
       start the model and the loop bench at the phase that the enable gives.
     - Not built yet (review_start_phase in ``signoff/pending``).
   * - Q2
     - With the bias cell's instances first in the draw, spe_mismatch read 13.49, 11.08 and
       16.47 ps at tt, ss and ff, past 15 ps at ff, with the arrays in weak inversion setting
       the spread.
     - serious
     - Arrays degenerated by 40 mV a code step, with every other device on ``nb`` and ``pg``
       likewise, and a zero in the replica amplifier's compensation.
     - Row spe_mismatch of the pfdcp bench at every corner: 7.76, 6.65 and 9.63 ps at tt, ss and
       ff, sigma 3.15 to 3.18 ps (schematic, runs in the Mismatch benches note). Row pump_settle
       for the compensation (0.80, 1.51 and 0.42 ns).
   * - Q3
     - The band line's df/dV grew with the ladder, and its noise through a nominal loop reached
       1.60 ps at ff against a 1.5 ps budget.
     - minor
     - Lower the line's pole if the model bench's band-line share passes 1.5 ps at any corner or
       crossing.
     - The model bench's band-line share (``model.jitter_line_ps``) at every corner and at the
       crossings of the crossings run.
   * - Q4
     - The tuning and lock plots show an earlier design.
     - minor
     - Every plot made again from the run that gives the README's figures.
     - Not built yet (datasheet in ``signoff/pending``).

Cases S1 and S2 came from a second review of the plan and the specification, by reading
only. Cases L1 to L6 came from a review of the first closed loop, and N1 to N8 from a review
of the plan for the controller, the model, the noise estimate and the mismatch benches.
Cases M1 to M13 came from a review of the noise and mismatch work, and P1 to P5 from a review
of the plan to repair them. Cases Q1 to Q4 came from a review of the matching work.
