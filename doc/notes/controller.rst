Controller
==========

The controller is the SystemVerilog in ``rtl/``, one module a file, with ``controller`` as its
top. It brings the loop up from reset, picks the ring's band by counting divider edges, sets
the pump code from the band, and watches for lock and loss of lock. Everything runs on the
250 MHz reference except an 8-bit Gray counter, which is the only logic clocked by the divider
output ``fb_clk``.

=================  ==============================================================
module             contents
=================  ==============================================================
``controller``     top, Gray-to-binary conversion of the synchronised count
``reset_sync``     reset asserted at once and released on the second clock edge
``gray_counter``   divider edge counter in the ``fb_clk`` domain
``synchronizer``   two flip-flops a bit into the reference domain
``sequencer``      start-up states, band search, code load, lock wait time-out
``pump_code``      band-to-code table and the override, held to 4 to 12
``lock_detector``  lock and loss-of-lock windows
``registers``      register block on the write bus
=================  ==============================================================

Ports
-----

==============================  ===  =====  ==================================================
port                            dir  width  meaning
==============================  ===  =====  ==================================================
``ref_clk``                     in   1      reference clock, 250 MHz
``rst_n``                       in   1      reset, asserted asynchronously, released synchronously
``fb_clk``                      in   1      divider output
``wide``                        in   1      lock window, toggles once for each wide PFD pulse
``bus_addr``                    in   4      register address
``bus_wdata``, ``bus_we``       in   8, 1   write data and strobe, reference domain
``bus_rdata``                   out  8      read data, decoded from ``bus_addr`` without a clock
``bias_en``, ``vco_en``         out  1      bias and ring enables
``cp_en``                       out  1      pump enable
``pre``                         out  1      vctrl and C1 preset
``fast``                        out  1      band line low-pass bypass
``div_hold``                    out  1      counter hold, released on the edge that raises ``cp_en``
``band``, ``icp``, ``msel``     out  4,4,2  band, pump code and counter setting
``locked``, ``cal_fail``        out  1      status
==============================  ===  =====  ==================================================

Every output is a flip-flop except ``bus_rdata``, so the analog blocks never see a decoding
glitch. Both clock domains get their own reset synchroniser. The one on ``fb_clk`` only
releases the counter after two divider edges, and while the ring is stopped the counter simply
stays at zero.

Counting divider edges
----------------------

The Gray counter in the ``fb_clk`` domain keeps a binary count and a Gray copy, each in its own
register, so exactly one bit of the Gray copy moves on each divider edge. The reference domain
samples the Gray copy through two flip-flops a bit and converts it back to binary. Any sample
is therefore either the count before an edge or the count after it, never a mixture, and a
window of W reference cycles taken as the difference of two samples holds the divider's edge
count within one. The differences telescope: over any run of windows the summed counts are
within one of the edges that really came, however many windows there are. Both the band search
and the lock detector rest on that property.

The count is eight bits, so a window can hold at most 255 edges. The longest window (64 cycles)
would wrap at about 1 GHz on ``fb_clk``. The divider bench measures the ring at band 15 with
vctrl at the supply at 6.84 GHz at ff (7.2 GHz fast and hot), which is 600 MHz at N = 12, well
inside that.

The crossing is the ``edges_sync`` synchroniser. The flow must treat ``ref_clk`` and
``fb_clk`` as asynchronous and keep the skew across the eight Gray bits under one divider
period (about 1.4 ns at 700 MHz).

Sequencer
---------

The sequencer leaves reset in idle and, with ``enable`` set (its reset value), enters bias
wait on the next edge.

==========  ====  =======  ====  ====  =====  ====  =========================================
state       code  enables  pre   fast  cp_en  hold  leaves for
==========  ====  =======  ====  ====  =====  ====  =========================================
idle        0     0        0     0     0      1     bias wait when ``enable`` is set
bias wait   1     1        1     1     0      0     search after 75 cycles, or load with the
                                                    manual band set
search      2     1        1     1     0      0     load after four steps of 72 cycles
load        3     1        1     1     0      1     acquire after 4 cycles (16 ns)
acquire     4     1        0     0     1      0     lock wait on the next cycle
lock wait   5     1        0     0     1      0     locked on lock, cal fail 500 cycles after
                                                    acquire
locked      6     1        0     0     1      0     bias wait on a loss with relock set, lock
                                                    wait without, cal fail on the third short
                                                    lock in a row
