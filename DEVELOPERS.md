# brucell: notes for developers

## The lock

The specification is locked in the shared tree, beside the project. Copy it from the project's root:

    rsync -rl --exclude pending ../shared/lock/ .

This brings signoff/prims.limits.toml, signoff/wien.limits.toml and signoff/wien-full.limits.toml.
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
  It was not met. The sizing study and a schematic run decide the fault first ("brucell: design review of the architecture", DR-4).

## Where things live

The repository's layout is in "brucell: architecture", section 5:

    brucell/      the library: tech, devices, patterns, prims, route, check, blocks/wien, sizing, trim, bench, views, cli
    schematics/   Jinja2 SPICE templates of every cell
    benches/      ngspice decks of the own rows (plain decks so far; Jinja2 templates and post scripts where a bench needs them)
    signoff/      wien.toml, wien-full.toml, prims.toml, copies of the lock, pending
    tests/        pytest; tests/cases (inputs the project writes), tests/fixtures (taken from elsewhere), tests/faults (patches)
    docs/         study.md, datasheet.md, review.md (the project's review table)
    runs/         short reports of full runs, each naming its command, commit and date
    Makefile      make, make test, make clean

Beside those:

    tools/        generators of committed files (gen_layers.py writes brucell/layers.py from the kit)
    .ci/run       CI: installs, runs make test, prints signoff/pending

build/ and .venv/ are made by `make` and never committed.

A new sized cell is one name in CELLS and one line `bru.NAME := ...` in the Makefile.

## Tests

    make test

It builds, runs `.venv/bin/pytest -q`, then `signoff run signoff/prims.toml` and `signoff run signoff/wien.toml`.
It stops when pytest fails. Both signoff runs go on even when the first fails, and make test then fails.
A run passes make test only when it exits 0 and its last line is SIGNOFF PASS or SIGNOFF OPEN; only SIGNOFF PASS is signed off.
A signoff run empties build/signoff/NAME first, and signoff refuses a second run of the same configuration while one is going.
CI is `.ci/run`; try it as CI does, with an empty HOME, in a copy of the tree without build/ and .venv/:

    env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT PDK=$PDK bash .ci/run
