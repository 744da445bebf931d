* rx_rest alone, corner tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27.0
.include <wd>/rest.spice
XREST clk sdata load sw6_off sw6_on sw12_off sw12_on rst_n vddd lnaout rfout 0 rx_rest
VDDD vddd 0 dc 1.2
Vclk clk 0 dc 0
Vrst_n rst_n 0 dc 1.2
Vsdata sdata 0 dc 0
Vload load 0 dc 0
VCsw6_on sw6_on 0 dc 1.2
VCsw6_off sw6_off 0 dc 0
VCsw12_on sw12_on 0 dc 0
VCsw12_off sw12_off 0 dc 1.2
V1 lnaout 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.options klu
.control
sp lin 11 5150000000.0 5350000000.0 0
write sp.raw
op
write op.raw
quit
.endc
.end
