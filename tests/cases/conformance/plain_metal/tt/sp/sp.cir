* Deliberate test bug (a planted deck for the conformance check): it includes an extracted view with one metal resistor written plain
* LNA bench, corner tt, VDD=1.2, T=27.0C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27.0
.include lna_post.spice
XDUT rfin rfout vdd 0 ibias lna
VDD vdd 0 dc 1.2
VREF vref 0 dc 1.2
IREF vref ibias dc 239.0u
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
op
write op.raw
sp lin 21 5150000000.0 5350000000.0 1
write sp.raw
quit
.endc
.end
