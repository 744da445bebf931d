* attenuator alone, corner tt
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27.0
.include xs/atten_sim_est.spice
XATT rfin rfout 0 sw6_on sw6_off sw12_on sw12_off atten
Vsw6_on sw6_on 0 dc 0.0
Vsw6_off sw6_off 0 dc 1.2
Vsw12_on sw12_on 0 dc 0.0
Vsw12_off sw12_off 0 dc 1.2
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
alter vsw6_on dc = 0.0
alter vsw6_off dc = 1.2
alter vsw12_on dc = 0.0
alter vsw12_off dc = 1.2
op
write op0.raw
sp lin 11 5150000000.0 5350000000.0 1
write sp0.raw
alter vsw6_on dc = 1.2
alter vsw6_off dc = 0.0
alter vsw12_on dc = 0.0
alter vsw12_off dc = 1.2
op
write op1.raw
sp lin 11 5150000000.0 5350000000.0 1
write sp1.raw
alter vsw6_on dc = 0.0
alter vsw6_off dc = 1.2
alter vsw12_on dc = 1.2
alter vsw12_off dc = 0.0
op
write op2.raw
sp lin 11 5150000000.0 5350000000.0 1
write sp2.raw
alter vsw6_on dc = 1.2
alter vsw6_off dc = 0.0
alter vsw12_on dc = 1.2
alter vsw12_off dc = 0.0
op
write op3.raw
sp lin 11 5150000000.0 5350000000.0 1
write sp3.raw
quit
.endc
.end
