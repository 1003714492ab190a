* wien_nosine: a stand-in of the block whose VOUT is a square wave of four clocks, which no sine fit can follow
* The state nets sit at VCM whatever their initial value; the phases copy CLK.
.subckt wien VDD VSS CLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VOUT
rt vdd vcm 100k
rb vcm vss 100k
ro1 o1 vcm 1k
ro2 o2 vcm 1k
roa oa vcm 1k
vsquare square vss pulse(0.7 1.1 0 1n 1n 20u 40u)
rout vout square 1k
rib ibias vss 1meg
ep1 p1 vss clk vss 1
ep1e p1e vss clk vss 1
ep1b p1b vss vdd clk 1
ep1eb p1eb vss vdd clk 1
ep2 p2 vss vdd clk 1
ep2e p2e vss vdd clk 1
ep2b p2b vss clk vss 1
ep2eb p2eb vss clk vss 1
.ends wien
