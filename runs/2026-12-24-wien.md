# Oscillator core, 2026-12-24

## Sign-off of the core at 93ff9ee

- Command: `taskset -c 0,1 signoff run signoff/wien.toml`, in the working tree at commit 93ff9ee (nine
  clkdlybuf4s50_1 in the clock line), 15:23 to 15:55 UTC, cores 2 to 7 busy with other simulations.
- SIGNOFF OPEN in 32.2 minutes: every schematic item of f0_untrimmed, f0_trimmed and their _mc rows met, both goals
  met (hold_step, nonoverlap); only the layout items and the rows of benches not built yet open.
- Figures in doc/wien.md, section "Results"; CPU time a run in doc/budget.md.

## Crossings at 93ff9ee

- `.venv/bin/python tools/crossings.py`, then for each of its ten configurations
  `taskset -c N signoff sim build/crossings/NAME.toml freq --corner NAME --samples 0 --schematic` (the same
  configurations, then under build/scratch), on the netlist of 93ff9ee, 16:15 to 16:39 UTC, six at a time on cores 2
  to 7. Every crossing met f0_untrimmed and kept code 8; the table is in doc/wien.md.

## CI at 45e3ace

- Command: `env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT PDK=$PDK taskset -c 0,1 bash .ci/run` in a fresh
  clone of main at 45e3ace, 16:59 to 17:36 UTC; cores 2 to 7 ran the crossings, a second CI and bench trials.
- Wall time of the whole .ci/run: 36 min 13 s; exit status 0.
- pytest: 982 passed, 3 expected failures.
- prims SIGNOFF PASS, ota SIGNOFF OPEN (only the OTA's layout items), wien SIGNOFF OPEN: spec took 1888 s, every
  schematic item of the four f0 rows met, both goals met. The six freq runs gave the figures of the sign-off at
  93ff9ee to the last digit printed, with 484 to 773 CPU-s a run.
- A first CI run at 6d86cae (16:36 UTC) ended SIGNOFF FAIL: four of its six freq runs were stopped from outside, by
  a kill issued here against bench processes matched by name, which caught CI's own. The run at 45e3ace replaces
  it; 45e3ace adds only the crossings' table and tools/crossings.py.

## Crossings at f5ba1d0

- The same ten configurations and command on the netlist of f5ba1d0 (clock line of one cell and 7 U), 17:15 to
  17:32 UTC, four at a time on cores 4 to 7 beside two CI runs. Every crossing met f0_untrimmed and kept code 8;
  hold step at most 1.20 mV, non-overlap at least 4.13 ns, 283 to 383 CPU-s a run. Table in doc/wien.md.

## CI at f5ba1d0, with the faults

- Command: as above with `taskset -c 2,3`, on a fresh clone of f5ba1d0, 17:15 to 18:17 UTC, beside CI at 45e3ace
  on cores 0 and 1 and the crossings on 4 to 7.
- Wall time 62 min 13 s; exit status 2: `make test` failed on wien's faults check.
- pytest 1043 passed, 3 expected failures; prims SIGNOFF PASS, ota SIGNOFF OPEN.
- wien: spec 1980 s, every schematic item of the f0 rows met, goals 6 of 6 met (hold_step, nonoverlap, trim_lsb
  0.445 %, loop_phase -0.0098 degree). Figures in doc/wien.md, CPU time a run in doc/budget.md.
- Faults, 1460 s, run one after another on one core: dropped_int_unit caught (f0_untrimmed/schematic missed at tt
  +5.44 %, ss_hot +5.20 %, ff_cold +5.68 %); trim_switch_open an error at once, "fails = 'goals' is not a check
  that can catch a fault". ea21a9d moves both to --release and gives trim_switch_open an own check.

## N = 2 on the core

- `bru block wien --ratio 10 --n 2 --trim 4 -o build/scratch/ncap2/gds`, then `taskset -c 5 signoff sim
  build/scratch/ncap2/n2.toml freq --corner tt --samples 0 --schematic`, n2.toml being signoff/wien.toml with the
  schematic path on that netlist, on the template of e047873, 17:02 to 17:11 UTC: f0 -4.517 % at code 8, code 3
  found at -0.018 %, amplitude 182 to 102 mV peak over 8.47 ms. Not a fault entry (doc/wien.md).

## CI at ea21a9d

- Command: `env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT PDK=$PDK taskset -c 0,1 bash .ci/run` on a fresh
  clone of ea21a9d, 18:43 to 19:19 UTC, the release run below on cores 4 to 7.
- Wall time 36 min 14 s; exit status 0. pytest 1060 passed, 3 expected failures; prims SIGNOFF PASS, ota SIGNOFF
  OPEN, wien SIGNOFF OPEN: spec 1884 s with every schematic item of the f0 rows met, goals 6 of 6 met, faults N/A
  ("2 faults are planted only at a release").

## Release run at ea21a9d

- Command: `taskset -c 4,5,6,7 signoff run signoff/wien.toml --release` in a fresh clone of ea21a9d after `make`,
  18:43 to 19:35 UTC, beside CI on cores 0 and 1.
- Wall time 51 min 42 s; SIGNOFF FAIL, as a release must while the block has no layout and signoff/pending holds
  rows. The spec and goals gave the figures of the CI runs.
- Faults 2 of 2 caught, 1831 s: dropped_int_unit by f0_untrimmed/schematic (+5.20 to +5.68 %, all three corners
  outside); trim_switch_open by `make check-trim`, which passed on the clean copy (bit errors +0.445, +0.148,
  +0.014, -0.004 %, the figures of signoff's own trim sweep) and failed on the patched one with bit 0 at
  -99.712 %, printing "off the trim law".
