* two dividers standing in for an amplifier's outputs
.subckt halves top outp outn vss
rtopp top midp 500
rmidp midp outp 500
rbotp outp vss 1k
rtopn top outn 1k
rbotn outn vss 1k
.ends halves
