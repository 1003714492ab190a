# brucell. `make` installs .venv and builds every layout and netlist into build/; `make test` tests and signs off.

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PYTHON ?= python3.11
SIGNOFF ?= signoff
VENV := .venv
BRU := $(VENV)/bin/bru
SOURCES := $(wildcard brucell/*.py) $(wildcard schematics/*.j2)

# The sized cells: one name in CELLS and one line of bru arguments each.
# The cell's files take its name; a cell named apart from its command passes --name.
# pair and mirror are the specification's example commands; the others take each primitive to other
# devices, the kit's least sizes, a broken diffusion (ABAB), no dummies and four branches.
CELLS := pair mirror pair_ota pair_pmos pair_min pair_interleaved mirror_nmos mirror_min mirror_four
bru.pair := pair --dev nfet_01v8 --w 4 --l 1 --fingers 4 --pattern ABBA --dummies 1
bru.mirror := mirror --dev pfet_01v8 --ratio 1:2:2 --pattern common-centroid
bru.pair_ota := pair --dev nfet_01v8 --w 4 --l 1 --fingers 4 --pattern ABBABAAB --dummies 2 --name pair_ota
bru.pair_pmos := pair --dev pfet_01v8 --w 2 --l 0.5 --fingers 4 --pattern ABBA --dummies 1 --name pair_pmos
bru.pair_min := pair --dev nfet_01v8 --w 0.42 --l 0.15 --fingers 1 --pattern AB --dummies 1 --name pair_min
bru.pair_interleaved := pair --dev nfet_01v8 --w 1 --l 0.5 --fingers 2 --pattern ABAB --dummies 2 --name pair_interleaved
bru.mirror_nmos := mirror --dev nfet_01v8 --ratio 1:4 --w 1 --l 1 --fingers 2 --name mirror_nmos
bru.mirror_min := mirror --dev nfet_01v8 --ratio 1:1 --w 0.42 --l 0.15 --fingers 4 --name mirror_min
bru.mirror_four := mirror --dev pfet_01v8 --ratio 2:1:3:1 --w 1 --l 0.5 --fingers 4 --dummies 0 --name mirror_four

# The OTA's rows in their wide fingers (bru ota --help) and the block's bias mirror: rows given letter by letter,
# single-finger units with a diffusion break, and a row without dummies.
CELLS += pair_top mirror_tail mirror_ref mirror_bias
bru.pair_top := pair --dev pfet_01v8 --w 4 --l 4 --fingers 6 --pattern ABBAABBABAAB --dummies 1 --name pair_top
bru.mirror_tail := mirror --dev nfet_01v8 --ratio 1:8:1 --w 2 --l 2 --fingers 2 --pattern BBBBACBBBB --dummies 0 --name mirror_tail
bru.mirror_ref := mirror --dev pfet_01v8 --ratio 1:1 --w 4 --l 4 --fingers 1 --pattern AB --dummies 1 --name mirror_ref
bru.mirror_bias := mirror --dev nfet_01v8 --ratio 4:1:1:1:1 --w 2 --l 4 --fingers 2 --pattern BAACDAAE --dummies 1 --name mirror_bias

# Guard rings around the cells above. Each ring cell's wait for its cell's files stands below the
# pattern rule, so that all stays the first goal.
CELLS += pair_ptap pair_ntap mirror_ptap mirror_ntap
bru.pair_ptap := guard --around pair --kind ptap
bru.pair_ntap := guard --around pair --kind ntap
bru.mirror_ptap := guard --around mirror --kind ptap
bru.mirror_ntap := guard --around mirror --kind ntap

# Capacitor arrays: the specification's example, a small one with no ring, and the trim bank of
# units sized by capacitance to a fifth of the main unit.
CELLS += caparray caparray_small caparray_trim
bru.caparray := caparray --unit cap_mim_m3_1 --groups int=10,sw=1,trim=1,2,4,8 --pattern cc --dummies ring
bru.caparray_small := caparray --groups a=2,b=1 --size 5 --dummies none --name caparray_small
bru.caparray_trim := caparray --groups fix=2,trim=1,2,4,8 --size 41.2fF --name caparray_trim

CONFIGS := signoff/prims.toml signoff/ota.toml signoff/wien.toml

GDS := $(CELLS:%=build/gds/%.gds)
NETS := $(CELLS:%=build/gds/%.nets.json)
BLOCK := build/spice/fsel.spice build/spice/wien_core.spice build/spice/wien.spice
SPICE := $(CELLS:%=build/spice/%.spice) build/spice/ota.spice $(BLOCK)

.PHONY: all test study clean check-f0 check-trim check-trimsweep
all: $(GDS) $(NETS) $(SPICE)

# Stamped by touch, since pip leaves bru older than pyproject.toml when nothing changed.
$(BRU): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

# One bru run writes all three files of a cell. The Makefile holds the sizes, so it is a source too.
build/gds/%.gds build/gds/%.nets.json build/spice/%.spice: $(SOURCES) Makefile $(BRU)
	$(if $(bru.$*),,$(error no bru arguments for cell $*: add bru.$* to the Makefile))
	$(BRU) $(bru.$*)

# A ring cell reads the cell inside from build/gds.
build/gds/pair_ptap.gds build/gds/pair_ptap.nets.json build/spice/pair_ptap.spice: build/gds/pair.gds build/gds/pair.nets.json build/spice/pair.spice
build/gds/pair_ntap.gds build/gds/pair_ntap.nets.json build/spice/pair_ntap.spice: build/gds/pair.gds build/gds/pair.nets.json build/spice/pair.spice
build/gds/mirror_ptap.gds build/gds/mirror_ptap.nets.json build/spice/mirror_ptap.spice: build/gds/mirror.gds build/gds/mirror.nets.json build/spice/mirror.spice
build/gds/mirror_ntap.gds build/gds/mirror_ntap.nets.json build/spice/mirror_ntap.spice: build/gds/mirror.gds build/gds/mirror.nets.json build/spice/mirror.spice

# The OTA: SPICE only until its layout exists; its sizes are bru ota's defaults (bru ota --help)
build/spice/ota.spice: $(SOURCES) Makefile $(BRU)
	$(BRU) ota

# The oscillator: fsel, wien_core and wien, SPICE only until their layout exists; each copies the kit's standard
# cells that it uses.
$(BLOCK) &: $(SOURCES) $(wildcard brucell/blocks/*.py) Makefile $(BRU)
	$(BRU) block wien --ratio 10 --n 3 --trim 4

# The own checks behind the faults, at tt on the schematic (brucell/checks.py): f0 of the core at mid code against
# f0_untrimmed, and each trim bit's capacitance in the selector against trim_lsb. check-trimsweep is the trim sweep
# held to trim_lsb, the fault's check at a release (tools/trimcheck.py).
check-f0: build/spice/wien_core.spice
	$(VENV)/bin/python -m brucell.checks f0

check-trim: build/spice/fsel.spice
	$(VENV)/bin/python -m brucell.checks trim

check-trimsweep: build/spice/wien_core.spice
	$(VENV)/bin/python tools/trimcheck.py

# Only a last line of SIGNOFF PASS is signed off. OPEN (all that fails is pending) exits 0 and passes here.
# FAIL, ERROR, a crash or no verdict fails; every configuration runs, so one failure does not hide another.
test: all
	$(VENV)/bin/pytest -q
	status=0; \
	for config in $(CONFIGS); do \
	  out=build/$$(basename $$config .toml).verdict; \
	  if $(SIGNOFF) run $$config | tee $$out && tail -n 1 $$out | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; then :; \
	  else echo "make test: $$config did not end in SIGNOFF PASS or SIGNOFF OPEN" >&2; status=1; fi; \
	done; \
	exit $$status

# The sizing study's tables (doc/study.md); minutes, so not part of all.
study: build/study.txt
build/study.txt: $(wildcard brucell/sizing/*.py) brucell/measure.py brucell/trim.py $(BRU)
	mkdir -p build
	$(VENV)/bin/python -m brucell.sizing.study > $@

clean:
	rm -rf build $(VENV) brucell.egg-info
