ota_dc: offset and supply current of one OTA in unity feedback at VCM
* vos_mv: V(OUT) - VCM with OUT tied to INN and INP at VCM, the input offset at the output's
* VCM; the gain (over 80 dB) turns the few mV that OUT stands off VCM into under 1 uV of input.
* Positive when OUT sits high.
* idd_ua: the current from VDD into the OTA. IBIAS's unit is drawn from VDD through the OTA's
* own diode and sunk by the block's bias mirror, so it is in idd_ua; the 1 uA into the block's
* master diode comes from the platform's reference, not from VDD.

.param vcm=0.9 ibias=0.25u

xdut cm out out vdd 0 ibias ota
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ibias ibias 0 {ibias}

.control
set num_threads=1
op
let vos_mv = 1000*(v(out) - v(cm))
let idd_ua = -1e6*i(vdd)
echo "vos_mv = $&vos_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
