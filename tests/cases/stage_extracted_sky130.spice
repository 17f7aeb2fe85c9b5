* stage, extracted by Magic
.subckt stage vdd in out vss
X0 out__label1xt0 in__label0xt0 vss__label3xt0 vss__label3xt1 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X1 vss__label3xt0 in__label0xt1 out__label1xt0 vss__label3xt1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29
+ w=4 l=2
X2 vss__label3xt2 vss__label3xt2 vss__label3xt2 vss__label3xt1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=2
X3 out__label1xt1 out__label1xt2 vdd__label2xt0 vdd__label2xt1 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X4 vdd__label2xt0 out__label1xt2 out__label1xt1 vdd__label2xt1 sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58
+ as=0.58 ps=4.29 w=4 l=2
X5 vdd__label2xt2 vdd__label2xt2 vdd__label2xt2 vdd__label2xt1 sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=2
Rw0 in in__label0xt0 21.4
Rw1 in__label0xt0 in__label0xt1 8.3
Rw2 out out__label1xt0 15.2
Rw3 out out__label1xt1 17.9
Rw4 out__label1xt1 out__label1xt2 9.6
Rw5 vss vss__label3xt0 4.1
Rw6 vss vss__label3xt1 6.7
Rw7 vss__label3xt1 vss__label3xt2 3.3
Rw8 vdd vdd__label2xt0 4.4
Rw9 vdd vdd__label2xt1 6.2
Rw10 vdd__label2xt1 vdd__label2xt2 3.5
Cw0 in__label0xt0 out__label1xt0 1.93e-16
Cw1 in vss 8.12e-16
Cw2 out__label1xt1 vdd 6.05e-16
Cw3 out vss 4.47e-16
.ends stage
