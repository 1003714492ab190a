* small, extracted by Magic
.subckt small DA DB GA B
X0 DA__label0xt0 GA__label2xt0 S__label1xt0 B__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28
+ as=0.56 ps=4.28 w=4 l=1
X1 S__label1xt1 GB B B sky130_fd_pr__nfet_01v8 ad=0.3 pd=3.2 as=0.2 ps=2.1 w=4 l=1
X2 DA__label0xt1 B__label3xt1 B B sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=1.12 ps=8.56 w=4 l=1
Rw0 DA DA__label0xt0 4.2005
Rw1 DA DA__label0xt1 4.2005
Rw2 S__label1xt0 S__label1xt1 9.1
Rw3 GA GA__label2xt0 282.9
Rw4 B B__label3xt0 1.2k
Cw0 DA__label0xt0 GA__label2xt0 1e-16
Cw1 GA DA__label0xt1 0.25f
Cw2 DA DA__label0xt1 5e-17
Cw3 DA untied_substrate 2e-16
Cw4 DB__label4xn0 GA 3e-17
Cw5 B DA__label0xt1 1e-16
Rfloat0 untied_substrate 0 1e15
.ends small
