# Simulation budget of the oscillator

ngspice evaluates every device of a deck at every Newton iteration of every time point, whether the device
switches or not. The time points are set by the clock edges and by the analog loop's settling after each edge,
so the CPU time of a bench is about the number of Newton iterations a simulated ms times the cost of one
iteration, and the cost of one iteration grows with the transistor count. We budget by count: CPU-s per
simulated ms, measured on the deck as the bench runs it, times the simulated ms of every bench, corner, sample
and fault. Every part of the block enters the count:

- the core as drawn today (build/spice/wien.spice): selector, gain stage, switches, clock generator, trim bank,
  bias sinks and VCM, 778 transistors
- a stand-in of the amplitude loop's logic at its planned size, 1532 transistors of sky130_fd_sc_hd cells, since
  that logic is not drawn yet (DR-18)
- a factor for Magic's extraction, estimated from two primitives, since the block has no layout yet.

Measured at tt on one core each, over 100 counted clocks after 10 warm-up clocks, for the core with its first
clock line (nine clkdlybuf4s50_1, 838 transistors, commit 93ff9ee) and with the present one (one clkdlybuf4s50_1
and an inv_1 loaded by 7 U, 778 transistors, commit e047873):

| deck | transistors | CPU-s per simulated ms, nine-cell line | transistors | CPU-s per simulated ms, present line |
|---|---|---|---|---|
| core alone | 838 | 142 | 778 | 77 |
| stand-in alone | 1532 | 179 | 1532 | 179 |
| core and stand-in in one deck | 2370 | 673 | 2310 | 440 |

The nine-cell line switched its 36 inner stages in turn at every clock edge, and ngspice took 80 of its 105 time
points a clock within 50 ns of the edges. The present line switches twice an edge, which took the core's time
points from 12 340 to 8 115 a ms and its Newton iterations from 61 477 to 34 401 (doc/wien.md, W-6).

The two parts together cost far more than the sum of the parts alone. Beside the core, the stand-in is
evaluated at the joined deck's 39 000 Newton iterations a ms instead of its own 28 000, and each iteration of
the joined deck costs 11.2 ms against 2.3 ms and 6.4 ms apart. A transistor therefore costs 0.10 CPU-s per
simulated ms in the core, 0.12 in the stand-in alone and 0.19 in the joined deck, four to eight times the 0.025
of Architecture section 6. The figure of the joined deck is the one to plan with, because every bench will carry
the logic once it is drawn.

## How the figures are measured

`tools/budget.py` writes each deck into build/budget and runs it in libngspice, as brucell/freq.py does, with
`set num_threads=1`. The core's deck is brucell/freq.py's `deck()` unchanged: the same supplies, 100 kHz clock,
IBIAS, mid trim code, `.option rshunt` and `.ic` on the orbit. The joined deck adds the stand-in to it on the same
VDD, VSS and CLK. The stand-in's deck keeps only deck()'s supplies, clock and option. Each run stops after 10
clocks (`stop when`, then `tran 1u 0.03 0 1u`, as the bench starts), prints `rusage all`, resumes to 110 clocks
and prints `rusage all` again. The figure is the difference of the two "Transient analysis time" readings, so
it is the transient's own time over exactly 1 ms, with netlist expansion and the operating point left out. The
ngspice command in batch mode gives the same figure within 1 % (136.5 against 135.7 CPU-s per ms and the same
10 529 time points, R7).

The kit's standard cells are copied at run time from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice into build/budget, only those the deck
uses. The models are those of $PDK_ROOT/sky130A/libs.tech/combined, in the header that signoff writes for a run.

The present core was copied from build/spice/wien.spice as built at e047873 (sha256 1642a7942721), and the first
one from the working tree at 15:08 UTC (sha256 da9ae584b2dd, nine clkdlybuf4s50_1 delay cells), so that every deck
of a series saw one netlist. Earlier netlists of the same day gave 136 and 627 CPU-s per ms for the core and the
joined deck (nine dlygate4sd3_1 delay cells, 838 transistors), and 100, 161 and 584 for the core, the stand-in and
the joined deck (six delay cells, 810 transistors, R13). We read the figures as good to about 20 %, since other
simulations ran on the other cores during every run: the present core read 60 CPU-s per ms over 20 clocks with
fewer of them busy. At ss_hot the core costs about what it costs at tt: 142 CPU-s per ms on the nine-cell line
(R4), 70 on the present one (R11).

