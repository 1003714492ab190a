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
| clock line | load of the first inverter, DR to VSS | 7 U | DR |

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

The line was first nine clkdlybuf4s50_1 in a row (commit 93ff9ee). Each of their 36 inner stages switches in turn at every edge, and ngspice took 80 of
its 105 time points a clock within 50 ns of the two edges: the core cost 142 CPU-s per simulated ms at tt. A line
of one cell and the loaded inverter switches twice an edge, and the core costs 77 CPU-s per ms (doc/budget.md),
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

From the sign-off of signoff/wien.toml in CI on a fresh clone of commit f5ba1d0 (`taskset -c 2,3 bash .ci/run`,
17:15 UTC on 2026-12-24, beside a second CI and the crossings on the other cores): every schematic item of
f0_untrimmed, f0_trimmed and their _mc rows met and the goals on hold_step, nonoverlap, trim_lsb and loop_phase
met. The figures of the freq bench:

| figure | tt | ss_hot | ff_cold | sample 1 | sample 2 | sample 3 | limit |
|---|---|---|---|---|---|---|---|
| f0 at code 8, Hz | 1591.85 | 1588.24 | 1595.39 | 1590.23 | 1592.53 | 1591.78 | |
| f0_err_pct | +0.019 | -0.208 | +0.241 | -0.083 | +0.062 | +0.014 | -5 to 5 |
| code | 8 | 8 | 8 | 8 | 8 | 8 | |
| codes measured | 8, 9 | 8, 7 | 8, 9 | 8, 7 | 8, 9 | 8, 9 | |
| trim_err_pct | +0.019 | -0.208 | +0.241 | -0.083 | +0.062 | +0.014 | -1 to 1 |
| hold_step_mv | 0.635 | 0.395 | 0.841 | 0.620 | 0.592 | 0.631 | at most 2 |
| nonoverlap_ns | 4.20 | 8.93 | 3.80 | 4.08 | 4.18 | 4.00 | at least 2 at ff_cold |
| VOUT, first window, mVpp | 400.9 | 329.8 | 402.1 | 406.0 | 420.5 | 426.7 | |
| amplitude drift over the run, % | -3.9 | +0.05 | -4.7 | -0.1 | -5.0 | -6.4 | printed only |
| VCM ripple, mV peak to peak | 23.7 | 20.1 | 22.2 | 23.5 | 24.5 | 24.6 | printed only |
| VCM at the read instants, spread, mV | 2e-5 | 5e-5 | 2e-5 | 2e-5 | 1e-5 | 2e-5 | printed only |
| simulated ms | 4.42 | 4.38 | 4.40 | 4.38 | 4.42 | 4.42 | |
| CPU-s | 329 | 306 | 309 | 324 | 348 | 328 | |

At each corner the block lands within a third of a trim step of the target at mid code, so the search keeps code
8, and the trimmed error equals the untrimmed one. f0 steps by -0.99 % from code 8 to 9 and by +1.03 % from 8 to 7,
as the law gives. The three samples move f0 by up to 0.15 % from the kit's MIM mismatch; the OTAs' offsets shift
only the DC levels. At ss_hot the orbit started at 400 mVpp settles at 330 mVpp within the warm-up and then holds;
at tt and ff_cold it decays by 4 to 5 % over the run, the finite OTA gain's damping.

The same bench on the nine-cell clock line (sign-off at 93ff9ee, 15:23 to 15:55 UTC, and CI at 45e3ace) gave the
same f0, code and hold step at tt, ss_hot and ff_cold to the digits above, non-overlaps of 2.52, 2.83 and 2.18 ns,
and 484 to 773 CPU-s a run. The samples differ because the clock line's seven MIM units draw mismatch of their
own, which moves the draws of every later capacitor.

## The trim sweep

brucell/trimsweep.py runs the freq bench's windows on one continuous run started on the orbit: code 8, then 0, 1,
2, 4 and 15, each after 10 warm-up clocks and over three periods or more. Each bit's step is f0 with the bit alone
set against f0 at code 0, set beside the same step of the trim law. The own row trim_lsb holds the bit farthest
from the law within 1 % of its step, at tt: the kit's MIM mismatch gives one Ut 0.32 % at 3 sigma and the larger
bits less, and a bit that does nothing reads -100 %.

| figure | bit 0 | bit 1 | bit 2 | bit 3 |
|---|---|---|---|---|
| f0 with the bit alone, Hz | 1716.59 | 1696.98 | 1659.68 | 1591.85 |
| step from code 0, % | -1.1764 | -2.3055 | -4.4528 | -8.3579 |
| step of the trim law, % | -1.1712 | -2.3021 | -4.4522 | -8.3582 |
| step against the law's, % of the step | +0.445 | +0.148 | +0.014 | -0.004 |

