# The OTA

Every integrator and both gain stages of the oscillator use one amplifier: a single-stage folded cascode with an
n-channel input pair, cascoded p-channel top sources and a low-voltage cascode n-channel mirror as its load, with
a single-ended output. It draws 4.00 uA from VDD at tt, its bias included, and takes one bias unit of 0.25 uA
from the block's IBIAS distribution. `bru ota` writes it as build/spice/ota.spice from schematics/ota.spice.j2;
the pair, the load, the top sources and both bias mirrors are the primitives' own subcircuits, so every finger
carries its drawn sa and sb. It is drawn in 63 transistors, dummies included: each device has as few fingers as
its matching needs, each finger as wide as the row allows, so that the four OTAs cost the core's simulation as
little as they can (doc/budget.md). It has no layout yet, and its layout will be drawn by the same primitives on
the same finger plan.

Unless a run is named, every figure here is from `taskset -c 4,5 signoff run signoff/ota.toml` at commit 155a89c
on 2026-12-24, 23:23 UTC (SIGNOFF OPEN, every schematic item met, 53 s of wall time on 2 cores), on the schematic,
since no layout exists. The figures of the OTA as first drawn (154 transistors) are from the same command on a
scratch configuration that points at its netlist of commit b0d7104, at 23:06 UTC.

## Why this topology

- The OTA only ever drives capacitors, in switched-capacitor loops with feedback factors from 0.25 to 0.91
  (section positions below). A single stage is compensated by its load and needs no Miller capacitor. A
  two-stage amplifier would need a compensation capacitor and a second branch of current, in a budget of 5 uA.
- The study asks for at least 66 dB at VCM and at VCM +- 0.35 V at every corner (DR-7). One stage reaches that
  only when cascoded on both sides. With devices of L = 1 um or more in weak inversion, the simulated gain is
  79.5 to 84.1 dB.