Besides the transient, each run pays netlist expansion and the operating point once:

| deck | time points a ms | Newton iterations a ms | expansion, s | CPU-s outside the transient |
|---|---|---|---|---|
| core alone, nine-cell line | 12 340 | 61 477 | 20 | 22 |
| core alone, present line | 8 115 | 34 401 | 10 | 21 |
| stand-in alone | 6 394 | 28 097 | 41 | 42 |
| core and stand-in, nine-cell line | 12 746 | 68 397 | 105 | 117 |
| core and stand-in, present line | 8 285 | 39 363 | 95 | 152 |

Runs R1 to R3 and R10 below. The expansion of the joined deck alone takes one and a half to two CPU-minutes a run.

## Transistors by part

From `.venv/bin/python -m brucell.netcount build/spice/wien.spice wien --cells` (R12; R5 on the nine-cell line) and tools/budget.py's
inventory of the stand-in (R2). Dummies and every finger count as transistors.

| part | content | transistors | MIM units |
|---|---|---|---|
| XFIRST | OTA, 4 transmission gates | 162 | 12 |
| XSECOND | OTA, 20 transmission gates, 4 trim inverters | 202 | 27 |
| XSTAGEA | OTA, 8 transmission gates | 170 | 8 |
| XSTAGEB | OTA, 8 transmission gates | 170 | 5 |
| XCLOCK | clkdlybuf4s50_1, 2 nand2_1, 2 nor2_1, 6 inv_1, 7 U on the loaded inverter | 36 | 7 |
| XBIAS | mirror 4:1:1:1:1, two dummies a side | 36 | 0 |
| XVCM | two nfets in series | 2 | 8 |
| core | | 778 | 67 |
| stand-in of the amplitude loop's logic | 29 flip-flops, 111 gates | 1532 | 0 |
| block | | 2310 | 67 |

By kind, the core's 778 are four OTAs of 154 (616), 40 transmission gates (80), the clock generator (36), the
trim inverters (8), the bias mirror (36) and VCM (2). tests/test_netcount.py holds this hand count against the
built netlist.

## The stand-in of the amplitude loop's logic

We count the logic from the start-up rule of doc/study.md and Architecture section 1, with the growth read
through a 16-entry table and no divider, and with each function in the fewest kit cells we could find. The
stand-in is a working netlist, not a pile of idle cells, driven by comparator outputs from sources.
tools/budget.py builds it gate by gate. Run alone over 170 clocks (R8), it releases reset at 30 us, ends its first
window at 820 us, arms at 830 us, starts timing at 840 us, arrives at 1110 us with code 55 from the table, and
steps the code to 56 at the next window's end. The sources reach 0.95 Vref before the timer's first step, so the
timer does not count in that run.

| function | flip-flops | gates | how |
|---|---|---|---|
| reset synchronizer | 2 | 0 | RSTN released on the clock |
| window counter, 80 clocks | 7 | 25 | incrementer, clear at count 79, a timer tick at 39 and 79 |
| code, 7 bits | 7 | 38 | up or down at a window's end after arrival, held at 0 and 127, start code 100 on reset (three set and four reset flip-flops), the table's code loaded on arrival, complements for the bank |
| arrival state | 2 | 9 | waiting, armed (a window read under 2 x Vref/8), timing (past Vref/8), arrived (0.95 Vref) |
| growth timer | 4 | 9 | counts ticks of 40 clocks while timing, saturates at 15 |
| 16-entry table | 0 | 23 | code to load for each timer count, two-level NAND logic on the timer's bits |
| comparator samples | 7 | 0 | both trackers, the peak-to-peak comparator, both limiter comparators, the Vref/8 and the arming levels |
| limiter and trackers | 0 | 6 | drop on either limiter comparator, tracker update or reset at the window start, complements |
| clock buffer | 0 | 1 | clkbuf_4 for 29 clock pins |
| total | 29 | 111 | 1532 transistors: 796 in flip-flops (dfrtp_1, dfstp_1, dfxtp_1), 736 in gates |

The table holds 100 - round(13 520 / n) read at the middle of each 40-clock step and clamped to the codes 55 to
82 that the 40 samples need: 55 for the first eight steps, then 60, 64, 68, 71, 73, 75, 77 and 78. Steps of 40
clocks from the Vref/8 crossing spend half the table on the clamp and reach only cut 22, so the drawn logic
should start the timer later or step it faster. The count does not change with that choice.

