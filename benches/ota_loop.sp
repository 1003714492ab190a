ota_loop: loop gain of the OTA in each SC position, its crossover and phase margin
* Each position is one OTA with the study's capacitors as kit MIM units (doc/ota.md): a load to
* ground at OUT, the feedback from OUT to the summing node SN, and the other capacitors of SN to
* ground. The first integrator and stage B carry 1 U of compensation at their outputs, which
* the block draws. The loop is broken at INN, which a DC servo holds (OUT - INN held at 0
* through 1e9 H into 1 F); INP takes the AC drive, so V(SN) is the loop gain. The OTA's own input
* capacitance is not on SN, which leaves the feedback factor 4 % high or less (63 fF a side
* against 0.4 pF or more on SN).
* loop_crossover_mhz and phase_margin_deg: printed once a position, each judged.

.param vcm=0.9 ibias=0.25u

vdd vdd 0 {vdd}

* stage A in phase 1: stage B's two input units; 1 U held and 1 U switched back; 3 U capacitive input and 3 U switched in
xa inpa inna outa vdd 0 biasa ota
iba biasa 0 {ibias}
vina inpa 0 dc {vcm} ac 1
lfa outa inna 1e9
cfa inna 0 1
xca1 outa 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca2 outa 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca3 outa sna sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca4 outa sna sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca5 sna 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca6 sna 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca7 sna 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca8 sna 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca9 sna 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xca10 sna 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
ra sna 0 1e12

* second integrator in phase 1: stage A's six input units; 7 U integrating and 3 U damping; its input unit and the loop input unit
xi2 inpi2 inni2 outi2 vdd 0 biasi2 ota
ibi2 biasi2 0 {ibias}
vini2 inpi2 0 dc {vcm} ac 1
lfi2 outi2 inni2 1e9
cfi2 inni2 0 1
xci21 outi2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci22 outi2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci23 outi2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci24 outi2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci25 outi2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci26 outi2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci27 outi2 sni2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci28 outi2 sni2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci29 outi2 sni2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci210 outi2 sni2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci211 outi2 sni2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci212 outi2 sni2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci213 outi2 sni2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci214 outi2 sni2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci215 outi2 sni2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci216 outi2 sni2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci217 sni2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci218 sni2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
ri2 sni2 0 1e12

* first integrator in phase 2: the second integrator's input unit, sampling, and 1 U of compensation; 10 U integrating; its input unit
xi1 inpi1 inni1 outi1 vdd 0 biasi1 ota
ibi1 biasi1 0 {ibias}
vini1 inpi1 0 dc {vcm} ac 1
lfi1 outi1 inni1 1e9
cfi1 inni1 0 1
xci11 outi1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci12 outi1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci13 outi1 sni1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci14 outi1 sni1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci15 outi1 sni1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci16 outi1 sni1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci17 outi1 sni1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci18 outi1 sni1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci19 outi1 sni1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci110 outi1 sni1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci111 outi1 sni1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci112 outi1 sni1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci113 sni1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
ri1 sni1 0 1e12

* stage B in phase 1: 1 U of compensation (the loop input samples VOUT in phase 2); 1 U held and 1 U switched back; 1 U capacitive input and 1 U switched in
xb inpb innb outb vdd 0 biasb ota
ibb biasb 0 {ibias}
vinb inpb 0 dc {vcm} ac 1
lfb outb innb 1e9
cfb innb 0 1
xcb1 outb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb2 outb snb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb3 outb snb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb4 snb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb5 snb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
rb snb 0 1e12

.control
set num_threads=1
ac dec 50 1 1e9
meas ac cross_a when vdb(sna)=0
let phase_a = 180/pi*cph(v(sna))
meas ac phase_at_a find phase_a at=cross_a
let loop_crossover_mhz = cross_a/1e6
let phase_margin_deg = 180 + phase_at_a
echo "position a"
echo "loop_crossover_mhz = $&loop_crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
meas ac cross_i2 when vdb(sni2)=0
let phase_i2 = 180/pi*cph(v(sni2))
meas ac phase_at_i2 find phase_i2 at=cross_i2
let loop_crossover_mhz = cross_i2/1e6
let phase_margin_deg = 180 + phase_at_i2
echo "position i2"
echo "loop_crossover_mhz = $&loop_crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
meas ac cross_i1 when vdb(sni1)=0
let phase_i1 = 180/pi*cph(v(sni1))
meas ac phase_at_i1 find phase_i1 at=cross_i1
let loop_crossover_mhz = cross_i1/1e6
let phase_margin_deg = 180 + phase_at_i1
echo "position i1"
echo "loop_crossover_mhz = $&loop_crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
meas ac cross_b when vdb(snb)=0
let phase_b = 180/pi*cph(v(snb))
meas ac phase_at_b find phase_b at=cross_b
let loop_crossover_mhz = cross_b/1e6
let phase_margin_deg = 180 + phase_at_b
echo "position b"
echo "loop_crossover_mhz = $&loop_crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
