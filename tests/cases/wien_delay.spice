* wien_delay: a stand-in of the block, hand-written for the loopgain bench's tests
* Stage A (-3) and stage B (-1) follow their inputs at once; the selector gives O2 = VCM + (G/3)(VOUT - VCM) one clock
* late, through a matched line of 10 us. Broken at stage A's input, the loop gain is G exp(-j w T): its magnitude
* is G and its phase -360 f T degrees, -5.73 degrees at f0.
.param g=0.9
.subckt wien_clock CLK P1 VDD VSS
ep1 p1 vss clk vss 1
.ends wien_clock
.subckt wien_vcm VCM VDD VSS
rt vdd vcm 100k
rb vcm vss 100k
.ends wien_vcm
.subckt wien_first VIN OUT VCM IB VDD VSS
ro out vcm 1k
rib ib vss 1meg
.ends wien_first
.subckt wien_second VIN VLOOP OUT VCM IB VDD VSS
ein a 0 vloop vcm 1
rin a b 1k
tline b 0 c 0 z0=1k td=10u
rend c 0 1k
eo2 out vcm c 0 {2 * g / 3}
rib ib vss 1meg
.ends wien_second
.subckt wien_stage_a VIN OUT VCM IB VDD VSS
eout out vcm vin vcm -3
rib ib vss 1meg
.ends wien_stage_a
.subckt wien_stage_b VIN OUT VCM IB VDD VSS
eout out vcm vin vcm -1
rib ib vss 1meg
.ends wien_stage_b
.subckt wien VDD VSS CLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VOUT
XCLOCK CLK P1 VDD VSS wien_clock
XVCM VCM VDD VSS wien_vcm
rbias ibias vss 1meg
rtrim0 trim0 vss 1meg
rtrim1 trim1 vss 1meg
rtrim2 trim2 vss 1meg
rtrim3 trim3 vss 1meg
XFIRST O2 O1 VCM IB1 VDD VSS wien_first
XSECOND O1 VOUT O2 VCM IB2 VDD VSS wien_second
XSTAGEA O2 OA VCM IB3 VDD VSS wien_stage_a
XSTAGEB OA VOUT VCM IB4 VDD VSS wien_stage_b
.ends wien
