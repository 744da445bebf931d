* rx_rest: serial write of setting 3, corner tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27.0
.include <wd>/rest.spice
XREST clk sdata load sw6_off sw6_on sw12_off sw12_on rst_n vddd lnaout rfout 0 rx_rest
VDDD vddd 0 dc 1.2
V1 lnaout 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50
Vclk clk 0 pwl(0n 0 5n 0 5.1n 1.2 10n 1.2 10.1n 0 15n 0 15.1n 1.2 20n 1.2 20.1n 0 25n 0 25.1n 1.2 30n 1.2 30.1n 0 35n 0 35.1n 1.2 40n 1.2 40.1n 0 45n 0 45.1n 1.2 50n 1.2 50.1n 0 55n 0 55.1n 1.2 60n 1.2 60.1n 0 65n 0 65.1n 1.2 70n 1.2 70.1n 0 75n 0 75.1n 1.2 80n 1.2 80.1n 0 85n 0 85.1n 1.2 90n 1.2 90.1n 0)
Vrst_n rst_n 0 pwl(0n 0 40n 0 40.1n 1.2 90n 1.2)
Vsdata sdata 0 pwl(0n 0 40n 0 40.1n 1.2 60n 1.2 60.1n 0 90n 0)
Vload load 0 pwl(0n 0 60n 0 60.1n 1.2 70n 1.2 70.1n 0 90n 0)
.options method=gear
.control
tran 20p 90.0n 0 20p
write write.raw
quit
.endc
.end
