* LNA bench, corner tt, VDD=1.2, T=27.0C
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27.0
.include xs/lna_models.spice
.include xs/lna_sim_est.spice
XDUT rfin rfout vdd 0 ibias lna
VDD vdd 0 dc 1.2
VREF vref 0 dc 1.2
IREF vref ibias dc 232.29u
.nodeset v(xdut.g1)=0.6295
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
op
let ivdd = -vdd#branch
let iref = -vref#branch
let m1_vds = @n.xdut.xm1.x1.nsg13_lv_nmos[vds]
let m1_vdss = @n.xdut.xm1.x1.nsg13_lv_nmos[vdss]
let m1_vgs = @n.xdut.xm1.x1.nsg13_lv_nmos[vgs]
let m1_vth = @n.xdut.xm1.x1.nsg13_lv_nmos[vth]
let m1_ids = @n.xdut.xm1.x1.nsg13_lv_nmos[ids]
let m2_vds = @n.xdut.xm2.x1.nsg13_lv_nmos[vds]
let m2_vdss = @n.xdut.xm2.x1.nsg13_lv_nmos[vdss]
let m2_vgs = @n.xdut.xm2.x1.nsg13_lv_nmos[vgs]
let m2_vth = @n.xdut.xm2.x1.nsg13_lv_nmos[vth]
let m2_ids = @n.xdut.xm2.x1.nsg13_lv_nmos[ids]
write op.raw
sp lin 11 5150000000.0 5350000000.0 1
write sp.raw
quit
.endc
.end
