# brucell

brucell is a Python library of SKY130 layout primitives on klayout.db, and the blocks built from it.
Each primitive is a function that takes sizes in um and returns a cell held in memory: its layout, a SPICE subcircuit of what it drew, and a net record.
The level above places a cell by reference, and `bru` writes the files.
The first block is a trimmable switched-capacitor Wien-bridge oscillator.
It follows the reference paper "The Frequency Range Improvement and Realization of SC Circuits for the Wien-Bridge Oscillator" (Shin, Lee and Kim, 1987).
So far the library draws four primitives (the pair, the mirror, the capacitor array and the guard ring, doc/prims.md) and builds the OTA's schematic from the first two (doc/ota.md).
The oscillator is sized (doc/study.md), and its core (selector, gain stage, switches, clock generator, trim bank,
bias and VCM, without the amplitude loop yet) has a schematic (doc/wien.md); it has no layout yet.

## Two commands

Build every layout and netlist into build/ (the first run installs Python packages into .venv, so it needs the package index):

    make

Run the unit tests, then `signoff run` on signoff/prims.toml, signoff/ota.toml and signoff/wien.toml:

    make test

`make test` passes when the tests pass and each sign-off run ends in SIGNOFF PASS or SIGNOFF OPEN.
Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is listed in signoff/pending, the open items; it is not a sign-off.

## What it needs

- Python 3.11 (`python3.11`, with its venv module) and make.
- `signoff`, the sign-off command. It is installed on the machine, not in the repository.
- The SKY130 kit under $PDK_ROOT (sky130A), and the tools that signoff calls: Magic, Netgen, KLayout and ngspice.

.ci/run installs the Debian packages it misses, then runs `make` and `make test`, and prints signoff/pending at the end.

## The bru command

`make` installs `bru` into .venv. Run it as .venv/bin/bru, or after `. .venv/bin/activate` as `bru`.
Each command is also a library call with the same names. The call returns the cell; the command writes three files: CELL.gds and CELL.nets.json in the -o folder (build/gds by default) and CELL.spice in its sibling folder spice/.
The examples write into a scratch folder, so that make's own cells in build/ stay as make built them.

A differential pair in one row, with dummy fingers at each end:

    .venv/bin/bru pair --dev nfet_01v8 --w 4 --l 1 --fingers 4 --pattern ABBA --dummies 1 -o scratch/gds

A ratioed current mirror in one row, in common centroid:

    .venv/bin/bru mirror --dev pfet_01v8 --ratio 1:2:2 --pattern common-centroid -o scratch/gds

A mirror whose row is given unit by unit, one letter a unit (A the input), here the OTA's tail mirror:

    .venv/bin/bru mirror --dev nfet_01v8 --ratio 1:8:1 --w 2 --l 2 --fingers 2 --pattern BBBBACBBBB --dummies 0 --name tail -o scratch/gds

An array of MIM units in two-dimensional common centroid, one top-plate and one bottom-plate net a group, in a ring of dummy units:

    .venv/bin/bru caparray --unit cap_mim_m3_1 --groups int=10,sw=1,trim=1,2,4,8 --pattern cc --dummies ring -o scratch/gds

A list of counts is a binary bank: trim=1,2,4,8 gives the groups trim0 to trim3. `--size` takes the unit's side in um (10 by default) or a capacitance such as 41.2fF, which the kit's model turns into the nearest side.
Every group of even count is centred on the array within 0.01 um; the first group of odd count takes the centre slot, and any other odd group puts one unit in the free slot nearest it.
In the example sw takes the centre and trim0 stands one row, 11.48 um, from it; `bru caparray` prints each group's offset.

A closed ring of substrate tap round a cell already built into the same folder:

    .venv/bin/bru guard --around pair --kind ptap -o scratch/gds

From Python:

    import brucell
    cell = brucell.pair(dev="nfet_01v8", w=4, l=1, fingers=4, pattern="ABBA", dummies=1)
    ring = brucell.guard(cell, kind="ptap")
    ring.write("scratch/gds")

