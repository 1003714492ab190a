# The OTA

Every integrator and both gain stages of the oscillator use one amplifier: a single-stage folded cascode with an
n-channel input pair, cascoded p-channel top sources and a low-voltage cascode n-channel mirror as its load, with
a single-ended output. It draws 3.93 uA from VDD at tt, its bias included, and takes one bias unit of 0.25 uA
from the block's IBIAS distribution. `bru ota` writes it as build/spice/ota.spice from schematics/ota.spice.j2;
the pair, the load, the top sources and both bias mirrors are the primitives' own subcircuits, so every finger
carries its drawn sa and sb. It has no layout yet.

Unless a run is named, every figure here is from `taskset -c 0,1 signoff run signoff/ota.toml` at commit 0d89eb6
on 2026-12-24 (SIGNOFF OPEN, every schematic item met, 122 s of wall time on 2 cores), on the schematic, since
no layout exists.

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

| role | cell or device | size | current at tt | nets |
|---|---|---|---|---|
| input pair | pair (ota_pair), row ddABBABAABdd | nfet, 4 fingers a side of W 4 / L 1 um | 0.96 uA a side | FA FB, INP INN, TAIL |
| top sources | pair (ota_top), ABBABAAB tiled over units of two fingers | pfet, 24 fingers a side of W 1 / L 4 um | 1.46 uA a side | FA FB, gates on IBIAS |
| p cascodes | XCP1, XCP2, lone fingers | pfet W 4 / L 1 um | 0.50 uA | FA to X, FB to OUT, gate VCP |
| n cascodes | XCN1, XCN2, lone fingers | nfet W 4 / L 1 um | 0.50 uA | X to Y1, OUT to Y2, gate VCN |
| load | pair (ota_load), row ddABBABAABdd | nfet, 4 fingers a side of W 1 / L 2 um | 0.50 uA a side | Y1 Y2, gates on X |
| p bias | mirror (ota_pbias), 1:1:1 | pfet, units of 4 fingers of W 1 / L 4 um | 0.25 uA each | IN on IBIAS; VBN and VCN feeds |
| n bias | mirror (ota_nbias), 1:8:1 | nfet, units of 4 fingers of W 1 / L 2 um | 0.25, 1.93, 0.25 uA | IN on VBN; TAIL; VCP sink |
| cascode bias | XDP (pfet), XDN (nfet), diodes | W 0.42 / L 6 um and W 0.42 / L 10 um | 0.25 uA each | VCP, VCN |

The bias chain starts at the IBIAS pin, where the OTA's p diode (ota_pbias IN) sources one unit of 0.25 uA into
the block's bias sink. The block mirrors that sink from its 1 uA IBIAS input, and that distribution is not built
yet: the benches stand in for it with a 0.25 uA current source. The top sources copy the diode six times, 1.5 uA
a side as drawn. The p mirror feeds the n reference VBN, from which the tail (8 units, 2 uA as drawn) and the sink
of VCP are taken, and the diode that makes VCN. Every current is a ratio of the IBIAS unit, so none moves with
the corner by more than the mirrors' own errors: idd is 3.89 to 3.97 uA over the five corners.

Each cascode bias is one long diode at 0.25 uA, whose Vgs exceeds that of a cascode at 0.5 uA by a few kT/q in
weak inversion. It follows the corner and the temperature as the cascodes do, and leaves the sources under them
in saturation. `signoff sim signoff/ota.toml ota_op --corner C --schematic` at 0d89eb6 gives:

| corner | top source Vsd, V | load Vds, V | tail Vds, V |
|---|---|---|---|
| tt | 0.222 | 0.170 | 0.313 |
| ss_hot | 0.303 | 0.229 | 0.361 |
| ff_cold | 0.170 | 0.129 | 0.282 |
| ss_cold | 0.172 | 0.156 | 0.254 |
| ff_hot | 0.275 | 0.196 | 0.390 |

The top sources started as outputs 1 and 2 of a 1:6:6:1:1 mirror. Its common centroid put one output inside the
other, so their stress terms differed, and the OTA read +0.32 mV of systematic offset at tt. As a balanced pair
on the same gate they read -0.022 mV. With L = 2 um the mismatch sigma was 1.95 mV (limit 2.07); L = 4 um for the
top sources and the p bias brought it to 1.74 mV. A load of L = 4 um would have brought it to 1.58 mV, but it
costs phase margin, since the load's gates are the mirror pole's node X: 60.2 degrees open loop at ff_cold with
stage A's load, against 68.3 with L = 2 um. These were runs by hand on drafts of the netlist; the figures are
those the runs printed.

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