cal fail    7     1        1     0     0      1     bias wait on a ratio write
==========  ====  =======  ====  ====  =====  ====  =========================================

"enables" is ``bias_en`` and ``vco_en`` together, and "hold" is ``div_hold``, which is also
high in reset. Clearing ``enable`` sends any state to
idle, and a write to the ratio register sends any other state to bias wait.

Bias wait lasts 75 cycles (300 ns), with the preset and ``fast`` already on, which is the
budget's 0.3 us for the bias and preset. The band is held at 0 there.

The band search is binary over the four band bits from the MSB, with vctrl held at the preset.
For each bit the sequencer sets it, lets the ring settle for 8 cycles and then counts divider
edges over W = 64 cycles. A count of at most 64 means the ring is still at or below
N x 250 MHz, so the bit stays set; a higher count clears it. The search keeps the highest band
that is slow at the preset and so puts the lock point above the preset. For example, on the
nominal ring of the bench at N = 16, band 8 at 0.294 V gives 68.1 edges in a window and is
cleared, band 4 gives 52.4 and stays, band 6 gives 60.2 and stays, and band 7 gives 64.2, so
its count is 64 or 65 depending on where the edges fall and the search ends on 6 or 7. Both
lock, at 0.41 and 0.29 V. The counting sample sits three
cycles behind the divider (two synchroniser stages and the binary register), which takes the
same three cycles off both ends of each window, so the settle is really five cycles. Four
steps take 288 cycles.

A search that ends on band 0 or band 15 goes on to load and acquire like any other. Band 0 is
never counted, so a ring too fast for every band and a ring whose lock lies low in band 0 give
the same four decisions, and only the loop itself can tell them apart. The same holds for band
15.

Load puts the found band on ``band`` and its pump code on ``icp``, and acquire raises
``cp_en`` ``LEAD_CYCLES`` = 4 reference cycles (16 ns) later. The code comes from a table,
(band + 9) / 2 rounded down and held to 4 to 12, which gives 4 at band 0 and 12 at band 15 and
equals ``loupe_lock.model.pump_code``.

The lead is there for the pump. A new code switches slices of the pump in, and the code lines
parked at the rails share their charge with the pump's ``pg`` and ``nb`` gate lines. Loaded on
the edge that starts the pump, that charge would reach the filter as a kick (the design
review, case M6). With the lead, the gate lines have settled before the pump drives the
filter. The pump bench's turn-on kick must therefore be measured with the code switched this
lead ahead of ``en``. The lead is set by one localparam in ``rtl/sequencer.sv``, which the
logic bench reads, so a change of the lead touches only that line and the pump bench.

The preset and ``fast`` stay on through load, and acquire releases both on the edge that
raises ``cp_en``. The same edge releases ``div_hold``. ``cp_en`` is a flip-flop, so it rises
just after that reference edge and the PFD, held clear until then, cannot see it. A free-running
counter would put its next feedback edge anywhere in the cycle, and one that came before the
next reference edge would drive the pump down for up to a whole cycle (the design review, case
Q1). Held through load, the counter starts a full count on that edge instead, so the first
feedback edge follows the next reference edge by the residual frequency error and the fixed
delays, within one counter clock period (the note PFD and divider, Hold). The counter is held
in reset, idle, load and cal fail, and runs through the bias wait and the search. In the bias
wait it runs for its own reset synchroniser: the fb domain leaves reset only after two divider
edges, and on the manual path, which skips the search, a counter held from reset would lose the
first two edges after acquire to that synchroniser, so the first lock window would read two
short. The preset must hold, because with the pump off and the preset released
nothing would hold the filter and vctrl would float for the lead. ``fast`` holds so that the
band line settles on the band just loaded, which can differ from the last band on trial by
bit 0, or for the manual band from the band 0 of bias wait.

Lock wait then waits for the lock detector, with a time-out of 500 cycles (2 us) counted from
acquire. On the time-out the sequencer sets ``cal_fail``, turns the pump off and presets
vctrl again, and stays there until a ratio write, a cleared ``enable`` or a reset. The band
and code do not change while ``cp_en`` is high. A relock loads new ones only after ``cp_en``
has fallen, in the load state of the next start.

With the manual band set, bias wait goes straight to load with the band override. The pump
code then comes from the table for that band, or from the pump override when the manual pump
code is set too. With only the manual pump code set, the search runs as usual and load takes
the override in place of the table. Every code, the override included, is held to 4 to 12,
because the pump is only signed for matching there (an override of 15 gives 12, and 1 gives
4). The overrides are read when load starts, so a later write to them acts on the next start.

