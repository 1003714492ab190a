# brucell: review table

One row for each finding of "brucell: design review of the architecture", with the test or run that answers it and its state.
A finding is answered only when that test or run has been made and passed; the row then names the run (command, commit, date).
Steps are those of "brucell: architecture", section 7 (order of work).

State on the first commit (package, CLI, technology, MOS device, pair and mirror): none is answered.
Each waits for a part that is not built yet.

| finding | answered by | state |
|---|---|---|
| DR-1 The amplitude followed the loop-gain balance | the sizing study's 40 of 40 samples within 340 to 460 mVpp at -45 dBc or better, with the kit's mismatch and the OTA's finite gain; an own row holding the amplitude loop's code inside its range at every corner and sample; the amplitude_mc rows | open: comes with the sizing study and sampled-data loop model (step 2), then the soft limiter and amplitude loop and the osc bench (steps 5 and 6) |
| DR-2 The osc bench read an amplitude that had not settled | a case started 20% off the orbit and one on it reach the same vpp within 1%; the own row vpp_drift_pct at most 0.5%; a dead-loop case prints failing figures, not a voided run | open: comes with the osc bench (step 5) |
| DR-3 CI could not end in 60 minutes on 2 cores | docs/budget.md with the measured CPU-s per ms of the block; each CI run's wall time and core count recorded in runs/ | open: comes with the budget table, measured on the whole oscillator schematic (step 5), and with CI runs of the block recorded in runs/ |
| DR-4 In the paper, N sets the phase compensation, not the gain | the study's table of \|G\| and phase against N = 2, 2.9, 3, 3.1 and 4 beside the paper's Table 1; the schematic run of n_cap_2 | open: comes with the sizing study (step 2) and the whole oscillator schematic (step 5) |
| DR-5 A trim unit sized by area put mid code off and hid the dropped-unit fault | a unit test of the capacitance law against the kit model's expression; the study's mid-code error and dropped_int_unit margin at each CI corner | open: comes with the sizing study (step 2) and the capacitor arrays (step 3) |
| DR-6 f0 and THD read on a staircase | unit tests of the sine fit on a synthetic staircase sine of known f0 and harmonics, with a case just past each limit; one comparison with the sampled-data model | open: comes with the benches' post scripts for freq and osc (step 5) and the sampled-data model (step 2) |
| DR-7 The gain stage swung to within 0.21 V of the rails | an OTA bench row of gain at VCM +- 0.35 V at ss -40 C and ff 125 C | open: comes with the OTA (step 4) |
| DR-8 The full review run did not fit its budget | the full run's wall time and core count recorded in runs/ | open: comes with the budget table (step 5) and signoff/wien-full.toml on the whole block (step 7) |
