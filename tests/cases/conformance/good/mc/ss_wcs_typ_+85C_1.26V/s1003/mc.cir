* LNA bench, corner ss_wcs_typ mismatch, VDD=1.26, T=85.0C
.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.lib cornerRES.lib res_typ_mismatch
* metal spread: res_rpara of the kit's resistors_stat.lib (orla/metals.py)
.param num_sigmas=1
.param res_rpara_norm = 1.0
.param  mc_res_rpara = 'gauss(res_rpara_norm, 0.067,  num_sigmas)'
.param  res_rpara = mc_res_rpara
.temp 85.0
XDUT rfin rfout vdd 0 ibias lna
VDD vdd 0 dc 1.26
VREF vref 0 dc 1.26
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