A restart always goes back to bias wait, both after a ratio write and after a loss with relock
set. We chose this over restarting at the search because the search must count at the preset,
and the preset needs its time to pull vctrl and the C1 node back from the lock point
(2 k into 17.7 pF is about 35 ns), while ``fast`` must also bring the band line back to its
search state. The price is 75 cycles on every restart.

The shortest lock from reset is therefore two cycles of reset synchroniser, 75 of bias wait,
288 of search, four of load, one of acquire, the detector's three cycles of delay and four lock
windows (128 cycles), about 501 cycles or 2.01 us, against the specification's 3 us.

A loss that ends a lock of under 1024 cycles (4.1 us) counts as a short lock, and the third
short lock in a row ends in cal fail, with relock on or off. A part whose top band falls just
short of the target at the rail would otherwise lock, slip, and lock again for ever. A lock
that lasts 1024 cycles clears the count, and so does a restart. With relock set each round
takes at most the bias wait, the search, the 2 us of lock wait and the short lock, about 7.6 us,
and without it the lock wait and the short lock, so cal fail comes within about 25 us of the
first lock.

Lock detector
-------------

The detector runs while ``cp_en`` is high and cuts the time from acquire into windows of 32
reference cycles. The first window opens three cycles after the edge that raises ``cp_en``.
The counter was held until that edge and gives its first edge about a cycle later, while the
synchronised count shows each edge three cycles late, so a window that opened on the edge
itself would end before the count of its last three edges had arrived and read -3 or -4 (the
design review, case T2). Opened three cycles later, both of its ends see the count as it was
three cycles earlier, from the held count on. Each window's difference is its divider edge
count less 32.

Lock also needs the phase. The lock window cell flags each PFD pulse, up or dn, that lasts
longer than the reset pulse by its margin (at least 35 ps, the static phase error limit plus
four times the jitter limit, see the note PFD and divider), and toggles its ``wide`` output
once for each. The controller takes ``wide`` through a two-flop synchroniser and counts every
change as one wide pulse. Lock is declared at the end of a window when the last four
differences (the windows to lock field) sum to at most one in magnitude and the last two
windows, 64 cycles, held at most two wide pulses. We count the wide pulses against a limit over
the run rather than restarting it on any one, because a true lock with the worst mismatch seed's
offset and the ring's jitter still passes the margin now and then. A window with sixteen wide
pulses or more while locked is a loss, as the phase has left the window for half of it. From then on every difference is added to a running sum. In true lock
that sum stays within one, because the window counts telescope, so a sum of two or more in
magnitude means the divider has slipped at least a cycle. A single window that differs by
four or more (the loss threshold field) is also a loss. A loss drops ``locked``, sets the
sticky loss flag, and restarts the detector on fresh windows.

A loop that sits at a rail and slips once every hundred cycles shows windows of 0 and -1 only,
which no per-window threshold would flag. Its phase passes the window's margin long before the
first whole slip, so the wide pulses flag it first (case loss_of_lock). The running sum, which
reaches -2 within about two hundred cycles, is the backstop for a slip that the window's flag
misses, and the case count_backstop holds that flag low to show that it acts alone.

The windows to lock field is held to 1 to 8, the depth of the detector's history, and the loss
threshold to at least 2, since a single window can be off by one in true lock.

Registers
---------

Writes are taken on the rising edge of ``ref_clk`` with ``bus_we`` high. A write to an unused
address (8 to 15) or to a read-only register changes nothing, and unused addresses read 0.

=======  ==============  ====  =====  ========================================================
address  register        bits  reset  meaning
=======  ==============  ====  =====  ========================================================
0        control         0     1      enable
0        control         1     1      relock on loss
0        control         2     0      manual band
0        control         3     0      manual pump code
1        ratio           1:0   2      ``msel``, N = 2 x (6 + msel); any write restarts at
                                      bias wait
2        band override   3:0   0      band used with the manual band, put on ``band`` at
                                      load, ahead of ``cp_en``
3        pump override   3:0   4      pump code used with the manual pump code, held to
                                      4 to 12 and put on ``icp`` at load, ahead of ``cp_en``
4        status          0     0      ``locked`` (read)
4        status          1     0      loss, sticky; a write of 1 clears it
4        status          2     0      ``cal_fail`` (read)
4        status          6:4   0      sequencer state (read), codes as in the state table
                                      (3 is load, with ``div_hold`` high)