f0 at code 0 is 1737.03 Hz (+9.14 %) and at code 15 1490.78 Hz (-6.33 %), so the trim spans -6.3 to +9.1 % about
the target. Run at tt in the same CI run: 12.79 simulated ms, 977 CPU-s. The amplitude falls from 199 to 160 mV
peak over the run, because every change of code scales O2 by the ratio of the old and the new capacitance and
nothing restores it. Bit 0 reads 0.005 % of f0 away from the law, which is more than its mismatch alone allows
(W-7). On the behavioural model the bench reads every step within 2e-5 % of the law.

## The loop gain

brucell/loopgain.py breaks the loop at stage A's input. It rewrites the block's top as wien_open, whose stage A
takes its input from the port LGIN, while a copy of stage A stays on O2 so the selector keeps its closed-loop load
(its OTA biased by 0.25 uA from the bench). LGIN is VCM plus a sine held for a clock, stepping with CLK's rising
edge, 66.7 mV peak as O2 has on the orbit, its phase continuous from one frequency to the next. The run starts on
the orbit and takes the ratios w/w0 = 0.96 to 1.04 in turn, w0 from the trim law at code 8; each is fitted over one
period after 1.5 periods (2.5 for the first) of settling, the selector's slower pole decaying with 0.42 of a period.
O2 and LGIN are read at the end of phase 2, and the loop gain is the ratio of their phasors at the known frequency,
so the closed loop oscillates where it is exactly 1.

| w/w0 | bench, abs(LG) | bench, phase, deg | model, abs(LG) | model, phase, deg | paper's Table 2, abs(LG) | paper's Table 2, phase, deg |
|---|---|---|---|---|---|---|
| 0.96 | 0.99748 | +1.547 | 0.99766 | +1.550 | 0.99963 | +1.559 |
| 0.98 | 0.99841 | +0.760 | 0.99859 | +0.766 | 0.99991 | +0.772 |
| 1.00 | 0.99915 | -0.010 | 0.99934 | -0.004 | 1.00000 | -0.000 |
| 1.02 | 0.99973 | -0.765 | 0.99992 | -0.759 | 0.99992 | -0.756 |
| 1.04 | 1.00015 | -1.507 | 1.00035 | -1.500 | 0.99966 | -1.498 |

The bench ran at tt in the CI run at f5ba1d0 (8.57 simulated ms, 839 CPU-s). The model is the sampled-data map of
brucell/sizing/openloop.py with OTAs of 81.6 dB and 3 MHz (`python -m brucell.sizing.openloop`); the paper's
column is the first row of its Table 2 (w0 tau = 0, ideal op-amps), from tests/fixtures. The model's column was
printed on the working tree of f5ba1d0 at 17:00 UTC.

The bench and the model agree within 0.007 degree and 2e-4 in magnitude. The phase falls by 0.76 degree for each
0.02 of w/w0, as in the paper, so a degree of phase moves f0 by about 2.6 %. At w0 the bench reads -0.010 degree,
which puts the oscillation 0.03 % below w0: the freq bench finds f0 0.02 % below the law at tt. The own row
loop_phase holds the phase at w0 within 1 degree either way.

The magnitudes differ from the paper's in kind. The paper's row is its continuous selector at w0T = 1e-5, so abs(LG)
falls with the square of the detuning on both sides of w0. In the switched-capacitor selector the loop input is
sampled half a clock before the damping branch that cancels it acts, which at w0T = 0.1 gives abs(LG) a term of the
first order in the detuning, 1.3e-3 below 1 at 0.96 and 1.4e-3 above at 1.04, zero at w0. The OTAs' finite gain
takes a further 7e-4 off at every point; the ideal model reads 1 at w0. The phases of model and paper agree within
0.005 degree for ideal op-amps; the selector's sine terms of order (w0T)^2/6 and w0T of 0.10004 at code 8 account
for the rest.

## N = 2 on the core

The fault n_cap_2 waits for the amplitude loop (DR-19). We ran the core once with N = 2: `bru block wien --ratio 10
--n 2 --trim 4 -o build/scratch/ncap2/gds`, then the freq bench at tt through a copy of signoff/wien.toml that
points at that netlist (`taskset -c 5 signoff sim build/scratch/ncap2/n2.toml freq --corner tt --samples 0
--schematic`), on the template of commit e047873, 17:02 UTC.

