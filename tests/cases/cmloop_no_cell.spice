* the sense instances without their subckt
.subckt ota inp inn outp outn vcm vdd vss
Xsensep vdd outp st1 rt vcm st2 vss ota_sense
Xsensen vdd outn st3 rt vcm st4 vss ota_sense
.ends ota