Left out of the count: the scaling of the cut by the trim code (DR-20), which needs the trim code in the table
(256 entries, or a second table), the sequencing of the comparators' offset cancellation beyond the existing
phases, and the switches that RSTN closes. The count is therefore a floor. Removing the divider saved its
gates, not its flip-flops: DR-18 counted 28 flip-flops with the divider, and the table form still needs 29.

## Extraction

Magic keeps every finger as a device, so extraction adds no transistors, but with parasitics = "rc" it splits
every net into pieces joined by resistors and loads them with capacitors. We compared ten copies of a
primitive in a small deck clocked at 100 kHz (the pair with a 5 uA tail, resistor loads and a 10 mV step on one
gate, the mirror with 10 uA +- 1 uA into its input), on the schematic and on Magic's netlist from
`signoff extract`. Counts are from brucell/netcount.py, one copy each. Equations are ngspice's, for the ten
copies (R6).

| primitive | netlist | MOSFETs | resistors | capacitors | nodes | equations | CPU-s per ms |
|---|---|---|---|---|---|---|---|
| pair_ota | schematic | 12 | 0 | 0 | 6 | 673 | 1.90 |
| pair_ota | extracted | 12 | 331 | 54 | 67 | 1283 | 6.67 |
| mirror | schematic | 20 | 0 | 0 | 5 | 1053 | 0.82 |
| mirror | extracted | 20 | 594 | 54 | 112 | 2123 | 4.91 |

The time points and Newton iterations were the same on both netlists, so the ratio is the cost of one
iteration: 3.5 for the pair and 6.0 for the mirror. In both the extracted netlist spends most of the added
time in factoring the matrix (fill-in from the resistor meshes, 5910 and 15 294 entries against 200 and 0).

We take 5 as the factor for the block, as an estimate. The OTAs, three quarters of the core, are rows like
these with nodes multiplied by 11 to 22, and the routing between the parts, the shields and the capacitor
arrays' plates will add nodes that neither primitive has. The factor applies to the transient and is to be
replaced by a measurement on the first extracted OTA.

## Count for signoff/wien.toml

The CI configuration holds three benches: freq at tt, ss_hot, ff_cold and 3 Monte Carlo samples at tt, and the
trim sweep and the loop gain at tt. A freq run takes 10 warm-up clocks, then for each measured code
ceil(3 / (0.9 x f0 x 10 us)) clocks with f0 from the capacitor law at the run's capacitor corner, and 10 warm-up
clocks after each code change. The search measures mid code and the predicted code, and then the code beside the
better one while that keeps improving, so a run measures two codes where the block lands on its predicted code and
three where it does not: 4.4 ms or 6.8 ms. The trim sweep measures six codes the same way (12.8 ms); the loop gain
settles and fits five frequencies (8.6 ms).

Measured in the sign-off of signoff/wien.toml in CI on a clone of commit f5ba1d0 (`taskset -c 2,3 bash .ci/run`,
17:15 UTC, a second CI and the crossings on the other cores); CPU-s are the bench's own process time, netlist and
operating point included:

| bench | corner | sample | codes measured | simulated ms | CPU-s | CPU-s per ms |
|---|---|---|---|---|---|---|
| freq | tt | | 8, 9 | 4.42 | 329 | 74 |
| freq | ss_hot | | 8, 7 | 4.38 | 306 | 70 |
| freq | ff_cold | | 8, 9 | 4.40 | 309 | 70 |
| freq | tt | 1 | 8, 7 | 4.38 | 324 | 74 |
| freq | tt | 2 | 8, 9 | 4.42 | 348 | 79 |
| freq | tt | 3 | 8, 9 | 4.42 | 328 | 74 |
| trimsweep | tt | | 8, 0, 1, 2, 4, 15 | 12.79 | 977 | 76 |
| loopgain | tt | | | 8.57 | 839 | 98 |
| total | | | | 47.8 | 3760 (62.7 minutes) | 79 |
| fault dropped_int_unit, freq | tt | | 8, 14, 13 | 6.82 | 538 | 79 |
| fault dropped_int_unit, freq | ss_hot | | 8, 13, 14 | 6.84 | 407 | 60 |
| fault dropped_int_unit, freq | ff_cold | | 8, 14, 13 | 6.79 | 480 | 71 |

