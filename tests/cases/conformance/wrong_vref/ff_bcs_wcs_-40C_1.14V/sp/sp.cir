* Deliberate test bug (a planted deck for the conformance check): VREF 1.2 V in a deck of condition ff_bcs_wcs_-40C_1.14V
* LNA bench, corner ff_bcs_wcs, VDD=1.14, T=-40.0C
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_wcs
.temp -40.0
XDUT rfin rfout vdd 0 ibias lna
VDD vdd 0 dc 1.14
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