5        band found      3:0   0      the band on ``band``, which during the search is the
                                      band on trial (read)
6        last count      7:0   0      difference of the last window, signed: count less 64
                                      in the search, less 32 in lock (read)
7        lock settings   3:0   4      windows to lock, held to 1 to 8
7        lock settings   7:4   4      loss threshold, held to at least 2
=======  ==============  ====  =====  ========================================================

Bits not listed read 0. A loss in the same cycle as a clear of the loss flag leaves it set.

Synthesis
---------

At commit 8c45857, ``yosys -p "read_slang rtl/*.sv --top controller; synth -top controller"``
gives 1341 cells of Yosys's generic library, of which 207 are flip-flops (the lock detector's
history of eight 9-bit differences is 72 of them). The load state adds 4 cells and no
flip-flop, since it uses the sequencer's own timer and the three state bits already had a
free code. Icarus (``iverilog -g2012 -Wall``) compiles the RTL without a warning.
At commit 601430a, with ``div_hold``, the same command gives 1351 cells and 208 flip-flops:
the hold is one flip-flop with a reset value of 1 and nine gates, and Icarus still compiles
the RTL without a warning. With the phase criterion, the detector's delay and the count of
short locks it gives 1486 cells and 238 flip-flops, and Icarus compiles it without a warning.

Logic bench
-----------

The logic bench is ``python3 -m benches.logic``. It runs the reset test, then the cocotb cases
of ``benches/logic_cases.py`` in Icarus, and prints ``unknown_outputs``, ``failures`` and
``code_lead_ns``, the shortest time from the load of a code to the rise of ``cp_en`` in the
case that checks it. A
case that misses a check stays in and counts as a failure. A case that crashes, a missing
result file, a simulator that cannot start or a reset test that prints no count stops the
bench with a non-zero exit, so none of them can pass as a zero. The RTL is compiled afresh in
the run folder every time.

In the cocotb cases the reference runs at 4 ns. At each reference edge the bench reads the
controller's outputs, hands them to one ``Loop.period`` of the loop model, and puts the
feedback rising edges that it returns onto ``fb_clk``, each followed by a fall half a feedback
period later. The model's divider follows ``msel``. The edges are placed to the picosecond and
kept inside their own reference period.

The reset test (``benches/logic_reset_tb.sv``) holds ``rst_n`` low for ten cycles from time
zero and runs 1200 cycles after the release, with ``fb_clk`` at 238 MHz, a little slower
than the reference, so that the sequencer goes through the search (ending on band 15), load
and lock wait into cal fail. At every falling edge
it samples the twelve outputs while stepping ``bus_addr`` through all sixteen addresses, and
it counts the outputs that showed an x or z bit in any sample.

The model parameters are test inputs written for the bench, in ``tests/cases/logic_*.json``.
They all share the nominal filter (7.5 k, 17 pF, 0.7 pF), preset (0.294 V through 2 k),
``line_tau_s`` of 1 us, and a pump of 5 uA a code step that is matched from 0.15 to 0.55 V and
falls to zero at the rails. The ring's bands are 245 MHz apart with Kvco 2.1 GHz/V above
0.15 V, flattening towards 0 V where the V-to-I turns off, and its lock tuning is 0.2 % slower
than its search tuning. Each file scales that ladder.

=============  =====  ======================================================  =========  =========
file           scale  ring                                                    ratio      outcome
=============  =====  ======================================================  =========  =========
nominal        1      2.10 to 6.40 GHz over 0.2 to 0.5 V                      every one  lock
too_fast       1.75   band 0 above 3.0 GHz even at 0 V                        12         cal_fail
too_slow       0.55   band 15 below 4.5 GHz even at the supply                18         cal_fail
band_0         1.335  band 1 too fast at the preset, 3.0 GHz in band 0 at     12         lock
                      0.27 V
band_15        0.717  band 15 too slow at the preset, 4.5 GHz in band 15 at   18         lock
                      0.44 V
=============  =====  ======================================================  =========  =========

Results
-------

From ``signoff sim signoff/loupe_lock.toml logic`` on the controller with the phase criterion,
the detector's delay and the count of short locks (run folder ``build/h1/logic``), against the
loop model with the case parameters (model, no transistors, a lock window margin of 45 ps):
``unknown_outputs = 0``, ``failures = 0`` and ``code_lead_ns = 16``, rows ``logic_bench`` and
``logic_reset`` met. The run takes about 100 s of CPU, most of it the 100,000 cycles of the noise
case. Lock times are from reset release (or from the event named) to ``locked`` rising.

