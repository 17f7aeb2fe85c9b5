* the ota already has a net rts
.subckt ota_sense od og os cd cg cs vss
Xc1 cd cg cs vss sky130_fd_pr__nfet_01v8 w=4 l=2
.ends

.subckt ota inp inn outp outn vcm vdd vss
Xsensep vdd outp st1 rt vcm st2 vss ota_sense
Xsensen vdd outn st3 rt vcm st4 vss ota_sense
Rtrim rts rt 1k
.ends ota
