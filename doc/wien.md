# The oscillator core

The core is the switched-capacitor Wien-bridge oscillator of doc/study.md at transistor level, without its
amplitude loop: a band-pass selector of two integrators, a gain stage of two OTAs, the switches, a clock generator,
the trim bank, the bias sinks and VCM. `bru block wien --ratio 10 --n 3 --trim 4` writes its schematic to
build/spice/wien.spice from schematics/wien.spice.j2, and `brucell.block("wien", ratio=10, n=3, trim=4)` returns it
in memory. Every part is a subcircuit that the layout will mirror; the layout comes later (brucell:cell:wien).
The loop input branch stands at its mid-code value, 1 U, and nothing holds the amplitude, so only f0 and the
trim are judged here (DR-19).

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| CLK | in | 100 kHz clock; phase 1 while it is high |
| IBIAS | in | 1 uA into the block from the platform's reference |
| TRIM0 to TRIM3 | in | trim code, TRIM0 its least bit; code 8 is mid |
| VOUT | out | the output, 400 mVpp about VCM, held through both phases |

The labelled state nets that a bench sets with `.ic` are O1 (first integrator), O2 (selector), OA (stage A) and
VOUT.

## Capacitors

Every capacitor is cap_mim_m3_1, one instance a unit with its top plate (capm) first. U is the 10 x 10 um unit
(206.05 fF at tt), Ut the trim unit of 4.39 x 4.39 um (41.22 fF), a fifth of U by capacitance (DR-5).

| part | capacitor | value | top plate on |
|---|---|---|---|
| first integrator | integrating | 10 U | summing node |
| first integrator | input from O2, non-delaying, inverting, phase 2 | 1 U | switched to the summing node |
| first integrator | compensation, O1 to VSS | 1 U | O1 |
| second integrator | integrating | 5 U + 2 Ut + code x Ut | summing node |
| second integrator | input from O1, delaying, sampled at the end of phase 2 | 1 U | switched to the summing node |
| second integrator | loop input from VOUT, delaying, sampled at the end of phase 2 | 1 U | switched to the summing node |
| second integrator | damping from O2, non-delaying, inverting, phase 1 | 3 U | switched to the summing node |
| stage A | held feedback, capacitive input (N), switched pair in and back | 1 U, 3 U, 3 U, 1 U | summing node |
| stage B | held feedback, capacitive input, switched pair in and back | 1 U, 1 U, 1 U, 1 U | summing node |
| stage B | compensation, VOUT to VSS | 1 U | VOUT |
| VCM | bank to VSS | 8 U | VCM |

The trim bank puts 1, 2, 4 and 8 Ut of bit 0 to 3 on the second integrator's integrating capacitor, each bank's
bottom plate switched to O2 when its bit is set and to VCM when it is not. An unset bit thus leaves its bank
between the summing node and VCM, a load on a virtual ground. The off switch of a bank joins O2 to a node held at
VCM by the other switch, so it loads O2 and never stands in series with a bank: its capacitance is not in the trim
law. The runs below agree with the law to 0.03 % at mid code.

## Switches and clock

Every switch is a transmission gate of one nfet_01v8 and one pfet_01v8 finger, each W 0.42 um, L 0.15 um, drawn
as a finger alone would be (sa and sb of a lone finger). The worst on-resistance is at mid-rail: 33 kohm at ss_hot,
31 kohm at tt, 8 and 18 kohm at 0.55 and 1.25 V (ss_hot, DC sweep of the gate by ngspice). The slowest branch
is the damping branch, 3 U through two switches: 66 kohm x 0.70 pF (3 U at the high capacitor corner) is 46 ns,
and 0.01 % takes 9.2 time constants, 0.43 us of a phase of 5 us. The OTAs set the settling, not the switches
(doc/ota.md: 1.84 us at most).

The clock generator is made of sky130_fd_sc_hd cells copied from the kit when the netlist is built, and of seven
MIM units. CLK runs down a short line: one clkdlybuf4s50_1 (D1), an inv_1 loaded by 7 U to VSS (DR), and an inv_1
that restores the edge (CLKD). Phase 1 is on while CLK and CLKD are both high, phase 2 while both are low, so the
loaded inverter's ramp sets the non-overlap at both edges. The early copies, which drive the switches on the top
plates, take CLK itself, and the late ones, for the bottom plates, take D1, so an early copy turns off one cell
(0.35 to 0.43 ns) before its late copy and the bottom plates are sampled after the top plates open.

