# Simulation budget of the oscillator

ngspice evaluates every device of a deck at every Newton iteration of every time point, whether the device
switches or not. The time points are set by the clock edges and by the analog loop's settling after each edge,
so the CPU time of a bench is about the number of Newton iterations a simulated ms times the cost of one
iteration, and the cost of one iteration grows with the transistor count. We budget by count: CPU-s per
simulated ms, measured on the deck as the bench runs it, times the simulated ms of every bench, corner, sample
and fault. Every part of the block enters the count:

- the core as drawn today (build/spice/wien_core.spice): selector, gain stage, loop input branch, switches, clock
  generator, trim bank, bias sinks and VCM, 396 transistors
- stand-ins of the amplitude loop at both of its planned realizations, since that loop is not drawn yet
- a factor for Magic's extraction, measured on a cell the project already lays out.

## The core

Measured at tt on one core each, over 100 counted clocks after 10 warm-up clocks, with tools/budget.py's `core`
deck (the osc bench's deck: supplies, clock, IBIAS, mid trim code, `.option rshunt` and `.ic` on the orbit). The two
netlists ran side by side at 00:23 UTC on 2026-12-25 (runs R1 and R2 below), so that they met the same load of the
machine:

| netlist | transistors | time points a ms | Newton iterations a ms | CPU-s per simulated ms | expansion, CPU-s |
|---|---|---|---|---|---|
| wien of b0d7104, the OTA as first drawn | 778 | 8 115 | 34 401 | 85.5 | 11.3 |
| wien_core of 155a89c, the OTA in wide fingers | 396 | 8 110 | 34 355 | 41.3 | 2.7 |

The two take the same time points and Newton iterations within 0.2 %, so the ratio, 0.48, is the cost of one
iteration. At ss_hot the new core costs 41.2 CPU-s per ms (R3). The absolute figure moves with the load of the
machine: the same old netlist read 77 CPU-s per ms at e047873 and 60 at review over 20 clocks with fewer cores busy,
and the new one 34.6 at 23:37 UTC with every core busy. We read the figures as good to about 20 % and the ratio
of a side-by-side pair as good to about 5 %. On the scale of the review's 60 CPU-s per ms for the old core, the new
one costs about 29, against the budget of about 30.

The OTA alone, ten copies as unity-gain buffers stepped every 5 us (doc/ota.md): 100.2 CPU-s per ms as first drawn
and 25.4 in wide fingers (R4, R5), a ratio of 0.25 for 0.41 of the transistors.

## Transistors by part

From `.venv/bin/python -m brucell.netcount build/spice/wien_core.spice wien_core --cells` at 155a89c. Dummies and
every finger count as transistors.

| part | content | transistors | MIM units |
|---|---|---|---|
| XFSEL | fsel: two OTAs, 16 transmission gates, 4 trim inverters | 174 | 38 |
| XLOOP | the loop input branch, 4 transmission gates | 8 | 1 |
| XSTAGEA | OTA, 8 transmission gates | 79 | 8 |
| XSTAGEB | OTA, 8 transmission gates | 79 | 5 |
| XCLOCK | clkdlybuf4s50_1, 2 nand2_1, 2 nor2_1, 6 inv_1, 7 U on the loaded inverter | 36 | 7 |
| XBIAS | mirror 4:1:1:1:1 in units of two fingers, a dummy a side | 18 | 0 |
| XVCM | two nfets in series | 2 | 8 |
| wien_core | | 396 | 67 |

By kind, the core's 396 are four OTAs of 63 (252), 40 transmission gates (80), the clock generator (36), the trim
inverters (8), the bias mirror (18) and VCM (2), against 778 as first drawn (four OTAs of 154, and the bias mirror
36). tests/test_netcount.py holds this hand count against the built netlist, and the core at 400 at most.

## Stand-ins of the amplitude loop

The plan compares two realizations of the amplitude loop's code (Architecture, section 1): a 7-bit bank driven by a
saturating up/down counter of sky130_fd_sc_hd cells, or a charge pump on a hold capacitor that steers a MOS varactor
in a capacitive divider. tools/budget.py builds a working stand-in of each, with the analog parts that both need at
their planned kind and count, and drives it from a source in place of VOUT (a 1591.55 Hz sine whose amplitude swings
from 160 to 240 mV over 3 ms). Its inventory (`tools/budget.py counter --write-only`, `pump --write-only`):

| part | what it is | transistors | MIM units |
|---|---|---|---|
| CLOCK | CLK's complement, the latches' 1 ns precharge, phase 1 delayed | 53 | 1 |
| SIGN, PEAK, LIMIT, CLAMP, CMPH, CMPL | six clocked comparators: preamplifier, latch, SR latch, input and offset switches; the threshold ones take Vref from a ratio of trim units switched from VCM to a rail (200, 189.5 and 211.8 mV) | 204 | 126 |
| TRACKH, TRACKL, BIAS | the trackers' switches and 8 U each, the preamplifiers' bias diode | 7 | 16 |
| HALF | sign a clock back, crossing, peak flag, beyond flags, rails, tracker gates (17 kit cells) | 152 | 0 |
| COUNT, counter only | reset synchronizer, 7-bit saturating up/down counter, the code's complements (41 kit cells) | 480 | 0 |
| STEER and PUMP, pump only | the pump's switch drives (4 kit cells); up and down sources and switches, varactor pfet W 5 L 5 with drain, source and well tied, 20 U hold, 2 U divider | 32 | 22 |
| counter stand-in | | 896 | 143 |
| pump stand-in | | 448 | 165 |

Both are over the plan's ceilings for wien_amp, 800 transistors with the counter and 300 without; the six
comparators alone take 204. Neither decides cleanly: over 300 clocks alone (`counter --check`, `pump --check`) 2 to
7 % of the comparators' decisions differ from what the source asks, since ngspice steps over a latch that switches
inside a step of several ns. They switch every clock as the loop will, so we take their cost, not their decisions.

Measured at tt on cores 6 and 7 with the method of the core (R7 to R12), stand-in netlists sha256 5d3ceff44e3e
(counter) and 92c17265abfe (pump), the core of 155a89c (fd80d9fc22cd):

| deck | transistors | time points a ms | Newton iterations a ms | CPU-s per simulated ms | the parts alone, summed | joined over summed |
|---|---|---|---|---|---|---|
| wien_core alone | 396 | 8 110 | 34 355 | 37.8 | | |
| counter stand-in alone | 896 | 11 716 | 69 369 | 215.6 | | |
| pump stand-in alone | 448 | 11 369 | 64 726 | 77.8 | | |
| wien_core and the counter | 1292 | 13 012 | 75 829 | 430.3 | 253.4 | 1.70 |
| wien_core and the pump | 844 | 12 814 | 73 974 | 232.2 | 115.6 | 2.01 |

The same decks on the core as first drawn (778 transistors) cost 590.5 and 380.2 CPU-s per ms joined. Our own
repeats of the four stand-in decks at 01:40 UTC on cores 2 to 5 read 238, 82, 488 and 236 CPU-s per ms, within the
20 % that the load of the machine leaves.

The stand-ins set the joined deck's pace: alone each takes 11 400 to 11 700 time points and 65 000 to 69 000
iterations a ms against the core's 8 110 and 34 355, and joined the core is evaluated at 12 800 to 13 000 time points
a ms, near twice as often as alone. The comparators decide on CLK's fall, which adds a second burst of fine steps in
every clock; a loop that decides on the core's own edges would share them. ngspice 45 also takes CLK's rise in one
large step at some exact multiples of 10 us (12 times in 3 ms, about 7 ns in the core's own deck), so a latch that
switches there can settle at random; the drawn loop will meet that in the osc bench too.

## Extraction

Magic keeps every finger as a device, so extraction adds no transistors; with parasitics = "rc" it splits every net
into pieces joined by resistors, with "c" it adds only capacitors. We extracted three cells that the project lays
out, with scratch copies of signoff/prims.toml set to each (`taskset -c 7 signoff extract CONFIG pair_ota pair_ptap
mirror_ptap caparray -j 1`), and ran ten copies of each at 100 kHz in tools/budget.py's `prim` deck (R13). Counts are
from brucell/netcount.py, one copy each; equations and fill-in are ngspice's for the ten copies.

| cell | netlist | resistors | capacitors | nodes | equations | fill-in | time points a ms | CPU-s per ms | against the schematic |
|---|---|---|---|---|---|---|---|---|---|
| pair_ota | schematic | 0 | 0 | 6 | 673 | 200 | 4174 | 2.61 | 1 |
| pair_ota | "c" | 0 | 15 | 6 | 673 | 160 | 4174 | 3.25 | 1.25 |
| pair_ota | "rc" | 331 | 54 | 67 | 1283 | 5910 | 4174 | 8.50 | 3.26 |
| mirror_ptap | schematic | 0 | 0 | 6 | 1053 | 0 | 1016 | 1.35 | 1 |
| mirror_ptap | "c" | 0 | 14 | 6 | 1053 | 0 | 1016 | 0.99 | 0.73 |
| mirror_ptap | "rc" | 592 | 54 | 112 | 2113 | 14 576 | 1016 | 5.52 | 4.1 |
| caparray | schematic | 0 | 55 MIM | 13 | 127 | 0 | 5386 | 0.35 | 1 |
| caparray | "c" | 2 | 55 MIM + 67 | 14 | 137 | 60 | 7196 | 0.97 | 2.8 |
| caparray | "rc" | 1403 | 55 MIM + 232 | 174 | 1737 | 11 132 | 6772 | 55.3 | 159 |

Our own repeat on the OTA's rows (`signoff extract` of pair_ota, mirror_tail and pair_ptap, 00:45 UTC on cores 2 to
4) read 1.48, 0.94 and 1.36 for "c" and 3.9, 4.2 and 2.8 for "rc". "c" costs the rows about what their schematic
costs (0.7 to 1.5, the mirror's runs last about a second, so its figure is mostly noise), "rc" three to four times,
through the fill-in of its resistor meshes at the same time points. On the capacitor array "rc" is extreme, 1403
resistors a copy and 159 times the schematic, and "c" still costs 2.8 times, from more time points. The block is
therefore extracted with "c", as the plan has it, and we take 1.5 as its factor until an extracted OTA and array
replace the estimate; "rc" on the arrays would not fit any budget.

## Count for signoff/wien.toml

CI at commit b24196b on a fresh clone (`env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT PDK=$PDK taskset -c
0,1 bash .ci/run`, 23:52 to 00:10 UTC, exit 0 in 17 min 28 s; a helper's simulations ran on cores 6 and 7). Each
line is one item; CPU-s are the bench's own process time, netlist and operating point included, or signoff's
seconds of wall time for a check:

| item | corner, sample | simulated ms | CPU-s | wall, 2 cores |
|---|---|---|---|---|
| make from clean, with the venv | | | | not timed apart; make, the tests, prims and ota took about 4 minutes together |
| pytest, 1182 tests | | | | 37 s |
| prims: DRC, LVS, extraction of 20 cells | | | | 16, 16 and 19 s |
| prims: spec | tt, ss_hot, ff_cold, 100 samples | | | 110 s |
| ota: spec | five corners, 100 samples | | | 61 s |
| osc on wien | tt | 2.20 | 78 | |
| osc on wien | ss_hot | 2.20 | 86 | |
| osc on wien | ff_cold | 2.19 | 92 | |
| osc on wien | tt, sample 1 | 2.20 | 95 | |
| osc on wien | tt, sample 2 | 2.20 | 76 | |
| osc on wien | tt, sample 3 | 2.20 | 77 | |
| trimsweep on wien_core | tt | 12.79 | 476 | |
| loopgain on wien_core | tt | 8.57 | 378 | |
| wien: spec, the eight runs above | | 34.55 | 1357 | 743 s |
| fault dropped_int_unit: check-f0, clean | tt | 0.74 | 34 | |
| fault dropped_int_unit: check-f0, faulted | tt | 0.74 | 34 | |
| fault trim_switch_open: check-trim, clean | tt, AC | | 5 | |
| fault trim_switch_open: check-trim, faulted | tt, AC | | 4 | |
| wien: faults, the four runs above with their builds | | | | 72 s |
| whole CI | | | | 17 min 28 s |

The osc runs measure one code each, 2.2 ms, where the core of b0d7104 measured two (4.4 ms), because the search now
measures the code beside the predicted one only past half a step of the law. The faults gate CI again for 72 s,
where re-simulating the row took 24 minutes at f5ba1d0. CI at ea21a9d took 36 minutes on 2 cores without its faults.

## Count of the next steps

The benches that the amplitude loop brings to CI, on the joined rates above at tt. Where the plan gives a rule and not
a length, the length is our estimate and is marked so.

| item | runs | simulated ms a run | from | CPU-s, pump | CPU-s, counter |
|---|---|---|---|---|---|
| osc on wien, to the code's second reversal and over a whole dither cycle, with the trim search | 6 (3 corners, 3 samples) | 10 | estimate: 2 ms to the reversals, about 10 periods of dither (6.3 ms), one window of the search | 13 930 | 25 820 |
| startup on wien, 5 mV kick | 1 (tt) | 14.4 | the study's longest settle_ms from 5 mV | 3 340 | 6 200 |
| trimsweep on wien_core | 1 (tt) | 12.79 | measured | 476 | 476 |
| loopgain on wien_core | 1 (tt) | 8.57 | measured | 378 | 378 |
| the faults' checks, each clean and faulted | 4 | 0.74 or AC | measured | 78 | 78 |
| n_cap_2 on wien, the amplitude row once, one core | 1 (tt) | 10 | estimate, as osc | 2 320 | 4 300 |

| CI on 2 cores | pump, minutes | counter, minutes |
|---|---|---|
| wien's spec, two runs at a time | 151 | 274 |
| faults, one at a time | 40 | 73 |
| make, tests, prims and ota (CI at b24196b) | 4 | 4 |
| whole CI, schematic | 195 | 351 |
| whole CI, extracted with "c" at 1.5 | about 290 | about 525 |
| budget | 60, planned at 50 | 60, planned at 50 |

Neither realization fits as stood in. For the whole CI to stay within 50 minutes with these benches, the joined
deck may cost at most about 48 CPU-s per simulated ms on the schematic, the core's 38 and 10 more for the whole
loop; the pump's stand-in joined costs near five times that and the counter's near nine times. The pump is the cheaper by half, in
transistors and in the joined rate, and the counter alone costs more than the core and the pump together. What the
next step must cut, in order of weight: the comparators' own time points (decisions on the core's edges, not on
CLK's fall), the comparators' count and size, and the osc bench's simulated time; the count is to be taken again on
the drawn loop before its benches enter CI (DR-26).

## Runs

Every run on 2026-12-24 and 25, each ngspice on one core with `set num_threads=1`.

| run | command | UTC |
|---|---|---|
| R1 | `taskset -c 2 .venv/bin/python tools/budget.py core --core build/budget/wien_core_155a89c.spice --cell wien_core` (build/spice/wien_core.spice of 155a89c, sha256 fd80d9fc22cd) | 00:23 |
| R2 | `taskset -c 3 .venv/bin/python tools/budget.py core --core build/budget/wien_b0d7104.spice --cell wien` (build/spice/wien.spice of b0d7104, sha256 1642a7942721) | 00:23 |
| R3 | R1 with `--corner ss --res high --temp 125`, on core 4 | 00:23 |
| R4, R5 | `taskset -c 2 .venv/bin/python tools/budget.py prim --cell ota --netlist build/before/ota.spice` (b0d7104, sha256 2a3327cdb95d) and the same on core 3 with build/spice/ota.spice of 155a89c | 02:07 |
| R7 to R9 | `taskset -c 6 or 7 .venv/bin/python tools/budget.py core --core build/budget/wien_core_a.spice --cell wien_core`, `counter`, `pump` (the core a copy of 155a89c's, sha256 fd80d9fc22cd) | 01:23 to 01:38 |
| R10, R11 | `... tools/budget.py counter --joined --core build/budget/wien_core_a.spice --cell wien_core` and `pump --joined` the same | 01:37 to 01:46 |
| R12 | R7 to R11 on the core of b0d7104 (`--core build/budget/wien_778.spice --cell wien`, sha256 1642a7942721) | 01:23 to 01:37 |
| R13 | `taskset -c 6 .venv/bin/python tools/budget.py prim --cell CELL [--netlist build/budget/extracted_c/CELL.spice or extracted_rc]` for pair_ota, mirror_ptap and caparray, extracted at 23:06 | 01:46 to 01:48 |
| R6 | `.venv/bin/python -m brucell.netcount build/spice/wien_core.spice wien_core --cells` at 155a89c | 00:25 |

Extracted netlists, stand-in netlists and the copies of the cores lie in build/budget and are not committed; every
run's command, netlist hashes and output are in build/budget/runs.md of the working tree, which is not committed
either. Not run: corners other than tt and ss_hot for the CPU figures, repeated runs on a quiet machine, an extracted
OTA or array in the block, a bench of the osc bench's full length with a stand-in.