- A telescopic cascode would be cheaper in current. With its inputs held at VCM = 0.9 V, though, its output
  could not go lower than the tail (0.9 V less Vgs, 0.25 to 0.39 V here) plus two saturation voltages, about
  0.55 V at ss_cold, where VCM - 0.35 V is 0.55 V. The folded cascode's output goes down to 0.21 to 0.32 V and up
  to 1.36 to 1.51 V (the swing row's ends).
- The input pair is n-channel because pair_ota, the balanced ABBABAAB row with two dummies a side, is the
  primitive built for it, and because the kit's Vth mismatch term of an nfet of its size is 1.30 mV of pair
  offset against 2.07 mV for the same pfet.

## Schematic

Ports: INP, INN, OUT, VDD, VSS, IBIAS. OUT rises with INP.

| role | cell or device | size | fingers with dummies | current at tt | nets |
|---|---|---|---|---|---|
| input pair | pair (ota_pair), row dABBABAABd | nfet, 4 fingers a side of W 4 / L 1 um | 10 | 0.94 uA a side | FA FB, INP INN, TAIL |
| top sources | pair (ota_top), row dABBAABBABAABd | pfet, 6 fingers a side of W 4 / L 4 um | 14 | 1.46 uA a side | FA FB, gates on IBIAS |
| p cascodes | XCP1, XCP2, lone fingers | pfet W 4 / L 1 um | 2 | 0.52 uA | FA to X, FB to OUT, gate VCP |
| n cascodes | XCN1, XCN2, lone fingers | nfet W 4 / L 1 um | 2 | 0.52 uA | X to Y1, OUT to Y2, gate VCN |
| load | pair (ota_load), row ABBABAAB | nfet, 4 fingers a side of W 1 / L 2 um | 8 | 0.52 uA a side | Y1 Y2, gates on X |
| p bias | mirror (ota_pbias), 1:1, row dABd | pfet, one finger a unit, W 4 / L 4 um | 4 | 0.25 uA each | IN on IBIAS; VBN feed |
| VCN feed | XFV, lone finger | pfet W 4 / L 4 um, gate on IBIAS | 1 | 0.34 uA | VCN |
| n bias | mirror (ota_nbias), 1:8:1, row BBBBACBBBB in units | nfet, units of 2 fingers of W 2 / L 2 um | 20 | 0.25, 1.87, 0.25 uA | IN on VBN; TAIL; VCP sink |
| cascode bias | XDP (pfet), XDN (nfet), diodes | W 0.42 / L 6 um and W 0.42 / L 10 um | 2 | 0.25 and 0.34 uA | VCP, VCN |

The bias chain starts at the IBIAS pin, where the OTA's p diode (ota_pbias IN) sources one unit of 0.25 uA into
the block's bias sink, one output of the block's 4:1:1:1:1 mirror (doc/wien.md). The OTA's benches stand in for
that sink with a 0.25 uA current source. The top sources copy the diode six times, 1.5 uA a side as drawn. The p
mirror feeds the n reference VBN, from which the tail (8 units, 2 uA as drawn) and the sink of VCP are taken; a lone
finger on the same gate feeds the diode that makes VCN. Every current is a ratio of the IBIAS unit, so none moves
with the corner by more than the mirrors' own errors: idd is 3.99 to 4.01 uA over the five corners.

Each cascode bias is one long diode, whose Vgs exceeds that of a cascode at 0.5 uA by a few kT/q in weak
inversion. It follows the corner and the temperature as the cascodes do, and leaves the sources under them in
saturation. `signoff sim signoff/ota.toml ota_op --corner C --schematic` at 155a89c gives:

| corner | top source Vsd, V | load Vds, V | tail Vds, V |
|---|---|---|---|
| tt | 0.220 | 0.201 | 0.313 |
| ss_hot | 0.301 | 0.260 | 0.362 |
| ff_cold | 0.169 | 0.160 | 0.282 |
| ss_cold | 0.172 | 0.191 | 0.254 |
| ff_hot | 0.272 | 0.224 | 0.390 |

## The finger plan

The OTA was first drawn in fingers of W 1 um: 24 a side for the top sources, 4 a unit for the bias mirrors, and
five dummies a side on each mirror, 154 transistors. Four of them were 616 of the core's 778, and ngspice pays
every finger at every Newton iteration (doc/budget.md). Each device now has the fewest fingers that its matching
needs, each as wide as the row allows, and dummies only at the ends of a row:

- The input pair and the load keep four fingers a side, since ABBABAAB is the shortest balanced row in which DA and
  DB get equal drains: the primitive refuses ABBA as a whole row of two fingers a side (unequal drains), and no row
  of three or five a side has both a common centroid and equal drains. The pair keeps one dummy a side, the load
  none; both rows end once on each device, so the end stress falls on both sides alike.
- The top sources take six fingers a side of W 4 um in the whole row ABBAABBABAAB (one diffusion break), the
  same W and L in all as before. Four a side of W 6 um would have saved four fingers, but the kit's pfet_01v8 sets
  its threshold by the finger's width: at 0.25 uA/um a W 6 um finger needs 10 mV more Vsg than a W 4 um one and
  32 mV more than a pair of W 2 um fingers, so a top source of W 6 um mirrored from a diode of W 2 um fingers gave
  39 % too little current and the fold starved (ngspice, by hand at tt; W-5 of the review table). The top sources
  and the IBIAS diode therefore share the finger W 4 / L 4 um.
- The IBIAS diode is then a single finger. With the VBN feed beside it in a three-finger row and no dummies, the
  diode's end stress (sa 4.56, sb 0.28 um) gave the top sources -18 % of their current; in a row of one finger
  each with a dummy at each end (dABd) its stress term is near the top sources' mean, and the error is -2.9 %.
  A single-finger VCN feed cannot join that row (its drain would meet a diffusion break beside the others' dummy
  drains, which the primitive refuses), so it is a lone finger; its end stress raises its current by 27 to 43 %,
  which moves VCN by a few mV and nothing else.
- The tail mirror is 1:8:1 in units of two fingers of W 2 / L 2 um, the same W/L as before, in the row
  BBBBACBBBB with no dummies: 20 fingers. A single-finger unit of W 4 um would have given 10, but the diode's and the
  VCP sink's single fingers would end on a break beside the tail's shared drains, and the primitive refuses unequal
  drains.

| | as first drawn (b0d7104) | wide fingers (155a89c) |
|---|---|---|
| transistors, dummies included | 154 | 63 |
| pair, load, top, p bias, n bias, lone | 12, 12, 52, 22, 50, 6 | 10, 8, 14, 4, 20, 7 |
| CPU-s per simulated ms, ten OTAs at 100 kHz | 100.2 | 25.4 |
| the core, four OTAs, CPU-s per simulated ms (doc/budget.md) | 85.5 (778 transistors) | 41.3 (396 transistors) |

The ten OTAs stand as unity-gain buffers, each driven by a 100 mV step every 5 us and loaded by 1 U, in
`taskset -c 2 .venv/bin/python tools/budget.py prim --cell ota --netlist NETLIST` on the netlists of b0d7104 and
155a89c, with the same count of time points within 2 %; both ran at 02:07 UTC on 2026-12-25 on cores 2 and 3, side
by side. The core's figures are those of doc/budget.md, runs R1 and R2.

The bias mirrors' ratio errors, from `signoff sim signoff/ota.toml ota_bias --corner C --schematic` (each current
the sum over the device's fingers, with the OTA in unity feedback at VCM, so every output sits at its working Vds):

| error, % | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| top source against 6 IBIAS units, first drawn | -2.38 | -1.49 | -3.36 | -3.40 | -1.59 |
| top source against 6 IBIAS units, wide fingers | -2.87 | -2.15 | -3.72 | -3.69 | -2.28 |
| tail against 8 VBN units, first drawn | -4.10 | -1.84 | -6.30 | -7.65 | -0.77 |
| tail against 8 VBN units, wide fingers | -6.37 | -3.69 | -8.97 | -10.07 | -2.83 |
| VBN feed against the IBIAS unit, first drawn | +0.56 | +0.80 | +0.38 | +0.25 | +0.89 |
| VBN feed against the IBIAS unit, wide fingers | +0.12 | +0.27 | +0.04 | -0.00 | +0.31 |
| VCN feed against the IBIAS unit, first drawn | +0.44 | +0.57 | +0.37 | +0.17 | +0.73 |
| VCN feed against the IBIAS unit, wide fingers | +34.3 | +27.6 | +42.7 | +42.2 | +27.9 |
| VCP sink against the VBN unit, first drawn | -0.07 | +1.52 | -1.57 | -2.94 | +3.08 |
| VCP sink against the VBN unit, wide fingers | +0.74 | +2.10 | -0.60 | -1.81 | +3.46 |

Both sides of the top sources read the same error within 0.05 %. The tail, whose outer fingers now stand at the
row's ends with no dummy, carries 2 to 2.7 % less than before; the fold keeps its margin, since the top sources
still carry 1.56 times the tail's half at ss_cold. The first drawing's figures come from a copy of ota_bias with its
finger counts (24 top fingers a side, 4 a unit in the mirrors), run by hand on its netlist at 23:03 to 23:06 UTC.

## The positions and their loads

The study's capacitors (U = 206.05 fF, the 10 x 10 um MIM unit at nominal) set four positions, each in the phase
in which its output moves. The feedback factor is the feedback capacitance over all that the summing node carries;
the load at the output is what stands to ground there plus the feedback in series with the rest of the summing
node. The settling time constant is that load over the feedback factor times gm.

| position | phase | feedback | other on the summing node | feedback factor | load at the output | constant, U/gm |
|---|---|---|---|---|---|---|
| first integrator | 2 | 10 U | 1 U input | 0.91 | 1 U (second integrator's input) + 1 U compensation + 0.91 U | 3.2 |
| second integrator | 1 | 7 U integrating + 3 U damping | 1 U input, 1 U loop input | 0.83 | 6 U (stage A's inputs) + 1.67 U | 9.2 |
| stage A | 1 | 1 U held + 1 U switched back | 3 U capacitive input, 3 U switched in | 0.25 | 2 U (stage B's inputs) + 1.5 U | 14 |
| stage B | 1 | 1 U held + 1 U switched back | 1 U capacitive input, 1 U switched in | 0.5 | 1 U compensation + 1 U | 4 |

Stage A's is the slowest closed loop, so the ugf row uses its load of 3.5 U. That is what the study's 3 MHz
asks of the OTA. The second integrator puts the largest load on the OTA, 7.67 U. With it the unity-gain
frequency is 2.25 MHz at tt and 1.62 MHz at ss_hot (a copy of ota_ac with that load, run by hand in ngspice with
signoff's header at 0d89eb6). Its closed loop, at a feedback factor of 0.83, still crosses over above stage A's.
The settling row runs all four positions, so the second integrator's settling is measured, not inferred.

The first integrator and stage B have little load of their own, and in a first run their loop phase margin fell
to 55.8 and 54.7 degrees at ff_cold (ota_loop by hand, without compensation). Making the cascodes L = 0.5 um or
the load L = 1 um raised it to about 62 degrees. The first cost 8.6 dB at the top of the swing (70.9 dB at
ss_hot against 79.5); the second would raise the offset sigma to about 2.1 mV by hand, over the limit. One MIM unit from each of those two outputs to VSS brings the least margin to
66.4 degrees with no current and no change to the OTA. The block must draw these two units; the study's charge
equations do not change, since a capacitor from an output to ground takes no charge from a summing node.

The summing node also carries the pair's gate: 63 fF of Cgg a side at tt (ota_op), against the 20 fF the study
allowed. The settling and loop benches use the real OTA, so their figures include it; the sampled-data model does
not.

## Benches

- ota_ac: open-loop gain at 1 Hz with OUT held by a DC servo at VCM, VCM + 0.35 V and VCM - 0.35 V; the swing
  in 10 mV steps each way from VCM until a step falls under 66 dB; the unity-gain frequency with stage A's load.
  It also prints the open-loop phase margin with that load, which no row reads.
- ota_loop: the loop gain of each position, with the loop broken at INN, and its crossover and phase margin.
- ota_settle: a reset switch across the feedback opens 3 ns before the input steps, and the output steps by
  0.35 V, up and down, in each position. settle_us is the time to stay within 0.05 % of the step.
- ota_dc: unity feedback at VCM; vos_mv and idd_ua. vos_sigma is the sigma of vos_mv over 100 fixed-seed samples.
- ota_op: the operating point behind the hand figures; no row reads it, and `signoff run` does not run it.

Every load is built from kit MIM units (cap_mim_m3_1, 10 x 10 um), so it follows the cap corner. The reset
switches, servos and sources are ideal elements of the benches, not of the OTA.

## Results

Each cell gives the OTA as first drawn, then in wide fingers.

| row | limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | worst, wide fingers |
|---|---|---|---|---|---|---|---|
| gain_vcm, dB | at least 66 | 83.50, 84.27 | 84.09, 84.34 | 81.18, 82.65 | 82.95, 83.92 | 82.78, 83.22 | 82.65 at ff_cold |
| gain_top, dB | at least 66 | 81.57, 82.07 | 79.70, 79.73 | 80.12, 81.18 | 81.47, 82.20 | 79.52, 79.66 | 79.66 at ff_hot |
| gain_bottom, dB | at least 66 | 82.76, 83.57 | 83.01, 83.07 | 80.44, 82.11 | 82.38, 83.40 | 81.85, 82.28 | 82.11 at ff_cold |
| ugf, MHz (stage A's load) | at least 3 | 4.84, 4.72 | 3.50, 3.42 | 6.25, 6.10 | 4.79, 4.68 | 4.56, 4.45 | 3.42 at ss_hot |
| phase_margin, deg (least of four) | at least 60 | 71.0, 72.0 | 74.6, 75.1 | 66.4, 68.2 | 72.0, 73.2 | 69.7, 70.5 | 68.2 at ff_cold, first integrator |
| settling, us (most of eight) | at most 4.997 | 1.44, 1.43 | 1.82, 1.81 | 1.17, 1.15 | 1.53, 1.52 | 1.39, 1.38 | 1.81 at ss_hot, second integrator stepping down |
| idd, uA | at most 5 | 3.93, 4.00 | 3.96, 4.01 | 3.90, 3.99 | 3.89, 3.99 | 3.97, 4.01 | 4.01 at ff_hot |
| vos_sigma, mV | at most 2.07 | 1.737, 1.900 | | | | | 1.900 at tt |
| swing, V | at least 0.7 | 1.21, 1.18 | 1.04, 1.01 | 1.30, 1.28 | 1.28, 1.25 | 1.10, 1.07 | 1.01 at ss_hot (0.35 to 1.36 V) |

Every row holds at every corner in both drawings. The tail carries 2 to 3 % less, so the unity-gain frequency falls
by 2 to 2.5 % and the cascodes, at 0.52 uA, gain a little; the load's dummies are gone and its Vds rose by 0.03 V,
which costs 0.03 V of swing at the bottom.

The offset sigma rose from 1.737 to 1.900 mV at tt, and `signoff sim signoff/ota.toml ota_dc --corner C --samples
100 --schematic` gave 1.90 mV at ss_hot and 1.94 mV at ff_cold (against 1.75 and 1.76 before). The kit's Vth
mismatch term goes as one over the root of W L for each finger, so the same total area a device gives the same
sigma by hand, and the rise is not in that term. Restoring one dummy a side on the pair and two on the load (`bru
ota --set pair.dummies=2 --set load.dummies=2`, run by hand with 100 samples at tt) gave 1.81 mV, so about half the
rise comes with the dummies taken off; the rest, from the top sources' and the bias mirrors' new rows, was not
traced. The study's loop takes the new sigma and gains (doc/study.md).

The loop phase margins by position (stage A, second integrator, first integrator, stage B) are 85.8, 83.6, 72.0
and 75.6 degrees at tt and 84.9, 82.2, 68.2 and 72.4 at ff_cold. The settling times, in the same order, up then
down, are 1.01, 1.02, 1.33, 1.43, 0.91, 0.71, 0.41 and 0.35 us at tt. At ss_hot they are 1.40, 1.42, 1.28, 1.81,
1.10, 0.83, 0.53 and 0.39 us. The second integrator's steps are partly slew-limited: the tail's 1.87 uA moves
7.67 U at 1.2 V/us. The study's OTA gain is the least of the three gain rows at each corner, and its offset sigma is
the simulated one (doc/study.md, DR-1).

At ss_cold and ff_hot, the two corners that DR-7 and DR-13 asked for, the ends of the range hold 82.20 and
83.40 dB (ss_cold) and 79.66 and 82.28 dB (ff_hot). Of the five CI corners ff_hot gives the least gain at the top.

## Crossings outside CI

The OTA was also run at the crossings that the specification's ranges allow beyond its five corners: sf and fs at
-40 and 125 C, each with the low and the high capacitor corner (resistors with them), ss -40 C with the low capacitor
corner and ff 125 C with the high one. `.venv/bin/python tools/crossings.py --block ota` writes one configuration a
crossing, with the four benches of signoff/ota.toml, and each ran as `taskset -c 2 signoff sim
build/crossings/ota/NAME.toml BENCH --corner NAME --samples 0 --schematic` for ota_ac, ota_loop, ota_settle and ota_dc
at commit 155a89c, 23:25 to 23:29 UTC. Phase margin is the least of the four positions and settling the most of the
eight steps.

| corner | gain_vcm, dB | gain_top, dB | gain_bottom, dB | ugf, MHz | phase margin, deg | settling, us | idd, uA | swing, V | vos_mv |
|---|---|---|---|---|---|---|---|---|---|
| sf, -40 C, low | 83.39 | 81.90 | 82.80 | 6.136 | 68.16 | 1.153 | 3.99 | 1.27 | -0.042 |
| sf, -40 C, high | 83.39 | 81.90 | 82.80 | 4.771 | 72.97 | 1.545 | 3.99 | 1.27 | -0.042 |
| sf, 125 C, low | 83.77 | 79.62 | 82.75 | 4.470 | 70.41 | 1.380 | 4.01 | 1.05 | -0.056 |
| sf, 125 C, high | 83.77 | 79.62 | 82.75 | 3.470 | 74.75 | 1.835 | 4.01 | 1.05 | -0.056 |
| fs, -40 C, low | 83.14 | 81.43 | 82.70 | 5.982 | 68.44 | 1.138 | 3.99 | 1.27 | -0.038 |
| fs, -40 C, high | 83.14 | 81.43 | 82.70 | 4.649 | 73.20 | 1.520 | 3.99 | 1.27 | -0.038 |
| fs, 125 C, low | 83.82 | 79.95 | 82.68 | 4.391 | 70.92 | 1.361 | 4.01 | 1.05 | -0.050 |
| fs, 125 C, high | 83.82 | 79.95 | 82.68 | 3.407 | 75.17 | 1.812 | 4.01 | 1.05 | -0.050 |
| ss, -40 C, low | 83.92 | 82.20 | 83.40 | 6.022 | 68.45 | 1.145 | 3.99 | 1.25 | -0.038 |
| ff, 125 C, high | 83.22 | 79.66 | 82.28 | 3.455 | 74.86 | 1.835 | 4.01 | 1.07 | -0.056 |

Every row holds at every crossing. Four reach a worse figure than the five CI corners give: ugf 3.407 MHz (fs,
125 C, high), settling 1.835 us (sf, 125 C, high, and ff, 125 C, high, second integrator stepping down), gain_top
79.62 dB (sf, 125 C) and phase margin 68.16 degrees (sf, -40 C, low, first integrator), 0.05 degree under ff_cold's. As
first drawn (commit 6a8b77e, the same crossings) the worst were 3.485 MHz, 66.35 degrees, 1.850 us and 79.48 dB.
The capacitor corner moves only the loads, so the gains, the current and the swing repeat between low and high.

## Systematic offset

A sigma about the mean cannot see an offset that every sample shares (DR-12). The nominal runs of ota_dc print it,
with each finger's drawn sa and sb: -0.043, -0.050, -0.043, -0.038 and -0.056 mV at tt, ss_hot, ff_cold, ss_cold
and ff_hot, against -0.022 to -0.033 mV as first drawn. With every sa and sb taken out of the first drawing's
netlist (by hand, ngspice with signoff's header, at 0d89eb6) it read -0.025, -0.025 and -0.032 mV at tt, ss_hot and
ff_cold, so the balanced rows left stress under 0.01 mV there; the wide-finger netlist was not run without sa and
sb. The rest does not come from stress, and its source was not traced.

## Hand figures at tt

From `signoff sim signoff/ota.toml ota_op --corner tt --schematic` at 155a89c, one side of each device:
- input pair: gm 22.40 uS, gds 0.138 uS;
- top source: gm 22.09 uS, gds 0.126 uS;
- load: gm 10.81 uS, gds 0.133 uS;
- p cascode: gm 8.75 uS, gmb 2.09 uS, gds 0.0244 uS;
- n cascode: gm 11.74 uS, gmb 2.52 uS, gds 0.0824 uS.

| figure | by hand | simulated | ratio |
|---|---|---|---|
| gain | gm1 Rout. Rout is 1679 Mohm up ((gm + gmb)/gds of the p cascode over the top source's and the pair's gds) in parallel with 1305 Mohm down ((gm + gmb)/gds of the n cascode over the load's gds), 734 Mohm; 22.40 uS x 734 Mohm = 16450, 84.32 dB | 84.27 dB | 1.006 in voltage |
| unity-gain frequency | gm1 / (2 pi 3.5 U) = 22.40 uS / (2 pi 721.2 fF) = 4.94 MHz | 4.72 MHz | 0.955 |
| current | 2 x 1.456 (top sources) + 0.250 (IBIAS diode) + 0.250 (VBN feed) + 0.336 (VCN feed) + 0.252 (VCP) = 4.000 uA, each branch from ota_op and ota_bias | 4.002 uA | 1.000 |
| offset sigma | pair 1.303 mV (the kit's Vth term, sw_mm_vth0 over the root of W L for each finger, W 4 L 1, 4 fingers); top sources 0.845 mV (the same 96 um2 a side as first drawn) times gm ratio 0.986; load 2.135 mV times 0.483; root of the sum of squares 1.859 mV | 1.900 mV | 0.98 |

Without the cascodes' body transconductance the hand gain reads 82.56 dB, 1.7 dB low, as it did for the first
drawing. The unity-gain frequency by hand has no output capacitance of the OTA's own and no second pole. The
offset sigma by hand treats gm/Id as fixed and leaves out the cascodes and the bias mirrors, whose mismatch moves
both sides alike.

## Budgets

`signoff run signoff/ota.toml` took 53 s of wall time on 2 cores (taskset -c 4,5) at 155a89c, against 122 s for the
first drawing at 0d89eb6: ota_ac, ota_loop and ota_settle at five corners, ota_dc at five corners and at 100 samples.

## Not covered, and weaknesses

1. The OTA has no layout. Every row holds the schematic only; their layout items stand in signoff/pending, and so
   does brucell:cell:ota.
2. The cascodes, the two bias diodes and the VCN feed are lone devices with the sa and sb of a finger drawn alone.
   They are no primitive's cell and get no row of their own. The VCN feed's end stress gives it 27 to 43 % more
   current than the IBIAS unit.
3. The block's bias sink (its 1 uA master diode and a 0.25 uA output for each OTA) is a current source in every
   OTA bench. The block's own mirror is simulated in the core (doc/wien.md), not here.
4. The unity-gain frequency with the second integrator's 7.67 U was 1.62 MHz at ss_hot as first drawn (by hand), under
   the study's 3 MHz, which the ugf row reads with stage A's load. The settling row runs that position (1.81 us,
   ss_hot).
5. The first integrator and stage B need 1 U of compensation each at their outputs. Without them their loop phase
   margin was 54.7 to 55.8 degrees at ff_cold as first drawn. The block draws both units.
6. The summing node carries 63 fF of the pair's gate a side, against the study's 20 fF, and the sampled-data model
   does not include it.
7. No row reads noise, supply rejection, common-mode rejection, slew rate or the input common-mode range. The
   inputs stay at VCM in every bench.
8. Monte Carlo runs only for the offset, at tt in the sign-off. At the other four corners `signoff sim ... ota_dc
   --samples 100` gave 1.90 (ss_hot), 1.94 (ff_cold), 1.96 (ss_cold) and 1.88 (ff_hot) mV at 155a89c, by hand, against
   1.75, 1.76, 1.77 and 1.73 mV as first drawn (dfc215d). The limit of 2.07 mV is read at tt only, and ss_cold comes
   within 0.11 mV of it. The gain, the swing, the margins and the settling are not run with mismatch.
9. The swing reads in 10 mV steps, so its ends are known to 10 mV.
