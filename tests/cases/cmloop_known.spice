* a linear stand-in for the OTA whose common-mode loop gain the test computes from these values; crt comes from the command
.subckt ota_sense od og os cd cg cs vss
gside cd vss cg og 50u
rside cd vss 1meg
.ends ota_sense

.subckt ota inp inn outp outn vcm vdd vss
gdiffp vss outp inp inn 100u
gdiffn outn vss inp inn 100u
rtopp outp vdd 1meg
rtopn outn vdd 1meg
Xsensep vdd outp vss rt vcm vss vss ota_sense
Xsensen vdd outn vss rt vcm vss vss ota_sense
itop vdd rt 0.85u
rload rt vss 50k
crt rt vss {crt}
grep vss rep rt vss 100u
rrep rep vss 10k
crep rep vss 1p
gsinkp outp vss rep vss 20u
gsinkn outn vss rep vss 20u
.ends ota
