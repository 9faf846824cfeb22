Controller flow
===============

The controller RTL goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
``$FLOW_HOME``, platform asap7) from synthesis to a routed block with parasitics extracted. The
flow bench (``benches/flow.py``) runs it and reads the slack, violations and size from the
flow's own reports. Its configuration is in ``flow/``:

======================  ==============================================================
file                    contents
======================  ==============================================================
``config.mk``           design, corners, floorplan, and the hook that writes the corner report
``constraint.sdc``      clocks, derate, port budgets and the crossing into the reference domain
``corner_slack.tcl``    worst setup and hold slack of every path group at each corner
======================  ==============================================================

The bench copies ``flow/`` and ``rtl/`` into ``orfs/`` of its run folder and runs
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... WORK_HOME=... NUM_CORES=1 finish`` there, so the
flow writes nothing in the tree or in the kit. Under signoff the run folder is the bench's
``$SIGNOFF_DIR``, and by hand (``python3 -m benches.flow``) it is ``build/flow``. The flow runs on
one thread because the detailed router's result can depend on the thread count, and the CPU is
about the same either way.

Settings
--------

Synthesis reads the SystemVerilog through Yosys's built-in ``read_slang``
(``SYNTH_HDL_FRONTEND = slang``) and maps it with the slow libraries (``CORNER = WC``). Placement,
clock tree, repair and the final report then time the design at two corners in one session:
``slow`` with ``$(WC_NLDM_LIB_FILES)`` and ``fast`` with ``$(BC_NLDM_LIB_FILES)``. Hold repair
aims 20 ps above zero (``HOLD_SLACK_MARGIN``). The core is filled to 30 % with a placement
density of 0.45. A trial by hand at 40 % and 0.60 gave the same slack within 15 ps, but its
detailed route took 359 s of CPU against 297 s.

Note that the constraint file on asap7 is in ps and fF, the libraries' own units, while the bench
prints ns.

===========================  ===============================================================
constraint                   value
===========================  ===============================================================
``ref_clk``                  4000 ps (250 MHz)
``fb_clk``                   1250 ps (800 MHz), above the 662 MHz of the highest band at
                             0.5 V with fast parts, divided by 12
uncertainty                  50 ps for setup, 20 ps for hold
derate                       0.95 early and 1.05 late, on every cell and net
inputs                       800 ps (20 % of the reference period) after ``ref_clk``, driven
                             by ``BUFx2_ASAP7_75t_R``
outputs                      800 ps before ``ref_clk``, 2 fF each
``fb_clk`` to ``ref_clk``    at most 1250 ps without clock latency, no hold check
``rst_n`` to ``fb_clk``      at most 1250 ps without clock latency, no hold check
===========================  ===============================================================

The Gray count crosses into the reference domain through two flip-flops a bit, so its hold check
means nothing. Its skew must still stay under one divider period, so the crossing keeps a bound
on its delay instead of being cut as a false path. ``rst_n`` reaches the divider domain's
reset synchroniser the same way.

Figures
-------

Each figure comes from a report that the flow writes, and a report that is missing or holds a
line that the reader does not know stops the bench with exit 1 and no figures.

======================================================  ========================================
figure                                                  read from
======================================================  ========================================
``setup_slack_CORNER_ns``, ``hold_slack_CORNER_ns``     ``6_corner_slack.rpt``, the least slack
                                                        of the path groups at that corner
``setup_slack_ns``, ``hold_slack_ns``                   the worse corner of the two
``drc_violations``                                      ``5_route_drc.rpt``, a block each
``antenna_violations``                                  ``drt_antennas.log``, a net each
``setup_violations``, ``hold_violations``,              ``6_finish.rpt``, the endpoint and
``max_slew_violations``, ``max_fanout_violations``,     electrical counts over both corners
``max_cap_violations``
``violations``                                          the sum of the seven counts above
``cells``, ``area_um2``                                 ``6_report.json``, fill cells left out
======================================================  ========================================

``corner_slack.tcl`` runs after the stock final report, in the same session with the extracted
parasitics. It writes OpenSTA's units and then ``report_checks -format slack_only`` for each
corner, for setup and for hold. The worse setup slack of the two corners must equal the final
report's own ``report_worst_slack``, which covers both corners at once, or the bench stops. The
reader converts from the report's time unit, so a report in ns reads the same as one in ps.