| signal | made by | switches |
|---|---|---|
| P1E, P1EB | nand2_1 of CLK and CLKD, and its inverter | top plates, phase 1 |
| P1, P1B | nand2_1 of D1 and CLKD, and its inverter | bottom plates, phase 1 |
| P2E, P2EB | nor2_1 of CLK and CLKD, and its inverter | top plates, phase 2 |
| P2, P2B | nor2_1 of D1 and CLKD, and its inverter | bottom plates, phase 2 |

The non-overlap is the least gap between the last switch of one phase turning off (its late signal falling and
its complement rising through VDD/2) and the first of the other turning on. It is printed at every corner and
held to at least 2 ns at ff_cold.

The line was first nine clkdlybuf4s50_1 in a row (commit 93ff9ee, the results of the next sections but the
trim sweep and the loop gain). Each of their 36 inner stages switches in turn at every edge, and ngspice took 80 of
its 105 time points a clock within 50 ns of the two edges: the core cost 142 CPU-s per simulated ms at tt. A line
of one cell and the loaded inverter switches twice an edge, and the core costs 56 CPU-s per ms (doc/budget.md),
with VOUT's reads within 5 uV of the nine-cell line's over 20 clocks at tt. The loaded inverter's fall, through
its nfet, is faster than its rise through the pfet, so the gap after CLK rises is the shorter: with 5 U it was
2.23 ns at ff_cold, and 7 U give 3.80 ns there.

The kit's delay cell dlygate4sd3_1 was tried before clkdlybuf4s50_1. At the ss corner ngspice stops before the
transient of any deck that holds it: the BSIM4 check of its pfet_01v8_hvt of W 0.42 um, L 0.5 um finds Dsub and
Pclm negative, a fatal error. clkdlybuf4s50_1 has the same eight transistors and passes the check at every corner
we ran.

## Bias and VCM

IBIAS feeds the diode of a 4:1:1:1:1 nfet mirror drawn by the mirror primitive (W 1 um, L 4 um, four fingers a
unit, two dummies a side); each output sinks 0.25 uA out of one OTA's IBIAS pin.

VCM comes from two nfet diodes in series from VDD to VSS, W 1 um and L 2 um on top, W 1 um and L 8 um below: the
upper one's source sits at VCM, which raises its Vth, so it is the shorter. At 27 C VCM is 0.897, 0.891 and
0.903 V at tt, ss and ff with 1.63, 1.35 and 1.94 uA through the pair. Its output resistance is 1/(gm of the two),
1/(18.1 + 8.8 uS) = 37 kohm at tt, and the bank of 8 U (1.65 pF) holds it against the charge that the switched
branches return at each edge, with a time constant of 61 ns.

A pair of equal pfet diodes on wells of their own was the first choice, since it gives VDD/2 by symmetry. At
Vsg = 0.9 V the kit's pfet_01v8 of L 4 um runs in weak inversion (11 nA at tt), its output resistance was 2.7 Mohm,
and VCM at the read instants spread over 11 mV with the signal.

## The freq bench

brucell/freq.py drives ngspice through its shared library (brucell/ngspice.py), so the netlist is read once and
the whole search is one continuous transient; signoff runs it as the command bench `.venv/bin/python
benches/freq.py` once for each corner and sample.

1. The block starts on the orbit: `.ic` puts O1 at VCM, O2 at VCM + 66.7 mV, OA at VCM - 200 mV and VOUT at
   VCM + 200 mV (400 mVpp), with the trim code at 8.
2. After 10 warm-up clocks it runs ceil(3 / (0.9 f0 T)) clocks, f0 from the trim law at the run's capacitor
   corner: three periods even if f0 is 10 % low. VOUT is read at the end of each phase (4.9 and 9.9 us into each
   clock). f0 comes from brucell/measure.py's sine fit of the phase 2 reads (f0_hz, f0_err_pct against 1591.55 Hz).
3. brucell/trim.py's search then asks for f0 at the codes it wants; each code is set by `alter` on the TRIM
   sources, followed by 10 warm-up clocks and a window as above. It prints code and trim_err_pct.
4. hold_step_mv is the largest change of VOUT from the end of phase 1 to the end of the phase 2 that holds it, over
   every window. The amplitude at the first and the last window and their drift are printed and not judged
   (DR-19), and so are the VCM ripple (its peak-to-peak over the first window) and the spread of VCM at the read
   instants.

A dead loop gives a fit under 1 mV: the bench prints f0_hz = 0, f0_err_pct = -100 and trim_err_pct = -100 and
ends normally, so the row fails. A window that holds fewer than three periods is lengthened by half, twice, and
then counts as dead. A failure of ngspice or of the reading ends the bench with exit status 1, which voids the
run.

