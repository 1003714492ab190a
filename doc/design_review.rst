Design review table
===================

Each finding of "brucell: design review of the architecture" has a row here, with its failing case
and severity, the fix or the reason for none, the test or run that answers it, and its state. The
two cases of the second review of the plan are DR-9 and DR-10. Rows whose code starts with S come
from the sizing study itself, rows starting with P from the review of the drawn pair and mirror
(measured at commit 2b4792f), rows starting with O from the OTA's own benches (doc/ota.md), rows
starting with C from the capacitor array and the guard rings (doc/prims.md), and rows starting with W
from the oscillator core's schematic (doc/wien.md). A finding is closed only when the test or run named has been made on
the part it concerns and passed; "answered in the model" means the sampled-data model of
doc/study.md shows it, and the circuit has still to show it.

Steps are those of "brucell: architecture", section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 26 24 24 20

   * - code
     - finding (failing case, severity)
     - fix
     - test or run
     - state
   * - DR-1
     - The amplitude followed the loop-gain balance: a memoryless limiter alone spread 257 to 591
       mVpp over 40 samples. High.
     - Soft limiter (1 % gain step above 0.95 Vref about the wave's centre) with a slow integral
       loop, a 128-code bank of 0.1 % steps, once every 80 clocks.
     - doc/study.md, DR-1: 40 samples at each CI corner with the kit's MIM mismatch (both of its
       constants), every OTA's and comparator's offset in both polarities, and the simulated OTA's
       gain and offset sigma at each corner: 240 of 240 runs hold in both draws (sections mc and
       mc_ref at a61557f); tests/test_sizing.py.
     - Answered in the model with the simulated OTA. Open for the circuit (limiter, osc bench,
       amplitude_mc rows).
   * - DR-2
     - The osc bench read an amplitude that had not settled. High.
     - The osc bench runs by count until the peak changes by less than 0.1 % a period.
     - The own row vpp_drift_pct; a case started 20 % off the orbit.
     - Open: comes with the osc bench (step 5).
   * - DR-3
     - CI could not end in 60 minutes on 2 cores. High.
     - Budget table by count, short benches, own rows at the typical corner.
     - doc/budget.md, measured on the core's schematic: CI at 45e3ace took 36.2 minutes on 2 cores
       (six freq runs, 137 CPU-s a simulated ms); with the clock line of W-6 and the trim sweep and
       loop gain added, wien's spec took 33 minutes at f5ba1d0 (47.8 ms, 79 CPU-s a ms); each CI
       run's wall time in runs/.
     - Open: the core fits with its three benches and both faults: CI at b24196b took 17 min 28 s on
       2 cores. With the amplitude loop's stand-ins CI projects at 195 to 351 minutes on the schematic
       (DR-18, DR-26).
   * - DR-4
     - In the paper N sets the phase compensation, so n_cap_2 may leave the loop running. Medium.
     - None to the amplifier. The project's stage keeps the paper's property: its DC gain is set by
       the switched pair (3 U to 1 U) and N only by the capacitive input, so N = 2 lags by 1.88
       degrees and leaves the gain 0.4 % low.
     - doc/study.md, DR-4 and n_cap_2: at N = 2 the loop runs, f0 moves -4.4 % to -4.8 % and the
       amplitude loop holds 400 mVpp.
     - Answered in the model: n_cap_2 is expected to stay a listed miss. The schematic run is open.
       The gain stage is two OTAs, not the specification's three op-amps (the paper's Fig. 3, which
       the reference copy lacks): a stated deviation, so the locked row brucell:cell:gain_three_oa
       stays open on signoff/pending (doc/study.md, the loop).
   * - DR-5
     - A trim unit sized by area put mid code off and hid the dropped-unit fault. Medium.
     - Trim unit sized by capacitance with the kit's law, 4.39 um square.
     - tests/test_sizing.py checks the law against the kit's files and tests/test_caparray.py
       against the model file's expression; doc/study.md, DR-5 gives the mid-code error and the
       fault's margin at each CI corner; `bru caparray --size 41.2fF` draws the 4.39 um unit
       (caparray_trim, DRC and LVS clean in run K). The core's schematic at mid code: +0.018, -0.208 and
       +0.241 % at tt, ss_hot and ff_cold against the law's +0.038, -0.192 and +0.272 % (sign-off at
       93ff9ee, doc/wien.md).
     - Closed for the core's schematic: the fault dropped_int_unit failed f0_untrimmed at every CI
       corner, +5.44, +5.20 and +5.68 % at tt, ss_hot and ff_cold (CI at f5ba1d0, runs/); the least
       margin is 0.20 % at ss_hot.
   * - DR-6
     - f0 and THD read on a staircase were off by up to 0.25 %. Medium.
     - brucell/measure.py: four-parameter sine fit on held values, then harmonics 2 to 10.
     - tests/test_measure.py (cases just past each tolerance, -40.0 dBc read within 0.1 dB);
       doc/study.md, the sine fit against the LDI pair by hand.
     - Closed for the measurement. The benches that use it are open.
   * - DR-7
     - The gain stage swung to within 0.21 V of the rails. High.
     - VOUT is the gain stage's output; every OTA stays within VCM +- 0.35 V.
     - OTA rows gain_top and gain_bottom at ss_cold and ff_hot; the model's largest OTA output.
       `signoff run signoff/ota.toml` at 0d89eb6 on the schematic: 81.47 and 82.38 dB at ss_cold,
       79.52 and 81.85 dB at ff_hot (limit 66); the DR-1 runs' largest OTA output is 237 mV.
     - Closed for the OTA's schematic. Its layout items are pending (brucell:cell:ota).
   * - DR-8
     - The full review run did not fit its budget. Medium.
     - Budget of 150 minutes on 8 cores, run in the background.
     - The full run's wall time in runs/.
     - Open: comes with wien-full (step 7).
   * - DR-9
     - A positive-peak detector turned output offset into amplitude error: 4 mV of offset added
       24 mVpp. High. In the project's loop the first integrator sets the selector's DC level.
     - VOUT is sensed peak to peak; the limiter's thresholds stand about the wave's own centre.
     - doc/study.md, DR-9: 4 mV on each OTA in both polarities moves VOUT's mean by up to 16 mV
       and the held amplitude by under 1 mV; tests/test_sizing.py checks the mean by hand. The
       DR-1 runs draw every OTA's offset from the simulated OTA's sigma (1.74 to 1.76 mV), as drawn
       and turned over.
     - Answered in the model with the simulated OTA. Open for the limiter and the amplitude_mc
       rows.
   * - DR-10
     - Benches read VOUT in one phase only, so a reset or a step in the other phase passed. High.
     - VOUT changes only in phase 1 and is held through phase 2 in the project's timing; the osc
       bench reads it at the end of both phases.
     - Own row hold_step_mv at most 2 mV at every corner, read by the freq bench at the end of both
       phases (signoff/wien.toml, judged by its goal while the block has no layout).
     - Closed for the core's schematic: 0.63, 0.40 and 0.84 mV at tt, ss_hot and ff_cold, 0.59 to
       0.63 mV over 3 samples, 0.82 mV over the trim sweep (CI at f5ba1d0), at most 1.20 mV at the
       crossings. Open for the osc bench.
   * - DR-11
     - The peak trackers' offsets were left out: a tracker that follows the wave reads the peak
       low. High.
     - Every comparator of the sensor and the limiter is offset-cancelled to 1 mV sigma.
     - doc/study.md, DR-11: +18 mV in a tracker holds 494 to 511 mVpp. In the DR-1 runs every
       comparator, both peak trackers included, has its own draw at 1 mV sigma and meets it in both
       polarities: 240 of 240 hold. Left as drawn (18.9 mV sigma), 34 of 80 hold (mc_raw at
       a61557f); tests/test_sizing.py checks that every comparator has its own draw and that the
       turned-over draw negates each.
     - Answered in the model. Open for the comparators and for the schematic case with tracker
       offsets of 4 sigma in each polarity.
   * - DR-12
     - Signed-off figures carry no stress. High. The specification's pair as typed puts A at both ends of
       the row.
     - The schematic gives every finger its drawn sa, sb, ad, as, pd and ps; the balanced row
       pair_ota (ABBABAAB) for the OTA; the mirror has 5 dummies a side by default.
     - doc/prims.md, stress (runs F and G): with drawn sa and sb the specification's pair reads -1.55 mV at
       each CI corner (hand 1.56 mV from the kit's kvth0), pair_ota under 1e-9 mV, the mirror's
       err2 at most 0.30 %; tests/test_layout.py reads sa and sb back from the GDS.
     - Open: the layout check's stress bound (brucell:check) and a sign-off on Magic's netlist with
       drawn sa and sb are not built; the specification's pair as typed keeps its -1.55 mV. The OTA's
       schematic carries every primitive finger's sa and sb: its systematic offset is -0.018 to
       -0.033 mV over the five corners, and -0.025 to -0.032 mV with sa and sb taken out (doc/ota.md),
       so stress moves it by under 0.01 mV.
   * - DR-13
     - The OTA's gain at the swing ends had no configuration to run in. Medium.
     - signoff/ota.toml on the locked five corners, run by `make test`.
     - `taskset -c 0,1 signoff run signoff/ota.toml` at 0d89eb6: 122 s of wall time on 2 cores,
       against 10 minutes; every row at all five corners.
     - Closed for the schematic.
   * - DR-14
     - A starred pending row hid failing schematic items. Medium.
     - The OTA's rows are named exactly.
     - signoff/pending holds each ota:spec row by its exact name, for its layout item only; the run
       at 0d89eb6 ended SIGNOFF OPEN with the nine schematic items met and only the nine layout
       items open.
     - Closed for the list; holds at each review.
   * - DR-15
     - The amplitude count wound up during start-up and clipped VOUT for tens of ms. High.
     - The count holds its start code until VOUT first reaches 0.95 Vref, then drops by the loop
       gain's excess, read from the time VOUT took to grow from Vref/8.
     - doc/study.md, DR-15: from 1 mV at both 1.4 % tails the peak after RSTN is at most 430 mVpp
       and settle_ms at most 20.0 ms (454 mVpp and 16.0 ms over 40 samples with the simulated
       OTA's offsets in both polarities, startup_mc at a61557f); without it VOUT clips and settles
       after 53 to 60 ms. From a 5 mV kick the draws peak at up to 503 mVpp (469 mVpp in the first
       run, one polarity).
     - Answered in the model, with the 5 mV overshoot as a weakness that the second run made
       larger. Open for the limiter and the startup bench.
   * - DR-16
     - RSTN at full amplitude cut the code to nothing: the rule saw VOUT cross Vref/8 and 0.95 Vref
       11 clocks apart and clamped the code to 0; VOUT stayed outside 340 to 460 mVpp for 97 to
       112 ms. A 20 mV kick on an integrator peaked at 1071 mVpp. High.
     - RSTN holds both integrators and both stages at VCM; the growth timer arms only after a window
       under 2 x Vref/8; the cut is clamped; CI's kick is at most 5 mV on VOUT.
     - The startup bench's case with RSTN pulsed at full amplitude, with its own rows on the peak
       after RSTN and settle_ms.
     - Open: comes with the limiter and the startup bench (step 3).
   * - DR-17
     - The osc bench's settling rule could never be met: the amplitude loop dithers by a code or two,
       so the peak moves 0.6 to 1.9 % a period for ever, and about half the runs would fail the drift
       row at random. Medium.
     - osc presets the code near its balance and runs by whole windows until the code has reversed
       twice; vpp_mv is the largest and the least window reading over the last windows; drift over
       whole code cycles, its limit from the model.
     - The osc bench at the CI corners and 3 samples; a case started 20 % off the orbit.
     - Open: comes with the osc bench (step 3).
   * - DR-18
     - The amplitude loop's logic alone could overrun CI: 28 flip-flops and 52 inverters cost 64
       CPU-s a simulated ms, 123 CPU-minutes over CI's benches. High.
     - The budget counts the transistors of every part with a stand-in of the logic at its planned
       size; the growth is timed on the window counter through a small table, not a divider.
     - doc/budget.md measured on the core's schematic with the stand-in: 29 flip-flops and 111
       gates, 1532 transistors; core 142, stand-in 179, both 673 CPU-s a simulated ms, and with the
       clock line of W-6 core 77 and both 440.
     - Open and confirmed: with the logic as planned, the benches planned for CI need 952
       CPU-minutes on the schematic. The amplitude loop's step must shrink the logic or simulate it
       apart.
   * - DR-19
     - Without amplitude control the core misreads amplitude and n_cap_2: at N = 2 and code 64 VOUT
       falls from 394 to 91 mVpp in 16 ms, which reads as "oscillation dies", while the amplitude
       loop would hold 410 mVpp. Medium.
     - The core's step judges f0 and the trim only, from runs started on the orbit over a few
       periods with the drift printed; n_cap_2 and every amplitude figure wait for the amplitude
       loop.
     - The n_cap_2 run of the amplitude loop's step.
     - The core's step judges f0 and the trim only and prints the amplitude's drift (freq bench). The
       core ran once at N = 2 (doc/wien.md): f0 -4.52 % at code 8, trimmed to -0.02 % at code 3, and
       the amplitude fell from 182 to 102 mV peak in 8.5 ms. The n_cap_2 run is open: it comes with the
       amplitude loop (step 3).
   * - DR-20
     - The start-up cut was tuned at mid code and cut too deep on trimmed parts: at code 3 the least
       vpp after arrival was 243 mVpp, at code 0 178 mVpp, settle_ms up to 28.8 ms. Medium.
     - The cut is scaled by C2(code) over C2(8) from a 16-entry table; the full startup bench runs
       at trim codes 3, 8 and 13.
     - The startup rows at those codes in the full run.
     - Open: comes with the limiter and the startup bench (step 3).
   * - DR-21
     - Every finger and every logic transistor is paid in every bench: the core as drawn cost 60 CPU-s
       a simulated ms (778 transistors, 616 of them in four OTAs of 154), the first logic alone 167,
       and the benches planned for CI 952 CPU-minutes before extraction. High.
     - The OTA in wide fingers, as few as matching needs, dummies at row ends only: 63 transistors,
       the schematic and the coming layout on one finger plan drawn by the pair and mirror primitives;
       the block's bias mirror 18; fsel and wien_core as cells, the trim sweep and the loop gain on
       wien_core, one osc run a corner and sample, both faults through own checks in CI.
     - doc/ota.md (signoff/ota.toml at 155a89c, every row at five corners); doc/budget.md (the core's
       CPU-s per ms as drawn before and after, tools/budget.py); tests/test_netcount.py holds the core
       at 396 transistors against 400 and tests/test_ota.py the OTA at 63 against 64.
     - Closed for the core: 396 transistors, the OTA 63, and the core's cost cut by 52 % side by side
       (41.3 against 85.5 CPU-s a simulated ms, about 29 on the review's scale of 60). Open for the
       amplitude loop: both stand-ins are over the plan's size (896 and 448 transistors) and cost 430 and
       232 CPU-s a ms joined with the core (doc/budget.md).
   * - DR-22
     - With the limiter above the regulation point the loop cycled between 333 and 448 mVpp, 16 to 23 of
       40 samples under 340 mVpp at each CI corner. High.
     - The soft limiter drops the loop input by 1 % on each clock beyond 0.95 Vref about the centre;
       steps of 0.1 %.
     - The study's 40 samples at each CI corner; the amplitude rows over a whole dither cycle (DR-25).
     - Open: comes with the amplitude loop (steps 2 and 3).
   * - DR-23
     - From the top code at the loop gain's +1.4 % tail, a drop just larger than the excess let the start
       peak at 583 to 645 mVpp. High.
     - A clamp at 1.05 Vref about the centre that drops the loop input by 25 % and steps the code down.
     - The startup bench's own row on the peak after release.
     - Open: comes with the startup bench (step 4).
   * - DR-24
     - Thresholds about VCM turned the OTAs' offsets into distortion: VOUT's mean spans -29 to +25 mV over
       40 samples, and 3 to 4 of 40 fell under -40 dBc at each CI corner. High.
     - Two trackers hold the last half-peaks; every threshold is referred to their mean.
     - The study's 40 samples with every offset drawn; the thd_mc rows.
     - Open: comes with the amplitude loop. The OTA's offset sigma rose from 1.74 to 1.90 mV at tt with
       the wide fingers (doc/ota.md), and the study's constants carry it.
   * - DR-25
     - The osc bench stopped on the code's toggle and read 394 to 417 mVpp of a cycle that ran 333 to 448.
       Medium.
     - vpp_mv is judged over at least one whole cycle of the code's dither.
     - A bench case whose amplitude cycles out of the row over more than three periods fails.
     - Open: the osc bench prints f0 and the trim alone until the amplitude loop exists.
   * - DR-26
     - The simulation and CI budgets did not add up: logic and core at 74 CPU-s per ms against a ceiling
       of 70, a joined deck at 1.72 times its parts, no line for n_cap_2. High.
     - Every CI item on its own line of doc/budget.md; ceilings from joined decks; extraction's factor
       measured; the search measures the code beside the predicted one only past half a step of the
       law; the faults' checks at their smallest; the code's realization chosen by count and rows.
     - doc/budget.md (count table, both realizations of the amplitude loop as stand-ins joined with
       wien_core, extraction "c" and "rc" against the schematic); tests/test_trim.py for the search;
       tests/test_checks.py for the faults' checks; CI's wall time in runs/.
     - Open and confirmed: with the stand-ins the next steps' CI comes to 195 minutes (pump) or 351
       (counter) on the schematic against 60; the joined deck may cost at most about 48 CPU-s a ms.
       The choice of realization and the cut of the comparators' time points are step 2's.
   * - S-1
     - Limiter thresholds about VCM turned OTA offsets into distortion: 13 of 40 samples fell
       between -45 and -42.7 dBc, with vpp up to 455 mV. High.
     - Thresholds about the last window's centre, from the two trackers; limiter comparators
       offset-cancelled too.
     - doc/study.md, DR-1 runs, and the run with thresholds about VCM.
     - Answered in the model. Open for the limiter.
   * - S-2
     - The paper's printed Eq. 5 and Eq. 11 do not hold as printed, and its tables carry misprints.
       Low.
     - The study uses the corrected forms and names each misprint.
     - tests/test_paper.py.
     - Closed.
   * - P-1
     - The specification's pair gave DA three drain diffusions and DB two (3.36 against 2.24 um2, 25.68
       against 17.12 um), since both end dummies shared their inner diffusion with DA. High.
     - A tiled pattern is read in units of two fingers on a shared drain (ABBA over 4 fingers a
       device is AA BB BB AA); a row whose matched devices get unequal drains is refused.
     - tests/test_layout.py (drains from the GDS, within 1 %), tests/test_patterns.py (refused in
       both orders); doc/prims.md run F: DA and DB 2.24 um2 and 17.12 um, GDS and extraction.
     - Closed.
   * - P-2
     - Drains ran beside gate nets of the other side: extracted DA-GA 1.093 fF against DB-GB
       0.838 fF, DA-GB 0.125 fF against DB-GA 0.014 fF; the mirror's IN-OUT1 3.86 fF against
       IN-OUT2 0.76 fF. Medium.
     - The source track stands first above the row, the drains after it; the mirror's IN drains
       join their gate contacts in li below the row, so IN has no track above it.
     - tests/test_layout.py (track order, no IN metal above the row); doc/prims.md run F: DA-GA
       0.847 fF, DB-GB 0.838 fF, DA-GB 0.006 fF, DB-GA 0.014 fF, IN-OUT1 0.638 fF, IN-OUT2 0.634 fF.
     - Closed.
   * - P-3
     - The net record held no diffusion region, pin or dummy, so a check reading it could not see
       the drains. Medium.
     - The record lists every region with its net, every pin, every finger and every dummy with the
       net it is tied to.
     - tests/test_layout.py compares the record's regions with those read from the GDS.
     - Closed.
   * - P-4
     - Bad input wrote outside the output folder, broke the subcircuit line, left files behind a
       crash, ran without bound, or ended in a traceback; the Python call took booleans and None.
       Medium.
     - brucell/inputs.py checks every argument before drawing; the three files are written to
       temporaries and renamed only when all are ready.
     - tests/test_inputs.py and tests/test_cli.py: each case of the review, a row just past 1 mm,
       a folder in place of the SPICE file, a failed run after a good one.
     - Closed.
   * - P-5
     - The README's commands shared their line with their description, bru was not on PATH, and
       the example overwrote make's own cell. Low.
     - Each command on its own line, .venv/bin/bru, examples into scratch/ with -o; the help gives
       defaults, ports and files.
     - tests/test_cli.py reads the help of both commands.
     - Closed.
   * - P-6
     - The mirror's dummy comment said "both diffusions on the source" above a dummy on OUT2. Low.
     - Each dummy's comment is written from the nets it was drawn on.
     - tests/test_layout.py reads the comments of the pair's and the mirror's dummies.
     - Closed.
   * - P-7
     - Of 137 bad inputs tried against bru pair, bru mirror and bru ota at f952e39, four were not
       refused cleanly: `bru ota -o F` with F a file wrote spice/ota.spice beside F, `bru ota -o ""`
       named --set, and a row made long by --dummies or by the ratio's parts named --fingers. Low.
     - Every output folder is checked first, and one that exists but is not a folder is refused
       naming -o; the row-length refusal names the arguments that make the row long on their own,
       then each other that adds to it.
     - tests/test_ota.py (a file as -o for ota, pair, mirror and caparray; an empty -o from the
       command and from the call) and tests/test_cli.py (rows made long by --dummies, --ratio,
       --fingers and by two together), each with nothing written.
     - Closed.
   * - O-1
     - With only their own loads, the first integrator and stage B had 55.8 and 54.7 degrees of
       loop phase margin at ff_cold (ota_loop by hand at 0d89eb6, without compensation). Medium.
     - 1 U of MIM from each of those two outputs to VSS, which the block must draw; the OTA is not
       changed. Shorter cascodes or a smaller load also reached about 62 degrees, at 8.6 dB of gain
       or about 2.1 mV of offset sigma.
     - The phase_margin row on ota_loop, all four positions: at least 66.4 degrees (ff_cold) at
       0d89eb6.
     - Closed for the OTA's schematic. Open for the block, which must draw the two units.
   * - O-2
     - The second integrator loads the OTA with 7.67 U, where its unity-gain frequency is 1.62 MHz
       at ss_hot, under the study's 3 MHz, which the ugf row reads with stage A's 3.5 U. Low.
     - None to the OTA: stage A is the slowest closed loop (14 U/gm against 9.2 U/gm).
     - The settling row runs all four positions: at most 1.82 us (ss_hot, second integrator)
       against 4.997 us.
     - Closed for the schematic.
   * - O-3
     - The summing node carries 63 fF of the pair's gate a side, against the 20 fF of parasitic
       capacitance that the study's model allows. Low.
     - None yet.
     - The settling and loop benches include it; the sampled-data model does not.
     - Open: the model takes the layout's summing-node capacitance once the OTA is drawn.
   * - C-1
     - Magic's extraction adds 8.88 fF between the met4 top plate and the met3 bottom plate under
       every 10 x 10 um unit, 4.3 % of the kit's 206.04 fF at tt (3.8 % at ss_hot, 4.9 % at
       ff_cold): the kit's Magic technology puts the MIM planes out of the plane order, so the capm
       does not screen met4 from met3. Low.
     - None: the term is the same under every unit, so ratios do not see it. The absolute
       capacitance of an extracted array reads about 4 % high, which the block's OTA loads will
       carry.
     - doc/prims.md, capacitance (run K): c_sw 214.92 fF against 206.04 fF; int to sw against 10
       within 1.6e-5 % at the three CI corners.
     - Closed for the ratios; stated for the absolute figures.
   * - C-2
     - Two groups of odd count cannot both have the centre: in the specification's example trim0
       stands one row, 11.48 um, from the centre, with a dummy in the slot opposite. Low.
     - The first odd group in the order given (sw) takes the centre, so int against sw keeps a
       common centroid; the offset is printed by `bru caparray` and kept in the net record.
     - tests/test_caparray.py reads the offset back from the GDS against the hand figure; the row
       caparray_trim0 holds trim0 against sw within 0.0008 % on the extraction.
     - Closed.
   * - C-3
     - Top plates of different groups still couple by up to 0.055 fF (int_top to trim3_top),
       0.003 % of int, and a top stub ends 2.5 um from a plate across its channel. Low.
     - Grounded met2 tracks, met3 sheet and met4 lines round every top-plate conductor; no top stub
       ends within 2 um of another group's plate.
     - brucell/plates.py finds no top plate within 2 um of another net, or over one, without ground
       between (tests/test_caparray.py); the couplings from run K in doc/prims.md.
     - Open: which term makes the 0.055 fF has not been traced.
   * - C-4
     - The guard rings' new nets (VSS of mirror_ptap, VDD of pair_ntap) join no device in the
       schematic, so LVS matches them as pins only; a cell that already had a port of that name
       would be joined to the ring by name. Low.
     - None yet.
     - LVS of the four ring cells (run K); no case has a port named VSS or VDD inside a ring.
     - Open.
   * - W-1
     - ngspice's trapezoidal rule left a ringing of about 0.3 mV from one time step to the next on the
       held nodes: the hold step read up to 2.2 mV (over its 2 mV row) and f0 moved by -0.37 % at mid
       code. Medium.
     - The freq bench sets xmu = 0.3, which damps the ringing.
     - By hand at tt on 150 clocks: with xmu 0.3, Gear, or xmu 0.3 and reltol 1e-4, f0 within 0.03 %
       of the law and a steady hold step of 0.54 to 0.64 mV (doc/wien.md).
     - Closed at tt; checked at the other corners only through the rows.
   * - W-2
     - Bottom-plate sampling failed with the early and late phases one inverter apart: the bottom
       switches' charge reached the summing nodes, the integrators' ratios read +0.6 and +1.2 % and f0
       +0.8 %. High.
     - The late phases come from the delay line's first cell, so an early phase turns off 0.35 to
       0.43 ns before its late one.
     - The map of O1 and O2 from clock to clock, by hand at tt: ratios 0.09993 and 0.09934 after the
       change, 0.09999 and 0.09998 with the ringing damped (W-1).
     - Closed.
   * - W-3
     - VCM from two pfet diodes ran in weak inversion (11 nA), 2.7 Mohm; VCM at the read instants
       spread over 11 mV with the signal. High.
     - Two nfet diodes, the upper one shorter, 37 kohm, with 8 U of MIM to VSS.
     - The freq bench prints the spread of VCM at the read instants: under 1e-4 mV at every corner.
     - Closed.
   * - W-4
     - The kit's dlygate4sd3_1 stops ngspice at the ss corner: the BSIM4 check of its pfet_01v8_hvt
       of W 0.42, L 0.5 um finds Dsub and Pclm negative. Medium.
     - The clock line uses clkdlybuf4s50_1, which passes the check.
     - The freq bench at ss_hot in the sign-off and at the crossings outside CI.
     - Closed for the block; the kit's model is not mended.
   * - W-5
     - Fewer, wider fingers on the OTA's top sources (8 of W 3 um in place of 24 of W 1 um) starved
       the OTA: the kit's pfet at W 3 um has a higher Vth than the IBIAS diode's W 1 um, so the
       sources gave 0.61 uA of the 1.46 uA the fold needs. Found while cutting the simulation cost.
     - At first none: the OTA kept its top sources. The OTA in wide fingers (DR-21) then gave the top
       sources and the IBIAS diode one finger width, W 4 L 4 um: a top source of W 6 um fingers on a
       diode of W 2 um fingers gave 39 % too little current, the same kind of failure.
     - `taskset -c 2,3 signoff run` of signoff/ota.toml on both first variants by hand on 2026-12-24;
       ota_bias by hand at tt on the W 6 um draft (-38.8 % on the top sources); signoff/ota.toml at
       155a89c with equal widths (every row met, top sources -2.2 to -3.7 % at the five corners).
     - Closed: the top sources and their diode share a finger width (doc/ota.md, the finger plan).
   * - W-6
     - The clock line of nine clkdlybuf4s50_1 set the simulation's pace: its 36 inner stages switch in
       turn at every edge, and ngspice spent 80 of its 105 time points a clock within 50 ns of the
       edges. The core cost 142 CPU-s a simulated ms at tt, so the trim sweep, the loop gain and the
       two faults could not join CI within its 45 minutes. High.
     - One clkdlybuf4s50_1 for the early and late split, then an inv_1 loaded by 7 U of MIM and an
       inv_1 that restores the edge: two switching events an edge. 5 U gave 2.23 ns at ff_cold, too
       close to the 2 ns; 7 U give 3.80 ns.
     - By hand at tt on 20 clocks (tools/budget.py's deck): 60 CPU-s a simulated ms and 72 time
       points a clock, VOUT's reads within 5 uV of the nine-cell line's. The freq bench at the CI
       corners and at the crossings on the new line (doc/wien.md).
     - Closed.
   * - W-7
     - The trim sweep reads bit 0's step 0.45 % of itself beyond the trim law at tt (bit 1 0.15 %, bits
       2 and 3 under 0.02 %), about 0.005 % of f0 for each bit. That is more than the kit's MIM
       mismatch gives one Ut at 3 sigma (0.32 %), so a part at the edge of the mismatch would read
       near 0.8 % against the row's 1 %. Low.
     - None yet. On the behavioural model the bench reads every step within 2e-5 % of the law, so the
       sine fit is not the cause; the amplitude jumps by a few percent at each change of code and the
       OTAs' gain moves with the swing, which is the suspect. The capacitance check of the fault
       trim_switch_open (`make check-trim`, AC with the clock stopped) reads every bank's step through
       its switches within 0.011 % of the kit's law, so neither the capacitors nor the switches cause it.
     - The trimsweep bench at tt (own row trim_lsb, judged by its goal); the behavioural model in
       tests/test_trimsweep.py; check-trim in the sign-off at 155a89c (doc/wien.md, Faults).
     - Open: narrowed to the sweep's dynamics, 0.44 % of bit 0's step at 155a89c.
   * - W-8
     - The core's faults could not gate CI. signoff runs a fault's simulations one at a time after
       the spec: dropped_int_unit took 24 minutes on top of a CI of 38, and trim_switch_open,
       written against the goal of trim_lsb, stopped at once, since a goal cannot catch a fault (CI
       at f5ba1d0 failed on it). Medium.
     - Both faults run with --release only. trim_switch_open runs the own check behind trim_lsb,
       tools/trimcheck.py (`make check-trim`), which holds every bit's step to that row's limits
       and names the bit that misses.
     - CI at f5ba1d0 for dropped_int_unit; `signoff run signoff/wien.toml --release` at ea21a9d for
       both (runs/2026-12-24-wien.md).
     - Closed: both caught at ea21a9d with --release (dropped_int_unit +5.20 to +5.68 %,
       trim_switch_open bit 0 at -99.7 % of its step), and both now gate CI through own checks at tt,
       `make check-f0` and `make check-trim` (brucell/checks.py), caught in the sign-off at 155a89c
       (+5.44 % and bit 0 at -100.0 %) in 67 s for both run twice. The release entries stay.
   * - W-9
     - The mirror's diode drain joined the gate pads on both sides in li, whatever stood there. In a
       row of single fingers with a dummy beside the diode (the OTA's IBIAS diode, dABd) the li bar
       reached the dummy's gate pad, on S, and shorted IN to S; the schematic did not show it. High.
     - The diode's li bar runs only to the gate pads of its own fingers beside it. Rows of couples,
       whose drains lie between two of their own fingers, draw the same GDS, byte for byte.
     - signoff/prims.toml's LVS and extraction of mirror_ref (they failed on the short, then passed
       at 155a89c); tests/test_layout.py (no two nets touch on li, which fails without the fix).
     - Closed.
   * - W-10
     - The OTA's IBIAS diode as a single finger without dummies (sa 0.28 um on its drain side) took the
       kit's pfet stress term far from the top sources' mean: the top sources gave 18 % too little
       current. The VCN feed, a lone finger, carries 27 to 43 % more than its unit. Medium.
     - The diode and the VBN feed in a 1:1 row of single fingers with a dummy at each end (dABd), whose
       stress term is near the top sources' mean: -2.2 to -3.7 % over the five corners, as first drawn.
       The VCN feed stays a lone finger, since VCN needs only its level.
     - ota_bias at the five corners at 155a89c (doc/ota.md); ota_op for the cascodes' headroom.
     - Closed for the top sources; the VCN feed's error is stated in doc/ota.md.
   * - W-11
     - The Verilog-A view had RSTN where subckt wien has IBIAS, so a top level without bias passed.
       Low.
     - The view takes the cell's pins in order. IBIAS sinks 1 uA at the cell's voltage.
     - tests/test_veriloga.py
     - Closed.
