ota_settle: a step of 0.35 V at the OTA's output in each closed-loop SC position, both senses
* Stage A in phase 1 (feedback factor 0.25): 2 U feedback, 6 U in, stage B's 2 U input as load.
* Second integrator in phase 1 (0.83): 7 U integrating and 3 U damping as 10 U feedback, its
* input and loop-input units as 2 U in, stage A's 6 U of input as load.
* First integrator in phase 2 (0.91) and stage B in phase 1 (0.5), each with the 1 U of
* compensation that the block draws at its output.
* Each OTA starts in unity feedback through a reset switch across its feedback, which opens
* 3 ns (the non-overlap) before its input steps at t0 = 1 us; the input step is sized for an
* output step of 0.35 V, to the swing's end, up in one copy and down in the other.
* settle_us: from t0 to the last time OUT stands more than 0.05 % of the step (175 uV) from its
* value 20 us later; printed once a copy, so that each of the eight is judged.

.param vcm=0.9 ibias=0.25u step=0.35
.model reset sw vt=0.9 vh=0.1 ron=100 roff=1e15
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
* the reset opens at 0.997 us
vrst rst 0 pwl(0 1.8 0.996u 1.8 0.997u 0)

* stage A, up and down
xau cm snau oau vdd 0 biau ota
ibau biau 0 {ibias}
vinau inau 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm - step/3})
sau oau snau rst 0 reset
xau_f1 oau snau sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xau_f2 oau snau sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xau_i1 inau snau sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xau_i2 inau snau sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xau_i3 inau snau sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xau_i4 inau snau sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xau_i5 inau snau sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xau_i6 inau snau sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xau_l1 oau 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xau_l2 oau 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xad cm snad oad vdd 0 biad ota
ibad biad 0 {ibias}
vinad inad 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm + step/3})
sad oad snad rst 0 reset
xad_f1 oad snad sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xad_f2 oad snad sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xad_i1 inad snad sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xad_i2 inad snad sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xad_i3 inad snad sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xad_i4 inad snad sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xad_i5 inad snad sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xad_i6 inad snad sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xad_l1 oad 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xad_l2 oad 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* second integrator, up and down
xiu cm sniu oiu vdd 0 biiu ota
ibiu biiu 0 {ibias}
viniu iniu 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm - 5*step})
siu oiu sniu rst 0 reset
xiu_f1 oiu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_f2 oiu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_f3 oiu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_f4 oiu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_f5 oiu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_f6 oiu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_f7 oiu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_f8 oiu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_f9 oiu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_f10 oiu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_i1 iniu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_i2 iniu sniu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_l1 oiu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_l2 oiu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_l3 oiu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_l4 oiu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_l5 oiu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xiu_l6 oiu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xid cm snid oid vdd 0 biid ota
ibid biid 0 {ibias}
vinid inid 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm + 5*step})
sid oid snid rst 0 reset
xid_f1 oid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_f2 oid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_f3 oid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_f4 oid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_f5 oid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_f6 oid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_f7 oid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_f8 oid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_f9 oid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_f10 oid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_i1 inid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_i2 inid snid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_l1 oid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_l2 oid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_l3 oid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_l4 oid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_l5 oid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid_l6 oid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* first integrator, up and down: 10 U feedback, 1 U in, 2 U load with its compensation unit
xi1u cm sni1u oi1u vdd 0 bii1u ota
ibi1u bii1u 0 {ibias}
vini1u ini1u 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm - 10*step})
si1u oi1u sni1u rst 0 reset
xi1u_f1 oi1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_f2 oi1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_f3 oi1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_f4 oi1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_f5 oi1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_f6 oi1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_f7 oi1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_f8 oi1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_f9 oi1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_f10 oi1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_i1 ini1u sni1u sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_l1 oi1u 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1u_l2 oi1u 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xi1d cm sni1d oi1d vdd 0 bii1d ota
ibi1d bii1d 0 {ibias}
vini1d ini1d 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm + 10*step})
si1d oi1d sni1d rst 0 reset
xi1d_f1 oi1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_f2 oi1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_f3 oi1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_f4 oi1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_f5 oi1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_f6 oi1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_f7 oi1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_f8 oi1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_f9 oi1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_f10 oi1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_i1 ini1d sni1d sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_l1 oi1d 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1d_l2 oi1d 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* stage B, up and down: 2 U feedback, 2 U in, 1 U of compensation as load
xbu cm snbu obu vdd 0 bibu ota
ibbu bibu 0 {ibias}
vinbu inbu 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm - 1*step})
sbu obu snbu rst 0 reset
xbu_f1 obu snbu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbu_f2 obu snbu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbu_i1 inbu snbu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbu_i2 inbu snbu sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbu_l1 obu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xbd cm snbd obd vdd 0 bibd ota
ibbd bibd 0 {ibias}
vinbd inbd 0 pwl(0 {vcm} 1u {vcm} 1.001u {vcm + 1*step})
sbd obd snbd rst 0 reset
xbd_f1 obd snbd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbd_f2 obd snbd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbd_i1 inbd snbd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbd_i2 inbd snbd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbd_l1 obd 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1
tran 20n 21u
foreach out oau oad oiu oid oi1u oi1d obu obd
  meas tran final find v($out) at=21u
  let error = abs(v($out) - final)
  meas tran last when error=175e-6 fall=last
  let settle_us = (last - 1e-6)*1e6
  let moved_mv = 1000*(final - v($out)[0])
  echo "settle_us = $&settle_us"
  echo "step_mv_$out = $&moved_mv"
end
.endc

.end