The spec took 1980 s of wall time on 2 cores. The loop gain costs more a ms than the rest, since it carries a fifth
OTA (the copy of stage A on O2). signoff then ran the fault dropped_int_unit's three freq runs one after another, on
one core (1460 s), and stopped trim_switch_open at once, because a goal cannot catch a fault; that CI took 62 minutes
and failed on it. Both faults now run only with --release (signoff/wien.toml), and trim_switch_open runs the own
check tools/trimcheck.py, one or two trim sweeps of about 16 minutes each. On the nine-cell clock line the six freq
runs took 3635 CPU-s (sign-off at 93ff9ee), 1.9 times the 1944 of the present line.

## Projections

CI runs `make test` on 2 cores: make and pytest (about 1.5 minutes), then signoff on prims (about 1.5 minutes of
wall time), ota (about 2.5 minutes) and wien.

| CI, 2 cores | wien, wall minutes | whole CI, wall minutes | budget |
|---|---|---|---|
| core, schematic, nine-cell line, freq only (45e3ace) | 31.5 | 36.2 | 45 |
| core, schematic, present line, three benches (ea21a9d) | 31.4 | 36.2 | 45 |
| the same, with both faults in CI | about 71 to 87 | about 76 to 92 | 45 |
| core and logic, schematic | 175 | 181 | 45 |
| core, extracted | 157 | 163 | 45 |
| core and logic, extracted | 876 | 882 | 45 |

The last three rows scale the 47.8 ms of the three benches by the CPU-s per ms of the first table of this note
(440 for core and logic, 79 for the core as the benches ran, times 5 for extraction).

signoff/wien-full.limits.toml runs freq at 15 corners (tt, ss, ff, sf and fs at -40, 27 and 125 C) and 40
samples at tt, 55 runs of 4.4 to 6.8 ms, on 8 cores in seven rounds:

| wien-full, 8 cores, freq only | CPU-minutes | wall minutes | budget |
|---|---|---|---|
| core, schematic, two codes a run | 319 | 40 | 150 |
| core, schematic, three codes a run | 493 | 62 | 150 |
| core and logic, schematic | 2743 | 343 | 150 |
| core, extracted | 2463 | 308 | 150 |
| core and logic, extracted | 13 717 | 1715 | 150 |

## Planned benches

The benches of the next steps, with the simulated time that Architecture section 3 plans or implies and their
cost at 440 CPU-s per ms, core and logic on the schematic. Where section 3 gives a rule and not a length, the
length is our estimate and is marked so. The trim sweep, the loop gain and the fault dropped_int_unit are measured.

| bench | runs | simulated ms a run | from | CPU-minutes | share |
|---|---|---|---|---|---|
| freq | 6 in CI (3 corners, 3 samples) | 6.60 | the schedule above | 290 | 22 % |
| osc | 6 in CI (3 corners, 3 samples) | 6.4 | estimate: 8 windows of 80 clocks until the code has turned twice | 282 | 21 % |
| startup, 5 mV kick | 1 in CI (tt) | 14.4 | the study's longest settle_ms from 5 mV | 106 | 8 % |
| startup, RSTN at full amplitude | 1 in CI (tt) | 16.0 | estimate: 2 windows at 400 mVpp, then the 14.4 ms settle | 117 | 9 % |
| trimsweep | 1 in CI (tt) | 12.79 | measured | 94 | 7 % |
| loopgain | 1 in CI (tt) | 8.57 | measured | 63 | 5 % |
| fault dropped_int_unit | 3 at a release | 6.82 | measured | 150 | 11 % |
| fault trim_switch_open | 2 at a release | 12.79 | trimsweep, clean and with the fault | 188 | 14 % |
| fault n_cap_2 | 1 at a release | 6.4 | osc, once the entry is written | 47 | 4 % |
| total | | 182.2 ms in all | | 1336 | 100 % |

The benches in CI come to 952 CPU-minutes, 476 minutes on 2 cores. The faults guard_gap and pair_abab are judged
by `bru check` and simulate nothing. The full startup runs (1 mV, every corner, codes 3, 8 and 13, up to 20 ms
each) belong to wien-full and are not in this table.

## Over budget

- The core alone, on its schematic, fits CI with its three benches: 31.4 minutes for wien's spec and 36.2 for the
  whole CI at ea21a9d. The two faults do not fit: signoff runs a fault's simulations one at a time after the spec, and dropped_int_unit alone took 24
  minutes. They run with --release, outside CI.
