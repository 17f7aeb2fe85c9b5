* ota: fully differential folded cascode with replica CMFB and tracking bias, sky130, hand-written from the cells of cells/sky130.toml
.include "../../../cells/sky130/ota_rref.spice"
.include "../../../cells/sky130/ota_rdeg.spice"
.include "../../../cells/sky130/ota_pair.spice"
.include "../../../cells/sky130/ota_ndiode.spice"
.include "../../../cells/sky130/ota_nbias.spice"
.include "../../../cells/sky130/ota_ptop.spice"
.include "../../../cells/sky130/ota_sink.spice"
.include "../../../cells/sky130/ota_sense.spice"
.include "../../../cells/sky130/ota_pcas.spice"
.include "../../../cells/sky130/ota_ncas.spice"
.include "../../../cells/sky130/ota_pstack.spice"
.include "../../../cells/sky130/ota_nstack.spice"

.subckt ota inp inn outp outn vcm vdd vss

* tracking reference: resistor array into the bias diode, and every NMOS copy of it
Xrref vdd rmid rmid ref vss ota_rref
Xndiode ref ref vss ota_ndiode
Xnbias tail ref st1 st2 st3 st4 vbp vcp vss ota_nbias

* input pair into the folding nodes
Xpair fa fb inp inn tail vss ota_pair

* PMOS tops, replica top and the feed of the NMOS cascode stack
Xptop vbp fa fb rt vcn vdd ota_ptop

* cascodes and their low-voltage bias stacks
Xpcas outn vcp fa outp fb rep rt vdd ota_pcas
Xncas outn vcn xa outp xb rep xr vss ota_ncas
Xpstack pn1 vcp pn2 pn3 pn4 pn5 vdd ota_pstack
Xnstack nn1 vcn nn2 nn3 nn4 nn5 vss ota_nstack

* main sinks copy the replica sink, whose gate is the replica's cascode drain
Xsink xr rep xa xb vss ota_sink

* CMFB: the vcm devices draw from the replica top, the output devices from vdd
Xsensep vdd outp st1 rt vcm st2 vss ota_sense
Xsensen vdd outn st3 rt vcm st4 vss ota_sense
Xrdeg st1 st2 st3 st4 vss ota_rdeg
.ends
