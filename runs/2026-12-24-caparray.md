# Capacitor array and guard rings, 2026-12-24

- Sign-off: `taskset -c 0,1 signoff run signoff/prims.toml` at commit 6d330dc after `make`, started 08:31 UTC.
  SIGNOFF PASS in 87 s of wall time on 2 cores (budget: 8 minutes); lvs, pex and drc 16 of 16 cells, spec 16 of 16 items.
- New cells: caparray (15,732 um²), caparray_small (468 um²), caparray_trim (5,142 um²), pair_ptap (172.26 um²),
  pair_ntap (179.85 um²), mirror_ptap (407.37 um²), mirror_ntap (413.70 um²). Each passes the kit's KLayout deck, Magic's full rules and LVS.
- Array rows, worst corner: caparray_ratio 1.6e-5 % (ff_cold), caparray_ratio_sigma 0.0468 % over 100 samples at tt (hand 0.0466 %),
  caparray_trim0 to trim3 -0.0008, -0.0011, -0.0003, +0.0025 % (ff_cold).
- CI: `env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT PDK=$PDK taskset -c 0,1 bash .ci/run` in a fresh clone at ccfb638,
  08:35 UTC. 4 min 11 s, exit status 0; pytest 905 passed, 3 xfailed; prims SIGNOFF PASS; ota SIGNOFF OPEN (the nine layout items);
  wien SIGNOFF OPEN with every failing row on signoff/pending.

The crossings of the capacitor corners with the process and temperature extremes (run L of doc/prims.md) gave the CI corners' figures again.
Not run: any fault, wien-full, `bru guard --around fsel` (no selector yet).

## After the repairs of the review

- CI: the same command in a fresh clone at 49cb915, 09:19 UTC. 4 min 15 s, exit status 0; pytest 916 passed, 3 xfailed;
  prims SIGNOFF PASS; ota SIGNOFF OPEN (the nine layout items); wien SIGNOFF OPEN with every failing row on signoff/pending.
- The OTA's crossings outside CI are in doc/ota.md with their command (commit 6a8b77e, 08:46 UTC).
