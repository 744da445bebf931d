* Deliberate test bug (a planted deck for the conformance check): it includes a spiral model whose winding resistor sets its own TC1
* LNA bench, corner ff_bcs_wcs, VDD=1.14, T=-40.0C
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_wcs
.temp -40.0
.include xs/lna_models.spice
.include xs/lna_sim_est.spice
XDUT rfin rfout vdd 0 ibias lna
VDD vdd 0 dc 1.14 ac 0
VREF vref 0 dc 1.14
IREF vref ibias dc 232.29u
VP1 rfin 0 dc 0 ac 0
VP2 rfout 0 dc 0 ac 0
CPADI ibias 0 80f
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
alter @vp1[acmag] = 1
alter @vp2[acmag] = 0
alter @vdd[acmag] = 0
ac dec 100 100000000.0 40738027780.41126
write y1.raw vp1#branch vp2#branch vdd#branch
ac lin 21 5150000000.0 5350000000.0
write yb1.raw vp1#branch vp2#branch vdd#branch
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
alter @vdd[acmag] = 0
ac dec 100 100000000.0 40738027780.41126
write y2.raw vp1#branch vp2#branch vdd#branch
ac lin 21 5150000000.0 5350000000.0
write yb2.raw vp1#branch vp2#branch vdd#branch
alter @vp1[acmag] = 0
alter @vp2[acmag] = 0
alter @vdd[acmag] = 1
ac dec 100 100000000.0 40738027780.41126
write y3.raw vp1#branch vp2#branch vdd#branch
ac lin 21 5150000000.0 5350000000.0
write yb3.raw vp1#branch vp2#branch vdd#branch
quit
.endc
.end
