* stage_n alone, without the block
.subckt stage_n d g s vss
Xm1 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=2
Xm2 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=2
.ends
