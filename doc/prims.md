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
It has the sizes of the specification's pair, and it is the cell the OTA uses, because the specification's row as typed puts A at both ends and B in the middle (see Stress).

The gate tracks GA and GB run on met2 below the row. Above it, met2 tracks run S, DA and DB from the diffusion outward, so the source track stands between the poly ends and both drains.

## The mirror's row

A mirror is drawn in common centroid with its units in couples on shared drains, so every device needs an even count of fingers.
The specification's mirror (`--dev pfet_01v8 --ratio 1:2:2 --pattern common-centroid`) has units of 2 fingers of W = 2, L = 2 and stands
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

The specification's pair as typed keeps -1.55 mV, outside its own limit of ±0.1 mV, because A holds both ends of the row and B the middle.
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

## The capacitor array

`bru caparray` draws units of cap_mim_m3_1 on a regular grid: a capm square (10 x 10 um by default), its met3 bottom plate 0.14 um larger each side (capm.3), and a met4 top plate over the capm, joined to it by via3 on a 0.8 um pitch.
Rows stand 1.2 um apart (capm.2b). Between the columns run channels of two kinds, in turn:

- Top channels carry the top-plate tracks on met2, a grounded track on each side of every one, under a grounded met3 sheet that stays 1.2 um off the bottom plates (capm.2b_a) and 1.45 um off in fact, so that no top stub ends within 2 um of another group's plate.
  Each unit reaches the track of its group with a met4 stub over the sheet, which drops to the track through a hole in the sheet by via3, a met3 island and via2.
  The two stubs that face each other in a channel stand 0.85 um either side of the row's middle, with a grounded met4 line between them.
- Bottom channels carry the bottom-plate tracks on met2. Each unit reaches its track with a met3 stub from its plate and a via2.
  A grounded met4 line runs down the middle of the channel.

Grounded met4 lines also run in every gap between rows, so each top plate is framed by ground on met4.
The top-plate tracks leave the array upward to met4 buses over the sheet, each bus between grounded met4 lines; the bottom-plate tracks leave downward to met3 buses.
Every pin is labelled on its bus. Units in alternate columns face opposite ways, so that each has its top channel on one side and its bottom channel on the other.
Every segment of this wiring is in the net record with its track, and the grounded ones are marked as shields.

### Placement

Every pair of slots mirrored through the centre of the grid holds one group, so a group of even count is centred exactly.
The first group of odd count takes the centre slot. Any other odd group puts its last unit in the free slot nearest the centre and a dummy in the slot opposite.
The remaining pairs go out from the centre, each to the group furthest behind its share, and spare slots become dummies.
The grid is the smallest of odd rows and columns that holds the pairs and keeps the cell within an aspect of 2.
With `--dummies ring` a full ring of dummy units surrounds it, both plates on VSS.

The specification's example, `bru caparray --unit cap_mim_m3_1 --groups int=10,sw=1,trim=1,2,4,8 --pattern cc --dummies ring`, gives 27 slots in 9 rows of 3 and a ring of 28 dummies, 55 units in all:

| group | units | centroid offset from the centre |
|---|---|---|
| int | 10 | 0 |
| sw | 1 | 0 (the centre slot) |
| trim0 | 1 | 11.48 um (one row: 10 + 2 x 0.14 + 1.2 um) |
| trim1, trim2, trim3 | 2, 4, 8 | 0 |

The cell is 109.72 x 143.38 um, 15,732 um2 (run K), and `bru caparray` takes 0.3 s.
tests/test_caparray.py reads the units back from the GDS with their nets: counts, centroids within 0.01 um, trim0's offset against the hand figure, and every outer slot a dummy with both plates on VSS.

The Makefile draws two more arrays: caparray_small (`--groups a=2,b=1 --size 5 --dummies none`, one column of 3, 468 um2) and caparray_trim, the block's trim bank with 2 fixed units (`--groups fix=2,trim=1,2,4,8 --size 41.2fF`).
A size in fF is turned into the side whose capacitance by the kit's model is nearest, on a 0.01 um grid: 4.39 um, 41.22 fF, a fifth of the main unit (DR-5). caparray_trim is 76.15 x 67.53 um, 5,142 um2.

### Shielding

brucell/plates.py reads the GDS and reports each place where a top-plate net (any net with a capm) faces another net with no ground between:
beside it on one level within 2 um (met2, met3, and capm with met4 as one level), or over or under it with no ground covering the overlap on the levels between.
The unit's own bottom plate under its capm is not counted. The example array gives no such place; at 3 um the check finds the ends of the top stubs 2.5 um from the plates across their channel.

