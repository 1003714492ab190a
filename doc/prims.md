# The pair and the mirror

Both primitives draw one row of fingers on a single diffusion strip, with dummies at each end.
A finger is W x L of the kit's nfet_01v8 or pfet_01v8, and fingers are paired into units of two that share a drain, with the source on the outer diffusions.
Every diffusion region of a matched device is then one unit's drain, so the devices of a pair, and the units of a mirror, have equal drain area and perimeter.

## The pair's row

A pattern of letters is tiled over units, so ABBA over 4 fingers a device draws AA BB BB AA.
A pattern of 2 x fingers letters is read as the whole row instead (ABBABAAB for pair_ota).
ABAB gives units that alternate, whose centroids stand one unit apart, and the fault pair_abab relies on that.
A row whose devices would get unequal drains is refused.

| cell | bru arguments | row | area |
|---|---|---|---|
| pair | `--dev nfet_01v8 --w 4 --l 1 --fingers 4 --pattern ABBA --dummies 1` | d AA BB BB AA d | 120.78 um² |
| pair_ota | `--dev nfet_01v8 --w 4 --l 1 --fingers 4 --pattern ABBABAAB --dummies 2` | dd ABBA \| BAAB dd | 147.4 um² |

In pair the outer diffusion of every unit is S, so the end dummies share S and add no diffusion to either drain.
pair_ota reads one letter a finger and breaks its row at the centre into two strips, ABBA and BAAB.
Each device has one finger at the break, with a whole drain region there, and one drain shared with an end dummy, so DA and DB stay equal.
It has the brief's sizes, and it is the cell the OTA will use, because the brief's row as typed puts A at both ends and B in the middle (see Stress).

The gate tracks GA and GB run on met2 below the row. Above it, met2 tracks run S, DA and DB from the diffusion outward, so the source track stands between the poly ends and both drains.

## The mirror's row

A mirror is drawn in common centroid with its units in couples on shared drains, so every device needs an even count of fingers.
The brief's mirror (`--dev pfet_01v8 --ratio 1:2:2 --pattern common-centroid`) has units of 2 fingers of W = 2, L = 2 and stands
C C B B A A B B C C, with IN = A in the middle, OUT1 = B and OUT2 = C, and 5 dummies a side with gate and both diffusions on S.
Its area is 292.24 um².
IN's drain and every gate are joined in li and run to IN's met2 track below the row. Above it the tracks run S, OUT1 and OUT2, so S stands between the poly ends and the outputs.

The default of 5 dummies comes from a sweep with drawn sa and sb (run H, schematic, err2 at tt, in %):

| dummies a side | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|
| err2 | 0.961 | 0.570 | 0.371 | 0.258 | 0.187 |
| err2_mid | 0.389 | 0.0003 | -0.197 | -0.310 | -0.381 |

Four dummies hold err2 at tt and ss_hot (0.318 %) but read 0.429 % at ff_cold, too near the limit of 0.5 %; five read 0.220 % at ss_hot and 0.297 % at ff_cold.

## Drains

Drain area and perimeter, read from the GDS by tools/prim_figures.py and from Magic's extraction (`signoff extract`); both sources agree to the digits shown.

| cell | net | before (f9e952f) | after (b74787a) |
|---|---|---|---|
| pair | DA | 3.36 um², 25.68 um | 2.24 um², 17.12 um |
| pair | DB | 2.24 um², 17.12 um | 2.24 um², 17.12 um |
| pair_ota | DA, DB | (not drawn) | 3.36 um², 25.68 um each |
| mirror | IN, OUT1, OUT2 per unit | 0.56 um², 4.56 um | 0.56 um², 4.56 um |

The mirror's drains were already equal per unit. Before the repair both end dummies of the pair shared their inner diffusion with DA, so DA had three regions and DB two.
tests/test_layout.py reads the regions from the GDS for every pattern the Makefile draws.

## Couplings

Extracted coupling capacitance in fF, summed over every capacitor of Magic's extraction between the two nets (tools/prim_figures.py).

| cell | pair of nets | before (f9e952f) | after (b74787a) |
|---|---|---|---|
| pair | DA-GA | 1.0928 | 0.8474 |
| pair | DB-GB | 0.8379 | 0.8379 |
| pair | DA-GB | 0.1249 | 0.0056 |
| pair | DB-GA | 0.0135 | 0.0135 |
| pair | DA-DB | 0.1221 | 1.5460 |
| pair_ota | DA-GA, DB-GB | | 0.8523, 0.8384 |
| pair_ota | DA-GB, DB-GA | | 0.0064, 0.0187 |
| pair_ota | DA-DB | | 2.5447 |
| mirror | IN-OUT1 | 3.8609 | 0.6381 |
| mirror | IN-OUT2 | 0.7590 | 0.6336 |
| mirror | OUT1-OUT2 | 3.1974 | 5.1076 |

