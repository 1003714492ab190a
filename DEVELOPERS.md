# brucell: notes for developers

## The lock

The specification is locked in the shared tree, beside the project. Copy it from the project's root:

    rsync -rl --exclude pending ../shared/lock/ .

This brings signoff/prims.limits.toml, signoff/wien.limits.toml, signoff/wien-full.limits.toml and signoff/ota.limits.toml.
Never edit them: a limit never changes, no gate is eased, no rule is waived.
rsync keeps the lock's read-only modes, so signoff/ itself comes out read-only too; `chmod u+w signoff` before adding a file there.
`signoff lock` compares the project's copies and its pending list with the lock, and runs nothing else.
This file is the only place that names ../shared: CI and the Makefile never do.
In a checkout with no ../shared beside it (CI), signoff's lock check is N/A.

## The pending list

signoff/pending holds the open items, one row each: `NAME:CHECK[:ITEM]  reason`.
It starts as a copy of the locked list, header comments included.

- The project's copy may drop or narrow locked rows.
- It adds only 'tool:' rows: an item that signoff itself cannot judge, its reason starting with 'tool:' and saying what was seen.
- A row met once is dropped, and never comes back. Missing it again fails CI; the locked list loses the row at the next review.
- A row under which nothing fails is removed: signoff fails the run and asks for it.

Dropped so far:

- brucell:prim:pair and brucell:prim:mirror: both cells are drawn, with pattern, dummies and common centroid, and are judged by `signoff run signoff/prims.toml`.
- wien:faults:n_cap_2: no [[fault]] entry exists yet, so nothing fails under it, and `signoff run signoff/wien.toml` asked for its removal.
  It was not met. The sizing study finds the loop running at N = 2 (doc/study.md); a schematic run decides the fault.
- brucell:sizing: brucell/sizing reproduces the paper's equations and tables and runs the sampled-data loop (doc/study.md).
- brucell:trim-search: brucell/trim.py, tested against the law and against the Verilog-A model in ngspice.
- brucell:view:veriloga: veriloga/wien.va on the pins of subckt wien, compiled by OpenVAF and run in ngspice by tests/test_veriloga.py.
- brucell:prim:caparray: `bru caparray` draws the specification's example and two more arrays, signed off with their own rows in signoff/prims.toml.

- brucell:bench:freq: brucell/freq.py, run by signoff/wien.toml as a command bench.
- brucell:bench:trimsweep and brucell:bench:loopgain: brucell/trimsweep.py and brucell/loopgain.py, run by signoff/wien.toml
  with their own rows trim_lsb and loop_phase.

Narrowed: wien:spec:f0_untrimmed* and wien:spec:f0_trimmed* to their four layout items, so that every schematic item
of the f0 rows gates CI (DR-14); brucell:cell:clkgen and brucell:cli:block to their layout, since the schematic of the
clock generator and `bru block wien` are built.

- brucell:fault:dropped_int_unit and brucell:fault:trim_switch_open: both caught by `signoff run signoff/wien.toml
  --release` at ea21a9d (runs/2026-12-24-wien.md). Each now gates CI through the project's smallest own check at tt
  (`make check-f0`, `make check-trim`, brucell/checks.py), and keeps a second entry with release = true that runs the
  row itself (dropped_int_unit_row, trim_switch_open_sweep).

Narrowed: brucell:fault:n_cap_2 waits for the amplitude loop; the core's run at N = 2 is in doc/wien.md.

Narrowed: brucell:prim:guard stands only for the specification's `bru guard --around fsel --kind ptap`, which needs fsel's
layout: `bru block wien` writes fsel's schematic, and `bru guard` says that fsel has no layout yet. The rings round the
pair and the mirror are signed off.

Narrowed: brucell:bench:osc to the amplitude, THD and current that come with the amplitude loop; the osc bench runs f0
and the trim search on wien.

Kept from the lock: amp:*, since the amplitude loop's parts are not built and signoff/amp.toml does not exist yet.

The locked rows of the OTA (ota:spec:*) stand on the list, each by its exact name, for their layout items only: signoff/ota.toml holds each row's schematic item, which gates CI, and the layout items wait for the OTA's layout (brucell:cell:ota).

## Where things live

