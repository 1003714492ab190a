# Sizing study of the Wien-bridge oscillator

The oscillator is a switched-capacitor band-pass selector closed through a gain stage of 3, clocked at 100 kHz
(T = 10 us) with w0T = 0.1, so f0 is 1591.55 Hz. We sized it in a sampled-data model of the whole loop
(brucell/sizing/loop.py) before any schematic. The model solves the charge equations of every stage once a
phase, with finite OTA gain, OTA offsets, the kit's MIM capacitance law and mismatch, the trim bank, the soft
limiter and the slow amplitude loop. This note gives the circuit the model describes, the figures it gives, and
the numbers that the OTA and limiter issues take from it.

Every table below was printed by `.venv/bin/python -m brucell.sizing.study SECTION` at commit 6d386b1 on
2026-12-24, on the 8-core machine; the section is named under each heading. The sections mc, mc_ref, mc_raw,
mc_vcm and startup_mc were run again after the OTA was redrawn in wide fingers, on the working tree of commit
155a89c with the study's OTA constants of that OTA (23:28 to 23:32 UTC on 2026-12-24, `taskset -c 2`, the sections
one after another); their tables and words below are from that run. The trim search of that tree measures the code
beside the predicted one only past half a step of the law. Each run
starts from the loop's DC operating point with its offsets, and then from an orbit of 400 mVpp or from a kick on
VOUT.

## The loop

All capacitors are cap_mim_m3_1. U is the 10 x 10 um unit (206.05 fF), Ut the trim unit of 4.39 x 4.39 um
(41.22 fF), sized by capacitance to U/5 (DR-5).

| capacitor | value | role |
|---|---|---|
| first integrator, integrating | 10 U | the fault dropped_int_unit removes one unit |
| first integrator, input | 1 U | from the selector output, non-delaying, inverting, in phase 2 |
| second integrator, integrating | 5 U + 2 Ut + code x Ut | trim, 4 bits; code 8 is mid |
| second integrator, input | 1 U | from the first integrator, delaying, in phase 1 |
| second integrator, damping | 3 U | from its own output, non-delaying, inverting, in phase 1 |
| loop input | 1 U, times the amplitude loop's gain | from VOUT, delaying, sampled at the end of phase 2 |
| stage A | held 1 U, capacitive input N U (N = 3), switched pair 3 U in, 1 U back | gain -3 |
| stage B | held 1 U, capacitive input 1 U, switched pair 1 U in, 1 U back | gain -1 |

The selector output moves in phase 1 and is held in phase 2. Stages A and B follow it in phase 1 through their
capacitive inputs, so VOUT also moves only in phase 1 and is held through phase 2 (DR-10). Each stage's switched
pair joins its summing node in phase 1 from discharged and sets the DC level, then leaves in phase 2 with nothing
connected to the node moving, so phase 2 does not move VOUT in the model. Switch charge injection is not modelled.

The damping branch uses the new selector output and the loop input the one sampled half a clock before, so the
damping cancels the loop input exactly when G (loop input) = damping, and what is left acts as integrating
capacitance. The loop is then the LDI pair with an integrating capacitance of 5 U + 2 Ut + code x Ut + 3 U:
8 U + 2 Ut + code x Ut, the law of brucell/trim.py and veriloga/wien.va. It oscillates at G = 3 exactly, at
f0 = 2 asin(x/2)/(2 pi T) with x^2 = (1/10)(U / (8 U + 10 Ut)), and the trim moves w0 but not that condition.

Stage A carries the paper's idea. Its DC gain is the switched pair's ratio, 3, whatever N is, while N sets the
instant gain of the capacitive input. At N = 3 the two agree and the stage is -3 at every frequency; any other N
leaves a pole and a zero apart and costs phase. With the OTAs settling fully in each phase (section DR-4 below), this
takes the place of the paper's compensation of the op-amp's gain-bandwidth.