No drain now runs beside a gate of the other side: DA-GB fell from 0.125 to 0.006 fF, and IN-OUT1 from 3.86 to 0.64 fF, equal to IN-OUT2.
The price is coupling between the two drains, which now run on neighbouring tracks: 1.55 fF in pair, 2.54 fF in pair_ota, 5.11 fF between OUT1 and OUT2.
In a differential OTA the two drains move in opposite directions, so DA-DB loads each by twice its value, about 3 fF against the drain junction of some 12 fF.
We did not simulate that.

As a second method, DA-GA before the repair was measured by an ngspice AC run on the extracted pair with its transistors deleted (run E): 1.09282 fF, against 1.09282 fF from the sum of capacitors.

## Stress

The kit's BSIM4 models carry the stress effect of the distance to the diffusion edge (sa, sb, with saref = sbref = 3 um).
The Vth of a finger moves by kvth0 / Kstress x (1/(sa + L/2) + 1/(sb + L/2) - the same at saref, sbref).
For nfet_01v8 kvth0 = 9.8e-9 V m and Kstress = 1 + wkvth0 / W = 1 + 2e-7 / 4e-6 = 1.05 at W = 4 um.
A device's stress term below is the mean over its fingers of 1/(sa + L/2) + 1/(sb + L/2), read from the GDS.

| cell | device | before (f9e952f) | after (b74787a) |
|---|---|---|---|
| pair | A, B | 0.4425, 0.3684 /um | 0.48913, 0.32171 /um |
| pair_ota | A, B | | 0.77699, 0.77699 /um |
| mirror | IN, OUT1, OUT2 | 0.146, 0.164, 0.270 /um | 0.08740, 0.09104, 0.10409 /um |

The templates write every finger's drawn sa, sb, ad, as, pd and ps into build/spice, so `signoff sim --schematic` sees stress and the junctions.
Netgen reported no property errors: its setup for sky130 deletes sa, sb, ad, as, pd and ps before comparing, and LVS passes on every cell.
Magic's extraction carries no sa or sb (it writes ad, as, pd and ps, with as = 0 on the all-S dummies), so the signed-off figures, which are simulated on the extraction, leave stress out.

Offset and ratio errors with drawn sa and sb (schematic, run G) beside the extracted figures without stress (run I):

| figure | tt | ss_hot | ff_cold | extracted, no stress (tt, ss_hot, ff_cold) | limit |
|---|---|---|---|---|---|
| pair vos | -1.551 mV | -1.562 mV | -1.543 mV | 0.0075, 0.0075, 0.0075 mV | ±0.1 mV |
| pair_ota vos | 5e-10 mV | | | 0.0028, 0.000002, 0.000002 mV | ±0.1 mV |
| mirror err1 | 0.056 % | 0.048 % | 0.065 % | 0.028, 0.024, 0.033 % | ±0.5 % |
| mirror err2 | 0.258 % | 0.221 % | 0.298 % | 0.279, 0.239, 0.322 % | ±0.5 % |
| mirror err1_mid | -0.510 % | -0.478 % | -0.523 % | -0.529, -0.492, -0.546 % | ±1.0 % |
| mirror err2_mid | -0.310 % | -0.307 % | -0.292 % | -0.280, -0.278, -0.258 % | ±1.0 % |

Before the repair, with sa and sb added by hand to the old schematics at tt (run E), the pair read -0.672 mV, err2 +1.926 % and err2_mid +1.349 %.

The brief's pair as typed keeps -1.55 mV, outside its own limit of ±0.1 mV, because A holds both ends of the row and B the middle.
By hand, ΔVth = 9.8e-9 / 1.05 x (0.48913 - 0.32171) /um = 1.563 mV on A, so A is the weaker side and the offset is negative, against -1.551 mV simulated.
The rows pair_vos and pair_ota_vos are simulated on the extraction and pass. Of the two cells only pair_ota holds ±0.1 mV with stress as well.

## Rows

