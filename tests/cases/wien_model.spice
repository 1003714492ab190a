* wien_model: the block's behavioural model (veriloga/wien.va) behind the block's ports, for the freq bench's tests
* The model's output is a continuous sine, not held from clock to clock.
* The state nets and the phases stand in for the block's own, which the bench sets and reads.
.subckt wien VDD VSS CLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VOUT
nmodel vdd vss clk ibias trim0 trim1 trim2 trim3 vout wien_model
rt vdd vcm 100k
rb vcm vss 100k
ro1 o1 vcm 1k
ro2 o2 vcm 1k
roa oa vcm 1k
ep1 p1 vss clk vss 1
ep1e p1e vss clk vss 1
ep1b p1b vss vdd clk 1
ep1eb p1eb vss vdd clk 1
ep2 p2 vss vdd clk 1
ep2e p2e vss vdd clk 1
ep2b p2b vss clk vss 1
ep2eb p2eb vss clk vss 1
.ends wien