Note that the platform's technology LEF carries no antenna rules, so ``check_antennas`` has
nothing to check on asap7 and its report stays empty. The reader was tried on a report from the
same OpenROAD with antenna ratios added to copies of the LEFs, which is kept as a test input.

The flow logs also carry STA-1111 warnings that some arcs of the XOR, XNOR and half-adder cells
in the fast library (its 250407 issue) have no match in the slow one. In a report by hand on the
trial at 40 %, a path at the fast corner still took fast delays for those cells (an
``XOR2x2_ASAP7_75t_R`` 29 ps against 67 ps at the slow corner).

Results
-------

Routed layout with extracted parasitics, from ``signoff sim signoff/loupe_lock.toml flow`` on
a499935, on a machine shared with other runs.

==========================  =======  =======
figure                      slow     fast
==========================  =======  =======
setup slack (ns)            0.441    0.444
hold slack (ns)             0.063    0.019
setup slack, ref_clk (ns)   1.238    2.172
setup slack, fb_clk (ns)    0.685    0.958
==========================  =======  =======

The worst setup slack at both corners is on the bound of ``rst_n`` into the divider domain, where
the input's 800 ps budget leaves 441 ps of the 1250. The worst hold slack is at the fast corner
in the reference domain, 18.6 ps, close to the 20 ps that hold repair aims for on the parasitics
it estimates before routing. The route and the timing have no violation of any kind (all seven
counts 0).

The block has 2094 cells on 238.9 um2, in a core of 704.4 um2 (34 %): 207 flip-flops, 1027 other
gates with more than one input, 274 inverters, 95 repair buffers, 36 clock-tree buffers and
inverters, 209 tie cells and 246 tap cells. The tie cells hold the set input of the flip-flops
high, because the library's only flip-flop with an asynchronous reset
(``DFFASRHQNx1_ASAP7_75t_R``) also has a set. The 3359 fill cells are not counted.

The run took 495 s of wall time and 495 s of CPU (the bench's ``cpu_s``, which holds the flow's
child processes). The detailed route took 310 s of that and global routing 56 s, most of each in
pin access and the router's first two passes.

Planted fault
-------------

The planted flow fault writes the reference period as 4, the period in ns, in the constraint
file, which asap7 reads in ps, and its fault entry names the setup row. It is kept on the branch
``flow`` (``tests/faults/flow_period_in_ns.patch``) and is not in the sign-off yet, because its
rerun of the flow would take the bench CPU of CI past the 200 core-minutes of the budget (see
CPU below and ``signoff/pending``). In
``signoff run signoff/loupe_lock.toml --only spec,faults -j 3`` on 1e95c94 the faults check
passed, 2 of 2, with this fault caught by ``logic_setup`` at -2.427 ns. The same run gave the
flow rows the figures of the Results above to the last digit, and its spec check ended open
with 39 of 40 rows passed (``spe_mismatch`` is on the pending list).

==========================  =======  =======
figure                      slow     fast
==========================  =======  =======
setup slack (ns)            -2.427   -1.134
hold slack (ns)             -0.153   -0.088
==========================  =======  =======

The port budgets shrink with the period (0.8 ps), so the inputs' hold checks fail as well. The
fault's run counted 396 setup and 26 hold endpoints in violation, and no route or electrical
violation. Repair grew the block to 2707 cells on 300.3 um2, and the run took longer than the
clean flow because repair works on every path.

CPU
---

=====================================================  ===========  =============
run                                                    flow (s)     fault (s)
=====================================================  ===========  =============
``signoff sim`` of the flow bench on a499935           495
``signoff run --only lock,faults`` on a499935                       722
``signoff run --only spec,faults -j 3`` on 1e95c94     488          859
=====================================================  ===========  =============

Each figure is the bench's ``cpu_s``, which holds the flow's child processes, and ``make
cpu-table`` reads it from the bench's log. Every run shared the machine with other work, and the
last one ran beside the other benches at a load of about ten on eight cores. The bench and its
fault add 20 to 23 core-minutes to CI, on top of the table in the Loop bench note, section CPU
of every bench in CI, so the bench is in CI and its fault waits for a cut of the flow's routing
time or of another bench. The first ``--only lock,faults`` run was stopped after the fault's own run,
because with ``--only faults`` signoff first runs every spec row on a clean copy on one core.
