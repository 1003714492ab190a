# The core at its simulation cost, 2026-12-24 and 25

Runs of the step that redrew the OTA in wide fingers, split the oscillator into fsel, wien_core and wien, renamed
the freq bench osc and put both faults back in CI through own checks. The machine has 8 cores; each run names the
cores it was held to. Helpers' simulations ran on cores 6 and 7 until 01:48 UTC.

## Sign-off and CI

| what | command | commit | UTC | result |
|---|---|---|---|---|
| OTA | `taskset -c 4,5 signoff run signoff/ota.toml` | 155a89c | 23:23 to 23:24 | SIGNOFF OPEN in 53 s, every schematic item met, only the layout items open |
| OTA as first drawn | the same on a scratch configuration pointing at the netlist of b0d7104 | | 23:06 to 23:08 | SIGNOFF OPEN, the figures of doc/ota.md's first column |
| prims, LVS and extraction | `taskset -c 0,1 signoff run signoff/prims.toml --only lvs,pex` | working tree of 155a89c | 23:20 | PARTIAL, 20 of 20 cells pass after the fix of W-9 (the first full run failed mirror_ref's LVS on the short) |
| wien | `taskset -c 0,1 signoff run signoff/wien.toml` | 155a89c | 23:23 to 23:35 | SIGNOFF OPEN in 12 min 13 s: every f0 schematic item met from the osc bench, goals met, faults 2 of 2 caught in 67 s |
| CI | `env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT PDK=$PDK taskset -c 0,1 bash .ci/run` on a fresh clone | b24196b | 23:52 to 00:10 | exit 0 in 17 min 28 s; pytest 1182 passed, 3 xfailed; prims PASS, ota OPEN, wien OPEN (spec 743 s, faults 72 s) |

The faults in CI, from the wien run at 155a89c: check-f0 read +0.0197 % clean and +5.443 % with dropped_int_unit
(caught, limit 5 %; osc.f0_err_pct +0.0189 % at tt), check-trim read every bit within -0.011 % clean and bit 0 at
-100.01 % with trim_switch_open (caught; the trim sweep's bit errors +0.439, +0.136, -0.001 and +0.002 %).

## Outside CI

| what | command | commit | UTC |
|---|---|---|---|
| OTA at 10 crossings, four benches each | `.venv/bin/python tools/crossings.py --block ota`, then `taskset -c 2 signoff sim build/crossings/ota/NAME.toml BENCH --corner NAME --samples 0 --schematic` | 155a89c | 23:25 to 23:29 |
| osc at 10 crossings | `tools/crossings.py --block osc`, then `taskset -c 3, 4 or 5 signoff sim build/crossings/osc/NAME.toml osc ...` | 155a89c | 23:24 to 23:30 |
| offset sigma at four corners | `taskset -c 2 signoff sim signoff/ota.toml ota_dc --corner C --samples 100 --schematic` | 155a89c | 23:13 to 23:27 |
| bias ratio errors | `signoff sim signoff/ota.toml ota_bias --corner C --schematic`, and a copy with the first drawing's finger counts | 155a89c | 23:03 to 23:06 |
| the study's Monte Carlo sections with the new OTA constants | `taskset -c 2 .venv/bin/python -m brucell.sizing.study SECTION` for mc, mc_ref, mc_raw, mc_vcm, startup_mc | working tree of 155a89c | 23:28 to 23:32 |
| budget | tools/budget.py, runs R1 to R13 of doc/budget.md | 155a89c netlists | 00:23 to 02:07 |

Every crossing of the osc bench met f0_untrimmed at code 8 after one window (+0.245 to +0.262 % at the low
capacitor corner, -0.202 to -0.222 % at the high one), with hold steps of 0.04 to 1.20 mV and non-overlaps of at
least 4.13 ns. Every OTA row holds at every crossing (doc/ota.md).

The CI of the last commit of the step, whose code equals b24196b's but for osc.py's unread record of the first
dead window and tools/budget.py, is reported in the step's closing note.

Not run: wien-full, the release entries of the faults (dropped_int_unit_row and trim_switch_open_sweep) on this
step's netlists, the trim sweep and the loop gain at the crossings, and any extracted block.