Magic's extraction (run K) gives these couplings of one group's top plate to other nets, summed over the array:

| pair of nets | fF |
|---|---|
| int_top to trim3_top | 0.055 |
| trim3_top to trim2_bot | 0.045 |
| int_top to trim3_bot, trim2_bot, sw_bot | 0.031, 0.026, 0.017 |
| sw_top to int_bot, trim1_top | 0.010, 0.018 |
| top plates to VSS | 97.7 for int (9.8 a unit), 21.1 for sw, whose track runs the full height |

The largest, 0.055 fF, is 0.003 % of int's 2149 fF.

### Capacitance

benches/caparray_cap.sp holds every plate of the extracted array at 0 V DC and drives one bottom plate at a time with 1 V at 100 kHz.
Each group's capacitance is the imaginary part of the current into its top plate over 2 pi f, with every other plate at AC ground, as in a switched-capacitor branch whose top plate sits on a virtual ground.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| c_sw (fF) | 214.92 | 242.94 | 188.84 | |
| the kit's unit, 10 x 10 um (fF) | 206.04 | 234.06 | 179.96 | |
| int to sw against 10 | 1.38e-5 % | 1.20e-5 % | 1.60e-5 % | ±0.1 % |
| trim0 to trim3 against 1, 2, 4, 8 sw | -0.0007, -0.0009, -0.0003, +0.0022 % | -0.0006, -0.0008, -0.0003, +0.0019 % | -0.0008, -0.0011, -0.0003, +0.0025 % | ±0.1 % |
| sw over the kit's unit | +4.31 % | +3.79 % | +4.93 % | |

The wiring adds 8.88 fF to every unit, the same in each, so the ratio moves by a part in 1e7.
Most of it is not wiring: the kit's Magic technology puts the MIM planes out of the plane order, so the capm does not shield, and Magic extracts the met4 top plate over the met3 bottom plate as a parasitic of 0.0887 fF/um2, in parallel with the model's unit.
The absolute capacitance of the extracted array therefore reads 3.8 to 4.9 % high; the ratios do not see it.

The ratio's sigma, from the kit's mismatch term 4.7e-3 / sqrt((w + dw)(l + dw)) per unit: 0.0463 % for one unit, 0.0146 % for 10 in parallel, 0.0486 % for the ratio, and 0.0466 % once the fixed 8.88 fF dilutes each group.
100 samples at tt give 0.0468 % (run K). 100 samples estimate a sigma to within 7 %.

| row | figure | limit | corners | samples |
|---|---|---|---|---|
| caparray_ratio | caparray_cap.ratio_err_pct | -0.1 to 0.1 % | tt, ss_hot, ff_cold | nominal |
| caparray_ratio_sigma | caparray_cap.ratio_err_pct, sigma | at most 0.1 % | tt (the mismatch term does not change with the corner) | 100 |
| caparray_trim0 to caparray_trim3 | caparray_cap.trimK_err_pct | -0.1 to 0.1 % | tt, ss_hot, ff_cold | nominal |

The limit of 0.1 % on the ratio comes from f0: a ratio error e moves f0 by e/2, and the untrimmed f0 must stay within 0.3 % of its target for the fault dropped_int_unit to show (Architecture, section 1).
Three sigma of 0.1 % stays within that 0.3 %.
Outside CI the bench was also run at ss -40 C with the high capacitor corner, ff 125 C with the low one, and ss 125 C low and ff -40 C high (run L).
A MIM's model has no temperature or transistor term, so each gave exactly the figures of the CI corner with the same capacitor corner; every row held.

## Guard rings

`bru guard --around CELL --kind ptap|ntap` reads a cell that bru built into the output folder and draws a closed ring of tap round it, with licons along every side, li, mcons and a met1 ring, in psdm for ptap and in nsdm over an n-well for ntap.
The ring cell places the cell inside by reference, labels its ports again in the top cell, and labels the ring's net on the ring's met1.

- A ptap ring takes the substrate net that the cell already taps (B of an nfet pair or mirror), so there is one ground. Round a pfet cell, which taps no substrate, it is a new port VSS.
- An ntap ring round a cell with an n-well fills the whole ring with n-well and takes the well's net (B of a pfet cell). Round a cell with none it is a well ring of its own, 0.84 um wide (nwell.1), on a new port VDD.