| figure | N = 3 | N = 2 |
|---|---|---|
| f0 at code 8, % | +0.019 | -4.517 |
| code found, trim_err_pct | 8, +0.019 | 3, -0.018 |
| VOUT, first window, mVpp | 400.9 | 385.1 |
| amplitude, first to last window, mV peak | 199 to 192 | 182 to 102 |
| simulated ms | 4.42 | 8.47 |

At N = 2 the loop still oscillates at f0 4.5 % low, close to the study's -4.6 %, and the trim brings it to
-0.02 %. With no amplitude loop the amplitude falls by 44 % in 8.5 ms, since the gain stage's lag no longer
balances the loop. Whether the amplitude loop holds it, as the study finds, is decided in the amplitude loop's
step; the fault stays listed until then.

## Hand figures at tt

Simulated figures are those of the CI run at f5ba1d0 (section Results) unless the row names another run.

| figure | by hand | simulated | note |
|---|---|---|---|
| f0 at code 8 | trim law: 1592.16 Hz (+0.038 %) | 1591.85 Hz (+0.019 %) | the OTAs' finite gain: VOUT/O2 is 2.9987 |
| f0 at code 8, ss_hot | 1588.50 Hz (-0.192 %) | 1588.24 Hz (-0.208 %) | |
| f0 at code 8, ff_cold | 1595.87 Hz (+0.272 %) | 1595.39 Hz (+0.241 %) | |
| f0 step from code 8 to 9 | 1592.16 to 1576.45 Hz, -0.99 % | 1591.85 to 1576.05 Hz, -0.99 % | |
| charge of one switch opening | Cox W L (V - Vt) for each device, 0.16 fC of electrons and 0.13 fC of holes at 0.9 V, half of each to a side: 0.015 fC net, the gate's overlap charges cancelling | -0.10 fC onto 206 fF (one gate, 100 ps edges, a deck run by hand on 2026-12-24 and not kept) | the hand figure leaves out the edges' speed, which decides the split |
| hold step | two top-plate switches of stage B into its 1 U hold capacitor: 2 x 0.10 fC / 206 fF = 1.0 mV, less stage A's step passed through stage B | 0.63 mV, nearly constant over the period | a step of the DC level: the difference of the two reads moves by 0.1 mV over a period |
| VCM ripple | the largest branch returns 3 U x 67 mV = 41 fC to VCM at a phase edge: 25 mV on 1.65 pF | 23.7 mV peak to peak, 2e-5 mV at the read instants | recovered in 61 ns |
| non-overlap, tt | after CLK rises, 7 U (1.44 pF) pulled to VDD/2 by inv_1's nfet, 262 uA at 0.9 V (ngspice DC of one inv_1 with tools/budget.py's tt header, by hand, not kept): 4.9 ns, high since the current is larger early in the fall | 4.20 ns | the fall sets it; the rise, through the pfet's 110 uA, gives 12 ns |

## Crossings outside CI

We ran the freq bench once at each crossing that the specification's ranges allow beyond the CI corners: sf and
fs at -40 and 125 C with the low and the high capacitor corner, ss at -40 C with the low one and ff at 125 C with
the high one. `.venv/bin/python tools/crossings.py` writes one configuration a crossing into build/crossings, and
each ran as `taskset -c N signoff sim build/crossings/NAME.toml freq --corner NAME --samples 0 --schematic` on the
netlist of commit f5ba1d0 (the clock line of one cell and 7 U), 17:15 to 17:32 UTC on 2026-12-24, four at a time
on cores 4 to 7 beside two CI runs on cores 0 to 3. Every crossing met f0_untrimmed and kept code 8.