The ring cell's files hold the pair as a subcell and a subcircuit. `bru pair --help`, `bru mirror --help`, `bru caparray --help` and `bru guard --help` list every option with its default, the ports and the files.

The OTA of every integrator and gain stage, a folded cascode built from pairs and mirrors, as one SPICE subcircuit (it has no layout yet, so it writes only scratch/spice/ota.spice):

    .venv/bin/bru ota -o scratch/gds

`bru ota --help` lists each role (pair, load, top, pbias, nbias, casp, casn, vcp, vcn, feed) with its sizes; `--set ROLE.KEY=VALUE` replaces one, as `--set pair.w=2`. From Python it is `brucell.ota({"pair": {"w": 2}}, out="scratch/gds")`.

How the rows are read:
- A pair's pattern is tiled over units of two fingers that share a drain, so ABBA over 4 fingers a device is AA BB BB AA and DA and DB get equal drains. A pattern of 2 x fingers letters is the whole row instead (ABBABAAB).
- A mirror stands in common centroid with its fingers in couples on shared drains, so every device needs an even count of fingers.
  A mirror's pattern may instead give the row unit by unit (BBBBACBBBB), for rows that no common centroid fits, such as
  a 1:8:1 of two-finger units or a 1:1 of single fingers.
- A row whose matched devices would get unequal drain diffusions is refused.
- The schematic gives every finger its drawn sa and sb, so the schematic benches see stress from the diffusion edge. Magic's extraction has no sa or sb, so the signed-off figures leave stress out (doc/prims.md).
- The specification's pair as typed puts device A at both ends of the row: -1.55 mV of offset from stress at tt (doc/prims.md). The cell pair_ota (ABBABAAB, two dummies a side) is the balanced row; the OTA's pair is the same row with one dummy a side.
- A row is at most 1 mm long, dummies included.

The oscillator as three SPICE netlists, each with the kit's standard cells that it uses copied from $PDK_ROOT: fsel (both
integrators, their switches and the trim bank), wien_core (fsel, the gain stage, the loop input branch, the clock, the bias
and VCM) and wien (wien_core; the amplitude loop comes later). The layout comes later, so it writes only
scratch/spice/fsel.spice, wien_core.spice and wien.spice:

    .venv/bin/bru block wien --ratio 10 --n 3 --trim 4 -o scratch/gds

From Python it is `brucell.block("wien", ratio=10, n=3, trim=4)`, which returns the three schematics in memory.

## The oscillator's models

- brucell.sizing: the reference paper's equations and tables, the project's gain stage, and a sampled-data model of the whole loop with its amplitude loop. `python -m brucell.sizing.study` prints every table of doc/study.md.
- brucell.measure: a four-parameter sine fit on VOUT's held values, one a clock, giving f0, amplitude and THD (harmonics 2 to 10).
- brucell.trim: the trim law and the search that the osc bench runs.
- brucell.osc: the osc bench on wien, which drives ngspice through its shared library on one continuous run: f0 at mid
  code, the trim search, the hold step and the non-overlap (doc/wien.md). signoff runs it as a command bench.
- brucell.trimsweep and brucell.loopgain: the trim sweep on wien_core (f0 at codes 8, 0, 1, 2, 4 and 15, each bit's step
  against the trim law) and the loop gain of wien_core broken at stage A's input in the form of the paper's Table 2
  (doc/wien.md). brucell.bench holds what the three share: the deck's sources and signoff's command-bench variables.
- brucell.checks: the own checks behind the faults in CI, `make check-f0` (f0 of wien_core at mid code over one period)
  and `make check-trim` (each trim bit's capacitance in fsel, by AC with the clock stopped).
- brucell.sizing.openloop: the sampled-data model's loop gain at the same points.
- doc/budget.md: transistors by part, CPU-s per simulated ms and the projections of CI.
- veriloga/wien.va: a behavioural model of the block for ngspice (compile with `openvaf --target_cpu generic veriloga/wien.va`).
  Its output holds 400 mVpp, which the block reaches only once its amplitude loop is built.
DEVELOPERS.md says where things live and how the lock and the pending list work.