| row | limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | worst |
|---|---|---|---|---|---|---|---|
| gain_vcm, dB | at least 66 | 83.50 | 84.09 | 81.18 | 82.95 | 82.78 | 81.18 at ff_cold |
| gain_top, dB | at least 66 | 81.57 | 79.70 | 80.12 | 81.47 | 79.52 | 79.52 at ff_hot |
| gain_bottom, dB | at least 66 | 82.76 | 83.01 | 80.44 | 82.38 | 81.85 | 80.44 at ff_cold |
| ugf, MHz (stage A's load) | at least 3 | 4.84 | 3.50 | 6.25 | 4.79 | 4.56 | 3.50 at ss_hot |
| phase_margin, deg (least of four) | at least 60 | 71.0 | 74.6 | 66.4 | 72.0 | 69.7 | 66.4 at ff_cold, first integrator |
| settling, us (most of eight) | at most 4.997 | 1.44 | 1.82 | 1.17 | 1.53 | 1.39 | 1.82 at ss_hot, second integrator stepping down |
| idd, uA | at most 5 | 3.93 | 3.96 | 3.90 | 3.89 | 3.97 | 3.97 at ff_hot |
| vos_sigma, mV | at most 2.07 | 1.737 | | | | | 1.737 at tt |
| swing, V | at least 0.7 | 1.21 | 1.04 | 1.30 | 1.28 | 1.10 | 1.04 at ss_hot (0.32 to 1.36 V) |

The loop phase margins by position (stage A, second integrator, first integrator, stage B) are 85.6, 83.3, 71.0
and 74.8 degrees at tt and 84.5, 81.6, 66.4 and 71.0 at ff_cold. The settling times, in the same order, up then
down, are 0.98, 0.99, 1.32, 1.44, 0.92, 0.70, 0.41 and 0.34 us at tt. At ss_hot they are 1.37, 1.38, 1.34, 1.82,
1.09, 0.82, 0.52 and 0.37 us. The second integrator's steps are partly slew-limited: the tail's 1.93 uA moves
7.67 U at 1.2 V/us. The
study's OTA gain is the least of the three gain rows at each corner, and its offset sigma is the simulated one
(doc/study.md, DR-1).

At ss_cold and ff_hot, the two corners that DR-7 and DR-13 asked for, the ends of the range hold 81.47 and
82.38 dB (ss_cold) and 79.52 and 81.85 dB (ff_hot). Of the five CI corners ff_hot gives the least gain at the top;
the crossings below go lower still, to 79.48 dB at sf 125 C.

## Crossings outside CI

The OTA was also run at the crossings that the specification's ranges allow beyond its five corners: sf and fs at
-40 and 125 C, each with the low and the high capacitor corner (resistors with them), ss -40 C with the low capacitor
corner and ff 125 C with the high one. The command was `signoff sim CONFIG BENCH --schematic` for ota_ac, ota_loop,
ota_settle and ota_dc, on a scratch configuration of signoff/ota.toml with these corners and tt (the benches and rows
as in signoff/ota.toml), at commit 6a8b77e, 08:46 UTC. Phase margin is the least of the four positions and settling
the most of the eight steps.

| corner | gain_vcm, dB | gain_top, dB | gain_bottom, dB | ugf, MHz | phase margin, deg | settling, us | idd, uA | swing, V |
|---|---|---|---|---|---|---|---|---|
| sf, -40 C, low | 81.90 | 80.81 | 81.12 | 6.282 | 66.35 | 1.169 | 3.89 | 1.30 |
| sf, -40 C, high | 81.90 | 80.81 | 81.12 | 4.894 | 71.53 | 1.568 | 3.89 | 1.30 |
| sf, 125 C, low | 83.34 | 79.48 | 82.37 | 4.575 | 69.58 | 1.395 | 3.96 | 1.07 |
| sf, 125 C, high | 83.34 | 79.48 | 82.37 | 3.556 | 74.09 | 1.850 | 3.96 | 1.07 |
| fs, -40 C, low | 82.18 | 80.71 | 81.66 | 6.114 | 66.92 | 1.138 | 3.89 | 1.28 |
| fs, -40 C, high | 82.18 | 80.71 | 81.66 | 4.757 | 71.99 | 1.532 | 3.89 | 1.28 |
| fs, 125 C, low | 83.56 | 79.92 | 82.54 | 4.490 | 70.22 | 1.367 | 3.97 | 1.08 |
| fs, 125 C, high | 83.56 | 79.92 | 82.54 | 3.485 | 74.62 | 1.818 | 3.97 | 1.08 |
| ss, -40 C, low | 82.95 | 81.47 | 82.38 | 6.153 | 66.89 | 1.140 | 3.89 | 1.28 |
| ff, 125 C, high | 82.78 | 79.52 | 81.85 | 3.542 | 74.17 | 1.847 | 3.97 | 1.10 |

Every row holds at every crossing. Four reach a worse figure than the five CI corners give: ugf 3.485 MHz (fs,
125 C, high), phase margin 66.35 degrees (sf, -40 C, low, first integrator), settling 1.850 us (sf, 125 C, high,
second integrator stepping down) and gain_top 79.48 dB (sf, 125 C). The nominal offset stays within -0.018 to
-0.033 mV. The capacitor corner moves only the loads, so the gains, the current and the swing repeat between low and
high.

## Systematic offset

A sigma about the mean cannot see an offset that every sample shares (DR-12). The nominal runs of ota_dc print it,
with each finger's drawn sa and sb: -0.022, -0.025, -0.026, -0.018 and -0.033 mV at tt, ss_hot, ff_cold, ss_cold
and ff_hot. With every sa and sb taken out of the netlist (by hand, ngspice with signoff's header, at 0d89eb6) it
reads -0.025, -0.025 and -0.032 mV at tt, ss_hot and ff_cold. The balanced rows leave stress under 0.01 mV. What
is left does not come from stress; its source was not traced.

## Hand figures at tt

From `signoff sim signoff/ota.toml ota_op --corner tt --schematic` at 0d89eb6, one side of each device:
- input pair: gm 23.00 uS, gds 0.142 uS;
- top source: gm 21.55 uS, gds 0.126 uS;
- load: gm 10.45 uS, gds 0.162 uS;
- p cascode: gm 8.45 uS, gds 0.0236 uS;
- n cascode: gm 11.30 uS, gds 0.0786 uS.

| figure | by hand | simulated | ratio |
|---|---|---|---|
| gain | gm1 Rout. Rout is 1339 Mohm up (gm/gds of the p cascode over the top source's and the pair's gds) in parallel with 886 Mohm down (gm/gds of the n cascode over the load's gds), 533 Mohm; 23.00 uS x 533 Mohm = 12270, 81.8 dB | 83.50 dB | 1.22 in voltage |
| unity-gain frequency | gm1 / (2 pi 3.5 U) = 23.00 uS / (2 pi 721.2 fF) = 5.08 MHz | 4.84 MHz | 0.95 |
| current | 2 x 1.46 (top sources) + 0.25 (IBIAS diode) + 2 x 0.25 (VBN and VCN feeds) + 0.25 (VCP) = 3.93 uA; by design, 2 x 1.5 + 1.0 = 4.0 uA | 3.93 uA | 0.98 against the design |
| offset sigma | pair 1.303 mV (the kit's Vth term, sw_mm_vth0 with the nfet's geometry factor, W 4 L 1, 4 fingers); top sources 0.845 mV times gm ratio 0.937; load 2.135 mV times 0.454; root of the sum of squares 1.807 mV | 1.737 mV | 0.96 |

The hand gain leaves out the cascodes' body transconductance, so the hand figure reads low. ota_op prints it
(at 7be6cc5): gmb is 2.022 uS on the p cascode and 2.467 uS on the n cascode, 0.24 and 0.22 of their gm. With
(gm + gmb)/gds for each cascode, Rout is 1659 Mohm up and 1080 Mohm down, 654 Mohm together, and the gain
23.00 uS x 654 Mohm = 15045, 83.55 dB, within 0.05 dB of the simulated 83.50 dB. The unity-gain frequency by hand has no output capacitance of the OTA's own
and no second pole. The offset sigma by hand treats gm/Id as fixed and leaves out the cascodes and the bias
mirrors, whose mismatch moves both sides alike.

## Budgets

`signoff run signoff/ota.toml` took 122 s of wall time on 2 cores (taskset -c 0,1) at 0d89eb6, against 10 minutes:
ota_ac, ota_loop and ota_settle at five corners, ota_dc at five corners and at 100 samples.

## Not covered, and weaknesses

1. The OTA has no layout. Every row holds the schematic only; their layout items stand in signoff/pending, and so
   does brucell:cell:ota.
2. The cascodes and the two bias diodes are lone devices with the sa and sb of a finger drawn alone. They are no
   primitive's cell and get no row of their own.
3. The block's bias sink (its 1 uA master diode and a 0.25 uA output for each OTA) is a current source in every
   bench. Its mismatch and its output resistance are not simulated.
4. The unity-gain frequency with the second integrator's 7.67 U is 1.62 MHz at ss_hot, under the study's 3 MHz,
   which the ugf row reads with stage A's load. The settling row runs that position (1.82 us, ss_hot).
5. The first integrator and stage B need 1 U of compensation each at their outputs. Without them their loop phase
   margin is 54.7 to 55.8 degrees at ff_cold. The block must draw both units.
6. The summing node carries 63 fF of the pair's gate a side, against the study's 20 fF, and the sampled-data model
   does not include it.
7. No row reads noise, supply rejection, common-mode rejection, slew rate or the input common-mode range. The
   inputs stay at VCM in every bench.
8. Monte Carlo runs only for the offset, at tt in the sign-off. At the other four corners `signoff sim ... ota_dc
   --samples 100` gave 1.75 (ss_hot), 1.76 (ff_cold), 1.77 (ss_cold) and 1.73 (ff_hot) mV at dfc215d, by hand. The
   gain, the swing, the margins and the settling are not run with mismatch.
9. The swing reads in 10 mV steps, so its ends are known to 10 mV.