| row | figure | limit | corners | samples |
|---|---|---|---|---|
| pair_vos | pair_offset.vos_mv | -0.1 to 0.1 mV | tt, ss_hot, ff_cold | nominal |
| pair_ota_vos | pair_offset.vos_ota_mv | -0.1 to 0.1 mV | tt, ss_hot, ff_cold | nominal |
| pair_vos_sigma | pair_offset.vos_mv, sigma | at most 2.0 mV | tt only (reason below) | 100 |
| mirror_err1, mirror_err2 | mirror_ratio.err1_pct, err2_pct | -0.5 to 0.5 % | tt, ss_hot, ff_cold | nominal |
| mirror_err1_mid, mirror_err2_mid | mirror_ratio.err1_mid_pct, err2_mid_pct | -1.0 to 1.0 % | tt, ss_hot, ff_cold | nominal |
| mirror_err1_sigma, mirror_err2_sigma | mirror_ratio.err1_pct, err2_pct, sigma | at most 2.0 % | tt, ss_hot, ff_cold | 100 |

signoff simulates every row on Magic's extraction with wire capacitance and resistance (parasitics "rc").
pair_vos_sigma runs at tt only, because the offset is the Vth difference and the kit's Vth mismatch term is the same at every corner.
By hand with `signoff sim`, the extracted pair gave 1.34 mV at ss_hot and 1.33 mV at ff_cold (run I).

## Benches

benches/pair_offset.sp holds pair and pair_ota each as an OTA input stage:
- Tail 5 uA from an ideal source, VCM 0.9 V on GA, drains held at 1.2 V by voltage sources, body at 0 V.
- A behavioural source drives GB = VCM + 1e9 V/A x (IdA - IdB), so more current in A raises GB.
- vos_mv = V(GB) - VCM at balance, positive when side A is the stronger.
- Operating point at tt: 2.5 uA a side, gm 53 to 56 uS a side (gm/Id about 21 /V).

benches/mirror_ratio.sp holds the 1:2:2 mirror with IN sunk by an ideal 10 uA, S and B at vdd:
- err1_pct, err2_pct: OUT1 and OUT2 held at V(IN) by unity-gain controlled sources, so Vds matches.
- err1_mid_pct, err2_mid_pct: the same sample again with OUT1 and OUT2 at vdd/2 (0.9 V).
- Each error is I(OUT)/(2 I(IN)) - 1 in %.
- V(IN) = 0.424 V at tt, 0.506 V at ss_hot, 0.379 V at ff_cold, which leaves 0.38 V for the sink at ff_cold.

The vdd/2 rows are there because in use the outputs do not follow V(IN).
A load or bias mirror sees its output near mid-supply, where the error is set by the output conductance.
With Vds matched, the nominal error is zero by construction and says nothing about that.

## Sense of the offset loop

Two checks were made with `signoff sim` on the extracted cells at tt (run J):
- A shift of GA by +1 mV (trim=1m) moves vos_mv from 0.0075 to 1.0075 mV, and trim=-1m gives -0.9925 mV (pair_ota: 1.0028 and -1.0000 mV).
  This fixes the sign convention. It cannot tell negative feedback from positive, since with 1e9 V/A both balance the currents.
- At low loop gain the sense shows. With trim=1m and kloop=1e5 V/A, vos_mv = 0.854 mV, below the shift, so the loop is
  negative, with loop gain 5.9 (vos = 1 mV x T/(1+T)). With kloop=-1e5 V/A, vos_mv = 1.228 mV, above it (T/(T-1), T = 5.4).
  At 1e9 V/A the residual is 1/(1e9 x 53 uS), 2e-5 of vos.

The stress figure gives a third check of the sign: A, with the larger stress term, has the higher Vth, and vos_mv reads negative.

## Hand calculations beside the simulated figures

The kit's model (SkyWater sky130 model library, continuous models, subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, parameter delvto)
shifts each device's Vth by sw_mm_vth0 x N(0,1) / sqrt(l w mult), l and w in um.
The matching constants (the same library, "Matching constants") are 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8.
The nfet's term is multiplied by a geometry factor (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999); the pfet's is not.
Magic's extraction gives one device per finger, so each finger draws its own mismatch.

Pair, W = 4 um, L = 1 um a finger, 4 fingers a side:
- geometry factor 1.056 x 1.026 x 1.013 = 1.098.
- one finger: 1.098 x 3.356 mV / sqrt(4) = 1.842 mV.
- one side, 4 fingers in parallel: 1.842 / sqrt(4) = 0.921 mV.
- offset: the sides share source, drain voltage and current at balance, so vos is the Vth difference, sqrt(2) x 0.921 = 1.30 mV.

| figure | hand | simulated | run |
|---|---|---|---|
| vos sigma, tt | 1.30 mV | 1.333 mV (100 samples) | I |
| vos sigma, ss_hot, ff_cold | 1.30 mV | 1.34, 1.33 mV (100 samples) | I |
| vos nominal, tt, ss_hot, ff_cold | 0 | 0.0075 mV at each | I |
| vos with drawn sa, sb, tt | -1.563 mV | -1.551 mV | G |

