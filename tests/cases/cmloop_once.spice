* one sense instance draws from rt, the other from vdd
.subckt ota_sense od og os cd cg cs vss
Xc1 cd cg cs vss sky130_fd_pr__nfet_01v8 w=4 l=2
.ends

.subckt ota inp inn outp outn vcm vdd vss
Xptop vbp fa fb rt vcn vdd ota_ptop
Xsensep vdd outp st1 rt vcm st2 vss ota_sense
Xsensen vdd outn st3 vdd vcm st4 vss ota_sense
.ends ota
