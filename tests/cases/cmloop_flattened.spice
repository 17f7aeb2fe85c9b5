* an OTA whose sense devices stand in its own subckt, as an extraction gives them
.subckt ota_sense od og os cd cg cs vss
Xo1 od og os vss sky130_fd_pr__nfet_01v8 w=4 l=2
Xc1 cd cg cs vss sky130_fd_pr__nfet_01v8 w=4 l=2
.ends

.subckt ota inp inn outp outn vcm vdd vss
Xptop vbp fa fb rt vcn vdd ota_ptop
Xo1 vdd outp st1 vss sky130_fd_pr__nfet_01v8 w=4 l=2
Xc1 rt vcm st2 vss sky130_fd_pr__nfet_01v8 w=4 l=2
Xo2 vdd outn st3 vss sky130_fd_pr__nfet_01v8 w=4 l=2
Xc2 rt vcm st4 vss sky130_fd_pr__nfet_01v8 w=4 l=2
.ends ota
