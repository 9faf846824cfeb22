# loupe-lock

loupe-lock is an integer-N charge-pump PLL, designed at transistor level on the ASAP7 FinFET
models, that makes a processor core clock of 3.0 to 4.5 GHz from a 250 MHz reference. It divides
by 12, 14, 16 or 18 and so steps in 500 MHz. Its charge pump is replica biased: an error
amplifier drives a replica branch to the control voltage, so that the up and down currents
stay equal over the whole control range and the static phase error and reference spur stay
flat across the band.

```
            +------+  up/dn  +-------------+  vctrl  +--------------------+      +--------+
 ref ------>|  PFD |-------->| replica CP  |----+--->| 5-stage starved    |--+-->| buffer |--> clk_out
            +------+         +-------------+    |    | ring, 4-bit band   |  |   +--------+
               ^                 ^ icp<3:0>   [R-C1-C2] +--------------------+  |
               |                 |            [preset]       ^ band<3:0>      |
               |   fb   +---------------+  +-------+         |                |
               +--------| counter 6..9  |<-| TSPC  |<--------+----------------+
                        +---------------+  | /2    |
                             ^ msel<1:0>   +-------+
                                                              +------+
                                                              | bias |--> all blocks
                                                              +------+
```

## Results

Every figure below is from the schematic (transistors, with 0.15 fF on every local net) unless
its run says otherwise. The figures at tt, ss and ff come from `signoff run
signoff/loupe_lock.toml` in a `.ci/run` on a clean clone of a4501d8 with an empty HOME, held
to two cores (`taskset -c 0,1`, so that signoff ran two benches at a time; pytest 680 passed;
79 minutes; every spec item and both planted faults of every landing passed, SIGNOFF PASS;
151.8 core-minutes of bench CPU). Every figure equals that of the same run of a96178c, whose
release run (`--release`, which adds the two costly planted faults) also ended SIGNOFF PASS,
with all four faults caught (note Release run). The model rows come from the loop model, with parameters
measured on the cells at that corner by the same script (the model bench). The rows that are not
met yet, and the parts not built yet, are listed in `signoff/pending`.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest band at 0.2 V (GHz) | at most 3.0 | 1.622 | 1.485 | 1.779 | oscillator bench `vco` |
| highest band at 0.5 V (GHz) | at least 4.5 | 7.196 | 5.946 | 8.638 | oscillator bench `vco` |
| worst adjacent-band overlap (%) | at least 0 | 7.31 | 6.27 | 8.01 | oscillator bench `vco` |
| highest band, slow and cold (GHz) | at least 4.5 |  | 6.512 |  | oscillator bench `vco` |
| lowest band, fast and hot (GHz) | at most 3.0 |  |  | 1.758 | oscillator bench `vco` |
| highest band, fast, 100 C, 0.735 V, R and C +20 % (GHz) | at least 4.5 |  |  | 5.636 | end bands bench `range_ends`, the box's slowest top (project row) |
| lowest band, slow, -40 C, 0.665 V, R and C -20 % (GHz) | at most 3.0 |  | 2.088 |  | end bands bench `range_ends`, the box's fastest bottom (project row) |
| highest band, doubled wire loads (GHz, stretch) | at least 4.5 |  | 5.922 |  | oscillator bench `vco` at wire = 0.30 fF |
| band line settling to 0.1 % (ns) | at most 300 | 48.7 | 43.5 | 33.0 | oscillator bench `vco` |
| band line shift when fast falls (uV) | -100 to 100 | -37.2 | -76.5 | -15.9 | oscillator bench `vco` |
| divider miscounts at band 15, vctrl at supply | at most 0 | 0 | 0 | 0 | divider bench `divider` |
| PFD reset pulse (ps) | 30 to 50 | 36.3 | 42.4 | 31.7 | PFD bench `pfd` |
| lock window margin past the reset pulse (ps) | 35 to 70 | 45.8 | 55.5 | 38.9 | lock window bench `lock_window` (project rows) |
| bias start-up (ns) | at most 100 | 33.0 | 24.9 | 24.6 | bias bench `bias`, lines loaded with the ring's band line and the pump's bias unit |
| pump up/down mismatch over 0.2 to 0.5 V, codes 4 to 12 (%) | at most 2.0 | 0.044 | 0.127 | 0.074 | pump bench `pump` |
| pump mismatch, R and C at -20 % (%) | at most 2.0 |  | 0.223 |  | pump bench `pump`, rscale = cscale = 0.8 |
| pump turn-on kick (fC) | at most 0.25 | 0.0001 | 0.0002 | 0.0006 | pump start bench `pump_start`, code switched 16 ns ahead of en |
| pump amplifier settling after 50 mV (ns) | at most 4 | 0.81 | 1.56 | 0.40 | pump bench `pump`, worse of codes 4 and 12 |
| preset source resistance (ohm) | at most 3000 | 1902 | 2617 | 1384 | filter bench `filter` |
| filter leakage, preset off (nA) | at most 1 | 0.06 | 0.57 | 0.08 | filter bench `filter` |
| loop bandwidth, lowest (MHz) | at least 4 | 6.02 | 5.96 | 7.29 | model bench `model` (model) |
| loop bandwidth, highest (MHz) | at most 10 | 7.94 | 6.72 | 8.63 | model bench `model` (model) |
| phase margin, lowest (deg) | at least 50 | 66.0 | 64.9 | 65.5 | model bench `model` (model) |
| lowest lock point from the search (V) | at least 0.2 | 0.306 | 0.254 | 0.325 | model bench `model` (model) |
| highest lock point from the search (V) | at most 0.5 | 0.399 | 0.358 | 0.423 | model bench `model` (model) |
| lock time from reset, worst ratio (us) | at most 3 | 2.270 | 2.270 | 2.014 | model bench `model`, controller RTL against the model, with the counter's hold, both ends of its release window and lock on the count and the phase window |
| random jitter 1 to 100 MHz (ps rms, estimate) | at most 5 | 3.27 | 3.92 | 2.66 | model bench `model` (estimate from .noise and the ring's impulse sensitivity) (sources at tt / ss / ff: ring devices 2.15 / 2.67 / 1.70, control path 2.27 / 2.70 / 1.84, band line 0.75 / 0.70 / 0.72, filter resistor 0.54 / 0.60 / 0.48, pump 0.19 / 0.23 / 0.16, PFD 0.07 / 0.10 / 0.05, divider 0.09 / 0.12 / 0.06 ps; the reference taken as noiseless) |
| locked | 1 | 1 | 1 | 1 | loop bench `loop`, settling run (settled, and the controller's lock detector replayed on its cycles locks at 524, 908 and 524 ns and holds) and transistor run |
| static phase error (ps) | at most 15 | 1.63 | 2.76 | 0.64 | loop bench `loop`, settling run (fitted ring and dividers) |
| reference spur (dBc) | at most -35 | -87.8 | -84.3 | -87.0 | loop bench `loop`, settling run (fitted ring and dividers) |
| model against the run, 300 ps phase step (%) | at most 20 | 0.78 | 0.66 | 0.79 | loop bench `loop`, settling run |
| model against the all-transistor run, 200 ps late start (%) | at most 20 | 2.14 | 0.67 | 2.06 | loop bench `loop`, in-lock transistor run, 12 cycles (project row) |
| static phase error, worst of 30 mismatch seeds (ps) | at most 15 | 7.69 | 7.34 | 8.04 | mismatch bench `pfdcp`, 30 seeds, 10 mV sigma |
| static phase error over mismatch, abs(mean) + 3 sd (ps) | at most 15 | 7.90 | 7.79 | 8.32 | mismatch bench `pfdcp`, 30 seeds (project row) |
| power at 4.5 GHz (mW) | at most 12.5 | 1.281 |  |  | power bench `power`, whole top on transistors in lock |
| worst band overlap over 10 mismatch seeds (%, stretch) | at least 0 | 6.66 |  |  | ladder mismatch bench `vco_mismatch`, 10 seeds |
| highest bottom of band 0 at 0.2 V over 10 mismatch seeds (GHz) | at most 3.0 | 1.751 |  |  | ladder mismatch bench `vco_mismatch`, 10 seeds |
| lowest top of band 15 at 0.5 V over 10 mismatch seeds (GHz) | at least 4.5 | 6.687 |  |  | ladder mismatch bench `vco_mismatch`, 10 seeds |
| fall of band 15's top over 10 mismatch seeds, s15, worst seed and mean + 3 sd (%) | at most 20.15 | 7.03, 9.14 |  |  | ladder mismatch bench `vco_mismatch`, 10 seeds; the limit leaves the box's slowest top at 4.5 GHz (project rows) |
| rise of band 0's bottom over 10 mismatch seeds, s0, worst seed and mean + 3 sd (%) | at most 43.67 | 7.93, 16.01 |  |  | ladder mismatch bench `vco_mismatch`, 10 seeds; the limit leaves the box's fastest bottom at 3.0 GHz (project rows) |
| controller bench failures | at most 0 | 0 |  |  | logic bench `logic`, cocotb and Icarus, no corner |
| outputs unknown after reset | at most 0 | 0 |  |  | logic bench `logic`, Icarus reset test |
| controller worst setup slack, slow and fast libraries with 5 % derate (ns) | at least 0 | 0.442 |  |  | flow bench `flow`, routed on asap7 |
| controller worst hold slack, slow and fast libraries with 5 % derate (ns) | at least 0 | 0.018 |  |  | flow bench `flow`, routed on asap7 |
| controller routing, DRC, antenna and timing violations | at most 0 | 0 |  |  | flow bench `flow`, routed on asap7 |

The range holds over the whole box of process, supply, temperature and passives on a part with
mismatch at 3 sd: `make range-box` runs the end bands at all sixteen corners of the box (the
table Range over the box, on the cells of 2e28545, which 80b2247 leaves unchanged), and CI holds
the box's two worst points with the end bands bench.

The loop bench runs at every corner in two parts. Its settling run starts from the preset with
the band and pump code that the search gives, and starts as the controller does: the counter
is held through the bias wait and released by the edge that enables the pump, at the early end
of its release window. It closes the loop with the bias cell, PFD, pump and filter on
transistors around a ring and dividers fitted to the ring cell at the same corner. Once it has
settled it takes a 300 ps phase step, and the model's response to the same step is compared
with the run's. Its second part puts the whole top on transistors, starts the pump 200 ps late
and runs twelve reference cycles. It checks the count and the sign of each correction, and
compares the phase errors with the model's from the same start. The reference spur comes from
the fitted ring, so it holds the ripple that the transistor pump and filter put on vctrl and
no supply or substrate coupling. Lock is declared on the divider count and on the phase, read
from the lock window cell, and the lock time misses its stretch row (1.5 us). The jitter row is an estimate from .noise of the devices and the ring's impulse
sensitivity, with the reference taken as noiseless; the stretch row jitter_low (1.5 ps) is
missed. The static phase error over mismatch takes 30 fixed seeds with a 10 mV sigma threshold
offset on every transistor of the bias, PFD and pump cells at the lowest pump code. It meets its
15 ps at every corner, as its worst seed and as abs(mean) + 3 sd, with the pump's arrays
degenerated (see the note Mismatch benches), and the stretch row spe_tight (5 ps) is missed. The crossings and the doubled wire loads are run by
`make crossings` and `make wire-loads`, and their generated tables (Crossings run, Wire-load
sensitivity) show what has been run and what missed. The loop bench
and its CPU per bench in CI are described in the Loop bench note, the model in Loop model.

## Using it

Two commands on a fresh machine do all the set-up (a Python venv in `.venv` with the packages
of `requirements.txt`):

| command | what it does |
|---|---|
| `make loop` | the loop bench at tt, and its lock transient plot in `doc/plots/lock_tt.png` |
| `make test` | the tests (`pytest`) and the sign-off (`signoff run signoff/loupe_lock.toml`) |
| `make crossings` | each block's bench at the four crossings of process with temperature, supply and passives, and the Crossings run table (outside CI) |
| `make range-box` | the end bands at every corner of the box of process, supply, temperature and passives, the ladder's mismatch spreads and the whole ladder at the box's worst points, and the Range over the box table (outside CI) |
| `make wire-loads` | every bench at tt, ss and ff with every wire load doubled, and the Wire-load sensitivity table (outside CI) |
| `make phase-noise-plot` | the model bench at tt and its phase noise by source in `doc/plots/phase_noise_tt.png` |

`make loop-transistor` runs the whole loop on transistors from the preset at tt, which takes
far longer than CI allows (see the note Loop bench and its settling run).

The project needs the `signoff` command, which judges every row of the specification at its
corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any item is
open, the run ends SIGNOFF OPEN and `signoff/pending` lists each one with its reason.
`signoff/pending` also holds the parts and figures that no signoff item judges yet, such as
the datasheet, the release run that catches the two release-only planted faults, and the
controller's RTL acting inside the loop bench's settling run, so a SIGNOFF PASS of `signoff run`
is not yet a release.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `pll.sp`, the top that wires them |
| `behavioural/` | the fitted ring and dividers of the settling run, and the models used to close the loop first |
| `benches/` | the benches that signoff runs: `vco`, `range_ends`, `divider`, `pfd`, `lock_window`, `pump`, `pump_start`, `filter`, `bias`, `model`, `loop`, `power`, `pfdcp`, `vco_mismatch`, `logic` and `flow` |
| `rtl/` | the controller, one SystemVerilog module a file |
| `flow/` | the controller's configuration and constraints for the stock OpenROAD flow on asap7 |
| `loupe_lock/` | the deck runner, the measurement code, the loop model and the CPU table |
| `tests/` | pytest tests of the measurement code, the model and the benches' figures, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | cell conventions, design review, design notes, plots, and the generated crossings, range box and wire-load tables |