The ring stands off the bounding box of the cell, every layer counted, by the largest spacing that applies; tap 0.41 um wide, li and met1 0.33 um wide.

| cell | ring | gap | set by | area |
|---|---|---|---|---|
| pair_ptap | ptap on B | 0.505 um | psdm.1 plus the implant's enclosure | 172.26 um2 |
| pair_ntap | ntap on VDD, well ring | 0.555 um | diff/tap.9 plus the well's enclosure | 179.85 um2 |
| mirror_ptap | ptap on VSS | 0.505 um | psdm.1 plus the implant's enclosure | 407.37 um2 |
| mirror_ntap | ntap on B, well merged | 0.505 um | nsdm.1 plus the implant's enclosure | 413.70 um2 |

pair_ptap stands exactly at psdm.1: drawn 5 nm tighter, it failed DRC on psdm.1, while the three others still passed.
tests/test_guard.py reads each ring back from the GDS (brucell/readback.py, rings): one tap loop with one hole round the cell, and licons on every side; a ring with one side cut shows open.
The four rings pass DRC, LVS and extraction (run K).

## Weaknesses not mended

- The specification's pair as typed has -1.55 mV of offset from stress, 15 times its own limit. Only pair_ota holds ±0.1 mV with stress.
- err2 with stress (schematic, +0.298 % at ff_cold) and err2's wiring term (extracted, +0.322 % at ff_cold) are not simulated together, since no extraction carries sa and sb.
  Were they to add, err2 would pass 0.5 %.
- err2's wiring term grows with the count of dummies (+0.173 % with one, +0.279 % with five at tt), for a reason not found.
- DA-DB coupling rose from 0.12 fF to 1.55 fF (pair) and 2.54 fF (pair_ota), and OUT1-OUT2 to 5.11 fF. No AC figure measures its effect.
- pair_ota's row breaks at the centre, so both devices carry the large stress term of 0.777 /um, against 0.32 to 0.49 /um in pair.
  The offset does not see it, but both Vth stand about 3.5 mV above the mean of pair's two devices (9.33 mV um x 0.37 /um), which moves the OTA's bias and headroom a little.
- Magic writes as = 0 on the dummies whose diffusions are all on S, so their junctions are not in the extraction.
- The layout check of the net record (brucell:check) is not built. The drains, centroids and stress terms are read by tests/test_layout.py and tools/prim_figures.py only,
  the array's units and shielding by tests/test_caparray.py, and the rings' closure by tests/test_guard.py.
- The extracted array carries Magic's parasitic of 8.88 fF under every 10 x 10 um unit, which the capm screens in silicon. Absolute capacitances on the extraction read about 4 % high.
- The top plates still couple to other groups by up to 0.055 fF (int_top to trim3_top), likely through the fringe between plates across the bottom channels and at the ends of the top stubs; we have not traced each term to its place.
- trim0 stands 11.48 um from the centre with a dummy in the slot opposite: two odd groups cannot both have the centre.
- The rings' gap is taken from the cell's bounding box over every layer, so three of the four are looser than the rules need.
- The rings' new nets (VSS of mirror_ptap, VDD of pair_ntap) join no device in the schematic, and LVS matches them as pins only. A cell that already has a port of that name but taps no substrate would be joined to the ring by name; no case covers that.
- An ntap ring round a cell with an n-well refuses diffusion or tap outside that well. That refusal is tested from Python only.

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

- K: commit 6d330dc, `make` then `taskset -c 0,1 signoff run signoff/prims.toml`, 08:31 UTC. SIGNOFF PASS in 87 s on 2 cores against a budget of 8 minutes;
  16 cells pass DRC, LVS and extraction. The couplings are summed from build/signoff/prims/netlists/caparray.spice.
- L: commit 6d330dc, `signoff sim CONFIG caparray_cap --corner C` on a scratch configuration of the four crossings (ss -40 C and ff -40 C with the high capacitor corner, ss 125 C and ff 125 C with the low one), 08:40 UTC.

## Not run

- The terminal resistances of Magic's extraction were not checked one by one; the wiring term of err2 above is the one comparison.
- Current-factor (mobility) mismatch: the kit's nfet_01v8 and pfet_01v8 models vary Vth only (their tox term is commented out).
  The mirror's sigma on silicon will be larger than these rows show; the pair's, with gm/Id near 21 /V, less so.
- Process Monte Carlo (MC_PR_SWITCH) is not run; corners stand for the process.
- No AC figure: no row measures the drain capacitances or the DA-DB coupling.
- No [[fault]] is written for these rows.
