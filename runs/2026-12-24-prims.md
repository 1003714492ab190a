# Pair and mirror after the repairs, 2026-12-24

- Sign-off: `taskset -c 0,1 signoff run signoff/prims.toml` at commit b74787a, clean tree after `make all`, started 06:18 UTC.
  SIGNOFF PASS in 93 s of wall time on 2 cores (budget: 5 minutes); lock 3 of 3, lvs, pex and drc 9 of 9 cells, spec 10 of 10 items.
- Worst figures: pair_vos 0.0075 mV (ss_hot), pair_ota_vos 0.0028 mV (tt), pair_vos_sigma 1.333 mV, mirror_err1 0.033 %,
  mirror_err2 0.322 %, mirror_err1_mid -0.546 %, mirror_err2_mid -0.280 % (tt), err1 sigma 1.487 %, err2 sigma 1.559 % (all ff_cold where not named).
- Areas: pair 120.78, mirror 292.24, pair_ota 147.4 um².
- CI: `env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=/opt/pdk PDK=sky130A taskset -c 0,1 bash .ci/run` in a fresh clone at 85e2d3e,
  06:33 UTC. 129 s, exit status 0; pytest 748 passed, 3 xfailed; prims SIGNOFF PASS (lock N/A in a clone, which has no lock beside it);
  wien SIGNOFF OPEN with every failing row on signoff/pending.

Drains, couplings and stress before and after are in doc/prims.md with the runs that made them.
Not run: any fault, wien-full, the schematic benches with stress at the sign-off (they are runs G and H of doc/prims.md, by hand).