The deck sets `.option rshunt=1e15`, so that the DC solution can see the nodes that only capacitors hold, and
`xmu=0.3`. With the trapezoidal rule's default (0.5) ngspice left a ringing of about 0.3 mV from one time step to
the next on every held node. It put up to 2.2 mV into hold_step_mv and moved f0 by -0.37 % at mid code; with
xmu 0.3, and as well with Gear integration or reltol 1e-4, f0 came within 0.03 % of the law and the hold step
settled at a steady 0.6 mV. The check was a fit of the map from one clock's O1 and O2 to the next, run by hand at
tt on 150 clocks.

## Results

From `taskset -c 0,1 signoff run signoff/wien.toml` at commit 93ff9ee, 15:23 to 15:55 UTC on 2026-12-24:
SIGNOFF OPEN in 32.2 minutes on 2 cores, every schematic item of f0_untrimmed, f0_trimmed and their _mc rows met,
both goals met, and only the layout items and the rows of benches not built yet open.

| figure | tt | ss_hot | ff_cold | sample 1 | sample 2 | sample 3 | limit |
|---|---|---|---|---|---|---|---|
| f0 at code 8, Hz | 1591.84 | 1588.24 | 1595.39 | 1592.19 | 1591.12 | 1591.78 | |
| f0_err_pct | +0.018 | -0.208 | +0.241 | +0.040 | -0.027 | +0.014 | -5 to 5 |
| code | 8 | 8 | 8 | 8 | 8 | 8 | |
| codes measured | 8, 9 | 8, 7 | 8, 9 | 8, 9 | 8, 7 | 8, 9 | |
| trim_err_pct | +0.018 | -0.208 | +0.241 | +0.040 | -0.027 | +0.014 | -1 to 1 |
| hold_step_mv | 0.634 | 0.395 | 0.841 | 0.586 | 0.662 | 0.651 | at most 2 |
| nonoverlap_ns | 2.52 | 2.83 | 2.18 | | | | at least 2 at ff_cold |
| VOUT, first window, mVpp | 400.9 | 329.8 | 402.0 | | | | |
| amplitude drift over the run, % | -3.9 | -0.01 | -4.8 | | | | printed only |
| VCM ripple, mV peak to peak | 23.6 | 20.2 | 22.2 | | | | printed only |
| VCM at the read instants, spread, mV | 2e-5 | 5e-5 | 3e-5 | | | | printed only |
| simulated ms | 4.42 | 4.38 | 4.40 | 4.42 | 4.42 | 4.42 | |
| CPU-s | 564 | 565 | 730 | 638 | 538 | 600 | |

At each corner the block lands within a third of a trim step of the target at mid code, so the search keeps code
8, and the trimmed error equals the untrimmed one. f0 steps by -0.99 % from code 8 to 9 and by +1.03 % from 8 to 7,
as the law gives. The three samples move f0 by 0.07 % from the kit's MIM mismatch; the OTAs' offsets shift only
the DC levels. At ss_hot the orbit started at 400 mVpp settles at 330 mVpp within the warm-up and then holds
(drift -0.01 %); at tt and ff_cold it decays by 4 to 5 % over the run, the finite OTA gain's damping.

## Hand figures at tt

| figure | by hand | simulated | note |
|---|---|---|---|
| f0 at code 8 | trim law: 1592.16 Hz (+0.038 %) | 1591.84 Hz (+0.018 %) | the OTAs' finite gain: VOUT/O2 is 2.9987 |
| f0 at code 8, ss_hot | 1588.50 Hz (-0.192 %) | 1588.24 Hz (-0.208 %) | |
| f0 at code 8, ff_cold | 1595.87 Hz (+0.272 %) | 1595.39 Hz (+0.241 %) | |
| f0 step from code 8 to 9 | 1592.16 to 1576.45 Hz, -0.99 % | 1591.84 to 1576.04 Hz, -0.99 % | |
| charge of one switch opening | Cox W L (V - Vt) for each device, 0.16 fC of electrons and 0.13 fC of holes at 0.9 V, half of each to a side: 0.015 fC net, the gate's overlap charges cancelling | -0.10 fC onto 206 fF (one gate, 100 ps edges, ngspice by hand) | the hand figure leaves out the edges' speed, which decides the split |
| hold step | two top-plate switches of stage B into its 1 U hold capacitor: 2 x 0.10 fC / 206 fF = 1.0 mV, less stage A's step passed through stage B | 0.63 mV, nearly constant over the period | a step of the DC level: the difference of the two reads moves by 0.1 mV over a period |
| VCM ripple | the largest branch returns 3 U x 67 mV = 41 fC to VCM at a phase edge: 25 mV on 1.65 pF | 23.6 mV peak to peak, 2e-5 mV at the read instants | recovered in 61 ns |
| non-overlap, tt | eight cells of the line, 0.36 ns each rising and 0.41 ns falling (one cell by hand), less the gates: about 2.8 ns | 2.52 ns | |