Limit 2.0 mV: a 3-sigma offset of 6 mV, 1.5 times the hand value.
A mismatch drawn once for all 4 fingers of a side would double the sigma to 2.6 mV and fail it.
100 samples estimate a sigma to within 7 % (one standard error).
The nominal 7.5 uV on the extraction is a wiring term that we have not broken down; the limit of 0.1 mV holds it 13 times over.

Mirror, W = 2 um, L = 2 um a finger; IN 2 fingers, each OUT 4 fingers:
- one finger: 5.856 mV / sqrt(4) = 2.928 mV.
- IN: 2.928 / sqrt(2) = 2.070 mV; OUT: 2.928 / sqrt(4) = 1.464 mV; difference: sqrt(2.070^2 + 1.464^2) = 2.536 mV.
- ratio error sigma = gm/Id x 2.536 mV, with gm/Id of IN from the operating point (schematic, ngspice's gm and id of XIN):
  5.02 /V at tt, 4.24 /V at ss_hot, 5.85 /V at ff_cold.
- OUT1 and OUT2 share IN, so their errors are correlated, and each has the same sigma.

| figure | hand | simulated err1 | simulated err2 | run |
|---|---|---|---|---|
| ratio error sigma, tt | 1.27 % | 1.29 % | 1.35 % | I |
| ratio error sigma, ss_hot | 1.08 % | 1.10 % | 1.16 % | I |
| ratio error sigma, ff_cold | 1.49 % | 1.49 % | 1.56 % | I |
| ratio error, V(OUT) = V(IN), tt | 0 (wiring: below) | 0.028 % | 0.279 % | I |
| ratio error, V(OUT) = 0.9 V, tt | -0.42 % | -0.529 % | -0.280 % | I |

The samples use the same seeds at every corner, so the ratio of simulated to hand sigma repeats.
Limit 2.0 %: a 3-sigma error of 6 %, 1.28 times the worst simulated figure (ff_cold) and 1.34 times its hand value.

The wiring term of err2. Each source diffusion has the resistance of its contacts: the kit's Magic extraction gives 585 ohm a p-diffusion licon,
six licons a 2 um region, about 100 ohm with the spreading of the diffusion.
Every source region of IN and OUT1 is shared by two conducting fingers (10 uA, about 1 mV),
while the outer source region of each C unit is shared with a dummy, which carries nothing (5 uA, about 0.5 mV).
So OUT2's fingers see 0.25 mV more source-gate voltage than IN's on average, and gm/Id of 5 /V gives +0.125 % at tt.
With one dummy a side the extraction gave +0.173 % (run C). With five it gives +0.279 % (run I).
The sign and the side agree with the hand figure, but the growth with the count of dummies is not explained by it, and we have not found its cause.

The vdd/2 hand value: gds/Id of an OUT unit at V(OUT) = V(IN) is 0.89 %/V (1.78e-7 S at 20 uA), and Vsd falls by 0.476 V, giving -0.42 %.
err1_mid reads -0.529 %. The hand value takes gds as constant over the 0.48 V step, and it likely rises as Vsd falls toward Vdsat (0.34 V).
err2_mid reads -0.280 %, which is err1_mid plus err2's wiring term.
Limit -1.0 to 1.0 %: 1.8 times the worst figure. With gds about as 1/L, halving L would take the error past it (not run).

## The schematic's Monte Carlo

The schematics list one instance a finger, as the extraction does, because the kit's mismatch term divides by sqrt(l w mult)
and m= does not set mult, so a single instance with m=4 drew one mismatch for all its fingers.
With m= (run B) the schematic's Monte Carlo read 1.6 to 2.2 times high: vos sigma 2.81 mV, ratio error sigma 2.32 % and 2.24 %.
With one instance a finger and drawn sa and sb (run G) it reads vos sigma 1.26 mV for pair and 1.46 mV for pair_ota at tt.

## Weaknesses not mended

- The brief's pair as typed has -1.55 mV of offset from stress, 15 times its own limit. Only pair_ota holds ±0.1 mV with stress.
- err2 with stress (schematic, +0.298 % at ff_cold) and err2's wiring term (extracted, +0.322 % at ff_cold) are not simulated together, since no extraction carries sa and sb.
  Were they to add, err2 would pass 0.5 %.
- err2's wiring term grows with the count of dummies (+0.173 % with one, +0.279 % with five at tt), for a reason not found.
- DA-DB coupling rose from 0.12 fF to 1.55 fF (pair) and 2.54 fF (pair_ota), and OUT1-OUT2 to 5.11 fF. No AC figure measures its effect.
- pair_ota's row breaks at the centre, so both devices carry the large stress term of 0.777 /um, against 0.32 to 0.49 /um in pair.
  The offset does not see it, but both Vth stand about 3.5 mV above the mean of pair's two devices (9.33 mV um x 0.37 /um), which moves the OTA's bias and headroom a little.
- Magic writes as = 0 on the dummies whose diffusions are all on S, so their junctions are not in the extraction.
- The layout check of the net record (brucell:check) is not built. The drains, centroids and stress terms are read by tests/test_layout.py and tools/prim_figures.py only.

## Runs

All on this machine (8 cores), 2026-12-24 UTC. Runs A to D are of the cells before the repair and are kept for the figures above that still name them.

- A: `time taskset -c 0,1 signoff run signoff/prims.toml`, 02:19 UTC, commit 19fb033 with uncommitted benches; pair and mirror only, parasitics "c", schematics with m=.
- B: by hand at 02:18 UTC on the same tree, `signoff sim signoff/prims.toml pair_offset --corner tt --at trim=0,1m,-1m`,
  `... pair_offset --corner tt --at kloop=1e5,-1e5 --at trim=1m`, `... pair_offset --corner tt --samples 100 --schematic`,
  `... mirror_ratio --corner tt --samples 100 --schematic`.
- C: `time taskset -c 0,1 signoff run signoff/prims.toml`, 02:26 UTC, commit f809172; eight cells, parasitics "rc", one dummy a side in the mirror. SIGNOFF PASS in 1 min 10 s.
- D: `signoff sim signoff/prims.toml pair_offset --corner tt --samples 100 --schematic` and the same for mirror_ratio, 02:22 UTC, the one-instance-a-finger schematics of f809172.
- E (before): a worktree of f9e952f, `make all`, `signoff extract signoff/prims.toml pair mirror`, `tools/prim_figures.py` on the worktree;
  for stress, the same worktree's schematics with each finger's sa and sb added, `signoff sim ... --schematic` at tt; the AC run of DA-GA with ngspice on the extracted pair.
- F (after): commit 12d3eb2, `make all`, `taskset -c 0,1 signoff extract signoff/prims.toml pair mirror pair_ota`,
  `.venv/bin/python tools/prim_figures.py . --pairs pair,pair_ota --mirrors mirror`. Repeated at b74787a at 06:22 UTC with the same figures.
- G: commit 12d3eb2, `signoff sim signoff/prims.toml pair_offset --corner C --schematic` and the same for mirror_ratio, for C in tt, ss_hot, ff_cold;
  `... --samples 100 --schematic` at tt.
- H: commit 12d3eb2, `bru mirror --dev pfet_01v8 --ratio 1:2:2 --pattern common-centroid --dummies N -o /tmp/mdN/gds` for N = 2 to 6,
  each netlist copied over build/spice/mirror.spice, then `signoff sim signoff/prims.toml mirror_ratio --corner tt --schematic` (and ss_hot, ff_cold for 4 and 5).
- I: commit b74787a, clean tree, `make all` then `taskset -c 0,1 signoff run signoff/prims.toml`, 06:18 UTC. SIGNOFF PASS in 93 s on 2 cores against a budget of 5 minutes.
  Then `taskset -c 2,3 signoff sim signoff/prims.toml pair_offset --corner C --samples 100` for C in ss_hot, ff_cold.
- J: commit 1045c54, `taskset -c 0,1 signoff sim signoff/prims.toml pair_offset --corner tt --at trim=0,1m,-1m` and
  `... pair_offset --corner tt --at kloop=1e5,-1e5 --at trim=1m`, 06:45 UTC.
- gm/Id, Vth and gds: ngspice by hand on the decks that `signoff sim --schematic` wrote at f809172, with the devices' operating-point values printed; those decks are not kept.

## Not run

- The terminal resistances of Magic's extraction were not checked one by one; the wiring term of err2 above is the one comparison.
- Current-factor (mobility) mismatch: the kit's nfet_01v8 and pfet_01v8 models vary Vth only (their tox term is commented out).
  The mirror's sigma on silicon will be larger than these rows show; the pair's, with gm/Id near 21 /V, less so.
- Process Monte Carlo (MC_PR_SWITCH) is not run; corners stand for the process.
- No AC figure: no row measures the drain capacitances or the DA-DB coupling.
- No [[fault]] is written for these rows.
