* stage: two NMOS fingers in a cell of their own, and a PMOS cell holding one finger through another
.subckt stage in out vdd vss
Xn out in vss vss stage_n
Xp out out vdd
+ vdd stage_p

.subckt stage_n d g s b
Xm1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=2
Xm2 d g s b sky130_fd_pr__nfet_01v8
+ w=4
+ l=2
.ends stage_n
.ends stage

.subckt stage_p d g s b
Xhalf d g s b stage_p_half
.ends

.subckt stage_p_half d g s b
* the finger
Xm1 d g s b sky130_fd_pr__pfet_01v8 w = 4 l = 2
.ends stage_p_half
