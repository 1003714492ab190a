# The OTA on its schematic, 2026-12-24

- Sign-off: `taskset -c 0,1 signoff run signoff/ota.toml` at commit 0d89eb6, clean tree after `make all`, started 07:03 UTC.
  SIGNOFF OPEN in 122 s of wall time on 2 cores (budget: 10 minutes); lock 3 of 3; spec 10 of 19 items, every ROW/schematic item met,
  the nine layout items open on signoff/pending; drc, lvs, pex and lef N/A, since the OTA has no layout.
- Worst figures, schematic: gain_vcm 81.18 dB (ff_cold), gain_top 79.52 dB (ff_hot), gain_bottom 80.44 dB (ff_cold),
  ugf 3.50 MHz with stage A's load (ss_hot), phase_margin 66.4 degrees (ff_cold, first integrator), settling 1.82 us (ss_hot,
  second integrator stepping down), idd 3.97 uA (ff_hot), vos_sigma 1.737 mV (tt, 100 samples), swing 1.04 V (ss_hot).
- Systematic offset with drawn sa and sb (ota_dc's nominal runs): -0.018 to -0.033 mV over the five corners.
- Offset sigma at the other corners, `signoff sim signoff/ota.toml ota_dc --corner C --samples 100` at dfc215d, by hand:
  1.75 (ss_hot), 1.76 (ff_cold), 1.77 (ss_cold), 1.73 (ff_hot) mV.
- Study: `taskset -c 2-7 .venv/bin/python -m brucell.sizing.study SECTION` for mc, mc_ref, mc_raw, mc_vcm and startup_mc at
  a61557f, 06:57 to 07:01 UTC. mc and mc_ref: 240 of 240 runs within 340 to 460 mVpp at -45 dBc or better in each draw.
  startup_mc: from 5 mV up to 503 mVpp after RSTN before settling (doc/study.md).
- CI: `env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=/opt/pdk PDK=sky130A taskset -c 0,1 bash .ci/run` in a fresh clone at dcf8871,
  started 07:07 UTC. 3 min 57 s, exit status 0; pytest 773 passed, 3 xfailed; prims SIGNOFF PASS (lock N/A in a clone);
  ota SIGNOFF OPEN, spec 10 of 19, only the layout items open; wien SIGNOFF OPEN with every failing row on signoff/pending.

The design, the hand figures beside the simulated ones and what was not run are in doc/ota.md.
Not run: any fault, wien-full, noise, supply or common-mode rejection, slew rate, the input common-mode range, and the gain,
margins and settling with mismatch.