## Crossings outside CI

We ran the freq bench once at each crossing that the specification's ranges allow beyond the CI corners: sf and
fs at -40 and 125 C with the low and the high capacitor corner, ss at -40 C with the low one and ff at 125 C with
the high one. `.venv/bin/python tools/crossings.py` writes one configuration a crossing into build/crossings, and
each ran as `taskset -c N signoff sim build/crossings/NAME.toml freq --corner NAME --samples 0 --schematic` on the
netlist of commit 93ff9ee (nine clkdlybuf4s50_1 in the clock line), 16:15 to 16:39 UTC on 2026-12-24, six at a
time on cores 2 to 7. Every crossing met f0_untrimmed and kept code 8.

| process | C | MIM | f0, Hz | f0_err_pct | code | codes measured | trim_err_pct | hold_step_mv | nonoverlap_ns | VOUT, mVpp | drift, % | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf | -40 | low | 1595.7 | +0.262 | 8 | 8, 9 | +0.262 | 1.20 | 2.51 | 402 | -3.8 | 625 |
| sf | -40 | high | 1588.3 | -0.202 | 8 | 8, 7 | -0.202 | 0.94 | 2.51 | 403 | +0.1 | 820 |
| sf | 125 | low | 1595.4 | +0.243 | 8 | 8, 9 | +0.243 | 0.78 | 2.68 | 324 | -4.0 | 500 |
| sf | 125 | high | 1588.1 | -0.217 | 8 | 8, 7 | -0.217 | 0.66 | 2.68 | 325 | -0.5 | 496 |
| fs | -40 | low | 1595.6 | +0.256 | 8 | 8, 9 | +0.256 | 0.58 | 2.31 | 408 | -4.0 | 768 |
| fs | -40 | high | 1588.3 | -0.207 | 8 | 8, 7 | -0.207 | 0.46 | 2.31 | 409 | -0.1 | 730 |
| fs | 125 | low | 1595.6 | +0.256 | 8 | 8, 9 | +0.256 | 0.06 | 2.58 | 334 | -3.5 | 620 |
| fs | 125 | high | 1588.3 | -0.207 | 8 | 8, 7 | -0.207 | 0.05 | 2.58 | 333 | -0.1 | 596 |
| ss | -40 | low | 1595.6 | +0.256 | 8 | 8, 9 | +0.256 | 0.91 | 2.89 | 408 | -3.8 | 629 |
| ff | 125 | high | 1588.0 | -0.221 | 8 | 8, 7 | -0.221 | 0.23 | 2.43 | 327 | -1.0 | 655 |

f0 follows the capacitor corner alone: the low corner gives +0.24 to +0.26 % and the high one -0.20 to -0.22 %,
whatever the transistors. The largest hold step, 1.20 mV at sf -40 C, is within the 2 mV of the own row, and the
least non-overlap, 2.31 ns at fs -40 C, lies above ff_cold's 2.18 ns. At 125 C the orbit started at 400 mVpp
settles at 324 to 334 mVpp within the warm-up, as at ss_hot; nothing holds the amplitude yet.

## Budget

doc/budget.md counts the transistors of each part, measures the CPU-s per simulated ms of the core and of a
stand-in of the amplitude loop's logic, and projects CI and the full run.

## Weaknesses

- No amplitude control: the amplitude at the end of a run is what the start and the loop's gain left, 3.9 % below
  the start at tt after 4.4 ms, and at ss_hot the orbit settles at 330 mVpp from the same start.
- VCM sits 3 to 9 mV below VDD/2 at 27 C and moves with temperature and the nfets' Vth; nothing trims it.
- The hold step is a steady 0.4 to 0.8 mV from the switches' charge; no dummy switch cancels it.
- The clock line is nine cells for 2 ns at ff_cold; the ss corner's delays are longer, which only lengthens the
  gap.
- The bench's ringing fix (xmu 0.3) damps the trapezoidal rule. It was checked against Gear and a tighter
  tolerance at tt only.
