* stage with a resistor of the kit beside its transistors
.subckt stage in out vdd vss
Xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
Xm2 out out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xr1 out vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=6.4
.ends