The block's gain stage is two OTAs (stage A and stage B), not the three op-amps that the specification asks for, so
the block has four OTAs: two integrators, stage A and stage B. The specification's amplifier is the paper's Fig. 3,
which the reference copy lacks, and the paper's Eq. 11 describes a continuous amplifier mapped by forward Z, whose
compensation of the op-amp's gain-bandwidth does not arise when every OTA settles fully in each phase. Two OTAs keep
the property that the paper's N = 3 gives (no phase error at N = 3) with one OTA fewer, which saves 3.9 uA and the
simulation time of 154 transistors in every bench. This is a deviation from the specification: the locked row
brucell:cell:gain_three_oa stays open on signoff/pending with this reason, and no run closes it.

The amplitude loop scales the loop input branch. A window of 80 clocks (at least one period over the whole trim
range) holds the highest and the lowest held VOUT. At its end their difference is compared with 2 Vref = 2 VDD/9 =
400 mV and a 7-bit code (128 codes, 0.1 % of the loop input each, mid 64) steps down if larger and up if not. The
soft limiter drops the loop input by 1 % on each clock whose VOUT stands more than 0.95 Vref from the last window's
centre (the mean of its highest and lowest value). After RSTN the code holds its start code, 100, until VOUT first
reaches 0.95 Vref. It then drops by round(13 520 / n), where n is the number of clocks VOUT took to grow from
Vref/8 to 0.95 Vref: the growth rate is 1.5 x w0 x (loop-gain excess), so n gives the excess in steps. Both
levels stand about the last window's centre, first read one window after RSTN, when it is still the output's DC
level; a start from a kick above Vref/8 would read its growth short and cut too deep.

## The paper

The reference paper's Fig. 3 is not in the reference copy; its Eq. 11 is. Eq. 11 does not hold as printed. Its
coefficient G adds a T^3 (N-1)^2 term inside a 3 tau bracket of T^2 tau terms, and with that and the printed
3 N T tau the amplifier's gain at z = 1 is 3.3e7 to 1.5e8, not 3. We used the form that makes the numerator
3T (A z^2 + B z + C) with the printed A, B and C, and the last denominator coefficient
3 tau (-N^2 tau^2 + N T tau - T^2 (N-1)) + T^3 (N-1)^2. With z = 1 + sT and x = s tau this is

    G(s) = 3 [(N-1)^2 + N(N-1) x + N^2 x^2] / [(N-1)^2 + 3(N-1) x + 3 N x^2 + 3 N^2 x^3],

which is 3 at DC for every N and, at N = 3, equals 3 / (1 + 27 x^3 / (4 + 6x + 9x^2)): the first-order phase term
cancels. Eq. 5 divides its constant term by w0^2, which is dimensionally wrong; the constant is
1 - 3 w0T + (w0T)^2. Eq. 8 as printed keeps |G| and drops G's phase, so it cannot move the poles off |p| = 1.

Both tables go into tests/fixtures by tools/gen_paper_tables.py, as printed. Table 1 is reproduced by G evaluated
on the unit circle with T/tau = 2/pi: 42 of its 43 entries that are not misprints agree within one unit of the
last printed digit (the continuous G(jw) agrees within 1.4e-4 in magnitude and 1.4e-5 degrees). Table 2 is
reproduced with the selector of Eq. 5 on the unit circle at w0 = 1 rad/s and G taken at w0 only: 25 of 27
magnitudes within one unit and all 26 phases within 4e-5 degrees. The paper's T/tau = 2/pi and w0T = 1e-5 are found by fitting the
tables, not stated in the paper. The paper truncates rather than rounds. The misprints, each named in
brucell/sizing/paper.py and kept as a strict expected failure in tests/test_paper.py:

- Table 1: N = 3 at w tau = 0.008 prints 0.001980 for 0.0001980; the N = 4 phase row runs one column late from
  0.008 on, so its 0.0764158 appears twice and its value at 0.020 (0.3846571) is not printed.
- Table 2: the header prints 0.96 twice for 0.96 and 0.98; the row "0.07 80KHz" is 0.08; seven values have a
  wrong or lost digit (1.5624583, 0.9999215, -1.414276, 0.7591895, 1.0003034, 1.0002163, 1.1640426).

