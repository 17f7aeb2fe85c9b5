* stage, extracted by Magic, with its NMOS row missing
.subckt stage in out vdd vss
X0 out__label1xt1 out__label1xt2 vdd__label2xt0 vdd__label2xt1 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X1 vdd__label2xt0 out__label1xt2 out__label1xt1 vdd__label2xt1 sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58
+ as=0.58 ps=4.29 w=4 l=2
Rw0 out out__label1xt1 17.9
Cw0 in vss 8.12e-16
.ends stage