======================  ==========================================================  =========
case                    checks                                                      result
======================  ==========================================================  =========
every_ratio_locks       each ratio from reset locks within 3 us, on a band the      passed
                        search can give, with ``icp`` = ``pump_code(band)``, the
                        band register agreeing, and stays locked 256 cycles with
                        vctrl inside 0.2 to 0.5 V: bands 2, 5, 7, 9 at N = 12, 14,
                        16, 18, in 2.270, 2.014, 2.014 and 2.014 us
calibration_fails       too_fast ends on band 0, too_slow on band 15, both in       passed
                        cal_fail exactly 500 cycles after acquire, never locked,
                        then held with ``cp_en`` low and ``pre`` high
end_band_locks          band_0 locks on band 0 in 2.014 us, band_15 on band 15 in   passed
                        2.142 us, both with ``icp`` from the table
loss_of_lock            a 1 % slowing over 256 cycles stays locked 768 cycles       passed
                        more, then a ramp towards 20 % slower over 16384 cycles
                        is lost at the rail (vctrl 0.655 V, scale 0.840, last
                        window 0),
                        and the loss flag clears on a write of 1
count_backstop          with ``wide`` held low, the same ramp from lock is lost     passed
                        by the running sum alone (vctrl 0.700 V, scale 0.818,
                        last window -1)
ratio_write_relocks     a write of N = 18 while locked at 16 drops ``locked`` at    passed
                        once, goes through bias wait and search, and relocks on
                        band 9 in 1.998 us from the write
relock_on_loss          with relock, a step to 20 % slower is lost and relocks on   passed
                        band 11 in 1.996 us; without it, ``cal_fail`` comes 500
                        cycles after the loss with the pump on
manual_codes            the manual band gives the table code at every band 0 to     passed
                        15 without a search, pump overrides 15, 1 and 9 give 12, 4
                        and 9, and both overrides go from bias wait through load
                        to acquire without a search and lock
first_window            with the preset at the manual band's own frequency, the     passed
                        first window after acquire reads -1 (within one edge of
                        its 32), where a window opened on the acquire edge read -4
rail_short_fails        band 15 0.5 % and 0.02 % short of 4.5 GHz at the rail,      passed
                        relock on and off: never in the window, cal_fail 3.47 us
                        after the ratio write; the model's rail is its last
                        measured tuning point, 0.55 V, past which it holds the
                        frequency flat (Loop model, Band search and lock points)
short_locks_fail        after each lock the ring runs 3 % slow until the loss:      passed
                        the third short lock ends in cal_fail, 5.53 us after the
                        first lock with relock and 2.82 us without
lock_in_window          lock is declared with the model's phase error under the     passed
                        window over the last 8 cycles (5.3 ps at worst), and half
                        the pump current locks later (2.142 against 2.014 us)
noisy_lock_holds        a 15 ps static phase error with 5 ps rms of seeded jitter   passed
                        locks in 2.014 us and stays locked 100,000 cycles with no
                        wide pulse (mean 15.0 ps, 5.2 ps rms)
release_window_ends     at N = 12 the earliest release puts the first feedback      passed
                        edge 412 ps ahead of the next reference edge; both ends of
                        the release window lock in 2.270 us
code_leads_enable       on a search from reset, a relock after a step to 20 %       passed
                        slower, a ratio write with the pump override and the
                        manual band, the band and ``icp`` are loaded exactly 4
                        cycles (16 ns) before ``cp_en`` rises, with ``pre`` and
                        ``fast`` high until that edge, and do not move while
                        ``cp_en`` is high
reset_mid_search        ``rst_n`` asserted 100 cycles into the search puts every    passed
                        output at its reset value before the next edge, and the
                        next start locks in 2.006 us
unused_address_write    writes of 0xff to addresses 8 to 15, 5 and 6 while          passed
                        locked change no register or output, unused addresses
                        read 0, and lock is held
======================  ==========================================================  =========

With the load state every start takes four cycles more, so every lock time from a start moves
by 16 ns, except band_0's, which fell from 2.114 to 2.002 us. The lock detector decides on whole
windows of 32 cycles (128 ns), and band_0's first windows depend on the feedback phase at which
the pump starts, which the lead moves. Copies of that RTL with leads of 1 to 8 cycles put that
lock in 2.118 and 2.122 us at leads of 1 and 2 (one window more), and in 1.998 us plus 4 ns a
cycle of lead from 3 cycles on, while every other lock of end_band_locks and every_ratio_locks
moved by exactly 4 ns a cycle of lead.