| process | C | MIM | f0, Hz | f0_err_pct | code | codes measured | trim_err_pct | hold_step_mv | nonoverlap_ns | VOUT, mVpp | drift, % | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf | -40 | low | 1595.7 | +0.259 | 8 | 8, 9 | +0.259 | 1.20 | 4.99 | 402 | -3.7 | 359 |
| sf | -40 | high | 1588.3 | -0.204 | 8 | 8, 7 | -0.204 | 0.94 | 4.92 | 403 | +0.1 | 383 |
| sf | 125 | low | 1595.4 | +0.244 | 8 | 8, 9 | +0.244 | 0.78 | 4.13 | 324 | -4.0 | 297 |
| sf | 125 | high | 1588.1 | -0.216 | 8 | 8, 7 | -0.216 | 0.61 | 7.30 | 325 | -0.4 | 322 |
| fs | -40 | low | 1595.6 | +0.257 | 8 | 8, 9 | +0.257 | 0.59 | 4.25 | 408 | -4.0 | 305 |
| fs | -40 | high | 1588.3 | -0.207 | 8 | 8, 7 | -0.207 | 0.46 | 7.45 | 409 | -0.1 | 300 |
| fs | 125 | low | 1595.6 | +0.256 | 8 | 8, 9 | +0.256 | 0.06 | 4.87 | 334 | -3.4 | 283 |
| fs | 125 | high | 1588.3 | -0.206 | 8 | 8, 7 | -0.206 | 0.05 | 8.34 | 333 | -0.1 | 305 |
| ss | -40 | low | 1595.6 | +0.254 | 8 | 8, 9 | +0.254 | 0.91 | 5.34 | 408 | -3.8 | 316 |
| ff | 125 | high | 1588.0 | -0.223 | 8 | 8, 7 | -0.223 | 0.23 | 6.66 | 327 | -0.9 | 305 |

f0 follows the capacitor corner alone: the low corner gives +0.24 to +0.26 % and the high one -0.20 to -0.22 %,
whatever the transistors. The largest hold step, 1.20 mV at sf -40 C, is within the 2 mV of the own row, and the
least non-overlap, 4.13 ns at sf 125 C, lies above ff_cold's. At 125 C the orbit started at 400 mVpp settles at
324 to 334 mVpp within the warm-up, as at ss_hot; nothing holds the amplitude yet.

The same ten runs on the nine-cell clock line of commit 93ff9ee (16:15 to 16:39 UTC) gave f0 within 0.004 % and
hold steps within 0.06 mV of these, with non-overlaps of 2.31 to 2.89 ns and 496 to 820 CPU-s a run.

Not run at the crossings: the trim sweep and the loop gain, which run at tt only, and the Monte Carlo samples.

## Faults

Two faults of the specification are planted on the core's schematic, each a patch of schematics/wien.spice.j2 in
tests/faults that opens with the words that it is a deliberate test bug, after which signoff rebuilds the netlist.

| fault | patch | caught by | result |
|---|---|---|---|
| dropped_int_unit | the first integrator keeps 9 of its 10 integrating units | f0_untrimmed on the schematic, every CI corner | +5.44, +5.20 and +5.68 % at tt, ss_hot and ff_cold (CI at f5ba1d0, and the same at ea21a9d with --release) |
| trim_switch_open | the switch that puts bit 0's bank on O2 never closes | tools/trimcheck.py, the trim sweep at tt held to trim_lsb's limits | bit 0 steps -99.7 % off the law, bits 1 to 3 within 0.1 % (`signoff run signoff/wien.toml --release` at ea21a9d) |

The study gives +5.14 to +5.63 % for the dropped unit; the least margin over the row's 5 % is 0.20 % at ss_hot.
A goal cannot catch a fault, and trim_lsb is judged by a goal while the block has no layout, so
trim_switch_open runs the own check behind that row (`make check-trim`), which reads the row's limits from
signoff/wien.toml and names each bit whose step misses them. signoff runs a fault's simulations one at a time
after the spec, 24 minutes for dropped_int_unit, so both faults run with `signoff run signoff/wien.toml
--release` and not in CI (doc/budget.md).

## Budget

doc/budget.md counts the transistors of each part, measures the CPU-s per simulated ms of the core and of a
stand-in of the amplitude loop's logic, and projects CI and the full run. The core costs 77 CPU-s per simulated
ms at tt with the present clock line, against 142 with the nine-cell one.

## Weaknesses

- No amplitude control: the amplitude at the end of a run is what the start and the loop's gain left, 3.9 % below
  the start at tt after 4.4 ms, and at ss_hot the orbit settles at 330 mVpp from the same start.
- VCM sits 3 to 9 mV below VDD/2 at 27 C and moves with temperature and the nfets' Vth; nothing trims it.
- The hold step is a steady 0.4 to 0.8 mV from the switches' charge; no dummy switch cancels it.
- The clock line's loaded inverter rises slower than it falls, so the gap after CLK rises sets the non-overlap:
  3.80 ns at ff_cold against 8.9 ns at ss_hot.
- Bit 0 of the trim reads 0.45 % of its step off the law at tt, cause not traced (W-7).
- The loop gain bench rewrites the top subcircuit by its instance names; an extracted netlist, which is flat, will
  need the break drawn as a labelled net.
- The two faults run only with --release, not in CI.
- The bench's ringing fix (xmu 0.3) damps the trapezoidal rule. It was checked against Gear and a tighter
  tolerance at tt only.