The repository's layout is in "brucell: architecture", section 5:

    brucell/      the library: tech, devices, patterns, prims, route, check, blocks/wien, sizing, trim, bench, views, cli
    schematics/   Jinja2 SPICE templates of every cell
    benches/      ngspice decks of the own rows, and run.py, which starts the command benches of brucell (osc, trimsweep, loopgain)
    signoff/      wien.toml, prims.toml, ota.toml, copies of the lock, pending
    tests/        pytest; tests/cases (inputs the project writes), tests/fixtures (taken from elsewhere), tests/faults (patches)
    doc/          study.md, prims.md, ota.md, design_review.rst (the project's review table)
    veriloga/     wien.va, the block's behavioural model
    runs/         short reports of full runs, each naming its command, commit and date
    Makefile      make, make test, make clean

Beside those:

    tools/        generators of committed files (gen_layers.py writes brucell/layers.py from the kit,
                  gen_paper_tables.py writes tests/fixtures/paper_table*.csv from the reference paper),
                  prim_figures.py, which prints the drains, couplings and stress terms of doc/prims.md,
                  and budget.py, which measures the CPU-s per simulated ms of doc/budget.md
    .ci/run       CI: installs, runs make test, prints signoff/pending

build/ and .venv/ are made by `make` and never committed.

A new sized cell is one name in CELLS and one line `bru.NAME := ...` in the Makefile.
A ring cell reads the cell inside from build/gds, so it also gets a line that makes it wait for that cell's three files.
The OTA has its own rule: `bru ota` writes build/spice/ota.spice alone, with the sizes that `bru ota --help` lists.
Its rows and the block's bias mirror are also cells of their own (pair_top, mirror_tail, mirror_ref, mirror_bias),
so that signoff/prims.toml holds their layouts to DRC and LVS before the OTA is laid out.

The hand figures of doc/ota.md come from the OTA's operating point and its bias mirrors, which no row reads:

    make && signoff sim signoff/ota.toml ota_op --corner tt --schematic
    make && signoff sim signoff/ota.toml ota_bias --corner tt --schematic

The figures of doc/prims.md on drains, couplings and stress come from the GDS and from Magic's extraction:

    make && signoff extract signoff/prims.toml pair mirror pair_ota
    .venv/bin/python tools/prim_figures.py . --pairs pair,pair_ota --mirrors mirror

## The simulation budget

doc/budget.md counts transistors with brucell/netcount.py and measures CPU-s per simulated ms with
tools/budget.py, one ngspice on one core each (never cores that sign-off runs use):

    .venv/bin/python -m brucell.netcount build/spice/wien_core.spice wien_core --cells
    taskset -c 4 .venv/bin/python tools/budget.py core
    taskset -c 5 .venv/bin/python tools/budget.py counter          (or pump; --joined puts it in the core's deck)
    taskset -c 6 .venv/bin/python tools/budget.py prim --cell ota
    taskset -c 7 .venv/bin/python tools/budget.py prim --cell pair_ota --netlist build/budget/extracted/pair_ota.spice

`counter` and `pump` build the stand-ins of the amplitude loop's two realizations and print their inventory;
`--check` runs one alone and prints each half-period's decision. `logic` and `both` are the first logic's stand-in.
The kit's standard cells are copied into build/budget at each run and never committed. An extracted primitive comes
from `signoff extract CONFIG CELL --to build/budget/extracted`, with CONFIG a copy of signoff/prims.toml that sets
parasitics.

## The oscillator

`make` writes build/spice/fsel.spice, wien_core.spice and wien.spice with `bru block wien --ratio 10 --n 3 --trim 4`
(doc/wien.md). signoff/wien.toml runs three command benches through benches/run.py, which drive ngspice through
libngspice (brucell/ngspice.py) on one continuous transient for each corner and sample: osc on wien, the trim sweep
and the loop gain on wien_core. brucell/bench.py builds what their decks share. While designing:

    signoff sim signoff/wien.toml osc --corner tt --samples 0 --schematic

The trim sweep and the loop gain run the same way (`trimsweep`, `loopgain`), at tt only. An osc run takes about
1.3 CPU-minutes, the trim sweep 7 and the loop gain 6.

The faults' own checks run at tt on the schematic, each in seconds to half a minute, and exit 1 on a miss:

    make check-f0       f0 of wien_core at mid code over one period, against f0_untrimmed
    make check-trim     each trim bit's capacitance in fsel, by AC with the clock stopped, against trim_lsb

signoff runs each twice in CI, clean and with its fault. The entries with release = true run the rows themselves
(f0_untrimmed at every corner, and the trim sweep held to trim_lsb by tools/trimcheck.py, `make check-trimsweep`):

    signoff run signoff/wien.toml --release

Its verdict fails while signoff/pending holds a row, but each fault is judged.

The block has no layout yet, and a binding own row on it would fail its layout
item, which signoff/pending may not hold. The own rows of signoff/wien.toml are therefore stretch rows with a goal
on each one's schematic figure, which gates; each becomes a plain row once the layout exists.

Once after each change of the core, outside CI, the shortest benches run at the crossings that the specification's
ranges allow (sf and fs at -40 and 125 C with each capacitor corner, ss cold with the low one, ff hot with the high):

    .venv/bin/python tools/crossings.py --block osc     then, for each NAME it prints:
    signoff sim build/crossings/osc/NAME.toml osc --corner NAME --samples 0 --schematic
    .venv/bin/python tools/crossings.py --block ota     and the OTA's four benches the same way

## The reference tables

The paper's Table 1 and Table 2 are read from the reference copy in the shared tree, never typed:

    .venv/bin/python tools/gen_paper_tables.py ../shared/references/sc-wien-bridge-oscillator-frequency-range-paper.txt

The fixtures keep the printed values, misprints included; brucell/sizing/paper.py names each misprint.

## The sizing study

    .venv/bin/python -m brucell.sizing.study [SECTION ...]

It prints every table of doc/study.md; a section name (paper, selector, gain, corners, ncap, offsets, trackers,
startup, startup_mc, fit, mc, mc_ref, mc_raw, mc_vcm) prints one. The Monte Carlo sections with the trim search take a few minutes each.
The loop takes the OTA's simulated gain and offset sigma at each corner from the constants OTA_GAIN_DB and
OTA_OFFSET_SIGMA of brucell/sizing/study.py, which name the runs they came from; after a change to the OTA, run
those again and the sections that use them.

## Tests

    make test

It builds, runs `.venv/bin/pytest -q`, then `signoff run` on signoff/prims.toml, signoff/ota.toml and signoff/wien.toml.
It stops when pytest fails. Every signoff run goes on even when an earlier one fails, and make test then fails.
A run passes make test only when it exits 0 and its last line is SIGNOFF PASS or SIGNOFF OPEN; only SIGNOFF PASS is signed off.
A signoff run empties build/signoff/NAME first, and signoff refuses a second run of the same configuration while one is going.
CI is `.ci/run`; try it as CI does, with an empty HOME, in a copy of the tree without build/ and .venv/:

    env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT PDK=$PDK bash .ci/run
