* Deliberate test bug (a planted deck for the conformance check): a Monte Carlo deck without the kit's metal spread (res_rpara of resistors_stat.lib)
* LNA bench, corner tt mismatch, VDD=1.2, T=27.0C
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.temp 27.0
XDUT rfin rfout vdd 0 ibias lna
VDD vdd 0 dc 1.2
VREF vref 0 dc 1.2
IREF vref ibias dc 239.0u
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
setseed 1003
mc_source
op
write op.raw
sp lin 21 5150000000.0 5350000000.0 1
write sp.raw
quit
.endc
.end
