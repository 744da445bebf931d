* three fingers as kpex 0.6.12 writes them (names sanitised), plus wiring
.SUBCKT lna_core g1 nc ns VSS
X_1 nc.P0.nSD g1.P0.GatPoly ns.P0.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X_2 ns.P1.nSD g1.P1.GatPoly nc.P0.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07
X_3 nc.P1.nSD g1.P2.GatPoly ns.P1.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06
Cext_1 g1 VSS 12.5f
Cext_2 g1.P0.GatPoly VSUBS 1.5f
Cext_3 nc ns 0.3f
Rext_1 g1 g1.P0.GatPoly 17
.ENDS lna_core
