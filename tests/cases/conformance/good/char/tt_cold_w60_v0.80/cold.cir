* M1 characterisation W=60u VGS=0.8
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27.0

Vg g0 0 dc 0.8
Vd d0 0 dc 0.0
Lbg g0 g 1
Lbd d0 d 1
Cbg p1 g 1
Cbd p2 d 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
RM1g g M1_gi 1.697
XM1 d M1_gi 0 0 sg13_lv_nmos w=60u l=0.13u ng=30 rfmode=0

.control
op
let vth = @n.xm1.nsg13_lv_nmos[vth]
write vth.raw vth
write op.raw
sp lin 1 1000000000.0 1000000000.0 0
write lf.raw
sp lin 3 5150000000.0 5350000000.0 1
write rf.raw
quit
.endc
.end
