pair_offset: input-referred offset of the nfet pairs pair and pair_ota, DC null loop
* Each pair sits as in an OTA: 5 uA tail, VCM 0.9 V, drains held at 1.2 V, body at 0 V.
* A loop drives GB until the two drain currents are equal.
* vos_mv (pair) and vos_ota_mv (pair_ota) = V(GB) - VCM at balance, with GA at VCM: positive when side A is the stronger.

.param vcm=0.9 vd=1.2 itail=5u trim=0
* loop gain in V/A: with gm about 55 uS a side, 1e9 V/A leaves a residual of 2e-5 of vos.
* The sense shows at low gain: with trim=1m, kloop=1e5 reads 0.85 mV (negative), -1e5 reads 1.22 mV.
.param kloop=1e9

xdut da db ga gb s 0 pair

vcm cm 0 {vcm}
* a known shift of GA, 0 in the signed-off run; trim=1m must move vos_mv by +1 mV
vtrim ga cm {trim}

* drains held fixed; i(vda) is minus the drain current of side A
vda da 0 {vd}
vdb db 0 {vd}

itail s 0 {itail}

* more current in A must raise GB: V(GB) = VCM + kloop*(IdA - IdB), negative feedback
bloop gb cm v = {kloop}*(i(vdb) - i(vda))

* the balanced row, on a loop of its own
xota da2 db2 ga2 gb2 s2 0 pair_ota
vtrim2 ga2 cm {trim}
vda2 da2 0 {vd}
vdb2 db2 0 {vd}
itail2 s2 0 {itail}
bloop2 gb2 cm v = {kloop}*(i(vdb2) - i(vda2))

.control
set num_threads=1
op
let ida = -i(vda)
let vos_mv = 1000*(v(gb) - v(cm))
let ida_ua = 1e6*ida
let vs_v = v(s)
let vos_ota_mv = 1000*(v(gb2) - v(cm))
echo "vos_mv = $&vos_mv"
echo "vos_ota_mv = $&vos_ota_mv"
echo "ida_ua = $&ida_ua"
echo "vs_v = $&vs_v"
.endc

.end
