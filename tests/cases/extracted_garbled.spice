* garbled, extracted by Magic
.subckt garbled DA GA B
X0 DA GA B B sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
Cw0 DA GA 1e-16
Cw1 DA__label0xt0
.ends garbled