Table 1's trend holds: of N = 2, 2.9, 3, 3.1 and 4, N = 3 gives the least phase error at every listed w tau, with
the paper's GB of 1 MHz and with the project's OTA figure of 3 MHz (section paper).

The pole loci of Fig. 5 (section paper), as the upper-half-plane pole nearest j w0 against f0 with
tau = 1e-6/(2 pi):

| amplifier | f0 where the pole's real part reaches 0.01 w0 | f0 where its frequency is off by 1 % |
|---|---|---|
| three op-amps, N = 3 (the paper's) | above 100 kHz | 98.4 kHz |
| two op-amps, N = 3 (our stand-in) | 27.3 kHz | 54.2 kHz |
| two op-amps, N = sqrt 3 (our stand-in) | above 100 kHz | 5.3 kHz |

The paper prints neither two-op-amp amplifier, and neither of its references for them is in the reference copy.
The stand-in is an active-compensated amplifier of our own (OA2 a gain-N amplifier driven by the output, OA1's
inverting input fed from OA2 through 1/(3N)), G2(s) = 3 (1 + N x) / (1 + 3x + 3N x^2). It cancels the first-order
phase only at N = 3, so its sqrt 3 row says nothing of Budak and Nay's circuit, and the paper's 14 kHz and 50 kHz
comparison is not reproduced.

## Forward Euler and the LDI pair

Section selector. With both integrators mapped by forward Euler the loop oscillates at G = 3 - w0T, where |B| is
1/(3 - w0T); the LDI pair holds G = 3 and |B| = 1/3. Both put f0 at 2 asin(w0T/2)/(2 pi T).

| w0T | G, forward Euler | abs(B) there | abs(B), LDI | f0 / target |
|---|---|---|---|---|
| 0.1 | 2.900 | 0.3448 | 0.3333 | 1.00042 |
| 0.3 | 2.700 | 0.3704 | 0.3333 | 1.00379 |

## DR-4: the gain stage against N

Section gain. G(z) of stages A and B from their charge equations, each OTA A(s) = A0 / (1 + s A0 / wu), read at
the end of the clock at w T = 0.1. The paper's Table 1 at the same frequency (w tau = 0.0016 with its tau) gives
|G| within 1e-5 of 3 for every N and phases of -0.0912, -0.0048, +0.0000, +0.0043 and +0.0304 degrees for N = 2, 2.9, 3,
3.1 and 4 (section paper).

| N | abs(G), ideal OTA | phase, deg | abs(G), 66 dB | phase, deg | abs(G), 66 dB, 0.3 MHz | phase, deg |
|---|---|---|---|---|---|---|
| 2.0 | 2.986910 | -1.87785 | 2.977967 | -1.87561 | 2.977225 | -2.00276 |
| 2.9 | 2.998547 | -0.18702 | 2.989548 | -0.18730 | 2.989459 | -0.27019 |
| 3.0 | 3.000000 | +0.00000 | 2.990995 | -0.00056 | 2.990993 | -0.07792 |
| 3.1 | 3.001485 | +0.18684 | 2.992474 | +0.18600 | 2.992560 | +0.11425 |
| 4.0 | 3.016282 | +1.85956 | 3.007207 | +1.85619 | 3.008193 | +1.83721 |

At 3 MHz the stage settles to within 1e-10 of its ideal in each phase, so the ideal columns stand for it; the
0.3 MHz column shows where settling starts to cost phase. Finite gain costs 0.3 % of gain and no phase at N = 3.
The stage's N errors are twenty times the paper's, because in an SC stage the mismatch of N against the
switched pair acts at w T, not at w tau.

The fault n_cap_2 changes one capacitor: stage A's capacitive input, from 3 U to 2 U. Section ncap runs it in the
loop with 66 dB OTAs:

| corner | f0 error, N = 3 | f0 error, N = 2 | vpp, N = 2 | amplitude code, N = 2 |
|---|---|---|---|---|
| tt | -0.032 % | -4.633 % | 410.0 mV | 76 to 80 |
| ss_hot | -0.261 % | -4.831 % | 409.8 mV | 76 to 80 |
| ff_cold | +0.204 % | -4.428 % | 408.9 mV | 76 to 80 |

The loop does not die at N = 2. The amplitude loop takes up the 0.4 % of gain, and f0 moves down by 4.4 to 4.8 %,
inside the 5 % of f0_untrimmed. The fault is expected to stay a listed miss; a schematic run decides it.

## DR-5: trim unit, mid code and the dropped unit

Section corners, nominal capacitors, 66 dB OTAs, the cap corner of each CI corner. A unit sized by area
(4.47 um) would stand 3.6 % above U/5.

| corner | cap | Ut/U | Ut/U, 4.47 um | f0 error, mid code | with dropped_int_unit | margin over 5 % |
|---|---|---|---|---|---|---|
| tt | nom | 0.2001 | 0.2072 | -0.032 % | +5.377 % | +0.377 % |
| ss_hot | high | 0.2047 | 0.2118 | -0.261 % | +5.141 % | +0.141 % |
| ff_cold | low | 0.1954 | 0.2025 | +0.204 % | +5.628 % | +0.628 % |

The spread of the mid-code error over corners comes from the kit's width offset, which changes Ut/U by +-2.3 %
between the cap corners and the ten trim units at mid code carry it. The fault reads over 5 % at every CI corner,
with the least margin at ss_hot.

## DR-1: 40 samples

Sections mc and mc_ref: 40 samples with seed 7 at each CI corner, with the OTA as simulated on its schematic
(signoff/ota.toml at 155a89c): at each corner the least of its gains at VCM and VCM +- 0.35 V (82.07 dB at tt,
79.73 dB at ss_hot, 81.18 dB at ff_cold) and its offset sigma from 100 samples (1.900, 1.90 and 1.94 mV, from
`signoff run` at tt and `signoff sim signoff/ota.toml ota_dc --corner C --samples 100` at the others). Every
OTA's offset, and every comparator's residual offset after cancelling at 1 mV sigma, is its own draw (seed 8):
the high and the low peak tracker, the peak-to-peak comparator and both limiter comparators. Each draw runs
twice, as drawn and turned over (every offset negated), so each comparator meets its offset in both polarities.
The kit gives two MIM mismatch constants: sky130.lib.spice, which signoff simulates, has sw_mm_cmim = 0.47 % um
(0.046 % a unit), and the model file in libs.ref has 2.8 % um (0.28 % a unit), the one the design review used.
The trim search is brucell.trim.search, each code measured on the settled model. vpp is the highest less the
lowest held value over 24 periods; the fundamental is the sine fit's.

| mismatch | corner | offsets | vpp, mV | fundamental, mVpp | THD, dBc | f0 error, mid code | trimmed f0 error | amplitude code |
|---|---|---|---|---|---|---|---|---|
| kit library, 0.046 % a unit | tt | as drawn | 404.3 to 415.0 | 396.8 to 403.6 | -48.1 to -46.5 | -0.060 to +0.143 % | -0.063 to +0.143 % | 64 to 72 |
| kit library, 0.046 % a unit | tt | turned over | 403.1 to 416.4 | 397.0 to 404.1 | -48.0 to -47.1 | -0.059 to +0.142 % | -0.059 to +0.142 % | 64 to 72 |
| kit library, 0.046 % a unit | ss_hot | as drawn | 404.7 to 414.0 | 397.4 to 403.9 | -48.5 to -46.7 | -0.294 to -0.094 % | -0.294 to -0.093 % | 64 to 72 |
| kit library, 0.046 % a unit | ss_hot | turned over | 405.0 to 415.5 | 396.6 to 403.3 | -48.4 to -46.9 | -0.290 to -0.093 % | -0.290 to -0.093 % | 65 to 73 |
| kit library, 0.046 % a unit | ff_cold | as drawn | 403.1 to 416.4 | 397.5 to 404.3 | -48.3 to -46.7 | +0.171 to +0.372 % | +0.172 to +0.376 % | 64 to 72 |
| kit library, 0.046 % a unit | ff_cold | turned over | 402.8 to 417.5 | 396.7 to 402.9 | -48.0 to -46.7 | +0.169 to +0.377 % | +0.172 to +0.374 % | 65 to 73 |
| libs.ref, 0.28 % a unit | tt | as drawn | 401.5 to 417.6 | 396.9 to 403.3 | -48.1 to -47.0 | -0.446 to +0.744 % | -0.449 to +0.470 % | 54 to 81 |
| libs.ref, 0.28 % a unit | tt | turned over | 403.1 to 417.4 | 396.3 to 402.9 | -48.1 to -47.0 | -0.447 to +0.746 % | -0.446 to +0.471 % | 55 to 81 |
| libs.ref, 0.28 % a unit | ss_hot | as drawn | 404.6 to 416.8 | 397.0 to 403.2 | -48.5 to -46.8 | -0.681 to +0.515 % | -0.512 to +0.443 % | 55 to 81 |
| libs.ref, 0.28 % a unit | ss_hot | turned over | 404.4 to 415.0 | 396.8 to 403.8 | -48.4 to -46.9 | -0.680 to +0.511 % | -0.459 to +0.508 % | 55 to 82 |
| libs.ref, 0.28 % a unit | ff_cold | as drawn | 402.0 to 419.0 | 396.2 to 402.1 | -48.4 to -46.7 | -0.215 to +0.982 % | -0.453 to +0.487 % | 54 to 81 |
| libs.ref, 0.28 % a unit | ff_cold | turned over | 404.2 to 416.2 | 396.5 to 402.7 | -48.4 to -46.9 | -0.217 to +0.986 % | -0.456 to +0.488 % | 55 to 82 |

Both draws hold 240 of 240 runs (40 samples, three corners, two polarities) within 340 to 460 mVpp at -45 dBc or
better; the largest OTA output is 241 mV from VCM. The two sections took about 4 minutes of wall time together on
one core. Against the OTA as first drawn (a61557f: 1.74 mV of offset sigma and 0.3 to 1 dB less gain) the ranges
moved by under 3 mVpp, 0.4 dB and 0.03 % of f0, and the amplitude codes by one. Against the first run at 6d386b1
(66 dB OTAs, 2.07 mV offsets, one polarity) the mid-code f0 error moved by up to +0.05 %, the gain error of the
stages being smaller, and the amplitude codes moved down by 3 to 4.

Two draws show what the fixes are for. Section mc_raw leaves the comparators' offsets as drawn (a pair of
0.5 x 0.5 um nfets, 18.9 mV sigma with the kit's geometry factor) with the libs.ref mismatch at tt: 34 of 80 runs
hold, and the worst holds 1052 mVpp (1035 with the OTA as first drawn). Section mc_vcm puts the limiter's thresholds about VCM instead of the wave's
centre: the OTA offsets move VOUT's mean (16 mV for 4 mV on stage A, section offsets), one threshold is crossed far
more than the other, and 54 of 80 runs hold (55 of 80 with the OTA as first drawn), the rest between -45 and
-43.2 dBc, with vpp up to 460.6 mV.

## DR-9 and DR-11: offsets in the sensor

Section offsets: 4 mV on one OTA at a time, nominal capacitors. The first integrator sets the selector's DC level,
so its offset appears three times on VOUT; the peak-to-peak sensor does not see it.

| OTA | offset | VOUT mean, mV | vpp, mV | fundamental, mVpp |
|---|---|---|---|---|
| first integrator | -4 mV | -11.96 | 409.9 | 400.7 |
| first integrator | +4 mV | +11.93 | 411.1 | 401.7 |
| second integrator | -4 mV | -0.08 | 410.7 | 400.5 |
| second integrator | +4 mV | -0.00 | 410.9 | 400.3 |
| stage A | -4 mV | +16.02 | 411.5 | 401.8 |
| stage A | +4 mV | -16.03 | 411.0 | 400.7 |
| stage B | -4 mV | -8.04 | 410.4 | 400.0 |
| stage B | +4 mV | +7.97 | 411.0 | 401.9 |

Section trackers: one comparator offset at a time, in both polarities; each cell is the held vpp in mV. A tracker
whose offset lets it follow the wave from one held value to the next reads the peak low, and the loop holds the
wave high (DR-11).

| offset | high tracker | low tracker | peak-to-peak comparator |
|---|---|---|---|
| -18 mV | 423.3 | 425.1 | 426.0 |
| -4 mV | 411.5 | 413.8 | 411.0 |
| -1 mV | 412.1 | 410.1 | 412.1 |
| +1 mV | 410.0 | 410.8 | 402.4 |
| +4 mV | 421.7 | 411.3 | 401.2 |
| +18 mV | 494.0 | 511.2 | 384.0 |

The sensor's comparators and the limiter's must therefore be offset-cancelled to a residual of about 1 mV sigma;
at 4 mV the held vpp stays within 422 mV.

## DR-15: start-up

Section startup: from rest, VOUT kicked to 1 mV or 5 mV, the loop input scaled by -1.4 %, 0 and +1.4 % (the
tails of 40 samples with the libs.ref mismatch), nominal capacitors, no offsets, 66 dB OTAs. settle_ms is the time
after which every window's reading stays within 340 to 460 mVpp.

| kick on VOUT | loop gain | corner | time to 90 % | peak after RSTN | settle_ms | final vpp | code |
|---|---|---|---|---|---|---|---|
| 1 mV, no anti-windup | -1.4% | tt | 13.6 ms | 1199 mV | 52.8 | 387 mV | 84 |
| 1 mV, no anti-windup | +0.0% | tt | 8.8 ms | 1199 mV | 55.2 | 364 mV | 74 |
| 1 mV, no anti-windup | +1.4% | tt | 7.2 ms | 1199 mV | 60.0 | 407 mV | 54 |
| 1 mV | -1.4% | tt | 20.0 ms | 408 mV | 20.0 | 399 mV | 84 |
| 1 mV | +0.0% | tt | 11.2 ms | 418 mV | 10.4 | 401 mV | 71 |
| 1 mV | +1.4% | tt | 7.2 ms | 421 mV | 7.2 | 400 mV | 60 |
| 1 mV | -1.4% | ss_hot | 20.0 ms | 408 mV | 20.0 | 399 mV | 84 |
| 1 mV | +0.0% | ss_hot | 11.2 ms | 411 mV | 10.4 | 403 mV | 71 |
| 1 mV | +1.4% | ss_hot | 7.2 ms | 417 mV | 7.2 | 401 mV | 60 |
| 1 mV | -1.4% | ff_cold | 20.0 ms | 409 mV | 19.2 | 401 mV | 86 |
| 1 mV | +0.0% | ff_cold | 10.4 ms | 424 mV | 10.4 | 401 mV | 71 |
| 1 mV | +1.4% | ff_cold | 7.2 ms | 430 mV | 7.2 | 401 mV | 60 |
| 5 mV | -1.4% | tt | 13.6 ms | 408 mV | 13.6 | 401 mV | 85 |
| 5 mV | +0.0% | tt | 7.2 ms | 411 mV | 7.2 | 403 mV | 72 |
| 5 mV | +1.4% | tt | 4.8 ms | 410 mV | 4.8 | 399 mV | 57 |
| 5 mV | -1.4% | ss_hot | 13.6 ms | 409 mV | 13.6 | 400 mV | 85 |
| 5 mV | +0.0% | ss_hot | 7.2 ms | 412 mV | 7.2 | 403 mV | 74 |
| 5 mV | +1.4% | ss_hot | 4.8 ms | 409 mV | 4.8 | 399 mV | 57 |
| 5 mV | -1.4% | ff_cold | 13.6 ms | 408 mV | 13.6 | 401 mV | 85 |
| 5 mV | +0.0% | ff_cold | 7.2 ms | 411 mV | 7.2 | 399 mV | 74 |
| 5 mV | +1.4% | ff_cold | 4.8 ms | 410 mV | 4.8 | 399 mV | 57 |

Section startup_mc runs the 40 samples of each DR-1 draw, with their offsets in both polarities, from rest.

| mismatch | corner | offsets | kick on VOUT | peak after RSTN, mVpp | settle_ms | final vpp, mV |
|---|---|---|---|---|---|---|
| lib | tt | as drawn | 1 mV | 405 to 441 | 8.8 to 14.4 | 397 to 404 |
| lib | tt | turned over | 1 mV | 406 to 451 | 8.8 to 14.4 | 397 to 404 |
| lib | tt | as drawn | 5 mV | 405 to 447 | 6.4 to 10.4 | 396 to 404 |
| lib | tt | turned over | 5 mV | 405 to 454 | 6.4 to 9.6 | 396 to 404 |
| lib | ss_hot | as drawn | 1 mV | 404 to 449 | 8.8 to 13.6 | 398 to 404 |
| lib | ss_hot | turned over | 1 mV | 407 to 446 | 8.8 to 14.4 | 397 to 405 |
| lib | ss_hot | as drawn | 5 mV | 404 to 456 | 6.4 to 7.2 | 397 to 406 |
| lib | ss_hot | turned over | 5 mV | 406 to 472 | 6.4 to 12.0 | 396 to 405 |
| lib | ff_cold | as drawn | 1 mV | 406 to 442 | 8.8 to 14.4 | 396 to 404 |
| lib | ff_cold | turned over | 1 mV | 405 to 435 | 8.8 to 14.4 | 397 to 404 |
| lib | ff_cold | as drawn | 5 mV | 407 to 448 | 6.4 to 10.4 | 398 to 405 |
| lib | ff_cold | turned over | 5 mV | 407 to 456 | 6.4 to 10.4 | 397 to 404 |
| ref | tt | as drawn | 1 mV | 405 to 435 | 7.2 to 14.4 | 397 to 404 |
| ref | tt | turned over | 1 mV | 407 to 436 | 7.2 to 15.2 | 396 to 404 |
| ref | tt | as drawn | 5 mV | 403 to 499 | 5.6 to 12.8 | 396 to 404 |
| ref | tt | turned over | 5 mV | 407 to 449 | 4.8 to 12.8 | 396 to 404 |
| ref | ss_hot | as drawn | 1 mV | 408 to 445 | 7.2 to 14.4 | 397 to 405 |
| ref | ss_hot | turned over | 1 mV | 405 to 441 | 7.2 to 14.4 | 397 to 405 |
| ref | ss_hot | as drawn | 5 mV | 407 to 486 | 5.6 to 12.8 | 397 to 405 |
| ref | ss_hot | turned over | 5 mV | 405 to 460 | 4.8 to 12.8 | 397 to 405 |
| ref | ff_cold | as drawn | 1 mV | 407 to 437 | 7.2 to 15.2 | 397 to 405 |
| ref | ff_cold | turned over | 1 mV | 406 to 431 | 7.2 to 16.0 | 396 to 406 |
| ref | ff_cold | as drawn | 5 mV | 407 to 481 | 5.6 to 14.4 | 398 to 405 |
| ref | ff_cold | turned over | 5 mV | 406 to 448 | 4.8 to 12.8 | 397 to 406 |

Without the hold and the arrival cut, the count winds up while VOUT grows, VOUT clips at the model's VCM +- 0.6 V,
and it stays outside 340 to 460 mVpp for 53 to 60 ms. With them, from 1 mV on the nominal capacitors, the peak
after RSTN is at most 430 mVpp and the worst settle_ms is 20.0 ms, at the low tail. Over the 40 samples with their
offsets in both polarities, from 1 mV the peak stays within 451 mVpp and settle_ms within 16.0 ms. From 5 mV the
peak reaches 472 mVpp (kit library, ss_hot, turned over) and 499 mVpp (libs.ref, tt, as drawn), up to 39 mV over
460, before every run settles within 14.4 ms; with the OTA as first drawn it reached 503 and 497 mVpp, and the first
run at 6d386b1, one polarity and 2.07 mV offsets, peaked at 469 mVpp. We keep that as a weakness of the arrival cut, now larger: it reads the two crossings at the wave's
peaks, so its estimate of the excess is off by up to half a period of growth, and a few mV of offset on the
trackers move those crossings.

## The sine fit against the loop

Section fit. With no limiter, no amplitude decisions and ideal OTAs the loop is the LDI pair, whose f0 is known by
hand from its capacitors. brucell.measure's fit of 16 periods of held VOUT gives 1592.1584 Hz against 1592.1584 Hz
by hand (under 0.01 ppm apart). tests/test_sizing.py repeats this at 1e-7, and the dropped unit against
sqrt(10/9) at 2e-4.

## Numbers for the circuit

| quantity | value | from |
|---|---|---|
| OTAs | four: two integrators, stage A, stage B | the loop above |
| OTA DC gain | at least 66 dB at every corner; 66 dB costs 0.3 % of the gain stage's gain. The OTA as simulated gives 79.5 dB or more (doc/ota.md), which the DR-1 runs carry | DR-4 |
| OTA unity-gain frequency | at least 3 MHz with stage A's load; stage A settles with a feedback factor of 0.25, and the second integrator, stage A and stage B settle in cascade in one phase | settling to 0.05 % in 5 us |
| OTA output swing | VCM +- 0.35 V; the model's largest OTA output is 237 mV from VCM at 400 mVpp | DR-1 runs |
| OTA offset | 2.07 mV sigma is the row's limit; the simulated OTA's 1.74 to 1.76 mV, in both polarities, is carried without harm | DR-1 and DR-9 |
| OTA compensation | 1 U to VSS at the first integrator's and at stage B's outputs, for 60 degrees of loop phase margin at ff_cold (doc/ota.md) | signoff/ota.toml |
| reference | Vref = VDD/9, 2 Vref = 400 mV | |
| limiter | 1 % of the loop input above 0.95 Vref from the last window's centre | THD -46.5 to -48.8 dBc |
| amplitude loop | 7 bits, 0.1 % of the loop input a step (mid 64, range -6.4 % to +6.3 %), one decision each 80 clocks | codes 55 to 82 used |
| start | code 100; hold until 0.95 Vref; cut by round(13 520 / clocks from Vref/8 to 0.95 Vref), both about the first window's centre; the startup bench's short kick 5 mV on VOUT | DR-15 |
| comparators | offset-cancelled, residual 1 mV sigma | DR-11 |
| trim unit | 4.39 um square, 41.22 fF | DR-5 |

A step of 0.1 % of a 1 U branch is 0.2 fF, below any MIM unit, so the bank must reach the loop input through an
attenuating path (a bridge capacitor or a scaled branch); the limiter issue chooses it. The THD stretch of -50 dBc
is not met in the model: the DR-1 runs give -46.5 to -48.8 dBc, set by the limiter's 1 % step. A smaller step
trades THD against the amplitude's ripple and was not run in the study.

## What the model leaves out

- Switch charge injection, kT/C noise and clock feedthrough. Charge injection at the end of phase 1 would step
  VOUT in phase 2 and counts against hold_step_mv (2 mV).
- OTA slewing, output resistance and nonlinearity; each OTA settles fully in each phase in the loop runs (DR-4's
  table shows settling alone). Outputs clip hard at VCM +- 0.6 V, which matters only in the start-up without
  anti-windup.
- Current-factor mismatch, stress from the diffusion edge (DR-12) and the parasitic capacitance of the layout,
  beyond 20 fF on each summing node.
- The bank's own form and the mismatch of its steps; the steps are ideal.
- veriloga/wien.va's output is continuous, not held clock to clock, and it reads no clock.
