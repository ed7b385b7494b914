* small extracted strongarm_sa for the wiring tests
* strongarm_sa, extracted by Magic
.subckt strongarm_sa clk inp inn outp outn vdd vss
X0 p__label0xt0 inp__label3xt0 tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X1 q inn tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X2 lp ln p vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X3 ln lp q vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X4 tail clk vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X5 outp lp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X6 outn ln vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
Rw0 p p__label0xt0 10.5
Rw1 p p__label0xn0 3.2
Cw0 p__label0xn0 vss 1.0f
Cw1 p__label0xt1 q__label1xn0 0.5f
Cw2 q__label1xt2 p__label0xn1 2e-16
Cw3 lp__label7xn0 ln__label8xn0 0.3f
Cw4 ln__label8xt1 lp 0.05fF
Cw5 lp__label7xn1 vdd__label5xn0 4e-16
Cw6 ln vss 0.7f
Cw7 tail__label2xn0 vss 1.2e-15
Cw8 clk__label11xn0 tail__label2xn0 0.25f
Cw9 clk vdd__label5xt0
+ 2f
Cw10 inp__label3xn0 inn__label4xn0 0.1f
Cw11 inp vss 0.3f
Cw12 inn vss 0.35f
Cw13 outp__label9xn0 vss 0.6f
Cw14 outn__label10xn0 outp__label9xn0 0.08f
Cw15 outn vdd 0.45f
Cw16 vdd vss 5f
Cw17 p__label0xn0 p__label0xt1 0.01f
.ends strongarm_sa

* a second cell, whose nodes share names with the first
.subckt other_cell p q vss
C0 p q 100f
C1 p vss 100f
.ends other_cell