To see that the cases can fail, six slips were planted one at a time in a copy of the RTL and
the bench run on each. Every one was caught.

==================================================  ========  ==============================
slip                                                failures  cases that missed
==================================================  ========  ==============================
no running sum after lock                           2         loss_of_lock, relock_on_loss
                                                              (before the phase criterion)
no lock wait time-out                               2         calibration_fails,
                                                              relock_on_loss
table (band + 8) / 2                                7         every case that locks, and
                                                              manual_codes
address decode ignoring bit 3                       1         unused_address_write
ratio write without a restart                       2         ratio_write_relocks,
                                                              manual_codes
search keeping a bit only below 64 edges            3         every_ratio_locks and two
                                                              relocks at N = 18
==================================================  ========  ==============================

Once the detector had its phase criterion, the slip "no running sum after lock" was planted
again, in a copy of the RTL of c7131b0, and no case caught it: loss_of_lock and relock_on_loss
lost lock on the window's wide pulses, before any whole slip. The case count_backstop, which
holds ``wide`` low, now catches it (one failure, no loss within the 16384 cycles of the ramp),
and it is the planted logic fault of the sign-off, aimed at row logic_bench.

With ``div_hold`` the case code_leads_enable also checks, at every rise of ``cp_en``, that
``div_hold`` was high through load, falls on the edge that raises ``cp_en`` and stays low
while it is high, and that it is low in every cycle of the search. At that commit the bench's
model kept its divider running whatever ``div_hold`` said; it now holds it and restarts a full
count on release (case first_window). From ``signoff sim
signoff/loupe_lock.toml logic`` at commit 601430a the bench printed ``unknown_outputs = 0``,
``failures = 0`` and ``code_lead_ns = 16`` and met rows ``logic_bench`` and ``logic_reset``.
Two slips in copies of that RTL were each caught by code_leads_enable alone (one failure
each): ``div_hold`` released one cycle into load, and ``div_hold`` held through the search.

Four more slips, each in the load state, were planted in the same way at commit 8c45857, and
each was caught.

==================================================  ========  ==============================
slip                                                failures  cases that missed
==================================================  ========  ==============================
search and manual band straight to acquire, the     1         code_leads_enable
code loaded on the edge that raises ``cp_en``
load one cycle short                                1         code_leads_enable
preset released at the start of load                1         code_leads_enable
code taken from the table again while locked        2         code_leads_enable,
                                                              unused_address_write
==================================================  ========  ==============================

The model bench calls ``benches.logic.lock_time_us(parameters_path, ratio, folder)`` at each
corner. It runs the same start from reset against the corner's parameters in a folder of its
own (cleared first) and returns the time to ``locked`` rising in us, or raises if lock has not
come within 6 us. One call takes about 8 s of CPU. At commit 8c45857 it gives 2.002 us at
N = 18 on the nominal file, and raises on too_fast at N = 12. The lock time therefore holds
the load state's lead at every corner without a change to the model bench.

Not run: the controller inside an ngspice deck (``d_cosim``), and the OpenROAD flow, which has
its own script and note.

Failures met
------------

**Feedback edges lost on the reference edge.** In lock the feedback edges fall right on the
reference edges, and an edge that the model put within half a picosecond of the next reference
edge was rounded onto it and dropped by the bench. Three edges went missing in a row, the
detector saw a window of -4 and flagged a loss just after lock. The bench now keeps every edge
inside its own period, a picosecond before the next reference edge at the latest.

**Writes lost after reset.** Register writes made on the first cycle after ``rst_n`` rose were
lost, because the reset synchroniser holds the register block in reset for two more edges. That
is the intended behaviour, so the bench waits three cycles before its first write.

**An old lock taken for a new one.** After a ratio write the first few samples still show
``locked`` from before the restart, and a check that waited for ``locked`` high passed at once.
The bench now waits for ``locked`` to rise.

**A loss case that never reached the rail.** The first loss case stepped the ring 20 % slower
at once, and the single-window rule flagged it within 30 cycles, before vctrl had reached the
rail and without the running sum having to act. The case now ramps the ring down slowly, so
the loop follows until it sits at the rail and then slips a little each window, which no
single window flags. Since the phase criterion the wide pulses flag that slip first, and the
case count_backstop covers the running sum.
