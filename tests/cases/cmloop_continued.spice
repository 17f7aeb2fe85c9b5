* a sense instance on two lines, its parameter after the cell's name
.subckt ota_sense od og os cd cg cs vss mult=1
Xc1 cd cg cs vss sky130_fd_pr__nfet_01v8 w=4 l=2
.ends

.SUBCKT OTA inp inn outp outn vcm vdd vss
Xsensep vdd outp st1
+ RT vcm st2 vss ota_sense mult=2
Xsensen vdd outn st3 rt vcm st4 vss OTA_SENSE
.ENDS
