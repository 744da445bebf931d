* Deliberate test bug (a planted deck for the conformance check): a Monte Carlo deck without the mismatch model section
* LNA bench, corner tt, VDD=1.2, T=27.0C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
* metal spread: res_rpara of the kit's resistors_stat.lib (orla/metals.py)
.param num_sigmas=1
.param res_rpara_norm = 1.0
.param  mc_res_rpara = 'gauss(res_rpara_norm, 0.067,  num_sigmas)'
.param  res_rpara = mc_res_rpara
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