- With the amplitude loop's logic at its planned size, the benches planned for CI need 952 CPU-minutes, 476
  minutes on 2 cores: ten times the budget before extraction, about fifty times after it.
- wien-full fits its 150 minutes only for freq on the core's schematic (40 to 62 minutes), with no other bench.
- The stand-in is twice the core in transistors, and beside it a simulated ms costs 5.7 times the core's alone.
  The logic as planned is the largest single cost of the block, so the next step must shrink it or simulate it
  apart from the analog core before the amplitude loop's benches can enter CI.

## Other findings

- At the ss corner, at -40, 27 and 125 C, ngspice stops before the transient of any deck that holds the kit's
  dlygate4sd3_1: the BSIM4 check of its pfet_01v8_hvt of W 0.42 L 0.5 finds Dsub and Pclm negative, a fatal
  error (R9). fs, sf, tt and ff at 125 C pass the check. clkdlybuf4s50_1, the delay cell of the netlist measured
  here, passes it at ss, 125 C, and the core runs at ss_hot (R4).
- ngspice writes bsim4v5.out into its working folder when a model check warns. tools/budget.py runs in
  build/budget for that reason, and the freq bench moves into signoff's run folder before it starts ngspice.

## Runs

Every run on 2026-12-24, each ngspice on one core (taskset -c 4 to 7, `set num_threads=1`), other cores busy
with other simulations. R1 to R9 and R13 ran on a working tree based on commit 6a8b77e to 93ff9ee and, unless
named, on the copy build/budget/wien_core2.spice of build/spice/wien.spice (sha256 da9ae584b2dd, 838
transistors); R10 to R12 on the netlist of e047873, copied to build/budget/wien_core7.spice (sha256 1642a7942721,
778 transistors), with two CI runs on cores 0 to 3.

| run | command | UTC |
|---|---|---|
| R1 | `taskset -c 4 .venv/bin/python tools/budget.py core --core build/budget/wien_core2.spice --name core2_tt` | 15:16 to 15:19 |
| R2 | `taskset -c 5 .venv/bin/python tools/budget.py logic --name logic_tt` | 14:43 to 14:48 |
| R3 | `taskset -c 6 .venv/bin/python tools/budget.py both --core build/budget/wien_core2.spice --name both2_tt` | 15:16 to 15:31 |
| R4 | `taskset -c 7 .venv/bin/python tools/budget.py core --core build/budget/wien_core2.spice --corner ss --res high --temp 125` | 15:16 to 15:19 |
| R5 | `.venv/bin/python -m brucell.netcount build/spice/wien.spice wien --cells` | 15:10 |
| R6 | `taskset -c 7 signoff extract signoff/prims.toml pair_ota mirror --to build/budget/extracted`, then `taskset -c 4 .venv/bin/python tools/budget.py prim --cell CELL` with and without `--netlist build/budget/extracted/CELL.spice`, for pair_ota and mirror | 10:43, 14:53 to 14:54 |
| R7 | R1 and R3 on the netlist of 14:36 (sha256 26bd3b14c728, dlygate4sd3_1), R1 also with `--engine binary` | 14:43 to 14:57 |
| R13 | R1 to R3 with `--engine binary` on the netlist of 10:03 (810 transistors) | 10:46 to about 11:00 |
| R8 | `taskset -c 5 .venv/bin/python tools/budget.py logic --check` | 15:16 to 15:20 |
| R10 | `taskset -c 4 .venv/bin/python tools/budget.py core --core build/budget/wien_core7.spice --name core7_tt` and `taskset -c 5 ... both --core build/budget/wien_core7.spice --name both7_tt` | 17:34 to 17:48 |
| R11 | `taskset -c 6 .venv/bin/python tools/budget.py core --core build/budget/wien_core7.spice --corner ss --res high --temp 125 --name core7_ss` | 17:34 to 17:36 |
| R12 | `.venv/bin/python -m brucell.netcount build/spice/wien.spice wien --cells` on the netlist of e047873 | 18:12 |
| R9 | `ngspice -b` on one dlygate4sd3_1 with a clocked input and tools/budget.py's header at ss (high) for -40, 27 and 125 C, and at fs, sf, tt and ff at 125 C | 15:00 |

Not run: ff_cold and the sf and fs corners for the CPU figures, repeated runs on a quiet machine, and an
extracted OTA. The trim sweep and the loop gain were measured only as signoff ran them.
