# The oscillator core

The core is the switched-capacitor Wien-bridge oscillator of doc/study.md at transistor level, without its
amplitude loop: a band-pass selector of two integrators, a gain stage of two OTAs, the loop input branch, the
switches, a clock generator, the trim bank, the bias sinks and VCM. `bru block wien --ratio 10 --n 3 --trim 4`
writes it from schematics/wien.spice.j2 as three cells, each a netlist of its own in build/spice with the
subcircuits and kit cells that it uses, and `brucell.block("wien", ratio=10, n=3, trim=4)` returns them in memory.
Every part is a subcircuit that the layout will mirror; the layout comes later (brucell:cell:wien). The loop input
branch stands at its mid-code value, 1 U, and nothing holds the amplitude, so only f0 and the trim are judged here
(DR-19).

## Cells

| cell | holds | transistors | MIM units |
|---|---|---|---|
| fsel | both integrators, their OTAs, switches and compensation, the trim bank and its inverters | 174 | 38 |
| wien_core | fsel, the loop input branch, stages A and B, the clock generator, the bias mirror and VCM | 396 | 67 |
| wien | wien_core; the amplitude loop joins it in the next step | 396 | 67 |

fsel is the cell that `bru guard --around fsel --kind ptap` will ring once it has a layout. Its ports are O1 and O2
(the integrators' outputs), S2 (the second integrator's summing node, where the loop input branch of wien_core
joins), TRIM0 to TRIM3, VCM, the eight clock phases, IB1 and IB2 (the OTAs' bias pins), VDD and VSS. The trim sweep,
the loop gain and the check of the f0 fault run on wien_core, and the check of the trim fault on fsel; the osc
bench, which gives the specification's rows, runs on wien.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD | supply | 1.8 V only: at 1.62 V and ss -40 C the switches do not settle and f0 fails the untrimmed limit |
| VSS | supply | ground |
| CLK | in | 100 kHz clock; phase 1 while it is high |
| IBIAS | in | 1 uA into the block from the platform's reference |
| TRIM0 to TRIM3 | in | trim code, TRIM0 its least bit; code 8 is mid |
| VOUT | out | the output, 400 mVpp about VCM, held through both phases |

wien_core and wien have these ports. The state nets that a bench sets with `.ic` are O1 (first integrator), O2
(selector), OA (stage A) and VOUT, nets of wien_core; a bench on wien reaches them through its instance XCORE.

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
as a finger alone would be (sa and sb of a lone finger). The on-resistance peaks at mid-rail and is highest when
cold: 31 kohm at tt and 33 kohm at ss_hot (8 and 18 kohm at 0.55 and 1.25 V there, DC sweep of the gate by
ngspice), and many times that at ss -40 C. The slowest branch is the damping branch, 3 U through two switches. At
ss_hot, 66 kohm x 0.70 pF (3 U at the high capacitor corner) is 46 ns and 0.01 % takes 9.2 time constants, so the
damping branch settles to 0.01 % in 0.43 us of a 5 us phase, and the OTAs set the settling (doc/ota.md: 1.84 us at
most). At ss -40 C it takes most of the phase, so there the switches, not the OTAs, set the settling.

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

IBIAS feeds the diode of a 4:1:1:1:1 nfet mirror drawn by the mirror primitive in units of two fingers of W 2 um,
L 4 um, in the row BAACDAAE with a dummy at each end (18 transistors, the cell mirror_bias of signoff/prims.toml); each
output sinks 0.25 uA out of one OTA's IBIAS pin. It was first four fingers of W 1 um a unit in common centroid with
two dummies a side (36). With its outputs held at 0.74 V, where an OTA's IBIAS pin sits at tt, the outputs read
+0.35, +1.98, +1.98 and +0.35 % against a quarter of the input (+1.45, +1.33, +1.11 and +0.55 % as first drawn);
the outputs stand 0.19 V above the diode, which gives most of it. These are ngspice runs by hand at tt with
signoff's header on the mirror's subcircuit alone (23:43 UTC); the core's runs carry the mirror as drawn.

VCM comes from two nfet diodes in series from VDD to VSS, W 1 um and L 2 um on top, W 1 um and L 8 um below: the
upper one's source sits at VCM, which raises its Vth, so it is the shorter. At 27 C VCM is 0.897, 0.891 and
0.903 V at tt, ss and ff with 1.63, 1.35 and 1.94 uA through the pair. Its output resistance is 1/(gm of the two),
1/(18.1 + 8.8 uS) = 37 kohm at tt, and the bank of 8 U (1.65 pF) holds it against the charge that the switched
branches return at each edge, with a time constant of 61 ns.

A pair of equal pfet diodes on wells of their own was the first choice, since it gives VDD/2 by symmetry. At
Vsg = 0.9 V the kit's pfet_01v8 of L 4 um runs in weak inversion (11 nA at tt), its output resistance was 2.7 Mohm,
and VCM at the read instants spread over 11 mV with the signal.

## The osc bench

brucell/osc.py drives ngspice through its shared library (brucell/ngspice.py), so the netlist is read once and
the whole search is one continuous transient; signoff runs it on wien as the command bench `.venv/bin/python
benches/run.py osc --cell wien` once for each corner and sample. The amplitude, THD and current join it with the
amplitude loop; until then it prints what the freq bench of the core printed, and the locked rows read
osc.f0_err_pct and osc.trim_err_pct.

1. The block starts on the orbit: `.ic` puts O1 at VCM, O2 at VCM + 66.7 mV, OA at VCM - 200 mV and VOUT at
   VCM + 200 mV (400 mVpp), with the trim code at 8.
2. After 10 warm-up clocks it runs ceil(3 / (0.9 f0 T)) clocks, f0 from the trim law at the run's capacitor
   corner: three periods even if f0 is 10 % low. VOUT is read at the end of each phase (4.9 and 9.9 us into each
   clock). f0 comes from brucell/measure.py's sine fit of the phase 2 reads (f0_hz, f0_err_pct against 1591.55 Hz).
3. brucell/trim.py's search predicts the code from the law. Where the predicted code is mid code, the window just
   read stands; otherwise the code is set by `alter` on the TRIM sources, followed by 10 warm-up clocks and a window
   as above. The code beside it is measured only where the predicted code's error exceeds half of the law's step
   toward it, and the nearer of the two is kept. It prints code and trim_err_pct.
4. hold_step_mv is the largest change of VOUT from the end of phase 1 to the end of the phase 2 that holds it, over
   every window. The amplitude at the first and the last window and their drift are printed and not judged
   (DR-19), and so are the VCM ripple (its peak-to-peak over the first window) and the spread of VCM at the read
   instants.

Where VOUT does not oscillate (its fitted fundamental under 1 mV), or is no sine that the fit can follow (the fit
leaves its band, or finds fewer than 8 samples a period), the bench prints f0_hz = 0, f0_err_pct = -100,
trim_f0_hz = 0 and trim_err_pct = -100, says why in a note line of its log, and ends normally, so the rows fail and
a fault is caught. A window that holds fewer than three periods is lengthened by half, twice, and then counts as
dead. tests/test_osc.py runs both cases on stand-ins (tests/cases/wien_dead.spice, whose VOUT sits at VCM, and
wien_nosine.spice, whose VOUT is a square wave of four clocks). A failure of ngspice or of the reading ends the bench
with exit status 1, which voids the run.

The deck sets `.option rshunt=1e15`, so that the DC solution can see the nodes that only capacitors hold, and
`xmu=0.3`. With the trapezoidal rule's default (0.5) ngspice left a ringing of about 0.3 mV from one time step to
the next on every held node. It put up to 2.2 mV into hold_step_mv and moved f0 by -0.37 % at mid code; with
xmu 0.3, and as well with Gear integration or reltol 1e-4, f0 came within 0.03 % of the law and the hold step
settled at a steady 0.6 mV. The check was a fit of the map from one clock's O1 and O2 to the next, run by hand at
tt on 150 clocks.

## Results

From `taskset -c 0,1 signoff run signoff/wien.toml` at commit 155a89c, 23:23 to 23:35 UTC on 2026-12-24, beside the
crossings and other runs on the other cores (SIGNOFF OPEN in 12 min 13 s): every schematic item of f0_untrimmed,
f0_trimmed and their _mc rows met, the goals on hold_step, nonoverlap, trim_lsb and loop_phase met, and both faults
caught by their own checks. The figures of the osc bench:

| figure | tt | ss_hot | ff_cold | sample 1 | sample 2 | sample 3 | limit |
|---|---|---|---|---|---|---|---|
| f0 at code 8, Hz | 1591.85 | 1588.24 | 1595.44 | 1590.56 | 1591.52 | 1592.28 | |
| f0_err_pct | +0.019 | -0.208 | +0.244 | -0.062 | -0.002 | +0.046 | -5 to 5 |
| code, codes measured | 8; 8 | 8; 8 | 8; 8 | 8; 8 | 8; 8 | 8; 8 | |
| trim_err_pct | +0.019 | -0.208 | +0.244 | -0.062 | -0.002 | +0.046 | -1 to 1 |
| hold_step_mv | 0.635 | 0.384 | 0.841 | 0.576 | 0.551 | 0.663 | at most 2 |
| nonoverlap_ns | 4.20 | 8.93 | 3.80 | 4.09 | 4.18 | 4.00 | at least 2 at ff_cold |
| VOUT, first window, mVpp | 401.1 | 330.1 | 402.4 | 403.9 | 411.2 | 402.6 | |
| VCM ripple, mV peak to peak | 23.5 | 20.1 | 22.1 | 23.6 | 24.0 | 23.5 | printed only |
| VCM at the read instants, spread, mV | 1e-5 | 4e-5 | 2e-5 | 1e-5 | 1e-5 | 1e-5 | printed only |
| simulated ms | 2.20 | 2.20 | 2.19 | 2.20 | 2.20 | 2.20 | |
| CPU-s | 70 | 67 | 86 | 87 | 81 | 79 | |

At each corner the block lands within a fifth of a trim step of the target at mid code, so the search measures mid
code alone and the trimmed error equals the untrimmed one; the core of b0d7104 needed a second window at each run
(codes 8 and 9, or 8 and 7), 4.4 ms against 2.2 ms. The OTA in wide fingers moved f0 at tt, ss_hot and ff_cold by
under 0.004 % of f0 against the core of f5ba1d0 (+0.019, -0.208 and +0.241 %). The three samples move f0 by up to
0.11 % from the kit's MIM mismatch; they are not the draws of f5ba1d0, since the OTA's new fingers change the order
of the draws. At ss_hot the orbit started at 400 mVpp settles at 330 mVpp within the warm-up and then holds.

The same bench on the nine-cell clock line (sign-off at 93ff9ee) and on the first drawing of the OTA (CI at
f5ba1d0) gave the same f0, code and hold step at tt, ss_hot and ff_cold within 0.004 % and 0.02 mV.

## The trim sweep

brucell/trimsweep.py runs the osc bench's windows on wien_core, on one continuous run started on the orbit: code 8,
then 0, 1, 2, 4 and 15, each after 10 warm-up clocks and over three periods or more. Each bit's step is f0 with the
bit alone set against f0 at code 0, set beside the same step of the trim law. The own row trim_lsb holds the bit
farthest from the law within 1 % of its step, at tt: the kit's MIM mismatch gives one Ut 0.32 % at 3 sigma and the
larger bits less, and a bit that does nothing reads -100 %.

| figure | bit 0 | bit 1 | bit 2 | bit 3 |
|---|---|---|---|---|
| f0 with the bit alone, Hz | 1716.61 | 1697.00 | 1659.70 | 1591.85 |
| step from code 0, % | -1.1763 | -2.3052 | -4.4522 | -8.3584 |
| step of the trim law, % | -1.1712 | -2.3021 | -4.4522 | -8.3582 |
| step against the law's, % of the step | +0.439 | +0.136 | -0.001 | +0.002 |
| capacitance step against 2^k Ut, % of the step (`make check-trim`) | -0.010 | -0.011 | -0.011 | -0.011 |

f0 at code 0 is 1737.04 Hz (+9.14 %) and at code 15 1490.78 Hz (-6.33 %), so the trim spans -6.3 to +9.1 % about
the target. Run at tt in the sign-off at 155a89c: 12.79 simulated ms, 414 CPU-s (977 on the first drawing of the
OTA). The amplitude falls from 199 to 161 mV peak over the run, because every change of code scales O2 by the ratio
of the old and the new capacitance and nothing restores it. Bit 0 reads 0.005 % of f0 away from the law, which is
more than its mismatch alone allows (W-7). The last line is the check behind the fault trim_switch_open (below): it
measures each bank's capacitance through its switches with the clock stopped and finds every step within 0.011 % of
the kit's law, so the 0.44 % of bit 0 in the sweep does not come from the capacitors, nor from the switches that
connect them. On the behavioural model the bench reads every step within 2e-5 % of the law.

## The loop gain

brucell/loopgain.py breaks the loop at stage A's input. It rewrites wien_core as wien_core_open, whose stage A
takes its input from the port LGIN, while a copy of stage A stays on O2 so the selector keeps its closed-loop load
(its OTA biased by 0.25 uA from the bench). LGIN is VCM plus a sine held for a clock, stepping with CLK's rising
edge, 66.7 mV peak as O2 has on the orbit, its phase continuous from one frequency to the next. The run starts on
the orbit and takes the ratios w/w0 = 0.96 to 1.04 in turn, w0 from the trim law at code 8; each is fitted over one
period after 1.5 periods (2.5 for the first) of settling, the selector's slower pole decaying with 0.42 of a period.
O2 and LGIN are read at the end of phase 2, and the loop gain is the ratio of their phasors at the known frequency,
so the closed loop oscillates where it is exactly 1.

| w/w0 | bench, abs(LG) | bench, phase, deg | model, abs(LG) | model, phase, deg | paper's Table 2, abs(LG) | paper's Table 2, phase, deg |
|---|---|---|---|---|---|---|
| 0.96 | 0.99753 | +1.547 | 0.99766 | +1.550 | 0.99963 | +1.559 |
| 0.98 | 0.99846 | +0.760 | 0.99859 | +0.766 | 0.99991 | +0.772 |
| 1.00 | 0.99920 | -0.009 | 0.99934 | -0.004 | 1.00000 | -0.000 |
| 1.02 | 0.99979 | -0.765 | 0.99992 | -0.759 | 0.99992 | -0.756 |
| 1.04 | 1.00020 | -1.506 | 1.00035 | -1.500 | 0.99966 | -1.498 |

The bench ran on wien_core at tt in the sign-off at 155a89c (8.57 simulated ms, 330 CPU-s; 839 CPU-s on the first
drawing of the OTA at f5ba1d0, whose figures agree with these within 0.001 degree and 6e-5). The model is the
sampled-data map of brucell/sizing/openloop.py with OTAs of 81.6 dB and 3 MHz (`python -m brucell.sizing.openloop`);
the paper's column is the first row of its Table 2 (w0 tau = 0, ideal op-amps), from tests/fixtures. The model's
column was printed on the working tree of f5ba1d0 at 17:00 UTC.

The bench and the model agree within 0.007 degree and 2.5e-4 in magnitude. The phase falls by 0.76 degree for each
0.02 of w/w0, as in the paper, so a degree of phase moves f0 by about 2.6 %. At w0 the bench reads -0.009 degree,
which puts the oscillation 0.02 % below w0: the osc bench finds f0 0.02 % below the law at tt. The own row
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
--n 2 --trim 4 -o build/scratch/ncap2/gds`, then the freq bench (now osc) at tt through a copy of signoff/wien.toml that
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

We ran the osc bench once at each crossing that the specification's ranges allow beyond the CI corners: sf and
fs at -40 and 125 C with the low and the high capacitor corner, ss at -40 C with the low one and ff at 125 C with
the high one. `.venv/bin/python tools/crossings.py --block osc` writes one configuration a crossing into
build/crossings/osc, and each ran as `taskset -c N signoff sim build/crossings/osc/NAME.toml osc --corner NAME
--samples 0 --schematic` on the netlist of commit 155a89c, 23:24 to 23:30 UTC on 2026-12-24, three at a time on
cores 3 to 5 beside the sign-off of the same commit on cores 0 and 1. Every crossing met f0_untrimmed and kept
code 8 after one window.

| process | C | MIM | f0, Hz | f0_err_pct | code | trim_err_pct | hold_step_mv | nonoverlap_ns | VOUT, mVpp | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|
| sf | -40 | low | 1595.7 | +0.262 | 8 | +0.262 | 1.20 | 4.99 | 403 | 93 |
| sf | -40 | high | 1588.3 | -0.202 | 8 | -0.202 | 0.91 | 4.93 | 403 | 90 |
| sf | 125 | low | 1595.4 | +0.245 | 8 | +0.245 | 0.78 | 4.13 | 325 | 77 |
| sf | 125 | high | 1588.1 | -0.215 | 8 | -0.215 | 0.59 | 7.29 | 325 | 76 |
| fs | -40 | low | 1595.6 | +0.257 | 8 | +0.257 | 0.59 | 4.25 | 409 | 74 |
| fs | -40 | high | 1588.3 | -0.205 | 8 | -0.205 | 0.44 | 7.45 | 409 | 71 |
| fs | 125 | low | 1595.6 | +0.257 | 8 | +0.257 | 0.06 | 4.87 | 334 | 84 |
| fs | 125 | high | 1588.3 | -0.206 | 8 | -0.206 | 0.04 | 8.33 | 333 | 69 |
| ss | -40 | low | 1595.6 | +0.256 | 8 | +0.256 | 0.91 | 5.34 | 408 | 90 |
| ff | 125 | high | 1588.0 | -0.222 | 8 | -0.222 | 0.22 | 6.65 | 328 | 84 |

f0 follows the capacitor corner alone: the low corner gives +0.25 to +0.26 % and the high one -0.20 to -0.22 %,
whatever the transistors. The largest hold step, 1.20 mV at sf -40 C, is within the 2 mV of the own row, and the
least non-overlap, 4.13 ns at sf 125 C, lies above ff_cold's. At 125 C the orbit started at 400 mVpp settles at
325 to 334 mVpp within the warm-up, as at ss_hot; nothing holds the amplitude yet. The same crossings on the first
drawing of the OTA (commit f5ba1d0) gave f0 within 0.003 % and hold steps within 0.02 mV of these.

Not run at the crossings: the trim sweep and the loop gain, which run at tt only, and the Monte Carlo samples.

## Faults

Two faults of the specification are planted on the core's schematic, each a patch of schematics/wien.spice.j2 in
tests/faults that opens with the words that it is a deliberate test bug, after which signoff rebuilds the netlists.
signoff runs a fault's simulations one at a time after the spec, and a whole row re-simulated takes too long for CI
(dropped_int_unit took 24 minutes at f5ba1d0), so each fault has two entries in signoff/wien.toml: one that gates CI
and runs the project's smallest own check at tt on the schematic, twice (clean, then faulted), and one with
release = true that runs the row itself.

| fault | patch | CI: own check | at a release |
|---|---|---|---|
| dropped_int_unit | the first integrator keeps 9 of its 10 integrating units | `make check-f0`: f0 of wien_core at mid code against f0_untrimmed's limits | dropped_int_unit_row: f0_untrimmed on the schematic, every CI corner |
| trim_switch_open | the switch that puts bit 0's bank on O2 never closes | `make check-trim`: each bit's capacitance in fsel against trim_lsb's limits | trim_switch_open_sweep: the trim sweep at tt held to trim_lsb (`make check-trimsweep`) |

Both checks are brucell/checks.py, which reads the row's limits from signoff/wien.toml and the locked file it
includes, prints its figures as 'name = number', names each figure that misses, and exits 1 on a miss and 2 when it
cannot run (a missing netlist or row, an error of ngspice, a garbled figure).

- check-f0 starts wien_core on the orbit at mid code, as the osc bench does, and after 10 warm-up clocks fits 64
  held values of VOUT (about one period) by second-order linear prediction (measure.short_f0), which needs no three
  periods as the sine fit does: 0.74 simulated ms. A dead VOUT or one that is no sine gives f0 0, -100 %.
- check-trim runs fsel alone with its clock stopped (every phase off, so only the integrating capacitor and the
  trim banks stand between S2 and O2), 1 GOhm from O2 to S2 for the operating point, 1 A of AC into S2 at 1 kHz,
  and reads the capacitance from S2 to O2 as the imaginary part of the admittance over 2 pi f, at codes 0, 1, 2, 4
  and 8. Each bit's error is its step against 2^k Ut of the kit's law, in % of the step, the figure that trim_lsb
  holds. At 1 kHz the 30 kohm of a switch with 8 Ut puts 6e-5 of error in, and the resistor's conductance falls out
  of the imaginary part.

From the sign-off at 155a89c (faults stage, 67 s on 2 cores for both checks twice):

| check | clean | faulted | signoff's figure of the same quantity, clean | CPU-s a run |
|---|---|---|---|---|
| check-f0, f0_err_pct | +0.0197 | +5.4429, caught (limit 5) | osc.f0_err_pct at tt: +0.0189 | 31 |
| check-trim, bit 0 to 3, % of the step | -0.010, -0.011, -0.011, -0.011 | -100.01 for bit 0, caught; bits 1 to 3 as clean | trimsweep's bit errors at tt: +0.439, +0.136, -0.001, +0.002 | 3 |

check-f0 and the osc bench agree within 8e-6 of f0, and by hand the check's f0 follows the trim law within
0.02 %. check-trim finds the capacitances on the kit's law (at code 0 it reads 1112.75 fF, against 5 U + 2 Ut =
1112.67 fF by hand), while the trim sweep reads bit 0 and bit 1 0.44 and 0.14 % of their steps off; the check holds
each bit to the same limits as the row, and the two differ by what W-7 leaves untraced. At the release entries the
study gives +5.14 to +5.63 % for the dropped unit at the CI corners; the least margin over the row's 5 % is 0.20 % at
ss_hot.

## Budget

doc/budget.md counts the transistors of each part, measures the CPU-s per simulated ms of the core and of stand-ins
of the amplitude loop, and gives every CI item its own line.

## Weaknesses

- No amplitude control: the amplitude at the end of a run is what the start and the loop's gain left, and at ss_hot
  the orbit settles at 330 mVpp from the same start.
- VCM sits 3 to 9 mV below VDD/2 at 27 C and moves with temperature and the nfets' Vth; nothing trims it.
- The hold step is a steady 0.4 to 0.8 mV from the switches' charge; no dummy switch cancels it.
- The clock line's loaded inverter rises slower than it falls, so the gap after CLK rises sets the non-overlap:
  3.80 ns at ff_cold against 8.9 ns at ss_hot.
- Bit 0 of the trim reads 0.44 % of its step off the law at tt in the trim sweep, and 0.01 % in the capacitance
  check, so the cause lies in the sweep's dynamics, not traced further (W-7).
- The loop gain bench rewrites the top subcircuit by its instance names; an extracted netlist, which is flat, will
  need the break drawn as a labelled net.
- check-f0 fits one period by linear prediction, which harmonics pull: a third harmonic at -40 dBc would move it by up
  to 0.3 % (brucell/measure.py). The core's VOUT agrees with the osc bench's sine fit within 8e-6, so its harmonics are
  far below that, but the check's margin on the fault at ss_hot (0.20 %) is not its margin at tt, where it runs.
- The bench's ringing fix (xmu 0.3) damps the trapezoidal rule. It was checked against Gear and a tighter
  tolerance at tt only.
