* the sense cell and the CMFB corner of the OTA, for the loop break
.subckt ota_sense od og os cd cg cs vss
Xo1 od og os vss sky130_fd_pr__nfet_01v8 w=4 l=2
Xc1 cd cg cs vss sky130_fd_pr__nfet_01v8 w=4 l=2
.ends

.subckt ota inp inn outp outn vcm vdd vss
Xptop vbp fa fb rt vcn vdd ota_ptop
Xpcas outn vcp fa outp fb rep rt vdd ota_pcas
Xsensep vdd outp st1 rt vcm st2 vss ota_sense
Xsensen vdd outn st3 rt vcm st4 vss ota_sense
Xrdeg st1 st2 st3 st4 vss ota_rdeg
.ends ota
