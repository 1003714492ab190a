mirror_ratio: output ratio errors of the 1:2:2 pfet mirror
* IN is sunk by an ideal 10 uA; S and B at vdd.
* err1_pct, err2_pct: OUT1 and OUT2 held at V(IN), so Vds matches and the error is the mirror's own.
* err1_mid_pct, err2_mid_pct: OUT1 and OUT2 held at vdd/2, where a load or bias output sits.
* Each error is I(OUT)/(2 I(IN)) - 1, in %.

.param iin=10u

xdut in out1 out2 vdd vdd mirror

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
iin in 0 {iin}

* outputs follow IN; the zero-volt sources read the output currents
eo1 no1 0 in 0 1
eo2 no2 0 in 0 1
vo1 out1 no1 0
vo2 out2 no2 0

.control
set num_threads=1
op
let err1_pct = 100*(i(vo1)/(2*@iin[dc]) - 1)
let err2_pct = 100*(i(vo2)/(2*@iin[dc]) - 1)
let vin_v = v(in)
echo "err1_pct = $&err1_pct"
echo "err2_pct = $&err2_pct"
echo "vin_v = $&vin_v"
* the same sample again, with its outputs at vdd/2
let vmid = v(mid)
alter eo1 gain = 0
alter eo2 gain = 0
alter vo1 dc = $&vmid
alter vo2 dc = $&vmid
op
let err1_mid_pct = 100*(i(vo1)/(2*@iin[dc]) - 1)
let err2_mid_pct = 100*(i(vo2)/(2*@iin[dc]) - 1)
echo "err1_mid_pct = $&err1_mid_pct"
echo "err2_mid_pct = $&err2_mid_pct"
.endc

.end
