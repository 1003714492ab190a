# CI run of the first cells, 2026-12-24

- Command: `env -i HOME=$(mktemp -d) PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin taskset -c 0,1 bash .ci/run`
- Where: a fresh `git clone` of main at commit 51b7310, no build/ and no .venv/ before the run, an empty HOME.
- Machine: 8 cores, held to 2 by taskset; started 02:34 UTC.
- Wall time of the whole .ci/run: 1 min 12 s (budget: 15 minutes). It includes the venv and the download of its packages.
- pytest: 117 passed.
- `signoff run signoff/prims.toml`: SIGNOFF PASS (lock N/A: the clone has no lock beside it; lvs, pex, drc 8 of 8 cells; spec 9 of 9 items, 57 s).
- `signoff run signoff/wien.toml`: SIGNOFF OPEN; every failing row is on signoff/pending (no oscillator yet).
- Exit status 0.

Not run here: the lock comparison (signoff's lock check needs the shared lock beside the project; `signoff lock` in the
working tree gave LOCK PASS at the same commit), wien-full, any fault.
